`timescale 1ps/1fs

// the 250 MHz reference at the receiver's pins, periodic from first_ps or from a list of rising
// edges; a phase step moves every edge from step_edge on, and a sine phase modulation rides on top
module reference
  import gista_model_pkg::*;
(
  output logic refp,
  output logic refn
);

  localparam real PERIOD_PS = 4000.0;

  real first_ps;
  real step_ps;
  int  step_edge;
  real modulation_hz;
  real modulation_ps;
  real listed [$];
  longint unsigned rises = 0;

  initial begin
    string path;
    first_ps = plusarg_real("ref_first", 2.0e-9) * 1e12;
    step_ps = plusarg_real("ref_step", 0.0) * 1e12;
    step_edge = 1 << 30;
    void'($value$plusargs("ref_step_edge=%d", step_edge));
    modulation_hz = plusarg_real("ref_modulation_hz", 0.0);
    modulation_ps = plusarg_real("ref_modulation", 0.0) * 1e12;
    if ($value$plusargs("ref_edges=%s", path)) read_edges(path);
  end

  function automatic void read_edges(input string path);
    int file;
    real at;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "reference: can't open %s", path);
    while ($fscanf(file, "%f", at) == 1) listed.push_back(at * 1e12);
    if (!$feof(file)) $fatal(1, "reference: %s holds a line that is not a time", path);
    $fclose(file);
    if (listed.size() < 2) $fatal(1, "reference: %s lists fewer than two edges", path);
    for (int k = 1; k < listed.size(); k++)
      if (listed[k] <= listed[k - 1]) $fatal(1, "reference: %s is not in time order", path);
  endfunction

  // rising edge k; listed edges come first, then periodic ones carry on from the last of them
  function automatic real rise_at(input int k);
    real at;
    if (listed.size() > 0)
      at = (k < listed.size()) ? listed[k] : listed[listed.size() - 1] + PERIOD_PS * real'(k - listed.size() + 1);
    else
      at = first_ps + PERIOD_PS * real'(k);
    if (modulation_hz > 0.0) at += modulation_ps * $sin(6.283185307179586 * modulation_hz * at * 1e-12);
    if (k >= step_edge) at -= step_ps;
    return at;
  endfunction

  initial begin
    real rise, next;
    refp = 1'b0;
    refn = 1'b1;
    for (int k = 0; ; k++) begin
      rise = rise_at(k);
      next = rise_at(k + 1);
      #(rise - $realtime);
      refp = 1'b1;
      refn = 1'b0;
      rises++;
      #((next - rise) / 2.0);
      refp = 1'b0;
      refn = 1'b1;
    end
  end

endmodule
