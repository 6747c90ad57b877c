`timescale 1ps / 1fs

module tb_ctrl_reset;

  localparam int PERIOD = 4000;
  localparam int OUTPUTS = 23;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'bx;
  logic        pwrite = 1'bx;
  logic [7:0]  paddr = 'x;
  logic [31:0] pwdata = 'x;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [5:0]  s = 'x;
  logic        bb = 1'bx;
  logic [10:0] count = 'x;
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

  always #(PERIOD / 2) clk = ~clk;

  // Icarus misreads $isunknown of a wide concatenation, so every output is tested alone
  string names [OUTPUTS] = '{"prdata", "pready", "pslverr", "en", "rstdiv", "rstwin", "gate",
                             "rstcnt", "band", "fine", "prop", "n", "gear", "fine_locked", "locked",
                             "reading", "integral", "state", "decided", "level", "idle_en",
                             "idle_rstdiv", "idle_gate"};
  bit    unknown [OUTPUTS];

  task automatic sample();
    unknown[0]  |= $isunknown(prdata);
    unknown[1]  |= $isunknown(pready);
    unknown[2]  |= $isunknown(pslverr);
    unknown[3]  |= $isunknown(en);
    unknown[4]  |= $isunknown(rstdiv);
    unknown[5]  |= $isunknown(rstwin);
    unknown[6]  |= $isunknown(gate);
    unknown[7]  |= $isunknown(rstcnt);
    unknown[8]  |= $isunknown(band);
    unknown[9]  |= $isunknown(fine);
    unknown[10] |= $isunknown(prop);
    unknown[11] |= $isunknown(n);
    unknown[12] |= $isunknown(gear);
    unknown[13] |= $isunknown(fine_locked);
    unknown[14] |= $isunknown(locked);
    unknown[15] |= $isunknown(reading);
    unknown[16] |= $isunknown(integral);
    unknown[17] |= $isunknown(state);
    unknown[18] |= $isunknown(decided);
    unknown[19] |= $isunknown(level);
    // after reset the analog side must be off and held, whatever the inputs
    unknown[20] |= (en !== 1'b0);
    unknown[21] |= (rstdiv !== 1'b1 || rstwin !== 1'b1);
    unknown[22] |= (gate !== 1'b0 || rstcnt !== 1'b1);
  endtask

  int count_unknown;

  // the analog inputs and the bus stay unknown throughout, so nothing may depend on them in idle
  initial begin
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(PERIOD / 4);
    sample();
    repeat (3) @(posedge clk);
    #(PERIOD / 4);
    sample();
    rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk);
      #(PERIOD / 8);
      sample();
      @(negedge clk);
      #(PERIOD / 8);
      sample();
    end

    count_unknown = 0;
    foreach (unknown[k]) begin
      if (unknown[k]) $display("unknown or wrong after reset: %s", names[k]);
      count_unknown += unknown[k];
    end
    $display("reset_unknowns = %0d", count_unknown);
    $display("%0d passed, %0d failed", count_unknown == 0, count_unknown != 0);
    $finish;
  end

endmodule
