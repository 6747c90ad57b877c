dco band and fine range
.include $ROOT/bench/loads.sp

vdd vdd 0 {vdd}
* the loads have their own supply, so i(vdd) is the dco alone
vload vdd_load 0 {vdd}
ven en 0 pwl(0 0 20p 0 40p {vdd})

* codes
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
vband4 band4 0 0
vfine0 fine0 0 0
vfine1 fine1 0 0
vfine2 fine2 0 0
vfine3 fine3 0 0
vfine4 fine4 0 0
vfine5 fine5 0 0
vfine6 fine6 0 0
vfine7 fine7 0 0
vprop0 prop0 0 0
vprop1 prop1 0 0
vprop2 prop2 0 0
vprop3 prop3 0 0
vprop4 prop4 0 0
vprop5 prop5 0 {vdd}

x1 en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 prop5 ck ckb vdd 0 dco
xload ck ckb vdd_load 0 ck_load
Cw_ck ck 0 {cwire*wire_scale*cscale}
Cw_ckb ckb 0 {cwire*wire_scale*cscale}

.control
save v(ck) i(vdd)
let vh = @vdd[dc]
let vmid = vh/2
setplot const
let freq = vector(64)*0
let supply = vector(64)*0

* each band starts from rest, because a band switch that opens while the ring runs leaves its
* node off balance for several nanoseconds, and the start puts every open node at ground with its
* ring node
* fine 0 is timed from the fourth to the sixth rise, then the fine code goes to 255 in the same run
* and is timed from the second to the fourth rise after it
* units opened while the ring runs read slightly slow, as they do in the loop, so the top and the
* overlap err low
* periods are timed in pairs, because the prescaler in the load makes alternate periods differ by
* about 0.1 %
* the step is 1/52.25 of the period at the band's top, extrapolated from the two bands below,
* because trap reads a ring slow by about (2 pi/points)^2/12 and exactly 50 steps a period can pull
* the ring onto the time grid
let guess = 1.2e9
let band = 0
while band < 32
  let bit = 0
  while bit < 5
    let level = vh*(floor(band/2^bit) % 2)
    alter vband$&bit dc = $&level
    let bit = bit + 1
  end

  let side = 0
  while side < 2
    let index = 2*band + side
    let level = vh*side
    let bit = 0
    while bit < 8
      alter vfine$&bit dc = $&level
      let bit = bit + 1
    end

    * a stop before the last edge is extended by two periods, up to three times
    if side = 0
      let start = 40p
      let first = 4
      let until = start + (first + 2.5)/(0.9*guess)
      let top = guess
      if band > 1
        let top = guess*guess/freq[2*band - 3]
      end
      let tmax = 1/(52.25*top)
      if tmax > 5p
        let tmax = 5p
      end
      if tmax < 1p
        let tmax = 1p
      end
    else
      let start = time[length(time) - 1]
      let first = 2
      let until = start + (first + 2.5)/guess
    end
    let last = first + 2
    let attempt = 0
    let edge_last = -1
    while attempt < 4
      delete all
      stop when time > $&until
      if side = 0 and attempt = 0
        tran $&tmax 100n 0 $&tmax uic
      else
        resume
      end
      let edge_last = -1
      meas tran edge_last when v(ck)=$&vmid rise=$&last td=$&start > /dev/null
      if edge_last > start
        break
      end
      let until = until + 2/guess
      let attempt = attempt + 1
    end
    if edge_last < start
      echo "error: setting $&index has no rise $&last after $&start s"
      quit 1
    end
    let edge_first = -1
    meas tran edge_first when v(ck)=$&vmid rise=$&first td=$&start > /dev/null
    meas tran current avg i(vdd) from=$&edge_first to=$&edge_last > /dev/null
    let frequency = 2/(edge_last - edge_first)
    let const.freq[index] = frequency
    let const.supply[index] = -current
    let const.guess = frequency
    let side = side + 1
  end
  destroy all
  setplot const
  let band = band + 1
end

* per setting, read by scripts/dco_range.py
let index = 0
while index < 64
  let band = floor(index/2)
  let side = index % 2
  let frequency = freq[index]
  let current = supply[index]
  echo "setting $&band $&side $&frequency $&current"
  let index = index + 1
end

rusage time
.endc

.end
