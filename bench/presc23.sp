presc23 bench
.option klu
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}

* clock sources and buffers sized like the oscillator outputs
vsp srcp 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
vsn srcn 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
Nbp1 bp srcp vbuf vbuf pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbn1 bp srcp 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbp2 ck bp vbuf vbuf pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nbn2 ck bp 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nbp3 bn srcn vbuf vbuf pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbn3 bn srcn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbp4 ckb bn vbuf vbuf pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nbn4 ckb bn 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
cw_bp bp 0 {cwire*wire_scale*cscale}
cw_bn bn 0 {cwire*wire_scale*cscale}
cw_ck ck 0 {cwire*wire_scale*cscale}
cw_ckb ckb 0 {cwire*wire_scale*cscale}

* the rest of the loop's ck and ckb fanout, the window's twelve clocked taps and the driver's input,
* as 7 fins of gate of each type on each clock, on a supply of its own
* the window and driver cells themselves were 156 of the bench's 198 devices for the same gate load
Nwp1 wl1 ck vload vload pmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=7.56e-07 pdej=7.56e-07
Nwn1 wl1 ck 0 0 nmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=7.56e-07 pdej=7.56e-07
Nwp2 wl2 ckb vload vload pmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=7.56e-07 pdej=7.56e-07
Nwn2 wl2 ckb 0 0 nmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=7.56e-07 pdej=7.56e-07
cw_wl1 wl1 0 {cwire*wire_scale*cscale}
cw_wl2 wl2 0 {cwire*wire_scale*cscale}

* modulus control, low then high
vmc srcm 0 pwl(0 0 {tmc} 0 {tmc+20p} {vdd})
Nmp1 mb srcm vbuf vbuf pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn1 mb srcm 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmp2 mc mb vbuf vbuf pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nmn2 mc mb 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
cw_mb mb 0 {cwire*wire_scale*cscale}
cw_mc mc 0 {cwire*wire_scale*cscale}

x1 ck ckb mc q vdd 0 presc23

* q load: mmd's clock pins and the fcnt clock gate, 25 fins of gate as in bench/loads.sp
Nlp1 l1 q vload vload pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nln1 l1 q 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nlp2 l2 q vload vload pmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=7.56e-07 pdej=7.56e-07
Nln2 l2 q 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
cw_q q 0 {3*cwire*wire_scale*cscale}
cw_l1 l1 0 {cwire*wire_scale*cscale}
cw_l2 l2 0 {cwire*wire_scale*cscale}

* source edges of 20 ps, shortened above 7.5 GHz to keep a flat top
.param fck=7.5e9 tmc=3n tedge={min(20p, 0.15/fck)}
.control
setplot const

* highest input frequency that divides by 2 and by 3, at the run's temperature
* the first trial is at 7.5 GHz and also gives the division figures there
* a scan in 30 % steps upward brackets the first miss before bisection to 4 %, because divide-by-3
* can fail and pass again just above it
* a miss at the first trial, the specified minimum, fails the run rather than scanning downward,
* so a figure below the minimum is never printed
* the search state lives in the const plot, because each run's vectors are destroyed after it
let low = 0
let high = 0
let passed = 0
let ratio_mc0 = -1
let ratio_mc1 = -1
let fck = 7.5e9
let trial = 0
while trial lt 20
  if trial gt 0
    if high gt 0
      if high/low lt 1.04
        break
      end
      let fck = sqrt(low*high)
    else
      let fck = 1.3*low
    end
  end
  if fck gt 32e9
    break
  end
  let tmc = 0.4n + 20/fck
  let tstop = tmc + 26/fck
  let tmax = 1/(100*fck)
  if tmax gt 1p
    let tmax = 1p
  end
  alterparam fck=$&fck
  alterparam tmc=$&tmc
  rusage time
  reset
  tran $&tmax $&tstop 0 $&tmax uic
  let stop = time[length(time)-1]
  if stop lt 0.9999*const.tstop
    echo "error: the run at $&fck Hz stopped early"
    quit 1
  end
  let half = v(vdd)[0]/2
  let td1 = const.tmc + 4/const.fck
  let s0a = -1
  let s0b = -1
  let s1a = -1
  let s1b = -1
  meas tran s0a when v(q)=$&half rise=1 td=0.4n > /dev/null
  meas tran s0b when v(q)=$&half rise=7 td=0.4n > /dev/null
  meas tran s1a when v(q)=$&half rise=1 td=$&td1 > /dev/null
  meas tran s1b when v(q)=$&half rise=7 td=$&td1 > /dev/null
  let ratio0 = (s0b - s0a)*const.fck/6
  let ratio1 = (s1b - s1a)*const.fck/6
  let ok = s0a gt 0 and s0b gt 0 and s1a gt 0 and s1b gt 0
  let ok = ok and abs(ratio0 - 2) lt 0.05 and abs(ratio1 - 3) lt 0.05
  echo "trial at $&fck Hz divides by $&ratio0 and $&ratio1"
  if trial eq 0
    let const.ratio_mc0 = ratio0
    let const.ratio_mc1 = ratio1
  end
  let const.passed = ok
  destroy all
  setplot const
  if passed
    let low = fck
  else
    if trial eq 0
      echo "error: the prescaler fails at the first trial, $&fck Hz"
      quit 1
    end
    let high = fck
  end
  let trial = trial + 1
end
echo "ratio_mc0 = $&ratio_mc0"
echo "ratio_mc1 = $&ratio_mc1"
if high eq 0
  echo "note: the prescaler still divides at $&low Hz, the last step below 32 GHz"
end
let presc23_fmax_ghz = low/1e9
echo "presc23_fmax_ghz = $&presc23_fmax_ghz"

* delay and power at 5 GHz, divide by 2
alterparam fck=5e9
alterparam tmc=10n
rusage time
reset
tran 1p 4n uic
let half = v(vdd)[0]/2
let stop = time[length(time)-1]
let tq = -1
let tck = -1
let supply = 1
meas tran tq when v(q)=$&half rise=1 td=2n > /dev/null
let tstart = tq-200p
meas tran tck when v(ck)=$&half rise=1 td=$&tstart > /dev/null
meas tran supply avg i(vdd) from=2n to=4n > /dev/null
if stop lt 3.99e-9 or tq lt 0 or tck lt 0 or supply gt 0
  echo "error: the 5 GHz run stopped early or a measure failed"
  quit 1
end
let ckq_delay_ps = 1e12*(tq-tck)
let power_uw = -1e6*v(vdd)[0]*supply
echo "ckq_delay_ps = $&ckq_delay_ps"
echo "power_uw = $&power_uw"

rusage time
.endc
.end
