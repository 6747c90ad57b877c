fcnt bench with the gate closed, for its share of the loop's run time
.option klu
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}

* 2.5 GHz prescaler output, as in the loop at 5.0 GHz
vsk srck 0 pulse(0 {vdd} 0 20p 20p 180p 400p)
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

* gate closed and reset held, as in the loop
vgate gate 0 0
vrst rst 0 {vdd}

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
save vdd vdd#branch
tran 2p 100n 0 2p uic
let stop = time[length(time)-1]
if stop lt 99.99e-9
  echo "error: the run stopped early"
  quit 1
end
let supply = 1
meas tran supply avg i(vdd) from=10n to=100n > /dev/null
if supply gt 0
  echo "error: the supply current could not be measured"
  quit 1
end
let idle_power_uw = -1e6*v(vdd)[0]*supply
echo "idle_power_uw = $&idle_power_uw"
.endc
.end
