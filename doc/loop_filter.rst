Loop filter
===========

The loop filter ``gista_loop_filter`` makes one decision at each rising edge of ref from the
window reading s (0 to 6) and the detector bit bb taken at the edge before. It drives the band,
the fine code through a first-order delta-sigma modulator, the prop code and the divide ratio n.
Every code rises with frequency. A reading below 3, or 3 with bb = 0, means that the feedback edge
is late, so codes rise and the divider advances (n - 1). The integral I holds 8 integer and 10
fractional bits of the fine code.

A decision reaches the DCO codes at the next ref edge, and a new n is taken by the divider at its
own terminal count, so a shift first moves the edge that is read three readings later.

Gears
-----

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Reading
     - Acquiring
     - Fine-locked
   * - 0 or 6
     - Coarse gear steps I by KC
     - Two in a row lose lock
   * - 1, 2, 4 or 5
     - Divider shift, n - 1 or n + 1 for one reference period
     - Proportional-integral, as in slice 3
   * - 3
     - Proportional-integral, hysteresis counts
     - Proportional-integral

Four slice-3 readings in a row set fine-locked. Once fine gear has run, or a shift has carried the
edge across slice 3, readings in slices 2 to 4 stay in fine gear until one falls outside them.

Coarse gear
-----------

A preset can be off by as much as one band step (about 175 fine codes). The edge then slips about
one DCO cycle a reading, passes through the window in four or five readings and goes on round the
whole reference period, so readings of 0 and 6 follow each other while the edge is far from the
window. The coarse gear therefore steers by the side through which the edge left the window, not
by the reading.

* A stretch of readings outside the window starts with an exit, and its side is the reading at the
  exit (6 for an edge that left through slice 5, which means the DCO is fast). The first reading
  after the divider is released, and the reading that loses fine lock, also start a stretch.
* Through the whole stretch I steps by KC towards that side, down for 6 and up for 0, also after
  the reading wraps from 6 to 0 or from 0 to 6. I at the start of the stretch is kept as the target.
* An edge that comes back in on the far side has slipped a whole reference period the same way.
  I stays where the steps took it, and KC is kept.
* An edge that comes back on the side it left has turned while outside. After an exit from the
  window with two readings or more outside, the turn lies where the frequency error crossed zero,
  halfway along the ramp of I, so I takes the mean of the target and its present value and KC
  halves. KC starts at 16 LSB and halves down to 1 LSB.
* After the release or a loss of lock the edge starts outside with I on its target (the preset, or I
  at the loss), so I goes back to the target exactly when the edge comes back.

One reading outside after an exit is not a turn, because a divider shift can carry the edge out and
back.

Divider shifts
--------------

A reading in slice 1 or 2 advances the divider, and one in slice 4 or 5 postpones it, for one
reference period. The two readings after a shift make no shift. A pure phase error needs two shifts
at most to bring the edge into slice 3, so a third shift the same way with no fine-gear or coarse
reading between them means a frequency error that the shifts keep inside the window (about one
slice in three readings, 1.4 % at N = 24). That shift and every later one the same way also step I
by 8 fine LSB in the direction of the shift. The first two shifts change the phase only.

Fine gear
---------

Fine gear enters with an acquisition pair, a proportional step of acq_kp fine LSB added at the
modulator input and kept out of I, and an integral step of acq_ki / 8 LSB. Both halve at each
reversal of bb, with at least five readings between halvings, until the proportional step falls to
the prop bank's step (prop = 32 ± kp) and the integral step to 2^-ki LSB. The reading of a
reversal applies the step it leaves as well as the step it takes, and the integral rests on that
reading and the next.

Before the first reversal the integral takes the tracking step, because bb keeps one sign during
the approach for a pure phase error as well. The count of readings with one bb sign runs on through
divider shifts and is cleared only outside the window, because a frequency error that the shifts
hold inside the window shows as one sign over several short runs of fine gear. Twelve readings of
one sign at the entry level start the acquisition integral. Twelve readings of one sign at a later
level shift the pair back up one level, because the smaller steps can't take up the frequency error
that such a run shows.

Band steps
----------

While fine-locked, I resting at an end of the fine range for 8 readings steps the band by one and
moves I by band_code, the fine codes of one band. The step re-enters the acquisition pair, holds off
loss of lock until bb has changed sign twice (or for 128 readings), and band_code is then replaced
by the distance of I from the end it left.
