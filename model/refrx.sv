`timescale 1ps/1fs

module refrx
  import gista_model_pkg::*;
(
  input  logic refp,
  input  logic refn,
  output logic ref_clock
);

  initial ref_clock = 1'b0;

  always @(posedge refp) fork begin #(get("refrx_delay_s") * 1e12) ref_clock = 1'b1; end join_none
  always @(negedge refp) fork begin #(get("refrx_delay_s") * 1e12) ref_clock = 1'b0; end join_none

endmodule
