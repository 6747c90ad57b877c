`timescale 1ps/1fs

module window
  import gista_model_pkg::*;
(
  input  logic       ck,
  input  logic       ckb,
  input  logic       fb,
  input  logic       ref_clock,
  input  logic       rst,
  output logic       fbc,
  output logic [5:0] s
);

  localparam int STAGES = 12;   // taps 0, 0.5, .. 5.5 DCO cycles
  localparam int FBC = 5;       // tap 2.5
  localparam real GUARD_PS = 40.0;

  // each stage keeps its last three changes, because a boundary is read up to GUARD_PS in the past
  real changed [STAGES][3];
  bit  level [STAGES][3];
  bit  stage [STAGES];

  real clock_to_q_ps;
  real correction_ps [6];       // measured boundary less its ideal place, (k - 2.5) T

  initial begin
    real period;
    fbc = 1'b0;
    s = 6'd0;
    clock_to_q_ps = get("fbc_delay_s") * 1e12;
    period = get("window_period_s");
    for (int k = 0; k < 6; k++) begin
      correction_ps[k] = (get($sformatf("window_bound%0d_s", k)) - (real'(k) - 2.5) * period) * 1e12;
      assert (correction_ps[k] > -GUARD_PS + 1.0 && correction_ps[k] < GUARD_PS - 1.0)
        else $fatal(1, "window: boundary %0d lies %.2f ps from its place", k, correction_ps[k]);
    end
    for (int j = 0; j < STAGES; j++) begin
      stage[j] = 1'b0;
      for (int m = 0; m < 3; m++) begin
        changed[j][m] = -1.0e9;
        level[j][m] = 1'b0;
      end
    end
  end

  function automatic void record(input int j, input bit value);
    if (value == stage[j]) return;
    stage[j] = value;
    changed[j][2] = changed[j][1];
    level[j][2]   = level[j][1];
    changed[j][1] = changed[j][0];
    level[j][1]   = level[j][0];
    changed[j][0] = $realtime + clock_to_q_ps;
    level[j][0]   = value;
  endfunction

  function automatic bit level_at(input int j, input real at);
    for (int m = 0; m < 3; m++) if (changed[j][m] <= at) return level[j][m];
    return 1'b0;
  endfunction

  // even stages take the stage before them on the ck fall, odd stages on the ck rise
  always @(posedge ckb or posedge rst) begin
    if (rst === 1'b1) begin
      for (int j = 0; j < STAGES; j++) record(j, 1'b0);
    end else begin
      for (int j = STAGES - 2; j >= 2; j -= 2) record(j, stage[j - 1]);
      record(0, fb === 1'b1);
    end
  end

  always @(posedge ck) begin
    if (rst !== 1'b1) begin
      for (int j = STAGES - 1; j >= 1; j -= 2) record(j, stage[j - 1]);
      fork begin
        automatic bit value = stage[FBC];
        #(clock_to_q_ps) fbc = value;
      end join_none
    end
  end

  always @(posedge rst) fork begin #(clock_to_q_ps) fbc = 1'b0; end join_none

  // boundaries read at the ref rise, out at the ref fall
  logic [5:0] taken = 6'd0;
  always @(posedge ref_clock) begin
    automatic real at = $realtime;
    #(GUARD_PS);
    for (int k = 0; k < 6; k++) taken[k] = level_at(2 * k, at - correction_ps[k]);
  end

  always @(negedge ref_clock) s = taken;

endmodule
