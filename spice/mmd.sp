.subckt mmd pin rst n0 n1 n2 n3 n4 mc fb vdd vss

* fb toggles at the pin rise inside last_but_one, 1.5 prescaler periods before its segment ends, and
* reset keeps the counter reloading, so the first fb rise after release comes 5 dco cycles ahead of a
* whole period and the window sees it near the reference edge
* n4 is not needed, because n3 and n2 alone give N/4 over N = 15 to 25

* capture and output stages of a tspc flop, rising edge of clk, q = x at the edge
.subckt mmd_flop_back x clk q vdd vss
Npre y clk vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: charges one gate pair within half a period
Neval y x y_mid vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: two-high stack with the whole high phase to fall
Nevalclk y_mid clk vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock foot, smallest load on the clock
Nqup q y vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: q drives at most eight fins of gate
Nqclk q clk q_mid vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: matches the q pull-up
Nqdown q_mid y vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: second device of the q pull-down
Cw_y y vss {cwire*cscale}
Cw_y_mid y_mid vss {cwire*cscale}
Cw_q_mid q_mid vss {cwire*cscale}
.ends

* clocked inverter holding one ratio bit, q = not d while en is high
.subckt mmd_latch d en enb q vdd vss
Nup_d up d vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: the code input sees one gate pair
Nup_en q enb up vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: q has a whole pin period to follow d
Ndown_en q en down vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: small, q is held on its own gate load
Ndown_d down d vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: pairs with the data pull-up
Cw_up up vss {cwire*cscale}
Cw_down down vss {cwire*cscale}
.ends

.subckt mmd_inv a y vdd vss
Nup y a vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: one or two gates of load
Ndown y a vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: as strong as the pull-up at these loads
.ends

* clock for the counter, which moves on the falling edge of pin
Npin_up pin_b pin vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: sixteen fins of clock gate in 15 ps
Npin_down pin_b pin vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: the pin fall starts every count step

* ratio latches, sampled in the pin-low half of the state before fb rises, and open in reset
xhold3 n3 sample sample_b held3_b vdd vss mmd_latch
xhold2 n2 sample sample_b held2_b vdd vss mmd_latch
xhold1 n1 sample sample_b held1_b vdd vss mmd_latch
xhold0 n0 sample sample_b held0_b vdd vss mmd_latch
xheld2 held2_b held2 vdd vss mmd_inv
* sample_raw = sample_slot and pin low and fb low
Nraw_up1 raw_u1 window_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: window_b settles a half period early
Nraw_up2 raw_u2 pin raw_u1 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: the latches open late in the pin-low half anyway
Nraw_up3 sample_raw fb raw_u2 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: third of a slow stack, no timing
Nraw_down1 sample_raw window_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: closes the latches when the slot ends
Nraw_down2 sample_raw pin vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: closes them at the pin rise that moves fb
Nraw_down3 sample_raw fb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps them shut while fb is high
Nsb_up1 sb_u1 rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: reset path, no timing
Nsb_up2 sample_b sample_raw sb_u1 vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: four latch pull-ups of load
Nsb_down1 sample_b sample_raw vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: opens the latches
Nsb_down2 sample_b rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds them open in reset
xsample sample_b sample vdd vss mmd_inv

* segment counter: count0..2 step 100 > 011 > 110 > 001 > 111 > 000 (terminal), and the
* terminal state loads n2, n3, not n2, which enters the sequence N/4 states before the end
* reset holds terminal_b low and stands in for the set bits of the terminal state, so the counter
* reloads the same state on every pin fall until released
Nc0_up_r c0_r rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: reset only, off outside reset
Nc0_up_q c0_u count0 c0_r vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: toggles count0 each step
Nc0_up_t c0_t terminal_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: load path, half a period to settle
Nc0_up_n c0_u held2_b c0_t vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads n2
Nc0_clk count0_x pin_b c0_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock device at the output end of the stack
Nc0_dn_q count0_x count0 c0_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: upper device of the count0 pull-down
Nc0_dn_r count0_x rst c0_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: stands in for count0 of the terminal state
Nc0_dn_t c0_d terminal_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: away from the terminal state
Nc0_dn_n c0_d held2_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads n2 low
xback0 count0_x pin_b count0 vdd vss mmd_flop_back

Nc1_up_r c1_r rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: reset only
Nc1_up_q0 c1_q count0 c1_r vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: count1 = nor(count0, count1) between loads
Nc1_up_q1 c1_u count1 c1_q vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: second of the nor pair
Nc1_up_t c1_t terminal_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: load branch
Nc1_up_n c1_u held3_b c1_t vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads n3
Nc1_clk count1_x pin_b c1_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock device, shared by both pull-up branches
Nc1_dn_q0 count1_x count0 c1_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: parallel pair over the load pair
Nc1_dn_q1 count1_x count1 c1_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: other device of that pair
Nc1_dn_r count1_x rst c1_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: makes the reset reload state-independent
Nc1_dn_t c1_d terminal_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: foot away from the terminal state
Nc1_dn_n c1_d held3_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads n3 low
xback1 count1_x pin_b count1 vdd vss mmd_flop_back

Nc2_up_r c2_r rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: reset only, like count1
Nc2_up_q1 c2_q count1 c2_r vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: count2 = nor(count1, count2) between loads
Nc2_up_q2 c2_u count2 c2_q vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: second of that nor pair
Nc2_up_t c2_t terminal_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: load branch
Nc2_up_n c2_u held2 c2_t vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads not n2
Nc2_clk count2_x pin_b c2_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock device, like count1
Nc2_dn_q1 count2_x count1 c2_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: nor pair in parallel
Nc2_dn_q2 count2_x count2 c2_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: other device of the nor pair
Nc2_dn_r count2_x rst c2_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps the reset reload at the loaded state
Nc2_dn_t c2_d terminal_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: foot away from the terminal state
Nc2_dn_n c2_d held2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: loads not n2 low
xback2 count2_x pin_b count2 vdd vss mmd_flop_back

* terminal_b = not (count0 and count2), and low throughout reset
Nt_up_rst t_u rst vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: reset only, released long before the next pin fall
Nt_up0 terminal_b count0 t_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: six gates of load, settles in a quarter period
Nt_up2 terminal_b count2 t_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: parallel with the count0 pull-up
Nt_dn0 terminal_b count0 t_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: enters the terminal state
Nt_dn2 t_d count2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of that pair
Nt_dn_rst terminal_b rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: forces the reload in reset

* states counted back from the terminal one
xcount2_b count2 count2_b vdd vss mmd_inv
Nl2_up1 last_but_two_b count1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: nand pull-up, three gates of load
Nl2_up2 last_but_two_b count2_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: other nand pull-up
Nl2_dn1 last_but_two_b count1 l2_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: mc has two periods to settle
Nl2_dn2 l2_d count2_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of the nand
Nl1_up1 l1_u count0 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: two-high pull-up on the half-period path to the fb flop
Nl1_up2 last_but_one count2 l1_u vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: matches the upper pull-up
Nl1_dn0 last_but_one count0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: single device leaves the state
Nl1_dn2 last_but_one count2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: parallel with the count0 pull-down
xlast_but_one_b last_but_one last_but_one_b vdd vss mmd_inv

* sample slot: the pin period that follows last_but_two while fb is low
Nw_up1 w_u count1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: parallel pull-ups of the nand
Nw_up2 w_u count2_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: second parallel pull-up
Nw_up3 w_u fb_b vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: third parallel pull-up
Nw_clk window_x pin_b w_u vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: clock device next to the output
Nw_dn1 window_x count1 w_d1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: three-high stack with the whole pin-high half
Nw_dn2 w_d1 count2_b w_d2 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: middle of that stack
Nw_dn3 w_d2 fb_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: foot of that stack
xback_w window_x pin_b window_b vdd vss mmd_flop_back

* fb_b toggles at the pin rise inside last_but_one, and is held low in reset so that fb rests high
Nh_up_rst h_u1 rst vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: four-high pull-up inside the pin-low half
Nh_up_a h_u2 fb_b h_u1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: first xor pair of the stack
Nh_up_b h_u2 last_but_one h_u1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: with fb_b in parallel
Nh_up_c h_u3 fb h_u2 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: second xor pair of the stack
Nh_up_d h_u3 last_but_one_b h_u2 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: with fb in parallel
Nh_clk half_x pin h_u3 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: clock device at the output end of the stack
Nh_dn_a half_x fb_b h_d1 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: two-high pull-down, keeps fb_b low out of last_but_one
Nh_dn_b h_d1 last_but_one vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of that pair
Nh_dn_c half_x fb h_d2 vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: keeps fb_b high out of last_but_one
Nh_dn_d h_d2 last_but_one_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower device of that pair
Nh_dn_rst half_x rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds fb_b low in reset
xback_h half_x pin fb_b vdd vss mmd_flop_back
Nfb_up fb fb_b vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: the window input and seven gates in here
Nfb_down fb fb_b vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: equal edges into the window

* swallow n1 in last_but_two of both segments and n0 in the terminal state while fb is low
Nmc_up_rst mc_u rst vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: head of a four-high pull-up into the prescaler gate
Nmc_up_l2 mc_a last_but_two_b mc_u vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: n1 branch of the pull-up
Nmc_up_n1 mc held1_b mc_a vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: completes the n1 branch
Nmc_up_t mc_b terminal_b mc_u vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: n0 branch of the pull-up
Nmc_up_fb mc_c fb mc_b vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: middle of the n0 branch
Nmc_up_n0 mc held0_b mc_c vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=2.16e-07 pdej=2.16e-07 $ 2 fins: completes the n0 branch
Nmc_dn_rst mc rst vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: holds mc low in reset
Nmc_dn_l2 mc last_but_two_b mc_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: mc has two dco cycles to fall
Nmc_dn_n1 mc held1_b mc_d vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: parallel with last_but_two_b
Nmc_dn_t mc_d terminal_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower group, outside the terminal state
Nmc_dn_fb mc_d fb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower group, while fb is high
Nmc_dn_n0 mc_d held0_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=1.08e-07 pdej=1.08e-07 $ 1 fin: lower group, n0 low

Cw_pin_b pin_b vss {cwire*cscale}
Cw_held3_b held3_b vss {cwire*cscale}
Cw_held2_b held2_b vss {cwire*cscale}
Cw_held1_b held1_b vss {cwire*cscale}
Cw_held0_b held0_b vss {cwire*cscale}
Cw_held2 held2 vss {cwire*cscale}
Cw_raw_u1 raw_u1 vss {cwire*cscale}
Cw_raw_u2 raw_u2 vss {cwire*cscale}
Cw_sample_raw sample_raw vss {cwire*cscale}
Cw_sb_u1 sb_u1 vss {cwire*cscale}
Cw_sample_b sample_b vss {cwire*cscale}
Cw_sample sample vss {cwire*cscale}
Cw_c0_r c0_r vss {cwire*cscale}
Cw_c0_u c0_u vss {cwire*cscale}
Cw_c0_t c0_t vss {cwire*cscale}
Cw_c0_d c0_d vss {cwire*cscale}
Cw_count0_x count0_x vss {cwire*cscale}
Cw_count0 count0 vss {cwire*cscale}
Cw_c1_r c1_r vss {cwire*cscale}
Cw_c1_u c1_u vss {cwire*cscale}
Cw_c1_q c1_q vss {cwire*cscale}
Cw_c1_t c1_t vss {cwire*cscale}
Cw_c1_d c1_d vss {cwire*cscale}
Cw_count1_x count1_x vss {cwire*cscale}
Cw_count1 count1 vss {cwire*cscale}
Cw_c2_r c2_r vss {cwire*cscale}
Cw_c2_u c2_u vss {cwire*cscale}
Cw_c2_q c2_q vss {cwire*cscale}
Cw_c2_t c2_t vss {cwire*cscale}
Cw_c2_d c2_d vss {cwire*cscale}
Cw_count2_x count2_x vss {cwire*cscale}
Cw_count2 count2 vss {cwire*cscale}
Cw_t_u t_u vss {cwire*cscale}
Cw_t_d t_d vss {cwire*cscale}
Cw_terminal_b terminal_b vss {cwire*cscale}
Cw_count2_b count2_b vss {cwire*cscale}
Cw_last_but_two_b last_but_two_b vss {cwire*cscale}
Cw_l2_d l2_d vss {cwire*cscale}
Cw_l1_u l1_u vss {cwire*cscale}
Cw_last_but_one last_but_one vss {cwire*cscale}
Cw_last_but_one_b last_but_one_b vss {cwire*cscale}
Cw_w_u w_u vss {cwire*cscale}
Cw_w_d1 w_d1 vss {cwire*cscale}
Cw_w_d2 w_d2 vss {cwire*cscale}
Cw_window_x window_x vss {cwire*cscale}
Cw_window_b window_b vss {cwire*cscale}
Cw_h_u1 h_u1 vss {cwire*cscale}
Cw_h_u2 h_u2 vss {cwire*cscale}
Cw_h_u3 h_u3 vss {cwire*cscale}
Cw_h_d1 h_d1 vss {cwire*cscale}
Cw_h_d2 h_d2 vss {cwire*cscale}
Cw_half_x half_x vss {cwire*cscale}
Cw_fb_b fb_b vss {cwire*cscale}
Cw_mc_u mc_u vss {cwire*cscale}
Cw_mc_a mc_a vss {cwire*cscale}
Cw_mc_b mc_b vss {cwire*cscale}
Cw_mc_c mc_c vss {cwire*cscale}
Cw_mc_d mc_d vss {cwire*cscale}
.ends
