window bench
vdd vdd 0 {vdd}
vwin vwin 0 {vdd}
vpd vpd 0 {vdd}

.param coarse=0.45n e1=50n e2=50n e3=50n

* sources: sine clocks with fb launched 50 ps after ck rises, ref from a sweep and a pulse train in series
vck cksrc 0 sin({vdd/2} {vdd/2} 5g)
vckb ckbsrc 0 sin({vdd/2} {vdd/2} 5g 0 0 180)
vfb fbsrc 0 pulse(0 {vdd} 0.45n 25p 25p 1.975n 4n)
vsweep refsrc refpart pulse(0 {vdd} {coarse} 25p 25p 0.275n 0.65n)
vpulses refpart 0 pwl(0 0 {e1} 0 {e1+25p} {vdd} {e1+200p} {vdd} {e1+225p} 0 {e2} 0 {e2+25p} {vdd} {e2+200p} {vdd} {e2+225p} 0 {e3} 0 {e3+25p} {vdd} {e3+200p} {vdd} {e3+225p} 0)
vrst rstsrc 0 pwl(0 {vdd} 0.15n {vdd} 0.175n 0)

* ring-like clock drivers
Nc1p ck1 cksrc vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nc1n ck1 cksrc 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nc2p ck ck1 vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Nc2n ck ck1 0 0 nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Nd1p ckb1 ckbsrc vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd1n ckb1 ckbsrc 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nd2p ckb ckb1 vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Nd2n ckb ckb1 0 0 nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Cring_ck ck 0 {1f*cscale}
Cring_ckb ckb 0 {1f*cscale}

* divider output, reference receiver and reset drivers
Nf1p fb1 fbsrc vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf1n fb1 fbsrc 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf2p fb fb1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf2n fb fb1 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nr1p ref1 refsrc vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nr1n ref1 refsrc 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nr2p ref ref1 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nr2n ref ref1 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nt1p rst1 rstsrc vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt1n rst1 rstsrc 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt2p rst rst1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nt2n rst rst1 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

x1 ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 vwin 0 window
x2 ref fbc bb vpd 0 bbpd

* logic inputs of the controller
Nl0p l0 s0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl0n l0 s0 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl1p l1 s1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl1n l1 s1 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl2p l2 s2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl2n l2 s2 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl3p l3 s3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl3n l3 s3 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl4p l4 s4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl4n l4 s4 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl5p l5 s5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nl5n l5 s5 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nlbp lb bb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nlbn lb bb 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

Cw_ck1 ck1 0 {cwire*cscale}
Cw_ckb1 ckb1 0 {cwire*cscale}
Cw_ck ck 0 {cwire*cscale}
Cw_ckb ckb 0 {cwire*cscale}
Cw_fb1 fb1 0 {cwire*cscale}
Cw_fb fb 0 {cwire*cscale}
Cw_ref1 ref1 0 {cwire*cscale}
Cw_ref ref 0 {cwire*cscale}
Cw_rst1 rst1 0 {cwire*cscale}
Cw_rst rst 0 {cwire*cscale}
Cw_fbc fbc 0 {cwire*cscale}
Cw_s0 s0 0 {cwire*cscale}
Cw_s1 s1 0 {cwire*cscale}
Cw_s2 s2 0 {cwire*cscale}
Cw_s3 s3 0 {cwire*cscale}
Cw_s4 s4 0 {cwire*cscale}
Cw_s5 s5 0 {cwire*cscale}
Cw_bb bb 0 {cwire*cscale}
Cw_l0 l0 0 {cwire*cscale}
Cw_l1 l1 0 {cwire*cscale}
Cw_l2 l2 0 {cwire*cscale}
Cw_l3 l3 0 {cwire*cscale}
Cw_l4 l4 0 {cwire*cscale}
Cw_l5 l5 0 {cwire*cscale}
Cw_lb lb 0 {cwire*cscale}

.control
set num_threads=1

* sweep: ref edge n lands 13n mod 80 quarter cycles after fb rises
* every run starts from uic because the dynamic latches leave the operating point without a unique solution
* 1 ps steps, because 2 ps steps stopped with a time step too small at a source breakpoint near 16 ns
tran 1p 52.6n uic
let done = time[length(time) - 1] gt 52.5n
set done = "$&done"
meas tran vd find v(vdd) at=0.1n
let half = vd/2
meas tran tfb when v(fb)=half rise=1
meas tran tref0 when v(ref)=half rise=1
let skew = (tref0 - tfb)*1e12
set skew = "$&skew"
meas tran isupply avg i(vwin) from=4.45n to=52.45n
let power = -isupply*vd*1e3
set power = "$&power"
meas tran tbbr when v(bb)=half rise=1 td=0.5n
let n = floor((tbbr - tref0)/0.65n) + 1
meas tran tfall when v(ref)=half fall=$&n
let bbdelay = (tbbr - tfall)*1e12
set bbdelay = "$&bbdelay"
meas tran ts0r when v(s0)=half rise=1 td=0.5n
let n = floor((ts0r - tref0)/0.65n) + 1
meas tran tfall when v(ref)=half fall=$&n
let sdelay = (ts0r - tfall)*1e12
set sdelay = "$&sdelay"

let first = vector(7)*0 + 99
let step = 0
while step lt 80
  let n = 37*step - 80*floor(37*step/80)
  let tread = 0.45n + n*0.65n + 0.6n
  meas tran b0 find v(s0) at=$&tread
  meas tran b1 find v(s1) at=$&tread
  meas tran b2 find v(s2) at=$&tread
  meas tran b3 find v(s3) at=$&tread
  meas tran b4 find v(s4) at=$&tread
  meas tran b5 find v(s5) at=$&tread
  meas tran bq find v(bb) at=$&tread
  let run = b0 gt half
  let run = run + run*(b1 gt half)
  let run = run + (run gt 1.5)*(b2 gt half)
  let run = run + (run gt 2.5)*(b3 gt half)
  let run = run + (run gt 3.5)*(b4 gt half)
  let run = run + (run gt 4.5)*(b5 gt half)
  if step lt 10
    echo "s_k0$&step = $&run"
  else
    echo "s_k$&step = $&run"
  end
  if step eq 50
    set late = "$&run"
  end
  let rising = step lt 40
  let k = 0
  while k lt 6
    let hit = rising*(run gt k + 0.5)*(first[k] gt 98)
    let first[k] = first[k] + hit*(step - first[k])
    let k = k + 1
  end
  let hit = rising*(bq gt half)*(first[6] gt 98)
  let first[6] = first[6] + hit*(step - first[6])
  let step = step + 1
end
foreach k 0 1 2 3 4 5 6
  let lo = (first[$k] - 1)*50p
  let hi = first[$k]*50p
  set lo$k = "$&lo"
  set hi$k = "$&hi"
end

* bisection inside the sweep's brackets, up to three boundaries a run 0.4 ns apart
alterparam coarse = 50n
repeat 5
  let edge = 0.45n + ($lo0 + $hi0)/2
  alterparam e1 = $&edge
  let edge = 0.45n + ($lo2 + $hi2)/2
  alterparam e2 = $&edge
  let edge = 0.45n + ($lo4 + $hi4)/2
  alterparam e3 = $&edge
  let tstop = edge + 0.4n
  set tstop = "$&tstop"
  reset
  tran 1p $tstop uic
  meas tran vd find v(vdd) at=0.1n
  let done = $done*(time[length(time) - 1] gt $tstop - 1p)
  set done = "$&done"
  let tread = 0.45n + ($lo0 + $hi0)/2 + 0.36n
  meas tran bit find v(s0) at=$&tread
  let mid = ($lo0 + $hi0)/2
  if bit gt vd/2
    set hi0 = "$&mid"
  else
    set lo0 = "$&mid"
  end
  let tread = 0.45n + ($lo2 + $hi2)/2 + 0.36n
  meas tran bit find v(s2) at=$&tread
  let mid = ($lo2 + $hi2)/2
  if bit gt vd/2
    set hi2 = "$&mid"
  else
    set lo2 = "$&mid"
  end
  let tread = 0.45n + ($lo4 + $hi4)/2 + 0.36n
  meas tran bit find v(s4) at=$&tread
  let mid = ($lo4 + $hi4)/2
  if bit gt vd/2
    set hi4 = "$&mid"
  else
    set lo4 = "$&mid"
  end

  let edge = 0.45n + ($lo1 + $hi1)/2
  alterparam e1 = $&edge
  let edge = 0.45n + ($lo3 + $hi3)/2
  alterparam e2 = $&edge
  let edge = 0.45n + ($lo5 + $hi5)/2
  alterparam e3 = $&edge
  let tstop = edge + 0.4n
  set tstop = "$&tstop"
  reset
  tran 1p $tstop uic
  meas tran vd find v(vdd) at=0.1n
  let done = $done*(time[length(time) - 1] gt $tstop - 1p)
  set done = "$&done"
  let tread = 0.45n + ($lo1 + $hi1)/2 + 0.36n
  meas tran bit find v(s1) at=$&tread
  let mid = ($lo1 + $hi1)/2
  if bit gt vd/2
    set hi1 = "$&mid"
  else
    set lo1 = "$&mid"
  end
  let tread = 0.45n + ($lo3 + $hi3)/2 + 0.36n
  meas tran bit find v(s3) at=$&tread
  let mid = ($lo3 + $hi3)/2
  if bit gt vd/2
    set hi3 = "$&mid"
  else
    set lo3 = "$&mid"
  end
  let tread = 0.45n + ($lo5 + $hi5)/2 + 0.36n
  meas tran bit find v(s5) at=$&tread
  let mid = ($lo5 + $hi5)/2
  if bit gt vd/2
    set hi5 = "$&mid"
  else
    set lo5 = "$&mid"
  end

  let edge = 0.45n + ($lo6 + $hi6)/2
  alterparam e1 = $&edge
  let tstop = edge + 0.4n
  set tstop = "$&tstop"
  alterparam e2 = 50n
  alterparam e3 = 50n
  reset
  tran 1p $tstop uic
  meas tran vd find v(vdd) at=0.1n
  let done = $done*(time[length(time) - 1] gt $tstop - 1p)
  set done = "$&done"
  let tread = 0.45n + ($lo6 + $hi6)/2 + 0.36n
  meas tran bit find v(bb) at=$&tread
  let mid = ($lo6 + $hi6)/2
  if bit gt vd/2
    set hi6 = "$&mid"
  else
    set lo6 = "$&mid"
  end
end

* offsets from the detector's decision point in dco cycles
let fbcbound = ($lo6 + $hi6)/2
let err = 0
let bound = (($lo0 + $hi0)/2 - fbcbound)/200p
let miss = abs(bound + 2.5)
let err = err + (miss gt err)*(miss - err)
echo "bound0_t = $&bound"
let bound = (($lo1 + $hi1)/2 - fbcbound)/200p
let miss = abs(bound + 1.5)
let err = err + (miss gt err)*(miss - err)
echo "bound1_t = $&bound"
let bound = (($lo2 + $hi2)/2 - fbcbound)/200p
let miss = abs(bound + 0.5)
let err = err + (miss gt err)*(miss - err)
echo "bound2_t = $&bound"
let bound = (($lo3 + $hi3)/2 - fbcbound)/200p
let miss = abs(bound - 0.5)
let err = err + (miss gt err)*(miss - err)
echo "bound3_t = $&bound"
let bound = (($lo4 + $hi4)/2 - fbcbound)/200p
let miss = abs(bound - 1.5)
let err = err + (miss gt err)*(miss - err)
echo "bound4_t = $&bound"
let bound = (($lo5 + $hi5)/2 - fbcbound)/200p
let miss = abs(bound - 2.5)
let err = err + (miss gt err)*(miss - err)
echo "bound5_t = $&bound"
echo "bound_err_t = $&err"
echo "runs_complete = $done"
echo "s_late_12p5 = $late"
echo "step_skew_ps = $skew"
echo "power_mw = $power"
echo "bb_delay_ps = $bbdelay"
echo "s_delay_ps = $sdelay"
.endc
.end
