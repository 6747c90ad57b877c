`timescale 1ps/1fs

module bbpd
  import gista_model_pkg::*;
(
  input  logic ref_clock,
  input  logic fbc,
  output logic bb
);

  localparam real GUARD_PS = 40.0;

  real offset_ps;
  real jitter_ps;
  real rose = -1.0e9;
  real fell = -1.0e9;
  real rose_before = -1.0e9;
  real fell_before = -1.0e9;
  longint unsigned noise;
  logic decision = 1'b0;

  initial begin
    bb = 1'b0;
    offset_ps = get("detector_offset_s") * 1e12;
    jitter_ps = plusarg_real("fbc_jitter", 0.0) * 1e12;
    noise = seed_state(2);
    assert (offset_ps > -GUARD_PS + 5.0 && offset_ps < GUARD_PS - 5.0)
      else $fatal(1, "bbpd: offset %.2f ps", offset_ps);
  end

  always @(posedge fbc) begin
    rose_before = rose;
    rose = $realtime;
  end

  always @(negedge fbc) begin
    fell_before = fell;
    fell = $realtime;
  end

  function automatic bit high_at(input real at);
    real last_rise, last_fall;
    last_rise = (rose <= at) ? rose : rose_before;
    last_fall = (fell <= at) ? fell : fell_before;
    return last_rise > last_fall;
  endfunction

  // bb = 1 when fbc was already high at the ref rise, which means the feedback is early
  always @(posedge ref_clock) begin
    automatic real at = $realtime - offset_ps + jitter_ps * gaussian(noise);
    #(GUARD_PS);
    decision = high_at(at);
  end

  always @(negedge ref_clock) bb = decision;

endmodule
