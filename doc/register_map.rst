Register map
============

The controller ``gista_ctrl`` is reached through an APB slave clocked by ref (250 MHz). Every
register is a 32-bit word at a byte offset, PREADY is always high, and an access to an unmapped or
unaligned address is answered with PSLVERR and reads as zero. Bits not listed read as zero and
ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Offset
     - Register
     - Contents
   * - 0x00
     - CTRL
     - Enable, start, override, target and DCO wait
   * - 0x04
     - STATUS
     - Sequencer state, lock, sticky loss of lock, error code, fine lock, gear and done
   * - 0x08
     - CODES
     - DCO codes in use (read) and the loop's preset band and fine code
   * - 0x0C
     - TRIM
     - Tracking and acquisition gains and the band code
   * - 0x10
     - COUNTS
     - fcnt counts at fine 0 and fine 255 from the last trim
   * - 0x14
     - LOCKCFG
     - Lock and loss-of-lock counts

CTRL (0x00)
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - enable
     - RW
     - 0
     - Clearing it returns the sequencer to idle with the DCO off and both dividers held in reset.
   * - 1
     - start
     - W
     - 0
     - Writing 1 together with enable = 1 starts a bring-up, also from any running state. Reads 0.
   * - 2
     - override
     - RW
     - 0
     - Skips search and trim, and makes CODES and TRIM writable.
   * - 7:3
     - n
     - RW
     - 20
     - Target, as a multiple of the 250 MHz reference (see below).
   * - 15:8
     - dco_wait
     - RW
     - 16
     - Reference cycles between DCO enable and the first count or the divider release (0 acts as 1).

The target frequency is written as n = f / 250 MHz, so 5.0 GHz is n = 20. The field takes every
value from 0 to 31, including targets that no band reaches (n = 4 is 1.0 GHz, below band 0 at every
corner), and the band search alone decides ERR_RANGE. Targets above n = 26 (6.5 GHz) are refused
with ERR_RANGE before any count, because the search and the trim would then count close to the
rating of presc23 and fcnt. The divider is released only for n from 16 to 24. For any other n that a
band reaches, the bring-up stops in READY after the trim, with the DCO running at the calibrated
codes, so CODES, TRIM and COUNTS can be read for that frequency.

Bits 20:16 are reserved and ignore writes. No single band number keeps the counts below the rating
at both the slow and the fast corner, so the search limits its probes by frequency instead (see
Band search).

STATUS (0x04)
-------------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 2:0
     - state
     - R
     - 0
     - Sequencer state (table below).
   * - 3
     - locked
     - R
     - 0
     - Lock detector output.
   * - 4
     - lost
     - R, W1C
     - 0
     - Set when lock is lost, cleared by writing 1 or by a start.
   * - 6:5
     - error
     - R
     - 0
     - 0 none, 1 ERR_RANGE, 2 ERR_CAL, 3 ERR_TIMEOUT. Cleared by a start.
   * - 7
     - fine_locked
     - R
     - 0
     - Set by four slice-3 readings in a row, cleared by two readings of 0 or 6 in a row.
   * - 9:8
     - gear
     - R
     - 0
     - Gear of the last decision: 0 coarse, 1 acceleration, 2 fine.
   * - 10
     - done
     - R
     - 0
     - Set when the bring-up has come to an end (first lock, READY, FAILED or ERR_TIMEOUT).
       Cleared by a start or by clearing enable.

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - State
     - Name
     - Meaning
   * - 0
     - IDLE
     - DCO off, mmd, window and fcnt held in reset
   * - 1
     - DCO_WAIT
     - DCO enabled at the preset codes, waiting dco_wait cycles
   * - 2
     - SEARCH
     - Band search
   * - 3
     - TRIM
     - Gain trim, preset code and band code
   * - 4
     - ACQUIRE
     - Divider released, loop running, not locked
   * - 5
     - LOCKED
     - Loop running and locked
   * - 6
     - READY
     - Calibrated, DCO running at the calibrated codes, divider held because n lies outside 16 to
       24. The state is final until the next start.
   * - 7
     - FAILED
     - ERR_RANGE or ERR_CAL, DCO off

ERR_RANGE comes from the search when the target lies below band 0 at fine 0, above band 31 at fine
255, or above n = 26. ERR_CAL comes from a fine span under 8 counts of a 64-cycle count, a count
that reads zero or does not hold still within five reference cycles of the gate closing, or a
neighbour band that does not lie on the expected side. ERR_TIMEOUT is set when lock has not come
within 750 reference cycles (3.0 us) of the divider release or of a loss of lock. The loop keeps
running after ERR_TIMEOUT and the state still follows the lock detector.

Bring-up code waits for done and then reads state and error. Every start ends with done set,
whether it locks, fails, times out or stops in READY, so the wait needs no time limit of its own.
Lock can be lost and regained after done is set, which locked and lost report.

CODES (0x08)
------------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 4:0
     - band
     - R, W under override
     - 15
     - Reads the band driven to the DCO. A write sets the loop's preset band.
   * - 15:8
     - fine
     - R, W under override
     - 128
     - Reads the fine code driven to the DCO. A write sets the preset fine code, which is also
       the first integral value.
   * - 21:16
     - prop
     - R
     - 32
     - Proportional bank code, 32 at rest.

The trim writes the preset band and fine code when it finishes. Reads always return the codes in
use, so a value written under override is seen only while the loop is held.

TRIM (0x0C)
-----------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 3:0
     - kp
     - R, W under override
     - 12
     - Tracking proportional step, prop = 32 ± kp (0 acts as 1).
   * - 7:4
     - ki
     - R, W under override
     - 8
     - Tracking integral step of 2^-ki fine LSB (clamped to 4..10).
   * - 11:8
     - acq_kp
     - R, W under override
     - 6
     - Acquisition proportional step in fine LSB, added at the modulator input.
   * - 15:12
     - acq_ki
     - R, W under override
     - 6
     - Acquisition integral step in eighths of a fine LSB.
   * - 23:16
     - band_code
     - R, W under override
     - 176
     - Fine codes equivalent to one band, used by band steps.

Fine gear starts every acquisition with the pair (acq_kp, acq_ki / 8) and halves both at each
reversal of bb. The proportional step moves to the prop bank once acq_kp × 2^-level falls to
kp × 41 / 1024 fine LSB or below, which takes the prop unit as 41/1024 of a fine LSB (see Trim).
The integral step stops at 2^-ki. After a band step, band_code is replaced by the distance of I
from the end it left, taken when the pair has shifted back down to the tracking pair, in automatic
and override mode alike.

COUNTS (0x10)
-------------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 10:0
     - count_low
     - R
     - 0
     - 64-cycle count at fine 0 in the trimmed band
   * - 26:16
     - count_high
     - R
     - 0
     - 64-cycle count at fine 255 in the trimmed band

Counts are prescaler periods with mmd held in reset, so the prescaler divides by 2 and a 64-cycle
count of a DCO at f is 32 f / 250 MHz (640 at 5.0 GHz, 806 at 6.3 GHz).

LOCKCFG (0x14)
--------------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 10 56

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 7:0
     - lock_count
     - RW
     - 32
     - Readings in a row in slices 2 to 4 that set locked (0 acts as 1)
   * - 15:8
     - loss_count
     - RW
     - 4
     - Readings in a row outside slices 2 to 4 that clear locked (0 acts as 1)

The lock count runs only while fine-locked, once bb has changed sign twice in fine gear. After a
band step the loss count is held off until bb has changed sign twice, or for 128 readings at most.

Bring-up
--------

A write of CTRL with enable and start set runs the sequence below. With override set, the search
and the trim are skipped and the loop starts from CODES and TRIM as written.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Step
     - Reference cycles
     - Counts
   * - DCO enabled at band 0 and fine 128 (at the preset codes under override)
     - dco_wait
     -
   * - Band search at fine 128 from band 0, then the nearer of two bands
     - 16 a count of 8 cycles, 24 a count of 16 cycles
     - Up to 8 counts
   * - Trim at fine 0 and 255, gains, neighbour band for band_code
     - 70 a count
     - 3 counts of 64 cycles, 2 more if the preset moves the band up and 1 more if it moves it down
   * - Divider release on a ref edge, then coarse, acceleration and fine gears
     - 2 to the first decision
     -
   * - Lock
     - lock_count
     -

Each count sets the codes and holds fcnt in reset for two cycles, releases it for one, opens the
gate for 8, 16 or 64 cycles and reads the count from the first edge after the gate closes. mmd is in
reset throughout search and trim. In the testbench plant, with band steps of 4 to 7 % and corner
scales of 0.65 to 1.5, the search takes 2 to 7 counts (43 to 142 cycles) and lock follows 1.75 to
2.15 us after the start at N = 16 to 24. A trim that moves the band up adds two counts (about 180
cycles), and one that moves it down adds one count less, because the band it leaves is then the
neighbour above and its count at fine 0 serves for band_code.

Band search
-----------

The search counts at fine 128 and starts in band 0, which lies below 4.6 GHz at every corner. The
DCO already runs at these codes through dco_wait, so it never starts from a preset band above the
rating of presc23 and fcnt. Counts are compared in 16-cycle units, in which the target is 8 n and an
8-cycle count is doubled.

A band is too high when its count reaches the target, or when it reads more than 4 below the last
band that counted below the target. The second case is a prescaler driven past its rating, which
reads low. Because targets above 208 (n = 26) are refused, a count above 208 is always too high.

While bands count below the target, the search climbs from the last of them by the largest step s
of 16, 8, 4 or 2 bands for which r × 1.07^(s − 1) ≤ 8 n, and by one band otherwise. Here r is the
band's count raised by one count of its own length (2 for an 8-cycle count, 1 for a 16-cycle
count). The bounds 8 n / 1.07^(s − 1) are rounded down to 1/32. Steps of 4 bands or more are
counted over 8 cycles and steps of 2 and 1 band over 16 cycles, and the climb stops at band 31.

The climb ends at the first band that is too high. If that band lies more than one band above the
last band below the target, the two are bisected with 16-cycle counts. Each band of the final pair
that holds only an 8-cycle count is counted again over 16 cycles, and the band whose count lies
nearer the target is taken (the lower one on a tie, because a target below the upper band's mid
code lies more codes from it than the same step above the lower band's). An upper band that read
low is never taken.
The end bands are checked at their fine ends only.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Result
   * - Band 0 too high at fine 128
     - Band 0 is counted at fine 0. ERR_RANGE if that count is above the target, else band 0.
   * - Band 31 below the target at fine 128
     - Band 31 is counted at fine 255. ERR_RANGE if that count is below the target, else band 31.
   * - Target above 208 (n = 27 to 31)
     - ERR_RANGE without a count.

The step is set by a count and not by a band number, so the bound holds at every corner. With no
band step above 7 %, every probe of the search lies below 1.07 times the target, which is below
6.96 GHz for n = 26 and 6.42 GHz for n = 24. The trim then counts the chosen band up to fine 255
and its neighbour band, at most about 1.1 times the target (7.2 GHz for n = 26). All of these stay
below the 7.5 GHz that presc23 and fcnt are rated for.

Trim
----

The trim computes, from the counts c0 and c255 at the fine ends and the target count c = 32 n:

* the preset code 255 c255 (c − c0) / (c (c255 − c0)), interpolated on the period because the fine
  bank removes capacitance in equal steps. A preset outside 32 to 223 moves the band once, within
  bands 0 to 31.
* q = 16 c / (c255 − c0), the inverse of the fine bank's relative gain, which is 16 / (255 L) for
  a fine LSB of L. kp = q × 394 / 4096 holds the tracking step near 0.96 ps a reference cycle
  (240 ppm), and acq_kp = acq_ki = q × 196 / 4096 gives an acquisition step near 12 ps a cycle
  (3000 ppm) with an integral step of one eighth of it. Both are rounded and clamped to 1..15.
* ki, the smallest of 4..10 with kp × 2^ki ≥ 4514. With the prop unit at 41/1024 fine LSB this
  keeps the proportional step 179 or more times the integral step for kp of 5 or more, which holds
  the damping factor at 1.5 or more down to a 2 MHz bandwidth.
* band_code, the code in this band at the frequency of band + 1 at fine 0 (or, in band 31, 255
  less the code of band 30 at fine 255).

The acquisition step is counted in fine LSB, which q measures, so its scale depends on the step
alone. The prop unit is a ballasted cell that does not follow the fine LSB, so the loop filter's
prop unit, the kp scale and the ki product hold the ratio of the fine LSB L to the prop unit u at
tt. They are parameters of ``gista_ctrl``, set from L = 507 ppm and u = 20.2 ppm, measured at tt at
the band and code nearest 5.0 GHz in settled runs of the DCO with the loop's clock fanout.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Parameter
     - Value
     - Rule
   * - PROP_UNIT
     - 41
     - 1024 u / L, the prop unit in 2^-10 fine LSB
   * - KP_SCALE
     - 394
     - 65280 × 2.4e-4 × L / u, where 65280 = 4096 × 255 / 16 and 2.4e-4 is 0.96 ps in 4 ns
   * - ACQ_SCALE
     - 196
     - 65280 × 3.0e-3, for 12 ps in 4 ns
   * - KI_PRODUCT
     - 4514
     - 179.4 L / u, rounded up

At other corners and wire loads L and u move by different factors, so the tracking step departs
from 0.96 ps by the change in L / u from its value at tt.

Co-simulation wrapper
---------------------

``rtl/gista_cosim.sv`` is the top that ngspice's d_cosim runs in Icarus. It has one input vector
and one output vector, and its parameters take the presets. The Icarus shim of ngspice 45 keeps
each port in one 32-bit word. A 33-bit output port stalled ngspice in one scratch run and moved
the lowest bit to the top of the vector in another, so the output vector stops at 32 bits. The
reading is left off it, because it is the decode of s0 to s5, which the deck holds, and so is
locked. The log records both for every decision.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Vector
     - Bits, most significant first
   * - din[19:0]
     - rst, ref, bb, s5 .. s0, c10 .. c0
   * - dout[31:0]
     - en, rstdiv, rstwin, gate, rstcnt, band[4:0], fine[7:0], prop[5:0], n[4:0], gear[1:0],
       fine_locked

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Parameter
     - Default
     - Register field
   * - BAND, CODE
     - 15, 128
     - CODES band and fine
   * - KP, KI_SHIFT
     - 12, 8
     - TRIM kp and ki
   * - ACQ_KP, ACQ_KI
     - 6, 6
     - TRIM acq_kp and acq_ki
   * - BAND_CODE
     - 176
     - TRIM band_code
   * - N_NOMINAL, DCO_WAIT
     - 20, 1
     - CTRL n and dco_wait
   * - CEILING
     - 28
     - Written to CTRL bits 20:16, which ignore writes

A small APB master in the wrapper, clocked by ref, writes CTRL with override set, then CODES, TRIM
and CTRL again with enable and start. CODES and TRIM take writes only under override, so four
transfers are the fewest the map allows. The first setup phase is held through reset, so the
transfers complete at ref edges 2, 4, 6 and 8 after the reset release. The DCO is enabled at edge
8, the window and the divider are released at edge 8 + DCO_WAIT and the first loop decision is made
at edge 10 + DCO_WAIT (edge 11 with the default wait of 1). The DCO stays off until edge 8, so it
runs for 3 reference cycles before the first decision.

The wrapper writes ``ctrl_log.csv`` with one row for each loop decision. The columns edge, time_ps,
reading, bb, gear, fine_locked, integral, band, fine, prop and n keep their earlier meaning, and
locked, level (the fine gear's halving count) and state follow them. Edge 0 is the first decision,
and time_ps is the time of its ref edge.
