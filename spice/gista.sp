.subckt gista refp refn en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 prop5 n0 n1 n2 n3 n4 rstdiv rstwin gate rstcnt ref s0 s1 s2 s3 s4 s5 bb
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 out vdd vss

xrefrx refp refn ref vdd vss refrx

xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 prop5 ck ckb vdd vss dco

* divider
xpresc23 ck ckb mc q vdd vss presc23
xmmd q rstdiv n0 n1 n2 n3 n4 mc fb vdd vss mmd

* phase detection
xwindow ck ckb fb ref rstwin fbc s0 s1 s2 s3 s4 s5 vdd vss window
xbbpd ref fbc bb vdd vss bbpd

xfcnt q gate rstcnt c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss fcnt

xdrv ck ckb out vdd vss drv

* clock-tree load
Cout out vss {20f*cscale}

Cw_ck ck vss {cwire*wire_scale*cscale}
Cw_ckb ckb vss {cwire*wire_scale*cscale}
Cw_q q vss {cwire*wire_scale*cscale}
Cw_mc mc vss {cwire*wire_scale*cscale}
Cw_fb fb vss {cwire*wire_scale*cscale}
Cw_fbc fbc vss {cwire*wire_scale*cscale}
.ends
