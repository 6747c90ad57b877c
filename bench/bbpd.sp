bbpd bench
vdd vdd 0 {vdd}
vpd vpd 0 {vdd}

.param skew=0 first=0 refperiod=1n
.param tfbc='1.2n+skew'

* sources with 25 ps edges
vref refsrc 0 pulse(0 {vdd} 0.2n 25p 25p 0.475n {refperiod})
vfbc fbcsrc 0 pwl(0 {first*vdd} 0.6n {first*vdd} 0.625n 0 {tfbc-12.5p} 0 {tfbc+12.5p} {vdd} 20n {vdd})

* reference receiver and tap chain drivers
Nr1p ref1 refsrc vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nr1n ref1 refsrc 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nr2p ref ref1 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nr2n ref ref1 0 0 nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nf1p fbc1 fbcsrc vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf1n fbc1 fbcsrc 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf2p fbc fbc1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nf2n fbc fbc1 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

x1 ref fbc bb vpd 0 bbpd

* logic input of the controller
Nlp bbl bb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07
Nln bbl bb 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07

Cw_ref1 ref1 0 {cwire*cscale}
Cw_ref ref 0 {cwire*cscale}
Cw_fbc1 fbc1 0 {cwire*cscale}
Cw_fbc fbc 0 {cwire*cscale}
Cw_bb bb 0 {cwire*cscale}
Cw_bbl bbl 0 {cwire*cscale}

.control
set num_threads=1

* driver skew, so the cases are set at the pins
tran 1p 2.2n
meas tran vd find v(vdd) at=0.1n
let half = vd/2
meas tran tref when v(ref)=half rise=2
meas tran tfbc when v(fbc)=half rise=1
let path = tfbc - tref
set path = "$&path"

* fbc 5 ps ahead of the second ref edge, after a first edge that reads 0
alterparam skew = {-5e-12 - $path}
alterparam first = 0
reset
tran 1p 2.2n
meas tran vd find v(vdd) at=0.1n
let half = vd/2
meas tran bbfirst find v(bb) at=1.1n
meas tran bbsecond find v(bb) at=2.1n
meas tran tref when v(ref)=half rise=2
meas tran tfbc when v(fbc)=half rise=1
let early = (bbsecond gt half)*(bbfirst lt half)
let skew = (tfbc - tref)*1e12
set early = "$&early"
set skewearly = "$&skew"

* fbc 5 ps behind the second ref edge, after a first edge that reads 1
alterparam skew = {5e-12 - $path}
alterparam first = 1
reset
tran 1p 2.2n
meas tran vd find v(vdd) at=0.1n
let half = vd/2
meas tran bbfirst find v(bb) at=1.1n
meas tran bbsecond find v(bb) at=2.1n
meas tran tref when v(ref)=half rise=2
meas tran tfbc when v(fbc)=half rise=1
let late = (bbsecond gt half) + (bbfirst lt half)
let skew = (tfbc - tref)*1e12
set late = "$&late"
set skewlate = "$&skew"

* offset by bisection, positive when fbc may trail ref and still read 1
set lo = -30e-12
set hi = 30e-12
repeat 9
  let mid = ($lo + $hi)/2
  let shift = mid - $path
  set mid = "$&mid"
  alterparam skew = $&shift
  alterparam first = 0
  reset
  tran 1p 2.2n
  meas tran vd find v(vdd) at=0.1n
  meas tran bbsecond find v(bb) at=2.1n
  if bbsecond gt vd/2
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end
let offset = ($lo + $hi)/2*1e12
set offset = "$&offset"

* power at the reference rate
alterparam refperiod = 4n
reset
tran 1p 8.2n
meas tran vd find v(vdd) at=0.1n
meas tran isupply avg i(vpd) from=0.2n to=8.2n
let power = -isupply*vd*1e3
set power = "$&power"

echo "bb_fbc_early = $early"
echo "bb_fbc_late = $late"
echo "skew_early_ps = $skewearly"
echo "skew_late_ps = $skewlate"
echo "offset_ps = $offset"
echo "power_mw = $power"
.endc
.end
