Design failures
===============

Each entry gives the failure as it was seen, its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Failure and cause
     - Fix
   * - dco
     - With the fine bank on the third ring nodes and the band bank on the first two, fine moved the
       frequency two to three times more per femtofarad than band, and adjacent bands overlapped by
       55 to 66 % of the fine span.
     - The fine bank was moved onto the nodes that carry the band bank. Overlap is 35 to 37.5 %.
   * - dco
     - At ff and 0 C band 0 ran at 4.00 GHz, above the 3.8 GHz row, because at band 0 the corner
       spread is about 1.67 times. Capacitors follow cscale and device capacitance does not.
     - The band unit was raised from 11.7 to 13.3 fF. ff at 0 C now reaches down to 3.61 GHz.
   * - dco
     - A PMOS-heavy clock buffer gave 53.6 % duty on ck in band 31, because the ring swings only to
       about 0.64 V.
     - The buffer became 6 NMOS to 4 PMOS fins, which gives 50.0 to 50.5 %.
   * - dco
     - The prop unit measured 17.3 ppm against the 20 ppm intended.
     - The prop capacitors were scaled by 1.16 (20.1 ppm).
   * - dco bench
     - ``meas`` printed lines such as ``rise3=``, which were read as figures, and values made after a
       transient were lost when its data was cleared.
     - Stray output goes to /dev/null, and the bench keeps its state in the ``const`` vector set.
   * - refrx
     - The pair output is non-inverting and three inverters followed it, so ref came out inverted.
     - refp and refn were swapped on the pair.
   * - refrx
     - The pair works near threshold, so its slow end is ss at 0 C (74 ps), not ss at 110 C.
     - Pair and tail fins were doubled, which gives 62 ps at ss and 0 C.
   * - drv
     - With equal PMOS and NMOS fins the duty was 47.1 % at ss, because the PMOS is about 17 %
       weaker there and the 40 ps edges magnify the difference.
     - The middle stage is 6P/5N and the output 24P/20N. Duty is 49.97 to 50.10 % at every corner.
   * - drv bench
     - A trig and targ pair with a fixed delay started counting in the middle of an edge and gave a
       negative fall time at ff.
     - Both measures start from a known half-level crossing of out.
   * - refrx bench
     - A ``.meas`` whose delay names another measure is not substituted, so the run stopped with an
       undefined parameter. A ``<`` in ``let`` was taken as a redirect and wrote stray files.
     - The measures moved into a control block with ``$&`` substitution, and comparisons use ``lt``
       and ``gt``.
   * - mmd
     - A 3-bit binary counter with multiplexed loads used 181 devices.
     - A 4-bit shift counter whose sequence needs only inverters and one NOR brought it to 139.
   * - mmd bench
     - The N = 25 stimulus had n2 and n3 swapped.
     - Corrected.
   * - fcnt
     - A full retiming flop and a NAND clock gate used 129 devices.
     - The clock gate is the first two stages of a falling-edge TSPC flop (118 devices).
   * - presc23
     - A MOS-capacitor dummy on ckb with drain, source and bulk on one rail made the matrix
       singular.
     - The dummy is an inverter.
   * - presc23 bench
     - ``option temp`` set before ``reset`` was undone by the reset, so the 0 C pass ran at 110 C.
     - The temperature is set without a reset, and the log's TEMP lines are checked.
   * - divider benches
     - The operating point of the TSPC divider fails at 0 C with the clocks stopped, with gmin and
       source stepping alike.
     - Every divider run starts from ``uic`` with the resets asserted.
   * - divider benches
     - The q load was 8 fins, against about 20 fins of mmd and fcnt clock inputs.
     - The bench load is now about 20 fins, and the mmd bench carries the fcnt clock gate on pin.
   * - window
     - The operating point failed (NaN, time step too small), because closed dynamic latches have no
       path to a rail at DC.
     - Every window run starts from ``uic``.
   * - window
     - The boundaries sat 0.094 T late at tt and 0.148 T late at ss against the detector, because of
       the setup time of the capture latches.
     - A 0.5 fF trim on fbc puts the decision point halfway between w2 and w3. The largest error is
       0.016 T at tt and ss.
   * - window bench
     - A run with a 2 ps step aborted near 16 ns with a step of 2.5e-24 s at a source breakpoint,
       and the stale measures after the abort made slice 4 look missing.
     - The bench uses a 1 ps step and prints ``runs_complete``.
   * - bbpd
     - The first offset was +13.3 ps from the ref clock buffer and the evaluation time. A capacitor
       alone gave 0.2 ps at tt but -2.5 ps at ss.
     - fbc passes through an inverter pair matched to the ref buffer, with a 0.07 fF trim.
   * - behavioural loop
     - XSPICE flops add rise and fall delays of 1 ns by default, so the behavioural prescaler gave a
       2.4 ns period.
     - Every delay of every bridge and gate is set explicitly.
   * - behavioural loop
     - The behavioural divider spent its divide-by-3 period before the fb edge, so one N - 1 showed
       as a 21 and 18 cycle pair and a false slice-1 reading.
     - The swallow bit is latched with P at the terminal count and spent in the last period.
   * - behavioural loop
     - ngspice stopped advancing at 259.842 ns without an error. An event a few ulp from a bridge
       ramp corner never resolved under the default breakpoint spacing.
     - ``.options minbreak=1e-15`` in the loop deck.
   * - behavioural loop
     - B-sources that divided by v(vdd) gave NaN during source stepping.
     - They normalise with the parameter vdd.
   * - loop deck
     - The first fb edge after the uic start moved by 2.4 ns between two runs whose netlists differed
       by one source, because the prescaler has no reset and its start depends on the numerics.
     - The loop bench measures the starting phase on the very deck it runs, stopped after the first
       capture, and moves only t_ref0 between the two runs.
   * - loop filter
     - The reset test saw unknown outputs, because rst_n started low and the asynchronous reset
       never saw an edge.
     - The test drives rst_n from X to 0. The filter also resets on any clock edge while rst_n is
       low.
   * - loop filter
     - ``read_slang`` turns an incomplete ``always_comb`` into a logic loop rather than a latch, so a
       search for latch cells alone missed it.
     - The synthesis check adds ``check -assert``.
   * - loop filter
     - After a band step the restore target was moved by band_code, but a loss of lock, the only
       way out of fine lock, overwrote it before any use.
     - The move was removed. The target takes the last fine-gear I at a loss of lock.
   * - loop bench
     - The first transistor loop at tt held fine gear but drifted from slice 3 into slice 2 and
       ended 1330 ppm slow. The preset fine code came from a straight line between the band's
       frequencies at fine 0 and 255, but the bank removes equal capacitors, so the period and not
       the frequency is near linear in the code, and the preset was about 5.6 LSB low.
     - The preset is interpolated on the period and refined by two secant steps on the measured
       band.
   * - loop bench
     - The loop run was reported as failed because the Icarus shim of ``d_cosim`` prints
       ``Error: time reversal`` whenever ngspice rejects a time point after a reference edge. The
       steps back were 0.1 to 0.7 ps, at reference edges only.
     - These lines are counted and their largest step is printed as a figure of the loop bench.
       Every other error line still fails the run.
   * - loop bench
     - The first tuning search stepped up one band at a time from band 15 and took 12 runs.
     - A binary search at mid fine finds the band in five runs.
   * - fcnt
     - At ss and 110 C the counter read 77 for 1101 periods. A stage whose clock rests high for
       tens of nanoseconds (c8 for 81 ns) leaves the next stage's output floating low, and it leaks
       up to about 0.2 V in 50 ns, enough to discharge the following stage's dynamic node, so c10
       toggled about 30 times. A stage holding c1 high with c0 low sagged likewise.
     - fcnt is static (155 devices, graded keepers and a latch clock gate). It counts 1101 at
       every corner and at 0 and 110 C, and holds a count for 1 us at ff and 110 C. With its gate
       closed it costs about a third more simulation time than the dynamic counter.
   * - fcnt (static version)
     - The first static version's master keepers, at 40 nm length on both devices, were too strong
       to be written at ss (c0 dragged to 0.44 V). With the clock stopped low, the gated clock node
       floated up from 0.3 to 0.55 V over 380 ns and toggled stage 0.
     - A 200 nm NMOS with a 40 nm PMOS in each keeper and a 2-fin output PMOS, and a weak keeper on
       the gated clock node.
   * - loop filter
     - A 35-bit output vector stalled ngspice's Icarus shim, which keeps a port in one 32-bit word,
       at 100 % CPU.
     - The co-simulation wrapper's output vector is 32 bits, and the reading stays in the
       controller's log.
   * - sequencer
     - A CTRL write that set enable and start together never started the sequencer, because start
       was gated by the stored enable.
     - start is taken from the write data.
   * - co-simulation wrapper
     - Preset writes made before override were dropped, because CODES and TRIM take writes only
       under it.
     - The wrapper writes CTRL with override first.
   * - loop filter
     - In a testbench loop with two readings of DCO latency, an acquisition integral of one eighth
       of a 6 ps step, running from fine-gear entry, wound I up by about 6 LSB on a pure 300 ps
       step, so bb reversed at readings 14 and 46 and the run ended unsettled. An integral that
       waits for the first reversal still wound up there by 1.5 LSB a reading for the four readings
       of latency.
     - The reading of a reversal applies one and a half times the step it leaves, the integral rests
       on that reading and the next, and before the first reversal it takes the tracking step unless
       bb has kept one sign for twelve readings or a band step has just been made.
   * - loop filter
     - With the start exactly on the boundary of slices 1 and 2, a slice-3 reading at 100.5 ps was
       followed by a slice-2 reading at 100.7 ps, which shifted the divider a second time; the bb
       change where that shift landed counted as a reversal, and the acquisition integral then ran
       13 readings in one direction (behavioural loop at tt).
     - Once fine gear has run, readings in slices 2 to 4 stay in PI, and the pair starts again on
       the reading where a shift lands.
   * - band search
     - The ceiling was a band number, but band 28 is about 5.5 GHz at ss and 12 to 13 GHz at ff, and
       a binary search from band 16 could make its first probe above the prescaler's rating.
     - The search climbs from band 0 with steps set from each count, so every probe stays under 1.07
       times the target, and targets above 6.5 GHz are refused.
   * - sequencer
     - A target inside the bands that the divider cannot run ended in READY with neither lock nor an
       error, so bring-up code waiting for either would hang.
     - STATUS has a done bit, set at lock, READY, FAILED or ERR_TIMEOUT.
   * - sequencer
     - During the DCO wait the DCO sat at the preset band, above the prescaler's rating at ff.
     - While calibrating, the DCO waits at band 0 and fine 128.
   * - loop bench
     - The presets were written over APB at 250 MHz, and those eight reference cycles cost 4.3 CPU
       minutes of each transistor run, the same as eight cycles of the loop, because every device is
       evaluated at every time step whether it switches or not.
     - The bench's reference runs at 1 GHz until the DCO is enabled. The controller counts its DCO
       wait and every decision on 250 MHz edges.
   * - loop bench
     - With override gains fixed for 5.0 GHz at tt, the acquisition step at ss was 30 ps a reading,
       because the fine LSB there is 650 ppm against 350 at tt.
     - The bench sets KP, KI and the acquisition step from the corner's measured fine LSB and prop
       unit, as the trim does.
   * - dco
     - With junction areas the 40 nm ring reached only 5.93 GHz in band 31 at ss and 110 C, and the
       1-fin fine units, which each keep 0.12 fF in circuit when open, cost about 17 % more at the
       top.
     - The ring inverters are at 20 nm and the band unit is 12 fins with 20 fF, which gives 7.79 GHz
       at ss and 110 C and 3.48 GHz at ff and 0 C. The cross-coupling stays at 40 nm.
   * - dco
     - The fine span was 1.68 band steps with a 0.314 fF unit, and 1.435 steps at ff and 0 C with
       0.2905 fF.
     - A 0.296 fF unit gives at least 1.47 band steps at every corner and temperature end.
   * - dco
     - The prop unit was 14.6 ppm with 0.042 fF.
     - 0.052 fF gives 20.7 ppm at tt.
   * - dco bench
     - Stepping every code inside one running transient read 24.6 % overlap at band 15 at ss and 110
       C, because a band switch opened while the ring runs leaves its node off balance for several
       nanoseconds.
     - Each band starts from rest, and only the fine code changes within a run.
   * - dco bench
     - The prescaler in the clock load makes alternate ck periods differ by about 450 ppm.
     - Periods are timed over even counts.
   * - fine bench
     - Stepping codes in one transient gave prop steps of +158 and -345 ppm, against +268 and -249
       ppm from rest.
     - Each setting has its own run from rest.
   * - loop (settling)
     - The first transistor loop with gista_ctrl (scratch runs, before the scaled-unit banks) locked
       at tt with fine gear from cycle 6 and ended 29 ppm off, but bb changed sign only three times
       in its last 16 cycles. At ss it ended 242 ppm off against a tracking step of 220 ppm. The
       DCO runs 400 to 800 ppm slower in the loop than in the tuning deck at the same code, so the
       loop starts 1 to 2 fine LSB off, and the pair did not always remove that before it reached
       the tracking pair.
     - See the next two entries.
   * - loop filter (settling)
     - In a testbench of the loop filter around an ideal phase model (three corner gains, eight
       start phases, three detector offsets and frequency errors of 0 to 2 fine LSB), the pair
       settled in 675 of 792 cases. The misses were the cases with 0.3 LSB or more of frequency
       error: reversals a reading or two apart halved the pair down to the tracking pair before the
       integral had taken up the error. A midpoint integral, a cut-off of the entry integral,
       faster halving, a larger tracking KI and a smaller acquisition KI did no better, and halving
       only after short runs of one sign gave 710 of 792.
     - Each level of the pair is kept for at least four readings before the next reversal halves
       it, which gives 768 of 792. The behavioural loop at ss then ended 13 ppm off but with bb in
       runs of four to six readings (three sign changes in the last 16 cycles), because the
       acquisition integral still had several halvings to go after the proportional step had
       reached the prop bank. The integral now takes the tracking step from that level on, which
       gives 775 of 792 and settles the behavioural loop at tt, ss and ff (the misses are starts
       from the far side of slice 3 with 2 LSB against the slew, which run out of cycles).
   * - loop (settling at ss)
     - With each level kept for at least four readings, the transistor loop settled at tt (2 ppm)
       and ff (33 ppm), but at ss it ended 61 ppm off with bb at 0 for its last eight cycles. The
       integral was about 0.34 fine LSB short when the pair reached the tracking pair, one tracking
       proportional step, and the tracking KI cannot move it that far within the run. A dwell of
       three readings gave the same run at ss.
     - A halving waits for five readings after the last one, so the integral has time to take up
       the error at the last acquisition level (771 of 792 in the testbench). The transistor loop then
       settles at tt (2 ppm), ss (35 ppm) and ff (34 ppm).
   * - tuning deck
     - At tt, band 21 and fine 175 the tuning deck read 4.9922 GHz with a 4 ps largest step,
       4.9979 GHz at 2 ps and 4.9993 GHz at 1 ps (scratch runs), so the DCO's frequency moves by
       about 0.1 % with the simulator's step. This does not explain the slower DCO in the loop,
       whose steps are 4 ps or shorter.
     - The tuning deck and the loop both run with a 4 ps largest step, so the driver bench and the
       loop pick the same code. The model's fit must use the same step.
   * - mmd
     - The reset release was asynchronous to pin, so a release a few tens of picoseconds before a
       pin fall started the counter from a mixed state, and fbc landed far outside the window
       (worst 1.26 T at tt for N = 20, 21 and 24).
     - rst is retimed onto pin by static master-slave flops on the pin rise and the pin fall, with
       a one-swallow flag, before it frees the counter.
   * - mmd bench
     - fb rests high and the window holds fb low in its own reset, so the window saw an fb edge at
       release, and the first fbc rise was that pulse (the N = 16 measure failed).
     - The bench reads fbc after fb's first fall.
   * - presc23 bench
     - The window and driver cells on ck and ckb made one run take 12 to 16 minutes.
     - Gate loads of the same fins, about one CPU minute a run. The rating at ss and 110 C moved
       from 10.89 to 10.82 GHz.
   * - presc23 bench
     - Writing a vector into the const plot before it existed there stopped the search with "no
       such variable".
     - The vectors are preset in the const plot before the search loop.
   * - fcnt_rating bench
     - At ff and 0 C the counter still counted at the 12 GHz top of the search, so 22.94 GHz was a
       lower bound, not a rating.
     - The top of the search is 16 GHz at the counter clock, which gives 23.55 GHz by bisection.
   * - fcnt and fcnt_hold benches
     - Steps of 15 ps or more stopped on "timestep too small" at the clock buffer's node.
     - Steps of 6 and 10 ps, and the clock buffer fed from a sine, whose lack of corners removes
       the short steps at every edge.
   * - fcnt_hold bench
     - The 1 us hold takes 6.7 CPU minutes at ff and 110 C (1025 ns at 10 ps steps). Longer steps,
       gear integration and a looser reltol gave at most 5 %.
     - Kept as it is. The bench runs once, at ff and 110 C.
   * - window bench
     - At ff and 0 C the 325 ns sweep with a 10 ps largest step stopped at 81.8 ns on "timestep too
       small" at ck.
     - A 5 ps largest step in every run, and the sweep cut to 20 whole-cycle captures (85 ns).
   * - window bench
     - At ss and 0 C tap 4 trails tap 0 by 5.6 ps beyond four cycles and the detector decides 9 ps
       away from s0 + 2.5 T, so the fixed brackets around s0 missed and the fallbacks took 93 runs
       (18.3 CPU minutes).
     - Each tap is bisected from the previous tap's boundary plus one cycle, and bb from the
       midpoint of the s2 and s3 boundaries (50 runs, 13.3 CPU minutes at ss and 0 C).
   * - fine bench
     - The CI run of commit 32aa9e0 read 0.51 LSB of DNL at ff at cwire, at the steps of bits 1 to
       4. Each setting was timed over the search's 1.2 ns window (about five periods), which
       resolves about 80 ppm, 0.4 of the 209 ppm LSB at ff.
     - Every setting of the fine bench is timed over 3.2 ns, which gives 0.25 LSB at ff at cwire.
       At twice cwire the step from fine 15 to 16 still reads 0.55 LSB at ff. Open, and listed in
       signoff/pending.
   * - Loop filter, coarse gear
     - In the model with a preset one band step off (176 fine codes), the edge slipped about one
       DCO cycle a reading and went round the whole reference period. Coarse steps by the reading
       (up on 0, down on 6) cancelled, KC halved at every wrap, and each entry into the window put I
       back on the wrong preset, so the bring-up ended in ERR_TIMEOUT. Errors of 40 codes and more
       failed.
     - Coarse steps follow the side through which the edge left the window, a wrap keeps the side,
       and a turn after an exit sets I to the mean of its values at the exit and now and halves KC
       (doc/loop_filter.rst).
   * - Loop filter, divider shifts
     - With a preset error of 40 to 110 codes the shifts held the edge in slices 1, 4 and 5, one
       shift every three readings, with fine gear running only a few readings in between, so the
       integral never took up the error and the loop stayed in acceleration (ERR_TIMEOUT).
     - The count of one-sign readings runs on through shifts, and a third shift the same way steps
       I by 8 LSB. The run of shifts ends only at an opposite shift, a coarse reading or fine lock.
   * - Loop filter, fine lock with a frequency error
     - With a preset error of 20 to 120 codes, four slice-3 readings set fine lock while a
       frequency error of a few LSB was left, the pair shifted down to the tracking pair, and lock
       was lost about 100 readings after it was declared.
     - Twelve readings of one bb sign after the pair has shifted down shift it back up a level.
       In ``make model-sweep`` (896 cold starts on each of the three synthetic plants, preset errors
       up to 176 codes each way cut at 32 to 223, N = 16 to 24) no start fails or loses lock in
       the 200 cycles after the bring-up, and the slowest locks 2.48 us after reset release.
   * - Loop filter, returns after a shift
     - Two review findings were tried in the model: a return within four readings of a shift taken
       as no turn, and I put back to its value at the exit after one reading outside. In scratch
       sweeps like ``make model-sweep`` (1408 cold starts on each synthetic plant, eight start
       phases, not committed), 65 to 110 starts of each plant failed with them, against none
       without.
     - Not taken. The run of shifts ending only at an opposite shift, from the same review, was
       taken (no start failed with it).
   * - Model, divider release
     - The model's mmd held fb low in reset and raised it a whole frame after the first prescaler
       edge, so the first fbc came 3.2 to 4.8 DCO periods after ref and every start read 0, where
       the mmd bench holds the circuit's first fbc within 1.5 T.
     - fb rests high in reset and the counter leaves reset two prescaler periods into its frame, as
       the circuit's reset state does. The first reading of a cold start now lies in the window.
   * - Model, dead fine bank
     - The DCO model stopped when fine 0 and fine 255 gave the same frequency, so the logic bench's
       calibration case with a dead bank could not run.
     - A bank with no span is accepted and its shape taken as a straight line.
   * - Model tests, limit cycle
     - The noise-free limit cycle read 3 beta peak to peak, not 5 beta, when D was taken as the two
       reference cycles of the DCO path.
     - The capture at one edge sets the decision at the next, whose codes first move the capture
       after that, so D is one reference cycle from a decision to the capture it moves and (2D + 1)
       beta is 3 beta. The test checks 3 beta within 0.2 beta.
   * - Band search and trim, lock time at ff
     - The first model bench run at ff read a lock time of 3.38 us (N = 16, a start phase whose
       16-cycle counts put the target exactly between bands 4 and 5). The tie went to the upper
       band, whose preset came out at 24, so the trim moved the band down and counted it again,
       and the loop then took up a preset error of 163 codes. The nominal starts at the same
       corner took up to 2.77 us.
     - A tie goes to the lower band, because with the fine bank removing capacitance in equal
       steps the target lies fewer codes from the lower band's mid code. A trim that moves the band
       down takes band_code from the count of the band it left. The same runs then read 2.71 us at
       worst, and 2.10 us for the nominal starts. Doubling the third-shift step at each further
       shift (8, 16, 32 LSB) was tried first: 3.20 us at ff, with 36 of 768 starts failing at ss,
       so it was not taken.
   * - Loop bench, model agreement
     - The first agreement runs read 6.3 % at tt but 53.7 % at ss and 42.3 % at ff. In the transistor
       loop the ring ran 600 ppm slower (ss) and 2050 ppm faster (ff) than the model's table of the
       same band, so at ss the transistor edge crossed the boundary of slices 2 and 3 before the
       second shift and the model's did not, and the two runs took different branches.
     - The model's preset band is scaled to the DCO's frequency at the preset code in the transistor
       landing run. The same transistor runs then give 4.2, 8.3 and 2.1 %. The model bench's table
       is not scaled, and why the ring runs faster or slower in the loop than in its own runs is not
       found yet.
   * - Noise budget, edges
     - An operating point of the whole detector with clk high, or of the receiver with the live
       window as its load, did not converge, and gmin and source stepping failed.
     - Each stage runs on a cut of the flat loop netlist, with every other net held at its voltage
       at that moment of a noiseless loop transient.
   * - Noise budget, edges
     - The sense amplifier's balanced point is unstable, so an operating point found from rest
       landed decided (outp 0 V, outn 0.7 V).
     - A first run with outp and outn tied finds the balanced point, which then starts the noise
       run.
   * - Noise budget, edges
     - The static first-order jitter of each stage (its integrated output noise over its slew) read
       428 fs for the detector at tt, about four times what an edge can gather, because the output
       pole's time constant (90 to 320 ps) is far longer than the 4 to 13 ps an edge takes to cross
       the high-gain region.
     - The budget takes the window figure, in which a stage gathers its white noise current only
       while its edge travels to mid-supply. A transient with the stage's own noise current injected
       at fbca gave 51 fs against 44 fs (window) and 205 fs (static).
   * - Noise budget, DCO
     - The noise deck's operating point with the loop's clock fanout needed gmin and source
       stepping, about 8 s for each analysis.
     - The fanout is left out of the noise deck, because the held ring nodes isolate it. At one ss
       bias point the spectra with and without it agreed to 6e-11.
   * - Noise budget, DCO
     - Straight-line ck crossings between 1 ps samples scattered the edges by a few femtoseconds,
       so a vring check kick read 10 % off at tt.
     - Edges are found on a cubic through two samples each side, which brought that check to
       0.32 %.
   * - Noise budget, DCO
     - ``.noise`` stopped with "ac input not found" because no source had an AC value, and after it
       the current plot held the integrated noise, so the spectrum was missing.
     - The a1 forcing source carries ``ac 1`` and is the noise input, and the reader runs
       ``setplot previous`` and fails on a missing or garbled spectrum.
   * - Loop filter, fine-gear bandwidth
     - With the corner's noise in the model, the tracking pair gives 48.2, 31.0 and 49.8 MHz of
       bandwidth at tt, ss and ff, with 2.5, 0.6 and 3.0 dB of peaking. The tracking step of about 0.96 ps a reference cycle is as large
       as the detector's rms error (0.7 to 1.2 ps), so the bang-bang gain, about 0.8 of the step
       over that error, closes the loop in a few reference cycles.
     - Not fixed. Three changes were run on the model with each corner's measured parameters and
       noise (records of 262144 cycles, ``gista/noise/loop.py``), each with the tracking step cut to
       one or two prop units by the trim's scale: (1) KP_SCALE 20 and one-sign runs of 15 before
       a back-off gave 5.6, 5.5 and 5.0 MHz at tt, ss and ff but 7.4, 7.0 and 7.0 dB of peaking,
       because the back-off keeps lifting the pair off the tracking level; (2) KP_SCALE 20 with no
       back-off at the tracking level gave 2.0, 2.3 and 1.2 MHz with 3.3, 3.1 and 2.8 dB; (3)
       KP_SCALE 40 with no back-off at the tracking level gave 5.1, 2.3 and 3.8 MHz with 1.1, 3.1
       and 1.2 dB. At one or two prop units of 20 ppm the integral's smallest step, 2^-10 fine LSB,
       is too strong for 1 dB, and the prop unit itself is too coarse to set the bandwidth between
       2 and 8 MHz at every corner. Meeting both rows needs a finer prop unit or at least two more
       fractional bits in I.
   * - bbpd, wire loads doubled
     - With every wire load doubled the detector offset went from 0.12 ps to -3.02 ps at tt and to
       -5.7 ps at ss, and bb read 0 with fbc 5 ps early at ss. The data path's four light stages
       (1 and 2 fins, each on a wired net) slow by 8.9 ps at tt while the clock path's two stages
       slow by 1.4 to 2.2 ps.
     - Not fixed. Data stages of 2, 4, 4 and 8 fins (from 1, 1, 2 and 7) cut the data path's
       movement to 3.9 ps, but the path became about 6 ps fast and fbcd was not retrimmed, so the
       offset read +3.8 to +5.5 ps at tt and the change was not taken. The fix needs gate delay in
       place of wire delay in the data path, sized so that it moves by about as much as the clock
       path, and a new trim.
   * - mmd, wire loads doubled
     - At ss with every wire load doubled the odd ratios lost their swallowed cycle (N = 15, 21 and 25
       divided by 16, 20 and 24), the first fbc after release came 2.39 T late at N = 24 and the
       first reading fell to slice 1. The modulus control reaches the prescaler too late for the
       divide-by-3 period at the slow corner once its nets carry twice the wire load.
     - Not mended yet. The tt and ff runs and every ratio at the corners' own wire loads hold.
   * - dco and loop, wire loads doubled
     - With every wire load doubled the prop unit fell by 33 to 47 % (22.1 to 11.6 ppm at tt) and the
       fine LSB by 22 to 28 %, because each bank's switch node carries its wire load in series with
       the unit capacitor. The trim clamps kp at 15, so the tracking step at ff came to 150 ppm
       against 225, and the transistor loop at ff ended unsettled (settled 0), though it locked and
       reached fine gear at every corner.
     - Not fixed; the band overlap below shares the cause.
   * - dco, wire loads doubled
     - With every wire load doubled the least band overlap fell from 32 to 40 % to 9.7 to 17.1 % of
       the fine span (9.7 % at ff and 0 °C). At twice cwire the 0.296 fF fine unit's step fell by
       22 %, because its switch node holds about 0.19 fF, mostly wire, while the 20 fF band unit's
       step fell by 0.7 %.
     - Tried, not yet taken: a 0.36 fF fine unit with the same 2^k scaling gave 32.9 % at twice
       cwire and 48.9 % at cwire at ff and 0 °C (dco bench), and 0.19 LSB of DNL at tt at both
       loads (fine bench). It raises the fine LSB by about 30 %, and the other corners, the loop,
       the model and the noise budget have not been run with it.
   * - bbpd, crossings
     - With slow devices at 110 °C and capacitors 15 % low the detector offset read 1.28 ps, and with
       fast devices at 110 °C on 0.665 V 1.05 ps, against the 1 ps row. fbca and fbcs carry mostly
       wire load, so the offset follows cscale by about 1.6 ps from 1.15 to 0.85 at ss.
     - The fbcd trim went from 7 to 8 fins, which centres that spread: -0.27 ps at tt, -0.88 and
       -0.87 ps at ss, 0.07 and 0.39 ps at ff, and 0.83, -0.70 and 0.73 ps at the three crossings,
       which are now rows of the configuration.
   * - dco, model fit
     - The model's DCO read 602 ppm slow at ss and 2051 ppm fast at ff against the transistor loop at
       the preset codes. At a 4 ps step the ring near 5.0 GHz takes exactly 50 steps a cycle, and
       there it pulls towards the time grid. At ff (band 11, fine 180) its frequency beat by about
       4e-4 with a period of some 20 ns, while at 2 ps and 1 ps it held within 2e-6. The block runs
       timed each band at exactly 50 steps of its own frequency, where the pull is strongest, over two
       periods from rest. The step also sets the frequency itself (1 ps, 2 ps and 3.8 ps read
       5.00519, 5.00373 and 4.99906 GHz at that setting).
     - The loop's step is 3.83 ps, 52.2 a cycle at 5.0 GHz, where the beat fell to about 1e-5, and
       every DCO run of the fit and the benches takes the same number of steps a cycle. The loop's
       band is measured in one settled run at the loop's step (10 ns of running, then 40 periods a
       code). Scratch runs of the tuning deck from rest for 30 ns at steps of 1, 2, 3.8, 3.83, 4,
       4.2 and 4.4 ps at tt, ss and ff.
   * - dco, prop bank
     - The ballasted prop unit of 0.15 fF onto a 2 fF ballast with a 1-fin switch read 11.6 ppm at tt
       against about 19 ppm by hand. At 0.2 fF it read 19.7 ppm at tt but fell 12.4 % at ss with the
       wire load doubled. The 1-fin switch (5.8 kohm at tt, 8.4 kohm at ss) left the ballast partly
       floating while on, so the unit followed the switch resistance and the wire.
     - Four fins a unit in every switch and a 0.165 fF series capacitor: 20.2 ppm at tt, moving by
       6.0 to 7.3 % at twice cwire at each corner's own band (scratch settled runs).
   * - dco, fine bank
     - The fine bits measured one at a time add up to some 3 % less than the whole bank (tt, band
       22), so a model that adds the bits' weights put the preset code 690 ppm fast against a settled
       run of that code.
     - The model's fine curve carries a bow, (x + bow x^2) / (1 + bow) of the span for bits adding
       to x, which brought it to 204 ppm slow, and a tent through the code at which the ring settled,
       which takes the rest.
   * - dco, ss and 110 °C
     - At a fixed code the ring slows by 1.3 to 2.9 ppm a nanosecond for hundreds of nanoseconds,
       because its open switch nodes leak, so a weight run that held each prop code 8.7 ns moved the
       prop bits by some 11 ppm a code and bit 1 read negative.
     - Not mended in the circuit. A settled run times its first code again at its end and takes
       every code back along the straight line between the two.
   * - dco, switches opened while the ring runs
     - Fine bit 7 opened during a run read 200 to 350 ppm slow at tt and recovered at about 1 ppm a
       nanosecond. The switch node whose ring node is high at the moment of opening is left swinging
       down to -0.31 V, where the off switch conducts.
     - Not mended. The loop's carries and band_code see this error.
   * - loop and model fit
     - The transistor loop's ring ran 1600 ppm faster at ff (band 12) than the settled block run of
       the same codes. With any XSPICE bridge in a deck, even one static bit, ngspice cut 30 % of the
       steps below 3.83 ps (mean 3.63 ps), and the ring ran 1620 ppm faster in the tuning deck alone.
     - The settled runs take their codes through the loop's adc and dac bridges.
   * - loop and model fit
     - The loop writes its preset codes over the reset codes (band 15, fine 128) while the ring is
       stopped, and a band switch that opens then keeps its node's charge. A block run with the codes
       from the start read the loop's ring some 400 ppm fast at tt.
     - The settled runs start as the loop does, the codes written at 5.06 ns and the ring enabled at
       9.06 ns, and the loop bench checks its own enable time against that.
   * - dco, tried
     - Two circuit changes aimed at the start-up charge were tried in scratch runs at ff and not
       taken: a gated diode-connected PMOS clamping each open band switch node, and band, fine and
       prop switches held closed while the DCO is disabled, with the ring supply discharged and the
       header enabled after the switches open. The second made the block runs independent of the code
       history (4.99317 and 4.99323 GHz), but the loop still read 1520 ppm faster, which was the
       bridges' step cut above.
     - None needed once the bridges were in the block runs.
   * - loop bench
     - Over part of a reference period the ring's period moves by about 0.15 % with fb's level,
       which loads ck through the window and the divider, so the landing run's frequency read 286
       to 436 ppm apart in different windows.
     - The landing run is timed over whole fb periods.
   * - co-simulation
     - The prop bank's sixth bit would make the co-simulated top's output vector 33 bits. The Icarus
       shim of ngspice keeps a port in one 32-bit word, and a 33-bit scratch port moved bit 0 to the
       top of the vector.
     - locked, which the controller log records, left the vector to make room for prop5.
   * - window bench
     - Bisection started at each tap's crossing less the receiver delay missed s0 by 33 ps at tt
       (the capture stage's 29 ps and 4 ps more), and after uic the receiver takes about 1 ns to
       settle (98.4 ps at 0.39 ns, 94.2 to 94.7 ps from 1.0 ns at ss and 0 °C).
     - Each boundary starts from the sweep's tap crossing, capture delay and receiver delay, and
       each bit's first run measures the receiver delay at its own edge.
   * - model fit, prop weights
     - The weight run timed the prop codes one after another and took each back along the straight
       line from the run's first code to its repeat at the end, after the fine bank's full-span
       steps. At tt this read the prop bits at 47, 63, 129, 220, 383 and 578 ppm (CI run of
       de54752), where a scratch run of the same band and codes that timed the rest code again after
       every toggled bit read 35, 48, 90, 151, 320 and 649 ppm. At ss the ring slows by 4.2 ppm a
       nanosecond at a fixed code, and the rest codes between the bits read 40.0 to 42.4 ppm a unit
       for every bit.
     - Each prop bit is taken against the mean of the rest codes timed just before and after it.
       At tt and ff the rest code still wanders by about 10 ppm from one 40-period hold to the next,
       so bit 0 reads 24 to 35 ppm at tt against a unit near 20.
   * - model fit, prop weights at ff
     - With the rest codes between the bits, the model bench at ff (band 12, fine 124) read prop
       bits 0 and 1 at -3.1 and -2.2 ppm and failed its fit (CI run of 663fe3a). In scratch runs of
       the same codes at the loop's 3.83 ps step the bits read 0.4, 1.7, 13.5, 45.8, 120.5 and
       294 ppm, and at 3.70, 3.95 and 2.5 ps about 10 ppm a unit for every bit (19.5, 19.0, 38.2,
       75.6, 153 and 306 ppm at 3.70 ps). At that frequency the ring pulls to the 3.83 ps time grid
       and holds small steps at zero.
     - The prop bits are timed in two runs at 3.70 and 3.95 ps and their steps averaged. The band's
       ends, the fine bits and the anchor are still timed at the loop's own step, because the
       ring's frequency moves by up to 1e-3 with the step.
