`timescale 1ps/1fs

module presc23
  import gista_model_pkg::*;
(
  input  logic ck,
  input  logic ckb,
  input  logic mc,
  output logic q
);

  real delay_ps;
  int  modulus = 2;
  int  count = 0;

  initial begin
    q = 1'b0;
    delay_ps = get("presc_delay_s") * 1e12;
  end

  // mc is taken at the rise that starts an output period, so a divide by 3 lasts one period
  always @(posedge ck) begin
    if (count == 0) begin
      modulus = (mc === 1'b1) ? 3 : 2;
      fork begin #(delay_ps) q = 1'b1; end join_none
    end else if (count == 1) begin
      fork begin #(delay_ps) q = 1'b0; end join_none
    end
    count = (count + 1 == modulus) ? 0 : count + 1;
  end

endmodule
