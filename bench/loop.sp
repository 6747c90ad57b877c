* closed-loop body for the transistor and behavioural runs
* the caller includes the leaves, spice/gista.sp and the models, writes reference.sp (the 50 ohm
* reference source) in the run folder, and sets vdd, cscale, cwire, t_release (controller reset
* release), t_capture (a ref rise at which the phase is measured), t_stop and the largest step tmax

.include controller.sp
.include reference.sp

vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release+20p} 0)

xgista refp refn en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 prop5 n0 n1 n2 n3 n4 rstdiv rstwin gate rstcnt ref s0 s1 s2 s3 s4 s5 bb
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 out vdd 0 gista

xctrl rst ref bb s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
+ en rstdiv rstwin gate rstcnt band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 prop5 n0 n1 n2 n3 n4 gear0 gear1 fine_locked vdd 0 controller

Cw_ref ref 0 {cwire*wire_scale*cscale}
Cw_bb bb 0 {cwire*wire_scale*cscale}
Cw_s0 s0 0 {cwire*wire_scale*cscale}
Cw_s1 s1 0 {cwire*wire_scale*cscale}
Cw_s2 s2 0 {cwire*wire_scale*cscale}
Cw_s3 s3 0 {cwire*wire_scale*cscale}
Cw_s4 s4 0 {cwire*wire_scale*cscale}
Cw_s5 s5 0 {cwire*wire_scale*cscale}
Cw_en en 0 {cwire*wire_scale*cscale}
Cw_rstdiv rstdiv 0 {cwire*wire_scale*cscale}
Cw_rstwin rstwin 0 {cwire*wire_scale*cscale}
Cw_gate gate 0 {cwire*wire_scale*cscale}
Cw_rstcnt rstcnt 0 {cwire*wire_scale*cscale}

* capture and stop times, read back after the run
vtcapture tcapture 0 {t_capture}
vtstop tstop 0 {t_stop}

* merge breakpoints closer than 1 fs, because an xspice event a few ulp from a bridge ramp corner
* can stall the default breakpoint logic (seen once at 259.84 ns of a behavioural run)
.options minbreak=1e-15

* start from zero with every reset asserted, because the operating point of the tspc divider
* with the dco stopped did not converge
.tran 10p {t_stop} 0 {tmax} uic

.save v(vdd) i(vdd) v(tcapture) v(tstop) v(ref) v(xgista.ck) v(xgista.fb) v(xgista.fbc) v(out) v(bb)
+ v(en) v(rstdiv) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)

.control
set num_threads=1
run

* phase at the capture edge, fbc rise minus ref rise, with fbc searched from 2 ns before it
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
wrdata loop_phase.txt v(ref) v(xgista.fb) v(xgista.fbc) v(bb) v(en) v(rstdiv)

let stop_ns = time[length(time)-1]*1e9
let complete = stop_ns >= v(tstop)[0]*1e9 - 1e-3
set loop_stop = "$&stop_ns"
set loop_done = "$&complete"
echo "loop_stop_ns = $loop_stop"
echo "loop_complete = $loop_done"
.endc
