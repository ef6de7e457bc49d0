# Hadtick

Hadtick is an on-chip RC frequency reference with no crystal, for a sensor-interface die. It
runs at 1 MHz and is meant to hold ±1.5 % from -40 to 125 C, move at most 1 %/V with supply,
draw at most 25 uA and keep a 50 ±2 % duty cycle. It is a quadrature RC relaxation oscillator
whose half period is h·R·C/k plus the comparator's delay, after the thesis "Design of a Fully
Integrated CMOS Highly Temperature Stable Frequency Reference" (section 3.5 onward). The
repository also holds the Python library of layout primitives the oscillator is built from, for
SKY130 (sky130A, 1.8 V) and IHP SG13G2 (1.2 V).

So far the SKY130 timing resistor array is built: two series strings, R and the threshold
string h·R, each a mix of res_xhigh_po and res_high_po units in a common-centroid order with tied
dummies. Everything else the specification names is listed in `signoff/pending`.

## Datasheet

Only the timing resistor array (cell resarray_timing, SKY130) is built. Each figure names the run
that made it.

| figure | value | run |
|---|---|---|
| units | T 6 res_xhigh_po 5.73 x 30.05 um + 54 res_high_po 1.41 x 13.17 um, R 8 + 72, 6 dummies | `python3 -m hadtick.sizing.resmix --kit sky130 --write` |
| R string at 27 C, tt | 323.4 kohm (libs.tech/combined), 321.7 kohm (libs.tech/ngspice), 323.7 kohm (model formulas) | the same resmix run |
| T string (h·R) at 27 C, tt | 242.5 kohm (libs.tech/combined), 241.3 kohm (libs.tech/ngspice), 242.8 kohm (model formulas) | the same resmix run |
| T and R on the extracted array, tt, 27 C | 245.2 and 326.7 kohm, rows ±2 % of 242.5 and 323.3 kohm | `signoff run signoff/prims_sky130.toml` |
| h | 0.75, from unit counts | the same resmix run |
| drift of T over -40 to 125 C, worst corner | +1.31 % (ss, 125 C), libs.tech/ngspice, against the budget line of ±1.33 % | `make kitlib` |
| drift of h over -40 to 125 C | below 0.001 % | `make kitlib` |
| mismatch of the T string, sigma over mean | 0.0686 % over 40 samples, tt (Pelgrom estimate 0.0685 %) | `signoff run signoff/prims_sky130.toml` |
| area | 26,266 um² | `signoff run signoff/prims_sky130.toml` |
| DRC, LVS, PEX | clean, 146 devices and 5 ports matched | `signoff run signoff/prims_sky130.toml` |

The sizing notes in doc/sizing.rst give the temperature coefficients of both kit libraries, the
residual curves and the mismatch estimate.

## Tools

The project needs Magic, Netgen, KLayout, xschem and ngspice, the sky130A kit under `$PDK_ROOT`,
and `signoff`, the sign-off command of this machine. `signoff run signoff/NAME.toml` judges one
design. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

## Commands

On a fresh machine, the main job (every SKY130 netlist and layout built from source, then
signed off) is

    make setup signoff KIT=sky130

and the tests are

    make setup test

`make sizing` prints the resistor temperature coefficients of both kit libraries and the
resistor mix. `make kitlib` runs the array's drift bench on the kit's libs.tech/ngspice library
and judges it by the rows of prims_sky130; it stands in for the rows that signoff/pending holds
with a 'tool:' reason.
`.ci/run` does all of this in order and prints the sign-off times and the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| hadtick/kit | layers, rules and device names of each kit |
| hadtick/device | Tcl for Magic's device generators |
| hadtick/layout | klayout.db placement, wiring and port labels |
| hadtick/prim | the primitives (resistor array so far) |
| hadtick/sizing | temperature coefficients, the resistor mix and the mismatch estimate |
| hadtick/check | layout checks that read the GDS |
| xschem/sky130 | schematics and symbols |
| benches/sky130 | ngspice testbenches |
| signoff | sign-off configurations, the locked limits and the pending list |
| tests | pytest, with tests/cases (inputs we write) and tests/faults (deliberate test bugs as patches) |
| doc | design review table and notes |

Build products go to `build/` and are never committed.
