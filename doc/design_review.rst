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
