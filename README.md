# Hadtick

Hadtick is an on-chip RC frequency reference with no crystal, for a sensor-interface die. It
runs at 1 MHz and is meant to hold ±1.5 % from -40 to 125 C, move at most 1 %/V with supply,
draw at most 25 uA and keep a 50 ±2 % duty cycle. It is a quadrature RC relaxation oscillator
whose half period is h·R·C/k plus the comparator's delay, after the thesis "Design of a Fully
Integrated CMOS Highly Temperature Stable Frequency Reference" (section 3.5 onward). The
repository also holds the Python library of layout primitives the oscillator is built from, for
SKY130 (sky130A, 1.8 V) and IHP SG13G2 (1.2 V).

The six SKY130 primitives are built. The timing resistor array holds R and the threshold resistor
h·R as the same series-parallel network, a res_xhigh_po branch in parallel with a res_high_po
branch and a res_high_po remainder in series, with h·R at 3/4 of every count of R. Every group is
in a common-centroid order with tied dummies. The parallel branch lowers the curvature that a
series mix of the two upward-curving polys leaves, so T stays within the plan's ±0.9 % line at
every resistor corner of libs.tech/ngspice. The timing capacitor array holds C_A and C_B, 8 MIM
units each in a pinwheel order inside a ring of tied dummies. The reset switch and its dummy twin
(switch_twin) and the comparator's input-swap switches (switch_swap) are nfet_01v8 devices placed
alike. The comparator's input pair (diffpair_cmp) has four 8/5 um pfet_01v8_lvt units a side in
an ABBAABBA row with tied dummies, inside an ntap guard ring on its body. The bias mirror tree
(mirror_tree) copies the reference P into A, B, T and C, with units of four 8/20 um
pfet_01v8_lvt gates in series placed in one mirror-symmetric row inside an ntap guard ring. The
guard ring is a primitive of its own (hadtick/prim/guardring.py) that draws a closed ptap or ntap
ring around any box.

On SG13G2 the timing resistor array is built, from the same primitive code. Its devices come
from the kit's SG13_dev PCells in `klayout -zz` instead of Magic's generators, and the network is
rhigh (the kit's only poly with a negative coefficient) in parallel with rppd, plus a series
rppd. The kit's models carry the resistors' coefficients, so its drift rows bind in signoff
itself. The network holds T within the plan's SG13G2 line of ±0.25 % at every corner, where a
series mix of the two would leave 0.5204 %, and `signoff run signoff/prims_sg13g2.toml` ends in
SIGNOFF PASS. Everything else the specification names is listed in `signoff/pending`.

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
| resistor units | T = 9 res_xhigh_po 2.85 x 22.83 um in parallel with 24 res_high_po 0.69 x 24.77 um, plus 24 res_high_po 1.41 x 24.92 um in series; R the same network with 12, 32 and 32; 133 units and 6 dummies of the series size | `python3 -m hadtick.sizing.resmix --kit sky130 --write` |
| T (h·R) at 27 C, tt | 242,478 ohm (libs.tech/combined), 241,930 ohm (libs.tech/ngspice), 242,740 ohm (model formulas) | the same resmix run |
| R at 27 C, tt | 323,304 ohm (libs.tech/combined), 322,573 ohm (libs.tech/ngspice), 323,654 ohm (model formulas) | the same resmix run |
| T and R on the extracted array, tt, 27 C | 243,885 and 325,003 ohm, rows ±2 % of 242.5 and 323.3 kohm | signoff run |
| h | 0.75, from unit counts in every branch | the same resmix run |
| residual of T against 27 C over -40 to 125 C, libs.tech/ngspice | series mix tt 1.0274 %, hh 1.3288 %, ll 1.3262 %; network tt 0.8390 %, hh 0.8400 %, ll 0.8396 % (line ±0.9 %) | the same resmix run |
| drift of T against 27 C at -40, 0, 60 and 125 C, extracted array on libs.tech/ngspice | tt -0.009 to +0.839 %, ss -0.003 to +0.839 %, ff +0.004 to +0.827 %, R the same within 0.001 (rows ±0.9 %, KITLIB PASS) | `make kitlib` |
| drift of h over -40 to 125 C, libs.tech/ngspice | -0.0006 to +0.0002 % (row ±0.1 %) | `make kitlib` |
| drift of T on libs.tech/combined | -2.01 to +4.26 %, res_xhigh_po flat there (the two 'tool:' rows) | signoff run |
| mismatch of T, sigma over mean, 40 samples, tt | 0.0741 % on the extracted array (row 0.1 %) | signoff run |
| mismatch estimate from each branch's sensitivity, against 40 seeds | T 0.0712 % (0.0625 % over 40 seeds), R 0.0617 % (0.0627 %), h 0.0943 % (0.0807 %); series mix T 0.0685 % | the same resmix run, hadtick.sizing.network_samples (`tests/test_network_samples.py`) |
| body area of the resistor units, without heads, dummies and spacing | network 4291 um² (T 1839 um²), series mix 4750 um² (T 2036 um²) | the same resmix run |
| resistor array layout, read from the GDS | 1 array checked, 0 centroid faults, 0 dummy mismatch | signoff run |
| capacitor units | C_A and C_B 8 sky130_fd_pr__cap_mim_m3_1 10.89 x 10.89 um each, 20 dummies | hadtick/sizing/sky130_caparray.toml |
| C_A and C_B on the extracted array, 27 C | 2.0105 pF each at tt (row ±2 % of 2 pF), 2.2723 pF at ss, 1.7662 pF at ff | signoff run |
| C_A over C_B less one, no mismatch | below 1e-10 at every corner (row ±0.1 %) | signoff run |
| mismatch sigma, 40 samples, tt | C_A/C_B 0.0225 % (estimate 0.0213 %), C_A 0.0136 % (rows 0.1 %) | signoff run |
| drift of C over -40 to 125 C | 0.000 % | signoff run |
| half period from the sizing, tt | 499.58 ns, 1.00084 MHz (ramp 484.58 ns with T 242,478 ohm and C 1.9984 pF with the wiring as silicon has it, td 15 ns) | `make sizing` |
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
| drift of h over -40 to 125 C, extracted array on libs.tech/combined | -0.0022 to +0.0014 % over 12 points (row ±0.1 %) | signoff run |
| area | resistor array 20,443 um² (24,543 um² as two series strings), capacitor array 8,490 um², switch_twin 27.5 um², switch_swap 59.0 um², diffpair_cmp 902 um², mirror_tree 12,762 um² | signoff run |
| DRC, LVS, PEX | clean on all six cells | signoff run |

### SG13G2

"signoff run" is `signoff run signoff/prims_sg13g2.toml`, whose last line is SIGNOFF PASS.

| figure | value | run |
|---|---|---|
| resistor units | T = 6 rhigh 2.5 x 17.11 um in parallel with 12 rppd 0.8 x 16.76 um, plus 42 rppd 1.0 x 19.35 um in series; R the same network with 8, 16 and 56; 140 units and an rppd dummy of the series size at each row's ends | `python3 -m hadtick.sizing.resmix --kit sg13g2 --write` |
| T and R at 27 C, res_typ | 242,507.8 and 323,343.7 ohm, the model formulas the same | the same resmix run |
| residual of T against 27 C over -40 to 125 C | series mix res_typ 0.3743 %, res_bcs 0.5204 %, res_wcs 0.5195 %; network res_typ 0.2131 %, res_bcs 0.2242 %, res_wcs 0.2189 % (line ±0.25 %) | the same resmix run |
| T on the extracted array, tt, 27 C | 244,804 ohm (row ±2 % of 242.5 kohm) | signoff run |
| drift of T against 27 C at -40, 0, 60 and 125 C | tt +0.003 to +0.221 %, ss +0.008 to +0.226 %, ff +0.005 to +0.238 % (row ±0.25 %) | signoff run |
| drift of h against 27 C | -0.0003 to +0.0002 % (row ±0.1 %) | signoff run |
| mismatch, sigma over mean, 40 samples, tt | T 0.0687 %, h 0.0769 % (rows 0.1 %) | signoff run |
| mismatch estimate from each branch's sensitivity, against 40 seeds | T 0.0592 % (0.0613 % over 40 seeds), R 0.0513 % (0.0559 %), h 0.0783 % (0.0695 %); series mix T 0.0572 % | the same resmix run, hadtick.sizing.network_samples (`tests/test_network_samples.py`) |
| body area of the resistor units, without heads, dummies and spacing | network 2871 um² (T 1230 um²), series mix 3155 um² | the same resmix run |
| half period from the sizing, res_typ | 500.02 ns (ramp 485.02 ns with C = 2 pF from the plan, td 15 ns) | `python3 -m hadtick.sizing.period --kit sg13g2` |
| resistor array layout, read from the GDS | 1 array checked, 0 centroid faults, 0 dummy mismatch | signoff run |
| area | resistor array 15,423 um² (13,344 um² as two series strings) | signoff run |
| DRC, LVS, PEX | clean | signoff run |
| the kit's KLayout LVS (run_lvs.py, deep mode) | resarray_timing matches | `make lvs-klayout KIT=sg13g2` |

The sizing notes in doc/sizing.rst give the temperature coefficients of both kit libraries, the
network and its residual curves against the series mix, the mismatch estimates from each branch,
the capacitor's extraction and the switch survey.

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
