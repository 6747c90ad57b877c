`timescale 1ps/1fs

module tb_logic
  import gista_model_pkg::*;
;

  gista_model model ();

  localparam int CTRL   = 'h00;
  localparam int STATUS = 'h04;
  localparam int TRIM   = 'h0C;
  localparam int COUNTS = 'h10;

  localparam int TRIMMING = 3;
  localparam int ACQUIRE  = 4;
  localparam int LOCKED   = 5;
  localparam int READY    = 6;
  localparam int FAILED   = 7;

  localparam int ERR_NONE  = 0;
  localparam int ERR_RANGE = 1;
  localparam int ERR_CAL   = 2;

  localparam int COARSE = 0;
  localparam int FINE   = 2;

  localparam real F_REF_HZ        = 250.0e6;
  localparam real RATING_HZ       = 7.5e9;
  localparam real SEARCH_REACH    = 1.07;
  localparam int  DCO_WAIT_CYCLES = 16;
  localparam int  POLL_CYCLES     = 8;
  localparam int  POLL_LIMIT      = 1000;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) failures++;
    $display("%s: %s", ok ? "pass" : "FAIL", what);
  endtask

  // decisions of the loop since the last divider release
  int  reading_at [$];
  int  gear_at [$];
  int  fine_locked_at [$];
  int  n_at [$];
  int  band_at [$];
  real phase_at [$];
  longint edge_at [$];
  real period_at [$];

  // what happened since the last start
  bit  released = 0;
  bit  visited [8];
  int  band_steps = 0;
  int  lock_drops = 0;
  int  corrections = 0;
  bit  held_off = 0;
  int  hold_off_drops = 0;
  bit  locked_before = 0;

  // the correction strobe is read before the edge that loads it, the registers after it
  always @(posedge model.ref_clock) begin
    automatic real    captured = model.phase.last_phase_ps;
    automatic longint compared = longint'(model.source.rises) - 2;
    automatic bit     correction = model.ctrl.band_code_valid;
    #1;
    if (model.rst_n === 1'b1) begin
      visited[model.state] = 1;
      if (model.rstdiv === 1'b0) released = 1;
      if (model.decided === 1'b1) begin
        if (band_at.size() > 0 && int'(model.band) != band_at[$]) band_steps++;
        reading_at.push_back(int'(model.reading));
        gear_at.push_back(int'(model.gear));
        fine_locked_at.push_back(int'(model.fine_locked));
        n_at.push_back(int'(model.n));
        band_at.push_back(int'(model.band));
        phase_at.push_back(captured);
        edge_at.push_back(compared);
        period_at.push_back(1.0e12 / model.analog.oscillator.frequency_now);
      end
      if (locked_before && !model.locked) lock_drops++;
      locked_before = model.locked;
      if (correction) corrections++;
      if (model.ctrl.loss_hold) begin
        held_off = 1;
        if (!model.locked || !model.fine_locked) hold_off_drops++;
      end
    end
  end

  function automatic void forget();
    reading_at.delete();
    gear_at.delete();
    fine_locked_at.delete();
    n_at.delete();
    band_at.delete();
    phase_at.delete();
    edge_at.delete();
    period_at.delete();
    released = 0;
    foreach (visited[state]) visited[state] = 0;
    band_steps = 0;
    lock_drops = 0;
    corrections = 0;
    held_off = 0;
    hold_off_drops = 0;
  endfunction

  function automatic int ctrl_word(input int n, input bit start);
    return 1 | (int'(start) << 1) | ((n & 'h1f) << 3) | (DCO_WAIT_CYCLES << 8);
  endfunction

  // bring-up as the C code runs it: enable, start, poll STATUS for done
  task automatic bring_up(input int n, output int status);
    forget();
    model.highest_search_hz = 0.0;
    model.highest_trim_hz = 0.0;
    model.search_counts = 0;
    model.write(CTRL, ctrl_word(n, 0));
    model.write(CTRL, ctrl_word(n, 1));
    status = 0;
    for (int poll = 0; poll < POLL_LIMIT; poll++) begin
      model.wait_cycles(POLL_CYCLES);
      model.read(STATUS, status);
      if (status[10]) break;
    end
  endtask

  function automatic real frequency(input int band, input int code);
    return model.analog.oscillator.frequency(band, code, 32);
  endfunction

  // fine code (with fraction) at which `band` runs at `hz`
  function automatic real code_at(input int band, input real hz);
    if (hz <= frequency(band, 0)) return 0.0;
    for (int code = 0; code < 255; code++)
      if (frequency(band, code + 1) >= hz)
        return real'(code) + (hz - frequency(band, code)) / (frequency(band, code + 1) - frequency(band, code));
    return 255.0;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real wrapped(input real value, input real period);
    return value - period * $floor(value / period + 0.5);
  endfunction

  function automatic string lock_time();
    return model.lock_ps < 0.0 ? "no lock" : $sformatf("lock %.3f us after reset release", model.lock_ps / 1e6);
  endfunction

  // every probe of the search below SEARCH_REACH times the target, and no count above the rating
  task automatic check_probes(input int n);
    real target = real'(n) * F_REF_HZ;
    check(model.highest_search_hz > 0.0 && model.highest_search_hz <= SEARCH_REACH * target,
          $sformatf("highest search probe %.3f GHz, at most %.2f times %.2f GHz", model.highest_search_hz / 1e9,
                    SEARCH_REACH, target / 1e9));
    check(model.highest_search_hz < RATING_HZ && model.highest_trim_hz < RATING_HZ,
          $sformatf("search and trim probes below %.1f GHz (search %.3f, trim %.3f GHz)", RATING_HZ / 1e9,
                    model.highest_search_hz / 1e9, model.highest_trim_hz / 1e9));
  endtask

  // the trim's gains against the plant's own fine gain in the trimmed band
  task automatic check_trim(input int n);
    int  trim, counts;
    real low, high, q, kp_plant;
    model.read(TRIM, trim);
    model.read(COUNTS, counts);
    low = 64.0 * frequency(int'(model.ctrl.band_preset), 0) / F_REF_HZ / 2.0;
    high = 64.0 * frequency(int'(model.ctrl.band_preset), 255) / F_REF_HZ / 2.0;
    q = 16.0 * 32.0 * real'(n) / (high - low);
    kp_plant = q * real'(model.ctrl.KP_SCALE) / 4096.0;
    if (kp_plant > 15.0) kp_plant = 15.0;
    if (kp_plant < 1.0) kp_plant = 1.0;
    check(magnitude(real'(trim & 'hf) - kp_plant) <= 0.15 * kp_plant,
          $sformatf("kp %0d within 15 %% of the plant's %.2f (counts %0d and %0d)", trim & 'hf, kp_plant,
                    counts & 'h7ff, (counts >> 16) & 'h7ff));
    check(model.ctrl.fine_preset >= 32 && model.ctrl.fine_preset <= 223,
          $sformatf("preset code %0d in 32 to 223", model.ctrl.fine_preset));
  endtask

  // lock held for `cycles` reference cycles, with exactly n DCO cycles in each
  task automatic check_hold(input int n, input int cycles);
    longint unsigned edges;
    int status, drops;
    edges = model.analog.oscillator.rising_edges;
    drops = lock_drops;
    model.wait_cycles(cycles);
    edges = model.analog.oscillator.rising_edges - edges;
    model.read(STATUS, status);
    check(lock_drops == drops && status[3] && !status[4],
          $sformatf("lock held for %0d cycles (STATUS %h)", cycles, status));
    check(longint'(edges) >= longint'(n) * cycles - 1 && longint'(edges) <= longint'(n) * cycles + 1,
          $sformatf("%0d DCO cycles in %0d reference cycles, %0d expected", edges, cycles, n * cycles));
  endtask

  task automatic print_landing();
    if (phase_at.size() == 0) return;
    $display("landing_edge = %0d", edge_at[0]);
    $display("landing_phase_ps = %.4f", phase_at[0]);
    $display("landing_period_ps = %.4f", period_at[0]);
  endtask

  function automatic string readings(input int count);
    string text = "";
    for (int k = 0; k < count && k < reading_at.size(); k++) text = {text, $sformatf("%0d", reading_at[k])};
    return text;
  endfunction

  // cases

  task automatic lock_case(input int n, input bit first_reading);
    int status, band;
    bring_up(n, status);
    if (first_reading && reading_at.size() > 0)
      check(reading_at[0] >= 2 && reading_at[0] <= 4,
            $sformatf("first reading %0d in slices 2 to 4 (fbc %.2f ps after ref)", reading_at[0], phase_at[0]));
    check(status[10] && status[2:0] == LOCKED && status[6:5] == ERR_NONE,
          $sformatf("n %0d: locked with no error (STATUS %h)", n, status));
    check(model.lock_ps > 0.0 && model.lock_ps <= 3.0e6, {lock_time(), ", 3 us allowed"});
    check(reading_at.size() > 0 && band_steps == 0,
          $sformatf("no band step after the release (%0d)", band_steps));
    check_probes(n);
    check_trim(n);
    band = int'(model.band);
    check_hold(n, 1000);
    check(int'(model.band) == band && int'(model.n) == n, $sformatf("band %0d and n %0d kept", model.band, model.n));
    print_landing();
    $display("readings = %s", readings(12));
  endtask

  task automatic range_case(input int n);
    int status;
    bring_up(n, status);
    check(status[10] && status[2:0] == FAILED && status[6:5] == ERR_RANGE,
          $sformatf("n %0d: FAILED with ERR_RANGE (STATUS %h)", n, status));
    check(model.search_counts > 0 && !visited[TRIMMING],
          $sformatf("decided by the search after %0d counts, no trim", model.search_counts));
    check(!released && model.rstdiv && !model.en, "divider never released, DCO off");
    check(reading_at.size() == 0 && !model.locked, "no loop decision and no lock");
  endtask

  task automatic calibration_case(input int n);
    int status, counts;
    bring_up(n, status);
    model.read(COUNTS, counts);
    check(status[10] && status[2:0] == FAILED && status[6:5] == ERR_CAL,
          $sformatf("n %0d: FAILED with ERR_CAL (STATUS %h)", n, status));
    check(visited[TRIMMING], "failed in the trim");
    check(((counts >> 16) & 'h7ff) - (counts & 'h7ff) < 8,
          $sformatf("fine span %0d counts, under 8", ((counts >> 16) & 'h7ff) - (counts & 'h7ff)));
    check(!released && model.rstdiv && !model.en, "divider never released, DCO off");
  endtask

  task automatic ready_case(input int n);
    int status;
    real target = real'(n) * F_REF_HZ;
    bring_up(n, status);
    check(status[10] && status[2:0] == READY && status[6:5] == ERR_NONE,
          $sformatf("n %0d: READY with no error (STATUS %h)", n, status));
    check(!released && model.en, "DCO running, divider held");
    check(magnitude(model.analog.oscillator.frequency_now / target - 1.0) < 0.01,
          $sformatf("DCO at %.4f GHz for %.2f GHz", model.analog.oscillator.frequency_now / 1e9, target / 1e9));
    check_probes(n);
  endtask

  // the reference is stepped at the first compared edge, so that fbc trails it by `target` DCO periods
  task automatic start_case(input int n, input real target, input bit window_edge);
    int  status, shifts, direction, first_fine, coarse;
    real expected, period;
    bring_up(n, status);
    check(phase_at.size() >= 40, $sformatf("%0d decisions made, 40 needed", phase_at.size()));
    if (phase_at.size() < 40) return;
    period = period_at[0];
    expected = target * period;
    check(magnitude(wrapped(phase_at[0] - expected, real'(n) * period)) < 1.0,
          $sformatf("first compared edge: fbc %.2f ps after ref, %.2f ps intended", phase_at[0], expected));
    $display("readings = %s", readings(40));

    shifts = 0;
    coarse = 0;
    for (int k = 0; k < 40; k++) begin
      if (n_at[k] != n) shifts++;
      if (gear_at[k] == COARSE) coarse++;
    end
    first_fine = 40;
    for (int k = 39; k >= 0 && gear_at[k] == FINE; k--) first_fine = k;

    if (!window_edge) begin
      direction = target > 0.0 ? -1 : 1;
      check(n_at[0] == n + direction && n_at[1] == n && n_at[2] == n,
            $sformatf("shift to n %0d at reading 0, none at readings 1 and 2 (n %0d, %0d)", n_at[0], n_at[1],
                      n_at[2]));
      check(magnitude(phase_at[3] - phase_at[0] - real'(direction) * period) < 0.1 * period,
            $sformatf("edge moved %.2f ps by reading 3, one period is %.2f ps", phase_at[3] - phase_at[0],
                      real'(direction) * period));
      check(shifts == 1, $sformatf("one divider shift in 40 readings (%0d)", shifts));
      check(first_fine <= 8 && fine_locked_at[39] == 1,
            $sformatf("fine gear from reading %0d to 39, by reading 8, fine-locked at 39", first_fine));
      check(coarse == 0, $sformatf("no coarse decision (%0d)", coarse));
    end else begin
      check(reading_at[0] == 0 && gear_at[0] == COARSE && fine_locked_at[0] == 0,
            $sformatf("first reading %0d in gear %0d, 0 in coarse gear expected", reading_at[0], gear_at[0]));
    end
    check(status[10] && status[2:0] == LOCKED && status[6:5] == ERR_NONE,
          $sformatf("locked with no error (STATUS %h)", status));
  endtask

  // codes preset one band step off, as a residual error of the trim
  // the error is cut where the code the loop needs would leave the fine range, or with +preset_cut=trim
  // where it would leave 32 to 223, the range the trim keeps a preset in
  task automatic preset_case(input int n, input int direction);
    int status, size, low, high;
    string cut;
    low = 0;
    high = 255;
    if ($value$plusargs("preset_cut=%s", cut) && cut == "trim") begin
      low = 32;
      high = 223;
    end
    forget();
    fork
      begin
        wait (model.state == 3'(ACQUIRE));
        size = int'(model.ctrl.band_code);
        if (direction > 0 && size > int'(model.ctrl.fine_preset) - low) size = int'(model.ctrl.fine_preset) - low;
        if (direction < 0 && size > high - int'(model.ctrl.fine_preset)) size = high - int'(model.ctrl.fine_preset);
        model.analog.oscillator.code_offset = real'(direction * size);
        $display("preset_offset_codes = %0d", direction * size);
      end
    join_none
    bring_up(n, status);
    check(status[10] && status[2:0] == LOCKED && status[6:5] == ERR_NONE,
          $sformatf("locked with no error (STATUS %h)", status));
    check(model.lock_ps > 0.0 && model.lock_ps <= 3.0e6, {lock_time(), ", 3 us allowed"});
    check(band_steps == 0, $sformatf("no band rescue (%0d band steps)", band_steps));
  endtask

  // the DCO drifts slowly after lock until the loop steps the band, and keeps drifting
  task automatic drift_case(input int n, input real rate, input int error);
    int status, start_band, kept, corrected, step_cycle, limit, trim;
    real ideal, left;
    if (rate == 0.0) begin
      check(0, "a drift rate is given (+drift_rate)");
      return;
    end
    bring_up(n, status);
    check(status[2:0] == LOCKED, $sformatf("locked before the drift (STATUS %h)", status));
    if (status[2:0] != LOCKED) return;

    // TRIM takes writes only under override, which acts on the next start alone
    if (error != 0) begin
      model.read(TRIM, trim);
      model.write(CTRL, ctrl_word(n, 0) | 4);
      model.write(TRIM, (trim & ~32'hff0000) | (((trim >> 16) + error) & 'hff) << 16);
      model.write(CTRL, ctrl_word(n, 0));
      $display("band_code_written = %0d", model.ctrl.band_code);
    end

    start_band = int'(model.band);
    kept = int'(model.ctrl.band_code);
    band_steps = 0;
    corrections = 0;
    held_off = 0;
    hold_off_drops = 0;
    lock_drops = 0;
    step_cycle = -1;
    limit = int'(0.2 / (rate < 0.0 ? -rate : rate));
    for (int k = 0; k < limit && band_steps == 0; k++) begin
      @(posedge model.ref_clock);
      model.analog.oscillator.drift = model.analog.oscillator.drift * (1.0 + rate);
      step_cycle = k;
    end
    check(band_steps == 1 && int'(model.band) == start_band + (rate < 0.0 ? 1 : -1),
          $sformatf("band step from %0d to %0d after %0d cycles of drift", start_band, model.band, step_cycle));

    // the pair must shift down and the correction land while the drift goes on
    for (int k = 0; k < 3000; k++) begin
      @(posedge model.ref_clock);
      model.analog.oscillator.drift = model.analog.oscillator.drift * (1.0 + rate);
    end
    model.wait_cycles(1000);
    model.read(STATUS, status);
    check(held_off && hold_off_drops == 0, "loss of lock held off after the step, lock kept meanwhile");
    check(band_steps == 1, $sformatf("one band step in all (%0d)", band_steps));
    check(status[3] && status[2:0] == LOCKED, $sformatf("locked at the end (STATUS %h, %0d lock drops)", status,
                                                         lock_drops));

    // the settled distance of I from the end it left, in the new band
    if (rate < 0.0) begin
      left = frequency(start_band, 255);
      ideal = 255.0 - code_at(start_band + 1, left);
    end else begin
      left = frequency(start_band, 0);
      ideal = code_at(start_band - 1, left);
    end
    corrected = int'(model.ctrl.band_code);
    check(corrections == 1 && magnitude(real'(corrected) - ideal) < 4.0,
          $sformatf("band_code %0d after %0d corrections, %.1f ideal, %0d before the step", corrected, corrections,
                    ideal, kept));
  endtask

  initial begin
    string name = "";
    int n = 20;

    void'($value$plusargs("case=%s", name));
    void'($value$plusargs("n=%d", n));
    model.wait_cycles(2);

    case (name)
      "lock":        lock_case(n, 0);
      "phase":       lock_case(n, 1);
      "range":       range_case(n);
      "calibration": calibration_case(n);
      "ready":       ready_case(n);
      "start":       start_case(n, plusarg_real("phase_target", 0.0), 0);
      "window_edge": start_case(n, plusarg_real("phase_target", 0.0), 1);
      "preset":      preset_case(n, int'(plusarg_real("preset_error", 0.0)));
      "drift":       drift_case(n, plusarg_real("drift_rate", 0.0), int'(plusarg_real("band_code_error", 0.0)));
      default:       check(0, $sformatf("known case (+case=%s)", name));
    endcase

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
