* loads and sources of the closed loop, shared by the block benches
* a bench includes this file as $ROOT/bench/loads.sp and lists every cell instanced here

* ck and ckb fanout of the loop
* the next stages are instanced as they are wired in spice/gista.sp, with the window held in reset
* and the prescaler's output loaded like the clock inputs of mmd and fcnt (about 25 fins)
.subckt ck_load ck ckb vdd vss
xpresc23 ck ckb vss q vdd vss presc23
xwindow ck ckb vss vss vdd fbc s0 s1 s2 s3 s4 s5 vdd vss window
xdrv ck ckb out vdd vss drv
Cout out vss {20f*cscale}

Nqp1 ql1 q vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nqn1 ql1 q vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nqp2 ql2 q vdd vdd pmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=7.56e-07 pdej=7.56e-07
Nqn2 ql2 q vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07

Cw_q q vss {3*cwire*cscale}
Cw_ql1 ql1 vss {cwire*cscale}
Cw_ql2 ql2 vss {cwire*cscale}
Cw_fbc fbc vss {cwire*cscale}
.ends
