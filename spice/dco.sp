.subckt dco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop0 prop1 prop2 prop3 prop4 prop5 ck ckb vdd vss

* enable and header
* the header gate is enb, which sits at vss while enabled, so a low en also removes the ring supply
Nenp enb en vdd vdd pmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: lifts the 512-fin header gate quickly when en falls
Nenn enb en vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: turns the header on within about 100 ps
Nhead vring enb vdd vdd pmos_rvt l=40n nfin=512 asej=3.73248e-13 adej=3.73248e-13 psej=5.5296e-05 pdej=5.5296e-05 $ 512 fins: about 80 mV drop at 5 GHz, light starving
Nstop a1 enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds a1 low while off so the ring restarts in antiphase

* ring
* minimum length in the inverters, because at 40 nm the junctions of the banks kept the ring under 6.3 GHz at ss
Npa1 a2 a1 vring vdd pmos_rvt l=20n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: rises about as fast as the nmos falls
Nna1 a2 a1 vss vss nmos_rvt l=20n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: sets the ring current, about 2.5 mW at 5 GHz
Npa2 a3 a2 vring vdd pmos_rvt l=20n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: equal to stage 1 so the three delays match
Nna2 a3 a2 vss vss nmos_rvt l=20n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: equal to stage 1
Npa3 a1 a3 vring vdd pmos_rvt l=20n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: equal to stage 1, also drives the clock buffer
Nna3 a1 a3 vss vss nmos_rvt l=20n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: equal to stage 1, also drives the clock buffer
Npb1 b2 b1 vring vdd pmos_rvt l=20n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: mirrors Npa1
Nnb1 b2 b1 vss vss nmos_rvt l=20n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: mirrors Nna1
Npb2 b3 b2 vring vdd pmos_rvt l=20n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: mirrors Npa2
Nnb2 b3 b2 vss vss nmos_rvt l=20n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: mirrors Nna2
Npb3 b1 b3 vring vdd pmos_rvt l=20n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: mirrors Npa3
Nnb3 b1 b3 vss vss nmos_rvt l=20n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: mirrors Nna3

* cross coupling
Npxa1 b1 a1 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: about 0.4 of the stage, long channel for flicker noise
Nnxa1 b1 a1 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: about 0.4 of the stage, long channel for flicker noise
Npxb1 a1 b1 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: as Npxa1
Nnxb1 a1 b1 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: as Nnxa1
Npxa2 b2 a2 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: as Npxa1
Nnxa2 b2 a2 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: as Nnxa1
Npxb2 a2 b2 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: as Npxa1
Nnxb2 a2 b2 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: as Nnxa1
Npxa3 b3 a3 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: as Npxa1
Nnxa3 b3 a3 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: as Nnxa1
Npxb3 a3 b3 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: as Npxa1
Nnxb3 a3 b3 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: as Nnxa1

* output buffers
Npck ck b3 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: trip point near the middle of the ring swing
Nnck ck b3 vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: drives the 25 fins of the loop fanout with sharp edges
Npckb ckb a3 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: same buffer as ck
Nnckb ckb a3 vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: same buffer as ck

* band bank
* a code bit high opens its switches and removes their capacitors
* bit k repeats the unit 2^k times in its switch fins, capacitor, wire load and junctions, so the weights stay binary
Npbandg0 band_gate0 band0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter, grows with its switch gates
Nnbandg0 band_gate0 band0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Npbandg0
Nsband0a1 band0_a1 band_gate0 vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: rc near 10 ps, off state about 1/20 of on
Cband0a1 a1 band0_a1 {20f*cscale}
Cw_band0_a1 band0_a1 vss {cwire*wire_scale*cscale}
Nsband0b1 band0_b1 band_gate0 vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: matches a1
Cband0b1 b1 band0_b1 {20f*cscale}
Cw_band0_b1 band0_b1 vss {cwire*wire_scale*cscale}
Nsband0a2 band0_a2 band_gate0 vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: same bit on stage 2
Cband0a2 a2 band0_a2 {20f*cscale}
Cw_band0_a2 band0_a2 vss {cwire*wire_scale*cscale}
Nsband0b2 band0_b2 band_gate0 vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: matches a2
Cband0b2 b2 band0_b2 {20f*cscale}
Cw_band0_b2 band0_b2 vss {cwire*wire_scale*cscale}

Npbandg1 band_gate1 band1 vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: bit 1 gates settle within 100 ps
Nnbandg1 band_gate1 band1 vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: as Npbandg1
Nsband1a1 band1_a1 band_gate1 vss vss nmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: two units
Cband1a1 a1 band1_a1 {40f*cscale}
Cw_band1_a1 band1_a1 vss {2*cwire*wire_scale*cscale}
Nsband1b1 band1_b1 band_gate1 vss vss nmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: matches a1
Cband1b1 b1 band1_b1 {40f*cscale}
Cw_band1_b1 band1_b1 vss {2*cwire*wire_scale*cscale}
Nsband1a2 band1_a2 band_gate1 vss vss nmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: same bit on stage 2
Cband1a2 a2 band1_a2 {40f*cscale}
Cw_band1_a2 band1_a2 vss {2*cwire*wire_scale*cscale}
Nsband1b2 band1_b2 band_gate1 vss vss nmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: matches a2
Cband1b2 b2 band1_b2 {40f*cscale}
Cw_band1_b2 band1_b2 vss {2*cwire*wire_scale*cscale}

Npbandg2 band_gate2 band2 vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: bit 2 gates settle within 100 ps
Nnbandg2 band_gate2 band2 vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: as Npbandg2
Nsband2a1 band2_a1 band_gate2 vss vss nmos_rvt l=20n nfin=48 asej=3.4992e-14 adej=3.4992e-14 psej=5.184e-06 pdej=5.184e-06 $ 48 fins: four units
Cband2a1 a1 band2_a1 {80f*cscale}
Cw_band2_a1 band2_a1 vss {4*cwire*wire_scale*cscale}
Nsband2b1 band2_b1 band_gate2 vss vss nmos_rvt l=20n nfin=48 asej=3.4992e-14 adej=3.4992e-14 psej=5.184e-06 pdej=5.184e-06 $ 48 fins: matches a1
Cband2b1 b1 band2_b1 {80f*cscale}
Cw_band2_b1 band2_b1 vss {4*cwire*wire_scale*cscale}
Nsband2a2 band2_a2 band_gate2 vss vss nmos_rvt l=20n nfin=48 asej=3.4992e-14 adej=3.4992e-14 psej=5.184e-06 pdej=5.184e-06 $ 48 fins: same bit on stage 2
Cband2a2 a2 band2_a2 {80f*cscale}
Cw_band2_a2 band2_a2 vss {4*cwire*wire_scale*cscale}
Nsband2b2 band2_b2 band_gate2 vss vss nmos_rvt l=20n nfin=48 asej=3.4992e-14 adej=3.4992e-14 psej=5.184e-06 pdej=5.184e-06 $ 48 fins: matches a2
Cband2b2 b2 band2_b2 {80f*cscale}
Cw_band2_b2 band2_b2 vss {4*cwire*wire_scale*cscale}

Npbandg3 band_gate3 band3 vdd vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: bit 3 gates settle within 100 ps
Nnbandg3 band_gate3 band3 vss vss nmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=1.296e-06 pdej=1.296e-06 $ 12 fins: as Npbandg3
Nsband3a1 band3_a1 band_gate3 vss vss nmos_rvt l=20n nfin=96 asej=6.9984e-14 adej=6.9984e-14 psej=1.0368e-05 pdej=1.0368e-05 $ 96 fins: eight units
Cband3a1 a1 band3_a1 {160f*cscale}
Cw_band3_a1 band3_a1 vss {8*cwire*wire_scale*cscale}
Nsband3b1 band3_b1 band_gate3 vss vss nmos_rvt l=20n nfin=96 asej=6.9984e-14 adej=6.9984e-14 psej=1.0368e-05 pdej=1.0368e-05 $ 96 fins: matches a1
Cband3b1 b1 band3_b1 {160f*cscale}
Cw_band3_b1 band3_b1 vss {8*cwire*wire_scale*cscale}
Nsband3a2 band3_a2 band_gate3 vss vss nmos_rvt l=20n nfin=96 asej=6.9984e-14 adej=6.9984e-14 psej=1.0368e-05 pdej=1.0368e-05 $ 96 fins: same bit on stage 2
Cband3a2 a2 band3_a2 {160f*cscale}
Cw_band3_a2 band3_a2 vss {8*cwire*wire_scale*cscale}
Nsband3b2 band3_b2 band_gate3 vss vss nmos_rvt l=20n nfin=96 asej=6.9984e-14 adej=6.9984e-14 psej=1.0368e-05 pdej=1.0368e-05 $ 96 fins: matches a2
Cband3b2 b2 band3_b2 {160f*cscale}
Cw_band3_b2 band3_b2 vss {8*cwire*wire_scale*cscale}

Npbandg4 band_gate4 band4 vdd vdd pmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: bit 4 gates settle within 100 ps
Nnbandg4 band_gate4 band4 vss vss nmos_rvt l=20n nfin=24 asej=1.7496e-14 adej=1.7496e-14 psej=2.592e-06 pdej=2.592e-06 $ 24 fins: as Npbandg4
Nsband4a1 band4_a1 band_gate4 vss vss nmos_rvt l=20n nfin=192 asej=1.39968e-13 adej=1.39968e-13 psej=2.0736e-05 pdej=2.0736e-05 $ 192 fins: 16 units
Cband4a1 a1 band4_a1 {320f*cscale}
Cw_band4_a1 band4_a1 vss {16*cwire*wire_scale*cscale}
Nsband4b1 band4_b1 band_gate4 vss vss nmos_rvt l=20n nfin=192 asej=1.39968e-13 adej=1.39968e-13 psej=2.0736e-05 pdej=2.0736e-05 $ 192 fins: matches a1
Cband4b1 b1 band4_b1 {320f*cscale}
Cw_band4_b1 band4_b1 vss {16*cwire*wire_scale*cscale}
Nsband4a2 band4_a2 band_gate4 vss vss nmos_rvt l=20n nfin=192 asej=1.39968e-13 adej=1.39968e-13 psej=2.0736e-05 pdej=2.0736e-05 $ 192 fins: same bit on stage 2
Cband4a2 a2 band4_a2 {320f*cscale}
Cw_band4_a2 band4_a2 vss {16*cwire*wire_scale*cscale}
Nsband4b2 band4_b2 band_gate4 vss vss nmos_rvt l=20n nfin=192 asej=1.39968e-13 adej=1.39968e-13 psej=2.0736e-05 pdej=2.0736e-05 $ 192 fins: matches a2
Cband4b2 b2 band4_b2 {320f*cscale}
Cw_band4_b2 band4_b2 vss {16*cwire*wire_scale*cscale}

* fine bank
* an open unit keeps about 0.13 fF of its 0.38 fF in circuit, because its switch node holds about half as much
* again, so the step is near 0.25 fF
* the unit keeps the band overlap near 40 % at twice the wire load, where 0.296 fF fell to 10 to 17 %
* a unit that opens while its ring node is high leaves its switch node swinging down to about -0.3 V,
* where the off switch conducts, so bit 7 opened while the ring runs reads 200 to 350 ppm slow at tt,
* depending on the ring phase, and recovers at about 1 ppm a nanosecond
Npfineg0 fine_gate0 fine0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives 2 fins of switch gate
Nnfineg0 fine_gate0 fine0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Npfineg0
Nsfine0a1 fine0_a1 fine_gate0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Cfine0a1 a1 fine0_a1 {0.38f*cscale}
Cw_fine0_a1 fine0_a1 vss {cwire*wire_scale*cscale}
Nsfine0b1 fine0_b1 fine_gate0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: matches a1
Cfine0b1 b1 fine0_b1 {0.38f*cscale}
Cw_fine0_b1 fine0_b1 vss {cwire*wire_scale*cscale}

Npfineg1 fine_gate1 fine1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives 4 fins of switch gate
Nnfineg1 fine_gate1 fine1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Npfineg1
Nsfine1a1 fine1_a1 fine_gate1 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: two units
Cfine1a1 a1 fine1_a1 {0.76f*cscale}
Cw_fine1_a1 fine1_a1 vss {2*cwire*wire_scale*cscale}
Nsfine1b1 fine1_b1 fine_gate1 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: matches a1
Cfine1b1 b1 fine1_b1 {0.76f*cscale}
Cw_fine1_b1 fine1_b1 vss {2*cwire*wire_scale*cscale}

Npfineg2 fine_gate2 fine2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives 8 fins of switch gate
Nnfineg2 fine_gate2 fine2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Npfineg2
Nsfine2a1 fine2_a1 fine_gate2 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: four units
Cfine2a1 a1 fine2_a1 {1.52f*cscale}
Cw_fine2_a1 fine2_a1 vss {4*cwire*wire_scale*cscale}
Nsfine2b1 fine2_b1 fine_gate2 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: matches a1
Cfine2b1 b1 fine2_b1 {1.52f*cscale}
Cw_fine2_b1 fine2_b1 vss {4*cwire*wire_scale*cscale}

Npfineg3 fine_gate3 fine3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives 16 fins of switch gate
Nnfineg3 fine_gate3 fine3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Npfineg3
Nsfine3a1 fine3_a1 fine_gate3 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: eight units
Cfine3a1 a1 fine3_a1 {3.04f*cscale}
Cw_fine3_a1 fine3_a1 vss {8*cwire*wire_scale*cscale}
Nsfine3b1 fine3_b1 fine_gate3 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: matches a1
Cfine3b1 b1 fine3_b1 {3.04f*cscale}
Cw_fine3_b1 fine3_b1 vss {8*cwire*wire_scale*cscale}

Npfineg4 fine_gate4 fine4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives 32 fins of switch gate
Nnfineg4 fine_gate4 fine4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Npfineg4
Nsfine4a1 fine4_a1 fine_gate4 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: 16 units
Cfine4a1 a1 fine4_a1 {6.08f*cscale}
Cw_fine4_a1 fine4_a1 vss {16*cwire*wire_scale*cscale}
Nsfine4b1 fine4_b1 fine_gate4 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: matches a1
Cfine4b1 b1 fine4_b1 {6.08f*cscale}
Cw_fine4_b1 fine4_b1 vss {16*cwire*wire_scale*cscale}

Npfineg5 fine_gate5 fine5 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: switch gates of bit 5 settle within a few hundred ps
Nnfineg5 fine_gate5 fine5 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: as Npfineg5
Nsfine5a1 fine5_a1 fine_gate5 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: 32 units
Cfine5a1 a1 fine5_a1 {12.16f*cscale}
Cw_fine5_a1 fine5_a1 vss {32*cwire*wire_scale*cscale}
Nsfine5b1 fine5_b1 fine_gate5 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: matches a1
Cfine5b1 b1 fine5_b1 {12.16f*cscale}
Cw_fine5_b1 fine5_b1 vss {32*cwire*wire_scale*cscale}

Npfineg6 fine_gate6 fine6 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: switch gates of bit 6 settle within a few hundred ps
Nnfineg6 fine_gate6 fine6 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: as Npfineg6
Nsfine6a1 fine6_a1 fine_gate6 vss vss nmos_rvt l=20n nfin=64 asej=4.6656e-14 adej=4.6656e-14 psej=6.912e-06 pdej=6.912e-06 $ 64 fins: 64 units
Cfine6a1 a1 fine6_a1 {24.32f*cscale}
Cw_fine6_a1 fine6_a1 vss {64*cwire*wire_scale*cscale}
Nsfine6b1 fine6_b1 fine_gate6 vss vss nmos_rvt l=20n nfin=64 asej=4.6656e-14 adej=4.6656e-14 psej=6.912e-06 pdej=6.912e-06 $ 64 fins: matches a1
Cfine6b1 b1 fine6_b1 {24.32f*cscale}
Cw_fine6_b1 fine6_b1 vss {64*cwire*wire_scale*cscale}

Npfineg7 fine_gate7 fine7 vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: switch gates of bit 7 settle within a few hundred ps
Nnfineg7 fine_gate7 fine7 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: as Npfineg7
Nsfine7a1 fine7_a1 fine_gate7 vss vss nmos_rvt l=20n nfin=128 asej=9.3312e-14 adej=9.3312e-14 psej=1.3824e-05 pdej=1.3824e-05 $ 128 fins: 128 units
Cfine7a1 a1 fine7_a1 {48.64f*cscale}
Cw_fine7_a1 fine7_a1 vss {128*cwire*wire_scale*cscale}
Nsfine7b1 fine7_b1 fine_gate7 vss vss nmos_rvt l=20n nfin=128 asej=9.3312e-14 adej=9.3312e-14 psej=1.3824e-05 pdej=1.3824e-05 $ 128 fins: matches a1
Cfine7b1 b1 fine7_b1 {48.64f*cscale}
Cw_fine7_b1 fine7_b1 vss {128*cwire*wire_scale*cscale}

* proportional bank
* each unit puts 0.165 fF in series with a switch node that holds a 2 fF ballast, so an open unit keeps
* 0.15 fF in circuit and its step, cs^2/(cs + cb), hardly moves with the wire load on the node
* the switches are 4 fins a unit because with 1 fin the on state left the ballast partly floating,
* which made the unit follow the switch resistance and fall 12 % at ss with twice the wire load
Nppropg0 prop_gate0 prop0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: 8 fins of switch gate, settles well within a reference cycle
Nnpropg0 prop_gate0 prop0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Nppropg0
Nsprop0a2 prop0_a2 prop_gate0 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: about 1.5 kohm at tt, so the on state holds the ballast at ground within the period
Cprop0a2 a2 prop0_a2 {0.165f*cscale}
Cballast_prop0_a2 prop0_a2 vss {2f*cscale}
Cw_prop0_a2 prop0_a2 vss {cwire*wire_scale*cscale}
Nsprop0b2 prop0_b2 prop_gate0 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: matches a2
Cprop0b2 b2 prop0_b2 {0.165f*cscale}
Cballast_prop0_b2 prop0_b2 vss {2f*cscale}
Cw_prop0_b2 prop0_b2 vss {cwire*wire_scale*cscale}

Nppropg1 prop_gate1 prop1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: 16 fins of switch gate, settles well within a reference cycle
Nnpropg1 prop_gate1 prop1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Nppropg1
Nsprop1a2 prop1_a2 prop_gate1 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: 2 units
Cprop1a2 a2 prop1_a2 {0.33f*cscale}
Cballast_prop1_a2 prop1_a2 vss {4f*cscale}
Cw_prop1_a2 prop1_a2 vss {2*cwire*wire_scale*cscale}
Nsprop1b2 prop1_b2 prop_gate1 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: matches a2
Cprop1b2 b2 prop1_b2 {0.33f*cscale}
Cballast_prop1_b2 prop1_b2 vss {4f*cscale}
Cw_prop1_b2 prop1_b2 vss {2*cwire*wire_scale*cscale}

Nppropg2 prop_gate2 prop2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: 32 fins of switch gate, settles well within a reference cycle
Nnpropg2 prop_gate2 prop2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as Nppropg2
Nsprop2a2 prop2_a2 prop_gate2 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: 4 units
Cprop2a2 a2 prop2_a2 {0.66f*cscale}
Cballast_prop2_a2 prop2_a2 vss {8f*cscale}
Cw_prop2_a2 prop2_a2 vss {4*cwire*wire_scale*cscale}
Nsprop2b2 prop2_b2 prop_gate2 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: matches a2
Cprop2b2 b2 prop2_b2 {0.66f*cscale}
Cballast_prop2_b2 prop2_b2 vss {8f*cscale}
Cw_prop2_b2 prop2_b2 vss {4*cwire*wire_scale*cscale}

Nppropg3 prop_gate3 prop3 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: 64 fins of switch gate, settles well within a reference cycle
Nnpropg3 prop_gate3 prop3 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: as Nppropg3
Nsprop3a2 prop3_a2 prop_gate3 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: 8 units
Cprop3a2 a2 prop3_a2 {1.32f*cscale}
Cballast_prop3_a2 prop3_a2 vss {16f*cscale}
Cw_prop3_a2 prop3_a2 vss {8*cwire*wire_scale*cscale}
Nsprop3b2 prop3_b2 prop_gate3 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: matches a2
Cprop3b2 b2 prop3_b2 {1.32f*cscale}
Cballast_prop3_b2 prop3_b2 vss {16f*cscale}
Cw_prop3_b2 prop3_b2 vss {8*cwire*wire_scale*cscale}

Nppropg4 prop_gate4 prop4 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: 128 fins of switch gate, settles well within a reference cycle
Nnpropg4 prop_gate4 prop4 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: as Nppropg4
Nsprop4a2 prop4_a2 prop_gate4 vss vss nmos_rvt l=20n nfin=64 asej=4.6656e-14 adej=4.6656e-14 psej=6.912e-06 pdej=6.912e-06 $ 64 fins: 16 units
Cprop4a2 a2 prop4_a2 {2.64f*cscale}
Cballast_prop4_a2 prop4_a2 vss {32f*cscale}
Cw_prop4_a2 prop4_a2 vss {16*cwire*wire_scale*cscale}
Nsprop4b2 prop4_b2 prop_gate4 vss vss nmos_rvt l=20n nfin=64 asej=4.6656e-14 adej=4.6656e-14 psej=6.912e-06 pdej=6.912e-06 $ 64 fins: matches a2
Cprop4b2 b2 prop4_b2 {2.64f*cscale}
Cballast_prop4_b2 prop4_b2 vss {32f*cscale}
Cw_prop4_b2 prop4_b2 vss {16*cwire*wire_scale*cscale}

Nppropg5 prop_gate5 prop5 vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: 256 fins of switch gate, settles well within a reference cycle
Nnpropg5 prop_gate5 prop5 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: as Nppropg5
Nsprop5a2 prop5_a2 prop_gate5 vss vss nmos_rvt l=20n nfin=128 asej=9.3312e-14 adej=9.3312e-14 psej=1.3824e-05 pdej=1.3824e-05 $ 128 fins: 32 units
Cprop5a2 a2 prop5_a2 {5.28f*cscale}
Cballast_prop5_a2 prop5_a2 vss {64f*cscale}
Cw_prop5_a2 prop5_a2 vss {32*cwire*wire_scale*cscale}
Nsprop5b2 prop5_b2 prop_gate5 vss vss nmos_rvt l=20n nfin=128 asej=9.3312e-14 adej=9.3312e-14 psej=1.3824e-05 pdej=1.3824e-05 $ 128 fins: matches a2
Cprop5b2 b2 prop5_b2 {5.28f*cscale}
Cballast_prop5_b2 prop5_b2 vss {64f*cscale}
Cw_prop5_b2 prop5_b2 vss {32*cwire*wire_scale*cscale}

* wire loads
Cw_enb enb vss {cwire*wire_scale*cscale}
Cw_vring vring vss {cwire*wire_scale*cscale}
Cw_a1 a1 vss {cwire*wire_scale*cscale}
Cw_a2 a2 vss {cwire*wire_scale*cscale}
Cw_a3 a3 vss {cwire*wire_scale*cscale}
Cw_b1 b1 vss {cwire*wire_scale*cscale}
Cw_b2 b2 vss {cwire*wire_scale*cscale}
Cw_b3 b3 vss {cwire*wire_scale*cscale}
Cw_band_gate0 band_gate0 vss {cwire*wire_scale*cscale}
Cw_band_gate1 band_gate1 vss {cwire*wire_scale*cscale}
Cw_band_gate2 band_gate2 vss {cwire*wire_scale*cscale}
Cw_band_gate3 band_gate3 vss {cwire*wire_scale*cscale}
Cw_band_gate4 band_gate4 vss {cwire*wire_scale*cscale}
Cw_fine_gate0 fine_gate0 vss {cwire*wire_scale*cscale}
Cw_fine_gate1 fine_gate1 vss {cwire*wire_scale*cscale}
Cw_fine_gate2 fine_gate2 vss {cwire*wire_scale*cscale}
Cw_fine_gate3 fine_gate3 vss {cwire*wire_scale*cscale}
Cw_fine_gate4 fine_gate4 vss {cwire*wire_scale*cscale}
Cw_fine_gate5 fine_gate5 vss {cwire*wire_scale*cscale}
Cw_fine_gate6 fine_gate6 vss {cwire*wire_scale*cscale}
Cw_fine_gate7 fine_gate7 vss {cwire*wire_scale*cscale}
Cw_prop_gate0 prop_gate0 vss {cwire*wire_scale*cscale}
Cw_prop_gate1 prop_gate1 vss {cwire*wire_scale*cscale}
Cw_prop_gate2 prop_gate2 vss {cwire*wire_scale*cscale}
Cw_prop_gate3 prop_gate3 vss {cwire*wire_scale*cscale}
Cw_prop_gate4 prop_gate4 vss {cwire*wire_scale*cscale}
Cw_prop_gate5 prop_gate5 vss {cwire*wire_scale*cscale}
.ends
