dco band and fine range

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
vprop4 prop4 0 {vdd}

x1 en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ prop0 prop1 prop2 prop3 prop4 ck ckb vdd 0 dco

* prescaler, tap chain and driver inputs on each output (10 fins of gate)
Nlp_ck load_ck ck vdd_load vdd_load pmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07
Nln_ck load_ck ck 0 0 nmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07
Nlp_ckb load_ckb ckb vdd_load vdd_load pmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07
Nln_ckb load_ckb ckb 0 0 nmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07
Cw_ck ck 0 {cwire*cscale}
Cw_ckb ckb 0 {cwire*cscale}
Cw_load_ck load_ck 0 {cwire*cscale}
Cw_load_ckb load_ckb 0 {cwire*cscale}

.control
save v(ck) v(vdd) i(vdd)
op
setplot const
let vh = op1.vdd
let vmid = vh/2
let freq = vector(64)*0
let supply = vector(64)*0

* every setting starts from the disabled ring, so each floating switch node begins at ground
* together with its ring node and needs no settling time
let guess = 1e9
let span = 1
let band = 0
while band < 32
  let side = 0
  while side < 2

    * codes for this setting
    let bit = 0
    while bit < 5
      let level = vh*(floor(band/2^bit) % 2)
      alter vband$&bit dc = $&level
      let bit = bit + 1
    end
    let bit = 0
    while bit < 8
      let level = vh*side
      alter vfine$&bit dc = $&level
      let bit = bit + 1
    end

    * three periods after start-up
    * the stop time assumes the frequency of the last lower end, and a miss is retried with twice the time
    let index = 2*band + side
    let attempt = 0
    while attempt < 2
      let tstop = 60p + 7.5/guess
      let tmax = 1/(100*guess)
      if tmax > 2p
        let tmax = 2p
      end
      if tmax < 1p
        let tmax = 1p
      end
      tran 1p $&tstop 0 $&tmax
      let rise3 = -1
      let rise6 = -1
      meas tran rise3 when v(ck)=$&vmid rise=3 > /dev/null
      meas tran rise6 when v(ck)=$&vmid rise=6 > /dev/null
      if rise3 > 0 and rise6 > rise3
        meas tran current avg i(vdd) from=$&rise3 to=$&rise6 > /dev/null
        let const.freq[index] = 3/(rise6 - rise3)
        let const.supply[index] = -current
        break
      end
      destroy all
      setplot const
      let guess = guess/2
      let attempt = attempt + 1
    end
    destroy all
    setplot const

    * next guess
    if side = 0 and freq[index] > 0
      let guess = freq[index]*span
    end
    if side = 1 and freq[index] > 0
      let span = freq[index]/freq[index - 1]
      let guess = freq[index - 1]
    end
    let side = side + 1
  end
  let band = band + 1
end

* per setting, read by scripts/dco_range.py
let index = 0
while index < 64
  let band = floor(index/2)
  let side = index % 2
  let frequency = const.freq[index]
  let current = const.supply[index]
  echo "setting $&band $&side $&frequency $&current"
  let index = index + 1
end
.endc

.end
