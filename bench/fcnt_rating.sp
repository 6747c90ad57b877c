fcnt rating bench
.option klu
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vload vload 0 {vdd}

* prescaler output stage and its loop load, mmd's clock pins
.param fck=2.5e9 tedge={min(20p, 0.15/fck)}
vsk srck 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
Nbp1 bk srck vbuf vbuf pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbn1 bk srck 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nbp2 ck bk vbuf vbuf pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07
Nbn2 ck bk 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nlp1 l1 ck vload vload pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nln1 l1 ck 0 0 nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nlp2 l2 ck vload vload pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nln2 l2 ck 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
cw_bk bk 0 {cwire*wire_scale*cscale}
cw_ck ck 0 {3*cwire*wire_scale*cscale}
cw_l1 l1 0 {cwire*wire_scale*cscale}
cw_l2 l2 0 {cwire*wire_scale*cscale}

* a window of 45 periods (101101), opened and closed three quarters into a source period at every
* frequency, so that the gate edge stays clear of the latch's closing ck edge after the driver's delay
* (a fixed opening time would sweep the edge through the aperture as the search moves)
.param topen={(ceil(1n*fck)+0.75)/fck} tclose={topen+45/fck}
vgate gate 0 pwl(0 0 {topen} 0 {topen+30p} {vdd} {tclose} {vdd} {tclose+30p} 0)
vrst rst 0 pwl(0 {vdd} 0.8n {vdd} 0.83n 0)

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

* the first trial is at 3.75 GHz, 7.5 GHz at the oscillator
* a scan in 30 % steps upward brackets the first miss before bisection to 4 %, because a miss can
* come back to a pass at a higher clock
* a miss at the first trial, the specified minimum, fails the run rather than scanning downward,
* so a figure below the minimum is never printed
* the search state lives in the const plot, because each run's vectors are destroyed after it
setplot const
let low = 0
let high = 0
let passed = 0
let fck = 3.75e9
let trial = 0
while trial lt 20
  if trial gt 0
    if high gt 0
      if high/low lt 1.04
        break
      end
      let fck = sqrt(low*high)
    else
      let fck = 1.3*low
    end
  end
  if fck gt 16e9
    break
  end
  alterparam fck=$&fck
  rusage time
  reset
  let tstop = (ceil(1n*fck) + 0.75 + 45)/fck + 1.2n
  let tmax = 1/(50*fck)
  if tmax gt 4p
    let tmax = 4p
  end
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
    let low = fck
  else
    if trial eq 0
      echo "error: the counter misses at the first trial, $&fck Hz"
      quit 1
    end
    let high = fck
  end
  let trial = trial + 1
end
if high eq 0
  echo "note: the counter still counts at $&low Hz, the last step below 16 GHz"
end

* the figure is the oscillator frequency, twice the counter clock
let fcnt_fmax_ghz = 2*low/1e9
echo "fcnt_fmax_ghz = $&fcnt_fmax_ghz"

rusage time
.endc
.end
