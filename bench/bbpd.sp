bbpd bench
.include $ROOT/bench/loads.sp

* the detector, the window and the receiver each have their own supply
vdd vdd 0 {vdd}
vwin vwin 0 {vdd}
vpd vpd 0 {vdd}
vrx vrx 0 {vdd}

* fbc comes from the window's tap chain, which fb feeds 60 ps after a ck rise, and ref from the loop's source
.param tfb=0.265n fbperiod=3.6n tref=0.52n tgrid=4.52n
xclock ck ckb vdd 0 ck_source
xclockload ck ckb vdd 0 ck_load_without_window
xfeedback fb vdd 0 fb_source delay={tfb} period={fbperiod}
xsource refp refn 0 ref_source delay={tref}
xrefrx refp refn ref vrx 0 refrx
vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)

x1 ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 bb vwin vpd 0 ref_load

* breakpoints every 4 ps from just before the decisive capture until its decision has settled, because
* 5 ps steps alone move it by some tenths of a picosecond
vgrid grid 0 pwl(0 0 {tgrid-20p} 0 {tgrid-16p} 0 {tgrid-12p} 0 {tgrid-8p} 0 {tgrid-4p} 0 {tgrid} 0
+ {tgrid+4p} 0 {tgrid+8p} 0 {tgrid+12p} 0 {tgrid+16p} 0 {tgrid+20p} 0 {tgrid+24p} 0 {tgrid+28p} 0
+ {tgrid+32p} 0 {tgrid+36p} 0 {tgrid+40p} 0 {tgrid+44p} 0 {tgrid+48p} 0 {tgrid+52p} 0 {tgrid+56p} 0
+ {tgrid+60p} 0 {tgrid+64p} 0 {tgrid+68p} 0 {tgrid+72p} 0 {tgrid+76p} 0 {tgrid+80p} 0 {tgrid+84p} 0
+ {tgrid+88p} 0 {tgrid+92p} 0 {tgrid+96p} 0 {tgrid+100p} 0 {tgrid+104p} 0 {tgrid+108p} 0 {tgrid+112p} 0
+ {tgrid+116p} 0 {tgrid+120p} 0 {tgrid+124p} 0 {tgrid+128p} 0 {tgrid+132p} 0 {tgrid+136p} 0 {tgrid+140p} 0
+ {tgrid+144p} 0 {tgrid+148p} 0 {tgrid+152p} 0 {tgrid+156p} 0 {tgrid+160p} 0 {tgrid+164p} 0 {tgrid+168p} 0
+ {tgrid+172p} 0 {tgrid+176p} 0 {tgrid+180p} 0 {tgrid+184p} 0 {tgrid+188p} 0 {tgrid+192p} 0 {tgrid+196p} 0
+ {tgrid+200p} 0 {tgrid+204p} 0 {tgrid+208p} 0 {tgrid+212p} 0 {tgrid+216p} 0 {tgrid+220p} 0 {tgrid+224p} 0
+ {tgrid+228p} 0 {tgrid+232p} 0 {tgrid+236p} 0 {tgrid+240p} 0 {tgrid+244p} 0 {tgrid+248p} 0 {tgrid+252p} 0
+ {tgrid+256p} 0 {tgrid+260p} 0 {tgrid+264p} 0 {tgrid+268p} 0 {tgrid+272p} 0 {tgrid+276p} 0 {tgrid+280p} 0
+ {tgrid+284p} 0 {tgrid+288p} 0 {tgrid+292p} 0 {tgrid+296p} 0 {tgrid+300p} 0)
rgrid grid 0 1k

.control
set num_threads=1
save v(vdd) v(fb) v(fbc) v(ref) v(bb) i(vpd)

* pin timing of fbc and ref in a run like the first sign case, up to the second ref rise
* every run starts from uic because the dynamic latches of the window leave the operating point without a unique solution
* 5 ps steps, because at 10 ps the kit's gate tunnelling model now and then stalls a run at ck
tran 5p 4.9n 0 5p uic
setplot const
let vd = tran1.vdd[0]
let half = vd/2
let path = 0
let bits = vector(2)*0
let skews = vector(2)*0
let power_mw = 0
let decision = 0
let skew_now = 0
let seconds = vector(2)*0
let tlast = tran1.time[length(tran1.time) - 1]
if tlast lt 4.89n
  echo "error: the path run stopped at $&tlast s"
  quit 1
end
setplot tran1
let tfbc_pin = -1
let tref_pin = -1
meas tran tfbc_pin when v(fbc)=$&half rise=1 td=3n > /dev/null
meas tran tref_pin when v(ref)=$&half rise=2 > /dev/null
if tfbc_pin lt 0 or tref_pin lt 0
  echo "error: a measure of the path run failed"
  quit 1
end

* skew at the pins is path plus the fb period minus the source delay of the second ref rise
let const.path = tfbc_pin - tref_pin + 4.52n - 3.6n
destroy all
setplot const

* sign cases: fbc 5 ps ahead of the second ref rise after a first that reads 0, and 5 ps behind
* it after a first that reads 1; fb moves by two cycles between the two periods, as after a divider shift
let case = 0
while case lt 2
  let skew = 10p*case - 5p
  let period = 3.6n + 0.8n*case
  let edge = path + period - 4n - skew
  let second = edge + 4n
  let tstop = second + 2.25n
  alterparam fbperiod = $&period
  alterparam tref = $&edge
  alterparam tgrid = $&second
  rusage time
  reset
  tran 5p $&tstop 0 5p uic
  let tlast = time[length(time) - 1]
  if tlast lt tstop - 1p
    echo "error: a sign case stopped at $&tlast s"
    quit 1
  end
  let tread = edge + 2.2n
  meas tran first find v(bb) at=$&tread > /dev/null
  let tread = edge + 6.2n
  meas tran last find v(bb) at=$&tread > /dev/null
  let tfbc_pin = -1
  let tref_pin = -1
  meas tran tfbc_pin when v(fbc)=$&half rise=1 td=3n > /dev/null
  meas tran tref_pin when v(ref)=$&half rise=2 > /dev/null
  if tfbc_pin lt 0 or tref_pin lt 0
    echo "error: a measure of a sign case failed"
    quit 1
  end
  let const.skews[case] = (tfbc_pin - tref_pin)*1e12
  let const.seconds[case] = last gt half
  if case eq 0
    let const.bits[0] = (first lt half)*(last gt half)
  else
    let const.bits[1] = (first lt half) + (last gt half)
    let from = edge - 0.05n
    let to = edge + 3.95n
    meas tran supply avg i(vpd) from=$&from to=$&to > /dev/null
    let const.power_mw = -supply*vd*1e3
  end
  destroy all
  setplot const
  let case = case + 1
end

* offset by bisection, positive when fbc may trail ref and still read 1
* each run is the first sign case at the trial skew, so the latch held 0 before the decision, and the
* bracket follows the second readings of the sign cases alone
* six halvings of the 10 ps bracket leave 0.16 ps, so the figure lies within 0.08 ps of the change,
* less than the detector's own timing noise (76 to 193 fs rms in the noise bench)
if seconds[0] gt 0.5 and seconds[1] lt 0.5
  let lo = -5p
  let hi = 5p
  let skew_lo = skews[0]*1e-12
  let skew_hi = skews[1]*1e-12
  let iterations = 6
else
  if seconds[0] lt 0.5
    let lo = -40p
    let hi = -5p
  else
    let lo = 5p
    let hi = 40p
  end
  let skew_lo = lo
  let skew_hi = hi
  let iterations = 8
end
let ups = 0
let downs = 0
alterparam fbperiod = 3.6n
let iteration = 0
while iteration lt iterations
  let mid = (lo + hi)/2
  let second = path + 3.6n - mid
  let edge = second - 4n
  let tstop = second + 2.25n
  alterparam tref = $&edge
  alterparam tgrid = $&second
  rusage time
  reset
  tran 5p $&tstop 0 5p uic
  let tlast = time[length(time) - 1]
  if tlast lt tstop - 1p
    echo "error: a bisection run stopped at $&tlast s"
    quit 1
  end
  let tread = second + 2.2n
  meas tran last find v(bb) at=$&tread > /dev/null
  let tfbc_pin = -1
  let tref_pin = -1
  meas tran tfbc_pin when v(fbc)=$&half rise=1 td=3n > /dev/null
  meas tran tref_pin when v(ref)=$&half rise=2 > /dev/null
  if tfbc_pin lt 0 or tref_pin lt 0
    echo "error: a measure of a bisection run failed"
    quit 1
  end
  let const.skew_now = tfbc_pin - tref_pin
  let const.decision = last gt half
  destroy all
  setplot const
  if decision gt 0.5
    let lo = mid
    let skew_lo = skew_now
    let ups = ups + 1
  else
    let hi = mid
    let skew_hi = skew_now
    let downs = downs + 1
  end
  let iteration = iteration + 1
end
if iterations gt 7 and (ups lt 0.5 or downs lt 0.5)
  echo "error: the offset lies outside 40 ps"
  quit 1
end

* the bracket ends are trial skews, and the figure takes the skews measured at the pins in those runs
let offset_ps = (skew_lo + skew_hi)/2*1e12
let bracket_ps = (skew_hi - skew_lo)*1e12

let early = bits[0]
echo "bb_fbc_early = $&early"
let late = bits[1]
echo "bb_fbc_late = $&late"
let skew = skews[0]
echo "skew_early_ps = $&skew"
let skew = skews[1]
echo "skew_late_ps = $&skew"
echo "offset_ps = $&offset_ps"
echo "bisect_ps = $&bracket_ps"
echo "power_mw = $&power_mw"

rusage time
.endc
.end
