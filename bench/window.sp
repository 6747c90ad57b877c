window bench
.include $ROOT/bench/loads.sp

* the window, the detector and the receiver each have their own supply
vdd vdd 0 {vdd}
vwin vwin 0 {vdd}
vpd vpd 0 {vdd}
vrx vrx 0 {vdd}

* fb rises about 50 ps after a ck rise, so stage 0 has it well before it opens at the ck fall
* ref crosses 52 ps, about the receiver delay, after its source edge, so a source offset of -52 ps puts ref and fb together at the pins
.param tfb=1.065n tref=0.913n refperiod=4.2n tgrid=1u

xclock ck ckb vdd 0 ck_source
xclockload ck ckb vdd 0 ck_load_without_window
xfeedback fb vdd 0 fb_source delay={tfb}
xsource refp refn 0 ref_source delay={tref} period={refperiod}
xrefrx refp refn ref vrx 0 refrx
vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0)

x1 ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 bb vwin vpd 0 ref_load

* breakpoints every 4 ps from just before a bisected capture until its decision has settled, because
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
save v(vdd) v(fb) v(ref) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(bb) i(vwin) v(fbc)
save v(x1.xwindow.tap1) v(x1.xwindow.tap3) v(x1.xwindow.tap5) v(x1.xwindow.tap7) v(x1.xwindow.tap9)
save v(x1.xwindow.tap11) v(x1.xwindow.sample0) v(x1.xwindow.sample1) v(x1.xwindow.sample2)
save v(x1.xwindow.sample3) v(x1.xwindow.sample4) v(x1.xwindow.sample5)

* sweep
* ref runs 200 ps a period slower than fb, so capture k lands k - 0.5 cycles after the fb rise at the
* pins, and 20 captures cover a whole reference period with one in each slice
* each reading is taken just before the next ref rise, where the controller takes it
* every run starts from uic, because the dynamic latches leave the operating point without a unique solution
* every run takes 5 ps steps, because at 10 ps the sweep stalled at ck (timestep too small) at ff and 0 C
tran 5p 85n 0 5p uic
setplot const
let vd = tran1.vdd[0]
let half = vd/2
let skew_ps = 0
let power_mw = 0
let late = -1
let first = vector(7)*0 - 1
let cross = vector(7)*0
let capture = vector(6)*0
let receiver = 0
let arrival = 0
let high = 0
let tstop = tran1.time[length(tran1.time) - 1]
if tstop lt 84.99n
  echo "error: the sweep stopped at $&tstop s"
  quit 1
end
setplot tran1
let tfb_pin = -1
let tref_pin = -1
let supply = 1
meas tran tfb_pin when v(fb)=$&half rise=1 > /dev/null
meas tran tref_pin when v(ref)=$&half rise=1 > /dev/null
meas tran supply avg i(vwin) from=5.113n to=80.713n > /dev/null
if tfb_pin lt 0 or tref_pin lt 0 or supply gt 0
  echo "error: a measure of the sweep failed"
  quit 1
end
let const.skew_ps = (tref_pin - tfb_pin)*1e12 + 100
let const.power_mw = -supply*vd*1e3
let const.receiver = tref_pin - 0.913n

* first capture at which each bit reads high: s0..s5, then bb
let step = 0
while step lt 20
  let tread = 0.913n + (step + 1)*4.2n - 0.1n
  let bits = vector(7)*0
  meas tran level find v(s0) at=$&tread > /dev/null
  let bits[0] = level gt half
  meas tran level find v(s1) at=$&tread > /dev/null
  let bits[1] = level gt half
  meas tran level find v(s2) at=$&tread > /dev/null
  let bits[2] = level gt half
  meas tran level find v(s3) at=$&tread > /dev/null
  let bits[3] = level gt half
  meas tran level find v(s4) at=$&tread > /dev/null
  let bits[4] = level gt half
  meas tran level find v(s5) at=$&tread > /dev/null
  let bits[5] = level gt half
  meas tran level find v(bb) at=$&tread > /dev/null
  let bits[6] = level gt half

  * the reading is the run of high bits from s0
  let reading = bits[0]
  let reading = reading + (reading gt 0.5)*bits[1]
  let reading = reading + (reading gt 1.5)*bits[2]
  let reading = reading + (reading gt 2.5)*bits[3]
  let reading = reading + (reading gt 3.5)*bits[4]
  let reading = reading + (reading gt 4.5)*bits[5]
  if step lt 10
    echo "s_k0$&step = $&reading"
  else
    echo "s_k$&step = $&reading"
  end
  if step eq 13
    let const.late = reading
  end
  let bit = 0
  while bit lt 7
    if step lt 10 and bits[bit] gt 0.5 and const.first[bit] lt 0
      let const.first[bit] = step
    end
    let bit = bit + 1
  end
  let step = step + 1
end
let bit = 0
while bit lt 7
  if const.first[bit] lt 1
    echo "error: bit $&bit has no low-to-high step in the rising part of the sweep"
    quit 1
  end
  let bit = bit + 1
end

* tap crossings from the fb source edge, and each capture stage's delay from its tap, in the fb pulse
* of the bit's first high capture, where the tap falls while ref is low
let bit = 0
while bit lt 6
  let tpulse = 1.065n + const.first[bit]*4n
  let tap = 2*bit + 1
  let tap_fall = -1
  let sample_rise = -1
  meas tran tap_fall when v(x1.xwindow.tap$&tap)=$&half fall=1 td=$&tpulse > /dev/null
  meas tran sample_rise when v(x1.xwindow.sample$&bit)=$&half rise=1 td=$&tpulse > /dev/null
  let const.cross[bit] = tap_fall - tpulse
  let const.capture[bit] = sample_rise - tap_fall
  if tap_fall lt 0 or sample_rise lt 0 or const.capture[bit] lt 0 or const.capture[bit] gt 100p
    echo "error: the tap or capture crossing of bit $&bit could not be measured"
    quit 1
  end
  let bit = bit + 1
end
let fbc_rise = -1
meas tran fbc_rise when v(fbc)=$&half rise=1 td=1.065n > /dev/null
if fbc_rise lt 0
  echo "error: the fbc crossing could not be measured"
  quit 1
end
let const.cross[6] = fbc_rise - 1.065n
destroy all
setplot const

* bisection
* offsets are ref source delays from the fb source delay, and each run holds ref high for 2 ns as the
* loop does and reads the bits 0.2 ns after the ref fall
* each boundary is bisected to 0.8 ps (0.004 T) from a start read off the sweep: s0 at its tap
* crossing less the receiver delay plus its capture delay and 4.5 ps, each later tap at the boundary
* before it moved by the change in tap crossing and capture delay, and bb at the fbc crossing less the
* receiver delay plus 1.4 ps (the offsets fitted at tt and at ss and 0 C)
* the taps are bisected one after another, because at ss and 0 C the s4 boundary trails s0's by 5.7 ps
* more than four cycles, 4 ps of it from the receiver settling, and the last tap drives no next stage
* and runs 2 to 3 ps early
* the receiver settles for about a nanosecond after uic (at ss and 0 C its delay is 98.4 ps for an edge
* at 0.4 ns and within 0.3 ps of 94.4 ps from 0.9 ns), so each bit's first run measures it and moves
* the bracket by its change
* a bracket end is read before it is trusted, and an end that reads the wrong way becomes the near
* end of a bracket twice as wide
let resolution = 0.8p
let lo = vector(7)*0
let hi = vector(7)*0
let runs = vector(7)*0
let delay = vector(7)*0
alterparam tfb = 0.265n
alterparam refperiod = 4n
let bit = 0
while bit lt 7
  let previous = receiver
  if bit eq 0
    let start = cross[0] - receiver + capture[0] + 4.5p
  end
  if bit gt 0 and bit lt 6
    let previous = delay[bit - 1]
    let start = (lo[bit - 1] + hi[bit - 1])/2 + cross[bit] - cross[bit - 1] + capture[bit] - capture[bit - 1]
  end
  if bit eq 6
    let start = cross[6] - receiver + 1.4p
  end
  let width = 2*resolution
  let low = start - resolution
  let top = start + resolution
  let low_read = 0
  let top_read = 0
  let busy = 1
  while busy gt 0.5
    let side = 0
    let offset = (low + top)/2
    if top - low lt 1.01*resolution
      if low_read lt 0.5
        let side = -1
        let offset = low
      else
        let side = 1
        let offset = top
      end
    end
    let edge = 0.265n + offset
    let tstop = edge + 2.25n
    let tread = edge + 2.2n
    if bit eq 6
      set probe = "bb"
    else
      set probe = "s$&bit"
    end
    alterparam tref = $&edge
    alterparam tgrid = $&edge
    rusage time
    reset
    tran 5p $&tstop 0 5p uic
    let tlast = time[length(time) - 1]
    if tlast lt tstop - 1p
      echo "error: a bisection run stopped at $&tlast s"
      quit 1
    end
    let level = -10
    let ref_rise = -1
    meas tran level find v($probe) at=$&tread > /dev/null
    meas tran ref_rise when v(ref)=$&half rise=1 td=$&edge > /dev/null
    if level lt -1 or ref_rise lt 0
      echo "error: a measure of a bisection run failed"
      quit 1
    end
    let const.high = level gt half
    let const.arrival = ref_rise - edge
    destroy all
    setplot const
    let runs[bit] = runs[bit] + 1

    if high
      if side lt -0.5
        let width = 2*width
        let low = offset - width
      end
      let top = offset
      let top_read = 1
    else
      if side gt 0.5
        let width = 2*width
        let top = offset + width
      end
      let low = offset
      let low_read = 1
    end

    * after the first run the bracket is centred again for the receiver delay at this bit's edge, and
    * keeps the reading when it still lies inside or contradicts the move
    if runs[bit] lt 1.5
      let delay[bit] = arrival
      let centre = start + previous - arrival
      if high and offset gt centre - resolution
        let low = centre - resolution
        if offset gt centre + resolution
          let top = centre + resolution
          let top_read = 0
        end
      end
      if high and offset le centre - resolution
        let low = offset - width
      end
      if not high and offset lt centre + resolution
        let top = centre + resolution
        if offset lt centre - resolution
          let low = centre - resolution
          let low_read = 0
        end
      end
      if not high and offset ge centre + resolution
        let top = offset + width
      end
    end

    if low_read gt 0.5 and top_read gt 0.5 and top - low lt 1.01*resolution
      let busy = 0
    end
    if busy gt 0.5 and runs[bit] gt 15.5
      echo "error: bit $&bit has no boundary within 16 runs of its start"
      quit 1
    end
  end
  let lo[bit] = low
  let hi[bit] = top
  let low_ps = low*1e12
  let top_ps = top*1e12
  let count = runs[bit]
  echo "bit $&bit boundary from $&low_ps to $&top_ps ps after fb, $&count runs"
  let bit = bit + 1
end

* offsets from the detector's decision point in dco cycles
* each error is the worst over the ends of the boundary's bracket and of the decision's
let decision = (lo[6] + hi[6])/2
let bounds = ((lo + hi)/2 - decision)/200p
let error = 0
let bit = 0
while bit lt 6
  let nominal = (bit - 2.5)*200p
  let miss = abs(lo[bit] - hi[6] - nominal)/200p
  if miss gt error
    let error = miss
  end
  let miss = abs(hi[bit] - lo[6] - nominal)/200p
  if miss gt error
    let error = miss
  end
  let bit = bit + 1
end
let bound = bounds[0]
echo "bound0_t = $&bound"
let bound = bounds[1]
echo "bound1_t = $&bound"
let bound = bounds[2]
echo "bound2_t = $&bound"
let bound = bounds[3]
echo "bound3_t = $&bound"
let bound = bounds[4]
echo "bound4_t = $&bound"
let bound = bounds[5]
echo "bound5_t = $&bound"
let bracket_ps = vecmax(hi - lo)*1e12
echo "bound_err_t = $&error"
echo "bisect_ps = $&bracket_ps"
echo "s_late_12p5 = $&late"
echo "step_skew_ps = $&skew_ps"
echo "power_mw = $&power_mw"

rusage time
.endc
.end
