.subckt presc23 ck ckb mc q vdd vss
* first flop, a = not(a or (mc and c))
Npa1 pa1 a vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: three-high stack
Npa2 pa2 mc pa1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: three-high stack
Npa3 pa2 c pa1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: three-high stack
Npa4 xa ck pa2 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: three-high stack
Nna1 xa a vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Nna2 xa mc na1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Nna3 na1 c vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Npa5 ya ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Nna4 ya xa na2 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: two-high stack discharges ya within half a 7.5 GHz cycle
Nna5 na2 ck vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: two-high stack discharges ya within half a 7.5 GHz cycle
Npa6 a ya vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the output inverter and two gates
Nna6 a ck na3 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the output inverter and two gates
Nna7 na3 ya vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the output inverter and two gates

* second flop, c = a delayed by one cycle
Npc1 pc1 q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Npc2 xc ck pc1 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Nnc1 xc q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Npc3 yc ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Nnc2 yc xc nc1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Nnc3 nc1 ck vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Npc4 c yc vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Nnc4 c ck nc2 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss
Nnc5 nc2 yc vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: minimum, divides at 7.5 GHz at ss

* output
Npq q a vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: clocks the counters downstream
Nnq q a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clocks the counters downstream

* ckb balance
Npb ckd ckb vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: matches the gate load on ck
Nnb ckd ckb vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: matches the gate load on ck

Cw_pa1 pa1 vss {cwire*wire_scale*cscale}
Cw_pa2 pa2 vss {cwire*wire_scale*cscale}
Cw_xa xa vss {cwire*wire_scale*cscale}
Cw_na1 na1 vss {cwire*wire_scale*cscale}
Cw_ya ya vss {cwire*wire_scale*cscale}
Cw_na2 na2 vss {cwire*wire_scale*cscale}
Cw_a a vss {cwire*wire_scale*cscale}
Cw_na3 na3 vss {cwire*wire_scale*cscale}
Cw_pc1 pc1 vss {cwire*wire_scale*cscale}
Cw_xc xc vss {cwire*wire_scale*cscale}
Cw_yc yc vss {cwire*wire_scale*cscale}
Cw_nc1 nc1 vss {cwire*wire_scale*cscale}
Cw_c c vss {cwire*wire_scale*cscale}
Cw_nc2 nc2 vss {cwire*wire_scale*cscale}
Cw_ckd ckd vss {cwire*wire_scale*cscale}
.ends
