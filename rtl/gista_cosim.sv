`timescale 1ps/1fs

module gista_cosim #(
  parameter int BAND      = 15,
  parameter int CODE      = 128,
  parameter int KP        = 8,
  parameter int KI_SHIFT  = 8,
  parameter int N_NOMINAL = 20,
  parameter int BAND_CODE = 176,
  parameter int ACQ_KP    = 6,
  parameter int ACQ_KI    = 6
) (
  input  logic [8:0]  din,
  output logic [28:0] dout
);

  // din = {rst, ref, bb, s5 .. s0}
  // dout = {band, fine, prop, n, gear, fine_locked, reading}
  logic       rst, clk, bb;
  logic [5:0] window;

  assign rst    = din[8];
  assign clk    = din[7];
  assign bb     = din[6];
  assign window = din[5:0];

  logic [4:0]  band, prop, n;
  logic [7:0]  fine;
  logic [1:0]  gear;
  logic        fine_locked;
  logic [2:0]  reading;
  logic [17:0] integral;
  logic        decided, decided_bb, tracking, loss_hold, band_stepped, band_code_valid;
  logic [3:0]  level;
  logic [7:0]  band_code_measured;

  gista_loop_filter loop_filter (
    .clk         (clk),
    .rst_n       (!rst),
    .hold        (1'b0),
    .window      (window),
    .bb          (bb),
    .band_preset (5'(BAND)),
    .code_preset (8'(CODE)),
    .kp          (4'(KP)),
    .ki_shift    (4'(KI_SHIFT)),
    .acq_kp      (4'(ACQ_KP)),
    .acq_ki      (4'(ACQ_KI)),
    .n_nominal   (5'(N_NOMINAL)),
    .band_code   (8'(BAND_CODE)),
    .band        (band),
    .fine        (fine),
    .prop        (prop),
    .n           (n),
    .gear        (gear),
    .fine_locked (fine_locked),
    .reading     (reading),
    .integral    (integral),
    .decided            (decided),
    .decided_bb         (decided_bb),
    .level              (level),
    .tracking           (tracking),
    .loss_hold          (loss_hold),
    .band_stepped       (band_stepped),
    .band_code_valid    (band_code_valid),
    .band_code_measured (band_code_measured)
  );

  assign dout = {band, fine, prop, n, gear, fine_locked, reading};

  // per-edge log
  integer log_file;
  integer edge_index;
  logic   bb_at_edge;

  initial begin
    edge_index = 0;
    log_file = $fopen("ctrl_log.csv", "w");
    $fwrite(log_file, "edge,time_ps,reading,bb,gear,fine_locked,integral,band,fine,prop,n\n");
    $fflush(log_file);
  end

  // the registers settle in the same time step, so the row is written 0.1 ps after the edge
  always @(posedge clk) begin
    if (!rst) begin
      bb_at_edge = bb;
      #0.1;
      $fwrite(log_file, "%0d,%.3f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", edge_index, $realtime - 0.1,
              reading, bb_at_edge, gear, fine_locked, integral, band, fine, prop, n);
      $fflush(log_file);
      edge_index = edge_index + 1;
    end
  end

endmodule
