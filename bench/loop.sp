* closed-loop body for the behavioural and transistor runs
* the caller includes the leaves, spice/gista.sp and the models, and sets vdd, cscale, cwire,
* t_ref0 (refp and refn cross for the first decision edge), ncycles and the largest time step tmax

.include controller.sp

vdd vdd 0 {vdd}

* reference, starting one period before the first decision so that its capture is ready
vrefp refp_src 0 pulse({0.35-0.075} {0.35+0.075} {t_ref0-4n-15p} 30p 30p {2n-30p} 4n)
vrefn refn_src 0 pulse({0.35+0.075} {0.35-0.075} {t_ref0-4n-15p} 30p 30p {2n-30p} 4n)
rrefp refp_src refp 50
rrefn refn_src refn 50

* start-up
ven en 0 pwl(0 0 100p 0 120p {vdd})
vrstdiv rstdiv 0 pwl(0 {vdd} 1.5n {vdd} 1.52n 0)
vrstwin rstwin 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
vrst rst 0 pwl(0 {vdd} {t_ref0-1n} {vdd} {t_ref0-1n+20p} 0)
vgate gate 0 0
vrstcnt rstcnt 0 {vdd}

xgista refp refn en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 n0 n1 n2 n3 n4 rstdiv rstwin gate rstcnt ref s0 s1 s2 s3 s4 s5 bb
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 out vdd 0 gista

xctrl rst ref bb s0 s1 s2 s3 s4 s5
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 n0 n1 n2 n3 n4 gear0 gear1 locked reading0 reading1 reading2 vdd 0 controller

Cw_ref ref 0 {cwire*cscale}
Cw_bb bb 0 {cwire*cscale}
Cw_s0 s0 0 {cwire*cscale}
Cw_s1 s1 0 {cwire*cscale}
Cw_s2 s2 0 {cwire*cscale}
Cw_s3 s3 0 {cwire*cscale}
Cw_s4 s4 0 {cwire*cscale}
Cw_s5 s5 0 {cwire*cscale}

* capture and stop times, read back after the run
vtcapture tcapture 0 {t_ref0 - 4n}
vtstop tstop 0 {t_ref0 + ncycles*4n}

* merge breakpoints closer than 1 fs, because an xspice event a few ulp from a bridge ramp corner
* can stall the default breakpoint logic (seen once at 259.84 ns of a behavioural run)
.options minbreak=1e-15

* start from zero with every reset asserted, because the operating point of the tspc divider
* with the dco stopped did not converge
.tran 10p {t_ref0 + ncycles*4n} 0 {tmax} uic

.save v(vdd) i(vdd) v(tcapture) v(tstop) v(ref) v(xgista.ck) v(xgista.fb) v(xgista.fbc) v(out) v(bb)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)
+ v(band0) v(band1) v(band2) v(band3) v(band4) v(fine0) v(fine1) v(fine2) v(fine3)
+ v(fine4) v(fine5) v(fine6) v(fine7) v(prop0) v(prop1) v(prop2) v(prop3) v(prop4)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(gear0) v(gear1) v(locked) v(reading0) v(reading1) v(reading2)

.control
set num_threads=1
run

* starting phase, fbc rise minus ref rise at the capture before the first decision
* the capture edge is searched from 0.5 ns early, because ref can glitch at the zero start
let half = v(vdd)[0]/2
let ref_from = v(tcapture)[0] - 0.5n
meas tran ref_capture when v(ref)=$&half rise=1 from=$&ref_from
let fbc_from = ref_capture - 2n
meas tran fbc_capture when v(xgista.fbc)=$&half rise=1 from=$&fbc_from
let phase0_ps = (fbc_capture - ref_capture)*1e12
echo "phase0_ps = $&phase0_ps"

set wr_singlescale
set wr_vecnames
wrdata loop_clock.txt v(xgista.ck) v(out) i(vdd)
wrdata loop_phase.txt v(ref) v(xgista.fb) v(xgista.fbc) v(bb)

let stop_ns = time[length(time)-1]*1e9
let complete = stop_ns >= v(tstop)[0]*1e9 - 1e-3
set loop_stop = "$&stop_ns"
set loop_done = "$&complete"

* codes only change at reference edges, so 10 ps samples are enough
linearize v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(band0) v(band1) v(band2) v(band3) v(band4) v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(prop0) v(prop1) v(prop2) v(prop3) v(prop4) v(n0) v(n1) v(n2) v(n3) v(n4) v(gear0) v(gear1) v(locked) v(reading0) v(reading1) v(reading2)
wrdata loop_codes.txt s0 s1 s2 s3 s4 s5 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop0 prop1 prop2 prop3 prop4 n0 n1 n2 n3 n4 gear0 gear1 locked reading0 reading1 reading2

echo "loop_stop_ns = $loop_stop"
echo "loop_complete = $loop_done"
.endc
