`timescale 1ps/1fs

module gista_model
  import gista_model_pkg::*;
;

  logic        refp, refn, ref_clock, rst_n;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0, prdata;
  logic        pready, pslverr;
  logic [5:0]  s;
  logic        bb;
  logic [10:0] count;
  logic        en, rstdiv, rstwin, gate, rstcnt;
  logic [4:0]  band, n;
  logic [5:0]  prop;
  logic [7:0]  fine;
  logic [1:0]  gear;
  logic        fine_locked, locked, decided;
  logic [2:0]  reading, state;
  logic [17:0] integral;
  logic [3:0]  level;
  logic        out;

  reference source (.refp(refp), .refn(refn));

  gista_ctrl ctrl (
    .clk(ref_clock), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .s(s), .bb(bb), .count(count),
    .en(en), .rstdiv(rstdiv), .rstwin(rstwin), .gate(gate), .rstcnt(rstcnt),
    .band(band), .fine(fine), .prop(prop), .n(n),
    .gear(gear), .fine_locked(fine_locked), .locked(locked), .reading(reading),
    .integral(integral), .state(state), .decided(decided), .level(level)
  );

  gista_analog analog (
    .refp(refp), .refn(refn), .en(en), .band(band), .fine(fine), .prop(prop), .n(n),
    .rstdiv(rstdiv), .rstwin(rstwin), .gate(gate), .rstcnt(rstcnt),
    .ref_clock(ref_clock), .s(s), .bb(bb), .c(count), .out(out)
  );

  model_checks checks (
    .clk(ref_clock), .rst_n(rst_n), .state(state), .gear(gear), .fine_locked(fine_locked),
    .target_n(ctrl.target_n), .n(n), .band(band), .fine(fine), .prop(prop), .integral(integral)
  );

  phase_monitor phase (.ref_clock(ref_clock), .fbc(analog.fbc));

  // reset, released between reference edges
  real release_ps;
  initial begin
    release_ps = plusarg_real("release", 11.0e-9) * 1e12;
    rst_n = 1'b0;
    #(release_ps);
    rst_n = 1'b1;
  end

  // APB master, one transfer at a time, posted by the bring-up code or a testbench
  int          posted = 0, served = 0;
  wire         pending = (posted != served);
  bit          request_write;
  logic [7:0]  request_address;
  logic [31:0] request_data, read_data = 32'd0;
  bit          read_error = 0;

  always @(posedge ref_clock or negedge rst_n) begin
    if (!rst_n) begin
      psel <= 1'b0;
      penable <= 1'b0;
    end else if (psel && penable && pready) begin
      psel <= 1'b0;
      penable <= 1'b0;
      read_data <= prdata;
      read_error <= pslverr;
      served <= served + 1;
    end else if (psel) begin
      penable <= 1'b1;
    end else if (pending) begin
      psel <= 1'b1;
      pwrite <= request_write;
      paddr <= request_address;
      pwdata <= request_data;
    end
  end

  function automatic void post(input bit write, input int address, input int data);
    assert (posted == served) else $error("model: APB transfer posted while one is pending");
    request_write = write;
    request_address = 8'(address);
    request_data = data;
    posted++;
  endfunction

  task automatic write(input int address, input int data);
    post(1, address, data);
    while (posted != served) @(posedge ref_clock);
  endtask

  task automatic read(input int address, output int data);
    post(0, address, 0);
    while (posted != served) @(posedge ref_clock);
    data = read_data;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clock);
  endtask

  // figures of the run
  longint cycles = 0;
  real    lock_ps = -1.0;
  real    highest_search_hz = 0.0;
  real    highest_trim_hz = 0.0;
  int     search_counts = 0;
  bit     gate_before = 0;

  always @(posedge ref_clock) begin
    if (rst_n) begin
      cycles++;
      if (locked && lock_ps < 0.0) lock_ps = $realtime - release_ps;
      if (en && state == 3'd2 && analog.oscillator.frequency_now > highest_search_hz)
        highest_search_hz = analog.oscillator.frequency_now;
      if (en && state == 3'd3 && analog.oscillator.frequency_now > highest_trim_hz)
        highest_trim_hz = analog.oscillator.frequency_now;
      if (state == 3'd2 && gate && !gate_before) search_counts++;
      gate_before = gate;
    end
  end

  // sequencer states as they change, with +states
  bit show_states = 0;
  logic [2:0] state_before = 3'd0;
  initial show_states = $test$plusargs("states");
  always @(posedge ref_clock) begin
    if (show_states && rst_n && state != state_before)
      $display("state %0d at cycle %0d, band %0d, fine %0d", state, cycles, band, fine);
    if (show_states && rst_n && ctrl.count_done)
      $display("count %0d at cycle %0d, band %0d, fine %0d", ctrl.count_value, cycles, ctrl.count_band, ctrl.count_fine);
    state_before <= state;
  end

  // one row a decision, with the capture phase that the decision read
  int log_file = 0;
  initial begin
    string path;
    if ($value$plusargs("log=%s", path)) begin
      log_file = $fopen(path, "w");
      if (log_file == 0) $fatal(1, "model: can't write %s", path);
      $fwrite(log_file, "cycle,time_ps,state,reading,bb,gear,fine_locked,locked,integral,band,fine,prop,n,level,phase_ps\n");
    end
  end

  always @(posedge ref_clock) begin
    automatic real captured = phase.last_phase_ps;
    automatic bit  bb_now = bb;
    #0.1;
    if (log_file != 0 && rst_n && decided)
      $fwrite(log_file, "%0d,%.3f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%.4f\n", cycles,
              $realtime - 0.1, state, reading, bb_now, gear, fine_locked, locked, integral, band, fine, prop, n,
              level, captured);
  end

  // DPI, for the bring-up code on its harness
  export "DPI-C" function gista_model_post;
  export "DPI-C" function gista_model_busy;
  export "DPI-C" function gista_model_read_data;
  export "DPI-C" function gista_model_cycles;
  export "DPI-C" function gista_model_lock_time;
  export "DPI-C" function gista_model_highest_search;
  export "DPI-C" function gista_model_state;
  export "DPI-C" function gista_model_set_code_offset;
  export "DPI-C" function gista_model_set_drift;
  export "DPI-C" function gista_model_band_code;
  export "DPI-C" function gista_model_fine_preset;

  function void gista_model_post(input int write, input int address, input int data);
    post(write != 0, address, data);
  endfunction

  function int gista_model_busy();
    return int'(posted != served);
  endfunction

  function int gista_model_read_data();
    return read_data;
  endfunction

  function longint gista_model_cycles();
    return cycles;
  endfunction

  function real gista_model_lock_time();
    return lock_ps < 0.0 ? -1.0 : lock_ps * 1e-12;
  endfunction

  function real gista_model_highest_search();
    return highest_search_hz;
  endfunction

  function int gista_model_state();
    return int'(state);
  endfunction

  function void gista_model_set_code_offset(input real offset);
    analog.oscillator.code_offset = offset;
  endfunction

  function void gista_model_set_drift(input real factor);
    analog.oscillator.drift = factor;
  endfunction

  function int gista_model_band_code();
    return int'(ctrl.band_code);
  endfunction

  function int gista_model_fine_preset();
    return int'(ctrl.fine_preset);
  endfunction

endmodule
