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

The analog blocks are hand-written ngspice subcircuits in `spice/`, the loop filter is
synthesisable SystemVerilog in `rtl/`, co-simulated through XSPICE `d_cosim` with Icarus, and every
bench is a plain ngspice deck in `bench/` or a Python command in `scripts/`.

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

## Results

Every figure below is from the schematic (transistor netlists, not an extracted layout) and comes
from the bench named in the last column, as run by `signoff run signoff/gista.toml` in CI on a fresh
clone. The refrx, window and bbpd rows are the exception. Each of them comes from one run of
`signoff sim signoff/gista.toml BENCH --corner CORNER` for its bench and corner, which simulates the
corner at its own temperature (25 C at tt, 110 C at ss, 0 C at ff) and again at 0 and 110 C. The
window at tt took three such runs, at the corner and with `--at temp=0` and `--at temp=110`. These
runs were made after the three blocks were redone with junction areas and with the loop's own
reference source and loads (`bench/loads.sp`). The loop rows were made before that change and have
not been run again with it.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Closed loop reaches fine gear and holds it | 1 | 1 | 1 | 1 | loop |
| Reference cycle from which fine gear holds | 20 or less | 9 | 9 | 6 | loop |
| Reference cycles of divider shifts | 1 or more | 3 | 3 | 2 | loop |
| Readings of edges 0 to 5 | | 1 1 1 2 2 2 | 1 1 1 2 2 3 | 1 1 1 2 2 2 | loop |
| Reference spur, last 16 cycles (dBc) | -35 or less | -43.3 | -40.2 | -46.2 | loop |
| Frequency error, last 16 cycles (ppm) | | +991 | +671 | -121 | loop |
| Power in the closed loop, driver included (mW) | 32 or less | 2.04 | 1.22 | 3.38 | loop |
| DCO lowest frequency, 0 / 110 C (GHz) | 3.8 or less | 2.22 / 2.02 | 1.36 / 1.26 | 3.61 / 3.23 | dco |
| DCO highest frequency, 0 / 110 C (GHz) | 6.3 or more | 17.4 / 14.9 | 13.7 / 11.9 | 21.0 / 17.9 | dco |
| Least band overlap, 0 / 110 C (% of fine span) | 25 or more | 36.3 / 36.3 | 37.2 / 37.5 | 35.2 / 34.9 | dco |
| Output duty over 20 mismatch seeds (%) | 47 to 53 | 49.4 to 50.9 | 49.1 to 51.1 | 49.6 to 50.7 | driver |
| Largest slice boundary error, corner / 0 / 110 C (T_DCO) | 0.1 or less | 0.010 / 0.012 / 0.010 | 0.018 / 0.045 / 0.018 | 0.008 / 0.008 / 0.016 | window |
| Reading with ref 12.5 cycles after the fb rise, corner / 0 / 110 C | 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | window |
| Detector offset, corner / 0 / 110 C (ps) | -1 to 1 | 0.12 / 0.07 / 0.46 | -0.38 / -0.56 / -0.38 | 0.32 / 0.32 / 0.77 | bbpd |
| bb with fbc 5 ps ahead of / behind ref, every run | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 | bbpd |
| Reference receiver delay, 0 / 110 C (ps) | | 58.9 / 49.3 | 96.1 / 70.4 | 40.6 / 37.6 | refrx |
| Reference receiver duty, 0 / 110 C (%) | 45 to 55 | 50.13 / 50.11 | 50.08 / 50.14 | 50.12 / 50.06 | refrx |
| Counter miss over its counts, one past 1023 | 0 | 0 | 1024 | 0 | fcnt |

The loop figures come from one run at each corner with the preset codes nearest 5.0 GHz and the
reference 300 ps early. Lock time, bandwidth, peaking, bring-up, random jitter, model agreement,
the logic bench and the flow need parts that are not built yet, and the counter fails its long
count at ss. Both are listed in `signoff/pending`. The transistor loop takes 29.3 to 29.6 CPU
minutes a corner on one thread in that run, with eight simulations sharing the machine, and 27.0
minutes at ff on a quieter machine. That is more than the 25 minutes aimed at, and just within the
30 minutes past which the specification has two shorter runs take the place of this one.

The reference path benches are shorter. At ss a window run takes 8.6 CPU minutes at 110 C and 13.3
at 0 C, which is more than the 10 minutes aimed at. The time points are about as many at 0 C, but
each needs 6.5 Newton iterations against 3.6 at 110 C (12.4 minutes at ff and 0 C, 9.3 at tt and 0
C). A bbpd run takes 2.2 to 2.8 CPU minutes at ss and a refrx run under one minute. These are
single-thread times from those runs, with other simulations sharing the machine.

`doc/plots/dco_tuning_tt.png` shows the DCO's bands at tt (dco bench) and `doc/plots/lock_tt.png`
the lock transient of the transistor loop at tt (loop bench of the CI run), both from the
schematic. They are generated by `scripts/plot_tuning.py` and `scripts/plot_lock.py` (`make plots`).

"Schematic" means the transistor netlists of `spice/` with ideal capacitors scaled by the corner's
`cscale` and 0.15 fF of wire load on every local net. No figure here is a random-jitter estimate.

## Running

The closed loop on transistors at the typical corner (about 28 CPU minutes on one thread):

    make loop

The tests, ending in the sign-off of every row (about 35 minutes on 8 cores):

    make test

`make test` runs the Python unit tests, the loop filter's Icarus testbench and its Yosys check, and
then `signoff run signoff/gista.toml`. The project needs the `signoff` command, ngspice 45 with
XSPICE and the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with
`read_slang`, and Python 3 with numpy, pytest and matplotlib (`requirements.txt`). Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`.

Other targets: `make loop-behavioural` runs the closed loop on behavioural stand-ins of every block
with the same loop filter, `make bench BENCH=dco CORNER=ss` runs one bench at one corner, and
`make plots` regenerates the plots in `doc/plots/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One leaf subcircuit a file, and `gista.sp`, which wires the leaves |
| `bench/` | Block benches, the loop body `loop.sp`, the controller bridges and the behavioural stand-ins |
| `rtl/` | Loop filter and its co-simulation wrapper |
| `gista/` | Measurements, ngspice runs and code search used by the command benches |
| `scripts/` | Command benches (`loop.py`, `driver.py`), plot generators, the behavioural loop |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Python unit tests and the loop filter testbench |
| `doc/` | Design review table, design failures and plots |
