.subckt drv ck ckb out vdd vss

* input inverters
Nn1 xb ck vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps ck load at 2 fins
Np1 xb ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps ck load at 2 fins
Nn2 x ckb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps ckb load at 2 fins
Np2 x ckb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps ckb load at 2 fins

* cross-coupled pair forces x and xb complementary
Nn3 xb x vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as strong as the input inverter
Np3 xb x vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as strong as the input inverter
Nn4 x xb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as strong as the input inverter
Np4 x xb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as strong as the input inverter

* taper from xb, with an equal dummy on x
Nn5 y xb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: fanout 2 from the pair
Np5 y xb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: fanout 2 from the pair
Nn6 dummy x vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: same load on x as on xb
Np6 dummy x vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: same load on x as on xb
Nn7 z y vss vss nmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=5.4e-07 pdej=5.4e-07 $ 5 fins: fanout 2.5
Np7 z y vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: one more than nmos sets the duty near 50 %
Nn8 out z vss vss nmos_rvt l=20n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=2.16e-06 pdej=2.16e-06 $ 20 fins: 16 ps slew into 20 fF at tt
Np8 out z vdd vdd pmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: pmos is about 15 % weaker than nmos

Cw_x x vss {cwire*wire_scale*cscale}
Cw_xb xb vss {cwire*wire_scale*cscale}
Cw_y y vss {cwire*wire_scale*cscale}
Cw_z z vss {cwire*wire_scale*cscale}
Cw_dummy dummy vss {cwire*wire_scale*cscale}
.ends
