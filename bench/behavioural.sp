* every xspice delay is set here, because the primitives and bridges default to 1 ns

.subckt refrx refp refn ref vdd vss
Bcmp cmp vss V = v(vdd)*0.5*(1 + tanh(40*(v(refp) - v(refn))))
Rdly cmp dly 1k
Cdly dly vss 86.6f
Bout ref vss V = v(vdd)*0.5*(1 + tanh(60*(v(dly) - 0.5*v(vdd))))
.ends

.subckt dco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 prop5 ck ckb vdd vss
* fitted by the caller: the period at fine 0, 64, 128, 192 and 255 of band dco_band, the relative
* step of one band, and the relative step of one prop unit

* codes as numbers
Bband band vss V = (v(band0) + 2*v(band1) + 4*v(band2) + 8*v(band3) + 16*v(band4))/{vdd}
Bfine fine vss V = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4)
+ + 32*v(fine5) + 64*v(fine6) + 128*v(fine7))/{vdd}
Bprop prop vss V = (v(prop0) + 2*v(prop1) + 4*v(prop2) + 8*v(prop3) + 16*v(prop4)
+ + 32*v(prop5))/{vdd}

* the fine bank removes equal capacitors, so the period is interpolated, not the frequency
Bperiod period vss V = 1e12*pwl(v(fine), 0, {dco_t0}, 64, {dco_t64}, 128, {dco_t128}, 192, {dco_t192}, 255, {dco_t255})
Bfreq freq vss V = 1e12/v(period)*(1 + {dco_band_step}*(v(band) - {dco_band}))*(1 + {dco_prop_unit}*(v(prop) - 32))

* phase in cycles
* the leak only gives the operating point a dc path, and costs under 10 Hz over 2 us
Bphase vss phase I = 1e-9*v(freq)*min(max(v(en)/{vdd}, 0), 1)
Cphase phase vss 1n
Rphase phase vss 1t

* rising ck crossing at every phase of k + 0.25
Bck ck vss V = v(vdd)*0.5*(1 + tanh(5*sin(2*pi*(v(phase) - 0.25))))
Bckb ckb vss V = v(vdd)*0.5*(1 - tanh(5*sin(2*pi*(v(phase) - 0.25))))
.ends

.subckt presc23 ck ckb mc q vdd vss
Ain [ck mc] [dck dmc] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* states 10 01 00 for three, 10 00 for two
Anext_a [~a ~b] next_a gate
Anext_b [a dmc] next_b gate
Aa next_a dck NULL NULL a NULL flop
Ab next_b dck NULL NULL b NULL flop
Aq [a b] dq gate_or
.model gate d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=14p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

Aout [dq] [q] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
.ends

.subckt mmd pin rst n0 n1 n2 n3 n4 mc fb vdd vss
Ain [pin rst n0 n1 n2 n3 n4] [dpin drst dn0 dn1 dn2 dn3 dn4] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model gate d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model gate_xnor d_xnor(rise_delay=1p fall_delay=1p)
.model gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=9p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* down counter of prescaler periods, P = N/2 loaded at its terminal count (c below 2)
Atc [~c3 ~c2 ~c1] tc gate
Adec0 c0 dec0 inverter
Adec1 [c1 c0] dec1 gate_xnor
Az01 [~c1 ~c0] z01 gate
Adec2 [c2 z01] dec2 gate_xor
Az012 [~c2 ~c1 ~c0] z012 gate
Adec3 [c3 z012] dec3 gate_xor
Aload0 [tc dn1] load0 gate
Aload1 [tc dn2] load1 gate
Aload2 [tc dn3] load2 gate
Aload3 [tc dn4] load3 gate
Akeep0 [~tc dec0] keep0 gate
Akeep1 [~tc dec1] keep1 gate
Akeep2 [~tc dec2] keep2 gate
Akeep3 [~tc dec3] keep3 gate
Anext0 [load0 keep0] next0 gate_or
Anext1 [load1 keep1] next1 gate_or
Anext2 [load2 keep2] next2 gate_or
Anext3 [load3 keep3] next3 gate_or
Ac0 next0 dpin NULL drst c0 NULL flop
Ac1 next1 dpin NULL drst c1 NULL flop
Ac2 next2 dpin NULL drst c2 NULL flop
Ac3 next3 dpin NULL drst c3 NULL flop

* swallow bit taken with P at the terminal count, and spent on the last period of the count
* so that the fb edge keeps its distance from the load whatever the ratio
Aswload [tc dn0] swload gate
Aswkeep [~tc swallow] swkeep gate
Aswnext [swload swkeep] swnext gate_or
Asw swnext dpin NULL drst swallow NULL flop
Amcnext [~c3 ~c2 c1 ~c0 swallow] mcnext gate
Amc mcnext dpin NULL drst dmc NULL flop

* fb high while c > P/2, one prescaler period late so the load leads the fb edge
Ae2 [c2 dn4] e2 gate_xnor
Ae1 [c1 dn3] e1 gate_xnor
Agt2 [c2 ~dn4] gt2 gate
Agt1 [e2 c1 ~dn3] gt1 gate
Agt0 [e2 e1 c0 ~dn2] gt0 gate
Agt [c3 gt2 gt1 gt0] gt gate_or
Afb gt dpin NULL drst dfb NULL flop

Aout [dmc dfb] [mc fb] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
.ends

.subckt window ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 vdd vss
Ain [ck ckb fb ref rst] [dck dckb dfb dref drst] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=9p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* tap chain on alternate dco edges
At00 dfb dck NULL NULL t00 NULL flop
At05 t00 dckb NULL NULL t05 NULL flop
At10 t05 dck NULL NULL t10 NULL flop
At15 t10 dckb NULL NULL t15 NULL flop
At20 t15 dck NULL NULL t20 NULL flop
At25 t20 dckb NULL NULL t25 NULL flop
At30 t25 dck NULL NULL t30 NULL flop
At35 t30 dckb NULL NULL t35 NULL flop
At40 t35 dck NULL NULL t40 NULL flop
At45 t40 dckb NULL NULL t45 NULL flop
At50 t45 dck NULL NULL t50 NULL flop

* the boundaries cross the same bridges as fbc does on its way to the detector,
* so slice 3 stays centred on the detector's decision
Atap [t00 t10 t20 t30 t40 t50 t25] [w0 w1 w2 w3 w4 w5 fbc] bridge_out
Cw_w0 w0 vss {cwire*wire_scale*cscale}
Cw_w1 w1 vss {cwire*wire_scale*cscale}
Cw_w2 w2 vss {cwire*wire_scale*cscale}
Cw_w3 w3 vss {cwire*wire_scale*cscale}
Cw_w4 w4 vss {cwire*wire_scale*cscale}
Cw_w5 w5 vss {cwire*wire_scale*cscale}
Aw [w0 w1 w2 w3 w4 w5] [dw0 dw1 dw2 dw3 dw4 dw5] bridge_in

* capture at ref rise, retime at ref fall
Acap0 dw0 dref NULL drst cap0 NULL flop
Acap1 dw1 dref NULL drst cap1 NULL flop
Acap2 dw2 dref NULL drst cap2 NULL flop
Acap3 dw3 dref NULL drst cap3 NULL flop
Acap4 dw4 dref NULL drst cap4 NULL flop
Acap5 dw5 dref NULL drst cap5 NULL flop
Aret0 cap0 ~dref NULL drst ds0 NULL flop
Aret1 cap1 ~dref NULL drst ds1 NULL flop
Aret2 cap2 ~dref NULL drst ds2 NULL flop
Aret3 cap3 ~dref NULL drst ds3 NULL flop
Aret4 cap4 ~dref NULL drst ds4 NULL flop
Aret5 cap5 ~dref NULL drst ds5 NULL flop

Aout [ds0 ds1 ds2 ds3 ds4 ds5] [s0 s1 s2 s3 s4 s5] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
.ends

.subckt fcnt ck gate rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss
Ain [ck gate rst] [dck dgate drst] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=9p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model toggle d_tff(clk_delay=9p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model high d_pullup(load=0)

Async dgate dck NULL drst open NULL flop
Apull one high

* ripple counter
Ab0 open dck NULL drst q0 nq0 toggle
Ab1 one nq0 NULL drst q1 nq1 toggle
Ab2 one nq1 NULL drst q2 nq2 toggle
Ab3 one nq2 NULL drst q3 nq3 toggle
Ab4 one nq3 NULL drst q4 nq4 toggle
Ab5 one nq4 NULL drst q5 nq5 toggle
Ab6 one nq5 NULL drst q6 nq6 toggle
Ab7 one nq6 NULL drst q7 nq7 toggle
Ab8 one nq7 NULL drst q8 nq8 toggle
Ab9 one nq8 NULL drst q9 nq9 toggle
Ab10 one nq9 NULL drst q10 NULL toggle

Aout [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10] [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
.ends

.subckt bbpd ref fbc bb vdd vss
Ain [ref fbc] [dref dfbc] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=9p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
Asample dfbc dref NULL NULL early NULL flop
Aretime early ~dref NULL NULL dbb NULL flop
Aout [dbb] [bb] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
.ends

.subckt drv ck ckb out vdd vss
Bout drive vss V = v(vdd)*0.5*(1 + tanh(20*(v(ck) - v(ckb))))
Rout drive out 100
.ends
