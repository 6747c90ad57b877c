`timescale 1ps/1fs

module fcnt (
  input  logic        ck,
  input  logic        gate,
  input  logic        rst,
  output logic [10:0] c
);

  logic gate_synchronised = 1'b0;

  initial c = 11'd0;

  // the gate is taken on ck, so a count is whole prescaler periods
  always @(posedge ck or posedge rst) begin
    if (rst === 1'b1) begin
      gate_synchronised <= 1'b0;
      c <= 11'd0;
    end else begin
      gate_synchronised <= gate;
      if (gate_synchronised) c <= c + 11'd1;
    end
  end

endmodule
