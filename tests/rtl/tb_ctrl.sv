`timescale 1ps / 1fs

module tb_ctrl;

  localparam real T_REF = 4000.0;
  localparam int  CTRL = 8'h00, STATUS = 8'h04, CODES = 8'h08, TRIM = 8'h0c, COUNTS = 8'h10,
                  LOCKCFG = 8'h14;
  localparam int  IDLE = 0, DCO_WAIT = 1, SEARCH = 2, TRIMMING = 3, ACQUIRE = 4, LOCKED = 5,
                  READY = 6, FAILED = 7;
  localparam int  ERR_NONE = 0, ERR_RANGE = 1, ERR_CAL = 2, ERR_TIMEOUT = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [5:0]  s = '0;
  logic        bb = 1'b0;
  logic [10:0] count = '0;
  logic        en, rstdiv, rstwin, gate, rstcnt;
  logic [4:0]  band, n;
  logic [5:0]  prop;
  logic [7:0]  fine;
  logic [1:0]  gear;
  logic        fine_locked, locked;
  logic [2:0]  reading;
  logic [17:0] integral;
  logic [2:0]  state;
  logic        decided;
  logic [3:0]  level;

  gista_ctrl dut (.*);

  always #(T_REF / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;
  int cases = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time / 1000, what);
    end
  endtask

  // APB master
  task automatic apb_write(input int address, input logic [31:0] value);
    @(negedge clk);
    psel = 1'b1;
    pwrite = 1'b1;
    penable = 1'b0;
    paddr = 8'(address);
    pwdata = value;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input int address, output logic [31:0] value, output logic error);
    @(negedge clk);
    psel = 1'b1;
    pwrite = 1'b0;
    penable = 1'b0;
    paddr = 8'(address);
    @(negedge clk);
    penable = 1'b1;
    #1;
    value = prdata;
    error = pslverr;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  function automatic logic [31:0] ctrl_word(input int target, input bit go, input bit override = 0,
                                            input int wait_cycles = 16);
    return {16'd0, 8'(wait_cycles), 5'(target), override, go, 1'b1};
  endfunction

  // behavioural plant
  real   corner = 1.0;            // whole range scale, 0.65 (ss) to 1.5 (ff)
  real   drift = 1.0;             // temperature drift factor
  real   drift_rate = 0.0;        // per reference cycle
  real   first_edge = 1.4;        // first fb after release, DCO cycles past N
  real   jitter_ps = 0.3;
  bit    fine_dead = 0;
  bit    counter_free = 0;        // fcnt ignores its gate, so a count never completes
  bit    window_dead = 0;         // no fb ever reaches the window
  real   rating = 7.5e9;          // presc23 reads low above it
  real   fine_span = 1.45;        // in band steps

  // band steps rise from step_low at band 0 to step_high at band 30
  real   band_zero = 2.5e9;
  real   step_low = 1.04;
  real   step_high = 1.07;

  real   phase = 0.0;             // DCO phase in cycles
  real   frequency = 0.0;         // during the present reference period
  real   rises [$];
  real   frame_length [$];
  real   next_rise;
  bit    divider_running = 0;
  real   count_accumulated = 0.0;
  real   count_offset = 0.37;
  int    since_gate = 100;
  bit    gate_before = 0, rstcnt_before = 1, rstdiv_before = 1;
  int    n_before = 20;
  int    gate_divider_errors = 0;
  real   highest_probe = 0.0;     // DCO with the divider held, where presc23 divides by 2
  real   highest_search = 0.0;
  int    probes = 0;
  int    search_cycles = 0;
  int    ref_cycle = 0;
  int    seed = 7;

  function automatic real band_base(input int b);
    real f = band_zero;
    for (int k = 0; k < b; k++) f *= step_low + (step_high - step_low) * k / 30.0;
    return f;
  endfunction

  function automatic real period_tt(input int b, input real code);
    real low, next;
    low  = 1.0 / band_base(b);
    next = 1.0 / band_base(b + 1);
    return low - code / 255.0 * fine_span * (low - next);
  endfunction

  function automatic real dco(input int b, input int code, input int p);
    real f;
    f = 1.0 / period_tt(b, fine_dead ? 128.0 : real'(code));
    return f * corner * drift * (1.0 + 20e-6 * (p - 32));
  endfunction

  // ideal trim results for a band and a target
  function automatic real ideal_code(input int b, input real target);
    real low, high;
    low  = period_tt(b, 0.0);
    high = period_tt(b, 255.0);
    return 255.0 * (low - 1.0 / (target / corner / drift)) / (low - high);
  endfunction

  function automatic real ideal_band_code(input int b);
    return 255.0 * (period_tt(b, 0.0) - period_tt(b + 1, 0.0)) / (period_tt(b, 0.0) - period_tt(b, 255.0));
  endfunction

  function automatic real gaussian();
    real sum = 0.0;
    for (int k = 0; k < 12; k++) sum += real'($urandom(seed) % 100000) / 100000.0;
    seed = seed + 1;
    return sum - 6.0;
  endfunction

  function automatic bit fb_at(input real at);
    for (int k = rises.size() - 1; k >= 0; k--)
      if (rises[k] <= at) return (at - rises[k]) < frame_length[k] / 2.0;
    return 1'b0;
  endfunction

  always @(posedge clk) begin
    real at, period_cycles, rate, jitter;
    logic [5:0] taps;
    #1;
    ref_cycle++;
    period_cycles = frequency * T_REF * 1e-12;

    // fb rises during the period that just ended
    if (divider_running) begin
      while (next_rise <= phase + period_cycles) begin
        rises.push_back(next_rise);
        frame_length.push_back(real'(n_before));
        if (rises.size() > 4) begin
          void'(rises.pop_front());
          void'(frame_length.pop_front());
        end
        next_rise += real'(n_before);
      end
    end
    phase += period_cycles;

    // fcnt counts prescaler periods: divide by 2 in mmd reset, one divide by 3 a frame at odd n
    rate = (rstdiv_before || n_before % 2 == 0) ? 0.5 : real'(n_before - 1) / (2.0 * n_before);
    if (frequency > rating) rate = rate / 3.0;
    if (rstcnt_before) begin
      count_accumulated = 0.0;
    end else if (gate_before || counter_free) begin
      count_accumulated += period_cycles * rate;
    end
    since_gate = gate_before ? 0 : since_gate + 1;

    // window and detector at this edge, out at the next fall
    jitter = gaussian() * jitter_ps * 1e-12 * frequency;
    for (int k = 0; k < 6; k++) taps[k] = fb_at(phase + jitter - k);
    if (window_dead) taps = '0;

    // divider release and reset
    if (rstdiv) begin
      divider_running = 0;
      rises.delete();
      frame_length.delete();
    end else if (!divider_running) begin
      divider_running = 1;
      next_rise = phase + real'(n) + first_edge;
    end

    // this period's DCO
    if (drift_rate != 0.0) drift = drift - drift_rate;
    frequency = en ? dco(band, fine, prop) : 0.0;
    if (rstdiv && frequency > highest_probe) highest_probe = frequency;
    if (state == SEARCH && frequency > highest_search) highest_search = frequency;
    if (dut.search_request) probes++;
    if (state == SEARCH) search_cycles++;
    if (gate && !rstdiv) gate_divider_errors++;
    gate_before = gate;
    rstcnt_before = rstcnt;
    rstdiv_before = rstdiv;
    n_before = n;

    @(negedge clk);
    s = taps;
    bb = window_dead ? 1'b0 : fb_at(phase + jitter - 2.5);
    if (rstcnt_before) count = '0;
    else if (since_gate > 5 && !counter_free) count = '0;
    else count = 11'($rtoi(count_accumulated + count_offset));
  end

  task automatic use_profile(input real step, input real zero);
    step_low = (step == 0.0) ? 1.04 : step;
    step_high = (step == 0.0) ? 1.07 : step;
    band_zero = zero;
  endtask

  // bring-up helpers
  logic [31:0] value;
  logic        bus_error;
  int          cycles;

  task automatic reset_all();
    rst_n = 1'b0;
    corner = 1.0;
    drift = 1.0;
    drift_rate = 0.0;
    first_edge = 1.4;
    fine_dead = 0;
    counter_free = 0;
    window_dead = 0;
    rating = 7.5e9;
    highest_probe = 0.0;
    highest_search = 0.0;
    probes = 0;
    search_cycles = 0;
    gate_divider_errors = 0;
    repeat (2) @(posedge clk);
    #500;
    rst_n = 1'b1;
  endtask

  task automatic wait_state(input int wanted, input int limit);
    cycles = 0;
    while (state != wanted && cycles < limit) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  int release_cycle;

  task automatic wait_end(input int limit);
    cycles = 0;
    release_cycle = -1;
    while (state != LOCKED && state != FAILED && state != READY && cycles < limit) begin
      @(posedge clk);
      cycles++;
      if (!rstdiv && release_cycle < 0) release_cycle = cycles;
    end
  endtask

  // lock holds when no lost flag and the readings stay inside slices 2 to 4
  task automatic hold_lock(input int count_cycles, output bit ok);
    ok = 1'b1;
    for (int k = 0; k < count_cycles; k++) begin
      @(posedge clk);
      #2;
      ok &= locked && state == LOCKED && reading >= 2 && reading <= 4;
    end
    apb_read(STATUS, value, bus_error);
    ok &= !value[4];
  endtask

  task automatic bring_up(input int target, input real scale, input string name,
                          input real edge_offset = 1.4);
    int b;
    real expected;
    bit  ok;
    reset_all();
    corner = scale;
    first_edge = edge_offset;
    cases++;
    apb_write(CTRL, ctrl_word(target, 1));
    wait_end(3000);
    check(state == LOCKED, $sformatf("%s: locked, state %0d after %0d cycles", name, state, cycles));
    $display({"  %s: search %0d probes in %0d cycles, highest probe %.2f GHz (search %.2f GHz), release at %0d, ",
              "lock %0d cycles after start (%.2f us), band %0d, preset %0d, kp %0d, ki %0d, acq %0d, band code %0d"},
             name, probes, search_cycles, highest_probe * 1e-9, highest_search * 1e-9, release_cycle, cycles,
             cycles * T_REF * 1e-6, dut.band_preset, dut.fine_preset, dut.kp, dut.ki_shift, dut.acq_kp, dut.band_code);
    check(cycles <= 750, $sformatf("%s: lock within 3 us of the start", name));
    b = dut.band_preset;
    expected = ideal_code(b, target * 250e6);
    check(dut.fine_preset >= 32 && dut.fine_preset <= 223,
          $sformatf("%s: preset %0d inside 32 to 223", name, dut.fine_preset));
    check($abs(real'(dut.fine_preset) - expected) < 8.0,
          $sformatf("%s: preset %0d, ideal %.1f", name, dut.fine_preset, expected));
    check($abs(real'(dut.band_code) - ideal_band_code(b)) < 8.0,
          $sformatf("%s: band code %0d, ideal %.1f", name, dut.band_code, ideal_band_code(b)));
    check(highest_probe <= rating && gate_divider_errors == 0,
          $sformatf("%s: probes within the prescaler rating with mmd in reset", name));
    check(dut.error == ERR_NONE, $sformatf("%s: no error", name));
    apb_read(STATUS, value, bus_error);
    check(value[10] && value[2:0] == LOCKED, $sformatf("%s: STATUS done with LOCKED", name));
    hold_lock(300, ok);
    check(ok, $sformatf("%s: lock held 300 cycles", name));
    check($abs(dco(band, fine, prop) / (target * 250e6) - 1.0) < 0.01,
          $sformatf("%s: DCO within 1 %% of the target", name));
  endtask

  // targets the divider cannot run end in READY with the DCO at the target, or in ERR_RANGE
  task automatic end_case(input int target, input real scale, input string name);
    bit reachable;
    reset_all();
    corner = scale;
    cases++;
    reachable = (target * 250e6 <= 6.5e9) && (target * 250e6 >= dco(0, 0, 32))
                && (target * 250e6 <= dco(31, 255, 32));
    apb_write(CTRL, ctrl_word(target, 1));
    wait_end(3000);
    $display("  %s: state %0d, error %0d, search %0d probes in %0d cycles, highest probe %.2f GHz (search %.2f GHz)",
             name, state, dut.error, probes, search_cycles, highest_probe * 1e-9, highest_search * 1e-9);
    if (reachable) begin
      check(state == READY && dut.error == ERR_NONE && en && rstdiv, $sformatf("%s: READY", name));
      check($abs(dco(band, fine, prop) / (target * 250e6) - 1.0) < 0.01,
            $sformatf("%s: DCO within 1 %% of the target in READY", name));
    end else begin
      check(state == FAILED && dut.error == ERR_RANGE && !en, $sformatf("%s: ERR_RANGE", name));
    end
    apb_read(STATUS, value, bus_error);
    check(value[10] && value[2:0] == state, $sformatf("%s: STATUS done", name));
    check(highest_probe <= rating && gate_divider_errors == 0,
          $sformatf("%s: probes within the prescaler rating with mmd in reset", name));
  endtask

  function automatic int clamp_gain(input real value);
    int rounded = int'($floor(value + 0.5));
    return (rounded < 1) ? 1 : (rounded > 15) ? 15 : rounded;
  endfunction

  function automatic int smallest_ki(input int gain);
    for (int shift = 4; shift <= 10; shift++)
      if ((gain << shift) >= dut.KI_PRODUCT) return shift;
    return 10;
  endfunction

  // prop rests at 32 while counting and outside fine gear, and takes 32 +- kp in fine gear
  int  prop_errors = 0;
  int  prop_counting = 0;
  int  prop_fine = 0;
  int  prop_highest = 0;
  int  prop_lowest = 63;

  always @(posedge clk) begin
    int step;
    #3;
    if (rst_n === 1'b1) begin
      step = (dut.kp == 0) ? 1 : int'(dut.kp);
      if (prop == 6'd0 || prop == 6'd63) prop_errors++;
      if (dut.calibrating) begin
        prop_counting++;
        if (prop != 6'd32) prop_errors++;
      end else if (gear != 2'd2) begin
        if (prop != 6'd32) prop_errors++;
      end else begin
        prop_fine++;
        if (prop != 6'd32 && int'(prop) != 32 + step && int'(prop) != 32 - step) prop_errors++;
        if (int'(prop) > prop_highest) prop_highest = prop;
        if (int'(prop) < prop_lowest) prop_lowest = prop;
      end
      if (prop_errors == 1 && prop != 6'd32)
        $display("  prop %0d with kp %0d, gear %0d, calibrating %0d at %0d ns", prop, dut.kp, gear,
                 dut.calibrating, $time / 1000);
    end
  end

  int kp_ends [2] = '{1, 15};
  int ki_ends [2] = '{10, 9};

  bit ok;
  int expected_kp;
  real q;
  real step;
  real scales [3] = '{0.65, 1.0, 1.5};
  int  lock_targets [4] = '{16, 20, 21, 24};
  int  end_targets [6] = '{4, 12, 25, 26, 27, 31};
  int  most_probes [3];
  int  most_cycles [3];
  int  slowest_lock [3];
  real highest_locking [3];
  real highest_any [3];

  task automatic note(input int k, input bit locking);
    if (locking) begin
      most_probes[k] = (probes > most_probes[k]) ? probes : most_probes[k];
      most_cycles[k] = (search_cycles > most_cycles[k]) ? search_cycles : most_cycles[k];
      slowest_lock[k] = (cycles > slowest_lock[k]) ? cycles : slowest_lock[k];
      highest_locking[k] = (highest_probe > highest_locking[k]) ? highest_probe : highest_locking[k];
    end
    highest_any[k] = (highest_probe > highest_any[k]) ? highest_probe : highest_any[k];
  endtask

  initial begin

    // reset before the first clock edge
    #100;
    rst_n = 1'b0;
    #600;
    check(!$isunknown(en) && !$isunknown(rstdiv) && !$isunknown(rstwin) && !$isunknown(gate)
          && !$isunknown(rstcnt) && !$isunknown(band) && !$isunknown(fine) && !$isunknown(prop)
          && !$isunknown(n) && !$isunknown(state) && !$isunknown(prdata), "known outputs in reset");
    check(!en && rstdiv && rstwin && !gate && rstcnt && state == IDLE, "analog side held in reset");
    reset_all();

    // register map
    apb_read(CTRL, value, bus_error);
    check(value == 32'h000010a0 && !bus_error, $sformatf("CTRL reset value %h", value));
    apb_read(STATUS, value, bus_error);
    check(value == 32'h0, $sformatf("STATUS reset value %h", value));
    apb_read(CODES, value, bus_error);
    check(value == {10'd0, 6'd32, 8'd128, 3'd0, 5'd15}, $sformatf("CODES reset value %h", value));
    apb_read(TRIM, value, bus_error);
    check(value == 32'h00b0668c, $sformatf("TRIM reset value %h", value));
    apb_read(LOCKCFG, value, bus_error);
    check(value == 32'h0420, $sformatf("LOCKCFG reset value %h", value));
    apb_read(8'h18, value, bus_error);
    check(bus_error && value == 0, "unmapped word answers with an error");
    apb_read(8'h05, value, bus_error);
    check(bus_error, "unaligned address answers with an error");
    apb_write(CODES, 32'h0000_4003);
    apb_write(TRIM, 32'h0012_3456);
    apb_read(TRIM, value, bus_error);
    check(value == 32'h00b0668c && dut.band_preset == 15, "CODES and TRIM ignore writes without override");
    apb_write(CTRL, 32'h0000_0004);
    apb_write(CODES, 32'h0000_4003);
    apb_write(TRIM, 32'h0012_3456);
    apb_read(TRIM, value, bus_error);
    check(value == 32'h0012_3456 && dut.band_preset == 3 && dut.fine_preset == 8'h40,
          "CODES and TRIM take writes under override");
    apb_write(LOCKCFG, 32'h0000_0810);
    apb_read(LOCKCFG, value, bus_error);
    check(value == 32'h0810, "LOCKCFG read back");
    apb_write(CTRL, 32'h0000_0002);
    check(state == IDLE && !en, "start without enable stays idle");
    cases++;

    // bring-up at each divide ratio, odd ratios counted at divide by 2
    bring_up(20, 1.0, "n 20 tt");
    q = 16.0 * 640.0 / (dut.count_high - dut.count_low);
    expected_kp = clamp_gain(q * real'(dut.KP_SCALE) / 4096.0);
    check(dut.kp == expected_kp, $sformatf("kp %0d from the measured gain, expected %0d", dut.kp,
          expected_kp));
    expected_kp = clamp_gain(q * real'(dut.ACQ_SCALE) / 4096.0);
    check(dut.acq_kp == expected_kp && dut.acq_ki == expected_kp,
          $sformatf("acq_kp %0d and acq_ki %0d from the measured gain, expected %0d", dut.acq_kp, dut.acq_ki,
                    expected_kp));
    check(dut.ki_shift == smallest_ki(dut.kp), $sformatf("ki %0d for kp %0d", dut.ki_shift, dut.kp));
    apb_read(COUNTS, value, bus_error);
    check(value[10:0] == dut.count_low && value[26:16] == dut.count_high
          && value[26:16] > value[10:0] + 30, $sformatf("COUNTS %0d and %0d", value[10:0], value[26:16]));

    // a fine span of 2.5 band steps gives a fine LSB near 530 ppm, where kp lies inside 1 to 15
    fine_span = 2.5;
    bring_up(20, 1.0, "n 20 tt wide fine span");
    q = 16.0 * 640.0 / (dut.count_high - dut.count_low);
    expected_kp = clamp_gain(q * real'(dut.KP_SCALE) / 4096.0);
    check(dut.kp == expected_kp && dut.kp > 1 && dut.kp < 15,
          $sformatf("kp %0d from a wide fine span, expected %0d", dut.kp, expected_kp));
    check(dut.ki_shift == smallest_ki(dut.kp), $sformatf("ki %0d for kp %0d", dut.ki_shift, dut.kp));
    fine_span = 1.45;

    bring_up(16, 1.0, "n 16 tt");
    bring_up(21, 1.0, "n 21 tt");
    bring_up(24, 1.0, "n 24 tt");
    bring_up(24, 0.65, "n 24 ss");
    bring_up(16, 0.65, "n 16 ss");
    bring_up(16, 1.5, "n 16 ff");
    bring_up(24, 1.5, "n 24 ff");

    // starts from several phases of the first fb edge
    bring_up(20, 1.0, "first edge -2.6", -2.6);
    bring_up(20, 1.0, "first edge -1.0", -1.0);
    bring_up(20, 1.0, "first edge 0.3", 0.3);
    bring_up(20, 1.0, "first edge 3.2", 3.2);
    bring_up(21, 0.65, "n 21 ss first edge 2.2", 2.2);

    // 1.0 GHz lies below band 0 at every corner
    for (int k = 0; k < 3; k++) begin
      reset_all();
      corner = (k == 0) ? 0.65 : (k == 1) ? 1.0 : 1.5;
      apb_write(CTRL, ctrl_word(4, 1));
      wait_end(3000);
      check(state == FAILED && dut.error == ERR_RANGE && !en,
            $sformatf("1.0 GHz at corner %.2f gives ERR_RANGE", corner));
      apb_read(STATUS, value, bus_error);
      check(value[6:5] == ERR_RANGE && value[2:0] == FAILED && value[10],
            "STATUS shows ERR_RANGE and done");
      cases++;
    end

    // uniform band steps of 4 and 7 % at the three corner scales
    for (int k = 0; k < 3; k++) begin
      most_probes[k] = 0;
      most_cycles[k] = 0;
      slowest_lock[k] = 0;
      highest_locking[k] = 0.0;
      highest_any[k] = 0.0;
    end
    for (int profile = 0; profile < 2; profile++) begin
      for (int k = 0; k < 3; k++) begin
        step = (profile == 0) ? 1.04 : 1.07;
        use_profile(step, (profile == 0) ? 2.625e9 : 2.2e9);
        foreach (lock_targets[t]) begin
          bring_up(lock_targets[t], scales[k], $sformatf("step %.0f %% scale %.2f n %0d", (step - 1.0) * 100.0,
                   scales[k], lock_targets[t]));
          note(k, 1);
        end
        foreach (end_targets[t]) begin
          end_case(end_targets[t], scales[k], $sformatf("step %.0f %% scale %.2f n %0d", (step - 1.0) * 100.0,
                   scales[k], end_targets[t]));
          note(k, 0);
        end
      end
    end
    use_profile(0.0, 2.5e9);
    for (int k = 0; k < 3; k++)
      $display({"scale %.2f: n 16 to 24 search at most %0d probes in %0d cycles, lock at most %0d cycles, ",
                "highest probe %.2f GHz; every n highest probe %.2f GHz"}, scales[k], most_probes[k], most_cycles[k], slowest_lock[k], highest_locking[k] * 1e-9,
               highest_any[k] * 1e-9);

    // a prescaler that fails below the climb's last probe reads low, which counts as too high
    reset_all();
    use_profile(1.07, 2.2e9);
    corner = 1.5;
    rating = 5.2e9;
    apb_write(CTRL, ctrl_word(20, 1));
    wait_state(TRIMMING, 3000);
    check(dut.search.high_failed, $sformatf("a band read below a lower one is marked failing, after %0d probes",
                                            probes));
    check(dco(dut.search.high_band, 128, 32) > rating && dut.search_band == dut.search.high_band - 1,
          $sformatf("search keeps band %0d below the failing band %0d", dut.search_band, dut.search.high_band));
    check(highest_search < 1.07 * 5.0e9, $sformatf("failing prescaler: highest search probe %.2f GHz",
                                                  highest_search * 1e-9));
    $display("  failing prescaler above 5.2 GHz: %0d probes, band %0d, failing band %0d, highest search probe %.2f GHz",
             probes, dut.search_band, dut.search.high_band, highest_search * 1e-9);
    use_profile(0.0, 2.5e9);
    cases++;

    // dead fine bank, and a count that never completes
    reset_all();
    fine_dead = 1;
    apb_write(CTRL, ctrl_word(20, 1));
    wait_end(3000);
    check(state == FAILED && dut.error == ERR_CAL && !en, "dead fine bank gives ERR_CAL");
    cases++;

    reset_all();
    counter_free = 1;
    apb_write(CTRL, ctrl_word(20, 1));
    wait_end(3000);
    check(state == FAILED && dut.error == ERR_CAL, "a count that never settles gives ERR_CAL");
    cases++;

    // no fb in the window: coarse gear never finds it
    reset_all();
    window_dead = 1;
    apb_write(CTRL, ctrl_word(20, 1));
    wait_state(ACQUIRE, 3000);
    cycles = 0;
    while (dut.error == ERR_NONE && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    check(dut.error == ERR_TIMEOUT && state == ACQUIRE && cycles >= 749 && cycles <= 752,
          $sformatf("ERR_TIMEOUT %0d cycles after the release", cycles));
    apb_read(STATUS, value, bus_error);
    check(value[10] && value[6:5] == ERR_TIMEOUT, "STATUS done with ERR_TIMEOUT");
    cases++;

    // a target inside the bands that the divider cannot run ends calibrated
    reset_all();
    apb_write(CTRL, ctrl_word(12, 1));
    wait_end(3000);
    check(state == READY && dut.error == ERR_NONE && en && rstdiv,
          "n 12 calibrates and leaves the divider in reset");
    check($abs(dco(band, fine, prop) / 3.0e9 - 1.0) < 0.01, "DCO at 3.0 GHz in READY");
    apb_read(STATUS, value, bus_error);
    check(value[10] && value[2:0] == READY, "STATUS done with READY");
    cases++;

    // override skips search and trim
    reset_all();
    apb_write(CTRL, ctrl_word(20, 0, 1, 4));
    apb_write(CODES, {16'd0, 8'd160, 3'd0, 5'd14});
    apb_write(TRIM, {8'd0, 8'd176, 4'd10, 4'd10, 4'd8, 4'd10});
    ok = 1'b1;
    apb_write(CTRL, ctrl_word(20, 1, 1, 4));
    fork
      begin
        wait_end(3000);
      end
      begin
        for (int k = 0; k < 3000 && state != LOCKED; k++) begin
          @(posedge clk);
          ok &= !gate;
        end
      end
    join
    check(state == LOCKED && ok, "override locks from the written codes without a count");
    hold_lock(200, ok);
    check(ok && band == 14, "override holds lock in band 14");
    cases++;

    // prop reaches 32 +- kp in fine gear at both ends of kp
    foreach (kp_ends[e]) begin
      reset_all();
      apb_write(CTRL, ctrl_word(20, 0, 1, 4));
      apb_write(CODES, {16'd0, 8'd160, 3'd0, 5'd14});
      apb_write(TRIM, {8'd0, 8'd176, 4'd10, 4'd10, 4'(ki_ends[e]), 4'(kp_ends[e])});
      prop_highest = 0;
      prop_lowest = 63;
      apb_write(CTRL, ctrl_word(20, 1, 1, 4));
      wait_end(3000);
      hold_lock(300, ok);
      check(ok && prop_highest == 32 + kp_ends[e] && prop_lowest == 32 - kp_ends[e],
            $sformatf("kp %0d: lock held, prop %0d to %0d in fine gear", kp_ends[e], prop_lowest, prop_highest));
      cases++;
    end

    // enable dropped in the middle of the search
    reset_all();
    apb_write(CTRL, ctrl_word(20, 1));
    wait_state(SEARCH, 100);
    repeat (30) @(posedge clk);
    apb_write(CTRL, 32'h0);
    repeat (2) @(posedge clk);
    #1;
    check(state == IDLE && !en && rstdiv && !gate && rstcnt,
          $sformatf("disable returns to idle: state %0d en %0d rstdiv %0d gate %0d rstcnt %0d", state,
                    en, rstdiv, gate, rstcnt));
    cases++;

    // a new start while locked runs the whole bring-up again
    bring_up(20, 1.0, "before restart");
    apb_write(CTRL, ctrl_word(24, 1));
    @(posedge clk);
    #1;
    check(state == DCO_WAIT && !locked && rstdiv && !dut.finished, "restart from lock clears done");
    check(band == 0 && fine == 128, $sformatf("DCO waits at band 0 and fine 128, not at band %0d", band));
    wait_end(3000);
    check(state == LOCKED && n == 24, "relock at n 24");
    cases++;

    // loss of lock, sticky lost and its clear
    window_dead = 1;
    wait_state(ACQUIRE, 100);
    window_dead = 0;
    apb_read(STATUS, value, bus_error);
    check(value[4] && !value[3], "loss of lock sets lost");
    wait_state(LOCKED, 1000);
    apb_read(STATUS, value, bus_error);
    check(value[3] && value[4] && state == LOCKED, "relock keeps lost");
    apb_write(STATUS, 32'h10);
    apb_read(STATUS, value, bus_error);
    check(!value[4] && value[3], "lost cleared by writing 1");
    cases++;

    // temperature drift forces a band step while tracking
    reset_all();
    apb_write(CTRL, ctrl_word(20, 1));
    wait_end(3000);
    check(state == LOCKED, "locked before the drift");
    begin
      int band_start, code_start, steps, kept_code;
      band_start = band;
      kept_code = dut.band_code;
      drift_rate = 0.4e-6;
      steps = 0;
      ok = 1'b1;
      for (int k = 0; k < 150000 && steps == 0; k++) begin
        @(posedge clk);
        if (band != band_start) steps++;
        ok &= locked;
      end
      check(steps == 1 && band == band_start + 1, $sformatf("band step from %0d to %0d", band_start, band));
      for (int k = 0; k < 400; k++) begin
        @(posedge clk);
        ok &= locked;
      end
      check(ok && state == LOCKED, "lock held through the band step");
      apb_read(STATUS, value, bus_error);
      check(!value[4], "no loss of lock at the band step");
      check($abs(real'(dut.band_code) - ideal_band_code(band_start)) < 6.0,
            $sformatf("band code %0d after the correction, ideal %.1f, trimmed %0d", dut.band_code,
                      ideal_band_code(band_start), kept_code));
    end
    cases++;

    check(prop_errors == 0 && prop_counting > 0 && prop_fine > 0,
          $sformatf("prop at rest over %0d counting cycles, and at 32 +- kp over %0d fine-gear cycles, never 0 or 63",
                    prop_counting, prop_fine));

    $display("cases = %0d", cases);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
