refrx bench
vdd vdd 0 {vdd}
vp refp 0 pulse(0 {vdd} 0.1n 30p 30p 1.97n 4n)
vn refn 0 0.35
x1 refp refn ref vdd 0 refrx
c1 ref 0 {1f*cscale}
.tran 1p 10n
.meas tran tr when v(ref)='vdd/2' fall=1
.end
