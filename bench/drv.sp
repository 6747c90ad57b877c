drv testbench
vdd vdd 0 {vdd}
vring vring 0 {vdd}

* 5 GHz complementary clocks, through buffers sized like the dco's clock buffers
vsp srcp 0 pulse(0 {vdd} 50p 20p 20p 80p 200p)
vsn srcn 0 pulse({vdd} 0 50p 20p 20p 80p 200p)
Nnpa bufp srcp 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nppa bufp srcp vring vring pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nnpb ck bufp 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nppb ck bufp vring vring pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nnna bufn srcn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Npna bufn srcn vring vring pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nnnb ckb bufn 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Npnb ckb bufn vring vring pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07

* gates of the prescaler and the tap chain, the rest of the loop's fanout (about 23 and 18 fins)
Nlp_ck load_ck ck vring vring pmos_rvt l=20n nfin=11 asej=8.019e-15 adej=8.019e-15 psej=1.188e-06 pdej=1.188e-06
Nln_ck load_ck ck 0 0 nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06
Nlp_ckb load_ckb ckb vring vring pmos_rvt l=20n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=9.72e-07 pdej=9.72e-07
Nln_ckb load_ckb ckb 0 0 nmos_rvt l=20n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=9.72e-07 pdej=9.72e-07
cw_load_ck load_ck 0 {cwire*wire_scale*cscale}
cw_load_ckb load_ckb 0 {cwire*wire_scale*cscale}
cw_bufp bufp 0 {cwire*wire_scale*cscale}
cw_bufn bufn 0 {cwire*wire_scale*cscale}
cw_ck ck 0 {cwire*wire_scale*cscale}
cw_ckb ckb 0 {cwire*wire_scale*cscale}

x1 ck ckb out vdd 0 drv
cl out 0 {20f*cscale}

.control
tran 1p 2.2n
let stop = time[length(time)-1]
let low = 0.2*v(vdd)[0]
let half = 0.5*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* a failed measure keeps its old value, so each is preset to a negative one
let first = -1
let middle = -1
let last = -1
let rise_time = -1
let fall_time = -1
let supply = 1
meas tran first when v(out)=$&half rise=1 td=1.0n > /dev/null
meas tran middle when v(out)=$&half fall=1 td=$&first > /dev/null
meas tran last when v(out)=$&half rise=6 td=1.0n > /dev/null
meas tran fall_time trig v(out) val=$&high fall=1 td=$&first targ v(out) val=$&low fall=1 td=$&first > /dev/null
meas tran rise_time trig v(out) val=$&low rise=1 td=$&middle targ v(out) val=$&high rise=1 td=$&middle > /dev/null
meas tran supply avg i(vdd) from=$&first to=$&last > /dev/null
let failed = stop lt 2.19e-9 or first lt 0 or middle lt 0 or last lt 0 or rise_time lt 0 or fall_time lt 0 or supply gt 0

* high time summed over five cycles
let high_sum = 0
let k = 1
while k lt 6
  let up = -1
  let down = -1
  meas tran up when v(out)=$&half rise=$&k td=1.0n > /dev/null
  meas tran down when v(out)=$&half fall=1 td=$&up > /dev/null
  let failed = failed or up lt 0 or down lt 0
  let high_sum = high_sum + down - up
  let k = k + 1
end
if failed
  echo "error: the run stopped early or a measure failed"
  quit 1
end

let duty_pct = 100*high_sum/(last-first)
let slew_ps = 0.5e12*(rise_time+fall_time)
let power_uw = -1e6*v(vdd)[0]*supply
echo "duty_pct = $&duty_pct"
echo "slew_ps = $&slew_ps"
echo "power_uw = $&power_uw"

rusage time
.endc
.end
