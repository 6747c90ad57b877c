`timescale 1ps/1fs

module gista_analog (
  input  logic        refp,
  input  logic        refn,
  input  logic        en,
  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  input  logic [5:0]  prop,
  input  logic [4:0]  n,
  input  logic        rstdiv,
  input  logic        rstwin,
  input  logic        gate,
  input  logic        rstcnt,
  output logic        ref_clock,
  output logic [5:0]  s,
  output logic        bb,
  output logic [10:0] c,
  output logic        out
);

  logic ck, ckb, mc, q, fb, fbc;

  refrx   receiver   (.refp(refp), .refn(refn), .ref_clock(ref_clock));
  dco     oscillator (.en(en), .band(band), .fine(fine), .prop(prop), .ck(ck), .ckb(ckb));
  presc23 prescaler  (.ck(ck), .ckb(ckb), .mc(mc), .q(q));
  mmd     divider    (.pin(q), .rst(rstdiv), .n(n), .mc(mc), .fb(fb));
  window  slices     (.ck(ck), .ckb(ckb), .fb(fb), .ref_clock(ref_clock), .rst(rstwin), .fbc(fbc), .s(s));
  bbpd    detector   (.ref_clock(ref_clock), .fbc(fbc), .bb(bb));
  fcnt    counter    (.ck(q), .gate(gate), .rst(rstcnt), .c(c));
  drv     driver     (.ck(ck), .ckb(ckb), .out(out));

endmodule
