.subckt mmd pin rst n0 n1 n2 n3 n4 mc fb vdd vss

* n4 is left open, because n3 and n2 alone tell N/4 = 3 to 6 apart over N = 15 to 25

* tspc back end, q takes x at the rising edge of clk
.subckt mmd_flop_back x clk q vdd vss
Npre y clk vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: charges one gate pair within half a period
Neval y x y_mid vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: has the whole high phase to discharge y
Nevalclk y_mid clk vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: smallest load on the clock
Nqup q y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: q drives at most nine fins of gate
Nqclk q clk q_mid vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: matches the q pull-up
Nqdown q_mid y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of the q pull-down
Cw_y y vss {cwire*wire_scale*cscale}
Cw_y_mid y_mid vss {cwire*wire_scale*cscale}
Cw_q_mid q_mid vss {cwire*wire_scale*cscale}
.ends

* release flop, q takes d at the rising edge of clk
* the master is a latch once clk is high, so a release right at the edge resolves within a few gate
* delays, where a dynamic master holds a mid level for the whole phase and mixes the counter's start
.subckt mmd_flop_release d clk clk_b q vdd vss
Nmi_up mi_u d vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: fast master, which sets the release threshold
Nmi_pclk master clk mi_u vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clock device next to the latch node
Nmi_nclk master clk_b mi_d vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: master follows d within the open half
Nmi_dn mi_d d vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: lower device of that stack
Nmb_up master_b master vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: gain stage of the latch, which sets how fast it resolves
Nmb_dn master_b master vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: its pull-down
Nfb_up fb_u master_b vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: feedback, as strong as the gain stage
Nfb_pclk master clk_b fb_u vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: closes the loop only with clk high
Nfb_nclk master clk fb_d vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: its pull-down partner
Nfb_dn fb_d master_b vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: lower device of the feedback
Nsl_up sl_u master vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: thirteen fins of reset gate within a pin-high half
Nsl_pclk q clk_b sl_u vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clock next to q, so q shares no charge while held
Nsl_nclk q clk sl_d vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: pull-down of the slave
Nsl_dn sl_d master vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: lower device of that stack
Cw_mi_u mi_u vss {cwire*wire_scale*cscale}
Cw_mi_d mi_d vss {cwire*wire_scale*cscale}
Cw_master master vss {cwire*wire_scale*cscale}
Cw_master_b master_b vss {cwire*wire_scale*cscale}
Cw_fb_u fb_u vss {cwire*wire_scale*cscale}
Cw_fb_d fb_d vss {cwire*wire_scale*cscale}
Cw_sl_u sl_u vss {cwire*wire_scale*cscale}
Cw_sl_d sl_d vss {cwire*wire_scale*cscale}
.ends

* clocked inverter holding one ratio bit, q = not d while en is high
.subckt mmd_latch d en enb q vdd vss
Nup_d up d vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: the ratio input sees one gate pair
Nup_en q enb up vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: q has a whole dco cycle to follow d
Ndown_en q en down vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: q is held on its own gate load
Ndown_d down d vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: pairs with the data pull-up
Cw_up up vss {cwire*wire_scale*cscale}
Cw_down down vss {cwire*wire_scale*cscale}
.ends

.subckt mmd_inv2 a y vdd vss
Nup y a vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: ten to fourteen fins of gate
Ndown y a vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: equal edges
.ends

.subckt mmd_inv a y vdd vss
Nup y a vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one or two gates of load
Ndown y a vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as strong as the pull-up at these loads
.ends

* counter clock
Npin_up pin_b pin vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: 33 fins of clock gate
Npin_down pin_b pin vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: the pin fall starts every count step

* reset retimed on the pin rise
* the counter moves on pin falls, so every state bit sees rst_retimed settled for half a pin period
xrelease_rise rst pin pin_b rst_retimed vdd vss mmd_flop_release
xreleased rst_retimed released vdd vss mmd_inv

* every pull-up that reset must cut hangs from this header, which saves a device in each stack
Nrun_head vdd_run rst_retimed vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=4.32e-07 pdej=4.32e-07 $ 4 fins: eleven pull-up devices hang from it

* phase of the release within the pin period
* a release in the pin-low half reaches the rise flop before the fall flop, and the flag then adds one
* swallow in the first pin period of the count, so the start moves in steps of one dco cycle, not two
* the flag takes rst_retimed on the same pin fall as the counter, so the two cannot disagree
xrelease_fall rst pin_b pin rst_fall vdd vss mmd_flop_release
Nsw_up_r sw_u released vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: nand with the pin-high half to settle
Nsw_up_f sw_u rst_fall vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: other pull-up of the nand
Nsw_clk swallow_x pin_b sw_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock device at the output end
Nsw_dn_r swallow_x released sw_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: flag once the rise flop has the release
Nsw_dn_f sw_d rst_fall vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: and the fall flop does not
xswallow swallow_x pin_b swallow_once_b vdd vss mmd_flop_back

* ratio latches
xhold3 n3 sample sample_b held3_b vdd vss mmd_latch
xhold2 n2 sample sample_b held2_b vdd vss mmd_latch
xhold1 n1 sample sample_b held1_b vdd vss mmd_latch
xhold0 n0 sample sample_b held0_b vdd vss mmd_latch
xheld2 held2_b held2 vdd vss mmd_inv

* sample slot
* the latches open in the pin-high half of last_but_two while fb is low, and in reset
* no state after the slot uses a ratio bit before fb rises, and n changes only after fb has risen, so
* a new N starts exactly at an fb rise
Nsr_up1 sr_u1 last_but_two_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: slow three-high nor, a whole pin-high half to open
Nsr_up2 sr_u2 fb_int sr_u1 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: middle of that stack
Nsr_up3 sample_raw pin_b sr_u2 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock at the output end
Nsr_dn1 sample_raw last_but_two_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: shuts the latches outside last_but_two
Nsr_dn2 sample_raw fb_int vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: shuts them while fb is high
Nsr_dn3 sample_raw pin_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: shuts them at the pin fall
Nsb_up sample_b sample_raw vdd_run vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: four latch pull-ups of load
Nsb_dn sample_b sample_raw vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: opens the latches
Nsb_rst sample_b rst_retimed vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds them open in reset, no timing
xsample sample_b sample vdd vss mmd_inv

* segment counter
* count0..2 step 011, 100, 001, 110, 000 and 111 (terminal), and the terminal state loads n2, n3 and
* not n2, which enters the sequence N/4 states before its end
* reset holds terminal_b low and stands in for the set bits of the terminal state, so the counter
* reloads the same state on every pin fall until released
Nc0_up_q c0_u count0 vdd_run vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: toggles count0 each step
Nc0_up_t c0_t terminal_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: load path, half a period to settle
Nc0_up_n c0_u held2_b c0_t vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads n2
Nc0_clk count0_x pin_b c0_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock device at the output end of the stack
Nc0_dn_q count0_x count0 c0_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: upper device of the count0 pull-down
Nc0_dn_r count0_x rst_retimed c0_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: stands in for count0 of the terminal state
Nc0_dn_t c0_d terminal_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: away from the terminal state
Nc0_dn_n c0_d held2_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads n2 low
xcount0 count0_x pin_b count0 vdd vss mmd_flop_back

Nc1_up_q0 c1_q count0 vdd_run vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: count1 = nor(count0, count1) between loads
Nc1_up_q1 c1_u count1 c1_q vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: second of the nor pair
Nc1_up_t c1_t terminal_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: load branch
Nc1_up_n c1_u held3_b c1_t vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads n3
Nc1_clk count1_x pin_b c1_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock device, shared by both pull-up branches
Nc1_dn_q0 count1_x count0 c1_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: parallel group over the load pair
Nc1_dn_q1 count1_x count1 c1_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: other device of that group
Nc1_dn_r count1_x rst_retimed c1_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: makes the reset reload independent of the state
Nc1_dn_t c1_d terminal_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: foot away from the terminal state
Nc1_dn_n c1_d held3_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads n3 low
xcount1 count1_x pin_b count1 vdd vss mmd_flop_back

Nc2_up_q1 c2_q count1 vdd_run vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: count2 = nor(count1, count2) between loads
Nc2_up_q2 c2_u count2 c2_q vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: second of that nor pair
Nc2_up_t c2_t terminal_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: load branch of count2
Nc2_up_n c2_u held2 c2_t vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads not n2
Nc2_clk count2_x pin_b c2_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock device, like count1
Nc2_dn_q1 count2_x count1 c2_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: nor pair in parallel
Nc2_dn_q2 count2_x count2 c2_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: other device of the nor pair
Nc2_dn_r count2_x rst_retimed c2_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps the reset reload at the loaded state
Nc2_dn_t c2_d terminal_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: foot away from the terminal state
Nc2_dn_n c2_d held2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads not n2 low
xcount2 count2_x pin_b count2 vdd vss mmd_flop_back

* terminal state
Nt_up0 terminal_b count0 vdd_run vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: six gates of load, settles in a quarter period
Nt_up2 terminal_b count2 vdd_run vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: parallel with the count0 pull-up
Nt_dn0 terminal_b count0 t_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: enters the terminal state
Nt_dn2 t_d count2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of that pair
Nt_dn_rst terminal_b rst_retimed vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: forces the reload in reset

* last_but_two
xcount2_b count2 count2_b vdd vss mmd_inv
Nl2_up1 last_but_two_b count1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: nand pull-up, five gates of load
Nl2_up2 last_but_two_b count2_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: other nand pull-up
Nl2_dn1 last_but_two_b count1 l2_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: a pin-low half to settle
Nl2_dn2 l2_d count2_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of the nand
xlast_but_two last_but_two_b last_but_two vdd vss mmd_inv

* fb toggles at the pin fall that ends last_but_two, and rests high in reset
* the window takes fb on the next ck rise only if fb arrives 70 ps ahead of it at ss and 6 GHz, so fb
* rises one clocked-inverter stage after the pin fall, and a clocked inverter holds fb without the
* glitch of a tspc output
Nfm_up_a fm_u2 fb_b vdd_run vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: first xor pair of a three-high stack with a pin-high half
Nfm_up_b fm_u2 last_but_two vdd_run vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: with fb_b in parallel
Nfm_up_c fm_u3 fb_int fm_u2 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: second xor pair of the stack
Nfm_up_d fm_u3 last_but_two_b fm_u2 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: with fb_int in parallel
Nfm_pclk fb_next_b pin_b fm_u3 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: opens the master while pin is high
Nfm_nclk fb_next_b pin fm_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: its pull-down partner
Nfm_dn_a fm_d fb_b fm_d1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps fb high outside last_but_two
Nfm_dn_b fm_d1 last_but_two vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of that pair
Nfm_dn_c fm_d fb_int fm_d2 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: raises fb from low in last_but_two
Nfm_dn_d fm_d2 last_but_two_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of the second pair
Nfm_dn_rst fm_d rst_retimed vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds fb high in reset
Nfs_up fs_u fb_next_b vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: charges fs_u while pin is high
Nfs_pclk fb pin fs_u vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=3.24e-07 pdej=3.24e-07 $ 3 fins: next to fb, so fs_u never shares charge with a held fb
Nfs_nclk fb pin_b fs_d vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: fb falls after pin_b, which only lengthens the high time
Nfs_dn fs_d fb_next_b vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: lower device of the fb pull-down
xfb_b fb fb_b vdd vss mmd_inv
xfb_int fb_b fb_int vdd vss mmd_inv2

* swallows
* n1 is swallowed in last_but_two while fb is high and in last_but_one while fb is low, n0 in the
* terminal state while fb is low, and the flag adds one after a release in the pin-low half
* no swallow falls between an fb rise and the state that reset reloads, so the first period after a
* release counts like the later ones
Nmc_up_n1 mc_n1 held1_b vdd_run vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: head of the n1 branches into the prescaler gate
Nmc_up_l2 mc_l2 last_but_two_b mc_n1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: last_but_two branch
Nmc_up_l2fb mc fb_b mc_l2 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: completes it while fb is high
Nmc_up_c0 mc_c0 count0 mc_n1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: last_but_one branch, count0 low
Nmc_up_c2 mc_c2 count2 mc_c0 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: and count2 low
Nmc_up_l1fb mc fb_int mc_c2 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: completes it while fb is low, five high with two pin halves to rise
Nmc_up_t mc_t terminal_b vdd_run vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: n0 branch
Nmc_up_tfb mc_tfb fb_int mc_t vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: middle of the n0 branch
Nmc_up_n0 mc held0_b mc_tfb vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: completes the n0 branch
Nmc_up_sw mc swallow_once_b vdd_run vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: the flag's swallow, a whole pin-low half to rise
Nmc_dn_rst mc rst_retimed vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds mc low in reset
Nmc_dn_n1 mc held1_b mc_d1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: n1 low
Nmc_dn_l2 mc last_but_two_b mc_d0 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: outside last_but_two
Nmc_dn_l2fb mc fb_b mc_d0 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: or fb low
Nmc_dn_c0 mc_d0 count0 mc_d1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: and outside last_but_one
Nmc_dn_c2 mc_d0 count2 mc_d1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: by count2
Nmc_dn_l1fb mc_d0 fb_int mc_d1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: or fb high
Nmc_dn_t mc_d1 terminal_b mc_d2 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: outside the terminal state
Nmc_dn_tfb mc_d1 fb_int mc_d2 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: or fb high
Nmc_dn_n0 mc_d1 held0_b mc_d2 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: or n0 low
Nmc_dn_sw mc_d2 swallow_once_b vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: foot under four devices in series

Cw_pin_b pin_b vss {cwire*wire_scale*cscale}
Cw_rst_retimed rst_retimed vss {cwire*wire_scale*cscale}
Cw_released released vss {cwire*wire_scale*cscale}
Cw_rst_fall rst_fall vss {cwire*wire_scale*cscale}
Cw_sw_u sw_u vss {cwire*wire_scale*cscale}
Cw_sw_d sw_d vss {cwire*wire_scale*cscale}
Cw_swallow_x swallow_x vss {cwire*wire_scale*cscale}
Cw_swallow_once_b swallow_once_b vss {cwire*wire_scale*cscale}
Cw_vdd_run vdd_run vss {cwire*wire_scale*cscale}
Cw_held3_b held3_b vss {cwire*wire_scale*cscale}
Cw_held2_b held2_b vss {cwire*wire_scale*cscale}
Cw_held1_b held1_b vss {cwire*wire_scale*cscale}
Cw_held0_b held0_b vss {cwire*wire_scale*cscale}
Cw_held2 held2 vss {cwire*wire_scale*cscale}
Cw_sr_u1 sr_u1 vss {cwire*wire_scale*cscale}
Cw_sr_u2 sr_u2 vss {cwire*wire_scale*cscale}
Cw_sample_raw sample_raw vss {cwire*wire_scale*cscale}
Cw_sample_b sample_b vss {cwire*wire_scale*cscale}
Cw_sample sample vss {cwire*wire_scale*cscale}
Cw_c0_u c0_u vss {cwire*wire_scale*cscale}
Cw_c0_t c0_t vss {cwire*wire_scale*cscale}
Cw_c0_d c0_d vss {cwire*wire_scale*cscale}
Cw_count0_x count0_x vss {cwire*wire_scale*cscale}
Cw_count0 count0 vss {cwire*wire_scale*cscale}
Cw_c1_q c1_q vss {cwire*wire_scale*cscale}
Cw_c1_u c1_u vss {cwire*wire_scale*cscale}
Cw_c1_t c1_t vss {cwire*wire_scale*cscale}
Cw_c1_d c1_d vss {cwire*wire_scale*cscale}
Cw_count1_x count1_x vss {cwire*wire_scale*cscale}
Cw_count1 count1 vss {cwire*wire_scale*cscale}
Cw_c2_q c2_q vss {cwire*wire_scale*cscale}
Cw_c2_u c2_u vss {cwire*wire_scale*cscale}
Cw_c2_t c2_t vss {cwire*wire_scale*cscale}
Cw_c2_d c2_d vss {cwire*wire_scale*cscale}
Cw_count2_x count2_x vss {cwire*wire_scale*cscale}
Cw_count2 count2 vss {cwire*wire_scale*cscale}
Cw_t_d t_d vss {cwire*wire_scale*cscale}
Cw_terminal_b terminal_b vss {cwire*wire_scale*cscale}
Cw_count2_b count2_b vss {cwire*wire_scale*cscale}
Cw_last_but_two_b last_but_two_b vss {cwire*wire_scale*cscale}
Cw_last_but_two last_but_two vss {cwire*wire_scale*cscale}
Cw_l2_d l2_d vss {cwire*wire_scale*cscale}
Cw_fm_u2 fm_u2 vss {cwire*wire_scale*cscale}
Cw_fm_u3 fm_u3 vss {cwire*wire_scale*cscale}
Cw_fb_next_b fb_next_b vss {cwire*wire_scale*cscale}
Cw_fm_d fm_d vss {cwire*wire_scale*cscale}
Cw_fm_d1 fm_d1 vss {cwire*wire_scale*cscale}
Cw_fm_d2 fm_d2 vss {cwire*wire_scale*cscale}
Cw_fs_u fs_u vss {cwire*wire_scale*cscale}
Cw_fs_d fs_d vss {cwire*wire_scale*cscale}
Cw_fb_b fb_b vss {cwire*wire_scale*cscale}
Cw_fb_int fb_int vss {cwire*wire_scale*cscale}
Cw_mc_n1 mc_n1 vss {cwire*wire_scale*cscale}
Cw_mc_l2 mc_l2 vss {cwire*wire_scale*cscale}
Cw_mc_c0 mc_c0 vss {cwire*wire_scale*cscale}
Cw_mc_c2 mc_c2 vss {cwire*wire_scale*cscale}
Cw_mc_t mc_t vss {cwire*wire_scale*cscale}
Cw_mc_tfb mc_tfb vss {cwire*wire_scale*cscale}
Cw_mc_d0 mc_d0 vss {cwire*wire_scale*cscale}
Cw_mc_d1 mc_d1 vss {cwire*wire_scale*cscale}
Cw_mc_d2 mc_d2 vss {cwire*wire_scale*cscale}
.ends
