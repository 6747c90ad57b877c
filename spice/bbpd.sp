.subckt bbpd ref fbc bb vdd vss

* data path
Nfd1p fbca fbc vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the tap chain
Nfd1n fbca fbc vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the tap chain
Nfd2p fbcs fbca vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: matches the delay of the clock buffer
Nfd2n fbcs fbca vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: matches the delay of the clock buffer
Nfi1p fbcb fbcs vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one input gate and one inverter
Nfi1n fbcb fbcs vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one input gate and one inverter
Nfi2p fbcd fbcb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: input gate of the sense amplifier
Nfi2n fbcd fbcb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: input gate of the sense amplifier

* clock path
Nri1p refb ref vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clock buffer and retiming latch
Nri1n refb ref vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clock buffer and retiming latch
Nri2p clk refb vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: tail and four precharge gates
Nri2n clk refb vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: tail and four precharge gates

* sense amplifier
Ntail tail clk vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: short evaluation
Ninp dp fbcd tail vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: input pair
Ninn dn fbcb tail vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: input pair
Nlnp outp outn dp vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: regeneration
Nlnn outn outp dn vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: regeneration
Nlpp outp outn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: regeneration
Nlpn outn outp vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: regeneration
Nprp outp clk vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: precharge within half a period
Nprn outn clk vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: precharge within half a period
Npdp dp clk vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: precharge within half a period
Npdn dn clk vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: precharge within half a period

* set-reset latch
Nsp1 q outp vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the sense amplifier
Nsp2 q qb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds through precharge
Nsn1 q outp sr_p vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the sense amplifier
Nsn2 sr_p qb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds through precharge
Nrp1 qb outn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the sense amplifier
Nrp2 qb q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds through precharge
Nrn1 qb outn sr_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the sense amplifier
Nrn2 sr_n q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds through precharge

* release at ref fall
Nhpd hold_p q vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one inverter
Nhpc bbn clk hold_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one inverter
Nhnc bbn refb hold_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one inverter
Nhnd hold_n q vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one inverter
Nbp bb bbn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives a logic input
Nbn bb bbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives a logic input

* trim for zero offset at tt, since without it fbc may trail ref by 1.2 ps and still read 1
Ctrim fbcs vss {0.07f*cscale}

Cw_fbca fbca vss {cwire*cscale}
Cw_fbcs fbcs vss {cwire*cscale}
Cw_fbcb fbcb vss {cwire*cscale}
Cw_fbcd fbcd vss {cwire*cscale}
Cw_refb refb vss {cwire*cscale}
Cw_clk clk vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_dp dp vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
Cw_q q vss {cwire*cscale}
Cw_qb qb vss {cwire*cscale}
Cw_sr_p sr_p vss {cwire*cscale}
Cw_sr_n sr_n vss {cwire*cscale}
Cw_hold_p hold_p vss {cwire*cscale}
Cw_hold_n hold_n vss {cwire*cscale}
Cw_bbn bbn vss {cwire*cscale}
.ends
