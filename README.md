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

## Results

Every figure below is from the schematic (transistor netlists, not an extracted layout) and comes
from the bench named in the last column, as run by `signoff run signoff/gista.toml` in CI on a fresh
clone (the refrx delay, which no row uses, by `signoff sim signoff/gista.toml refrx`).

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
| Largest slice boundary error (T_DCO) | 0.1 or less | 0.016 | 0.016 | 0.016 | window |
| Detector offset (ps) | | -0.06 | -0.88 | 0.41 | bbpd |
| Reference receiver delay (ps) | | 40.2 | 51.3 | 30.1 | refrx |
| Counter miss over its counts, one past 1023, at the corner and at 0 / 110 C | 0 | 0, 0 / 0 | 0, 0 / 0 | 0, 0 / 0 | fcnt |
| Counter miss 1 µs after its gate closes, 110 C | 0 | | | 0 | fcnt_hold |
| Prescaler highest input frequency, 0 / 110 C (GHz) | 7.5 or more | 16.2 / 15.1 | 11.6 / 10.8 | 22.0 / 20.3 | presc23 |
| Counter highest frequency at the DCO, 0 / 110 C (GHz) | 7.5 or more | 18.4 / 17.7 | 13.3 / 12.9 | 23.6 / 22.5 | fcnt_rating |

The loop figures come from one run at each corner with the preset codes nearest 5.0 GHz and the
reference 300 ps early. Lock time, bandwidth, peaking, bring-up, random jitter, model agreement,
the logic bench and the flow need parts that are not built yet, and are listed in
`signoff/pending`. The transistor loop takes 29.3 to 29.6 CPU minutes a corner on one thread in
that run, with eight simulations sharing the machine, and 27.0 minutes at ff on a quieter machine.
That is more than the 25 minutes aimed at, and just within the 30 minutes past which the
specification has two shorter runs take the place of this one. The loop was timed with the
dynamic counter (118 devices), and the static counter that replaced it has 155.

The counter and prescaler rows were run with `signoff sim` on those four benches alone, after the
CI run above. The band search never probes above about 7.0 GHz, so both ratings must reach 7.5 GHz.
The prescaler rating is taken with the window and driver inputs on ck and ckb lumped into gate
loads of the same fins.

`doc/plots/dco_tuning_tt.png` shows the DCO's bands at tt (dco bench) and `doc/plots/lock_tt.png`
the lock transient of the transistor loop at tt (loop bench of the CI run), both from the
schematic. They are generated by `scripts/plot_tuning.py` and `scripts/plot_lock.py` (`make plots`).

"Schematic" means the transistor netlists of `spice/` with ideal capacitors scaled by the corner's
`cscale` and 0.15 fF of wire load on every local net. No figure here is a random-jitter estimate.

## Running

The closed loop on transistors at the typical corner, with `gista_ctrl` co-simulated (about 20 CPU
minutes on one thread):

    make loop

The tests, ending in the sign-off of every row (about 45 minutes on 8 cores):

    make test

Both commands first install the Python packages of `requirements.txt` (numpy, pytest, matplotlib).
`make test` then runs the Python unit tests, the Icarus testbenches of the logic and the Yosys
check of `gista_ctrl`, and `signoff run signoff/gista.toml`. The project needs the `signoff`
command, ngspice 45 with XSPICE `d_cosim` and the OSDI BSIM-CMG model of the ASAP7 kit under
`$PDK_ROOT`, Icarus Verilog and Yosys with `read_slang`. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. After the tests,
`.ci/run` prints the wall and CPU minutes of every bench (`scripts/bench_minutes.py`).

Other targets: `make loop-behavioural` runs the closed loop on behavioural blocks, with the DCO fitted
to the corner's tuning runs and the same logic and gains, `make bench BENCH=dco
CORNER=ss` runs one bench at one corner, `make fcnt-idle CORNER=tt` runs the counter for 100 ns
with its gate closed and prints its power and CPU time, and `make plots` regenerates the plots in
`doc/plots/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One leaf subcircuit a file, and `gista.sp`, which wires the leaves |
| `bench/` | Block benches, the shared sources and loads, the loop body `loop.sp`, the controller bridges and the behavioural blocks |
| `rtl/` | `gista_ctrl` and its modules, and the co-simulation wrapper |
| `gista/` | Measurements, ngspice runs, the junction rule, and the DCO tuning deck and code search shared by the command benches |
| `scripts/` | Command benches (`loop.py`, `driver.py`, `fine_bank.py`, `logic.py`), plot generators, the bench minutes |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Python unit tests and the Icarus testbenches of the logic (`tests/rtl/`) |
| `doc/` | Register map, design review table, design failures and plots |
