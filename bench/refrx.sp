refrx testbench
.include $ROOT/bench/loads.sp

* the load has its own supply, so i(vdd) is the receiver alone
vdd vdd 0 {vdd}
vload vload 0 {vdd}

xsource refp refn 0 ref_source delay=1n
x1 refp refn ref vdd 0 refrx

* window held in reset with its clock stopped, detector idle
xload 0 vload 0 ref vload fbc s0 s1 s2 s3 s4 s5 bb vload vload 0 ref_load

.control
* the run starts from zero, because the idle window's latches leave the operating point without a unique solution
tran 1p 10n 0 1p uic
let stop = time[length(time)-1]
let half = v(vdd)[0]/2

* a failed measure keeps its old value, so each is preset to a negative one
let tin_rise = -1
let tin_fall = -1
let tout_rise = -1
let tout_fall = -1
let tout_next = -1
let supply = 1
meas tran tin_rise when v(refp)=v(refn) rise=2 > /dev/null
meas tran tin_fall when v(refp)=v(refn) fall=2 > /dev/null
meas tran tout_rise when v(ref)=$&half rise=1 td=4.9n > /dev/null
meas tran tout_fall when v(ref)=$&half fall=1 td=6.9n > /dev/null
meas tran tout_next when v(ref)=$&half rise=1 td=8.9n > /dev/null
meas tran supply avg i(vdd) from=5n to=9n > /dev/null
if stop lt 9.99e-9 or tin_rise lt 0 or tin_fall lt 0 or tout_rise lt 0 or tout_fall lt 0 or tout_next lt 0 or supply gt 0
  echo "error: the run stopped early or a measure failed"
  quit 1
end

let delay_ps = 0.5e12*(tout_rise-tin_rise+tout_fall-tin_fall)
let duty_pct = 100*(tout_fall-tout_rise)/(tout_next-tout_rise)
let power_uw = -1e6*v(vdd)[0]*supply
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "power_uw = $&power_uw"

rusage time
.endc
.end
