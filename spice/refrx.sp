.subckt refrx refp refn ref vdd vss

* self-biased complementary pair, both tails take their gate from the bias side
Nn1 bias refn tailn vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: keeps ss at 0 C near 60 ps, where the pair is slowest
Nn2 amp refp tailn vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: keeps ss at 0 C near 60 ps, where the pair is slowest
Nn3 tailn bias vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: a tail in triode costs little headroom
Np1 bias refn tailp vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: matches the nmos pair
Np2 amp refp tailp vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: matches the nmos pair
Np3 tailp bias vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: a tail in triode costs little headroom

* output taper
Nn4 ampb amp vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the pair
Np4 ampb amp vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the pair
Nn5 refb ampb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: fanout 2
Np5 refb ampb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: fanout 2
Nn6 ref refb vss vss nmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07 $ 5 fins: drives about 14 fins of clock load
Np6 ref refb vdd vdd pmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07 $ 5 fins: drives about 14 fins of clock load

Cw_bias bias vss {cwire*cscale}
Cw_amp amp vss {cwire*cscale}
Cw_tailn tailn vss {cwire*cscale}
Cw_tailp tailp vss {cwire*cscale}
Cw_ampb ampb vss {cwire*cscale}
Cw_refb refb vss {cwire*cscale}
.ends
