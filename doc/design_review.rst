Design review
=============

The plan was reviewed before design work by reviewers who were given only the requirements and
the plan. Each row below is a case that broke the plan, with its severity, the fix that was made
and the test or run that covers it. Rows DR-1 to DR-10 come from the review of the first plan.
Rows R2-1 to R2-5 come from a second review, which worked cases by reading only. Rows C-1 onward
come from the review of the changed plan (the 11-bit counter, divide-by-2 counting, the band step
by band code, the restore of I on window entry and the held KI).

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
     - KC halving in the loop filter testbench. The cold starts from 16 phases need the model
       and are listed in signoff/pending.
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
     - The bandwidth and peaking rows need the model and are listed in signoff/pending.
   * - DR-7
     - prop = 8 plus or minus KP in 4 bits wraps for KP of 8 and above.
     - Breaks lock
     - prop has 5 bits and rests at 16, KP is clamped to 1..15, and every code is range-checked.
     - Loop filter testbench (KP 0..15 with both bb values); assertions in the RTL.
   * - DR-8
     - Counting fb edges over 64 cycles resolves 1.56 %, so the trim could read zero counts at ff.
     - Blocks bandwidth
     - fcnt counts prescaler periods with a gate synchronised on its clock. ERR_CAL below 8 counts.
     - fcnt bench. The trim cases need the calibration logic and are listed in signoff/pending.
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
     - The model will carry each boundary's measured offset from fbc.
     - The loop bench prints the readings of edges 0 to 5. The model run is listed in
       signoff/pending.
   * - R2-1
     - Nothing aligned the divider to ref at start, so coarse gear could drive I to an end, step the
       band and let the codes drift upwards, while one lucky start phase passed.
     - Breaks lock (cold start)
     - While acquiring, a reading that enters the window after 0 or 6 restores I to its target
       (the preset, or the last fine-gear I after a loss of lock). Releasing the divider reset on a
       ref edge and the lock-time run from 16 phases wait for the sequencer and the model.
     - Loop filter testbench (restore on entry). Rows startup_phase and mmd_first_edge in
       signoff/pending.
   * - R2-2
     - Four slice-3 readings set fine-locked with up to 4 ps a cycle of frequency error left, so
       lock was declared and lost about 100 cycles later.
     - Breaks lock
     - KI holds 1/16 LSB until bb has changed sign twice in fine gear. The lock detector's count
       waits for the same condition.
     - Loop filter testbench (KI schedule). Row lock_criterion in signoff/pending.
   * - R2-3
     - fcnt counts prescaler periods, and at odd N mmd makes the prescaler divide by 3 once a
       frame, so calibration counts were about 5 % wrong at N = 21.
     - Breaks calibration at odd N
     - mmd holds mc low in reset, and the controller must hold mmd in reset while the gate is open
       and expect N/2 periods a reference cycle.
     - mmd bench (reset). Row count_divide_by_2 in signoff/pending.
   * - R2-4
     - A 10-bit counter wraps in the 128-cycle trim at 4.0 GHz (1024 counts) and above.
     - Breaks calibration at 4.0 GHz
     - fcnt has 11 bits (c0..c10), and the controller's counts and targets must too.
     - fcnt bench (rows count_past_10_bits at every corner and at 0 and 110 C, count_holds_1us at
       ff and 110 C). Row count_width in signoff/pending.
   * - R2-5
     - A band step while tracking recentred I, which left a 0.275 band error (about 50 ps a
       reference cycle) that fine gear could not hold.
     - Breaks lock (temperature drift)
     - A band step moves I by band_code, measured in the trim, and restarts KI at 1/16 LSB. Band
       steps happen only while fine-locked.
     - Loop filter testbench (band step up and down). Rows temperature_drift and band_code_trim in
       signoff/pending.
   * - C-1
     - At 4.0 GHz and ff the preset can be 13 LSB off. Holding KI at 1/16 LSB until two sign
       changes takes about 360 readings, past the lock-time limit, and the phase swings past the
       window for KP below about 13. Restoring the stale preset repeats the path.
     - Blocks lock_time, breaks lock at low KP
     - After a loss of lock the restore target is the last fine-gear I. The starting KI set by the
       trim as a share of the frequency waits for the trim.
     - Loop filter testbench (restore after loss of lock). Row starting_ki in signoff/pending.
   * - C-2
     - band_code from a short count can be 60 % off or exceed 255, and a band step while acquiring
       made the restore target stale, so the loop cycled between coarse gear and the window.
     - Breaks lock
     - Band steps happen only while fine-locked. band_code must come from a 128-cycle count.
     - Loop filter testbench (no band step while acquiring). Row band_code_trim in
       signoff/pending.
   * - C-3
     - A plain binary search can leave the preset up to one band above mid, at 271 to 304, outside
       the code range.
     - Breaks lock for about 28 % of targets
     - The search must pick the nearer of two bands and move the band when the preset falls
       outside 32 to 223.
     - Row preset_range in signoff/pending.
   * - C-4
     - If the transistor figure were the lock detector's flag, lock could come no earlier than
       reading 40 of the 40-cycle run.
     - Blocks the lock rows
     - locked means fine gear held to the end of the run with fine-locked set, and the lock
       detector is judged in the model.
     - Loop bench.
   * - C-5
     - mmd counts a whole N after reset and presc23 has no reset, so the first fb comes 0 to 2 DCO
       cycles late and every start needs coarse gear (9 to 13 readings).
     - Minor
     - Budgeted in the start-up sequence. A preset counter waits for the sequencer.
     - Row mmd_first_edge in signoff/pending.
