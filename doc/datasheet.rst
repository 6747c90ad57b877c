GISTA datasheet
===============

GISTA is a bang-bang digital PLL for the PHY clock of a wide stacked-memory interface. It multiplies
a 250 MHz differential reference by 16 to 24 to give 4.0 to 6.0 GHz on a single-ended output that
drives 20 fF. It is designed on the ASAP7 predictive FinFET models for a 0.7 V supply (plus or minus
5 %) and 0 to 110 °C. The analog blocks are transistor-level schematics, and nothing analog is
drawn yet, so every electrical figure below comes from the schematic, from the real-number model
fitted to it, or from the noise budget, and says which.

The loop is a ring DCO with 32 bands, an 8-bit fine bank and a 5-bit proportional bank, a 2/3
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
     - 0.7 V and ground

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
end. Schematic figures are from ``.ci/run`` on a clean clone of commit c095edf (the circuits are
unchanged since), model figures from the model bench of the same run, and noise figures are
estimates on BSIM-CMG's default noise coefficients.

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
     - 2.14 / 2.10
     - 1.30 / 1.30
     - 3.48 / 3.36
     - schematic, dco
   * - DCO highest frequency, both ends (GHz)
     - 6.3 or more
     - 11.9 / 10.8
     - 7.79 / 8.44
     - 16.2 / 14.7
     - schematic, dco
   * - Least band overlap, both ends (% of the fine span)
     - 25 or more
     - 34.0 / 38.9
     - 40.0 / 34.2
     - 32.2 / 36.3
     - schematic, dco
   * - Closed loop reaches and holds fine gear
     - 1
     - 1
     - 1
     - 1
     - schematic, loop
   * - Reference cycle from which fine gear holds
     - 20 or less
     - 6
     - 6
     - 3
     - schematic, loop
   * - Reference spur, last 16 cycles (dBc)
     - -35 or less
     - -45.2
     - -41.2
     - -45.6
     - schematic, loop
   * - Power in the closed loop, driver included (mW)
     - 32 or less at tt
     - 2.59
     - 1.57
     - 4.11
     - schematic, loop
   * - Output duty over 20 mismatch seeds (%)
     - 47 to 53
     - 49.2 to 51.0
     - 48.4 to 51.6
     - 49.5 to 50.7
     - schematic, driver
   * - Lock time from reset release, worst start (us)
     - 3 or less
     - 2.683
     - 2.631
     - 2.707
     - model, model
   * - Model against transistors on a 300 ps step (%)
     - 20 or less
     - 4.18
     - 8.26
     - 2.06
     - model and schematic, loop
   * - Fine-gear bandwidth after gain trim (MHz)
     - 2 to 8
     - 48.2
     - 31.0
     - 49.8
     - model with noise, estimate
   * - Fine-gear jitter peaking (dB)
     - 1 or less
     - 2.5
     - 0.6
     - 3.0
     - model with noise, estimate
   * - Integrated jitter, 10 kHz to 125 MHz (ps rms)
     - 5 or less at ss
     - 0.96
     - 1.21
     - 0.65
     - model with noise, estimate
   * - Jitter-power figure of merit (dB)
     - -214 or less (stretch)
     -
     - -236.4
     -
     - estimate, noise

The bandwidth and peaking rows miss their limits, and the cause and the changes tried are given in
``doc/failures.rst``. The jitter and bandwidth figures at tt and ff come from the model bench's
closed-loop code run on the CI run's parameters with the noise that the noise bench gives at each
corner (``gista/noise/loop.py``, records of 262144 cycles), the ss jitter and the figure of merit from
``signoff sim signoff/gista.toml noise --corner ss`` of commit dccc457 (records of 65536 cycles). The
integrated jitter includes the loop's own dither, which a noiseless run of the same loop puts at
0.89 ps at ss.

Noise
-----

The DCO's phase noise at the tracking code comes from 20 charge kicks on a ring node and 6 on the
ring supply in one transient, and from ``.noise`` at 20 bias points of the cycle (``doc/noise.rst``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Estimate (noise bench)
     - tt
     - ss
     - ff
   * - DCO phase noise at 1 MHz, open loop (dBc/Hz)
     - -90.9
     - -87.6
     - -93.1
   * - of which ring thermal / ring flicker (dBc/Hz)
     - -92.5 / -106.6
     - -89.2 / -102.3
     - -94.6 / -110.1
   * - of which ring supply thermal / flicker (dBc/Hz)
     - -98.9 / -99.9
     - -95.0 / -98.4
     - -101.8 / -101.8
   * - White-FM period jitter (fs rms)
     - 76.6
     - 111.8
     - 58.5
   * - Detector timing noise (fs rms)
     - 103
     - 193
     - 76
   * - Reference edge jitter (fs rms)
     - 159
     - 230
     - 123

The tt and ff rows of the DCO come from its noise code run through ``signoff sim`` at commit 4b953ae,
and those of the edges from their code at commit 7a4ffc7 (ff at 0 °C), the ss column from the noise
bench of dccc457. ``doc/plots/phase_noise_ss.png`` shows the phase noise by source at ss with the
model's closed-loop total (``scripts/plot_noise.py``).

Wire loads doubled
------------------

Nothing analog is drawn yet, so the design is also judged with every wire load doubled. ``make
wire-loads`` runs the whole sign-off with ``-D wires=double`` and writes ``doc/wire_loads.csv``
with each row at both loads, the doubled value's margin to its limit, and the oscillator's gain and
the noise figures beside them. In the run of commit f71c023 the loop at every corner and the window
at tt and at ss and 0 °C ran past their minutes on a machine shared with other runs, and were run
again by ``signoff sim`` with the same variable.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Figure, worst case
     - At cwire
     - At twice cwire
     - Cause
   * - Least band overlap (% of the fine span)
     - 32.2 (ff, 0 °C)
     - 9.7 (ff, 0 °C)
     - Fine unit's switch node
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
   * - Prop unit at tt (ppm)
     - 22.1
     - 11.6
     - Prop bank's switch node
   * - Fine LSB at tt (ppm)
     - 377
     - 290
     - Fine bank's switch node
   * - Closed loop settled at ff
     - 1
     - 0
     - Tracking step short
   * - Lock time at tt, model (us)
     - 2.683
     - 3.679
     - Prop unit small
   * - Integrated jitter at ss, estimate (ps)
     - see ``doc/wire_loads.csv``
     - 1.13
     -

Every other row holds at twice the wire load, among them the DCO range, the fine-bank DNL, the
duty, the spur, the power, the window boundaries, the counter and the model's agreement. The misses
are listed in ``signoff/pending`` and their causes and the fixes tried in ``doc/failures.rst``.

Crossings
---------

``make crossings`` runs each leaf's shortest bench once at ss and 0 °C, at ff with 110 °C and
0.665 V, and with the capacitors crossed against the process (ss with cscale 0.85, ff with 1.15),
and writes ``doc/crossings.csv``. Every row holds there except the driver's slew, 26.0 ps at ss and
0 °C against the 25 ps that the specification sets at the typical corner. The detector's offset
followed the capacitor spread (1.28 ps at ss with cscale 0.85 with a 7-fin trim), so the trim became
8 fins, which gives -0.27 ps at tt, -0.88 ps at ss, 0.07 to 0.39 ps at ff and 0.83, -0.70 and 0.73 ps
at the three crossings (bbpd bench of ba4a42a), and those three crossings are rows of the
configuration.

Area
----

The logic has not been through the OpenROAD flow yet, so no area is given. Yosys maps
``gista_ctrl`` to about 7,200 generic cells.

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
