GISTA datasheet
===============

GISTA is a bang-bang digital PLL for the PHY clock of a wide stacked-memory interface. It multiplies
a 250 MHz differential reference by 16 to 24 to give 4.0 to 6.0 GHz on a single-ended output that
drives 20 fF. It is designed on the ASAP7 predictive FinFET models for a 0.7 V supply (plus or minus
5 %) and 0 to 110 °C. The analog blocks are transistor-level schematics, and nothing analog is
drawn yet, so every electrical figure below comes from the schematic, from the real-number model
fitted to it, or from the noise budget, and says which.

The loop is a ring DCO with 32 bands, an 8-bit fine bank and a 6-bit proportional bank, a 2/3
prescaler and pulse-swallow divider, a window of five slices one DCO cycle wide around the feedback
edge, and a sense-amplifier bang-bang detector. The controller ``gista_ctrl`` searches the band,
trims the gains from calibration counts, releases the divider on a reference edge and runs the
gears: a coarse gear outside the window, divider anticipation and postponement in slices 1, 2, 4
and 5, and a proportional-integral fine gear in slice 3.

Ports
-----

The analog macro (``spice/gista.sp``) and the controller meet at the codes and the window readings.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - refp, refn
     - in
     - 250 MHz reference, differential, from a 50 ohm source (75 mV swing about 0.35 V)
   * - out
     - out
     - PLL output, rail to rail, rated for 20 fF
   * - en
     - in
     - DCO enable (ring supply and restart)
   * - band[4:0], fine[7:0], prop[5:0]
     - in
     - DCO codes from the loop filter (prop rests at 32)
   * - n[4:0], rstdiv
     - in
     - Divide ratio (15 to 25) and divider reset
   * - rstwin, s[5:0]
     - in, out
     - Window reset and the six slice readings at each ref rise
   * - bb
     - out
     - Detector decision, 1 when fbc leads ref
   * - gate, rstcnt, c[10:0]
     - in, out
     - Calibration counter gate, reset and count of prescaler periods
   * - ref
     - out
     - Received reference, the controller's clock
   * - vdd, vss
     - supply
     - 0.7 V and ground, ideal in every figure

The controller is an APB slave clocked by ref (PSEL, PENABLE, PWRITE, PADDR[7:0], PWDATA[31:0],
PRDATA[31:0], PREADY, PSLVERR) with an active-low reset.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - Offset
     - Register
     - Contents
   * - 0x00
     - CTRL
     - Enable, start, override, target n and DCO wait
   * - 0x04
     - STATUS
     - Sequencer state, lock, sticky loss of lock, error code, fine lock, gear and done
   * - 0x08
     - CODES
     - DCO codes in use and the preset band and fine code
   * - 0x0C
     - TRIM
     - Tracking and acquisition gains and the band code
   * - 0x10
     - COUNTS
     - Calibration counts at fine 0 and fine 255
   * - 0x14
     - LOCKCFG
     - Lock and loss-of-lock counts

The fields are given in ``doc/register_map.rst``.

Bring-up
--------

``gista_bringup(n)`` in ``sw/gista_bringup.c`` writes CTRL with enable, n and a DCO wait of 16
cycles, writes it again with start, polls STATUS every 8 reference cycles until done and returns the
error field (``doc/bringup.rst``). The sequencer searches the band, trims the gains, releases the
divider and runs the gears until lock.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Code
     - Value
     - Meaning
   * - GISTA_OK
     - 0
     - Locked
   * - GISTA_ERR_RANGE
     - 1
     - No band reaches the target, or the divider can't run n
   * - GISTA_ERR_CAL
     - 2
     - A calibration count failed or the fine span was under 8 counts
   * - GISTA_ERR_TIMEOUT
     - 3
     - No lock within 750 reference cycles of the divider release

Electrical characteristics
--------------------------

The slow corner (ss) is at 0.665 V and 110 °C with capacitors 15 % high, the fast corner (ff) at
0.735 V and 0 °C with capacitors 15 % low, and rows with temperature ends are also run at the other
end, given after a slash. Every figure is from ``.ci/run`` on a clean clone of commit ee09868 (41.9
minutes on 8 cores). Every figure is taken on an ideal, ripple-free supply. The ring runs from vdd
with no regulator, so ripple on vdd at the reference frequency adds to the reference spur. Schematic
figures come from the transistor netlists with 0.15 fF of wire on every local net (twice cwire is
0.3 fF), model figures from the real-number model fitted at each corner by its bench, and noise
figures are estimates on BSIM-CMG's default noise coefficients.

.. list-table::
   :header-rows: 1
   :widths: 34 14 11 11 11 19

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - DCO lowest frequency, both ends (GHz)
     - 3.8 or less
     - 2.09 / 2.05
     - 1.26 / 1.27
     - 3.40 / 3.28
     - schematic, dco
   * - DCO highest frequency, both ends (GHz)
     - 6.3 or more
     - 11.27 / 10.30
     - 7.32 / 7.94
     - 15.50 / 14.03
     - schematic, dco
   * - Least band overlap, both ends (% of the fine span)
     - 25 or more
     - 54.2 / 57.6
     - 58.0 / 54.4
     - 53.0 / 55.9
     - schematic, dco
   * - The same at twice cwire (%)
     - 25 or more
     - 40.0 / 43.9
     - 44.2 / 39.8
     - 39.1 / 42.0
     - schematic, dco
   * - Fine LSB at the loop's band (ppm)
     -
     - 508
     - 824
     - 298
     - schematic, fine
   * - Prop unit at the loop's band (ppm)
     -
     - 19.9
     - 40.4
     - 9.4
     - schematic, fine
   * - Prop unit change at twice cwire (%)
     - 10 or less
     - 8.1
     - 6.6
     - 6.5
     - schematic, fine
   * - Fine-bank DNL, cwire / twice cwire (LSB)
     - 0.5 or less
     - 0.13 / 0.12
     - 0.22 / 0.17
     - 0.13 / 0.14
     - schematic, fine
   * - Closed loop reaches and holds fine gear
     - 1
     - 1
     - 1
     - 1
     - schematic, loop
   * - Reference cycle from which fine gear holds
     - 20 or less
     - 3
     - 6
     - 6
     - schematic, loop
   * - Reference spur, last 16 cycles (dBc)
     - -35 or less
     - -43.3
     - -41.7
     - -46.1
     - schematic, loop
   * - Power in the closed loop, driver included (mW)
     - 32 or less at tt
     - 2.59
     - 1.57
     - 4.12
     - schematic, loop
   * - Output duty over 20 mismatch seeds (%)
     - 47 to 53
     - 48.9 to 51.4
     - 48.1 to 52.0
     - 49.3 to 51.0
     - schematic, driver
   * - Lock time from reset release, worst start (us)
     - 3 or less
     - 2.563
     - 2.587
     - 2.535
     - model, model
   * - Model against transistors on a 300 ps step (%)
     - 20 or less
     - 8.20
     - 5.18
     - 5.02
     - model and schematic, loop
   * - Model's DCO against the transistor loop's at the preset codes (ppm)
     -
     - +1.7
     - -24.4
     - +21.9
     - model and schematic, loop
   * - Fine-gear bandwidth (MHz)
     - 2 to 8
     - 56.0
     - 49.3
     - 53.8
     - model with noise, estimate
   * - Fine-gear jitter peaking (dB)
     - 1 or less
     - 4.54
     - 2.73
     - 4.16
     - model with noise, estimate
   * - Integrated jitter, 10 kHz to 125 MHz (ps rms)
     - 5 or less at ss
     -
     - 1.72
     -
     - model with noise, estimate
   * - Jitter-power figure of merit (dB)
     - -214 or less (stretch)
     -
     - -233.4
     -
     - estimate, noise

The bandwidth and peaking rows miss their limits. The tracking step of 165 to 248 ppm a reference
cycle is as large as the detector's rms error, so the bang-bang gain closes the loop within a few
cycles. The tracking pair on the prop bank and the bandwidth trim are not built yet, and the
changes tried are given in ``doc/failures.rst``. The integrated jitter includes the loop's own
dither, which a noiseless run of the same loop puts at 1.56 ps at ss (``make phase-noise CORNER=ss``
at ee09868), and the figure of merit takes the DCO's power at ss (1.55 mW).

Noise
-----

The DCO's phase noise at the tracking code comes from 20 charge kicks on a ring node and 6 on the
ring supply in one transient, and from ``.noise`` at 20 bias points of the cycle (``doc/noise.rst``).
The sources below are those that the model bench hands to the model at each corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Estimate (model bench)
     - tt
     - ss
     - ff
   * - DCO white-FM period jitter (fs rms)
     - 74.7
     - 104.9
     - 57.7
   * - DCO flicker-FM level (Hz^2)
     - 2.51e+08
     - 3.67e+08
     - 1.54e+08
   * - Detector timing noise (fs rms)
     - 104
     - 193
     - 77
   * - Reference edge jitter (fs rms)
     - 159
     - 230
     - 123

At ss (noise bench, band 28, fine 128, 5.037 GHz) the open-loop phase noise at 1 MHz is
-88.0 dBc/Hz, of which the ring's thermal noise gives -89.5, its flicker noise
-102.8, and the ring supply's thermal and flicker noise -95.4 and -98.8 dBc/Hz.
``doc/plots/phase_noise_ss.png`` shows the phase noise by source at ss with the model's closed-loop
total (``make phase-noise CORNER=ss``).

Wire loads doubled
------------------

Nothing analog is drawn yet, so the design is also judged with every wire load doubled. Two rows
hold the DCO's banks at twice cwire in every CI run: the least band overlap (dco bench, both
temperature ends) and the change of the prop unit (fine bench, each corner's band for 5.0 GHz at
each load), both in the table above. The fine unit (0.38 fF) is large enough that each band's fine
span still overlaps the next band at twice cwire. Each prop unit is a 0.165 fF capacitor onto a
switch node that carries a 2 fF ballast to vss and a 4-fin switch, so the node is mostly ballast
and the wire moves the unit's step little.

``make wire-loads`` runs the whole sign-off with ``-D wires=double`` and writes
``doc/wire_loads.csv`` with each row at both loads. Its last run, at commit f71c023, came before the
DCO's banks were rebuilt, when the band overlap fell to 9.7 % and the prop unit by 33 to 47 % at
twice cwire, and it has not been run again since. Its other misses stand until it is.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Figure, worst case (f71c023)
     - At cwire
     - At twice cwire
     - Cause
   * - Detector offset, 7-fin trim (ps)
     - -0.56 (ss, 0 °C)
     - -5.76 (ss, 110 °C)
     - Light data path
   * - Divide-ratio error at ss (cycles)
     - 0
     - 1 (N = 15, 21, 25)
     - Modulus control late
   * - First fbc after release at ss (T)
     - 1.21
     - 2.39
     - Modulus control late
   * - Closed loop settled at ff
     - 1
     - 0
     - Tracking step short (old prop bank)
   * - Lock time at tt, model (us)
     - 2.683
     - 3.679
     - Prop unit small (old prop bank)

The DCO's top at ss and 110 °C is 7.32 GHz at cwire in this run and 6.63 GHz at twice cwire in a
scratch run of the dco bench's deck, above the 6.3 GHz row with no margin for an extracted ring. The
misses are listed in ``signoff/pending`` and their causes and the fixes tried in
``doc/failures.rst``.

Crossings
---------

``make crossings`` runs each leaf's shortest bench once at ss and 0 °C, at ff with 110 °C and
0.665 V, and with the capacitors crossed against the process (ss with cscale 0.85, ff with 1.15),
and writes ``doc/crossings.csv``. Its last run (commits 039cafc and ba4a42a) came before the DCO's
banks were rebuilt, so its DCO lines describe the former banks. Every row held there except the
driver's slew, 26.0 ps at ss and 0 °C against the 25 ps that the specification sets at the typical
corner. The detector's offset followed the capacitor spread (1.28 ps at ss with cscale 0.85 with a
7-fin trim), so the trim became 8 fins and the three crossings became rows of the configuration. In
the CI run of ee09868 the offset is -0.23 ps at tt, -0.91 and -0.84 ps at ss, 0.08 and
0.34 ps at ff, and 0.87, -0.74 and 0.69 ps at the three crossings.

Area
----

The logic has not been through the OpenROAD flow yet, so no area is given. Yosys maps
``gista_ctrl`` to 7,311 generic cells.

Plots
-----

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Plot
     - Content
     - Generator
   * - ``doc/plots/dco_tuning_tt.png``
     - DCO bands at tt, schematic (dco bench)
     - ``scripts/plot_tuning.py``
   * - ``doc/plots/lock_tt.png``
     - Lock transient of the transistor loop at tt, schematic (loop bench)
     - ``scripts/plot_lock.py``
   * - ``doc/plots/phase_noise_ss.png``
     - Phase noise by source at ss, estimate (noise bench)
     - ``scripts/plot_noise.py``
