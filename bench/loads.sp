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

Cw_q q vss {3*cwire*wire_scale*cscale}
Cw_ql1 ql1 vss {cwire*wire_scale*cscale}
Cw_ql2 ql2 vss {cwire*wire_scale*cscale}
Cw_fbc fbc vss {cwire*wire_scale*cscale}
.ends

* reference path
* the window and bbpd benches run ref_load live, and the refrx bench holds it idle

* reference source of the loop, 50 ohm, 0.35 V common mode, 75 mV a side, 30 ps edges
* refp and refn cross upwards at delay
.subckt ref_source refp refn vss params: delay=4n period=4n
vrefp refp_src vss pulse({0.35-0.075} {0.35+0.075} {delay-15p} 30p 30p {period/2-30p} {period})
vrefn refn_src vss pulse({0.35+0.075} {0.35-0.075} {delay-15p} 30p 30p {period/2-30p} {period})
rrefp refp_src refp 50
rrefn refn_src refn 50
.ends

* everything ref drives in the loop, wired as in spice/gista.sp and bench/loop.sp
* the controller's input bridge adds no load
.subckt ref_load ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 bb vwin vpd vss
xwindow ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 vwin vss window
xbbpd ref fbc bb vpd vss bbpd
Cw_ref ref vss {cwire*wire_scale*cscale}
Cw_fbc fbc vss {cwire*wire_scale*cscale}
Cw_bb bb vss {cwire*wire_scale*cscale}
Cw_s0 s0 vss {cwire*wire_scale*cscale}
Cw_s1 s1 vss {cwire*wire_scale*cscale}
Cw_s2 s2 vss {cwire*wire_scale*cscale}
Cw_s3 s3 vss {cwire*wire_scale*cscale}
Cw_s4 s4 vss {cwire*wire_scale*cscale}
Cw_s5 s5 vss {cwire*wire_scale*cscale}
.ends

* the dco's output buffers with the ck and ckb wires of spice/gista.sp
* the ring nodes swing from vss to the ring supply, about 60 mV below vdd, with edges near 25 ps
.subckt ck_source ck ckb vdd vss params: period=200p delay=0
vringb ringb vss pulse({vdd-0.06} 0 {delay} 25p 25p {period/2-25p} {period})
vringa ringa vss pulse(0 {vdd-0.06} {delay} 25p 25p {period/2-25p} {period})
Npck ck ringb vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nnck ck ringb vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Npckb ckb ringa vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07
Nnckb ckb ringa vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Cw_ck ck vss {cwire*wire_scale*cscale}
Cw_ckb ckb vss {cwire*wire_scale*cscale}
.ends

* ck_load without its window, for benches whose window runs live
.subckt ck_load_without_window ck ckb vdd vss
xpresc23 ck ckb vss q vdd vss presc23
xdrv ck ckb out vdd vss drv
Cout out vss {20f*cscale}

Nqp1 ql1 q vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nqn1 ql1 q vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nqp2 ql2 q vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07
Nqn2 ql2 q vss vss nmos_rvt l=20n nfin=7 asej=5.103e-15 adej=5.103e-15 psej=7.56e-07 pdej=7.56e-07

Cw_q q vss {3*cwire*wire_scale*cscale}
Cw_ql1 ql1 vss {cwire*wire_scale*cscale}
Cw_ql2 ql2 vss {cwire*wire_scale*cscale}
.ends

* mmd's output gate, a nor of halfn and mask with mask low, and the fb wire of spice/gista.sp
* fb rises at delay and stays high for width
.subckt fb_source fb vdd vss params: delay=1n width=2n period=4n
vhalfn halfn vss pulse({vdd} 0 {delay-20p} 20p 20p {width-20p} {period})
Nfbn1 fb halfn vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nfbn2 fb vss vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nfbp1 fb halfn fb_p vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Nfbp2 fb_p vss vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07
Cw_fb_p fb_p vss {cwire*wire_scale*cscale}
Cw_fb fb vss {cwire*wire_scale*cscale}
.ends
