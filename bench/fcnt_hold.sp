fcnt bench holding a count with the prescaler still running
.option klu
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}

* 2.5 GHz prescaler output, as in the loop at 5.0 GHz
* a sine into the buffer gives about the same edges at ck (22 ps against 21 ps falls at ss), and
* no source corners to cut the step at every edge
vsk srck 0 sin({vdd/2} {vdd/2} 2.5e9)
Nbp1 bk srck vbuf vbuf pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbn1 bk srck 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbp2 ck bk vbuf vbuf pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Nbn2 ck bk 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
cw_bk bk 0 {cwire*wire_scale*cscale}
cw_ck ck 0 {3*cwire*wire_scale*cscale}

* mmd's clock pins
Nlp1 l1 ck vload vload pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nln1 l1 ck 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nlp2 l2 ck vload vload pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nln2 l2 ck 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
cw_l1 l1 0 {cwire*wire_scale*cscale}
cw_l2 l2 0 {cwire*wire_scale*cscale}

* count 45 (101101), which leaves bits at rest in all four pairings of own and clock level
.param topen=2.1n tclose={topen+45*400p}
vgate gate 0 pwl(0 0 {topen} 0 {topen+30p} {vdd} {tclose} {vdd} {tclose+30p} 0)
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.03n 0)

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
save vdd c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10

* a 10 ps step is enough here, because nothing but the clock moves after the gate closes
tran 10p 1025n 0 10p uic
let half = v(vdd)[0]/2
let stop = time[length(time)-1]
if stop lt 1024.99e-9
  echo "error: the run stopped early"
  quit 1
end

let count_closed = 0
let count_held = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let va = -1
  let vb = -1
  meas tran va find v(c$bit) at=23n > /dev/null
  meas tran vb find v(c$bit) at=1024n > /dev/null
  if va lt -0.5 or vb lt -0.5
    echo "error: a count bit could not be read"
    quit 1
  end
  let count_closed = count_closed + weight*(va gt half)
  let count_held = count_held + weight*(vb gt half)
  let weight = 2*weight
end
let count_expected = 45
let hold_error = abs(count_held - count_expected)
if abs(count_closed - count_expected) gt hold_error
  let hold_error = abs(count_closed - count_expected)
end
echo "count_closed = $&count_closed"
echo "count_held = $&count_held"
echo "hold_error = $&hold_error"

rusage time
.endc
.end
