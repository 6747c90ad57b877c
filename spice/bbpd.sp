.subckt bbpd ref fbc bb vdd vss

* data path
* the four stages carry fbc as long as the clock buffer and the sampler's aperture take, and fbcd's size
* is the trim, because a load of gates tracks the clock path over corners where a capacitor does not
* fbca and fbcs carry mostly wire load, so the offset follows cscale (about 1.6 ps from 1.15 to 0.85 at
* ss and 110 C) and the trim centres that spread rather than the typical corner
Nfd1p fbca fbc vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the fbc buffer
Nfd1n fbca fbc vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the fbc buffer
Nfd2p fbcs fbca vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: part of the delay that matches the clock path
Nfd2n fbcs fbca vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: part of the delay that matches the clock path
Nfi1p fbcb fbcs vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: one input gate and the fbcd inverter
Nfi1n fbcb fbcs vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: one input gate and the fbcd inverter
Nfi2p fbcd fbcb vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: the trim, centred between ss at 0 C and ss with capacitors 15 % low
Nfi2n fbcd fbcb vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: the trim, centred between ss at 0 C and ss with capacitors 15 % low

* clock path
Nri1p refb ref vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: drives the clock buffer and the release gate
Nri1n refb ref vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: drives the clock buffer and the release gate
Nri2p clk refb vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: sharp edge on the tail and four precharge gates
Nri2n clk refb vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: sharp edge on the tail and four precharge gates

* sense amplifier
* a strong tail and pair keep the aperture short, so that it changes little with temperature
Ntail tail clk vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: short aperture
Ninp dp fbcd tail vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: input pair
Ninn dn fbcb tail vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: input pair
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

Cw_fbca fbca vss {cwire*wire_scale*cscale}
Cw_fbcs fbcs vss {cwire*wire_scale*cscale}
Cw_fbcb fbcb vss {cwire*wire_scale*cscale}
Cw_fbcd fbcd vss {cwire*wire_scale*cscale}
Cw_refb refb vss {cwire*wire_scale*cscale}
Cw_clk clk vss {cwire*wire_scale*cscale}
Cw_tail tail vss {cwire*wire_scale*cscale}
Cw_dp dp vss {cwire*wire_scale*cscale}
Cw_dn dn vss {cwire*wire_scale*cscale}
Cw_outp outp vss {cwire*wire_scale*cscale}
Cw_outn outn vss {cwire*wire_scale*cscale}
Cw_q q vss {cwire*wire_scale*cscale}
Cw_qb qb vss {cwire*wire_scale*cscale}
Cw_sr_p sr_p vss {cwire*wire_scale*cscale}
Cw_sr_n sr_n vss {cwire*wire_scale*cscale}
Cw_hold_p hold_p vss {cwire*wire_scale*cscale}
Cw_hold_n hold_n vss {cwire*wire_scale*cscale}
Cw_bbn bbn vss {cwire*wire_scale*cscale}
.ends
