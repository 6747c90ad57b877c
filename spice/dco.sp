.subckt dco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 prop0 prop1 prop2 prop3 prop4 ck ckb vdd vss

* enable and header
* the header gate is enb, which sits at vss while enabled, so a low en also removes the ring supply
Nenp enb en vdd vdd pmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: turns the header on within about 100 ps
Nenn enb en vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: turns the header on within about 100 ps
Nhead vring enb vdd vdd pmos_rvt l=40n nfin=512 asej=3.73248e-13 adej=3.73248e-13 psej=5.5296e-05 pdej=5.5296e-05 $ 512 fins: about 60 mV drop, light starving
Nstop a1 enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds a1 low while off so the ring restarts in antiphase

* ring
Npa1 a2 a1 vring vdd pmos_rvt l=40n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: balances the nmos, long channel for flicker noise
Nna1 a2 a1 vss vss nmos_rvt l=40n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: about 2 mW, long channel for flicker noise
Npa2 a3 a2 vring vdd pmos_rvt l=40n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: balances the nmos, long channel for flicker noise
Nna2 a3 a2 vss vss nmos_rvt l=40n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: about 2 mW, long channel for flicker noise
Npa3 a1 a3 vring vdd pmos_rvt l=40n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: balances the nmos, long channel for flicker noise
Nna3 a1 a3 vss vss nmos_rvt l=40n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: about 2 mW, long channel for flicker noise
Npb1 b2 b1 vring vdd pmos_rvt l=40n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: balances the nmos, long channel for flicker noise
Nnb1 b2 b1 vss vss nmos_rvt l=40n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: about 2 mW, long channel for flicker noise
Npb2 b3 b2 vring vdd pmos_rvt l=40n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: balances the nmos, long channel for flicker noise
Nnb2 b3 b2 vss vss nmos_rvt l=40n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: about 2 mW, long channel for flicker noise
Npb3 b1 b3 vring vdd pmos_rvt l=40n nfin=144 asej=1.04976e-13 adej=1.04976e-13 psej=1.5552e-05 pdej=1.5552e-05 $ 144 fins: balances the nmos, long channel for flicker noise
Nnb3 b1 b3 vss vss nmos_rvt l=40n nfin=112 asej=8.1648e-14 adej=8.1648e-14 psej=1.2096e-05 pdej=1.2096e-05 $ 112 fins: about 2 mW, long channel for flicker noise

* cross coupling
Npxa1 b1 a1 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: about 0.4 of the stage
Nnxa1 b1 a1 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: about 0.4 of the stage
Npxb1 a1 b1 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: about 0.4 of the stage
Nnxb1 a1 b1 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: about 0.4 of the stage
Npxa2 b2 a2 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: about 0.4 of the stage
Nnxa2 b2 a2 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: about 0.4 of the stage
Npxb2 a2 b2 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: about 0.4 of the stage
Nnxb2 a2 b2 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: about 0.4 of the stage
Npxa3 b3 a3 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: about 0.4 of the stage
Nnxa3 b3 a3 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: about 0.4 of the stage
Npxb3 a3 b3 vring vdd pmos_rvt l=40n nfin=56 asej=4.0824e-14 adej=4.0824e-14 psej=6.048e-06 pdej=6.048e-06 $ 56 fins: about 0.4 of the stage
Nnxb3 a3 b3 vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=4.32e-06 pdej=4.32e-06 $ 40 fins: about 0.4 of the stage

* output buffers
Npck ck b3 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: trip point near the middle of the ring swing
Nnck ck b3 vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: drives 10 fins of load with sharp edges
Npckb ckb a3 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: trip point near the middle of the ring swing
Nnckb ckb a3 vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=6.48e-07 pdej=6.48e-07 $ 6 fins: drives 10 fins of load with sharp edges

* band bank
* a code bit high opens its switches and removes their capacitors
Npbg0 band_gate0 band0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: scaled with the switch gates
Nnbg0 band_gate0 band0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: scaled with the switch gates
Nsb0a1 band0_a1 band_gate0 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: rc near 5 ps
Nsb0b1 band0_b1 band_gate0 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: rc near 5 ps
Nsb0a2 band0_a2 band_gate0 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: rc near 5 ps
Nsb0b2 band0_b2 band_gate0 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: rc near 5 ps
Cb0a1 a1 band0_a1 {13.3f*cscale}
Cb0b1 b1 band0_b1 {13.3f*cscale}
Cb0a2 a2 band0_a2 {13.3f*cscale}
Cb0b2 b2 band0_b2 {13.3f*cscale}
Npbg1 band_gate1 band1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: scaled with the switch gates
Nnbg1 band_gate1 band1 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: scaled with the switch gates
Nsb1a1 band1_a1 band_gate1 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: rc near 5 ps
Nsb1b1 band1_b1 band_gate1 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: rc near 5 ps
Nsb1a2 band1_a2 band_gate1 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: rc near 5 ps
Nsb1b2 band1_b2 band_gate1 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: rc near 5 ps
Cb1a1 a1 band1_a1 {26.6f*cscale}
Cb1b1 b1 band1_b1 {26.6f*cscale}
Cb1a2 a2 band1_a2 {26.6f*cscale}
Cb1b2 b2 band1_b2 {26.6f*cscale}
Npbg2 band_gate2 band2 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: scaled with the switch gates
Nnbg2 band_gate2 band2 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: scaled with the switch gates
Nsb2a1 band2_a1 band_gate2 vss vss nmos_rvt l=20n nfin=64 asej=4.6656e-14 adej=4.6656e-14 psej=6.912e-06 pdej=6.912e-06 $ 64 fins: rc near 5 ps
Nsb2b1 band2_b1 band_gate2 vss vss nmos_rvt l=20n nfin=64 asej=4.6656e-14 adej=4.6656e-14 psej=6.912e-06 pdej=6.912e-06 $ 64 fins: rc near 5 ps
Nsb2a2 band2_a2 band_gate2 vss vss nmos_rvt l=20n nfin=64 asej=4.6656e-14 adej=4.6656e-14 psej=6.912e-06 pdej=6.912e-06 $ 64 fins: rc near 5 ps
Nsb2b2 band2_b2 band_gate2 vss vss nmos_rvt l=20n nfin=64 asej=4.6656e-14 adej=4.6656e-14 psej=6.912e-06 pdej=6.912e-06 $ 64 fins: rc near 5 ps
Cb2a1 a1 band2_a1 {53.2f*cscale}
Cb2b1 b1 band2_b1 {53.2f*cscale}
Cb2a2 a2 band2_a2 {53.2f*cscale}
Cb2b2 b2 band2_b2 {53.2f*cscale}
Npbg3 band_gate3 band3 vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: scaled with the switch gates
Nnbg3 band_gate3 band3 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: scaled with the switch gates
Nsb3a1 band3_a1 band_gate3 vss vss nmos_rvt l=20n nfin=128 asej=9.3312e-14 adej=9.3312e-14 psej=1.3824e-05 pdej=1.3824e-05 $ 128 fins: rc near 5 ps
Nsb3b1 band3_b1 band_gate3 vss vss nmos_rvt l=20n nfin=128 asej=9.3312e-14 adej=9.3312e-14 psej=1.3824e-05 pdej=1.3824e-05 $ 128 fins: rc near 5 ps
Nsb3a2 band3_a2 band_gate3 vss vss nmos_rvt l=20n nfin=128 asej=9.3312e-14 adej=9.3312e-14 psej=1.3824e-05 pdej=1.3824e-05 $ 128 fins: rc near 5 ps
Nsb3b2 band3_b2 band_gate3 vss vss nmos_rvt l=20n nfin=128 asej=9.3312e-14 adej=9.3312e-14 psej=1.3824e-05 pdej=1.3824e-05 $ 128 fins: rc near 5 ps
Cb3a1 a1 band3_a1 {106.4f*cscale}
Cb3b1 b1 band3_b1 {106.4f*cscale}
Cb3a2 a2 band3_a2 {106.4f*cscale}
Cb3b2 b2 band3_b2 {106.4f*cscale}
Npbg4 band_gate4 band4 vdd vdd pmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: scaled with the switch gates
Nnbg4 band_gate4 band4 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: scaled with the switch gates
Nsb4a1 band4_a1 band_gate4 vss vss nmos_rvt l=20n nfin=256 asej=1.86624e-13 adej=1.86624e-13 psej=2.7648e-05 pdej=2.7648e-05 $ 256 fins: rc near 5 ps
Nsb4b1 band4_b1 band_gate4 vss vss nmos_rvt l=20n nfin=256 asej=1.86624e-13 adej=1.86624e-13 psej=2.7648e-05 pdej=2.7648e-05 $ 256 fins: rc near 5 ps
Nsb4a2 band4_a2 band_gate4 vss vss nmos_rvt l=20n nfin=256 asej=1.86624e-13 adej=1.86624e-13 psej=2.7648e-05 pdej=2.7648e-05 $ 256 fins: rc near 5 ps
Nsb4b2 band4_b2 band_gate4 vss vss nmos_rvt l=20n nfin=256 asej=1.86624e-13 adej=1.86624e-13 psej=2.7648e-05 pdej=2.7648e-05 $ 256 fins: rc near 5 ps
Cb4a1 a1 band4_a1 {212.8f*cscale}
Cb4b1 b1 band4_b1 {212.8f*cscale}
Cb4a2 a2 band4_a2 {212.8f*cscale}
Cb4b2 b2 band4_b2 {212.8f*cscale}

* fine bank
* small units are sized for their step c*c/(c + cx), because the wire load on an open switch node keeps most of a small capacitor in circuit
Npfg0 fine_gate0 fine0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnfg0 fine_gate0 fine0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsf0a1 fine0_a1 fine_gate0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: rc under 4 ps
Nsf0b1 fine0_b1 fine_gate0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: rc under 4 ps
Cf0a1 a1 fine0_a1 {0.2448f*cscale}
Cf0b1 b1 fine0_b1 {0.2448f*cscale}
Npfg1 fine_gate1 fine1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnfg1 fine_gate1 fine1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsf1a1 fine1_a1 fine_gate1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: rc under 4 ps
Nsf1b1 fine1_b1 fine_gate1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: rc under 4 ps
Cf1a1 a1 fine1_a1 {0.411f*cscale}
Cf1b1 b1 fine1_b1 {0.411f*cscale}
Npfg2 fine_gate2 fine2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnfg2 fine_gate2 fine2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsf2a1 fine2_a1 fine_gate2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: rc under 4 ps
Nsf2b1 fine2_b1 fine_gate2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: rc under 4 ps
Cf2a1 a1 fine2_a1 {0.7222f*cscale}
Cf2b1 b1 fine2_b1 {0.7222f*cscale}
Npfg3 fine_gate3 fine3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnfg3 fine_gate3 fine3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsf3a1 fine3_a1 fine_gate3 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: rc under 4 ps
Nsf3b1 fine3_b1 fine_gate3 vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: rc under 4 ps
Cf3a1 a1 fine3_a1 {1.333f*cscale}
Cf3b1 b1 fine3_b1 {1.333f*cscale}
Npfg4 fine_gate4 fine4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnfg4 fine_gate4 fine4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsf4a1 fine4_a1 fine_gate4 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: rc under 4 ps
Nsf4b1 fine4_b1 fine_gate4 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: rc under 4 ps
Cf4a1 a1 fine4_a1 {2.543f*cscale}
Cf4b1 b1 fine4_b1 {2.543f*cscale}
Npfg5 fine_gate5 fine5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnfg5 fine_gate5 fine5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsf5a1 fine5_a1 fine_gate5 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: rc under 4 ps
Nsf5b1 fine5_b1 fine_gate5 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=8.64e-07 pdej=8.64e-07 $ 8 fins: rc under 4 ps
Cf5a1 a1 fine5_a1 {4.952f*cscale}
Cf5b1 b1 fine5_b1 {4.952f*cscale}
Npfg6 fine_gate6 fine6 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnfg6 fine_gate6 fine6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsf6a1 fine6_a1 fine_gate6 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: rc under 4 ps
Nsf6b1 fine6_b1 fine_gate6 vss vss nmos_rvt l=20n nfin=16 asej=1.1664e-14 adej=1.1664e-14 psej=1.728e-06 pdej=1.728e-06 $ 16 fins: rc under 4 ps
Cf6a1 a1 fine6_a1 {9.765f*cscale}
Cf6b1 b1 fine6_b1 {9.765f*cscale}
Npfg7 fine_gate7 fine7 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnfg7 fine_gate7 fine7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsf7a1 fine7_a1 fine_gate7 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: rc under 4 ps
Nsf7b1 fine7_b1 fine_gate7 vss vss nmos_rvt l=20n nfin=32 asej=2.3328e-14 adej=2.3328e-14 psej=3.456e-06 pdej=3.456e-06 $ 32 fins: rc under 4 ps
Cf7a1 a1 fine7_a1 {19.39f*cscale}
Cf7b1 b1 fine7_b1 {19.39f*cscale}

* proportional bank
Nppg0 prop_gate0 prop0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnpg0 prop_gate0 prop0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsp0a2 prop0_a2 prop_gate0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Nsp0b2 prop0_b2 prop_gate0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Cp0a2 a2 prop0_a2 {0.04179f*cscale}
Cp0b2 b2 prop0_b2 {0.04179f*cscale}
Nppg1 prop_gate1 prop1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnpg1 prop_gate1 prop1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsp1a2 prop1_a2 prop_gate1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Nsp1b2 prop1_b2 prop_gate1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Cp1a2 a2 prop1_a2 {0.06197f*cscale}
Cp1b2 b2 prop1_b2 {0.06197f*cscale}
Nppg2 prop_gate2 prop2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnpg2 prop_gate2 prop2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsp2a2 prop2_a2 prop_gate2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Nsp2b2 prop2_b2 prop_gate2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Cp2a2 a2 prop2_a2 {0.09365f*cscale}
Cp2b2 b2 prop2_b2 {0.09365f*cscale}
Nppg3 prop_gate3 prop3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnpg3 prop_gate3 prop3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsp3a2 prop3_a2 prop_gate3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Nsp3b2 prop3_b2 prop_gate3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Cp3a2 a2 prop3_a2 {0.1452f*cscale}
Cp3b2 b2 prop3_b2 {0.1452f*cscale}
Nppg4 prop_gate4 prop4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nnpg4 prop_gate4 prop4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: code inverter
Nsp4a2 prop4_a2 prop_gate4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Nsp4b2 prop4_b2 prop_gate4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest switch
Cp4a2 a2 prop4_a2 {0.2329f*cscale}
Cp4b2 b2 prop4_b2 {0.2329f*cscale}

* wire loads
Cw_enb enb vss {cwire*cscale}
Cw_vring vring vss {cwire*cscale}
Cw_a1 a1 vss {cwire*cscale}
Cw_a2 a2 vss {cwire*cscale}
Cw_a3 a3 vss {cwire*cscale}
Cw_b1 b1 vss {cwire*cscale}
Cw_b2 b2 vss {cwire*cscale}
Cw_b3 b3 vss {cwire*cscale}
Cw_band_gate0 band_gate0 vss {cwire*cscale}
Cw_band0_a1 band0_a1 vss {cwire*cscale}
Cw_band0_b1 band0_b1 vss {cwire*cscale}
Cw_band0_a2 band0_a2 vss {cwire*cscale}
Cw_band0_b2 band0_b2 vss {cwire*cscale}
Cw_band_gate1 band_gate1 vss {cwire*cscale}
Cw_band1_a1 band1_a1 vss {cwire*cscale}
Cw_band1_b1 band1_b1 vss {cwire*cscale}
Cw_band1_a2 band1_a2 vss {cwire*cscale}
Cw_band1_b2 band1_b2 vss {cwire*cscale}
Cw_band_gate2 band_gate2 vss {cwire*cscale}
Cw_band2_a1 band2_a1 vss {cwire*cscale}
Cw_band2_b1 band2_b1 vss {cwire*cscale}
Cw_band2_a2 band2_a2 vss {cwire*cscale}
Cw_band2_b2 band2_b2 vss {cwire*cscale}
Cw_band_gate3 band_gate3 vss {cwire*cscale}
Cw_band3_a1 band3_a1 vss {cwire*cscale}
Cw_band3_b1 band3_b1 vss {cwire*cscale}
Cw_band3_a2 band3_a2 vss {cwire*cscale}
Cw_band3_b2 band3_b2 vss {cwire*cscale}
Cw_band_gate4 band_gate4 vss {cwire*cscale}
Cw_band4_a1 band4_a1 vss {cwire*cscale}
Cw_band4_b1 band4_b1 vss {cwire*cscale}
Cw_band4_a2 band4_a2 vss {cwire*cscale}
Cw_band4_b2 band4_b2 vss {cwire*cscale}
Cw_fine_gate0 fine_gate0 vss {cwire*cscale}
Cw_fine0_a1 fine0_a1 vss {cwire*cscale}
Cw_fine0_b1 fine0_b1 vss {cwire*cscale}
Cw_fine_gate1 fine_gate1 vss {cwire*cscale}
Cw_fine1_a1 fine1_a1 vss {cwire*cscale}
Cw_fine1_b1 fine1_b1 vss {cwire*cscale}
Cw_fine_gate2 fine_gate2 vss {cwire*cscale}
Cw_fine2_a1 fine2_a1 vss {cwire*cscale}
Cw_fine2_b1 fine2_b1 vss {cwire*cscale}
Cw_fine_gate3 fine_gate3 vss {cwire*cscale}
Cw_fine3_a1 fine3_a1 vss {cwire*cscale}
Cw_fine3_b1 fine3_b1 vss {cwire*cscale}
Cw_fine_gate4 fine_gate4 vss {cwire*cscale}
Cw_fine4_a1 fine4_a1 vss {cwire*cscale}
Cw_fine4_b1 fine4_b1 vss {cwire*cscale}
Cw_fine_gate5 fine_gate5 vss {cwire*cscale}
Cw_fine5_a1 fine5_a1 vss {cwire*cscale}
Cw_fine5_b1 fine5_b1 vss {cwire*cscale}
Cw_fine_gate6 fine_gate6 vss {cwire*cscale}
Cw_fine6_a1 fine6_a1 vss {cwire*cscale}
Cw_fine6_b1 fine6_b1 vss {cwire*cscale}
Cw_fine_gate7 fine_gate7 vss {cwire*cscale}
Cw_fine7_a1 fine7_a1 vss {cwire*cscale}
Cw_fine7_b1 fine7_b1 vss {cwire*cscale}
Cw_prop_gate0 prop_gate0 vss {cwire*cscale}
Cw_prop0_a2 prop0_a2 vss {cwire*cscale}
Cw_prop0_b2 prop0_b2 vss {cwire*cscale}
Cw_prop_gate1 prop_gate1 vss {cwire*cscale}
Cw_prop1_a2 prop1_a2 vss {cwire*cscale}
Cw_prop1_b2 prop1_b2 vss {cwire*cscale}
Cw_prop_gate2 prop_gate2 vss {cwire*cscale}
Cw_prop2_a2 prop2_a2 vss {cwire*cscale}
Cw_prop2_b2 prop2_b2 vss {cwire*cscale}
Cw_prop_gate3 prop_gate3 vss {cwire*cscale}
Cw_prop3_a2 prop3_a2 vss {cwire*cscale}
Cw_prop3_b2 prop3_b2 vss {cwire*cscale}
Cw_prop_gate4 prop_gate4 vss {cwire*cscale}
Cw_prop4_a2 prop4_a2 vss {cwire*cscale}
Cw_prop4_b2 prop4_b2 vss {cwire*cscale}
.ends
