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

Every figure below comes from `.ci/run` on a clean clone of commit ee09868 with an empty HOME, which
ended `SIGNOFF OPEN` in 41.9 minutes on 8 cores (303 CPU minutes of benches). Every figure is taken
on an ideal, ripple-free supply. The ring runs from vdd with no regulator, so ripple on vdd at the
reference frequency adds to the reference spur. The first table is from the schematic (the
transistor netlists of `spice/` with ideal capacitors scaled by the corner's `cscale` and 0.15 fF of
wire load on every local net, no extracted layout). The slow corner is at 110 C and the fast corner
at 0 C, and the other temperature end of each is given after a slash. Twice cwire means 0.3 fF on
every local net. No figure in it is a random-jitter estimate.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Closed loop reaches fine gear and holds it | 1 | 1 | 1 | 1 | loop |
| Reference cycle from which fine gear holds | 20 or less | 3 | 6 | 6 | loop |
| Reference cycles of divider shifts | 1 or more | 1 | 2 | 2 | loop |
| Readings of edges 0 to 5 |  | 2 2 2 3 3 3 | 2 2 2 2 2 2 | 1 1 1 2 2 2 | loop |
| Settled over the last 16 cycles | 1 | 1 | 1 | 1 | loop |
| Frequency error, last 16 cycles (ppm) |  | 55 | 46 | 39 | loop |
| Tracking proportional step (ppm) |  | 248 | 227 | 165 | loop |
| Reference spur, last 16 cycles (dBc) | -35 or less | -43.3 | -41.7 | -46.1 | loop |
| Power in the closed loop, driver included (mW) | 32 or less at tt | 2.59 | 1.57 | 4.12 | loop |
| Preset band and fine code for 5.0 GHz |  | 22, 129 | 28, 121 | 12, 120 | loop |
| DCO lowest frequency, corner / other end (GHz) | 3.8 or less | 2.09 / 2.05 | 1.26 / 1.27 | 3.40 / 3.28 | dco |
| DCO highest frequency, corner / other end (GHz) | 6.3 or more | 11.27 / 10.30 | 7.32 / 7.94 | 15.50 / 14.03 | dco |
| Least band overlap, corner / other end (% of fine span) | 25 or more | 54.2 / 57.6 | 58.0 / 54.4 | 53.0 / 55.9 | dco |
| The same at twice cwire (%) | 25 or more | 40.0 / 43.9 | 44.2 / 39.8 | 39.1 / 42.0 | dco |
| DCO power near 6 GHz, 0 / 110 C (mW) | 12 or less | 2.55 / 2.34 |  |  | dco |
| Fine LSB at the loop's band, cwire / twice cwire (ppm) |  | 508 / 383 | 824 / 612 | 298 / 231 | fine |
| Prop unit at the loop's band, cwire / twice cwire (ppm) |  | 19.9 / 18.3 | 40.4 / 37.8 | 9.4 / 8.8 | fine |
| Prop unit change at twice cwire (%) | 10 or less | 8.1 | 6.6 | 6.5 | fine |
| Fine-bank DNL, cwire / twice cwire (LSB) | 0.5 or less | 0.13 / 0.12 | 0.22 / 0.17 | 0.13 / 0.14 | fine |
| Output duty over 20 mismatch seeds, corner / other end (%) | 47 to 53 | 48.9 to 51.4 | 48.1 to 52.0 / 48.2 to 51.9 | 49.3 to 51.0 / 49.3 to 51.2 | driver |
| Driver slew into 20 fF (ps) / power (uW) | 25 or less / 4000 or less | 17.7 / 74 |  |  | drv |
| Largest slice boundary error, corner / other end (T) | 0.1 or less | 0.014 | 0.022 / 0.050 | 0.010 / 0.018 | window |
| Reading with ref 12.5 cycles after the fb rise | 0 | 0 | 0 / 0 | 0 / 0 | window |
| Detector offset, corner / other end (ps) | -1 to 1 | -0.23 | -0.91 / -0.84 | 0.08 / 0.34 | bbpd |
| Detector offset at the crossings: ss with cscale 0.85 / ff with cscale 1.15 / ff at 110 C and 0.665 V (ps) | -1 to 1 |  | 0.87 | -0.74 / 0.69 | bbpd |
| Reference receiver duty, 0 / 110 C (%) | 45 to 55 | 50.13 / 50.11 | 50.08 / 50.14 | 50.12 / 50.06 | refrx |
| Reference receiver delay, 0 / 110 C (ps) |  | 58.9 / 49.3 | 96.1 / 70.4 | 40.6 / 37.6 | refrx |
| Divide-ratio error, N = 15 to 25, corner / other end (cycles) | 0 | 0 | 0 / 0 | 0 / 0 | mmd |
| First fbc after release from the ref edge, worst (T) | 1.5 or less | 1.03 | 1.21 / 1.18 | 0.92 / 0.94 | mmd |
| Counter miss over its counts, one past 1023 | 0 | 0 | 0 / 0 | 0 / 0 | fcnt |
| Counter miss 1 us after its gate closes, at 110 C | 0 |  |  | 0 | fcnt_hold |
| Prescaler highest input frequency, 0 / 110 C (GHz) | 7.5 or more | 15.9 / 14.9 | 11.5 / 10.8 | 21.4 / 20.1 | presc23 |
| Counter highest frequency at the DCO, 0 / 110 C (GHz) | 7.5 or more | 18.2 / 17.6 | 13.1 / 12.7 | 23.6 / 22.1 | fcnt_rating |
| Outputs of gista_ctrl unknown after reset | 0 | 0 |  |  | logic |

The loop starts from the preset codes nearest 5.0 GHz with the reference 300 ps early, which lies on
the boundary of slices 1 and 2, so its first reading can be either. The loop bench took 25.1, 24.9
and 28.5 CPU minutes at tt, ss and ff in that run, of which 11.7, 11.4 and 13.4 were the model's
parameter process, which runs on a core of its own beside the transistor loop.

The figures below come from the real-number model, with its parameters measured on the schematic at
each corner by the bench itself (`gista/fit.py`), and from the logic bench, whose plants are
synthetic, so it has no corner. Nothing in the model is scaled to the transistor run. A boundary
moved 0.1 T later at tt, or earlier at ss and ff, sends the model along the other branch at the
first shift, so the moved-boundary figures show that branch and are not bound.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lock time from reset release, worst of the cold starts and the preset sweep (us) | 3 or less | 2.563 | 2.587 | 2.535 | model |
| Lock time with no preset error, worst of 64 cold starts (us) |  | 2.123 | 2.327 | 2.183 | model |
| Cold starts run, and those that failed to lock or hold lock 200 cycles |  | 672, 0 | 608, 0 | 672, 0 | model |
| The C bring-up locks at N = 16, 20, 21 and 24 from 16 phases | 1 | 1 | 1 | 1 | model |
| The C bring-up returns ERR_RANGE for 1.0 GHz | 1 | 1 | 1 | 1 | model |
| Highest search probe for 6.5 GHz, n = 26 (GHz) | below 7.5 | 6.61 | 6.50 | 6.71 | model |
| Model against transistors, 300 ps step (% of the step) | 20 or less | 8.20 | 5.18 | 5.02 | loop |
| The same with the boundaries 0.1 T later / earlier (%) |  | 58.52 / 8.20 | 5.18 / 60.51 | 7.47 / 59.20 | loop |
| Readings of edges 0 to 5 in the model |  | 2 2 2 3 3 3 | 2 2 1 2 2 2 | 1 2 2 2 2 3 | loop |
| DCO at the preset codes, model / transistor loop (GHz) |  | 4.999961 / 4.999953 | 4.998518 / 4.998640 | 5.000194 / 5.000084 | loop |
| Model's DCO against the transistor loop's at the preset codes (ppm) |  | +1.7 | -24.4 | +21.9 | loop |
| Prop unit, model fit / loop's tuning runs (ppm) |  | 20.2 / 20.7 | 40.1 / 37.8 | 9.7 / 11.0 | loop |
| Failed checks in the logic bench, cases run | 0, 6 or more | 2, 35 |  |  | logic |

The figures below are estimates from the noise budget and the model with its noise, at the DCO's
tracking code near 5.0 GHz, on BSIM-CMG's default noise coefficients. The integrated jitter and the
figure of merit come from the noise bench at ss, the bandwidth and peaking from the model bench's
closed loop with each corner's noise, and the noise of each source from the budget code that the
model bench runs at its corner. The integrated jitter includes the loop's own dither, which the same
loop with no noise puts at 1.56 ps at ss (`make phase-noise CORNER=ss` at ee09868).

| Figure (estimate) | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Integrated jitter, 10 kHz to 125 MHz (ps rms) | 5 or less at ss |  | 1.72 |  | noise |
| Jitter-power figure of merit, DCO power (dB) | -214 or less (stretch) |  | -233.4 |  | noise |
| Fine-gear bandwidth (MHz) | 2 to 8 | 56.0 | 49.3 | 53.8 | model |
| Fine-gear jitter peaking (dB) | 1 or less | 4.54 | 2.73 | 4.16 | model |
| DCO white-FM jitter a period (fs rms) |  | 74.7 | 104.9 | 57.7 | model |
| Detector timing noise (fs rms) |  | 104 | 193 | 77 | model |
| Reference edge jitter (fs rms) |  | 159 | 230 | 123 | model |
| DCO phase noise at 1 MHz, no loop (dBc/Hz) |  |  | -88.0 |  | noise |

The bandwidth and peaking miss their rows. The tracking step of 165 to 248 ppm a reference cycle
(about 1 ps of phase) is as large as the detector's rms error, so the bang-bang gain closes the loop
within a few cycles. The tracking pair of the plan, which runs on the 6-bit prop bank with a
modulator, and the bandwidth trim are not built yet (`signoff/pending`). The logic bench's two
misses and the flow, which is not built yet, are listed there too.

`doc/plots/dco_tuning_tt.png` shows the DCO's bands at tt (dco bench), `doc/plots/lock_tt.png` the
lock transient of the transistor loop at tt (loop bench) and `doc/plots/phase_noise_ss.png` the
phase noise by source at ss with the model's closed-loop total (`make phase-noise CORNER=ss`). The
first two come from the schematic runs of the CI run of ee09868 and are generated by
`scripts/plot_tuning.py` and `scripts/plot_lock.py` (`make plots`), and the third is an estimate
made by `scripts/phase_noise.py` and `scripts/plot_noise.py` from a noise bench run of ee09868.

## Running

The closed loop on transistors at the typical corner, with `gista_ctrl` co-simulated, and the model
fitted beside it and compared with it (13 minutes wall and 24 CPU minutes on two cores, measured in
a fresh clone of ee09868 with an empty HOME, with other runs on the machine's other cores):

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
