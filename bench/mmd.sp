mmd bench
vdd vdd 0 {vdd}
vpre vpre 0 {vdd}
vwin vwin 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}

.param fck=5e9 tref=0.2n tnext=30n trst=20n treset=90n
.param na=20 nb=20 nc=20 nd=20 ne=20 nf=20 ng=20
.param tc1=90n tc2=90n tc3=90n tc4=90n tc5=90n tc6=90n

* ring nodes into output buffers sized like the dco's, loaded by the loop's fanout of ck and ckb
vring ring 0 sin({vdd/2} {vdd/2} {fck})
vring_b ring_b 0 sin({vdd/2} {vdd/2} {fck} 0 0 180)
Nck_p ck ring vbuf vbuf pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nck_n ck ring 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nckb_p ckb ring_b vbuf vbuf pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nckb_n ckb ring_b 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
xpresc ck ckb mc pin vpre 0 presc23
xwindow ck ckb fb ref rstwin fbc s0 s1 s2 s3 s4 s5 vwin 0 window
xdrv ck ckb out vload 0 drv
Cout out 0 {20f*cscale}

xmmd pin rst n0 n1 n2 n3 n4 mc fb vdd 0 mmd

* clock gate of fcnt on pin, closed as in the loop
vgate gate 0 0
Ng_p gatex gate vload vload pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ng_n1 gatex pin g_mid 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Ng_n2 g_mid gate 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nckg_n ckg pin 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nckg_p1 ckg pin ckg_mid vload pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nckg_p2 ckg_mid gatex vload vload pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07

* reference from a driver like the receiver output, loaded by the window and the detector input
vref_src ref_src 0 pwl(0 0 {tref} 0 {tref+25p} {vdd} {tref+300p} {vdd} {tref+325p} 0 {tnext} 0 {tnext+25p} {vdd} {tnext+300p} {vdd} {tnext+325p} 0)
Nref1_p ref1 ref_src vload vload pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nref1_n ref1 ref_src 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nref2_p ref ref1 vload vload pmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07
Nref2_n ref ref1 0 0 nmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07
Nbbref_p bbref ref vload vload pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbbref_n bbref ref 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbbfbc_p bbfbc fbc vload vload pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nbbfbc_n bbfbc fbc 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

* controller outputs
* both resets are released together and mmd's is asserted again at treset, and n steps through na to
* ng at tc1 to tc6
vrstwin rstwin 0 pwl(0 {vdd} {trst-5p} {vdd} {trst+5p} 0)
vrst rst 0 pwl(0 {vdd} {trst-5p} {vdd} {trst+5p} 0 {treset} 0 {treset+10p} {vdd})
.param b0a={na-2*floor(na/2)} b1a={floor(na/2)-2*floor(na/4)} b2a={floor(na/4)-2*floor(na/8)} b3a={floor(na/8)-2*floor(na/16)} b4a={floor(na/16)}
.param b0b={nb-2*floor(nb/2)} b1b={floor(nb/2)-2*floor(nb/4)} b2b={floor(nb/4)-2*floor(nb/8)} b3b={floor(nb/8)-2*floor(nb/16)} b4b={floor(nb/16)}
.param b0c={nc-2*floor(nc/2)} b1c={floor(nc/2)-2*floor(nc/4)} b2c={floor(nc/4)-2*floor(nc/8)} b3c={floor(nc/8)-2*floor(nc/16)} b4c={floor(nc/16)}
.param b0d={nd-2*floor(nd/2)} b1d={floor(nd/2)-2*floor(nd/4)} b2d={floor(nd/4)-2*floor(nd/8)} b3d={floor(nd/8)-2*floor(nd/16)} b4d={floor(nd/16)}
.param b0e={ne-2*floor(ne/2)} b1e={floor(ne/2)-2*floor(ne/4)} b2e={floor(ne/4)-2*floor(ne/8)} b3e={floor(ne/8)-2*floor(ne/16)} b4e={floor(ne/16)}
.param b0f={nf-2*floor(nf/2)} b1f={floor(nf/2)-2*floor(nf/4)} b2f={floor(nf/4)-2*floor(nf/8)} b3f={floor(nf/8)-2*floor(nf/16)} b4f={floor(nf/16)}
.param b0g={ng-2*floor(ng/2)} b1g={floor(ng/2)-2*floor(ng/4)} b2g={floor(ng/4)-2*floor(ng/8)} b3g={floor(ng/8)-2*floor(ng/16)} b4g={floor(ng/16)}
vn0 n0 0 pwl(0 {vdd*b0a} {tc1} {vdd*b0a} {tc1+30p} {vdd*b0b} {tc2} {vdd*b0b} {tc2+30p} {vdd*b0c} {tc3} {vdd*b0c} {tc3+30p} {vdd*b0d} {tc4} {vdd*b0d} {tc4+30p} {vdd*b0e} {tc5} {vdd*b0e} {tc5+30p} {vdd*b0f} {tc6} {vdd*b0f} {tc6+30p} {vdd*b0g})
vn1 n1 0 pwl(0 {vdd*b1a} {tc1} {vdd*b1a} {tc1+30p} {vdd*b1b} {tc2} {vdd*b1b} {tc2+30p} {vdd*b1c} {tc3} {vdd*b1c} {tc3+30p} {vdd*b1d} {tc4} {vdd*b1d} {tc4+30p} {vdd*b1e} {tc5} {vdd*b1e} {tc5+30p} {vdd*b1f} {tc6} {vdd*b1f} {tc6+30p} {vdd*b1g})
vn2 n2 0 pwl(0 {vdd*b2a} {tc1} {vdd*b2a} {tc1+30p} {vdd*b2b} {tc2} {vdd*b2b} {tc2+30p} {vdd*b2c} {tc3} {vdd*b2c} {tc3+30p} {vdd*b2d} {tc4} {vdd*b2d} {tc4+30p} {vdd*b2e} {tc5} {vdd*b2e} {tc5+30p} {vdd*b2f} {tc6} {vdd*b2f} {tc6+30p} {vdd*b2g})
vn3 n3 0 pwl(0 {vdd*b3a} {tc1} {vdd*b3a} {tc1+30p} {vdd*b3b} {tc2} {vdd*b3b} {tc2+30p} {vdd*b3c} {tc3} {vdd*b3c} {tc3+30p} {vdd*b3d} {tc4} {vdd*b3d} {tc4+30p} {vdd*b3e} {tc5} {vdd*b3e} {tc5+30p} {vdd*b3f} {tc6} {vdd*b3f} {tc6+30p} {vdd*b3g})
vn4 n4 0 pwl(0 {vdd*b4a} {tc1} {vdd*b4a} {tc1+30p} {vdd*b4b} {tc2} {vdd*b4b} {tc2+30p} {vdd*b4c} {tc3} {vdd*b4c} {tc3+30p} {vdd*b4d} {tc4} {vdd*b4d} {tc4+30p} {vdd*b4e} {tc5} {vdd*b4e} {tc5+30p} {vdd*b4f} {tc6} {vdd*b4f} {tc6+30p} {vdd*b4g})

Cw_ck ck 0 {cwire*wire_scale*cscale}
Cw_ckb ckb 0 {cwire*wire_scale*cscale}
Cw_pin pin 0 {cwire*wire_scale*cscale}
Cw_mc mc 0 {cwire*wire_scale*cscale}
Cw_fb fb 0 {cwire*wire_scale*cscale}
Cw_fbc fbc 0 {cwire*wire_scale*cscale}
Cw_gatex gatex 0 {cwire*wire_scale*cscale}
Cw_g_mid g_mid 0 {cwire*wire_scale*cscale}
Cw_ckg ckg 0 {cwire*wire_scale*cscale}
Cw_ckg_mid ckg_mid 0 {cwire*wire_scale*cscale}
Cw_ref1 ref1 0 {cwire*wire_scale*cscale}
Cw_ref ref 0 {cwire*wire_scale*cscale}
Cw_bbref bbref 0 {cwire*wire_scale*cscale}
Cw_bbfbc bbfbc 0 {cwire*wire_scale*cscale}
Cw_s0 s0 0 {cwire*wire_scale*cscale}
Cw_s1 s1 0 {cwire*wire_scale*cscale}
Cw_s2 s2 0 {cwire*wire_scale*cscale}
Cw_s3 s3 0 {cwire*wire_scale*cscale}
Cw_s4 s4 0 {cwire*wire_scale*cscale}
Cw_s5 s5 0 {cwire*wire_scale*cscale}

.control
set num_threads=1
setplot const
let failed = 0
let done = 1
let worst = 0
let reading_low = 9
let reading_high = -1
let ratios = vector(4)
let ratios[0] = 16
let ratios[1] = 20
let ratios[2] = 21
let ratios[3] = 24
let n = 16
let period = 1
let ref_delay = 30p
let first_rise = -1
let low = 9
let high = -9

* delay of the reference driver, so that ref leads the release by 30 ps as in the loop
alterparam tref = 0.2n
alterparam trst = 20n
rusage time
reset
tran 1p 0.4n 0 2p uic
let const.done = done*(time[length(time)-1] gt 0.399n)
let half = v(vdd)[0]/2
let rise_at = -1
meas tran rise_at when v(ref)=$&half rise=1 > /dev/null
if rise_at lt 0
  echo "error: the reference driver gave no edge"
  let const.failed = 1
else
  let const.ref_delay = rise_at - 0.2n
end
destroy all
setplot const

* first fbc edge after a release
* every run starts from the same uic state, so the prescaler, which has no reset, takes the same
* phase in each run of one N, and the eight releases step through a whole pin period against it
* the controller's rst lags ref by 20 to 40 ps, so each release is judged at both ends of that range
* every run, the ratio sequence's too, steps at most 6 ps, because the gates' edges set the step and
* not the cycle, and 50 steps a cycle (3.3 to 5 ps) moved no first edge by 0.01 T
let index = 0
while index lt 4
  let const.n = ratios[index]
  let const.period = 1/(n*250e6)
  let const.low = 9
  let const.high = -9
  let frequency = n*250e6
  alterparam fck = $&frequency
  alterparam na = $&n
  alterparam nb = $&n
  alterparam nc = $&n
  alterparam nd = $&n
  alterparam ne = $&n
  alterparam nf = $&n
  alterparam ng = $&n
  alterparam treset = 90n
  alterparam tc1 = 90n
  alterparam tc2 = 90n
  alterparam tc3 = 90n
  alterparam tc4 = 90n
  alterparam tc5 = 90n
  alterparam tc6 = 90n
  let step = 6p
  let phase = 0
  while phase lt 8
    let t = 0.6n + phase*period/4
    let source = t - 30p - ref_delay
    let following = source + n*period
    alterparam trst = $&t
    alterparam tref = $&source
    alterparam tnext = $&following
    let tstop = following + 0.5n
    rusage time
    reset
    tran 1p $&tstop 0 $&step uic
    let const.done = done*(time[length(time)-1] gt tstop - 1p)
    let half = v(vdd)[0]/2

    * the window takes fb high as an edge at the release, so fbc is read after fb's first fall
    let rst_at = -1
    let fall_at = -1
    let rise_at = -1
    let fbc_at = -1
    let ref_fall = -1
    meas tran rst_at when v(rst)=$&half fall=1 > /dev/null
    meas tran fall_at when v(fb)=$&half fall=1 from=$&t > /dev/null
    meas tran rise_at when v(fb)=$&half rise=1 from=$&fall_at > /dev/null
    meas tran fbc_at when v(fbc)=$&half rise=1 from=$&fall_at > /dev/null
    meas tran ref_fall when v(ref)=$&half fall=1 from=$&following > /dev/null
    if rst_at lt 0 or fall_at lt 0 or rise_at lt 0 or fbc_at lt 0 or ref_fall lt 0
      echo "error: a measure of the release at phase $&phase failed for n = $&n"
      let const.failed = 1
    else
      if phase eq 0 and n eq 24
        let const.first_rise = rise_at
      end
      let early = (fbc_at - rst_at + 20p - n*period)/period
      let late = (fbc_at - rst_at + 40p - n*period)/period
      let const.low = low + (early lt low)*(early - low)
      let const.high = high + (late gt high)*(late - high)
      let size = abs(early)
      let const.worst = worst + (size gt worst)*(size - worst)
      let size = abs(late)
      let const.worst = worst + (size gt worst)*(size - worst)

      * window reading: the run of high boundaries from s0
      let read_at = ref_fall + 60p
      let r0 = 0
      let r1 = 0
      let r2 = 0
      let r3 = 0
      let r4 = 0
      let r5 = 0
      meas tran r0 find v(s0) at=$&read_at > /dev/null
      meas tran r1 find v(s1) at=$&read_at > /dev/null
      meas tran r2 find v(s2) at=$&read_at > /dev/null
      meas tran r3 find v(s3) at=$&read_at > /dev/null
      meas tran r4 find v(s4) at=$&read_at > /dev/null
      meas tran r5 find v(s5) at=$&read_at > /dev/null
      let reading = r0 gt half
      let reading = reading + (reading gt 0.5)*(r1 gt half)
      let reading = reading + (reading gt 1.5)*(r2 gt half)
      let reading = reading + (reading gt 2.5)*(r3 gt half)
      let reading = reading + (reading gt 3.5)*(r4 gt half)
      let reading = reading + (reading gt 4.5)*(r5 gt half)
      let const.reading_low = reading_low + (reading lt reading_low)*(reading - reading_low)
      let const.reading_high = reading_high + (reading gt reading_high)*(reading - reading_high)
    end
    destroy all
    setplot const
    let phase = phase + 1
  end
  echo "first_edge_min_t_n$&n = $&low"
  echo "first_edge_max_t_n$&n = $&high"
  let index = index + 1
end
echo "first_edge_worst_t = $&worst"
echo "first_reading_min = $&reading_low"
echo "first_reading_max = $&reading_high"

* ratio sequence at 6 GHz: 24, 20, 21, 15, 25 and 16, each N set 3.5 to 8 cycles after an fb
* rise, then reset with N = 15
if first_rise lt 0
  echo "error: no fb rise to place the ratio sequence on"
  let const.failed = 1
  let const.first_rise = 5n
end
let t = 0.6n
let source = t - 30p - ref_delay
let following = source + 24*period
alterparam trst = $&t
alterparam tref = $&source
alterparam tnext = $&following
let change = first_rise + 4*period
alterparam tc1 = $&change
let change = first_rise + (24+7)*period
alterparam tc2 = $&change
let change = first_rise + (44+5)*period
alterparam tc3 = $&change
let change = first_rise + (65+8)*period
alterparam tc4 = $&change
let change = first_rise + (80+3.5)*period
alterparam tc5 = $&change
let change = first_rise + (105+6)*period
alterparam tc6 = $&change
let treset = first_rise + (121+3)*period
alterparam treset = $&treset
alterparam nb = 20
alterparam nc = 21
alterparam nd = 15
alterparam ne = 25
alterparam nf = 16
alterparam ng = 15
let tstop = treset + 2n
rusage time
reset
tran 1p $&tstop 0 $&step uic
let const.done = done*(time[length(time)-1] gt tstop - 1p)
let half = v(vdd)[0]/2

let rises = vector(7)
let falls = vector(6)
let expected = vector(6)
let expected[0] = 24
let expected[1] = 20
let expected[2] = 21
let expected[3] = 15
let expected[4] = 25
let expected[5] = 16
let from = first_rise - 0.5*period
let k = 0
while k lt 7
  let edge = -1
  meas tran edge when v(fb)=$&half rise=1 from=$&from > /dev/null
  let rises[k] = edge
  let from = edge + 2*period
  if k lt 6
    let edge = -1
    meas tran edge when v(fb)=$&half fall=1 from=$&from > /dev/null
    let falls[k] = edge
  end
  let from = rises[k] + 5*period
  let k = k + 1
end
if vecmin(rises) lt 0 or vecmin(falls) lt 0
  echo "error: fb stopped toggling in the ratio sequence"
  let const.failed = 1
else
  let ratio_error = 0
  let high_error = 0
  let k = 0
  while k lt 6
    let cycles = (rises[k+1] - rises[k])/period
    let high = (falls[k] - rises[k])/period
    let m = expected[k]
    echo "ratio_n$&m = $&cycles"
    echo "fb_high_cycles_n$&m = $&high"
    let miss = floor(abs(cycles - m) + 0.5)
    let ratio_error = ratio_error + (miss gt ratio_error)*(miss - ratio_error)
    let miss = abs(high - m/2)
    let high_error = high_error + (miss gt high_error)*(miss - high_error)
    let k = k + 1
  end
  echo "ratio_error = $&ratio_error"
  echo "fb_high_error_cycles = $&high_error"
  let supply = 1
  let from = rises[1]
  let to = rises[3]
  meas tran supply avg i(vdd) from=$&from to=$&to > /dev/null
  let power_uw = -1e6*v(vdd)[0]*supply
  echo "power_uw = $&power_uw"
end

* mc in reset with N = 15, once the retimed reset has settled
let from = treset + 8*period
let mc_reset_max_v = -1
meas tran mc_reset_max_v max v(mc) from=$&from to=$&tstop > /dev/null
if mc_reset_max_v lt -0.5
  echo "error: mc was not measured in reset"
  let const.failed = 1
end
echo "mc_reset_max_v = $&mc_reset_max_v"

if done lt 0.5
  echo "error: a run stopped before its stop time"
  quit 1
end
if failed gt 0
  quit 1
end

rusage time
.endc
.end
