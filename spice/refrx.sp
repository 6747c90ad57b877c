.subckt refrx refp refn ref vdd vss

* self-biased complementary pair, both tails take their gate from the bias side
Nn1 bias refn tailn vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: the pair runs near threshold, so its speed comes from width
Nn2 amp refp tailn vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: the pair runs near threshold, so its speed comes from width
Nn3 tailn bias vss vss nmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: a tail in triode costs little headroom
Np1 bias refn tailp vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: matches the nmos pair
Np2 amp refp tailp vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: matches the nmos pair
Np3 tailp bias vdd vdd pmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: a tail in triode costs little headroom

* output taper
Nn4 ampb amp vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: light load on the pair
Np4 ampb amp vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: light load on the pair
Nn5 refb ampb vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: fanout 2
Np5 refb ampb vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: fanout 2
Nn6 ref refb vss vss nmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=1.08e-06 pdej=1.08e-06 $ 10 fins: drives about 30 fins of window and detector clock inputs
Np6 ref refb vdd vdd pmos_rvt l=20n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=1.08e-06 pdej=1.08e-06 $ 10 fins: drives about 30 fins of window and detector clock inputs

Cw_bias bias vss {cwire*wire_scale*cscale}
Cw_amp amp vss {cwire*wire_scale*cscale}
Cw_tailn tailn vss {cwire*wire_scale*cscale}
Cw_tailp tailp vss {cwire*wire_scale*cscale}
Cw_ampb ampb vss {cwire*wire_scale*cscale}
Cw_refb refb vss {cwire*wire_scale*cscale}
.ends
