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

RESULTS_TABLE

Figures come from the runs named in the table. "Schematic" means the transistor netlists of
`spice/` with ideal capacitors scaled by the corner's `cscale` and 0.15 fF of wire load on every
local net. No figure here comes from an extracted layout, and none is a random-jitter estimate.
Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`.

## Running

The closed loop on transistors at the typical corner (about 25 CPU minutes on one thread):

    make loop

The tests, ending in the sign-off of every row (about 40 minutes on 8 cores):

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
