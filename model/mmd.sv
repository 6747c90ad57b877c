`timescale 1ps/1fs

module mmd
  import gista_model_pkg::*;
(
  input  logic       pin,
  input  logic       rst,
  input  logic [4:0] n,
  output logic       mc,
  output logic       fb
);

  real delay_ps;
  int  periods = 10;    // P, prescaler periods a frame
  int  swallow = 0;     // S, periods of 3 a frame
  int  cycle = 0;
  bit  running = 0;
  longint unsigned frames = 0;

  localparam int RELEASE_CYCLE = 2;

  initial begin
    mc = 1'b0;
    fb = 1'b1;
    delay_ps = get("mmd_delay_s") * 1e12;
  end

  always @(posedge rst) begin
    running = 0;
    mc = 1'b0;
    fork begin #(delay_ps) fb = 1'b1; end join_none
  end

  // N = 2 P + S is loaded at the terminal count; fb rests high in reset, and the counter leaves
  // reset two prescaler periods into its frame, as the circuit's reset state does, so the first fbc
  // comes about N DCO periods after the release
  always @(posedge pin) begin
    if (rst !== 1'b1) begin
      if (!running) begin
        running = 1;
        cycle = RELEASE_CYCLE;
        load();
      end else begin
        cycle = cycle + 1;
        if (cycle == periods) begin
          cycle = 0;
          load();
          frames++;
          fork begin #(delay_ps) fb = 1'b1; end join_none
        end
      end
      if (cycle == periods / 2) fork begin #(delay_ps) fb = 1'b0; end join_none
      mc = (swallow == 1 && cycle + 1 == periods - 1) ? 1'b1 : 1'b0;
    end
  end

  function automatic void load();
    assert (n >= 5'd15 && n <= 5'd25) else $error("mmd: n = %0d outside 15 to 25", n);
    periods = int'(n) / 2;
    swallow = int'(n) % 2;
  endfunction

endmodule
