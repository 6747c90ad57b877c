`timescale 1ps/1fs

module dco
  import gista_model_pkg::*;
(
  input  logic       en,
  input  logic [4:0] band,
  input  logic [7:0] fine,
  input  logic [5:0] prop,
  output logic       ck,
  output logic       ckb
);

  localparam int SHAPE_CODES = 9;
  localparam int CODES [SHAPE_CODES] = '{0, 32, 64, 96, 128, 160, 192, 224, 255};

  // environment, set by a testbench: a fine code error, a slow temperature drift (a factor on the
  // frequency) and the phase of the first edge in periods
  real code_offset = 0.0;
  real drift = 1.0;
  real start_phase = 0.0;

  real jitter_s;
  real flicker_hz2;
  real start_s;
  real prop_unit;
  int  prop_band;
  longint unsigned noise;

  real period_low [32];
  real period_high [32];
  bit  measured [32];
  real shape [32][SHAPE_CODES];
  bit  shaped [32];
  int  shape_bands [$];

  real frequency_now;
  longint unsigned rising_edges = 0;

  // flicker fm as a sum of first-order lowpass processes, two corners a decade from 1 kHz to 1 GHz;
  // equal variances h ln(r) on a grid of ratio r give a frequency noise of h/f between the corners
  localparam int FLICKER_POLES = 13;
  localparam real FLICKER_LOWEST_HZ = 1.0e3;
  localparam real FLICKER_RATIO = 3.1622776601683795;
  real flicker_state [FLICKER_POLES];
  real flicker_sigma;
  longint unsigned flicker_noise;

  initial begin
    load_table();
    jitter_s  = plusarg_real("dco_jitter", 0.0);
    flicker_hz2 = plusarg_real("dco_flicker", 0.0);
    if (jitter_s < 0.0 || flicker_hz2 < 0.0) $fatal(1, "dco: a noise level is negative");
    flicker_noise = seed_state(7);
    flicker_sigma = $sqrt(flicker_hz2 * $ln(FLICKER_RATIO));
    foreach (flicker_state[k]) flicker_state[k] = flicker_sigma * gaussian(flicker_noise);
    start_s   = get("dco_start_s");
    prop_unit = get("dco_prop_unit");
    prop_band = $rtoi(get("dco_prop_band"));
    noise     = seed_state(1);
    start_phase = plusarg_real("start_phase", 0.0);
    if (!measured[prop_band]) $fatal(1, "dco: the prop band %0d has no table", prop_band);
    if (prop_unit <= 0.0) $fatal(1, "dco: the prop unit must be positive");
  end

  function automatic void load_table();
    for (int b = 0; b < 32; b++) begin
      measured[b] = has(table_name(b, 0)) || has(table_name(b, 255));
      if (measured[b]) begin
        period_low[b]  = 1.0 / get(table_name(b, 0));
        period_high[b] = 1.0 / get(table_name(b, 255));
        if (period_high[b] > period_low[b]) $fatal(1, "dco: band %0d is slower at fine 255", b);
      end
      shaped[b] = measured[b];
      for (int k = 1; k < SHAPE_CODES - 1; k++) shaped[b] &= has(table_name(b, CODES[k]));
      // a bank with no span takes a straight line, which it never uses
      if (shaped[b]) begin
        for (int k = 0; k < SHAPE_CODES; k++)
          shape[b][k] = (period_high[b] == period_low[b]) ? real'(CODES[k]) / 255.0
                      : (1.0 / get(table_name(b, CODES[k])) - period_low[b]) / (period_high[b] - period_low[b]);
        shape_bands.push_back(b);
      end else begin
        for (int k = 1; k < SHAPE_CODES - 1; k++)
          if (has(table_name(b, CODES[k]))) $fatal(1, "dco: band %0d has only some inner codes", b);
      end
    end
    if (shape_bands.size() == 0) $fatal(1, "dco: no band has the inner fine codes");
  endfunction

  // share of the fine span at a code, on the period, from the measured band nearest below and above
  function automatic real shape_at(input int b, input real code);
    int below = -1, above = -1;
    real weight;
    foreach (shape_bands[index]) begin
      if (shape_bands[index] <= b) below = shape_bands[index];
      if (shape_bands[index] >= b && above < 0) above = shape_bands[index];
    end
    if (below < 0) below = above;
    if (above < 0) above = below;
    weight = (above == below) ? 0.0 : real'(b - below) / real'(above - below);
    return (1.0 - weight) * curve(below, code) + weight * curve(above, code);
  endfunction

  // piecewise linear, extended past the ends along the end segments
  function automatic real curve(input int b, input real code);
    int k;
    k = 0;
    while (k < SHAPE_CODES - 2 && code > real'(CODES[k + 1])) k++;
    return shape[b][k] + (shape[b][k + 1] - shape[b][k]) * (code - real'(CODES[k])) / real'(CODES[k + 1] - CODES[k]);
  endfunction

  function automatic real span(input int b);
    return period_low[b] / period_high[b] - 1.0;
  endfunction

  // the prop unit is scaled with the fine span, so a band with no span takes the unit as measured
  function automatic real prop_scale(input int b);
    return (span(prop_band) == 0.0 || span(b) == 0.0) ? 1.0 : span(b) / span(prop_band);
  endfunction

  function automatic real frequency(input int b, input int f, input int p);
    real period;
    if (!measured[b]) $fatal(1, "dco: band %0d is driven but was not measured", b);
    period = period_low[b] + (period_high[b] - period_low[b]) * shape_at(b, real'(f) + code_offset);
    return drift * (1.0 + prop_unit * prop_scale(b) * real'(p - 32)) / period;
  endfunction

  // frequency deviation in Hz, advanced by one period of about `period_s`
  function automatic real flicker_step(input real period_s);
    real corner, decay, sum;
    if (flicker_hz2 == 0.0) return 0.0;
    sum = 0.0;
    corner = FLICKER_LOWEST_HZ;
    foreach (flicker_state[k]) begin
      decay = $exp(-6.283185307179586 * corner * period_s);
      flicker_state[k] = decay * flicker_state[k] + flicker_sigma * $sqrt(1.0 - decay * decay) * gaussian(flicker_noise);
      sum += flicker_state[k];
      corner *= FLICKER_RATIO;
    end
    return sum;
  endfunction

  // edges are placed on an absolute time, so the rounding of each delay never accumulates
  initial begin
    real next_edge, half, deviation;
    deviation = 0.0;
    ck = 1'b0;
    ckb = 1'b1;
    forever begin
      while (en !== 1'b1) @(en);
      frequency_now = frequency(band, fine, prop);
      next_edge = $realtime + start_s * 1e12 + start_phase * 1e12 / frequency_now;
      while (en === 1'b1) begin
        #(next_edge - $realtime);
        if (en !== 1'b1) break;
        ck  = ~ck;
        ckb = ~ck;
        if (ck) begin
          deviation = flicker_step(1.0 / frequency_now);
          rising_edges++;
        end
        frequency_now = frequency(band, fine, prop) + deviation;
        half = 0.5e12 / frequency_now;
        if (ck) half += jitter_s * 1e12 * gaussian(noise);
        next_edge += half;
      end
      ck = 1'b0;
      ckb = 1'b1;
    end
  end

  always @(band or fine or prop or en)
    assert (!$isunknown({band, fine, prop, en})) else $error("dco: unknown code");

endmodule
