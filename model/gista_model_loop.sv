`timescale 1ps/1fs

// the model in the transistor loop's own configuration: the co-simulation wrapper with its preset
// writes, the reference edges of the transistor run, and the reset released at the same time
module gista_model_loop
  import gista_model_pkg::*;
#(
  parameter int BAND      = 15,
  parameter int CODE      = 128,
  parameter int KP        = 12,
  parameter int KI_SHIFT  = 8,
  parameter int ACQ_KP    = 6,
  parameter int ACQ_KI    = 6,
  parameter int N_NOMINAL = 20,
  parameter int BAND_CODE = 176,
  parameter int DCO_WAIT  = 1
);

  logic        refp, refn, ref_clock, rst;
  logic [5:0]  s;
  logic        bb, out;
  logic [10:0] count;
  logic [19:0] din;
  logic [31:0] dout;
  logic        en, rstdiv, rstwin, gate, rstcnt;
  logic [4:0]  band, n;
  logic [5:0]  prop;
  logic [7:0]  fine;

  reference source (.refp(refp), .refn(refn));

  assign din = {rst, ref_clock, bb, s, count};
  assign {en, rstdiv, rstwin, gate, rstcnt, band, fine, prop, n} = dout[31:3];

  gista_cosim #(
    .BAND(BAND), .CODE(CODE), .KP(KP), .KI_SHIFT(KI_SHIFT), .ACQ_KP(ACQ_KP), .ACQ_KI(ACQ_KI),
    .N_NOMINAL(N_NOMINAL), .BAND_CODE(BAND_CODE), .DCO_WAIT(DCO_WAIT)
  ) controller (.din(din), .dout(dout));

  gista_analog analog (
    .refp(refp), .refn(refn), .en(en), .band(band), .fine(fine), .prop(prop), .n(n),
    .rstdiv(rstdiv), .rstwin(rstwin), .gate(gate), .rstcnt(rstcnt),
    .ref_clock(ref_clock), .s(s), .bb(bb), .c(count), .out(out)
  );

  model_checks checks (
    .clk(ref_clock), .rst_n(!rst), .state(controller.state), .gear(controller.gear),
    .fine_locked(controller.fine_locked), .target_n(controller.ctrl.target_n), .n(n), .band(band),
    .fine(fine), .prop(prop), .integral(controller.integral)
  );

  phase_monitor phase (.ref_clock(ref_clock), .fbc(analog.fbc));

  real release_ps;
  real stop_ps;
  initial begin
    release_ps = plusarg_real("release", 1.5e-9) * 1e12;
    stop_ps = plusarg_real("stop", 200e-9) * 1e12;
    rst = 1'b1;
    #(release_ps);
    rst = 1'b0;
    #(stop_ps - release_ps);
    $finish;
  end

  // the capture phase of every ref edge, fbc rise minus ref rise
  int phase_file = 0;
  initial begin
    string path = "model_phase.csv";
    phase_file = $fopen(path, "w");
    if (phase_file == 0) $fatal(1, "model: can't write %s", path);
    $fwrite(phase_file, "time_ps,phase_ps,found\n");
  end

  always @(posedge ref_clock) fork begin
    automatic real at = $realtime;
    #(2100.0);
    $fwrite(phase_file, "%.3f,%.4f,%0d\n", at, phase.last_phase_ps, phase.found);
  end join_none

endmodule
