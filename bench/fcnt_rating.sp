fcnt rating bench
.option klu
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}

* prescaler output stage and its loop load, mmd's clock pins
.param fck=2.5e9
vsk srck 0 pulse(0 {vdd} 0 20p 20p {0.5/fck-20p} {1/fck})
Nbp1 bk srck vbuf vbuf pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbn1 bk srck 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbp2 ck bk vbuf vbuf pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Nbn2 ck bk 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nlp1 l1 ck vload vload pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nln1 l1 ck 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nlp2 l2 ck vload vload pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nln2 l2 ck 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
cw_bk bk 0 {cwire*cscale}
cw_ck ck 0 {3*cwire*cscale}
cw_l1 l1 0 {cwire*cscale}
cw_l2 l2 0 {cwire*cscale}

* a window of 45 periods (101101), opened and closed while ck is high
.param topen={1n+0.3/fck} tclose={topen+45/fck} tread={tclose+1n}
vgate gate 0 pwl(0 0 {topen} 0 {topen+30p} {vdd} {tclose} {vdd} {tclose+30p} 0)
vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.83n 0)

x1 ck gate rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd 0 fcnt
cw_c0 c0 0 {cwire*cscale}
cw_c1 c1 0 {cwire*cscale}
cw_c2 c2 0 {cwire*cscale}
cw_c3 c3 0 {cwire*cscale}
cw_c4 c4 0 {cwire*cscale}
cw_c5 c5 0 {cwire*cscale}
cw_c6 c6 0 {cwire*cscale}
cw_c7 c7 0 {cwire*cscale}
cw_c8 c8 0 {cwire*cscale}
cw_c9 c9 0 {cwire*cscale}
cw_c10 c10 0 {cwire*cscale}

.control
save vdd c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10

* bisection on the clock frequency, from a passing 2 GHz and a failing 8 GHz, to 1 %
* the first two trials check both ends, and the search stops after 12 trials whatever the span
* the search state lives in the const plot, because each run's vectors are destroyed after it
setplot const
let low = 2e9
let high = 8e9
let low_passes = 0
let high_fails = 0
let passed = 0
let fck = low
let trial = 0
while trial lt 12
  if trial eq 1
    let fck = high
  end
  if trial gt 1
    let fck = sqrt(low*high)
  end
  if trial lt 2 or high/low gt 1.01
    alterparam fck=$&fck
    reset
    let tstop = 1n + 46.3/fck + 1.2n
    let tmax = 1/(100*fck)
    tran $&tmax $&tstop 0 $&tmax uic
    let stop = time[length(time)-1]
    if stop lt 0.9999*const.tstop
      echo "error: the run at $&fck Hz stopped early"
      quit 1
    end
    let half = v(vdd)[0]/2
    let count = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      let count = count + weight*(v(c$bit)[length(time)-1] gt half)
      let weight = 2*weight
    end
    echo "trial at $&fck Hz counts $&count"
    let const.passed = count eq 45
    destroy all
    setplot const
    if passed
      if trial eq 0
        let low_passes = 1
      else
        let low = fck
      end
    else
      if trial eq 1
        let high_fails = 1
      end
      if trial gt 0
        let high = fck
      end
    end
  end
  let trial = trial + 1
end

if low_passes eq 0
  echo "error: the counter misses at the low end of the search, 2 GHz"
  quit 1
end
if high_fails eq 0
  echo "note: the counter still counts at the top of the search, 8 GHz"
end

* the figure is the oscillator frequency, twice the counter clock
let fcnt_fmax_ghz = 2*low/1e9
echo "fcnt_fmax_ghz = $&fcnt_fmax_ghz"
.endc
.end
