`timescale 1ps/1fs

// the driver's delay is not modelled, because nothing in the loop reads out
module drv (
  input  logic ck,
  input  logic ckb,
  output logic out
);

  assign out = ck;

endmodule
