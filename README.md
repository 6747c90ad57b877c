# GISTA

GISTA is a 4.0 to 6.0 GHz bang-bang digital PLL that clocks the PHY of a wide stacked-memory
interface. It is designed before layout on the ASAP7 predictive FinFET models for a 0.7 V supply
(plus or minus 5 %) and 0 to 110 °C. The reference is 250 MHz and the divide ratio runs from 16 to
24 (15 to 25 while the loop accelerates).

Acquisition uses window-gated gear shifting with divider anticipation and postponement. The feedback
edge is timed against a window of five slices, each one DCO cycle long. Outside the window a coarse
gear steps the integral code hard. In slices 1, 2, 4 and 5 the divider runs one cycle short or long
for one reference period. In slice 3 a bang-bang proportional-integral gear runs, and a hysteresis
counter keeps the loop from cycling between acceleration and fine gear.

The analog blocks are hand-written ngspice subcircuits in `spice/`. The controller `gista_ctrl`
in `rtl/` (start-up sequencer, band search, gain trim, loop filter, lock detector and APB registers,
see `doc/register_map.rst`) is synthesisable SystemVerilog, co-simulated with the transistors
through XSPICE `d_cosim` and Icarus. Every bench is a plain ngspice deck in `bench/` or a Python
command in `scripts/`.

```
refp, refn -> [refrx] -> ref -+-----------------------------------------> clock of the loop filter
                              +-> [bbpd] samples fbc at ref rise -> bb ---------------+
                              +-> [window] samples w0..w5 at ref rise -> s0..s5 ------+
                                     ^ fb delayed by 0 to 5.5 DCO cycles              v
band, fine, prop <-------------------|------------------------------------- [loop filter]
      v                              | fb                                             | n
    [dco] -> ck, ckb -+-> [presc23] -+-> [mmd] <--------------------------------------+
                      |              +-> [fcnt] -> c0..c10 (calibration counts)
                      +-> window tap chain
                      +-> [drv] -> out (20 fF)
```

## Netlists

Every FinFET instance carries source and drain junction areas and perimeters in proportion to its
fin count. One fin's source or drain is taken as one fin pitch (27 nm) wide and half a contacted
gate pitch (54 nm) long, the ASAP7 design rules, so each fin adds 729e-18 m² to `asej` and `adej`
and 108 nm to `psej` and `pdej`. `gista/netlist.py` holds the rule and `tests/test_netlist.py`
checks every device in `spice/` and `bench/` against it. Every local net carries `cwire` (0.15 fF)
to ground, and every capacitor scales with the corner's `cscale`.

The block benches drive and load each block as the loop does, from the shared sources and loads of
`bench/loads.sp` (the DCO's clock fanout, the 50 Ω reference source at the loop's swing, and the
reference receiver's load).

## Model and bring-up

Cold starts, calibration and long runs are judged on a real-number SystemVerilog model of the analog
blocks in `model/`, which runs the real `gista_ctrl` and is built by Verilator. Its parameters come
from short transistor runs at the corner it models (`gista/fit.py`), written to the bench's run
folder and never committed. The C bring-up code in `sw/` reaches the registers through DPI on the
model's Verilator harness. `doc/model.rst` describes the model, its parameters and benches,
`doc/bringup.rst` the bring-up code and its error codes, `doc/loop_filter.rst` the gears, and
`doc/register_map.rst` the registers.

## Noise

Random jitter is an estimate, because ngspice has no periodic noise analysis. The noise budget in
`gista/noise/` takes the DCO's impulse sensitivity from charge kicks in one transient and its device
noise from `.noise` at the cycle's bias points, the detector's and the reference edge's timing noise
from `.noise` on each stage, and hands them to the real-number model as white and flicker frequency
noise on the DCO, time noise at the detector and jitter on every reference edge. The model then
gives the closed-loop jitter (noise bench) and the jitter transfer of fine gear (model bench).
`doc/noise.rst` describes the method. The ASAP7 cards set no noise parameters, so every noise
figure rests on BSIM-CMG's default coefficients.

## Results

Every figure below is from the schematic (the transistor netlists of `spice/` with ideal capacitors
scaled by the corner's `cscale` and 0.15 fF of wire load on every local net, no extracted layout).
Unless a row says otherwise, it comes from the bench named in the last column as run by
`.ci/run` on a clean clone of commit 32aa9e0. The fine-bank rows come from `signoff sim
signoff/gista.toml fine` at each corner after the fine bench's timing window was lengthened (commit
e651168). The slow corner is at 110 C and the fast corner at 0 C, and the other temperature end
of each is given after a slash. No figure here is a random-jitter estimate.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Closed loop reaches fine gear and holds it | 1 | 1 | 1 | 1 | loop |
| Reference cycle from which fine gear holds | 20 or less | 6 | 6 | 3 | loop |
| Reference cycles of divider shifts | 1 or more | 2 | 2 | 1 | loop |
| Readings of edges 0 to 5 | | 2 1 1 2 2 2 | 2 2 1 2 2 2 | 1 2 2 3 3 3 | loop |
| Edge 0 distance to the nearest nominal slice boundary (ps) | | 0.15 | 0.03 | 0.00 | loop |
| Settled over the last 16 cycles | 1 | 1 | 1 | 1 | loop |
| Frequency error, last 16 cycles (ppm) | | -2 | -35 | -34 | loop |
| Tracking proportional step (ppm) | | 243 | 220 | 225 | loop |
| Reference spur, last 16 cycles (dBc) | -35 or less | -45.2 | -41.2 | -45.6 | loop |
| Power in the closed loop, driver included (mW) | 32 or less at tt | 2.59 | 1.57 | 4.11 | loop |
| Preset band and fine code for 5.0 GHz, loop and driver bench | | 21, 179 | 27, 140 | 11, 180 | loop, driver |
| DCO lowest frequency, corner / other end (GHz) | 3.8 or less | 2.14 (0 C) / 2.10 (110 C) | 1.30 / 1.30 | 3.48 / 3.36 | dco |
| DCO highest frequency, corner / other end (GHz) | 6.3 or more | 11.9 (0 C) / 10.8 (110 C) | 7.79 / 8.44 | 16.2 / 14.7 | dco |
| Least band overlap, corner / other end (% of fine span) | 25 or more | 34.0 (0 C) / 38.9 (110 C) | 40.0 / 34.2 | 32.2 / 36.3 | dco |
| DCO power near 6 GHz, 0 / 110 C (mW) | 12 or less | 2.56 / 2.34 | | | dco |
| Fine-bank DNL at cwire / twice cwire (LSB) | 0.5 or less | 0.18 / 0.16 | 0.20 / 0.17 | 0.25 / 0.55 | fine |
| Output duty over 20 mismatch seeds, corner / other end (%) | 47 to 53 | 49.2 to 51.0 | 48.4 to 51.6 / 48.5 to 51.4 | 49.5 to 50.7 / 49.5 to 50.8 | driver |
| Driver slew into 20 fF (ps) / power (uW) | 25 or less / 4000 or less | 17.7 / 74 | | | drv |
| Largest slice boundary error, corner / other end (T) | 0.1 or less | 0.010 | 0.018 / 0.045 | 0.008 / 0.016 | window |
| Reading with ref 12.5 cycles after the fb rise | 0 | 0 | 0 / 0 | 0 / 0 | window |
| Detector offset, corner / other end (ps), 8-fin trim of ba4a42a | -1 to 1 | -0.27 | -0.87 / -0.88 | 0.07 / 0.39 | bbpd |
| Reference receiver duty, 0 / 110 C (%) | 45 to 55 | 50.13 / 50.11 | 50.08 / 50.14 | 50.12 / 50.06 | refrx |
| Reference receiver delay, 0 / 110 C (ps) | | 58.9 / 49.3 | 96.1 / 70.4 | 40.6 / 37.6 | refrx |
| Divide-ratio error, N = 15 to 25, corner / other end (cycles) | 0 | 0 | 0 / 0 | 0 / 0 | mmd |
| First fbc after release from the ref edge, worst (T) | 1.5 or less | 1.03 | 1.21 / 1.18 | 0.92 / 0.94 | mmd |
| Counter miss over its counts, one past 1023 | 0 | 0 | 0 / 0 | 0 / 0 | fcnt |
| Counter miss 1 us after its gate closes, at 110 C | 0 | | | 0 | fcnt_hold |
| Prescaler highest input frequency, 0 / 110 C (GHz) | 7.5 or more | 16.2 / 15.1 | 11.6 / 10.8 | 22.0 / 20.3 | presc23 |
| Counter highest frequency at the DCO, 0 / 110 C (GHz) | 7.5 or more | 18.4 / 17.7 | 13.3 / 12.9 | 23.6 / 22.5 | fcnt_rating |
| Outputs of gista_ctrl unknown after reset | 0 | 0 | | | logic |

The figures below come from the real-number model, with its parameters measured on the schematic
at each corner by the bench itself. The model bench rows are from `signoff sim
signoff/gista.toml model` at each corner of commit b71ab4a, the logic bench rows from `signoff sim
signoff/gista.toml logic` of commit 8519753 (its plants are synthetic, so it has no corner), and the
agreement rows from the loop bench at each corner, whose transistor runs are those of commit
8781261 and whose model stage, with the preset band scaled to the DCO's frequency in the landing
run (commit 8519753), was run on their results with the same code. No figure here is a jitter or
noise figure: the model runs without jitter.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lock time from reset release, worst of the cold starts and the preset sweep (us) | 3 or less | 2.683 | 2.631 | 2.707 | model |
| Lock time with no preset error, worst of 64 cold starts (us) | | 2.219 | 2.311 | 2.103 | model |
| Cold starts run, and those that failed to lock or hold lock 200 cycles | | 864, 0 | 768, 0 | 864, 0 | model |
| The C bring-up locks at N = 16, 20, 21 and 24 from 16 phases | 1 | 1 | 1 | 1 | model |
| The C bring-up returns ERR_RANGE for 1.0 GHz | 1 | 1 | 1 | 1 | model |
| Highest search probe for 6.5 GHz, n = 26 (GHz) | below 7.5 | 7.03 | 7.10 | 6.61 | model |
| Model against transistors, 300 ps step (% of the step) | 20 or less | 4.18 | 8.26 | 2.06 | loop |
| The same with the boundaries 0.1 T later / earlier (%) | | 4.18 / 58.18 | 8.26 / 58.42 | 62.13 / 2.06 | loop |
| Model's DCO scaled to the landing run (ppm) | | -95 | -602 | +2051 | loop |
| Failed checks in the logic bench, cases run | 0, 6 or more | 2, 35 | | | logic |

The transistor loop was run again at every corner with the logic of this landing (commits 844028b
and 8781261) and gave every figure of the table above unchanged. The loop starts from the preset
codes nearest 5.0 GHz with the reference 300 ps early, which lies on the boundary of slices 1 and 2,
so its first reading can be either. The boundary distances printed
by the loop bench are to the nominal boundaries (k - 2.5 DCO periods from fbc); the window bench
gives their measured offsets. The transistor loop took 23.6, 24.0 and 30.4 CPU minutes at tt, ss
and ff in that CI run, with eight simulations sharing the machine, and 20.1, 20.4 and 24.2 minutes
in single runs on a lightly loaded machine. With the model's parameters measured beside it, the loop
bench took 30.3, 32.0 and 39.0 CPU minutes at tt, ss and ff in single runs sharing the machine,
of which 6.2, 6.1 and 8.4 were the parameter process, which runs on a core of its own. A boundary moved 0.1 T earlier at tt and ss, or later at ff, sends the
model along the other branch at the first shift, as the review of the plan foresaw, so the moved-
boundary figures show that branch and are not bound. The logic bench's two misses are listed in
`signoff/pending` with their cause. The flow is not built yet and is listed there too. The fine-bank
DNL at ff and twice cwire (0.55 LSB, at the step from fine 15 to 16) misses its row and is listed
there too, as are the loop's CPU minutes at ff and the CI run's 75.6 minutes on 8 cores, over the
60 minutes allowed and the 30 aimed at.

The figures below are estimates from the noise budget and the model with its noise, at the DCO's
tracking code near 5.0 GHz. The ss column of the noise bench comes from `signoff sim
signoff/gista.toml noise --corner ss` of commit dccc457, and the tt and ff noise figures from the
same code run at those corners (commits 4b953ae and 7a4ffc7). The bandwidth, peaking and jitter at
tt and ff come from the model bench's closed-loop code (records of 262144 reference cycles) on the
parameters of the CI run of c095edf with each corner's noise. The integrated jitter includes the
loop's own dither, which the same loop with no noise puts at 0.89 ps at ss.

| Figure (estimate) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Integrated jitter, 10 kHz to 125 MHz (ps rms) | 5 or less at ss | 0.96 | 1.21 | 0.65 | noise, model |
| Jitter-power figure of merit, DCO power (dB) | -214 or less (stretch) | | -236.4 | | noise |
| Fine-gear bandwidth after gain trim (MHz) | 2 to 8 | 48.2 | 31.0 | 49.8 | model |
| Fine-gear jitter peaking (dB) | 1 or less | 2.5 | 0.6 | 3.0 | model |
| DCO phase noise at 1 MHz, no loop (dBc/Hz) | | -90.9 | -87.6 | -93.1 | noise |
| DCO white-FM jitter a period (fs rms) | | 76.6 | 111.8 | 58.5 | noise |
| Detector timing noise (fs rms) | | 103 | 193 | 76 | noise |
| Reference edge jitter (fs rms) | | 159 | 230 | 123 | noise |

The bandwidth and peaking miss their rows: the tracking step of about 0.96 ps a reference cycle is
as large as the detector's rms error, so the bang-bang gain closes the loop within a few cycles.
Three changes to the tracking pair were tried on the model and none meets both rows at every
corner (`doc/failures.rst`). `doc/plots/phase_noise_ss.png` shows the phase noise by source at ss
and the model's closed-loop total (`scripts/plot_noise.py`).

`doc/plots/dco_tuning_tt.png` shows the DCO's bands at tt (dco bench) and `doc/plots/lock_tt.png`
the lock transient of the transistor loop at tt (loop bench, `signoff sim` at tt of commit
32aa9e0's loop filter), both from the schematic. They are generated by `scripts/plot_tuning.py`
and `scripts/plot_lock.py` (`make plots`).

## Running

The closed loop on transistors at the typical corner, with `gista_ctrl` co-simulated, and the model
fitted beside it and compared with it (13 minutes wall and 20 CPU minutes on two cores, measured in
a fresh clone of de54752 with an empty HOME, with other runs on the machine's other cores):

    make loop

The tests, ending in the sign-off of every row (about 40 minutes on 8 cores):

    make test

Both commands first install the Python packages of `requirements.txt` (numpy, pytest, matplotlib).
`make test` then runs the Python unit tests (which build the model with Verilator for its own tests),
the Icarus testbenches of the logic and the Yosys check of `gista_ctrl`, and `signoff run
signoff/gista.toml`. The project needs the `signoff`
command, ngspice 45 with XSPICE `d_cosim` and the OSDI BSIM-CMG model of the ASAP7 kit under
`$PDK_ROOT`, Icarus Verilog, Verilator 5 with g++ (for the model and the bring-up code) and Yosys
with `read_slang`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. After the tests,
`.ci/run` prints the wall and CPU minutes of every bench (`scripts/bench_minutes.py`).

Other targets: `make loop-behavioural` runs the closed loop on behavioural blocks, with the DCO fitted
to the corner's tuning runs and the same logic and gains, `make bench BENCH=dco
CORNER=ss` runs one bench at one corner, `make fcnt-idle CORNER=tt` runs the counter for 100 ns
with its gate closed and prints its power and CPU time, `make model-sweep` runs the model bench's
cold starts and preset sweep on three synthetic plants (about 4 CPU minutes), and `make plots`
regenerates the plots in `doc/plots/`.

Two longer runs are make targets whose results are committed. `make wire-loads` runs the whole
sign-off of HEAD in a clone with every wire load doubled (`signoff run signoff/gista.toml -D
wires=double`, which sets `wire_scale` to 2 through `signoff/wires_double.sp`) and writes
`doc/wire_loads.csv` (`scripts/wire_table.py`), each row at both wire loads with the doubled
value's margin, and the oscillator's gain and the noise figures beside them. `make crossings` runs
each leaf's shortest bench at the crossings that no corner reaches and writes `doc/crossings.csv`
(`scripts/crossings.py`). Both tables are summarised in `doc/datasheet.rst`, and every miss in them
is listed in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One leaf subcircuit a file, and `gista.sp`, which wires the leaves |
| `bench/` | Block benches, the shared sources and loads, the loop body `loop.sp`, the controller bridges and the behavioural blocks |
| `rtl/` | `gista_ctrl` and its modules, and the co-simulation wrapper |
| `model/` | Real-number model of the analog blocks, its tops and the Verilator harness of the bring-up code |
| `sw/` | C bring-up code and its header |
| `gista/` | Measurements, ngspice runs, the junction rule, the DCO tuning deck and code search shared by the command benches, the model's block parameters, and the noise budget in `gista/noise/` |
| `scripts/` | Command benches (`loop.py`, `model.py`, `noise.py`, `driver.py`, `fine_bank.py`, `logic.py`), the model sweep, the wire-load and crossing tables, plot generators, the bench minutes |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Python unit tests, the Icarus testbenches of the logic (`tests/rtl/`) and the logic bench around the model (`tests/model/`) |
| `doc/` | Datasheet, register map, loop filter, model, bring-up code, noise budget, design review table, design failures, the wire-load and crossing tables, and plots |
