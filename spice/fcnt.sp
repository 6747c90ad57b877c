.subckt fcnt ck gate rst c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 vdd vss
xgate ck gate clock clock_b vdd vss fcnt_clock_gate

* ripple chain, each bit toggles when the bit below falls
xbit0 clock clock_b rst c0 c0_b vdd vss fcnt_toggle
xbit1 c0 c0_b rst c1 c1_b vdd vss fcnt_toggle
xbit2 c1 c1_b rst c2 c2_b vdd vss fcnt_toggle
xbit3 c2 c2_b rst c3 c3_b vdd vss fcnt_toggle
xbit4 c3 c3_b rst c4 c4_b vdd vss fcnt_toggle
xbit5 c4 c4_b rst c5 c5_b vdd vss fcnt_toggle
xbit6 c5 c5_b rst c6 c6_b vdd vss fcnt_toggle
xbit7 c6 c6_b rst c7 c7_b vdd vss fcnt_toggle
xbit8 c7 c7_b rst c8 c8_b vdd vss fcnt_toggle
xbit9 c8 c8_b rst c9 c9_b vdd vss fcnt_toggle
xbit10 c9 c9_b rst c10 c10_b vdd vss fcnt_toggle

Cw_clock clock vss {cwire*wire_scale*cscale}
Cw_clock_b clock_b vss {cwire*wire_scale*cscale}
Cw_c0_b c0_b vss {cwire*wire_scale*cscale}
Cw_c1_b c1_b vss {cwire*wire_scale*cscale}
Cw_c2_b c2_b vss {cwire*wire_scale*cscale}
Cw_c3_b c3_b vss {cwire*wire_scale*cscale}
Cw_c4_b c4_b vss {cwire*wire_scale*cscale}
Cw_c5_b c5_b vss {cwire*wire_scale*cscale}
Cw_c6_b c6_b vss {cwire*wire_scale*cscale}
Cw_c7_b c7_b vss {cwire*wire_scale*cscale}
Cw_c8_b c8_b vss {cwire*wire_scale*cscale}
Cw_c9_b c9_b vss {cwire*wire_scale*cscale}
Cw_c10_b c10_b vss {cwire*wire_scale*cscale}
.ends

* gate latch and clock gate
* enable follows gate while ck is low and holds while ck is high, so clock carries only whole
* high phases of ck; with gate low, no node of this cell moves
.subckt fcnt_clock_gate ck gate clock clock_b vdd vss
Nsample_p sample_top ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: the least load on ck, and gate_b has half a period to settle
Ngate_bp gate_b gate sample_top vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: the controller's gate line sees two fins in all
Ngate_bn gate_b gate vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: pulls gate_b low as soon as gate rises
Nhold_p enable_top ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: enable has half a ck period to settle
Nenable_p enable gate_b enable_top vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives two nand gates only
Nenable_n enable gate_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds enable low for as long as gate stays low
Nnand_ckp clock_b ck vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps the load on the prescaler output at 5 fins
Nnand_enp clock_b enable vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds clock_b high while the gate is closed
Nnand_enn clock_b enable nand_mid vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: a two-high stack, so twice the fins of each pull-up
Nnand_ckn nand_mid ck vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: matches the enable device in the stack
Nclock_n clock clock_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock drives 3 fins of switch gate in the first bit
Nclock_p clock clock_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: matches the nmos, because clock has a light load

Cw_sample_top sample_top vss {cwire*wire_scale*cscale}
Cw_gate_b gate_b vss {cwire*wire_scale*cscale}
Cw_enable_top enable_top vss {cwire*wire_scale*cscale}
Cw_enable enable vss {cwire*wire_scale*cscale}
Cw_nand_mid nand_mid vss {cwire*wire_scale*cscale}
.ends

* static toggle stage, count changes when clock falls
* master follows count_b while clock is high; count_b takes master_b while clock is low
* count_b is written by master_b and in turn writes master, so the keepers are graded:
* master_b beats the count_b keeper, and the count_b keeper beats the master keeper
.subckt fcnt_toggle clock clock_b rst count count_b vdd vss
Nmaster_n master clock count_b vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: the count_b keeper, not this switch, sets the master write time
Nmaster_p master clock_b count_b vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: passes a full high into master
Nmaster_bn master_b master vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: overdrives the count_b keeper through the slave switch
Nmaster_bp master_b master vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: same margin when count_b must rise
Nkeep_master_n master master_b vss vss nmos_rvt l=500n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 500 nm: at least 5 times weaker than the count_b keeper that overwrites it
Nkeep_master_p master master_b vdd vdd pmos_rvt l=500n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 500 nm: still holds master against the off switches at ff and 110 C
Nreset master rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: only the 500 nm keeper opposes it
Nslave_n count_b clock_b master_b vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: a low switch resistance keeps master_b ahead of the keeper
Nslave_p count_b clock master_b vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: pairs with the nmos of the slave switch
Ncount_n count count_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: drives the next bit's switches and the count pin
Ncount_p count count_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: count only needs to settle before the controller reads it
Nkeep_count_n count_b count vss vss nmos_rvt l=60n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 60 nm: loses to master_b, yet writes master within half a period at 5.5 GHz and ss
Nkeep_count_p count_b count vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 40 nm: the pmos is weaker per fin, so it is shorter than the nmos

Cw_master master vss {cwire*wire_scale*cscale}
Cw_master_b master_b vss {cwire*wire_scale*cscale}
.ends
