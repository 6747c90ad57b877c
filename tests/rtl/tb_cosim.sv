`timescale 1ps / 1fs

module tb_cosim;

  localparam int PERIOD = 4000;

  logic        rst = 1'b1;
  logic        clk = 1'b0;
  logic        bb = 1'b0;
  logic [5:0]  window = 6'b000111;
  logic [10:0] count = 11'd0;
  logic [31:0] dout;

  gista_cosim #(
    .BAND(17), .CODE(140), .KP(11), .KI_SHIFT(7), .ACQ_KP(5), .ACQ_KI(4), .N_NOMINAL(21),
    .BAND_CODE(160), .DCO_WAIT(1)
  ) wrapper (
    .din  ({rst, clk, bb, window, count}),
    .dout (dout)
  );

  always #(PERIOD / 2) clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  logic       en, rstdiv, rstwin, gate, rstcnt, fine_locked, locked;
  logic [4:0] band, n;
  logic [5:0] prop;
  logic [7:0] fine;
  logic [1:0] gear;
  logic [2:0] reading;

  assign {en, rstdiv, rstwin, gate, rstcnt, band, fine, prop, n, gear, fine_locked} = dout;
  assign reading = wrapper.ctrl.reading;
  assign locked = wrapper.ctrl.locked;

  int edge_count = 0;
  int en_edge = -1;
  int release_edge = -1;
  int first_decision = -1;

  // edges after the reset release, with the first of each event
  always @(posedge clk) begin
    if (!rst) begin
      edge_count++;
      #1;
      if (en && en_edge < 0) en_edge = edge_count;
      if (!rstdiv && release_edge < 0) release_edge = edge_count;
      if (wrapper.decided && first_decision < 0) first_decision = edge_count;
    end
  end

  // prop on its bits of the vector: at rest until fine gear, then 32 +- KP
  int prop_errors = 0;
  int prop_highest = 0;
  int prop_lowest = 63;

  always @(posedge clk) begin
    #1;
    if (!rst) begin
      if (dout[13:8] != wrapper.ctrl.prop) prop_errors++;
      if (gear != 2'd2 && prop != 6'd32) prop_errors++;
      if (gear == 2'd2 && prop != 6'd32 && prop != 6'd43 && prop != 6'd21) prop_errors++;
      if (int'(prop) > prop_highest) prop_highest = prop;
      if (int'(prop) < prop_lowest) prop_lowest = prop;
    end
  end

  // the output vector must follow the controller bit for bit, and stay within the 32 bits that
  // the Icarus shim of d_cosim can carry on one port
  initial check($bits(wrapper.dout) == 32, "output vector of 32 bits");

  int packing_errors = 0;

  always @(negedge clk) begin
    #1;
    if (!rst && (en != wrapper.ctrl.en || rstdiv != wrapper.ctrl.rstdiv || rstwin != wrapper.ctrl.rstwin
        || gate != wrapper.ctrl.gate || rstcnt != wrapper.ctrl.rstcnt || band != wrapper.ctrl.band
        || fine != wrapper.ctrl.fine || prop != wrapper.ctrl.prop || n != wrapper.ctrl.n
        || gear != wrapper.ctrl.gear || fine_locked != wrapper.ctrl.fine_locked
        || window != wrapper.ctrl.s || bb != wrapper.ctrl.bb || count != wrapper.ctrl.count))
      packing_errors++;
  end

  int rows;
  int log_file;
  string line;

  initial begin
    #(3 * PERIOD + 700);
    check(!$isunknown(dout), "no unknown output in reset");
    check(!en && rstdiv && rstwin && !gate && rstcnt, "analog side held in reset");
    rst = 1'b0;

    // slice 3 with bb alternating, so the loop locks on the presets
    for (int k = 0; k < 80; k++) begin
      @(negedge clk);
      window = 6'b000111;
      bb = k % 2;
      count = 11'(k);
    end

    check(en_edge == 8, $sformatf("DCO enabled at edge %0d after reset release", en_edge));
    check(release_edge == 9, $sformatf("divider released at edge %0d", release_edge));
    check(first_decision == 11, $sformatf("first decision at edge %0d", first_decision));
    check(wrapper.ctrl.registers.override && wrapper.ctrl.registers.enable
          && wrapper.ctrl.registers.target_n == 21 && wrapper.ctrl.registers.dco_wait == 1,
          "CTRL written");
    check(wrapper.ctrl.registers.band_preset == 17 && wrapper.ctrl.registers.fine_preset == 140,
          "CODES written under override");
    check(wrapper.ctrl.registers.kp == 11 && wrapper.ctrl.registers.ki_shift == 7
          && wrapper.ctrl.registers.acq_kp == 5 && wrapper.ctrl.registers.acq_ki == 4
          && wrapper.ctrl.registers.band_code == 160, "TRIM written under override");
    check(band == 17 && n == 21 && gear == 2'd2 && fine_locked, "loop runs from the written presets");
    check(locked, "lock detector locks on slice-3 readings");
    check(wrapper.ctrl.state == 3'd5, "sequencer in LOCKED");
    check(!gate && rstcnt && en && !rstdiv && !rstwin, "counter idle while the loop runs");
    check(packing_errors == 0, $sformatf("%0d packing errors", packing_errors));
    check(prop_errors == 0 && prop_highest == 43 && prop_lowest == 21,
          $sformatf("prop in bits 13:8, at 32 outside fine gear and %0d to %0d in it", prop_lowest, prop_highest));

    // the log holds one row per decision with the old columns first
    $fflush();
    log_file = $fopen("ctrl_log.csv", "r");
    check(log_file != 0, "ctrl_log.csv written");
    if (log_file != 0) begin
      void'($fgets(line, log_file));
      check(line == "edge,time_ps,reading,bb,gear,fine_locked,integral,band,fine,prop,n,locked,level,state\n",
            "log header");
      rows = 0;
      while ($fgets(line, log_file)) rows++;
      $fclose(log_file);
      check(rows == 80 - first_decision + 2 || rows == 80 - first_decision + 1,
            $sformatf("%0d log rows", rows));
    end

    // a new reset puts everything back
    rst = 1'b1;
    #1;
    check(!$isunknown(dout) && !en && rstdiv && rstwin, "second reset");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
