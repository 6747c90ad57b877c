`timescale 1ns / 1ps

module tb_loop_filter;

  localparam logic [1:0] COARSE       = 2'd0;
  localparam logic [1:0] ACCELERATION = 2'd1;
  localparam logic [1:0] FINE         = 2'd2;
  localparam int TOP = 262143;
  localparam int LSB = 1024;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        hold = 1'b0;
  logic [5:0]  window = '0;
  logic        bb = 1'b0;
  logic [4:0]  band_preset = 5'd16;
  logic [7:0]  code_preset = 8'd128;
  logic [3:0]  kp = 4'd8;
  logic [3:0]  ki_shift = 4'd4;
  logic [3:0]  acq_kp = 4'd0;
  logic [3:0]  acq_ki = 4'd0;
  logic [4:0]  n_nominal = 5'd20;
  logic [7:0]  band_code = 8'd176;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [5:0]  prop;
  logic [4:0]  n;
  logic [1:0]  gear;
  logic        fine_locked;
  logic [2:0]  reading;
  logic [17:0] integral;
  logic        decided;
  logic        decided_bb;
  logic [3:0]  level;
  logic        tracking;
  logic        loss_hold;
  logic        band_stepped;
  logic        band_code_valid;
  logic [7:0]  band_code_measured;

  gista_loop_filter dut (.*);

  // 250 MHz reference
  always #2 clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0d ns: %s", $time, what);
    end
  endtask

  function automatic logic [5:0] slice(input int s);
    return 6'((1 << s) - 1);
  endfunction

  function automatic int run_length(input logic [5:0] w);
    int s = 0;
    while (s < 6 && w[s]) s++;
    return s;
  endfunction

  // window and bb go out at ref fall and are decided on at the next ref rise
  int integral_before;
  int fine_before;
  int modulator_used;
  bit correction_seen;
  int correction_value;

  task automatic decide(input logic [5:0] w, input logic b = 1'b0);
    @(negedge clk);
    window = w;
    bb = b;
    integral_before = integral;
    fine_before = fine;
    #1.5;
    modulator_used = dut.modulator_in;
    if (band_code_valid) begin
      correction_seen = 1'b1;
      correction_value = band_code_measured;
    end
    @(posedge clk);
    #0.5;
  endtask

  function automatic int change();
    return int'(integral) - integral_before;
  endfunction

  task automatic start(input logic [4:0] band_value = 5'd16, input logic [7:0] code_value = 8'd128);
    rst_n = 1'b0;
    band_preset = band_value;
    code_preset = code_value;
    correction_seen = 1'b0;
    @(posedge clk);
    #0.5;
    rst_n = 1'b1;
  endtask

  task automatic lock_in(input int count = 4);
    for (int k = 0; k < count; k++) decide(slice(3), 1'b0);
  endtask

  // Icarus misreads $isunknown of a wide concatenation, so every output is tested alone
  function automatic bit outputs_known();
    return !($isunknown(band) || $isunknown(fine) || $isunknown(prop) || $isunknown(n)
             || $isunknown(gear) || $isunknown(fine_locked) || $isunknown(reading)
             || $isunknown(integral) || $isunknown(decided) || $isunknown(decided_bb)
             || $isunknown(level) || $isunknown(tracking) || $isunknown(loss_hold)
             || $isunknown(band_stepped) || $isunknown(band_code_valid)
             || $isunknown(band_code_measured));
  endfunction

  task automatic divider_case(input logic [4:0] nominal, input int s, input int rest,
                              input int shifted);
    n_nominal = nominal;
    start();
    #0.1;
    check(n == rest, $sformatf("n_nominal %0d rests at n %0d", nominal, n));
    decide(slice(s));
    check(n == shifted, $sformatf("n_nominal %0d shifts to n %0d", nominal, n));
  endtask

  // range monitor
  int monitor_errors = 0;
  int monitor_cycles = 0;

  always @(posedge clk) begin
    if (rst_n) begin
      monitor_cycles++;
      if (!outputs_known()) begin
        monitor_errors++;
        $display("FAIL at %0d ns: unknown output", $time);
      end
      if (prop < 1 || prop > 62 || n < 15 || n > 25 || gear == 2'd3) begin
        monitor_errors++;
        $display("FAIL at %0d ns: prop %0d, n %0d, gear %0d", $time, prop, n, gear);
      end
    end
  end

  // phase model of the loop around the filter
  localparam real FINE_GAIN = 0.005;    // DCO cycles per reference period per fine LSB
  localparam real PROP_GAIN = FINE_GAIN * 41.0 / 1024.0;   // the filter's PROP_UNIT
  localparam real RATIO = 20.0;

  int   trace_reading [$];
  int   trace_shift [$];
  int   trace_locked [$];
  int   trace_bb [$];
  int   sigma_delta_errors;
  real  phase;

  function automatic logic [5:0] boundaries(input real d);
    logic [5:0] w;
    for (int k = 0; k < 6; k++) w[k] = (d > k);
    return w;
  endfunction

  // phase is the time from the fb edge to the ref edge in DCO cycles, so w_k is high when
  // phase > k and fbc (tap 2.5) is high when phase > 2.5; offset is a frequency error in LSB
  task automatic run_loop(input real phase_start, input int readings, input real offset = 0.0);
    int   n_loaded;
    real  error;
    trace_reading.delete();
    trace_shift.delete();
    trace_locked.delete();
    trace_bb.delete();
    sigma_delta_errors = 0;
    error = 0.0;
    start(5'd16, 8'd128);
    phase = phase_start;
    n_loaded = n;
    for (int k = 0; k < readings; k++) begin
      @(negedge clk);
      window = boundaries(phase);
      bb = (phase > 2.5);
      #1.5;
      modulator_used = dut.modulator_in;
      @(posedge clk);
      phase += RATIO + FINE_GAIN * (real'(fine) - 128.0 + offset) + PROP_GAIN * (real'(prop) - 32.0)
              - real'(n_loaded);
      n_loaded = n;
      #0.5;
      trace_reading.push_back(reading);
      trace_shift.push_back(n != n_nominal);
      trace_locked.push_back(fine_locked);
      trace_bb.push_back(bb);
      if (modulator_used < 255 * LSB) begin
        error += real'(fine) - real'(modulator_used) / LSB;
        if (error <= -1.0 || error > 0.0 || fine < modulator_used / LSB
            || fine > modulator_used / LSB + 1) begin
          sigma_delta_errors++;
          $display("FAIL at %0d ns: delta-sigma error %f, fine %0d, input %0d", $time, error,
                   fine, modulator_used);
        end
      end
    end
  endtask

  function automatic int shifts_in(input int first, input int last);
    int count = 0;
    for (int k = first; k <= last; k++) count += trace_shift[k];
    return count;
  endfunction

  function automatic int first_lock();
    foreach (trace_locked[k]) if (trace_locked[k]) return k;
    return -1;
  endfunction

  function automatic bit shifts_spaced();
    for (int k = 1; k < trace_shift.size(); k++)
      if (trace_shift[k] && (trace_shift[k - 1] || (k > 1 && trace_shift[k - 2]))) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit holds_lock(input int from);
    for (int k = from; k < trace_locked.size(); k++)
      if (!trace_locked[k] || trace_reading[k] < 2 || trace_reading[k] > 4) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int reversals_in(input int first, input int last);
    int count = 0;
    for (int k = first + 1; k <= last; k++) count += (trace_bb[k] != trace_bb[k - 1]);
    return count;
  endfunction

  // coarse readings and steps in LSB: a stretch outside keeps the side it started on, across the
  // wrap from 0 to 6
  int coarse_sides [6] = '{0, 0, 6, 6, 0, 6};
  int coarse_steps [6] = '{16, 16, 16, 16, 16, 16};

  // acceleration readings and divider offsets, on one side of slice 3 and then the other
  int acceleration_slices [11] = '{1, 1, 2, 2, 2, 1, 1, 1, 2, 2, 2};
  int acceleration_shifts [11] = '{-1, 0, 0, -1, 0, 0, -1, 0, 0, -1, 0};
  int acceleration_steps [11]  = '{0, 0, 0, 0, 0, 0, 8, 0, 0, 8, 0};
  int retard_slices [8]        = '{5, 5, 4, 4, 4, 5, 5, 4};
  int retard_shifts [8]        = '{1, 0, 0, 1, 0, 0, 1, 0};
  int retard_steps [8]         = '{0, 0, 0, 0, 0, 0, -8, 0};

  // acquisition pair from 6 LSB and 6/8 LSB with KP 12 and KI 2^-8, bb reversing at every reading:
  // level (kept for six readings), fine-bank step in 2^-10 LSB (the step left plus the step taken
  // on a reversal), prop offset and integral step (none on a reversal and the reading after it,
  // and the tracking step once the proportional step is on the prop bank); KP 12 is 444 in
  // 2^-10 LSB, so the pair reaches the prop bank at level 4 (384)
  int pair_level    [40] = '{0, 1, 1, 1, 1, 1, 1, 2, 2, 2, 2, 2, 2, 3, 3, 3, 3, 3, 3, 4, 4, 4, 4,
                             4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4};
  int pair_fine     [40] = '{6144, 9216, 6144, 6144, 6144, 6144, 6144, 4608, 3072, 3072, 3072,
                             3072, 3072, 2304, 1536, 1536, 1536, 1536, 1536, 1152, 0, 0, 0, 0, 0,
                             0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
  int pair_prop     [40] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 12, 12,
                             12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12, 12,
                             12};
  int pair_integral [40] = '{4, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 4, 4,
                             4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4};

  int expected;
  int held;
  int sign;
  bit ok;

  initial begin

    // reset before any clock edge
    #0.1;
    rst_n = 1'b0;
    #0.4;
    check(outputs_known(), "unknown output in reset");
    check(band == 16 && fine == 128 && integral == 128 * LSB && prop == 32 && n == 20
          && gear == COARSE && !fine_locked && reading == 0 && !decided && level == 0
          && !loss_hold, "reset values");

    // asynchronous reset in mid-period
    start();
    decide(slice(0));
    decide(slice(5));
    #0.7;
    rst_n = 1'b0;
    #0.1;
    check(outputs_known()
          && integral == 128 * LSB && fine == 128 && prop == 32 && n == 20 && gear == COARSE,
          "asynchronous reset");

    // hold loads the presets and makes no decision
    start(5'd12, 8'd90);
    decide(slice(0));
    decide(slice(0));
    check(integral == 122 * LSB && band == 12, "coarse steps before hold");
    hold = 1'b1;
    code_preset = 8'd70;
    #0.1;
    check(integral == 70 * LSB && fine == 70 && band == 12, "hold shows the presets at once");
    decide(slice(0));
    decide(slice(6));
    check(integral == 70 * LSB && fine == 70 && gear == COARSE && !decided && prop == 32
          && n == 20, "no decision under hold");
    hold = 1'b0;
    decide(slice(0));
    check(integral == 86 * LSB && decided && gear == COARSE, "first decision after hold from the preset");

    // reading decode (DR-3)
    start();
    for (int w = 0; w < 64; w++) begin
      decide(6'(w));
      check(reading == run_length(6'(w)), $sformatf("decode of %06b reads %0d", w, reading));
    end

    start();
    decide(6'b111110);
    check(reading == 0 && gear == COARSE && change() == 16 * LSB,
          "w0 low with later taps high reads 0 and raises the codes");
    decide(6'b001011);
    check(reading == 2, "110100 reads 2");
    decide(6'b111111);
    check(reading == 6, "111111 reads 6");
    decide(6'b111000);
    check(reading == 0, "ref 12.5 DCO cycles after the fb rise reads 0");

    // KP sweep on the prop bank (DR-7)
    start();
    for (int k = 0; k < 16; k++) begin
      kp = 4'(k);
      for (int b = 0; b < 2; b++) begin
        decide(slice(3), 1'(b));
        expected = b ? 32 - (k == 0 ? 1 : k) : 32 + (k == 0 ? 1 : k);
        check(prop == expected && prop >= 17 && prop <= 47 && gear == FINE,
              $sformatf("kp %0d bb %0d gives prop %0d", k, b, prop));
        check(b ? change() < 0 : change() > 0, $sformatf("kp %0d bb %0d integral sign", k, b));
      end
    end
    kp = 4'd8;
    decide(slice(0));
    check(prop == 32, "prop rests at 32 outside PI");

    // coarse steps keep the side the stretch started on
    start();
    foreach (coarse_sides[k]) begin
      decide(slice(coarse_sides[k]));
      check(gear == COARSE && change() == coarse_steps[k] * LSB,
            $sformatf("coarse reading %0d step %0d, expected %0d LSB", k, change(), coarse_steps[k]));
    end

    // an exit through slice 5 steps I down until the edge comes back; back on the same side after
    // two readings or more, I takes the mean of its values at the exit and now, and KC halves
    start(5'd16, 8'd100);
    decide(slice(3), 1'b0);
    held = integral;
    decide(slice(6));
    check(gear == COARSE && change() == -16 * LSB && dut.target_stored == held, "exit through slice 5 steps I down");
    decide(slice(6));
    decide(slice(5));
    check(integral == held - 16 * LSB && n == 21 && dut.kc_level == 3'd1, "a turn takes the mean and halves KC");
    decide(slice(6));
    decide(slice(6));
    check(change() == -8 * LSB, "the next stretch steps by the halved KC");

    // back in from the far side after a wrap: I stays where the ramp took it
    start(5'd16, 8'd100);
    decide(slice(3), 1'b0);
    held = integral;
    decide(slice(6));
    decide(slice(6));
    decide(slice(0));
    decide(slice(0));
    check(integral == held - 64 * LSB, "the wrap from 6 to 0 keeps the step down");
    decide(slice(1));
    check(integral == held - 64 * LSB && n == 19 && dut.kc_level == 3'd0, "entry from the far side keeps I and KC");

    // one reading outside after an exit is no turn
    start(5'd16, 8'd100);
    decide(slice(3), 1'b0);
    held = integral;
    decide(slice(6));
    decide(slice(5));
    check(integral == held - 16 * LSB && dut.kc_level == 3'd0, "one reading outside leaves I and KC");

    // shifts last one period and the two readings after them make none; the first two shifts
    // one way are phase-only, and the third and later ones step I by 8 LSB the same way
    acq_kp = 4'd6;
    acq_ki = 4'd6;
    start(5'd16, 8'd100);
    expected = 100;
    foreach (acceleration_slices[k]) begin
      decide(slice(acceleration_slices[k]));
      expected += acceleration_steps[k];
      check(gear == ACCELERATION && n == 20 + acceleration_shifts[k] && change() == acceleration_steps[k] * LSB
            && prop == 32 && fine == expected,
            $sformatf("acceleration reading %0d: n %0d, step %0d", k, n, change()));
    end
    start(5'd16, 8'd100);
    expected = 100;
    foreach (retard_slices[k]) begin
      decide(slice(retard_slices[k]));
      expected += retard_steps[k];
      check(gear == ACCELERATION && n == 20 + retard_shifts[k] && change() == retard_steps[k] * LSB
            && fine == expected,
            $sformatf("postponement reading %0d: n %0d, step %0d", k, n, change()));
    end

    // fine-gear readings between shifts don't end a run of shifts one way
    start(5'd16, 8'd100);
    for (int k = 0; k < 2; k++) begin
      decide(slice(1));
      decide(slice(1));
      decide(slice(1));
      decide(slice(3), 1'b0);
    end
    held = integral;
    decide(slice(1));
    check(n == 19 && change() == 8 * LSB, "a third advance with fine gear between the shifts steps I by 8 LSB");
    start(5'd16, 8'd100);
    decide(slice(1));
    decide(slice(1));
    decide(slice(1));
    decide(slice(5));
    decide(slice(5));
    decide(slice(5));
    decide(slice(1));
    check(n == 19 && change() == 0, "an opposite shift ends the run");

    // a shift that carries the edge across slice 3 is not undone
    start(5'd16, 8'd100);
    decide(slice(1));
    decide(slice(1));
    decide(slice(1));
    decide(slice(4), 1'b1);
    check(gear == FINE && n == 20 && modulator_used == integral - 6144 && !fine_locked,
          "slice 4 after an advance runs PI with codes falling, no postponement");
    decide(slice(4), 1'b1);
    check(gear == FINE && n == 20, "slice 4 stays in PI after the crossing");
    for (int k = 0; k < 4; k++) decide(slice(3), 1'b1);
    check(fine_locked, "four slice-3 readings after the crossing lock");
    start(5'd16, 8'd100);
    decide(slice(5));
    decide(slice(5));
    decide(slice(5));
    decide(slice(2), 1'b0);
    check(gear == FINE && n == 20 && modulator_used == integral + 6144,
          "slice 2 after a postponement runs PI with codes rising, no advance");
    decide(slice(1));
    check(gear == ACCELERATION && n == 19, "slice 1 after the crossing shifts again");
    start(5'd16, 8'd100);
    decide(slice(1));
    decide(slice(1));
    decide(slice(1));
    decide(slice(2));
    check(gear == ACCELERATION && n == 19, "slice 2 on the near side after an advance shifts again");
    acq_kp = 4'd0;
    acq_ki = 4'd0;

    // divider range
    divider_case(5'd16, 2, 16, 15);
    divider_case(5'd24, 4, 24, 25);
    divider_case(5'd10, 1, 16, 15);
    divider_case(5'd30, 5, 24, 25);
    n_nominal = 5'd20;

    // a blanked slice-3 reading still runs PI
    start();
    decide(slice(2));
    decide(slice(3), 1'b1);
    check(n == 20 && prop == 24 && change() == -64, "blanked slice-3 reading runs PI");
    decide(slice(3), 1'b0);
    check(n == 20 && prop == 40 && change() == 64, "second blanked slice-3 reading runs PI");
    decide(slice(2), 1'b0);
    check(n == 20 && gear == FINE, "slice 2 after fine gear has run stays in PI");
    decide(slice(1));
    check(n == 19 && change() == 0, "slice 1 shifts and leaves I");
    start(5'd16, 8'd100);
    decide(slice(2));
    decide(slice(3), 1'b0);
    decide(slice(3), 1'b0);
    decide(slice(4), 1'b1);
    check(gear == FINE && n == 20 && level == 0 && change() < 0 && !dut.integral_held,
          "the reading where a shift lands starts the pair again, not a reversal");

    // I restored on window entry
    start(5'd16, 8'd100);
    decide(slice(0));
    decide(slice(0));
    check(integral == 132 * LSB, "coarse gear builds up I");
    decide(slice(2));
    check(integral == 100 * LSB && n == 19, "I restored on entry into slice 2, with a shift");
    decide(slice(6));
    decide(slice(3), 1'b1);
    check(integral == 84 * LSB - 64, "one reading outside after an exit keeps its step, then KI");

    start(5'd16, 8'd100);
    lock_in();
    check(fine_locked, "locked before window entry case");
    decide(slice(6));
    check(fine_locked && gear == FINE && change() == 0 && prop == 32,
          "one reading of 6 while locked holds");
    decide(slice(3), 1'b0);
    check(fine_locked && integral == 100 * LSB + 5 * 64, "no restore while fine-locked");

    // hysteresis
    start();
    lock_in(3);
    decide(slice(2));
    check(!fine_locked, "three slice-3 readings do not lock");
    lock_in(3);
    check(!fine_locked, "hysteresis cleared by a slice-2 reading");
    lock_in(1);
    check(fine_locked && gear == FINE, "four slice-3 readings in a row lock");
    decide(slice(1), 1'b0);
    check(gear == FINE && n == 20 && prop == 40, "slice 1 runs PI once locked");
    decide(slice(5), 1'b1);
    check(gear == FINE && n == 20 && prop == 24, "slice 5 runs PI once locked");

    // tracking KI clamps
    ki_shift = 4'd0;
    start();
    lock_in();
    check(change() == 64, "ki_shift below 4 clamps to 1/16 LSB");
    ki_shift = 4'd15;
    start();
    lock_in();
    check(change() == 1, "ki_shift above 10 clamps to 2^-10 LSB");

    // acquisition pair halves at reversals down to the tracking pair (CP-1)
    kp = 4'd12;
    ki_shift = 4'd8;
    acq_kp = 4'd6;
    acq_ki = 4'd6;
    start(5'd16, 8'd100);
    ok = 1'b1;
    for (int k = 0; k < 40; k++) begin
      sign = (k % 2) ? -1 : 1;
      decide(slice(3), 1'(k % 2));
      ok &= (level == pair_level[k]);
      ok &= (change() == sign * pair_integral[k]);
      ok &= (prop == 32 + sign * pair_prop[k]);
      ok &= (modulator_used == integral + sign * pair_fine[k]);
      if (!ok) begin
        $display("  reversal %0d: level %0d, step %0d, prop %0d, modulator %0d, I %0d", k, level,
                 change(), prop, modulator_used, integral);
        break;
      end
    end
    check(ok, "pair 6 LSB and 0.75 LSB halves at reversals six readings apart to KP 12 and KI 2^-8");
    check(tracking, "tracking pair reached");
    check(fine_locked && integral < 130 * LSB, "fine-locked during the acquisition pair");

    start(5'd16, 8'd100);
    decide(slice(3), 1'b0);
    decide(slice(3), 1'b0);
    check(level == 0 && change() == 4 && modulator_used == integral + 6144
          && integral == 100 * LSB + 2 * 4,
          "before the first reversal the integral takes the tracking step, and the fine step stays out of I");
    decide(slice(3), 1'b1);
    check(level == 1 && change() == 0 && modulator_used == integral - 9216 && !fine_locked,
          "first reversal applies one and a half steps and holds the integral");
    decide(slice(1));
    check(level == 0 && gear == ACCELERATION, "a shift before fine lock restarts the pair");
    decide(slice(6));
    decide(slice(6));
    decide(slice(3), 1'b0);
    check(level == 0 && integral == 84 * LSB + 12, "re-entry from 6 takes the mean and starts the pair");
    start(5'd16, 8'd100);
    for (int k = 0; k < 12; k++) decide(slice(3), 1'b0);
    check(level == 0 && change() == 4, "twelve readings of one sign keep the tracking integral");
    decide(slice(3), 1'b0);
    check(level == 0 && change() == 768, "a thirteenth reading of the same sign starts the entry integral");
    start(5'd16, 8'd100);
    decide(slice(3), 1'b0);
    decide(slice(3), 1'b1);
    decide(slice(3), 1'b1);
    check(level == 1 && change() == 0 && modulator_used == integral - 3072,
          "the integral rests on the reading after a reversal");
    decide(slice(3), 1'b1);
    check(level == 1 && change() == -384 && modulator_used == integral - 3072,
          "then the acquisition integral steps at half of 6/8 LSB");

    // acq_kp at or below the tracking step leaves the proportional path on the prop bank; one fine
    // LSB lies above every tracking step (15 x 37 in 2^-10 LSB), so only acq_kp 0 does
    kp = 4'd13;
    acq_kp = 4'd0;
    acq_ki = 4'd0;
    start();
    decide(slice(3), 1'b0);
    check(prop == 45 && modulator_used == integral && change() == 4 && tracking,
          "a zero acquisition pair is the tracking pair");
    kp = 4'd15;
    acq_kp = 4'd1;
    start();
    decide(slice(3), 1'b0);
    check(prop == 32 && modulator_used == integral + 1024 && change() == 4 && !tracking,
          "an acquisition step of one fine LSB stays on the fine bank at KP 15");

    // band step at the top
    kp = 4'd8;
    ki_shift = 4'd4;
    acq_kp = 4'd0;
    acq_ki = 4'd0;
    start(5'd10, 8'd255);
    lock_in();
    for (int k = 0; k < 16 && integral != TOP; k++) decide(slice(3), 1'b0);
    ok = fine_locked && integral == TOP;
    for (int k = 0; k < 7; k++) begin
      decide(slice(3), 1'b0);
      ok &= (band == 10 && integral == TOP && fine_locked);
    end
    check(ok, "I rests at the top for 8 cycles before a band step");
    decide(slice(3), 1'b0);
    check(band == 11 && fine_locked && integral == TOP - 176 * LSB && loss_hold,
          "band steps up, I moves down by band_code, loss of lock held off");

    // band step at the bottom
    band_code = 8'd150;
    start(5'd10, 8'd0);
    for (int k = 0; k < 4; k++) decide(slice(3), 1'b1);
    ok = fine_locked && integral == 0;
    for (int k = 0; k < 7; k++) begin
      decide(slice(3), 1'b1);
      ok &= (band == 10 && integral == 0 && fine_locked);
    end
    check(ok, "I rests at the bottom for 8 cycles");
    decide(slice(3), 1'b1);
    check(band == 9 && fine_locked && integral == 150 * LSB, "band steps down and I moves up by band_code");
    band_code = 8'd176;

    // band limits
    start(5'd31, 8'd255);
    lock_in();
    for (int k = 0; k < 40; k++) decide(slice(3), 1'b0);
    check(band == 31 && fine_locked && integral == TOP, "band never passes 31");
    start(5'd0, 8'd0);
    for (int k = 0; k < 24; k++) decide(slice(3), 1'b1);
    check(band == 0 && fine_locked && integral == 0, "band never passes 0");

    // no band step while acquiring
    start(5'd10, 8'd250);
    ok = 1'b1;
    for (int k = 0; k < 21; k++) begin
      decide(slice(0));
      ok &= (band == 10 && gear == COARSE && !fine_locked);
    end
    check(ok && integral == TOP, "coarse gear holds I at the top for 20 cycles, band stays");

    start(5'd10, 8'd0);
    ok = 1'b1;
    for (int k = 0; k < 20; k++) begin
      decide(slice(4));
      ok &= (band == 10 && gear == ACCELERATION && !fine_locked && integral == 0);
    end
    check(ok, "acceleration holds I at the bottom for 20 cycles, band stays");
    for (int k = 0; k < 4; k++) decide(slice(3), 1'b1);
    ok = fine_locked && integral == 0;
    for (int k = 0; k < 7; k++) begin
      decide(slice(3), 1'b1);
      ok &= (band == 10);
    end
    check(ok, "rail count starts again at fine lock");
    decide(slice(3), 1'b1);
    check(band == 9 && integral == 176 * LSB, "band step after 8 fine-locked cycles at the bottom");

    start(5'd10, 8'd255);
    lock_in();
    for (int k = 0; k < 16 && integral != TOP; k++) decide(slice(3), 1'b0);
    for (int k = 0; k < 6; k++) decide(slice(3), 1'b0);
    decide(slice(0));
    check(band == 10 && fine_locked && integral == TOP, "I at the top for 7 cycles in fine lock");
    decide(slice(0));
    check(band == 10 && !fine_locked && gear == COARSE && integral == TOP,
          "no band step on the edge that loses lock");

    // a band step re-enters the acquisition pair and holds off loss of lock (CP-4)
    kp = 4'd12;
    ki_shift = 4'd8;
    acq_kp = 4'd6;
    acq_ki = 4'd6;
    start(5'd10, 8'd250);
    lock_in();
    for (int k = 0; k < 40; k++) decide(slice(3), 1'(k % 2));
    check(tracking && level == 4, "tracking before the band step");
    for (int k = 0; k < 2000 && band == 10; k++) decide(slice(3), 1'b0);
    check(band == 11 && integral == TOP - 176 * LSB && level == 0 && loss_hold,
          "band step re-enters the acquisition pair");
    decide(slice(6), 1'b1);
    check(fine_locked && change() == -768 && modulator_used == integral - 6144,
          "slice 6 in the hold-off runs the pair with its integral, codes falling");
    decide(slice(6), 1'b1);
    check(fine_locked && gear == FINE && change() == -768 && loss_hold,
          "two readings of 6 in the hold-off keep lock");
    decide(slice(4), 1'b1);
    decide(slice(3), 1'b0);
    check(loss_hold && level == 1, "one reversal keeps the hold-off");
    decide(slice(2), 1'b1);
    check(!loss_hold && level == 1, "second reversal ends the hold-off, the pair kept at its level");
    decide(slice(6));
    decide(slice(6));
    check(!fine_locked && gear == COARSE, "loss of lock after the hold-off");

    // band code corrected by the change in I that the loop settled to
    start(5'd10, 8'd250);
    lock_in();
    for (int k = 0; k < 2000 && band == 10; k++) decide(slice(3), 1'b0);
    check(band == 11 && !band_code_valid, "band step for the correction case");
    held = integral;
    correction_seen = 1'b0;
    for (int k = 0; k < 3; k++) decide(slice(3), 1'b0);
    for (int k = 0; k < 4; k++) decide(slice(3), 1'b1);
    for (int k = 0; k < 48 && !correction_seen; k++) decide(slice(3), 1'(k % 2));
    check(correction_seen && correction_value == (TOP - integral + 512) / LSB,
          $sformatf("correction %0d after the pair settles, I moved %0d codes", correction_value,
                    (TOP - integral + 512) / LSB));
    check(correction_value < 176 && correction_value > 165,
          "I rose after the step, so the band code shrinks");
    correction_seen = 1'b0;
    for (int k = 0; k < 20; k++) decide(slice(3), 1'(k % 2));
    check(!correction_seen, "one correction per band step");

    // a hold-off that never sees two reversals ends by count
    start(5'd31, 8'd250);
    lock_in();
    for (int k = 0; k < 400 && integral != TOP; k++) decide(slice(3), 1'b0);
    band_preset = 5'd30;
    for (int k = 0; k < 127 && loss_hold == 0; k++) decide(slice(3), 1'b0);
    check(band == 31 && !loss_hold, "no band step past 31, so no hold-off");
    start(5'd10, 8'd250);
    lock_in();
    for (int k = 0; k < 2000 && band == 10; k++) decide(slice(3), 1'b0);
    ok = loss_hold;
    for (int k = 0; k < 126; k++) begin
      decide(slice(3), 1'b0);
      ok &= loss_hold;
    end
    decide(slice(3), 1'b0);
    check(ok && !loss_hold, "hold-off ends after 128 readings without two reversals");

    // restore target after a loss of lock
    kp = 4'd8;
    ki_shift = 4'd4;
    acq_kp = 4'd0;
    acq_ki = 4'd0;
    start(5'd16, 8'd100);
    lock_in();
    for (int k = 0; k < 40; k++) decide(slice(3), 1'b0);
    decide(slice(0));
    held = integral;
    check(fine_locked && held == 100 * LSB + 44 * 64, "I moved away from the preset in fine gear");
    decide(slice(0));
    check(!fine_locked && gear == COARSE && change() == 16 * LSB, "loss of lock from fine gear");
    decide(slice(0));
    decide(slice(4));
    check(integral == held && n == 21, "entry after a loss of lock restores the I held at the loss");
    decide(slice(6));
    decide(slice(2));
    check(integral == held - 16 * LSB && n == 20, "one reading outside after an exit keeps its step");

    // loss of lock restarts the coarse gain
    start();
    decide(slice(0));
    decide(slice(6));
    check(change() == 16 * LSB, "the wrap keeps the side the release started on");
    decide(slice(1));
    check(integral == 160 * LSB && n == 19, "entry from the far side keeps I");
    lock_in();
    check(fine_locked, "locked");
    decide(slice(0));
    decide(slice(3), 1'b1);
    decide(slice(6));
    check(fine_locked, "readings of 0 and 6 apart keep lock");
    held = integral;
    decide(slice(6));
    check(!fine_locked && gear == COARSE && change() == -16 * LSB,
          "two readings of 6 in a row lose lock, KC back to 16 LSB");
    decide(slice(0));
    check(change() == -16 * LSB, "the wrap after the loss keeps its side");
    decide(slice(2));
    check(integral == held - 32 * LSB && n == 19, "entry from the far side after the loss keeps I");

    // DR-1, 1.48 DCO cycles early and late, with the acquisition pair
    kp = 4'd12;
    ki_shift = 4'd8;
    acq_kp = 4'd12;
    acq_ki = 4'd12;
    run_loop(2.5 - 1.48, 200);
    check(trace_reading[0] == 2 && trace_shift[0] && shifts_in(1, 8) == 0,
          "early start makes one shift");
    check(trace_reading[1] == 2 && trace_reading[2] == 2 && trace_reading[3] == 3,
          "early start, shift shows three readings later");
    check(first_lock() >= 0 && first_lock() <= 8, $sformatf("early start locks at reading %0d",
          first_lock()));
    check(holds_lock(first_lock()), "early start holds lock in slices 2 to 4");
    check(reversals_in(160, 199) >= 4, "early start, bb reverses in the last 40 readings");
    check(sigma_delta_errors == 0, "delta-sigma mean follows its input, early start");

    run_loop(2.5 + 1.48, 200);
    check(trace_reading[0] == 4 && trace_shift[0] && shifts_in(1, 8) == 0,
          "late start makes one shift");
    check(trace_reading[1] == 4 && trace_reading[2] == 4 && trace_reading[3] == 3,
          "late start, shift shows three readings later");
    check(first_lock() >= 0 && first_lock() <= 8, $sformatf("late start locks at reading %0d",
          first_lock()));
    check(holds_lock(first_lock()), "late start holds lock in slices 2 to 4");
    check(reversals_in(160, 199) >= 4, "late start, bb reverses in the last 40 readings");
    check(sigma_delta_errors == 0, "delta-sigma mean follows its input, late start");

    // just past the slice boundaries more than one shift is needed
    run_loop(2.5 - 1.52, 200);
    check(trace_reading[0] == 1 && trace_shift[0] && shifts_spaced(),
          "early start past the boundary shifts at most every third reading");
    check(first_lock() >= 0 && first_lock() <= 16 && holds_lock(first_lock()),
          $sformatf("early start past the boundary locks at reading %0d", first_lock()));

    run_loop(2.5 + 1.52, 200);
    check(trace_reading[0] == 5 && trace_shift[0] && shifts_spaced(),
          "late start past the boundary shifts at most every third reading");
    check(first_lock() >= 0 && first_lock() <= 16 && holds_lock(first_lock()),
          $sformatf("late start past the boundary locks at reading %0d", first_lock()));

    // a preset 10 LSB off is removed inside slice 3
    run_loop(2.5, 300, 10.0);
    check(first_lock() >= 0 && holds_lock(first_lock()), "10 LSB preset error held inside slices 2 to 4");
    check(reversals_in(260, 299) >= 4, "10 LSB preset error, bb reverses in the last 40 readings");
    run_loop(2.5, 300, -10.0);
    check(first_lock() >= 0 && holds_lock(first_lock()), "-10 LSB preset error held inside slices 2 to 4");

    check(monitor_errors == 0 && monitor_cycles > 0,
          $sformatf("range monitor over %0d cycles", monitor_cycles));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
