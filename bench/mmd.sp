mmd bench
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}

* 5 GHz clock through buffers sized like the oscillator outputs
vsp srcp 0 pulse(0 {vdd} 0 20p 20p 80p 200p)
vsn srcn 0 pulse({vdd} 0 0 20p 20p 80p 200p)
Nbp1 bp srcp vbuf vbuf pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbn1 bp srcp 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbp2 ck bp vbuf vbuf pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nbn2 ck bp 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nbp3 bn srcn vbuf vbuf pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbn3 bn srcn 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbp4 ckb bn vbuf vbuf pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nbn4 ckb bn 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
cw_bp bp 0 {cwire*cscale}
cw_bn bn 0 {cwire*cscale}
cw_ck ck 0 {cwire*cscale}
cw_ckb ckb 0 {cwire*cscale}

* reset released at 2 ns with n = 20, then n = 21 from 15 ns, 15 from 24 ns and 25 from 30.5 ns,
* each change made within a count
* n = 21 again from 43.5 ns and reset held from 44 ns to the end with the clocks running
vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.03n 0 44n 0 44.03n {vdd})
vn0 n0 0 pwl(0 0 15n 0 15.03n {vdd})
vn1 n1 0 pwl(0 0 24n 0 24.03n {vdd} 30.5n {vdd} 30.53n 0)
vn2 n2 0 pwl(0 {vdd} 30.5n {vdd} 30.53n 0 43.5n 0 43.53n {vdd})
vn3 n3 0 pwl(0 0 24n 0 24.03n {vdd} 43.5n {vdd} 43.53n 0)
vn4 n4 0 pwl(0 {vdd} 24n {vdd} 24.03n 0 30.5n 0 30.53n {vdd})

x1 ck ckb mc pin vdd 0 presc23
x2 pin rst n0 n1 n2 n3 n4 mc fb vdd 0 mmd
cw_pin pin 0 {2*cwire*cscale}
cw_mc mc 0 {cwire*cscale}

* pin load: the clock gate of fcnt
Nlqp pinl pin vload vload pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nlqn pinl pin 0 0 nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
cw_pinl pinl 0 {cwire*cscale}

* fb load: the first retiming flop of the window block
Nlp fbl fb vload vload pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Nln fbl fb 0 0 nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
cw_fb fb 0 {cwire*cscale}
cw_fbl fbl 0 {cwire*cscale}

.control
tran 1p 47.5n uic
let half = v(vdd)[0]/2
let stop = time[length(time)-1]
if stop lt 47.49e-9
  echo "error: the run stopped early"
  quit 1
end

* fb edges after the reset release
foreach k 1 2 3 4 5 6 7 8 9 10
  let tr$k = -1
  meas tran tr$k when v(fb)=$&half rise=$k td=2n > /dev/null
end
foreach k 2 5 7 9
  let tf$k = -1
  meas tran tf$k when v(fb)=$&half fall=$k td=2n > /dev/null
end
if tr1 lt 0 or tr2 lt 0 or tr3 lt 0 or tr4 lt 0 or tr5 lt 0 or tr6 lt 0 or tr7 lt 0 or tr8 lt 0 or tr9 lt 0 or tr10 lt 0 or tf2 lt 0 or tf5 lt 0 or tf7 lt 0 or tf9 lt 0
  echo "error: fb stopped toggling"
  quit 1
end
let tpin = -1
let tstart = tr2-300p
meas tran tpin when v(pin)=$&half fall=1 td=$&tstart > /dev/null
let supply = 1
meas tran supply avg i(vdd) from=6n to=14n > /dev/null

* mc and fb held in reset with n odd
* the window opens 0.2 ns after rst rises, because reset arrives in a high half and fb takes about 60 ps to fall
let mc_reset_max_v = -1
let fb_reset_max_v = -1
meas tran mc_reset_max_v max v(mc) from=44.2n to=47.5n > /dev/null
meas tran fb_reset_max_v max v(fb) from=44.2n to=47.5n > /dev/null
if tpin lt 0 or supply gt 0 or mc_reset_max_v lt -0.5 or fb_reset_max_v lt -0.5
  echo "error: a measure failed"
  quit 1
end

* ratios and high times in oscillator cycles of 200 ps
let first_fb_cycles = (tr1-2.015n)*5e9
let ratio_n20 = (tr3-tr2)*5e9
let ratio_change = (tr4-tr3)*5e9
let ratio_n21 = (tr6-tr5)*5e9
let ratio_n15 = (tr8-tr7)*5e9
let ratio_n25 = (tr10-tr9)*5e9
let fb_high_cycles_n20 = (tf2-tr2)*5e9
let fb_high_cycles_n21 = (tf5-tr5)*5e9
let fb_high_cycles_n15 = (tf7-tr7)*5e9
let fb_high_cycles_n25 = (tf9-tr9)*5e9
let pin_fb_delay_ps = 1e12*(tr2-tpin)
let power_uw = -1e6*v(vdd)[0]*supply
echo "first_fb_cycles = $&first_fb_cycles"
echo "ratio_n20 = $&ratio_n20"
echo "ratio_change = $&ratio_change"
echo "ratio_n21 = $&ratio_n21"
echo "ratio_n15 = $&ratio_n15"
echo "ratio_n25 = $&ratio_n25"
echo "fb_high_cycles_n20 = $&fb_high_cycles_n20"
echo "fb_high_cycles_n21 = $&fb_high_cycles_n21"
echo "fb_high_cycles_n15 = $&fb_high_cycles_n15"
echo "fb_high_cycles_n25 = $&fb_high_cycles_n25"
echo "pin_fb_delay_ps = $&pin_fb_delay_ps"
echo "mc_reset_max_v = $&mc_reset_max_v"
echo "fb_reset_max_v = $&fb_reset_max_v"
echo "power_uw = $&power_uw"
.endc
.end
