# Hadtick

Hadtick is an on-chip RC frequency reference with no crystal, for a sensor-interface die. It
runs at 1 MHz and is meant to hold ±1.5 % from -40 to 125 C, move at most 1 %/V with supply,
draw at most 25 uA and keep a 50 ±2 % duty cycle. It is a quadrature RC relaxation oscillator
whose half period is h·R·C/k plus the comparator's delay, after the thesis "Design of a Fully
Integrated CMOS Highly Temperature Stable Frequency Reference" (section 3.5 onward). The
repository also holds the Python library of layout primitives the oscillator is built from, for
SKY130 (sky130A, 1.8 V) and IHP SG13G2 (1.2 V).

The six SKY130 primitives are built. The timing resistor array holds two series strings, R
and the threshold string h·R, each a mix of res_xhigh_po and res_high_po units in a
common-centroid order with tied dummies. The timing capacitor array holds C_A and C_B, 8 MIM
units each in a pinwheel order inside a ring of tied dummies. The reset switch and its dummy twin
(switch_twin) and the comparator's input-swap switches (switch_swap) are nfet_01v8 devices placed
alike. The comparator's input pair (diffpair_cmp) has four 8/5 um pfet_01v8_lvt units a side in
an ABBAABBA row with tied dummies, inside an ntap guard ring on its body. The bias mirror tree
(mirror_tree) copies the reference P into A, B, T and C, with units of four 8/20 um
pfet_01v8_lvt gates in series placed in one mirror-symmetric row inside an ntap guard ring. The
guard ring is a primitive of its own (hadtick/prim/guardring.py) that draws a closed ptap or ntap
ring around any box.

On SG13G2 the timing resistor array is built, from the same primitive code. Its devices come
from the kit's SG13_dev PCells in `klayout -zz` instead of Magic's generators, and the strings
mix rhigh (the kit's only poly with a negative coefficient) with rppd. The kit's models carry
the resistors' coefficients, so its drift rows bind in signoff itself. A series mix of the two
leaves T at up to 0.53 % against 27 C over the corners, past the plan's SG13G2 line of ±0.25 %,
and that row stays open until the parallel network is built. Everything else the
specification names is listed in `signoff/pending`.

The library is kit-neutral. A kit module (hadtick/kit) answers the same questions for both kits:
its metals by index from the contact level up, the cut between two metals, the tap and well
layers, the drawing rules (read from sg13g2_tech.json on SG13G2) and its devices by role. The
device layer (hadtick/device) returns each generated device as a cell with its pads as named
ports. The patterns and the router live in hadtick/layout, a primitive in hadtick/prim is a
function of the caller's names, counts and device cells, and hadtick/block holds the
compositions that read the sizing, such as the timing array.

Every primitive's layout is also read back from its GDS by the checks in hadtick/check and
compared with its schematic. They find the resistor and capacitor arrays, the comparator pair,
the mirror's stacked units grouped by output, and the switch rows, and they count units out of
their common-centroid order, dummies apart from the schematic in size and tie, devices of the
wrong size, and guard rings. A ring counts only when it is closed, of the tap type that guards
the body (ntap for pMOS, ptap for nMOS) and on the body's net. Tap shapes on two or more sides
without closing, or a closed ring of another type or net between the devices and their own
ring, count as an open ring.

## Datasheet

### SKY130

Each figure names the run that made it. "signoff run" is
`signoff run signoff/prims_sky130.toml`, whose last line is SIGNOFF OPEN with only the two 'tool:'
drift rows of the resistor array open.

| figure | value | run |
|---|---|---|
| resistor units | T 6 res_xhigh_po 5.73 x 30.05 um + 54 res_high_po 1.41 x 13.17 um, R 8 + 72, 6 dummies | `python3 -m hadtick.sizing.resmix --kit sky130 --write` |
| R string at 27 C, tt | 323.4 kohm (libs.tech/combined), 321.7 kohm (libs.tech/ngspice), 323.7 kohm (model formulas) | the same resmix run |
| T string (h·R) at 27 C, tt | 242.5 kohm (libs.tech/combined), 241.3 kohm (libs.tech/ngspice), 242.8 kohm (model formulas) | the same resmix run |
| T and R on the extracted array, tt, 27 C | 245.2 and 326.7 kohm, rows ±2 % of 242.5 and 323.3 kohm | signoff run |
| h | 0.75, from unit counts | the same resmix run |
| drift of T over -40 to 125 C, worst corner | +1.31 % (ss, 125 C), libs.tech/ngspice, against the budget line of ±1.33 % | `make kitlib` |
| drift of h over -40 to 125 C | below 0.001 % (row ±0.1 %) | `make kitlib` |
| mismatch of the T string, sigma over mean | 0.0667 % over 40 samples, tt (Pelgrom estimate 0.0685 %) | signoff run |
| capacitor units | C_A and C_B 8 sky130_fd_pr__cap_mim_m3_1 10.89 x 10.89 um each, 20 dummies | hadtick/sizing/sky130_caparray.toml |
| C_A and C_B on the extracted array, 27 C | 2.0105 pF each at tt (row ±2 % of 2 pF), 2.2723 pF at ss, 1.7662 pF at ff | signoff run |
| C_A over C_B less one, no mismatch | below 1e-10 at every corner (row ±0.1 %) | signoff run |
| mismatch sigma, 40 samples, tt | C_A/C_B 0.0225 % (estimate 0.0213 %), C_A 0.0136 % (rows 0.1 %) | signoff run |
| drift of C over -40 to 125 C | 0.000 % | signoff run |
| half period from the sizing, tt | 499.71 ns, 1.00059 MHz (C 1.9984 pF with the wiring as silicon has it) | `make sizing` |
| reset switch and twin | nfet_01v8 0.84/0.15 um, one finger each, dummies at the row's ends | hadtick/sizing/sky130_switch.toml |
| V0 of switch and twin at 1.05 uA, tt, -40 / 27 / 125 C | 1.128 / 1.341 / 1.670 mV, both alike to 1e-6 mV | signoff run |
| V0 difference over mismatch, 40 samples at 3 temperatures | -0.097 to +0.091 mV (row ±0.26 mV in every sample) | signoff run |
| closed switch resistance on the extracted cell, tt, 27 C | 1277 ohm, and V0 = 1.05 uA · 1277 ohm within 0.02 % | signoff run |
| open switch leakage at ff, 125 C, drain at 0.27 V | 0.0034 % of k·I (row 0.02 %) | signoff run |
| ramp load difference of the swap switches | -0.0015 % (S high) and +0.0168 % (SB high) of 2 pF (rows ±0.1 %) | signoff run |
| comparator pair offset without mismatch, extracted | below 0.0005 mV at tt, ss and ff (row ±5.2 mV) | signoff run |
| comparator pair offset over mismatch, 40 samples, tt | mean ± 3 sigma -3.20 to +3.64 mV (row ±5.2 mV); Pelgrom estimate of sigma 1.218 mV, schematic 1.249 mV | signoff run, `make sizing` |
| mirror outputs against ratio × 1.05 uA, tt / ss / ff at -40 / 27 / 125 C | A +0.048 to +0.077 %, B +0.049 to +0.079 %, T +0.018 to +0.028 %, C -0.268 to -0.058 % (rows ±2 %) | signoff run |
| mirror mismatch, sigma over mean, 40 samples, tt | A 0.166 %, B 0.187 %, T 0.171 %, C 0.129 % (rows 0.25 %) | signoff run |
| mirror supply sensitivity over vnom ±10 % | C +0.082 %/V at ss, -40 C and +0.015 %/V at ff, 125 C, A, B and T within 0.006 %/V (rows ±0.3 %/V) | signoff run |
| least saturation margin at ss, -40 C, 1.62 V | pair 419.6 mV, mirror 317.8 mV at C's drain-end gates (rows 0 mV) | signoff run |
| comparator pair layout, read from the GDS | 1 pair checked, 0 centroid faults, 0 dummy mismatch, 1 closed ring, 0 open rings | signoff run |
| mirror tree layout, read from the GDS | 1 mirror checked, 0 centroid faults, 0 dummy mismatch, 1 closed ring, 0 open rings | signoff run |
| switch rows, read from the GDS | switch_twin 2 and switch_swap 4 switches checked, 0 size faults, 0 dummy mismatch, every device (4 and 6) in a closed ptap ring on VSS, 0 open rings | signoff run |
| mirror A over B less one, tt / ss / ff at -40 / 27 / 125 C | -0.0018 to -0.0011 % (row ±0.2 %) | signoff run |
| drift of T/A and T/B against 27 C, tt / ss / ff at -40 and 125 C | -0.0086 to +0.0081 % (rows ±0.02 %) | signoff run |
| drift of T/A over mismatch, 40 samples, tt | sigma 0.030 % at -40 C and 0.026 % at 125 C (no row) | `signoff sim signoff/prims_sky130.toml mirror --corner tt --at temp=-40 --samples 40` |
| change of the switch and twin V0 difference against 27 C | about 1e-9 mV at every corner, -0.027 to +0.025 mV over 40 samples at -40 and 125 C (rows ±0.052 mV) | signoff run |
| drift of h over -40 to 125 C, extracted array on libs.tech/combined | -0.0029 to +0.0015 % (row ±0.1 %) | signoff run |
| area | resistor array 24,543 um², capacitor array 8,490 um², switch_twin 27.5 um², switch_swap 59.0 um², diffpair_cmp 902 um², mirror_tree 12,762 um² | signoff run |
| DRC, LVS, PEX | clean on all six cells | signoff run |

### SG13G2

"signoff run" is `signoff run signoff/prims_sg13g2.toml`, whose last line is SIGNOFF OPEN with
only the T drift row of the series mix open.

| figure | value | run |
|---|---|---|
| resistor units | T 3 rhigh 3 x 12.3 um + 54 rppd 1.2 x 19.16 um, R 4 + 72, 6 rppd dummies | `python3 -m hadtick.sizing.resmix --kit sg13g2 --write` |
| T and R at 27 C, res_typ | 242.4 and 323.3 kohm | the same resmix run |
| residual of the series mix against 27 C, -40 to 125 C | 0.374 % at res_typ, 0.520 % at res_bcs, 0.520 % at res_wcs | the same resmix run |
| T on the extracted array, tt, 27 C | 245.2 kohm (row ±2 % of 242.5 kohm) | signoff run |
| drift of T against 27 C at -40, 0, 60 and 125 C | tt -0.009 to +0.359 %, ss -0.075 to +0.504 %, ff +0.019 to +0.532 % (row ±0.25 %, open) | signoff run |
| drift of h against 27 C | -0.0003 to +0.0002 % (row ±0.1 %) | signoff run |
| mismatch, sigma over mean, 40 samples, tt | T 0.063 %, h 0.072 % (rows 0.1 %; estimates 0.057 % and 0.076 %) | signoff run, resmix run |
| area | resistor array 13,344 um² | signoff run |
| DRC, LVS, PEX | clean | signoff run |
| the kit's KLayout LVS (run_lvs.py, deep mode) | resarray_timing matches | `make lvs-klayout KIT=sg13g2` |

The sizing notes in doc/sizing.rst give the temperature coefficients of both kit libraries, the
residual curves, the mismatch estimates, the capacitor's extraction and the switch survey.

## Tools

The project needs Magic, Netgen, KLayout, xschem and ngspice, the sky130A and ihp-sg13g2 kits
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run signoff/NAME.toml` judges one
design. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`.

## Commands

On a fresh machine, the main job (every netlist and layout of both kits built from source, then
signed off) is

    make setup signoff

and the tests are

    make setup test

`make sizing` prints the resistor temperature coefficients of both kit libraries, the
resistor mix, the period from the resistor mix and the capacitor array, the switch survey, the
comparator pair's offset estimate against 40 seeds of its schematic, the mirror tree's supply
sensitivity against its output conductances, and the headroom table at ss, -40 C and 1.62 V. `make sizing KIT=sg13g2` prints the coefficients of rhigh, rppd and rsil at res_typ, res_bcs and res_wcs, the SG13G2 mix and its period. `make kitlib` runs the array's drift bench on the kit's libs.tech/ngspice library
and judges it by the rows of prims_sky130; it stands in for the rows that signoff/pending holds
with a 'tool:' reason.
`make lvs-klayout KIT=sg13g2` runs the kit's own KLayout LVS (run_lvs.py in deep mode) on
every SG13G2 cell against its xschem netlist and prints one line per cell.
`.ci/run` does all of this in order and prints the sign-off times and the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| hadtick/kit | layers, rules and device names of each kit |
| hadtick/device | devices with their pads as ports, from Magic's generators (SKY130) or the SG13_dev PCells (SG13G2) |
| hadtick/layout | klayout.db placement, port labels, matching patterns and the channel router |
| hadtick/block | compositions that read the sizing, such as the timing resistor array |
| hadtick/prim | the primitives (resistor array, capacitor array, switches, pair, mirror, guard ring) |
| hadtick/sizing | temperature coefficients, the resistor mix, the mismatch estimates, the period and the switch survey |
| hadtick/check | layout checks that read the GDS (arrays, pairs, mirrors, switch rows, guard rings) |
| xschem/sky130 | schematics and symbols |
| xschem/sg13g2 | the resistor array's schematic and symbol (`make netlist KIT=sg13g2`) |
| benches/sky130, benches/sg13g2 | ngspice testbenches |
| signoff | sign-off configurations, the locked limits and the pending list |
| tests | pytest, with tests/cases (inputs we write) and tests/faults (deliberate test bugs as patches) |
| doc | design review table and notes |

Build products go to `build/` and are never committed.
