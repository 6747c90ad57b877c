fcnt bench
* klu to save CPU time on this long run
.option klu
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* 3.15 GHz clock through a buffer sized like the prescaler output
* the buffer squares up a sine source, which has no corners to cut the step at every edge
.param tck={1/3.15e9}
vsk srck 0 sin({vdd/2} {vdd/2} {1/tck})
Nbp1 bk srck vbuf vbuf pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbn1 bk srck 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbp2 ck bk vbuf vbuf pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Nbn2 ck bk 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
cw_bk bk 0 {cwire*wire_scale*cscale}
cw_ck ck 0 {3*cwire*wire_scale*cscale}

* the rest of the prescaler's loop load, mmd's clock pins
vload vload 0 {vdd}
Nlp1 l1 ck vload vload pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nln1 l1 ck 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nlp2 l2 ck vload vload pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nln2 l2 ck 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
cw_l1 l1 0 {cwire*wire_scale*cscale}
cw_l2 l2 0 {cwire*wire_scale*cscale}

* two gate windows of exactly 80 clock periods, the first opened and closed while ck is high
* and the second while ck is low
.param topen1=2n topen2={40n+0.8*tck} twin={80*tck}

* long window of 1101 periods, past the 10-bit range
* c10 is set 77 periods before the gate closes and must hold that long with c9 low
.param topen3=75n twinlong={1101*tck}
vgate gate 0 pwl(0 0 {topen1} 0 {topen1+30p} {vdd} {topen1+twin} {vdd} {topen1+twin+30p} 0
+ {topen2} 0 {topen2+30p} {vdd} {topen2+twin} {vdd} {topen2+twin+30p} 0
+ {topen3} 0 {topen3+30p} {vdd} {topen3+twinlong} {vdd} {topen3+twinlong+30p} 0)
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 38n 0 38.03n {vdd} 39n {vdd} 39.03n 0
+ 72n 0 72.03n {vdd} 73n {vdd} 73.03n 0)

x1 ck gate rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd 0 fcnt
cw_c0 c0 0 {cwire*wire_scale*cscale}
cw_c1 c1 0 {cwire*wire_scale*cscale}
cw_c2 c2 0 {cwire*wire_scale*cscale}
cw_c3 c3 0 {cwire*wire_scale*cscale}
cw_c4 c4 0 {cwire*wire_scale*cscale}
cw_c5 c5 0 {cwire*wire_scale*cscale}
cw_c6 c6 0 {cwire*wire_scale*cscale}
cw_c7 c7 0 {cwire*wire_scale*cscale}
cw_c8 c8 0 {cwire*wire_scale*cscale}
cw_c9 c9 0 {cwire*wire_scale*cscale}
cw_c10 c10 0 {cwire*wire_scale*cscale}

.control
save vdd vdd#branch c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10
* 10 ps is 32 steps a period, which reads the same counts as 6 ps, and 15 to 20 ps steps stopped runs
* early on a step too small
tran 1p 428n 0 10p uic
let half = v(vdd)[0]/2
let stop = time[length(time)-1]
if stop lt 427.99e-9
  echo "error: the run stopped early"
  quit 1
end
let supply = 1
meas tran supply avg i(vdd) from=3n to=27n > /dev/null

* the first count is read 10 ns after its gate closes, to show that it holds
* the long count is read 2.5 ns after its gate closes
let count = 0
let count_shift = 0
let count_long = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let va = -1
  let vb = -1
  let vc = -1
  meas tran va find v(c$bit) at=37.5n > /dev/null
  meas tran vb find v(c$bit) at=70.5n > /dev/null
  meas tran vc find v(c$bit) at=427n > /dev/null
  if va lt -0.5 or vb lt -0.5 or vc lt -0.5
    echo "error: a count bit could not be read"
    quit 1
  end
  let count = count + weight*(va gt half)
  let count_shift = count_shift + weight*(vb gt half)
  let count_long = count_long + weight*(vc gt half)
  let weight = 2*weight
end
let count_expected = 80
let count_long_expected = 1101

* largest miss over every count
let count_error = abs(count - count_expected)
if abs(count_shift - count_expected) gt count_error
  let count_error = abs(count_shift - count_expected)
end
if abs(count_long - count_long_expected) gt count_error
  let count_error = abs(count_long - count_long_expected)
end

let power_uw = -1e6*v(vdd)[0]*supply
echo "count = $&count"
echo "count_shift = $&count_shift"
echo "count_expected = $&count_expected"
echo "count_long = $&count_long"
echo "count_long_expected = $&count_long_expected"
echo "count_error = $&count_error"
echo "power_uw = $&power_uw"

rusage time
.endc
.end
