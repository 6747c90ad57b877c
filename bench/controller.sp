* gista_ctrl in icarus through the co-simulation wrapper, compiled as gista_cosim.vvp in the run folder

.subckt controller rst ref bb s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
+ en rstdiv rstwin gate rstcnt band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 prop5 n0 n1 n2 n3 n4 gear0 gear1 fine_locked vdd vss

Ain [rst ref bb s5 s4 s3 s2 s1 s0 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [drst dref dbb ds5 ds4 ds3 ds2 ds1 ds0 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* bit vectors are listed msb first
Actrl [drst dref dbb ds5 ds4 ds3 ds2 ds1 ds0 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [den drstdiv drstwin dgate drstcnt dband4 dband3 dband2 dband1 dband0
+ dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dprop5 dprop4 dprop3 dprop2 dprop1 dprop0
+ dn4 dn3 dn2 dn1 dn0 dgear1 dgear0 dfine_locked]
+ ctrl
.model ctrl d_cosim(simulation="ivlng" sim_args=["./gista_cosim.vvp"] delay=1p)

Aout [den drstdiv drstwin dgate drstcnt dband4 dband3 dband2 dband1 dband0
+ dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dprop5 dprop4 dprop3 dprop2 dprop1 dprop0
+ dn4 dn3 dn2 dn1 dn0 dgear1 dgear0 dfine_locked]
+ [en rstdiv rstwin gate rstcnt band4 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 prop5 prop4 prop3 prop2 prop1 prop0
+ n4 n3 n2 n1 n0 gear1 gear0 fine_locked]
+ bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p)
.ends
