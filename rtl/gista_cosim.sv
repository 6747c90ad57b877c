`timescale 1ps/1fs

module gista_cosim #(
  parameter int BAND      = 15,
  parameter int CODE      = 128,
  parameter int KP        = 12,
  parameter int KI_SHIFT  = 8,
  parameter int ACQ_KP    = 6,
  parameter int ACQ_KI    = 6,
  parameter int N_NOMINAL = 20,
  parameter int BAND_CODE = 176,
  parameter int DCO_WAIT  = 1
) (
  input  logic [19:0] din,
  output logic [31:0] dout
);

  // din = {rst, ref, bb, s5 .. s0, c10 .. c0}
  logic        rst, clk, bb;
  logic [5:0]  window;
  logic [10:0] count;

  assign rst    = din[19];
  assign clk    = din[18];
  assign bb     = din[17];
  assign window = din[16:11];
  assign count  = din[10:0];

  // preset writes: override first, because CODES and TRIM take writes only under it
  localparam int TRANSFERS = 4;
  localparam logic [31:0] CTRL_VALUE = {16'd0, 8'(DCO_WAIT), 5'(N_NOMINAL), 3'b100};

  logic [7:0]  addresses [TRANSFERS];
  logic [31:0] values [TRANSFERS];

  assign addresses[0] = 8'h00;
  assign values[0]    = CTRL_VALUE;
  assign addresses[1] = 8'h08;
  assign values[1]    = {16'd0, 8'(CODE), 3'd0, 5'(BAND)};
  assign addresses[2] = 8'h0c;
  assign values[2]    = {8'd0, 8'(BAND_CODE), 4'(ACQ_KI), 4'(ACQ_KP), 4'(KI_SHIFT), 4'(KP)};
  assign addresses[3] = 8'h00;
  assign values[3]    = CTRL_VALUE | 32'h3;

  // the first setup phase is held through reset, so the first write completes one edge after it
  logic [2:0] transfer;
  logic       access;
  logic       psel, penable, pready, pslverr;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      transfer <= 3'd0;
      access   <= 1'b0;
    end else if (transfer != 3'(TRANSFERS)) begin
      if (!access) begin
        access <= 1'b1;
      end else if (pready) begin
        access   <= 1'b0;
        transfer <= transfer + 3'd1;
      end
    end
  end

  assign psel    = (transfer != 3'(TRANSFERS));
  assign penable = psel && access;
  assign paddr   = psel ? addresses[transfer[1:0]] : 8'h00;
  assign pwdata  = psel ? values[transfer[1:0]] : 32'd0;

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

  gista_ctrl ctrl (
    .clk         (clk),
    .rst_n       (!rst),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (1'b1),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .s           (window),
    .bb          (bb),
    .count       (count),
    .en          (en),
    .rstdiv      (rstdiv),
    .rstwin      (rstwin),
    .gate        (gate),
    .rstcnt      (rstcnt),
    .band        (band),
    .fine        (fine),
    .prop        (prop),
    .n           (n),
    .gear        (gear),
    .fine_locked (fine_locked),
    .locked      (locked),
    .reading     (reading),
    .integral    (integral),
    .state       (state),
    .decided     (decided),
    .level       (level)
  );

  // the Icarus shim of d_cosim keeps a port in one 32-bit word, and a wider one stalls or puts its
  // bits in the wrong places, so reading (the decode of s0..s5) and locked stay off the vector;
  // the log records both
  assign dout = {en, rstdiv, rstwin, gate, rstcnt, band, fine, prop, n, gear, fine_locked};

  // per-decision log
  integer log_file;
  integer edge_index;
  logic   bb_at_edge;

  initial begin
    edge_index = 0;
    log_file = $fopen("ctrl_log.csv", "w");
    $fwrite(log_file, "edge,time_ps,reading,bb,gear,fine_locked,integral,band,fine,prop,n,locked,level,state\n");
    $fflush(log_file);
  end

  // the registers settle in the same time step, so the row is written 0.1 ps after the edge
  always @(posedge clk) begin
    if (!rst) begin
      bb_at_edge = bb;
      #0.1;
      if (decided) begin
        $fwrite(log_file, "%0d,%.3f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", edge_index,
                $realtime - 0.1, reading, bb_at_edge, gear, fine_locked, integral, band, fine, prop,
                n, locked, level, state);
        $fflush(log_file);
        edge_index = edge_index + 1;
      end
    end
  end

endmodule
