Noise budget
============

Random jitter is estimated, never simulated directly, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The budget in ``gista/noise/`` takes the
sensitivities and the device noise from short transistor runs at the corner and hands the result
to the real-number model, which closes the loop around them. The ASAP7 model cards set no noise
parameters of their own, so flicker and thermal noise take the BSIM-CMG defaults (NOIA 6.25e39 and
the rest) and every figure below is an estimate on default coefficients.

DCO
---

The DCO runs at the loop's tracking point, the band that the tuning search finds for 5.0 GHz at
fine 128 and prop 32, with the loop's clock fanout.

Impulse sensitivity
   One trap transient at 1 ps steps (about 200 a cycle) carries 20 charge kicks on ring node a1,
   three cycles apart and spread over one cycle, and six on the ring supply vring. Each kick is
   1.5 % of a1's swing charge, a triangular current pulse of 3 ps. The phase shift of each kick
   is read from the ck rising edges, with a line fitted on the two edges before the kick and two
   edges compared a cycle after it, so no kick-free run is needed. A kick a quarter of the way up
   a1's rise must advance the phase. Two a1 kicks and one vring kick repeated at twice the charge
   differed from the sensitivity at their phase by 0.83 % (a1) and 0.11 % (vring) of its peak at ss
   (commit 0685bd2). That linearity check is no longer run, because no row reads it.

Sources
   A kick-free run gives the ring's node voltages at 20 points over one cycle. At each point the
   ring nodes and vring are held by DC sources at those voltages and ``.noise`` (the default sparse
   solver, because KLU breaks it) gives the noise current into a1 and into vring from 1 kHz to
   100 GHz. Each spectrum is split into a white part and a flicker part K/f.

Combination
   For a node with sensitivity s(x) (rad/C) at cycle phase x, the white part gives
   S_phi(f) = mean(s^2 S_w) / (2 pi f)^2 and the flicker part
   S_phi(f) = mean(s sqrt(K))^2 / f / (2 pi f)^2, with single-sided current densities, and
   L(f) = S_phi(f) / 2. Node a1 counts six times, for the six equivalent ring nodes, and vring once.
   a1 carries the fine bank while a3 and b3 carry none, and the ring pmos noise appears in both the
   a1 and the vring currents, so the estimate counts some noise twice and errs high.

The model takes the DCO as white frequency noise of ``dco_jitter`` rms a period, with
sigma_T^2 = f^2 L(f) / f0^3 in the white part, plus flicker frequency noise of density
``dco_flicker`` / f.

Edges
-----

The detector's input-referred timing noise (``fbc_jitter`` in the model) and the jitter of each
reference edge come from ``gista/noise/edges.py``. Each inverter of the fbc chain, of the ref to clk
chain and of the receiver's taper is cut from the flat loop netlist with every other net held at its
voltage in a noiseless loop transient, and its output noise at mid-supply comes from ``.noise``. The
sense amplifier's noise is referred to its input at its balanced point with clk high, and the
receiver pair includes the 50 ohm source. The static first-order figure (the output's integrated
noise over its slew) overstates an edge's jitter about four times, because a real edge crosses the
high-gain region in 4 to 13 ps while the output pole's time constant is 90 to 320 ps. The budget
therefore takes the window figure, in which each stage gathers its white noise current only while
its edge travels to mid-supply. A transient with the stage's own noise current injected at fbca gave
51 fs at tt against 44 fs for the window figure and 205 fs for the static one.

Closed loop
-----------

The model bench and the noise bench run the C bring-up on the model with the corner's parameters
and noise, hold the loop at its tracking pair and record the fbc edge's time error at every
reference edge. The reference edges come from a file, with the receiver's jitter on each.

Random jitter
   The time error over 262144 reference cycles (1.05 ms) after lock, with its straight line removed, is
   integrated from 10 kHz to 125 MHz on a Hann-windowed periodogram (``rj_ps``).
   ``make phase-noise CORNER=ss`` runs the noise bench and then, from its run folder, the same loop
   with every noise source off. It prints ``dither_ps``, the loop's own limit cycle, which is never
   a random-jitter figure, and writes the phase noise by source and the closed-loop total to
   ``build/phase_noise/ss/phase_noise.csv`` and ``doc/plots/phase_noise_ss.png``.

Jitter transfer
   A second run adds 16 tones to the reference edges, on bins of the record spaced evenly on a log
   scale from 0.2 to 60 MHz. Their total rms is half the detector's rms error in the first run, so
   they raise that error, which sets the bang-bang gain, by about an eighth. The gain at each tone
   is the ratio of the fbc error's spectrum to the tones'. ``bw_mhz`` is the first fall through
   -3 dB after the largest gain, interpolated on a log scale, and ``peaking_db`` is the largest gain.

``fom_db`` is 10 log10((rj / 1 s)^2 (P / 1 mW)) with P the supply power of the DCO and its clock
fanout at the tracking code, which is most of the loop's power (2.5 of 2.59 mW at tt).

Wire loads
----------

The noise bench runs in the doubled-wire variant of the sign-off like every other bench, and
``doc/wire_loads.csv`` (``make wire-loads``) lists its figures at both wire loads beside every row's
margin and the oscillator's gain. At ss the integrated jitter went from 1.22 to 1.13 ps with the
wire loads doubled, the DCO's white-FM jitter from 111.8 to 104.3 fs a period and the detector's
timing noise from 193 to 214 fs (``signoff sim`` of the noise bench at both loads).
