Design review
=============

The plan was reviewed before design work by reviewers who were given only the requirements and
the plan. Each row below is a case that broke the plan, with its severity, the fix that was made
and the test or run that covers it. Rows DR-1 to DR-10 come from the review of the first plan.
Rows R2-1 to R2-5 come from a second review, which worked cases by reading only. Rows C-1 onward
come from the review of the changed plan (the 11-bit counter, divide-by-2 counting, the band step
by band code, the restore of I on window entry and the held KI). Rows RV-1 to RV-8 come from the
review of the first closed loop on transistors, and rows CP-1 to CP-6 from the review of the plan
that was changed for them. Rows S-1 to S-7 come from a review of the fine-gear pairs and the
climbing band search, made by a reviewer given only the requirements and the changed plan, who
worked each case against the register-transfer description. Rows L-1 onward come from the
project's own runs. Rows PC2-1 to PC2-12 come from the review of the plan as changed for the
model, the frequency-seeking coarse gear and the shift rules, made by a reviewer given only the
requirements and that plan, who worked each case by hand. Rows RV3-1 to RV3-11 come from the
review of the landed design with wire loads doubled, the crossings and the noise budget, whose
reviewers worked cases by reading and by small per-cycle simulations of their own, and rows CP3-1 to
CP3-6 from the review of the plan as changed after it for tracking on the prop bank, made by one
reviewer given only the requirements and that plan. A row whose fix belongs to a later step of
the plan's order of work names that step in its last column.

.. list-table::
   :header-rows: 1
   :widths: 8 42 10 22 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The divider takes a new N three readings after the decision, so a controller that blanks only
       one reading shifts twice from 1.5 DCO cycles early and cycles 2, 2, 2, 3, 4, 4, 4, 3 without
       four slice-3 readings in a row.
     - Breaks lock
     - The two readings after a shift make no shift and no KA step.
     - Loop filter testbench (one shift, two blanked readings, fine lock by reading 8 from 1.48
       cycles early and late); behavioural loop runs from 1.5 cycles early and late.
   * - DR-2
     - The detector sign was read as ref early, so fine gear drove the phase away.
     - Breaks lock
     - bb = 1 means feedback early, so every code falls. Every code rises with frequency.
     - bbpd bench (fbc 5 ps ahead of and behind ref); transistor loop at tt.
   * - DR-3
     - Counting high taps read the falling edge of fb as a mirrored window and could set a false
       fine lock.
     - Breaks lock
     - The reading is the run of high boundaries from s0, and s0 low reads 0.
     - window bench (ref swept over a reference period in 0.25 T steps); loop filter testbench
       (pattern 111000 reads 0).
   * - DR-4
     - Coarse gear had no damping, so at ss the phase crossed the window near one cycle a reading
       and the swing grew until band rescue.
     - Breaks lock
     - KC halves at each change of side from 16 to 1 LSB, and I is preset from the trim counts.
       The model then showed that stepping by the reading cancels when a preset error of 40 codes
       or more carries the edge round the reference period, so the coarse gear now steps towards
       the side the edge left by and takes the mean at a turn (doc/loop_filter.rst).
     - Model bench (192 cold starts from 16 phases at N = 16, 20, 21 and 24 with no preset error
       and one band step each way, cut at the trim's range, and a sweep of preset errors in steps
       of 8 codes; row lock_time at every corner). Loop filter testbench (coarse stretches, wraps,
       turns).
   * - DR-5
     - Acceleration steps of 4 LSB left a frequency error that fine gear removed only after the
       phase had left the window.
     - Breaks lock
     - KA is 1 LSB and halves at reversals. Fine gear starts at KI = 1/16 LSB and halves every 8
       readings to the tracking KI.
     - Behavioural loop, 400 cycles from the 300 ps start. The transistor loop prints its final
       frequency error.
   * - DR-6
     - With 6 fractional bits and a 4-bit prop, the proportional to integral ratio stays below
       what 1 dB of peaking needs.
     - Blocks peaking
     - I has 10 fractional bits. The tracking KI is set with KP by the trim.
     - model bench. At one or two prop units the smallest integral step, 2^-10 LSB, still gives 1.1
       to 3.3 dB of peaking (doc/failures.rst), so 10 fractional bits are not enough where the
       bandwidth row is met; listed in signoff/pending.
   * - DR-7
     - prop = 8 plus or minus KP in 4 bits wraps for KP of 8 and above.
     - Breaks lock
     - prop has 6 bits and rests at 32, KP is clamped to 1..15, and every code is range-checked.
     - Loop filter testbench (KP 0..15 with both bb values); assertions in the RTL.
   * - DR-8
     - Counting fb edges over 64 cycles resolves 1.56 %, so the trim could read zero counts at ff.
     - Blocks bandwidth
     - fcnt counts prescaler periods with a gate synchronised on its clock. ERR_CAL below 8 counts.
     - fcnt bench (row count_past_10_bits at every corner and at 0 and 110 C). Trim counts at
       every divide ratio in the gista_ctrl testbench; logic bench (kp within 15 % of the plant's
       at the slow and fast plant scales). The gate phase stepped through one period is not a logic
       bench case.
   * - DR-9
     - Measuring every band inside the loop bench took about 37 minutes.
     - Blocks rows by time-out
     - The loop bench measures only the preset band and the block delays. The dco bench runs once
       for each temperature end.
     - CI prints each bench's ngspice minutes.
   * - DR-10
     - The 300 ps start lies on the boundary of slices 1 and 2 at 5.0 GHz, so the branch taken
       depends on tap offsets.
     - Blocks model agreement by chance
     - The model carries each boundary's measured offset from fbc, measured to 0.1 ps by the loop
       bench beside the transistor run. Its DCO was for a time scaled to the transistor landing run,
       which at ss lay 600 ppm below the band's own runs; it now comes from settled block runs at the
       loop's step with no scaling (RV3-6).
     - Loop bench (readings of edges 0 to 5 of both runs, model_error_pct, and the same with every
       boundary moved 0.1 T later and earlier; row model_agreement at every corner).
   * - R2-1
     - Nothing aligned the divider to ref at start, so coarse gear could drive I to an end, step the
       band and let the codes drift upwards, while one lucky start phase passed.
     - Breaks lock (cold start)
     - While acquiring, a reading that enters the window after 0 or 6 restores I to its target
       (the preset, or the last fine-gear I after a loss of lock). Releasing the divider reset on a
       ref edge and the lock-time run from 16 phases wait for the sequencer and the model.
     - Loop filter testbench (restore on entry); gista_ctrl testbench (divider reset released on
       a ref edge, starts from several first-edge phases); mmd bench (row first_edge_in_window).
       Model bench (cold starts from 16 phases at every corner, row lock_time).
   * - R2-2
     - Four slice-3 readings set fine-locked with up to 4 ps a cycle of frequency error left, so
       lock was declared and lost about 100 cycles later.
     - Breaks lock
     - KI holds 1/16 LSB until bb has changed sign twice in fine gear. The lock detector's count
       waits for the same condition.
     - Lock detector testbench (32 readings counted only after two sign changes); gista_ctrl
       testbench.
   * - R2-3
     - fcnt counts prescaler periods, and at odd N mmd makes the prescaler divide by 3 once a
       frame, so calibration counts were about 5 % wrong at N = 21.
     - Breaks calibration at odd N
     - mmd holds mc low in reset, and the controller must hold mmd in reset while the gate is open
       and expect N/2 periods a reference cycle.
     - mmd bench (reset); gista_ctrl testbench (bring-up at every ratio from 16 to 24, odd
       ratios counted at divide by 2).
   * - R2-4
     - A 10-bit counter wraps in the 128-cycle trim at 4.0 GHz (1024 counts) and above.
     - Breaks calibration at 4.0 GHz
     - fcnt has 11 bits (c0..c10), and the controller's counts and targets must too.
     - fcnt bench (rows count_past_10_bits at every corner and at 0 and 110 C, count_holds_1us at
       ff and 110 C); gista_ctrl testbench (11-bit counts and targets, N = 16 and N = 24).
   * - R2-5
     - A band step while tracking recentred I, which left a 0.275 band error (about 50 ps a
       reference cycle) that fine gear could not hold.
     - Breaks lock (temperature drift)
     - A band step moves I by band_code, measured in the trim, and restarts KI at 1/16 LSB. Band
       steps happen only while fine-locked.
     - Loop filter testbench (band step up and down); gista_ctrl testbench (band_code from a
       128-cycle count in the neighbour band, drift case forcing a band step); logic bench (six
       drift cases on the model, with band_code written 14 codes off in two of them).
   * - C-1
     - At 4.0 GHz and ff the preset can be 13 LSB off. Holding KI at 1/16 LSB until two sign
       changes takes about 360 readings, past the lock-time limit, and the phase swings past the
       window for KP below about 13. Restoring the stale preset repeats the path.
     - Blocks lock_time, breaks lock at low KP
     - After a loss of lock the restore target is the last fine-gear I. The starting KI set by the
       trim as a share of the frequency waits for the trim.
     - Loop filter testbench (restore after loss of lock; a preset 10 LSB off removed inside
       slice 3). The trim sets the acquisition pair from the measured fine LSB (gista_ctrl
       testbench at the ss and ff plant scales).
   * - C-2
     - band_code from a short count can be 60 % off or exceed 255, and a band step while acquiring
       made the restore target stale, so the loop cycled between coarse gear and the window.
     - Breaks lock
     - Band steps happen only while fine-locked. band_code must come from a 128-cycle count.
     - Loop filter testbench (no band step while acquiring); gista_ctrl testbench (band_code
       from a 128-cycle count).
   * - C-3
     - A plain binary search can leave the preset up to one band above mid, at 271 to 304, outside
       the code range.
     - Breaks lock for about 28 % of targets
     - The search must pick the nearer of two bands and move the band when the preset falls
       outside 32 to 223.
     - gista_ctrl testbench (uniform band steps of 4 and 7 % at three plant scales, preset kept in
       32 to 223).
   * - C-4
     - If the transistor figure were the lock detector's flag, lock could come no earlier than
       reading 40 of the 40-cycle run.
     - Blocks the lock rows
     - locked means fine gear held to the end of the run with fine-locked set, and the lock
       detector is judged in the model.
     - Loop bench (locked, fine_gear_cycle).
   * - C-5
     - mmd counts a whole N after reset and presc23 has no reset, so the first fb comes 0 to 2 DCO
       cycles late and every start needs coarse gear (9 to 13 readings).
     - Minor
     - mmd takes its reset release on pin edges and launches fb so that the first fbc lands in
       slices 2 to 4.
     - mmd bench (row first_edge_in_window at every corner and at 0 and 110 C).
   * - RV-1
     - A 300 ps phase step at tt: each of three shifts also stepped I, which ended 1.5 LSB high,
       beyond the reach of the proportional path. The 40-cycle run ended 991 ppm off with the
       phase still slewing 3 to 4 ps a cycle.
     - Breaks settling
     - Shifts are phase-only. Fine gear enters with the acquisition pair (CP-1).
     - Loop filter testbench (no I change on shifts). Loop bench at every corner (row settled,
       freq_error_ppm).
   * - RV-2
     - 300 ps is the boundary of slices 1 and 2 at 5.0 GHz, and after one shift that of slices 2
       and 3, while the window bench bisected only to 1.56 ps from a lighter ref driver.
     - Blocks model agreement by chance
     - The window bench bisects each boundary to 0.1 ps from the loop's refrx and ref load. The
       loop bench prints each reading's distance to its nearest boundary.
     - window bench (bound0_t to bound5_t, row window_boundaries at every corner and at 0 and
       110 C); loop bench (margin_eXX_ps, the model's boundaries to 0.1 ps, and the agreement run
       with every boundary moved 0.1 T each way).
   * - RV-3
     - No device carried junction areas, so drains had no junction capacitance. Per-fin areas moved
       the detector offset from -0.06 ps to +3.1 ps at tt.
     - Voids every trim
     - Every device carries asej, adej, psej and pdej from its fin count by the rule given in the
       README. Every trim was redone with them.
     - tests/test_netlist.py checks every device in spice/ and bench/. Every block bench and the
       loop were run again (rows detector_offset, window_boundaries, duty_low, duty_high).
   * - RV-4
     - The fine bank's small bits were sized for one parasitic. At twice cwire the step from code
       127 to 128 was 5.4 LSB.
     - Breaks the fine gear under wire loads
     - Bit k of the fine and prop banks is one instance with fins, capacitor, wire load and
       junction areas scaled by 2^k.
     - fine bench (row fine_dnl at cwire and twice cwire, at every corner; 0.55 LSB at ff and
       twice cwire is listed in signoff/pending).
   * - RV-5
     - Benches loaded blocks lightly (ck with 10 fins in the dco bench against 25 in the loop, ref
       with 14 fins against 30, refrx fed at twice the loop's swing, window latches held 0.3 ns
       against 2 ns). The driver bench and the loop picked different codes for 5.0 GHz.
     - Rows judged on wrong loads
     - bench/loads.sp holds one set of sources and loads taken from the loop (ck_load and the
       reference source and load). The driver bench and the loop use one tuning deck
       (gista/tuning.py).
     - dco, driver, fine, window, bbpd and refrx benches; loop bench (preset codes).
   * - RV-6
     - The corners paired ss with 110 C and ff with 0 C, and fcnt failed at ss and 110 C.
     - Rows unproven at half the range
     - Rows of the binding benches carry at = {temp = [0, 110]}. fcnt is static.
     - Rows with at = {temp = [0, 110]} for the dco, driver, window, bbpd, fcnt, mmd, refrx,
       presc23 and fcnt_rating benches (at the slow and fast corners, and at every corner for the
       dco, refrx and rating rows); row count_holds_1us at ff and 110 C. The crossings are under
       key crossings in signoff/pending.
   * - RV-7
     - The transistor loop took 29.3 to 29.6 CPU minutes a corner, and settling, the static fcnt
       and junction areas add to it.
     - Blocks the settling run
     - The transistor loop's CPU minutes are measured at each landing. The two-run form is built
       only if a corner exceeds 30 minutes. The behavioural loop (make loop-behavioural) runs the
       same RTL and gains with the DCO fitted to the corner's tuning runs.
     - CI prints each bench's CPU minutes (scripts/bench_minutes.py).
   * - RV-8
     - mmd and fcnt came from a generator that was not committed, with one comment repeated on
       every device.
     - Blocks every later edit
     - Both are written by hand with private cell subcircuits and named nodes.
     - spice/mmd.sp and spice/fcnt.sp, with the mmd and fcnt benches.
   * - CP-1
     - With only the prop bank in fine gear the phase crossed zero about 85 ps late, and the run
       ended about 1,200 ppm off.
     - Blocks settling at every corner
     - Fine gear enters with an acquisition pair (a fine-bank step kept out of I, and an integral
       step near one eighth of it) that halves at each reversal of bb down to the tracking pair.
     - Loop filter testbench (acquisition pair halving to the tracking pair). Loop bench (row
       settled).
   * - CP-2
     - A drift-gated acceleration step still fired on a pure phase step when the slice boundaries
       were uneven.
     - Blocks settling
     - Shifts are phase-only and the acceleration step in I is dropped.
     - Loop filter testbench (shifts are phase-only).
   * - CP-3
     - Noiseless block transients give the model a detector gain set by its dither only, so
       bandwidth and peaking are wrong.
     - Blocks bandwidth and peaking
     - Seeded jitter at fbc and on the DCO phase in the model (plusargs dco_jitter and fbc_jitter),
       sized from the corner's noise estimate.
     - model bench (bw_mhz, peaking_db with the corner's noise from ``gista/noise``) and noise bench
       (rj_ps). The bandwidth is 31 to 50 MHz with the present tracking step and misses its row,
       which is listed in signoff/pending with three changes tried (doc/failures.rst).
   * - CP-4
     - band_code from a 64-cycle count is good to about 8 %, so a band step while tracking walked
       the phase out of the window.
     - Breaks lock
     - A band step re-enters the acquisition pair, loss of lock is held off until bb has changed
       sign twice, and band_code is corrected by the change in I that the loop settled to.
     - Loop filter testbench (band step re-entering acquisition, hold-off, band code correction);
       gista_ctrl testbench (drift case); logic bench (drift cases on the model, band_code 14
       codes off, one band step, no loss of lock in the hold-off).
   * - CP-5
     - 2^k literal unit copies put about 1,300 devices in the loop.
     - Blocks the runs
     - Bit k is one instance with every parameter scaled by 2^k.
     - dco and fine benches; CPU minutes printed by CI.
   * - CP-6
     - Every divide ratio lies inside the bands, so no error case existed, and a search for
       6.0 GHz at ss probed a band above the counter's rating.
     - Minor
     - The target field takes targets outside every band. The search climbs from band 0 and never
       probes above 1.07 times the target, and refuses targets above 6.5 GHz. presc23 and fcnt are
       rated for 7.5 GHz.
     - gista_ctrl testbench (1.0 GHz target ends in ERR_RANGE, highest probe at every ratio);
       rows prescaler_rating and counter_rating; model bench (bring-up code returns ERR_RANGE for
       n = 4, row bringup_range_error, and the highest search probe for n = 26 at every corner);
       logic bench (search cases at the slow and fast plant scales).
   * - S-1
     - A frequency error larger than the acquisition step at entry left the integral idle while
       the phase slewed, so the pair ran down to the tracking pair with the error still there.
     - Blocks settling
     - The entry integral starts after 12 readings of one sign, or at a band step.
     - Loop filter testbench (entry integral).
   * - S-2
     - The integral wound up during the first slew and overshot at the first reversal.
     - Blocks settling
     - A reversal applies one and a half steps the other way, and the integral rests on the
       reversal reading and the next.
     - Loop filter testbench (acquisition pair table); loop bench (row settled).
   * - S-3
     - With a slice 3 boundary moved inwards, shifts alternated on its two sides and the edge
       never stayed in slice 3.
     - Breaks lock
     - Once fine gear has run, or a shift has carried the edge across slice 3, readings in slices
       2 to 4 run PI until one falls outside them.
     - Loop filter testbench (a shift across slice 3 is not undone).
   * - S-4
     - A ceiling given as a band number let the search probe above the prescaler's rating at
       the fast corner.
     - Breaks calibration
     - The search climbs by count-based steps and no probe passes 1.07 times the target.
     - gista_ctrl testbench (highest probe for every case, failing prescaler case).
   * - S-5
     - The APB writes at 250 MHz cost eight transistor cycles, and a lock flag raised by the
       32-reading detector could come no earlier than the end of the run.
     - Blocks the loop's minutes
     - The loop bench runs the reference at 1 GHz while the registers are written, stops its
       landing run at the first decision, and takes locked as fine gear held (C-4).
     - Loop bench (CPU minutes printed).
   * - S-6
     - A held divider left the bring-up with no sign that it had finished.
     - Minor
     - STATUS carries a done bit.
     - gista_ctrl testbench (n = 25 and 26).
   * - S-7
     - The DCO frequency moves with the simulator's largest time step (scratch runs of the tuning deck at tt, band 21, fine 175:
       4.9922 GHz at 4 ps, 4.9979 GHz at 2 ps, 4.9993 GHz at 1 ps), so a fit and the loop must use
       one step.
     - Blocks model agreement
     - The tuning deck, the fit's DCO runs and the loop all run at one step, now 3.83 ps, because
       at 4 ps the ring pulls towards the time grid (RV3-6).
     - tests/test_tuning.py (step of the tuning deck), tests/test_fit.py (the settled run's step).
       The loop bench measures the model's preset band at the loop's step (gista/fit.py).
   * - L-1
     - In a testbench of the loop filter around an ideal phase model, reversals a reading or two
       apart halved the pair down to the tracking pair before the integral had taken up a
       frequency error of 0.3 fine LSB or more (117 misses in 792 cases), and the halvings left to
       the acquisition integral after the proportional step reached the prop bank kept bb in runs
       of four to six readings, so the behavioural loop at ss changed sign only three times in its
       last 16 cycles.
     - Blocks settling
     - A halving of the pair waits for five readings after the last one, and the integral takes the
       tracking step once the proportional step is on the prop bank (21 misses in 792 cases, the
       transistor loop settled at every corner).
     - Loop filter testbench (pair table over 40 readings); behavioural loop at tt, ss and ff and
       the transistor loop (row settled).
   * - PC2-1
     - For any preset from 32 to 223, one direction of a full band step (about 176 codes) needs a
       fine code outside 0 to 255, which no coarse gear can reach without a band step, and a test
       cut at the trim's range of 32 to 223 exercises only about 95 codes for a preset near 128.
     - Breaks lock (hidden by the cut)
     - None in the loop filter. A target beyond the fine range is reached by a band step once the
       loop is fine-locked on the rail. The model bench states its cut and sweeps every error up to
       it.
     - Logic bench (preset_fast and preset_slow cut at the fine range, preset cases cut at 32 to
       223; preset_slow locks with one band step and is listed as a miss of its no-band-step check);
       model bench (preset sweep).
   * - PC2-2
     - The ramp of a turn needs about twice the error plus KC, more than the fine range for a full
       band step, and the mean at a turn is biased by KC/2 in the ramp's direction.
     - Minor
     - I saturates at 0 and 255 (never wraps). The bias is left to the finer KC and the fine gear.
     - Loop filter testbench (turns); model bench (preset sweep).
   * - PC2-3
     - A shift decided at the exit can land after two readings outside, which then counts as a
       turn, so KC can halve to 1 LSB without a real turn (worked case at ff, N = 16).
     - Breaks lock
     - Tried in the model (a return within four readings of a shift is no turn, and one reading
       outside puts I back to its value at the exit). In scratch sweeps of the synthetic plants, 65
       to 110 of 1408 cold starts a plant failed with it, against none without, so it was not taken.
     - make model-sweep (synthetic plants); model bench (preset sweep at every corner).
   * - PC2-4
     - Four slice-3 readings set fine lock with a frequency error left that the shifted-down pair
       cannot hold, and lock is lost (worked case at ss, N = 24, 20 codes).
     - Breaks lock
     - Twelve readings of one bb sign after the pair has shifted down shift it back up a level.
     - Model bench (every cold start must still be locked 200 cycles after the bring-up returns).
   * - PC2-5
     - The restore after a loss of lock throws away a coarse ramp, so a loss caused by a frequency
       error repeats.
     - Breaks lock
     - None. A loss while tracking comes from a phase disturbance far more often than from a
       frequency error, for which the restore is exact, and the shift back up a level (PC2-4)
       keeps lock from being declared with a frequency error left.
     - Model bench (no start loses lock in the 200 cycles after the bring-up).
   * - PC2-6
     - After a band step with band_code 8 % off, an integral held off for twelve readings and a
       count cleared outside the window let the edge slip out.
     - Breaks lock
     - Already in the design: a band step starts the acquisition integral at once, and the count
       is cleared only by a coarse reading, a loss or a band step.
     - Logic bench (drift cases with band_code 14 codes high and low).
   * - PC2-7
     - A fine-gear reading between two shifts reset the count of shifts one way, so the third-shift
       step almost never fired (worked case at ff, N = 16, 95 codes).
     - Blocks lock time
     - The run of shifts one way ends only at an opposite shift, a coarse reading or fine lock.
     - Loop filter testbench (a third advance with fine gear between the shifts, an opposite
       shift ends the run); model bench (preset sweep).
   * - PC2-8
     - With slice 3 narrower than one period a 300 ps step can alternate shifts between slices 2
       and 4 and never reach fine gear.
     - Blocks the fine-gear row where it occurs
     - Already in the design: after a shift has carried the edge across slice 3, readings in
       slices 2 to 4 run PI (S-3), and an opposite shift ends the run of shifts (PC2-7).
     - Loop filter testbench (a shift across slice 3 is not undone); window bench (largest
       boundary error 0.045 T).
   * - PC2-9
     - By hand, bb changes sign at most once in the last 16 of the 40 cycles, so the loop would not
       count as settled.
     - Blocks a row
     - None needed. The transistor loop settles at every corner.
     - Loop bench (row settled at tt, ss and ff).
   * - PC2-10
     - The bench's preset errors (none and one band step each way) leave out the intermediate
       errors at which the worked cases fail.
     - Blocks a row
     - The model bench sweeps preset errors from 8 codes to band_code each way in steps of 8, at
       every N and four start phases, and lock_time_us is the worst over the sweep and the cold
       starts.
     - Model bench (preset sweep, row lock_time).
   * - PC2-11
     - A sub-picosecond boundary difference can send the model along the other branch (63 % of
       the step), while a fine gain 1.5 times too large scores only 13 %.
     - Blocks model agreement
     - The model carries the boundaries measured to 0.1 ps, the runs are noiseless, and the run is
       repeated with every boundary moved 0.1 T each way. The definition stays the largest
       difference over the 40 readings as a share of the 300 ps step.
     - Loop bench (model_error_pct, the moved-boundary runs, both runs' readings of edges 0 to 5).
   * - PC2-12
     - The gears take up to 357 readings in the worked cases, far more than the 92 planned.
     - Blocks lock time
     - The lock time is measured on the model at every corner over the cold starts and the sweep.
     - Model bench (row lock_time).
   * - RV3-1
     - Bandwidth of 48, 31 and 50 MHz and peaking of 2.5, 0.6 and 3.0 dB at tt, ss and ff. A
       tracking step of about 0.96 ps against an rms detector error of 1.1 to 1.5 ps gives a loop
       gain of 0.5 to 0.7 a cycle. About 4 MHz needs a step of 95 to 200 fs, and an integral ratio
       of 512 or more where 10 fractional bits allow 69 to 143.
     - Blocks bandwidth and peaking
     - Tracking on the prop bank with kp in eighths through its own modulator, T with 12
       fractional bits, R of 512 or more, and a bandwidth trim that measures the loop gain.
     - Step 5 of the order of work (the tracking pair and the bandwidth trim). The six-bit
       ballasted prop bank it runs on is built (fine bench).
   * - RV3-2
     - The fine bank's modulator at 250 MHz puts up to one fine LSB a cycle on the phase (0.44 to
       0.75 ps rms) in a pattern set by I's fraction, more than the detector and reference noise
       together.
     - Degrades jitter and spur, blocks the trim
     - Fine is frozen while tracking, and the prop bank's own modulator dithers under one unit.
     - Step 5 of the order of work.
   * - RV3-3
     - The jitter-transfer estimate reads 1.0 to 1.3 dB of peaking on 262144-cycle records for loops
       whose peaking is 0.3 to 0.5 dB.
     - Blocks peaking by estimator noise
     - Peaking is the difference between a driven run and a quiet run with the same seed, after
       the trim has settled.
     - Step 5 of the order of work.
   * - RV3-4
     - The band overlap fell from 32 to 40 % to 9.7 to 17.1 % at twice cwire, because an open fine
       unit's switch node is mostly wire while the 20 fF band unit hardly moves.
     - Breaks band coverage after layout
     - Fine unit of 0.38 fF or more, sized for 25 % at twice cwire at every corner and both
       temperature ends.
     - dco bench (row band_overlap_double_wire at every corner and both temperature ends);
       fine bench (row fine_dnl at both wire loads).
   * - RV3-5
     - The 0.052 fF prop unit against about 0.19 fF of switch node fell by 33 to 47 % at twice
       cwire, kp clamped at 15, ff ended unsettled and the model's lock time at tt reached 3.68 us.
     - Breaks the gain trim and lock time under wire loads
     - Six-bit prop bank of ballasted cells (a small series capacitor onto a switch node that
       carries a 2 fF ballast), resting at 32.
     - Fine bench (row prop_unit_wire_load at every corner, from settled runs at both wire loads).
   * - RV3-6
     - The DCO was fitted from settings run from rest and timed over 1.2 ns, the prop unit read
       8.6 and 15.0 ppm in two benches at ff, and the model's ring ran 602 ppm slow at ss and
       2051 ppm fast at ff against the loop's, which the loop bench scaled away.
     - Voids model agreement
     - One settled run a band (10 ns of running, 40 periods a code, even counts, the loop's loads
       and step), every fine and prop bit's weight in the model, and no scaling. The loop's step
       moved from 4 ps to 3.83 ps, because at exactly 50 steps a cycle the ring pulls towards the
       time grid, and the prop bits are timed at 3.70 and 3.95 ps with the rest code between them,
       because at 3.83 ps the ring can still pull at ff and hold a one-unit step at zero
       (doc/failures.rst).
     - Loop bench (row model_agreement, and the model's, the block run's and the loop's DCO
       frequency at the preset codes side by side); tests/test_fit.py (a settled waveform with a
       code step reads both periods and the step to 1 ppm, and a run too short fails).
   * - RV3-7
     - At ss and twice cwire odd ratios lose the swallow and the first edge lands 2.39 T out.
     - Breaks divider shifts after layout
     - Decode each swallow one prescaler period early and register it; larger prescaler devices.
     - Step 7 of the order of work (margins under doubled wire loads).
   * - RV3-8
     - The DCO's top at ss and 110 °C is 7.09 GHz at twice cwire, 6.23 GHz at 0.8 of its schematic.
     - Breaks range after layout
     - Top at ss of 7.9 GHz or more at twice cwire from lighter band switches and fewer fixed fins.
     - Step 7 of the order of work; the dco bench prints the top at twice cwire meanwhile.
   * - RV3-9
     - CI took 77.8 minutes on 8 cores (559 CPU minutes) before the flow and the faults.
     - Blocks landings as the sign-off grows
     - The dco bench at about 50 points a cycle, the window bench bisecting near each boundary
       only, rating benches in 30 % steps to 4 %, the driver's temperature ends not run twice, the
       noise bench measuring only what its rows use.
     - scripts/bench_minutes.py (each bench's CPU minutes against its budget, and the total against
       60 minutes on 8 cores, printed by CI). The .ci/run of ee09868 on a clean clone took 41.9
       minutes on 8 cores and 303 CPU minutes.
   * - RV3-10
     - The logic bench fails two listed cases, dr1_late and preset_slow.
     - Blocks a binding row
     - The loop filter's rework must pass them as written, or they stay listed with their analysis.
     - Step 5 of the order of work; logic bench (both stay listed in signoff/pending).
   * - RV3-11
     - The figure of merit is computed with the DCO's power, where the field uses the whole loop's.
     - Minor
     - The whole loop's power at ss.
     - Step 6 of the order of work (the release).
   * - CP3-1
     - From 100 ps off at fine-gear entry the hand-over at 2 fine LSB would put kp/8 at 34 prop units
       against 31 of headroom, and the word would clip.
     - Blocks settling
     - Hand over at 8 prop units or less, with fine frozen at I rounded, so the word stays within 11
       to 53; settling judged on the two-run form.
     - Step 5 of the order of work (loop filter cases at I's fraction 0, 0.5 and 0.99 and r of 16,
       20 and 25).
   * - CP3-2
     - A carry every 0.4 to 0.7 °C lands on a new code transition, and a 0.4 LSB step error at
       127/128 at ss runs the phase 914 ps with a single r.
     - Breaks lock while drifting
     - r kept for each of the 8 carry positions, the first carry through a position re-entering
       acquisition. The model's DCO carries each bank bit's measured weight.
     - Step 5 of the order of work. The bits' weights are measured and carried by the model (loop
       and model benches).
   * - CP3-3
     - A band step while tracking with band_code 14 codes off ran the phase to a median 1.7 ns at ss.
     - Breaks lock
     - Acquisition re-entered at 4 fine LSB and not halved for 8 readings.
     - Step 5 of the order of work.
   * - CP3-4
     - Holding the rate of bb sign changes holds the ratio of detector noise to oscillator wander,
       not the loop gain.
     - Blocks bandwidth
     - The trim correlates bb with a pseudo-random dither through the prop word.
     - Step 5 of the order of work (model bench rows with each noise scaled alone).
   * - CP3-5
     - The limit cycle of (2D + 1)β disagreed with the loop's own latency, which gives 3β.
     - Minor
     - Stated as 3β with the integral off.
     - tests/test_model.py (noiseless limit cycle).
   * - CP3-6
     - With r of 18 to 25 a carry at ±12 units would leave T past the opposite limit.
     - Breaks tracking
     - Carry at ±3r/4, leaving T at ∓r/4.
     - Step 5 of the order of work.
