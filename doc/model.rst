Real-number model
=================

The model in ``model/`` stands in for the analog blocks around the real ``gista_ctrl`` RTL. It is
event-driven SystemVerilog with real-valued timing (time unit 1 ps, precision 1 fs), built by
Verilator with ``--timing``. Each analog leaf has one module of the same name with the leaf's
ports, and ``gista_analog`` wires them as ``spice/gista.sp`` does. Cold starts, calibration and long
runs are judged on the model, and the loop bench compares it with the transistor loop.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - Module
     - Behaviour
     - Parameters
   * - refrx
     - ref follows refp after the receiver delay
     - ``refrx_delay_s``
   * - dco
     - ck and ckb toggle on absolute edge times, so rounding never accumulates. A fine code takes
       a share of the band's span off the period at fine 0, from the weights of its bits, the
       bank's bow and a tent that passes the curve through the code at which the ring settled.
       Each prop bit away from rest (32) moves the frequency by its own weight, scaled with the
       band's fine span against that of the weight band. Codes are taken at every half period.
     - ``dco_hz_bBB_fFFF``, ``dco_fine_weight0`` .. ``dco_fine_weight7``, ``dco_fine_bow``,
       ``dco_fine_anchor``, ``dco_fine_anchor_offset``, ``dco_prop_weight0`` ..
       ``dco_prop_weight5``, ``dco_prop_band``, ``dco_start_s``
   * - presc23
     - Divides ck by 2, or by 3 for one output period when mc is high at the rise that starts it
     - ``presc_delay_s``
   * - mmd
     - Pulse swallow, N = 2P + S, loaded at the terminal count. The first frame after the reset is
       released raises no fb, because the counter leaves reset in the middle of its count.
     - ``mmd_delay_s``
   * - window
     - Twelve stages take fb on alternate DCO edges (taps 0 to 5.5 cycles). At each ref rise, tap k
       is read at the ref time less its boundary's measured offset from its ideal place, and the
       bits come out at the ref fall. fbc is tap 2.5.
     - ``window_bound0_s`` to ``window_bound5_s``, ``window_period_s``, ``fbc_delay_s``
   * - bbpd
     - bb is the level of fbc at the ref rise less the detector offset, out at the ref fall
     - ``detector_offset_s``
   * - fcnt
     - Counts rising edges of the prescaler output while its gate, taken on that clock, is high
     -
   * - drv
     - out follows ck. Its delay is not modelled, because nothing in the loop reads out.
     -

Every code input is checked for unknown values. ``model_checks`` asserts, at every ref rise after
reset, that the controller's outputs are known, the gear is legal, prop is 1 to 62, I is in range,
n stays within one of the target while the loop runs, a shift lasts one reference period, and no
shift is made while fine-locked. An assertion stops the run and fails its bench.

Seeded jitter can be added at two places: a normal deviate on every DCO period (``+dco_jitter=``,
seconds rms) and on the detector's sampling instant (``+fbc_jitter=``). Each block draws from its own
stream, seeded by ``+seed=``. The noise and model benches set them from the corner's noise budget
(``doc/noise.rst``), and the other benches run without jitter.

Parameters
----------

Parameters are read once a run from the text file named by ``+params=``, one name and one number
a line in SI units, with ``#`` for comments. A missing file, a missing or repeated name, an unknown
name or a field that is not one number stops the run. The model bench writes the file in its run
folder from short transistor benches at the bench's own corner (``gista/fit.py``), and the loop
bench writes its own for the preset band. No parameter file is committed or kept between runs.
``gista/plant.py`` writes synthetic files for the logic bench and the model's tests, from a plant
like the one of the ``gista_ctrl`` testbench; those describe no corner.

Measurement of the parameters
-----------------------------

The real-number model takes its block parameters from short transistor runs at the corner that it
models. The model bench (``scripts/model.py``) measures them in its run folder and writes
``model.params`` there. The loop bench measures its own set in a second process, in its own folder,
while the transistor loop runs, and writes ``loop_model.params``. Neither file is committed or kept
between runs. The measurements, and the code that writes and reads the file, are in ``gista/fit.py``.

The file holds one ``name value`` line for each parameter, in SI units, and a line that starts with
``#`` is a comment. A missing, repeated or unknown name, or a value that is not a finite number,
fails the read. Every edge is taken at vdd/2, and every block is driven and loaded as in the loop.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Name
     - Meaning
   * - ``dco_hz_bBB_fFFF``
     - ck frequency (Hz) at band BB and fine FFF, prop 32
   * - ``dco_fine_weight0`` .. ``dco_fine_weight7``
     - share of the fine span of each fine bit alone, summing to 1
   * - ``dco_fine_bow``
     - bow of the fine bank, so that bits adding to x take (x + bow x^2) / (1 + bow) of the span
   * - ``dco_fine_anchor``, ``dco_fine_anchor_offset``
     - fine code at which the ring settled, and the share of the span by which the bits and the
       bow miss it there
   * - ``dco_prop_weight0`` .. ``dco_prop_weight5``
     - relative frequency step of each prop bit about prop 32
   * - ``dco_prop_unit``
     - mean relative step of one prop code over the bank, printed and not used by the model
   * - ``dco_prop_band``
     - band of the weight run
   * - ``dco_start_s``
     - rise of en to the first ck rise in the weight run
   * - ``presc_delay_s``
     - ck rise to the presc23 output rise, dividing by 2 at 5 GHz
   * - ``mmd_delay_s``
     - presc23 output rise to the fb rise, N = 20 at 5 GHz
   * - ``fbc_delay_s``
     - ck fall that opens tap 6 to fb (tap 2.5) to the fbc rise, at 5 GHz
   * - ``window_bound0_s`` .. ``window_bound5_s``
     - ref rise minus fbc rise at which the reading changes from k to k + 1, ideally (k - 2.5) T
   * - ``detector_offset_s``
     - ref rise minus fbc rise at which bb changes from 0 to 1
   * - ``refrx_delay_s``
     - crossing of refp and refn to the ref rise
   * - ``resolution_s``
     - widest bracket to which the boundaries and the detector offset were taken
   * - ``window_period_s``
     - period of the DCO clock with which the boundaries were taken


The model bench's table holds every band at fine 0 and 255. Every band starts from rest in a run of
its own, as the loop's tuning runs do, and is timed over two periods, which reads it to about 1e-3.
That serves the band search and the trim. The band nearest 5.0 GHz, which the loop uses, is then
measured settled in one weight run, and its settled ends replace the table's. The loop bench
measures only the preset band, in one weight run at the preset fine code, with the divider and
receiver delays.

A weight run starts as the transistor loop does. The reset codes (band 15, fine 128, prop 32) are
overwritten at 5.06 ns with the ring stopped, the ring is enabled at 9.06 ns, and every code passes
through the co-simulation's bridges, because any XSPICE bridge in a deck changes ngspice's steps and
the ring's frequency. The run takes the loop's 3.83 ps step. The ring runs 10 ns at the first code
before it is timed, and each code is held for 40 periods after two are skipped, timed over that even
count by a fit of a period and an alternating offset to the rises, because the prescaler loads
alternate periods differently. The codes are the preset fine code, fine 0, every fine bit alone and
fine 255, all at prop 32, and the first code once more. Each code is taken back along the straight
line from the first code to its repeat, because at ss and 110 °C the ring slows by up to 4 ppm a
nanosecond at a fixed code.

The prop bits are timed in two more runs started the same way at the preset fine code, one at a
3.70 ps step and one at 3.95 ps. Each toggles one bit at a time with prop 32 timed again after it,
and takes the bit against the mean of the two prop 32 readings beside it, which cancels the drift.
The weight of a bit is the mean of its two runs. At the loop's own step the ring can pull to the
time grid, and at ff (band 12, fine 124) bits 0 and 1 read under 2 ppm there against about 10 and
20 ppm at the steps either side. A 40-period reading still wanders by about 10 ppm from one hold to
the next at tt and ff, which is the uncertainty of a single bit's weight.

The divider and receiver delays come from one run of presc23, mmd, fcnt (idle), the window and
the detector, wired as in ``spice/gista.sp``, on the DCO's output buffers at 5 GHz. Note that fb
rises one clocked-inverter stage after a fall of the presc23 output, so ``mmd_delay_s`` holds that
output's high time (one DCO period while it divides by 2) and scales with the frequency.

The boundaries and the detector offset are found one capture at a time. Each capture starts from
rest with the window bench's timing, ref held high for 2 ns and the reading taken 0.2 ns after its
fall. A probe capture gives the skew from the sources to the pins and the crossing of every tap.
The detector's decision point and boundary 2 are bracketed from their nominal places, and every
other boundary from its tap crossing, moved by the latch offset that boundary 2 showed. A reading
level between the rails places the next capture by a secant on its logit, and a level at a rail
halves the bracket. The model bench stops at 0.25 ps, to stay within its CPU time, and the loop
bench at 0.1 ps. The loop bench prints its boundaries and detector offset as ``model_bound0_ps`` ..
``model_bound5_ps`` and ``model_detector_offset_ps``.

Tops
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Top
     - Use
   * - ``gista_model``
     - ``gista_ctrl`` and the blocks, a reference source, an APB master and the figures of the run.
       The C bring-up code reaches it through DPI on its Verilator harness (``model/harness.cpp``),
       and SystemVerilog testbenches through its tasks ``write``, ``read`` and ``wait_cycles``.
   * - ``gista_model_loop``
     - The blocks with the co-simulation wrapper ``gista_cosim``, the reference edges of the
       transistor run and the same reset, for the comparison in the loop bench

Plusargs of the reference source: ``+ref_first=`` (first rise), ``+ref_edges=`` (a file of rising
edge times), ``+ref_step=`` with ``+ref_step_edge=`` (every edge from that one moved earlier by the
step) and ``+ref_modulation=`` with ``+ref_modulation_hz=`` (sine phase modulation). ``+release=``
sets the reset release and ``+start_phase=`` delays the DCO's first edge by that share of a period.

Model bench
-----------

The model bench measures the parameters at its corner, builds the harness, and runs the C bring-up
from reset at N = 16, 20, 21 and 24, each from 16 start phases (the DCO's first edge moved by k/16
of a period, k = 0 to 15), with no preset error and with a preset error of one band step each way.
The preset error is applied when the divider is released, as a shift of the DCO's tuning curve by
band_code fine codes, cut where the code that the loop needs would leave 32 to 223, because the trim
moves the band for a preset outside that range. A sweep then runs preset errors from 8 codes to
band_code each way in steps of 8, at every N and four start phases (0, 4, 8 and 12 sixteenths).
Each run continues 200 reference cycles after the bring-up returns and must still be locked.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - ``lock_time_us``
     - Worst time from reset release to the first lock over the cold starts and the sweep. It is
       not printed when a start fails to lock or loses lock, so the row fails.
   * - ``bringup_locked``
     - 1 when the bring-up code returned 0 and the loop held lock in every cold start
   * - ``bringup_range_error``
     - 1 when the bring-up code returned ERR_RANGE for n = 4 (1.0 GHz) with STATUS showing
       ERR_RANGE from the search
   * - ``search_probe_ghz``
     - Highest DCO frequency probed by the search for n = 26 (6.5 GHz), the highest target the
       search takes, against the 7.5 GHz rating of presc23 and fcnt

Agreement with the transistors
------------------------------

After the transistor run, the loop bench runs ``gista_model_loop`` with the parameters it measured
at the preset band, the same presets and gains, and the same reference edges and reset. Nothing in
the model is scaled to the transistor run. The bench prints the model's DCO frequency at the preset
codes (``model_dco_preset_ghz``), the weight run's (``bench_dco_preset_ghz``, which the anchor makes
equal) and the transistor loop's in its landing run, over whole fb periods from 2 ns after the
enable to the first decision (``loop_dco_preset_ghz``), with their differences in ppm. A first model
run finds where the model's first divider edge lands, and the reference is then stepped so that the
model's capture phase at the first decision equals the transistor run's (300 ps). Both runs give the
capture phase (fbc rise minus ref rise) of each of the 40 readings. ``model_error_pct`` is the
largest difference between the two over those readings, as a share of the 300 ps step. The loop
bench prints it again with every slice boundary of the model moved 0.1 T later and earlier, and
prints both runs' readings of edges 0 to 5.
