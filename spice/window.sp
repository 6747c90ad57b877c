.subckt window ck ckb fb ref rst fbc s0 s1 s2 s3 s4 s5 vdd vss

* every latch is a dynamic clocked inverter, so ck must run, ref must toggle, and s0..s5 may drive gates only

* reset and reference phases
Nrstp rstb rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: twelve reset gates and one nand, no timing
Nrstn rstb rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: twelve reset gates and one nand, no timing
Nrefp refb ref vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: eighteen capture gates
Nrefn refb ref vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: eighteen capture gates

* feedback gate, fb held low in reset
Ngatep1 fbn fb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: fb has most of a cycle to settle
Ngatep2 fbn rstb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: reset only
Ngaten1 fbn fb gate_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: fb has most of a cycle to settle
Ngaten2 gate_n rstb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: reset only

* tap chain
* stage 0 takes fb in either clock phase, so tap 1 (w0) always moves on a ck rise and later taps follow every half cycle
* odd taps carry inverted fb, and the taps are w0..w5 at stages 1, 3, .. 11 and tap6 feeds fbc
Nt0pd tap0_p fbn vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt0pc tap0 ck tap0_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt0nc tap0 ckb tap0_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt0nd tap0_n fbn vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt1pd tap1_p tap0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt1pc tap1 ckb tap1_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt1nc tap1 ck tap1_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt1nd tap1_n tap0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt1r tap1 rstb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: wins over a stage left open by a stopped clock
Nt2pd tap2_p tap1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt2pc tap2 ck tap2_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt2nc tap2 ckb tap2_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt2nd tap2_n tap1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt3pd tap3_p tap2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt3pc tap3 ckb tap3_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt3nc tap3 ck tap3_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt3nd tap3_n tap2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt3r tap3 rstb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: wins over a stage left open by a stopped clock
Nt4pd tap4_p tap3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt4pc tap4 ck tap4_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt4nc tap4 ckb tap4_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt4nd tap4_n tap3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt5pd tap5_p tap4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt5pc tap5 ckb tap5_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt5nc tap5 ck tap5_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt5nd tap5_n tap4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt5r tap5 rstb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: wins over a stage left open by a stopped clock
Nt6pd tap6_p tap5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and the fbc buffer
Nt6pc tap6 ck tap6_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt6nc tap6 ckb tap6_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt6nd tap6_n tap5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and the fbc buffer
Nt7pd tap7_p tap6 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt7pc tap7 ckb tap7_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt7nc tap7 ck tap7_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt7nd tap7_n tap6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt7r tap7 rstb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: wins over a stage left open by a stopped clock
Nt8pd tap8_p tap7 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt8pc tap8 ck tap8_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt8nc tap8 ckb tap8_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt8nd tap8_n tap7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt9pd tap9_p tap8 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt9pc tap9 ckb tap9_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt9nc tap9 ck tap9_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt9nd tap9_n tap8 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage and one capture gate
Nt9r tap9 rstb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: wins over a stage left open by a stopped clock
Nt10pd tap10_p tap9 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt10pc tap10 ck tap10_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt10nc tap10 ckb tap10_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt10nd tap10_n tap9 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: next stage only
Nt11pd tap11_p tap10 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one capture gate, the last tap
Nt11pc tap11 ckb tap11_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt11nc tap11 ck tap11_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the ring
Nt11nd tap11_n tap10 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one capture gate, the last tap
Nt11r tap11 rstb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: wins over a stage left open by a stopped clock

* capture on the ref rise, release on the ref fall
Nm0pd sample0_p tap1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm0pc sample0 ref sample0_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm0nc sample0 refb sample0_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm0nd sample0_n tap1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh0pd held0_p sample0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh0pc held0 refb held0_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh0nc held0 ref held0_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh0nd held0_n sample0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh0r held0 rstb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: agrees with the slave once the taps are clear
No0pd s0_p held0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No0pc s0 ref s0_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No0nc s0 refb s0_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No0nd s0_n held0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input

Nm1pd sample1_p tap3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm1pc sample1 ref sample1_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm1nc sample1 refb sample1_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm1nd sample1_n tap3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh1pd held1_p sample1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh1pc held1 refb held1_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh1nc held1 ref held1_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh1nd held1_n sample1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh1r held1 rstb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: agrees with the slave once the taps are clear
No1pd s1_p held1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No1pc s1 ref s1_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No1nc s1 refb s1_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No1nd s1_n held1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input

Nm2pd sample2_p tap5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm2pc sample2 ref sample2_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm2nc sample2 refb sample2_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm2nd sample2_n tap5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh2pd held2_p sample2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh2pc held2 refb held2_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh2nc held2 ref held2_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh2nd held2_n sample2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh2r held2 rstb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: agrees with the slave once the taps are clear
No2pd s2_p held2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No2pc s2 ref s2_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No2nc s2 refb s2_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No2nd s2_n held2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input

Nm3pd sample3_p tap7 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm3pc sample3 ref sample3_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm3nc sample3 refb sample3_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm3nd sample3_n tap7 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh3pd held3_p sample3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh3pc held3 refb held3_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh3nc held3 ref held3_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh3nd held3_n sample3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh3r held3 rstb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: agrees with the slave once the taps are clear
No3pd s3_p held3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No3pc s3 ref s3_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No3nc s3 refb s3_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No3nd s3_n held3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input

Nm4pd sample4_p tap9 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm4pc sample4 ref sample4_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm4nc sample4 refb sample4_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm4nd sample4_n tap9 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh4pd held4_p sample4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh4pc held4 refb held4_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh4nc held4 ref held4_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh4nd held4_n sample4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh4r held4 rstb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: agrees with the slave once the taps are clear
No4pd s4_p held4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No4pc s4 ref s4_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No4nc s4 refb s4_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No4nd s4_n held4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input

Nm5pd sample5_p tap11 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm5pc sample5 ref sample5_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm5nc sample5 refb sample5_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nm5nd sample5_n tap11 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh5pd held5_p sample5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh5pc held5 refb held5_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh5nc held5 ref held5_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh5nd held5_n sample5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one latch input
Nh5r held5 rstb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: agrees with the slave once the taps are clear
No5pd s5_p held5 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No5pc s5 ref s5_p vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No5nc s5 refb s5_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input
No5nd s5_n held5 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives one logic input

* fbc buffer
* the trim delays fbc by the setup of the capture latches, so that the detector decides midway between
* w2 and w3, and it sits inside the buffer so that the detector still sees a sharp edge
Nfbc1p fbc_mid tap6 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the tap chain
Nfbc1n fbc_mid tap6 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: light load on the tap chain
Nfbc2p fbc fbc_mid vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the detector input
Nfbc2n fbc fbc_mid vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: drives the detector input
Ctrim fbc_mid vss {0.65f*cscale}

Cw_rstb rstb vss {cwire*wire_scale*cscale}
Cw_refb refb vss {cwire*wire_scale*cscale}
Cw_fbn fbn vss {cwire*wire_scale*cscale}
Cw_gate_n gate_n vss {cwire*wire_scale*cscale}
Cw_tap0_p tap0_p vss {cwire*wire_scale*cscale}
Cw_tap0_n tap0_n vss {cwire*wire_scale*cscale}
Cw_tap0 tap0 vss {cwire*wire_scale*cscale}
Cw_tap1_p tap1_p vss {cwire*wire_scale*cscale}
Cw_tap1_n tap1_n vss {cwire*wire_scale*cscale}
Cw_tap1 tap1 vss {cwire*wire_scale*cscale}
Cw_tap2_p tap2_p vss {cwire*wire_scale*cscale}
Cw_tap2_n tap2_n vss {cwire*wire_scale*cscale}
Cw_tap2 tap2 vss {cwire*wire_scale*cscale}
Cw_tap3_p tap3_p vss {cwire*wire_scale*cscale}
Cw_tap3_n tap3_n vss {cwire*wire_scale*cscale}
Cw_tap3 tap3 vss {cwire*wire_scale*cscale}
Cw_tap4_p tap4_p vss {cwire*wire_scale*cscale}
Cw_tap4_n tap4_n vss {cwire*wire_scale*cscale}
Cw_tap4 tap4 vss {cwire*wire_scale*cscale}
Cw_tap5_p tap5_p vss {cwire*wire_scale*cscale}
Cw_tap5_n tap5_n vss {cwire*wire_scale*cscale}
Cw_tap5 tap5 vss {cwire*wire_scale*cscale}
Cw_tap6_p tap6_p vss {cwire*wire_scale*cscale}
Cw_tap6_n tap6_n vss {cwire*wire_scale*cscale}
Cw_tap6 tap6 vss {cwire*wire_scale*cscale}
Cw_fbc_mid fbc_mid vss {cwire*wire_scale*cscale}
Cw_tap7_p tap7_p vss {cwire*wire_scale*cscale}
Cw_tap7_n tap7_n vss {cwire*wire_scale*cscale}
Cw_tap7 tap7 vss {cwire*wire_scale*cscale}
Cw_tap8_p tap8_p vss {cwire*wire_scale*cscale}
Cw_tap8_n tap8_n vss {cwire*wire_scale*cscale}
Cw_tap8 tap8 vss {cwire*wire_scale*cscale}
Cw_tap9_p tap9_p vss {cwire*wire_scale*cscale}
Cw_tap9_n tap9_n vss {cwire*wire_scale*cscale}
Cw_tap9 tap9 vss {cwire*wire_scale*cscale}
Cw_tap10_p tap10_p vss {cwire*wire_scale*cscale}
Cw_tap10_n tap10_n vss {cwire*wire_scale*cscale}
Cw_tap10 tap10 vss {cwire*wire_scale*cscale}
Cw_tap11_p tap11_p vss {cwire*wire_scale*cscale}
Cw_tap11_n tap11_n vss {cwire*wire_scale*cscale}
Cw_tap11 tap11 vss {cwire*wire_scale*cscale}
Cw_sample0_p sample0_p vss {cwire*wire_scale*cscale}
Cw_sample0_n sample0_n vss {cwire*wire_scale*cscale}
Cw_sample0 sample0 vss {cwire*wire_scale*cscale}
Cw_held0_p held0_p vss {cwire*wire_scale*cscale}
Cw_held0_n held0_n vss {cwire*wire_scale*cscale}
Cw_held0 held0 vss {cwire*wire_scale*cscale}
Cw_s0_p s0_p vss {cwire*wire_scale*cscale}
Cw_s0_n s0_n vss {cwire*wire_scale*cscale}
Cw_sample1_p sample1_p vss {cwire*wire_scale*cscale}
Cw_sample1_n sample1_n vss {cwire*wire_scale*cscale}
Cw_sample1 sample1 vss {cwire*wire_scale*cscale}
Cw_held1_p held1_p vss {cwire*wire_scale*cscale}
Cw_held1_n held1_n vss {cwire*wire_scale*cscale}
Cw_held1 held1 vss {cwire*wire_scale*cscale}
Cw_s1_p s1_p vss {cwire*wire_scale*cscale}
Cw_s1_n s1_n vss {cwire*wire_scale*cscale}
Cw_sample2_p sample2_p vss {cwire*wire_scale*cscale}
Cw_sample2_n sample2_n vss {cwire*wire_scale*cscale}
Cw_sample2 sample2 vss {cwire*wire_scale*cscale}
Cw_held2_p held2_p vss {cwire*wire_scale*cscale}
Cw_held2_n held2_n vss {cwire*wire_scale*cscale}
Cw_held2 held2 vss {cwire*wire_scale*cscale}
Cw_s2_p s2_p vss {cwire*wire_scale*cscale}
Cw_s2_n s2_n vss {cwire*wire_scale*cscale}
Cw_sample3_p sample3_p vss {cwire*wire_scale*cscale}
Cw_sample3_n sample3_n vss {cwire*wire_scale*cscale}
Cw_sample3 sample3 vss {cwire*wire_scale*cscale}
Cw_held3_p held3_p vss {cwire*wire_scale*cscale}
Cw_held3_n held3_n vss {cwire*wire_scale*cscale}
Cw_held3 held3 vss {cwire*wire_scale*cscale}
Cw_s3_p s3_p vss {cwire*wire_scale*cscale}
Cw_s3_n s3_n vss {cwire*wire_scale*cscale}
Cw_sample4_p sample4_p vss {cwire*wire_scale*cscale}
Cw_sample4_n sample4_n vss {cwire*wire_scale*cscale}
Cw_sample4 sample4 vss {cwire*wire_scale*cscale}
Cw_held4_p held4_p vss {cwire*wire_scale*cscale}
Cw_held4_n held4_n vss {cwire*wire_scale*cscale}
Cw_held4 held4 vss {cwire*wire_scale*cscale}
Cw_s4_p s4_p vss {cwire*wire_scale*cscale}
Cw_s4_n s4_n vss {cwire*wire_scale*cscale}
Cw_sample5_p sample5_p vss {cwire*wire_scale*cscale}
Cw_sample5_n sample5_n vss {cwire*wire_scale*cscale}
Cw_sample5 sample5 vss {cwire*wire_scale*cscale}
Cw_held5_p held5_p vss {cwire*wire_scale*cscale}
Cw_held5_n held5_n vss {cwire*wire_scale*cscale}
Cw_held5 held5 vss {cwire*wire_scale*cscale}
Cw_s5_p s5_p vss {cwire*wire_scale*cscale}
Cw_s5_n s5_n vss {cwire*wire_scale*cscale}
.ends
