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

  localparam int FINE_BITS = 8;
  localparam int PROP_BITS = 6;
  localparam int PROP_REST = 32;

  // environment, set by a testbench: a fine code error, a slow temperature drift (a factor on the
  // frequency) and the phase of the first edge in periods
  real code_offset = 0.0;
  real drift = 1.0;
  real start_phase = 0.0;

  real jitter_s;
  real flicker_hz2;
  real start_s;
  int  prop_band;
  longint unsigned noise;

  real period_low [32];
  real period_high [32];
  bit  measured [32];
  real fine_weight [FINE_BITS];
  real fine_total;
  real fine_bow;
  int  fine_anchor;
  real fine_anchor_offset;
  real prop_weight [PROP_BITS];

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
    prop_band = $rtoi(get("dco_prop_band"));
    noise     = seed_state(1);
    start_phase = plusarg_real("start_phase", 0.0);
    if (!measured[prop_band]) $fatal(1, "dco: the weight band %0d has no table", prop_band);
  end

  function automatic void load_table();
    for (int b = 0; b < 32; b++) begin
      measured[b] = has(table_name(b, 0)) || has(table_name(b, 255));
      if (measured[b]) begin
        period_low[b]  = 1.0 / get(table_name(b, 0));
        period_high[b] = 1.0 / get(table_name(b, 255));
        if (period_high[b] > period_low[b]) $fatal(1, "dco: band %0d is slower at fine 255", b);
      end
    end
    fine_bow = get("dco_fine_bow");
    fine_anchor = $rtoi(get("dco_fine_anchor"));
    fine_anchor_offset = get("dco_fine_anchor_offset");
    if (fine_anchor < 0 || fine_anchor > 255) $fatal(1, "dco: the fine anchor %0d is no code", fine_anchor);
    if (fine_bow <= -0.5) $fatal(1, "dco: the fine bank's bow %f turns the bank back", fine_bow);
    fine_total = 0.0;
    foreach (fine_weight[k]) begin
      fine_weight[k] = get($sformatf("dco_fine_weight%0d", k));
      if (fine_weight[k] <= 0.0) $fatal(1, "dco: fine bit %0d has no positive weight", k);
      fine_total += fine_weight[k];
    end
    foreach (prop_weight[k]) begin
      prop_weight[k] = get($sformatf("dco_prop_weight%0d", k));
      if (prop_weight[k] <= 0.0) $fatal(1, "dco: prop bit %0d has no positive weight", k);
    end
  endfunction

  // share of the fine span that a whole code takes off the period, from its bits' weights and the
  // bank's bow, scaled so that code 255 takes exactly the band's measured span, and moved by a tent
  // that passes it through the code measured where the ring settled
  function automatic real bits_share(input int code);
    real part = 0.0;
    real tent = 0.0;
    for (int k = 0; k < FINE_BITS; k++) if (code[k]) part += fine_weight[k];
    part = part / fine_total;
    if (fine_anchor > 0 && fine_anchor < 255)
      tent = (code <= fine_anchor) ? real'(code) / real'(fine_anchor)
                                   : real'(255 - code) / real'(255 - fine_anchor);
    return (part + fine_bow * part * part) / (1.0 + fine_bow) + fine_anchor_offset * tent;
  endfunction

  // a code with its error is taken between the whole codes either side, and past the ends along the
  // bank's mean step
  function automatic real shape_at(input real code);
    int below;
    real part;
    if (code <= 0.0) return code / 255.0;
    if (code >= 255.0) return 1.0 + (code - 255.0) / 255.0;
    below = $floor(code);
    part = code - real'(below);
    return (part == 0.0) ? bits_share(below) : (1.0 - part) * bits_share(below) + part * bits_share(below + 1);
  endfunction

  function automatic real span(input int b);
    return period_low[b] / period_high[b] - 1.0;
  endfunction

  // the prop weights are scaled with the fine span, so a band with no span takes them as measured
  function automatic real prop_scale(input int b);
    return (span(prop_band) == 0.0 || span(b) == 0.0) ? 1.0 : span(b) / span(prop_band);
  endfunction

  function automatic real prop_factor(input int b, input int p);
    real step = 0.0;
    for (int k = 0; k < PROP_BITS; k++) step += prop_weight[k] * (real'(p[k]) - real'(PROP_REST[k]));
    return 1.0 + prop_scale(b) * step;
  endfunction

  function automatic real frequency(input int b, input int f, input int p);
    real period;
    if (!measured[b]) $fatal(1, "dco: band %0d is driven but was not measured", b);
    period = period_low[b] + (period_high[b] - period_low[b]) * shape_at(real'(f) + code_offset);
    return drift * prop_factor(b, p) / period;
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
