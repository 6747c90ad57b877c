`timescale 1ps/1fs

// fbc rise minus ref rise at every reference edge, from the fbc rise nearest the ref rise
module phase_monitor (
  input logic ref_clock,
  input logic fbc
);

  real fbc_rises [$];
  real last_phase_ps = 0.0;
  bit  found = 0;

  always @(posedge fbc) begin
    fbc_rises.push_back($realtime);
    if (fbc_rises.size() > 8) void'(fbc_rises.pop_front());
  end

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // each edge is looked at half a reference period later, so every fbc rise of the period is seen,
  // and edges 1 ns apart each get their own process
  always @(posedge ref_clock) fork begin
    automatic real at = $realtime;
    automatic real best = 1.0e9;
    #(2050.0);
    foreach (fbc_rises[index]) if (magnitude(fbc_rises[index] - at) < magnitude(best)) best = fbc_rises[index] - at;
    found = magnitude(best) < 2050.0;
    last_phase_ps = found ? best : 0.0;
  end join_none

endmodule
