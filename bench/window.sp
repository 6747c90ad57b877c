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
save v(vdd) v(fb) v(ref) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(bb) i(vwin)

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
destroy all
setplot const
let bit = 0
while bit lt 7
  if first[bit] lt 1
    echo "error: bit $&bit has no low-to-high step in the rising part of the sweep"
    quit 1
  end
  let bit = bit + 1
end

* bisection
* offsets are ref source delays from the fb source delay, and each run holds ref high for 2 ns as the
* loop does and reads the bits 0.2 ns after the ref fall
* s0 starts from its sweep bracket widened by 0.6 ps, and each later tap from 6.4 ps around the
* boundary before it moved by a cycle, because every tap repeats the one before it a cycle later
* s5 gets 12.8 ps, because the last tap drives no next stage and runs 2 to 3 ps early
* bb starts from 12.8 ps around the midpoint of the s2 and s3 boundaries
* the taps are bisected one after another, because at ss and 0 C tap 4 trails tap 0 by 5.6 ps more
* than four cycles
* a bit that reads the same in every run of a bracket gets the next wider one: its sweep bracket, then
* that bracket moved by one sweep step, because a capture at a sweep step can fall on the wrong side
let sweep_lo = (first - 1)*200p - 152p - 0.6p
let sweep_hi = first*200p - 152p + 0.6p
let lo = sweep_lo
let hi = sweep_hi
let left = vector(7)*0
let left[0] = 11
let stage = vector(7)*0 + 1
let ups = vector(7)*0
let downs = vector(7)*0
alterparam tfb = 0.265n
alterparam refperiod = 4n
let busy = 2
while busy gt 0.5
  let bit = 0
  while bit lt 7
    if left[bit] gt 0.5
      let mid = (lo[bit] + hi[bit])/2
      let edge = 0.265n + mid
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
      meas tran level find v($probe) at=$&tread > /dev/null
      let const.high = level gt half
      destroy all
      setplot const
      if high
        let hi[bit] = mid
        let ups[bit] = ups[bit] + 1
      else
        let lo[bit] = mid
        let downs[bit] = downs[bit] + 1
      end
      let left[bit] = left[bit] - 1

      * a finished bracket is checked, and a finished tap starts the next
      if left[bit] lt 0.5
        if ups[bit] gt 0.5 and downs[bit] gt 0.5
          if bit lt 4
            let next = bit + 1
            let lo[next] = (lo[bit] + hi[bit])/2 + 200p - 3.2p
            let hi[next] = lo[next] + 6.4p
            let left[next] = 6
            let stage[next] = 0
          end
          if bit eq 4
            let lo[5] = (lo[4] + hi[4])/2 + 200p - 6.4p
            let hi[5] = lo[5] + 12.8p
            let left[5] = 7
            let stage[5] = 0
          end
          if bit eq 3
            let lo[6] = (lo[2] + hi[2] + lo[3] + hi[3])/4 - 6.4p
            let hi[6] = lo[6] + 12.8p
            let left[6] = 7
            let stage[6] = 0
          end
        else
          if stage[bit] gt 1.5
            echo "error: bit $&bit has no boundary in its brackets"
            quit 1
          end
          if stage[bit] lt 0.5
            let lo[bit] = sweep_lo[bit]
            let hi[bit] = sweep_hi[bit]
          else
            if ups[bit] lt 0.5
              let lo[bit] = sweep_hi[bit] - 1.2p
              let hi[bit] = lo[bit] + 201.2p
            else
              let hi[bit] = sweep_lo[bit] + 1.2p
              let lo[bit] = hi[bit] - 201.2p
            end
          end
          let stage[bit] = stage[bit] + 1
          let left[bit] = 11
          let ups[bit] = 0
          let downs[bit] = 0
        end
      end
    end
    let bit = bit + 1
  end
  let busy = mean(left)*7
end

* offsets from the detector's decision point in dco cycles
let decision = (lo[6] + hi[6])/2
let bounds = ((lo + hi)/2 - decision)/200p
let error = 0
let bit = 0
while bit lt 6
  let miss = abs(bounds[bit] - bit + 2.5)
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
let bracket_ps = (hi[6] - lo[6])*1e12
echo "bound_err_t = $&error"
echo "bisect_ps = $&bracket_ps"
echo "s_late_12p5 = $&late"
echo "step_skew_ps = $&skew_ps"
echo "power_mw = $&power_mw"

rusage time
.endc
.end
