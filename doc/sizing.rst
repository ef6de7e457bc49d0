Sizing notes
============

Timing resistor array on SKY130
-------------------------------

The half period is T/2 = h·R·C/k + td. The V-to-I converter forces Vref across R, and a copy of
that current through the threshold resistor h·R sets Vth - V0 = h·Vref, so Vref and R cancel and
the period follows the threshold resistor (we call it T) alone. R and T are the same
series-parallel network in one array, T = (X ∥ P) + S. X is a branch of res_xhigh_po, whose
resistance falls with temperature, P is a branch of res_high_po, whose resistance rises, in
parallel with it, and S is a res_high_po remainder in series with the pair. T holds exactly 3/4 of
the units of R in every branch, so h is a ratio of unit counts and carries no temperature
coefficient.

We design to the coefficients that libs.tech/ngspice states and applies. libs.tech/combined, the
library signoff simulates, leaves res_xhigh_po flat, because ngspice drops a .model's tc1 and tc2
on a resistor whose value is an expression of node voltages. Note that the .model line for the
body in libs.tech/combined's own sky130_fd_pr__res_xhigh_po (resbody) states a different
coefficient, tc1 = -1.47e-3 - 5e-7·rsheet, which is -2.47e-3/K at the nominal 2000 ohm/sq, and
ngspice drops that too. The drift figures of these notes hold on libs.tech/ngspice's -1.47e-3
alone. The nominal value is sized in libs.tech/combined, which judges the oscillator's f_nominal
row.

Coefficients
~~~~~~~~~~~~

``make sizing`` (hadtick.sizing.rtc) simulates each unit at 10 mV from -40 to 125 C in both
libraries and fits TC1 and TC2 about 25 C, the kit's tnom. Its table at the typical corner reads:

.. list-table::
   :header-rows: 1

   * - Unit (w x l in um)
     - Library
     - R at 27 C
     - -40 C
     - 125 C
     - TC1 (1/K)
     - TC2 (1/K²)
   * - res_xhigh_po 2.85 x 32
     - libs.tech/ngspice
     - 22.59 kohm
     - +11.00 %
     - -11.74 %
     - -1.468e-3
     - 2.676e-6
   * - res_xhigh_po 2.85 x 32
     - libs.tech/combined
     - 22.95 kohm
     - -0.01 %
     - -0.07 %
     - -1.7e-6
     - -5.1e-8
   * - res_high_po 1.41 x 32
     - libs.tech/ngspice
     - 7.62 kohm
     - -2.78 %
     - +5.97 %
     - 4.898e-4
     - 1.180e-6
   * - res_high_po 1.41 x 32
     - libs.tech/combined
     - 7.65 kohm
     - -2.77 %
     - +5.97 %
     - 4.885e-4
     - 1.188e-6
   * - res_xhigh_po 0.35 x 20
     - libs.tech/ngspice
     - 114.9 kohm
     - +11.00 %
     - -11.75 %
     - -1.469e-3
     - 2.678e-6
   * - res_xhigh_po 0.35 x 20
     - libs.tech/combined
     - 147.3 kohm
     - -0.00 %
     - -0.03 %
     - -6.5e-7
     - -2.0e-8

The fitted coefficients of res_xhigh_po match libs.tech/ngspice's stated tc1 = -1.47e-3 and
tc2 = +2.7e-6, which ``tests/test_rtc.py`` checks. The libraries also disagree on how the
resistor corners move the units. In libs.tech/ngspice the high and low sections move
res_xhigh_po by only about ±1.2 % but res_high_po by about ±14.7 %, while libs.tech/combined
moves both by about ±15 %. rtc flags every unit and corner where the libraries differ.

The series mix
~~~~~~~~~~~~~~

The array first held two series strings, and resmix still solves that mix as the reference the
network is judged against. ``make sizing`` (hadtick.sizing.resmix) searches the counts in steps
of 3 in T (up to 60 units) and a drawn length for each unit type on a 0.01 um grid, because
Magic's generator centres the body. Each candidate puts T at 242.5 kohm in libs.tech/combined at
27 C (500 ns less a 15 ns td, over 2 pF). It is judged by the worst drift of T over -40, 0, 60
and 125 C against the same corner's 27 C, at the typical, high and low resistor corners of
libs.tech/ngspice (tt, hh and ll). With res_xhigh_po 5.73 um and res_high_po 1.41 um wide, the
run of ``python3 -m hadtick.sizing.resmix --kit sky130 --write`` takes 6 res_xhigh_po of 5.73 x
30.05 um and 54 res_high_po of 1.41 x 13.17 um in T (8 and 72 in R), 140 units with 4750 um² of
body.

That mix leaves 1.0274 % at tt and 1.3288 % over the corners (hh, 125 C). Both types curve
upward, so the best balance leaves a parabola of about 1.0 % at both ends even at one corner, and
the corners' unequal shift of the two types tilts it by another +0.3014 points. A third poly type
does not help: with res_generic_po added, the continuous minimax over all three corners stays at
1.3274 %, because it curves upward too. No series mix of these polys reaches the plan's line of
±0.9 % for T = h·R and C after the mix, and resmix prints the series mix as not met.

A parallel branch
~~~~~~~~~~~~~~~~~

In a series string the resistances add, so the string's TC1 and TC2 are its units' coefficients
weighted by their shares of the resistance. Every TC2 here is positive, and the mix can only
choose the slope. In a parallel pair the conductances add instead. Expanding 1/R to second order
in the temperature step, the pair's TC1 is its branches' TC1 weighted by their shares of the
conductance, and its TC2 is their TC2 weighted the same way, less the weighted variance of their
TC1. res_xhigh_po and res_high_po lie far apart in TC1 (-1.468e-3 and +4.898e-4 in the table
above), so the pair's TC2 lies well below its branches' TC2 weighted by conductance. The pair's
slope is negative, and the series remainder S of res_high_po brings the slope of T back to
zero. Balanced to zero slope, T then curves less than a series mix balanced the same way.

Solving the network
~~~~~~~~~~~~~~~~~~~

The same resmix run solves the network on the series mix's target, drift row and corners, in
three steps:

1. Shares. For every combination of unit widths, one each for X, P and S from the five widths the
   generator draws (125 combinations), the resistances of the three branches as shares of T at tt
   and 27 C minimise the worst drift, with every unit 20 um long.
2. Widths. Each combination's sigma comes from each branch's sensitivity (see the mismatch section
   below), and its body area of T and R from the shares. A combination qualifies when the sigma of
   T, R and h is at most 0.1 %, that of T at most 0.08 % (the row signoff samples), and the body
   area is within the series array's 4750 um². The least drift is taken, and within 0.01 % of it
   the least area.
3. Counts and lengths. T's counts go in steps of 3 up to the series array's 60 units, and each set
   must lay out point-symmetric with the other five groups in 3 rows. The lengths of X and P lie on
   the 0.01 um grid from the kit's least length to 60 um, and the target sets the length of S. The
   pick is the least worst drift, within 0.01 % of it the least footprint (the units' widths and
   1 um gaps times the longest unit), then the most equal lengths. The sigma and area bounds hold
   again, and the footprint must stay within the series array's 11956 um².

Only one width combination qualifies: 2.85 um for X, 0.69 um for P and 1.41 um for S, which leaves
0.8419 % with 20 um units. The five combinations with the least drift take 0.35 um res_xhigh_po
and reach 0.7766 to 0.7954 %, but they give T a sigma of 0.1910 to 0.2564 %. Of the count sets,
75 qualify, and the run chose:

.. list-table:: Timing network on SKY130 (``python3 -m hadtick.sizing.resmix --kit sky130 --write``)
   :header-rows: 1

   * - String
     - X, res_xhigh_po 2.85 x 22.83 um
     - P, res_high_po 0.69 x 24.77 um
     - S, res_high_po 1.41 x 24.92 um
     - At 27 C, combined tt
     - Model formulas
     - ngspice tt
   * - T (h·R)
     - 9
     - 24
     - 24
     - 242,478 ohm
     - 242,740 ohm
     - 241,930 ohm
   * - R
     - 12
     - 32
     - 32
     - 323,304 ohm
     - 323,654 ohm
     - 322,573 ohm

The network has 133 units against the series mix's 140, and six tied dummies of S's size close
the three rows. The formula column evaluates the combined library's subcircuit equations (sheet
value, head resistance and the width correction) at tt without the temperature and voltage terms,
with the parallel branches combined, and ``tests/test_mismatch.py`` holds it within 1 % of the
simulated network.

.. list-table:: Residual of T against 27 C in libs.tech/ngspice, the worst of -40, 0, 60 and 125 C (same resmix run)
   :header-rows: 1

   * - Corner
     - Series mix
     - At
     - Network
     - At
   * - tt
     - 1.0274 %
     - 125 C
     - 0.8390 %
     - -40 C
   * - hh
     - 1.3288 %
     - 125 C
     - 0.8400 %
     - -40 C
   * - ll
     - 1.3262 %
     - -40 C
     - 0.8396 %
     - 125 C

.. list-table:: Drift of the network's T against 27 C, libs.tech/ngspice (same resmix run)
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 60 C
     - 125 C
   * - tt
     - +0.8390 %
     - +0.2083 %
     - -0.0078 %
     - +0.8114 %
   * - hh
     - +0.8400 %
     - +0.2063 %
     - -0.0014 %
     - +0.8398 %
   * - ll
     - +0.7922 %
     - +0.1925 %
     - +0.0064 %
     - +0.8396 %

R drifts by the same figures, and h reads 0.0000 % at every point. The worst is 0.8400 % at hh
and -40 C, within the ±0.9 % line, and the corners add little to it, since tt alone leaves
0.8390 %. At the chosen lengths the continuous optimum is 0.8399 %, so the whole counts and the
length grid cost 0.0001 points. Shorter units help a little in this model, because the contact
ends of res_high_po carry no temperature coefficient in libs.tech/ngspice. We do not lean on that
further than the 60-unit bound, since libs.tech/combined gives the ends one.

Mismatch
~~~~~~~~

The period follows T alone, so its units carry the array's share of the mismatch budget, 0.1 %.
A 40-sample sigma has about 11 % standard error, so the sizing aims at 0.08 % for the estimate.
The kit gives res_xhigh_po 4.64 % um and res_high_po 2.06 % um over the square root of the body's
area, and each head 6.3 % um over the square root of its width (both heads of a res_xhigh_po unit
take one draw). hadtick.sizing.mismatch adds these over each branch's units, with the head and
body of each unit from the model formulas. For a fixed resistance the body's area grows with the
square of its width, so width is the lever, and the count of units changes nothing.

In a network each branch reaches T through its sensitivity, d ln T / d ln R_branch. For S it is
S's share of T, as in a series string. For X and P it is the branch's share of the pair's
conductance times the pair's share of T, and the three sensitivities add to one. T's variance is
the sum over the branches of the sensitivity squared times the branch's own variance. The resmix
run gives:

.. list-table:: Mismatch of the network from each branch's sensitivity (same resmix run)
   :header-rows: 1

   * - Branch
     - Units in T
     - Sensitivity
     - Part of T's sigma
     - Part of R's sigma
     - Body area in T
     - Least-area split
   * - X, res_xhigh_po 2.85 um
     - 9
     - 0.2689
     - 0.0513 %
     - 0.0444 %
     - 586 um²
     - 713 um²
   * - P, res_high_po 0.69 um
     - 24
     - 0.1353
     - 0.0150 %
     - 0.0130 %
     - 410 um²
     - 175 um²
   * - S, res_high_po 1.41 um
     - 24
     - 0.5958
     - 0.0471 %
     - 0.0408 %
     - 843 um²
     - 785 um²

The estimate is 0.0712 % for T, 0.0617 % for R and 0.0943 % for h (T and R drawn apart). T and R
lie under the 0.08 % aim. h lies under its 0.1 % line, and signoff samples only T on this kit. The
series mix had 0.0685, 0.0593 and 0.0906 %.

Read as one series string, the same T units give 0.0761 %, so on this design the sensitivities put
T's sigma at 0.94 times the estimate from the total area. A series reading weighs each branch by
its resistance, and P has the largest resistance of the three but only 0.1353 of the sensitivity.
For the plan's study, with every unit 1.41 um wide, the design review (finding 24) put the
network's mismatch at about 1.6 times the total-area figure, because the few res_xhigh_po units
carried some 27 % of the sensitivity on a small area. ``tests/test_mismatch.py`` keeps that case,
in which the network's sigma exceeds the series reading. Here the width step gives X 2.85 um
units, and X, whose few units weigh most, holds 586 um² of T's 1839 um² of bodies. The least-area
split, with each branch's area in proportion to its sensitivity times its Pelgrom coefficient,
reaches the same sigma of T with 1673 um² of bodies against 1839 um² at the generator's widths.

hadtick.sizing.network_samples draws 40 fixed seeds of the kit's tt_mm section on the network's
units and compares the spread with the estimate:

.. list-table:: Estimate against 40 seeds (hadtick.sizing.network_samples, ``tests/test_network_samples.py``)
   :header-rows: 1

   * - Figure
     - Estimate
     - 40 seeds
     - Ratio
   * - T
     - 0.0712 %
     - 0.0625 %
     - 0.88
   * - R
     - 0.0617 %
     - 0.0627 %
     - 1.02
   * - h
     - 0.0943 %
     - 0.0807 %
     - 0.86

The test holds each ratio between 0.7 and 1.4, which a 40-sample sigma (about 11 % standard
error) meets and an estimate off by a factor of 1.6 does not. The row resarray_t_sigma of
prims_sky130 reads 0.0741 % over 40 fixed-seed samples on the extracted array
(``signoff run signoff/prims_sky130.toml``), against the estimate of 0.0712 % and the row's limit
of 0.1 %.

The drawn array
~~~~~~~~~~~~~~~

``make layout`` draws the 133 units in three point-symmetric rows, with a tied S dummy at each
row's ends. Every group keeps its common-centroid order. S's 24.92 um units set the height of the
rows, against 30.05 um for the series mix's res_xhigh_po, and the units' footprint is 7736 um²
against the series array's 11956 um². The bodies of T and R cover 4291 um² (T 1839 um²), against
4750 um² (T 2036 um²) for the series mix.

The drawn array is 20,443 um², against 24,543 um² for the series strings
(``signoff run signoff/prims_sky130.toml``). With the capacitor array the two take 0.0289 mm², and
with the mirror tree and the comparator pair 0.0426 mm².

The layout check reads the network back from the GDS: which units sit in which branch, the
centroid of each group, and the dummies by size and type. The signoff run reads 1 array, 0
centroid faults and 0 dummy mismatch, and DRC, LVS and PEX are clean.

Check on the extracted array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make kitlib`` runs the resarray_tc bench on the extracted array in libs.tech/ngspice and judges
it by the rows of prims_sky130, whose drift limits are the plan's line of ±0.9 % for T and R and
±0.1 % for h. One run ended in KITLIB PASS (38 of 38) and gave:

.. list-table:: Drift of T against 27 C on the extracted array, libs.tech/ngspice (``make kitlib``)
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 60 C
     - 125 C
   * - tt
     - +0.839 %
     - +0.209 %
     - -0.009 %
     - +0.803 %
   * - ss, R and C high
     - +0.839 %
     - +0.206 %
     - -0.003 %
     - +0.833 %
   * - ff, R and C low
     - +0.794 %
     - +0.194 %
     - +0.004 %
     - +0.827 %

R reads the same within 0.001 at every point, and h -0.0006 to +0.0002 %. These follow the
network's curve from resmix, and ``tests/test_kitlib.py`` holds the worst point of the whole array
within 0.05 points of the residual resmix printed. In libs.tech/ngspice the extracted T reads
243.3 kohm and R 324.3 kohm. In signoff's library they read 243,885 and 325,003 ohm at tt and
27 C, against the sizing's 242,478 and 323,304 ohm, and the difference is the wiring. Its
resistors carry no temperature coefficient, so they dilute the drift a little, and the metal's own
drift is in no figure here. The frequency follows the higher T until the mix is solved again on
the extracted oscillator. In signoff's library the same bench reads -2.01 to +4.26 % for T,
because res_xhigh_po is flat there. The T and R drift rows stand in signoff/pending with a 'tool:'
reason, and they are the only rows that keep prims_sky130 at SIGNOFF OPEN. On the extracted array
in signoff's library h reads -0.0022 to +0.0014 % over its 12 points.

Rows on the array's value
~~~~~~~~~~~~~~~~~~~~~~~~~

resarray_t_ohm and resarray_r_ohm hold T and R at the typical corner and 27 C within ±2 % of the
sizing target (242.5 kohm and 323.3 kohm), the share the nominal frequency row allows. The planted
faults of prims_sky130 read:

.. list-table:: Faults on the timing array (``signoff run signoff/prims_sky130.toml``)
   :header-rows: 1

   * - Fault
     - Change
     - Result
   * - resarray_swapped
     - one unit changes places with one of the other string
     - the centroid row fails with 4
   * - dummy_dropped
     - the top row loses a dummy
     - the dummies row fails with 1
   * - resarray_long_units
     - all three unit lengths drawn 30 % long
     - T reads 314,174 ohm, resarray_t_ohm fails
   * - resarray_quarter_moved
     - 15 of T's 57 units and 20 of R's 76 leave P for X
     - ``make kitlib`` finds 9 of 12 points outside, T -1.55 to -1.83 % at -40 C and +3.95 to
       +4.41 % at 125 C, and T 233.0 kohm
   * - resarray_branch_moved
     - the layout draws T's branches in series while the schematic keeps the network
     - the centroid row fails

The quarter-moved fault takes its units from the parallel branch, and its T lies past ±1.5 % at
-40 and 125 C at every corner.

Timing resistor network on SG13G2
---------------------------------

SG13G2 builds T and R as the same network as SKY130, T = (X ∥ P) + S. X is a branch of rhigh,
whose resistance falls with temperature, and P and S are rppd, whose resistance rises. Again T
holds 3/4 of the units of R in every branch. The kit has one ngspice library, in which every poly
resistor is an r3_cmc model with its coefficients about 27 C, and three resistor corners in
cornerRES.lib (res_typ, res_bcs with the sheet values low and res_wcs with them high). The same
library sets the value and judges the drift.

Coefficients
~~~~~~~~~~~~

``python3 -m hadtick.sizing.rtc --kit sg13g2`` (the first step of ``make sizing KIT=sg13g2``)
simulates 1 x 10 um units at 10 mV from -40 to 125 C and fits TC1 and TC2 about 27 C:

.. list-table::
   :header-rows: 1

   * - Unit
     - Corner
     - R at 27 C
     - -40 C
     - 125 C
     - TC1 (1/K)
     - TC2 (1/K²)
   * - rhigh
     - res_typ
     - 14.94 kohm
     - +16.35 %
     - -20.52 %
     - -2.300e-3
     - 2.100e-6
   * - rhigh
     - res_bcs
     - 11.25 kohm
     - +16.35 %
     - -20.52 %
     - -2.300e-3
     - 2.100e-6
   * - rhigh
     - res_wcs
     - 18.64 kohm
     - +16.35 %
     - -20.52 %
     - -2.300e-3
     - 2.100e-6
   * - rppd
     - res_typ
     - 2.639 kohm
     - -0.77 %
     - +1.75 %
     - 1.403e-4
     - 3.894e-7
   * - rppd
     - res_bcs
     - 2.382 kohm
     - -0.74 %
     - +1.72 %
     - 1.371e-4
     - 3.882e-7
   * - rppd
     - res_wcs
     - 2.896 kohm
     - -0.78 %
     - +1.78 %
     - 1.429e-4
     - 3.903e-7
   * - rsil
     - res_typ
     - 77.6 ohm
     - -20.64 %
     - +30.67 %
     - 3.100e-3
     - 3.000e-7
   * - rsil
     - res_bcs
     - 68.0 ohm
     - -20.64 %
     - +30.67 %
     - 3.100e-3
     - 3.000e-7
   * - rsil
     - res_wcs
     - 87.2 ohm
     - -20.64 %
     - +30.67 %
     - 3.100e-3
     - 3.000e-7

rhigh is the only one with a negative coefficient, so the pair is rhigh with rppd, and rsil is a
second positive type. rhigh's contacts carry the body's coefficients, so its figures hold at any
length and corner. rppd's contacts have a coefficient of their own (tc1rc = -950e-6 against the
body's 170e-6) and do not follow the corner's sheet value, so a short rppd moves towards the
negative side. The same run reads TC1 = -7.0e-5 for a 1 x 1 um rppd at res_typ, and
``tests/test_rtc.py`` holds both signs. The length of the rppd units is therefore part of the mix.

The mix
~~~~~~~

``python3 -m hadtick.sizing.resmix --kit sg13g2 --write`` first solves the series mix as on
SKY130 (T counts in steps of 3 up to 60 units, lengths on a 0.01 um grid up to 60 um, rhigh at
least 0.96 um long). Each candidate puts T at 242.5 kohm at res_typ and 27 C and is judged by its
worst drift over -40, 0, 60 and 125 C against the same corner's 27 C, at all three corners. The
series mix takes 3 rhigh of 3 x 12.30 um and 54 rppd of 1.2 x 19.16 um in T (4 and 72 in R), 133
units with 3155 um² of body, and leaves 0.3743 % at res_typ, 0.5204 % at res_bcs and 0.5195 % at
res_wcs.

Both types curve upward, so a series mix keeps a parabola that it can only tilt. Sized for
res_typ alone the same run leaves 0.3371 % there but 0.5619 % at res_bcs and 125 C, and the
continuous optimum over the three corners is 0.5200 %. rhigh moves ±25 % between the corners and
rppd about ±10 %, which shifts the shares and tilts the parabola either way. A third type does not
help, because rsil curves upward too. With rsil in place of rppd the optimum is 2.1446 %, and with
all three types it stays at 0.5200 %. The series mix therefore misses the plan's SG13G2 line of
±0.25 % for T and C after the mix.

The network is solved in the three steps of the SKY130 section. The kit's widths are free, so
resmix tries rhigh at 1.0, 1.5, 2.0, 2.5, 3.0 and 4.0 um and both rppd branches at 0.8, 1.0, 1.2,
1.6 and 2.0 um (150 combinations). Signoff samples both T and h on this kit, so the sigma of both
must be at most 0.08 %, and the body area must stay within the series array's 3155 um². Two
combinations qualify, and the run takes 2.5 um for X, 0.8 um for P and 1.0 um for S, which leaves
0.2222 % with 20 um units. Four count sets qualify within the series array's footprint of
5848 um², and the run chose:

.. list-table:: Timing network on SG13G2 (``python3 -m hadtick.sizing.resmix --kit sg13g2 --write``)
   :header-rows: 1

   * - String
     - X, rhigh 2.5 x 17.11 um
     - P, rppd 0.8 x 16.76 um
     - S, rppd 1.0 x 19.35 um
     - At 27 C, res_typ
   * - T (h·R)
     - 6
     - 12
     - 42
     - 242,507.8 ohm
   * - R
     - 8
     - 16
     - 56
     - 323,343.7 ohm

The model formulas in hadtick.sizing.mismatch, with the parallel branches combined, give the same
two values. The network has 140 units against the series mix's 133, and their footprint is
5716 um².

.. list-table:: Residual of T against 27 C, the worst of -40, 0, 60 and 125 C (same resmix run)
   :header-rows: 1

   * - Corner
     - Series mix
     - At
     - Network
     - At
   * - res_typ
     - 0.3743 %
     - -40 C
     - 0.2131 %
     - -40 C
   * - res_bcs
     - 0.5204 %
     - 125 C
     - 0.2242 %
     - -40 C
   * - res_wcs
     - 0.5195 %
     - -40 C
     - 0.2189 %
     - 125 C

.. list-table:: Drift of the network's T against 27 C (same resmix run)
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 60 C
     - 125 C
   * - res_typ
     - +0.2131 %
     - +0.0520 %
     - -0.0003 %
     - +0.2105 %
   * - res_bcs
     - +0.2242 %
     - +0.0546 %
     - +0.0001 %
     - +0.2240 %
   * - res_wcs
     - +0.1935 %
     - +0.0453 %
     - +0.0054 %
     - +0.2189 %

The worst is 0.2242 % at res_bcs and -40 C, within the ±0.25 % line. At the chosen lengths the
continuous optimum is 0.2228 %, so the whole counts and the length grid cost 0.0014 points. R
drifts by the same figures, and h reads 0.0000 % at every point, because every branch of R holds
4/3 of the units of T's.

``python3 -m hadtick.sizing.period --kit sg13g2`` takes C = 2 pF from the plan, since no SG13G2
capacitor array is sized yet. The ramp is 485.02 ns against the 485 ns that remain of 500 ns after
the 15 ns td budget, so T/2 is 500.02 ns.

Mismatch
~~~~~~~~

The kit's r3_cmc cards draw the sheet value with smm_rsh / sqrt(L·W) % (5 % um for rhigh, 1.5 % um
for rppd), and the width and length with 0.01 um^1.5 over the square root of the other dimension.
The contacts have no mismatch term. hadtick.sizing.mismatch reads these from
resistors_mod_mismatch.lib and adds them over each branch's units, weighted by the branch's
sensitivity as on SKY130. Note that the kit's mismatch sections draw each unit's number of sigmas
with a mean of 1, so an ngspice run on them shifts every unit as well as spreading it. Here S holds
most of T and carries 0.8731 of the sensitivity, so its width sets most of the sigma. The same
resmix run gives:

.. list-table:: Mismatch of the network from each branch's sensitivity (same resmix run)
   :header-rows: 1

   * - Branch
     - Units in T
     - Sensitivity
     - Part of T's sigma
     - Part of R's sigma
     - Body area in T
     - Least-area split
   * - X, rhigh 2.5 um
     - 6
     - 0.0672
     - 0.0212 %
     - 0.0184 %
     - 257 um²
     - 195 um²
   * - P, rppd 0.8 um
     - 12
     - 0.0597
     - 0.0087 %
     - 0.0075 %
     - 161 um²
     - 63 um²
   * - S, rppd 1.0 um
     - 42
     - 0.8731
     - 0.0546 %
     - 0.0473 %
     - 813 um²
     - 891 um²

The estimate is 0.0592 % for T, 0.0513 % for R and 0.0783 % for h (T and R drawn apart), all under
the 0.08 % aim. The series mix had 0.0572, 0.0495 and 0.0756 %. Read as one series string, the
same T units give 0.0731 %, so the sensitivities put T's sigma at 0.81 times that. The least-area
split reaches T's sigma with 1148 um² of T bodies against 1230 um² at the chosen widths, and the
bodies of T and R cover 2871 um² against the series mix's 3155 um².

.. list-table:: Estimate against 40 seeds (hadtick.sizing.network_samples, ``tests/test_network_samples.py``)
   :header-rows: 1

   * - Figure
     - Estimate
     - 40 seeds
     - Ratio
   * - T
     - 0.0592 %
     - 0.0613 %
     - 1.04
   * - R
     - 0.0513 %
     - 0.0559 %
     - 1.09
   * - h
     - 0.0783 %
     - 0.0695 %
     - 0.89

The mean of T over the 40 seeds is 243,016 ohm against 242,508 ohm (+0.21 %), which is the shift
that the mismatch sections' mean of 1 gives. The shift leaves the spread alone, and the test
judges only the spread.

The drawn array
~~~~~~~~~~~~~~~

``make layout KIT=sg13g2`` draws the network with the same primitive as on SKY130. The units come
from the SG13_dev PCells, in three rows with an rppd dummy of S's size at each row's ends, inside a
ptap ring on VSS. The cell is 15,423 um², against 13,344 um² for the series strings, because the
network has more units and its branch nodes add channel tracks (up to 12). The run of
``signoff run signoff/prims_sg13g2.toml`` on the extracted cell ends in SIGNOFF PASS and reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - T at tt and 27 C
     - 244,804 ohm
     - ±2 % of 242.5 kohm
   * - T against 27 C, tt at -40, 0, 60 and 125 C
     - +0.204, +0.049, +0.003, +0.221 %
     - ±0.25 %
   * - the same at ss (res_wcs)
     - +0.187, +0.043, +0.008, +0.226 %
     - ±0.25 %
   * - the same at ff (res_bcs)
     - +0.212, +0.050, +0.005, +0.238 %
     - ±0.25 %
   * - h against 27 C, every point
     - -0.0003 to +0.0002 %
     - ±0.1 %
   * - sigma over mean of T and h, 40 samples at tt
     - 0.0687 % and 0.0769 %
     - 0.1 % each

The extracted T lies above the sizing's 242,507.8 ohm by the array's wiring and vias, and the
drift follows the network's residual curve. The layout check reads 1 array, 0 centroid faults and
0 dummy mismatch, and DRC, LVS and PEX are clean. The kit's KLayout LVS
(``make lvs-klayout KIT=sg13g2``) matches the array against its xschem netlist as well.

The faults resarray_swapped and dummy_dropped fail the centroid row with 4 and the dummies row
with 1, and resarray_branch_moved, which draws T's branches in series in the layout only, fails
the centroid row with 5. The parallel rppd branch holds only 12 of T's 60 units, and moving 9
would leave two odd groups, which the point-symmetric rows refuse, so resarray_quarter_moved moves
half of it to rhigh (6 of T's 12 and 8 of R's 16). T then drifts -0.536 to +1.305 %, with 10 of 12
points outside the ±0.25 % row.

Timing capacitor array on SKY130
--------------------------------

C_A and C_B are 2 pF each, the plan's figure, made of sky130_fd_pr__cap_mim_m3_1 units from
Magic's generator. The combined library gives a unit ca·(w + dw)(l + dw), with ca = 2.0 fF/um²
and dw = 0.15 um at the typical corner (2.23 fF/um² and 0.245 um at the high corner, 1.78 fF/um²
and 0.055 um at the low one), so the perimeter term is ca·dw for every um of w + l. Mismatch is
0.47 % over the square root of the grown area in um², one draw a unit. hadtick.sizing.capacitance
evaluates both from the library's parameter files, and ``tests/test_capacitance.py`` holds them
to the hand figures below.

Each capacitor has 8 units of 10.89 x 10.89 um in a 4 x 4 core, ringed by 20 dummies whose plates
are both tied to the tap ring. The order is a pinwheel: each capacitor is point-symmetric about the
centre, and a quarter turn maps every unit, wire and via of C_A onto C_B, so both top plates see the
same wiring. The bottom plates share one sheet of metal 3 on VSS.

.. list-table:: One capacitor at the typical corner, from the model formulas and from runs
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - 8 units, model
     - 8 · 2.0 fF/um² · 11.04² um² = 1950.1 fF, of which 8 · 2.0 · 0.15 · 21.78 = 52.3 fF is the
       perimeter term
     - ``make sizing`` (hadtick.sizing.period)
   * - C_A, C_B on the extracted array
     - 2010.45 fF each, C_A/C_B - 1 below 1e-10
     - caparray bench, ``signoff run signoff/prims_sky130.toml``
   * - C_A/C_B mismatch sigma
     - 0.0213 % estimated, against the row's 0.1 %
     - hadtick.sizing.capacitance

Magic's sky130A extraction counts metal 4 over a MIM body as overlap to the metal 3 bottom plate,
although the MIM's own top plate lies between them and at the same potential as the metal 4, and
the model's capacitance already holds that area. One unit as the generator draws it, with metal 4
over its whole body, extracts with 10.63 fF between its plates beside the device, which would put
about 85 fF, or 4.2 %, on each capacitor that silicon does not have. The array therefore replaces
the generator's top plate by a contact of 3 x 3 via 3 in the centre of each body, and a 1 um stub
of metal 4 runs from it to the capacitor's wire. A trimmed unit extracted alone shows 0.45 fF, and
the stub adds about 1 fF more, so about 12 fF of the 60.3 fF of wiring in the extraction is
shielded in silicon. The units are sized so that silicon has 2.000 pF, which makes the extracted
figure 2.010 pF. This is an estimate from one unit and the stub's area, and no run measures it.

The period module reads these sizes. With the wiring as silicon has it (60.34 - 12 fF), C is
1.9984 pF, and with the network's T of 242,478 ohm the ramp h·R·C/k is 484.58 ns. T/2 is then
484.58 + 15 ns = 499.58 ns, which is 1.00084 MHz (+0.084 %) at the typical corner
(``python3 -m hadtick.sizing.period --kit sky130``, part of ``make sizing``).
``tests/test_period.py`` compares the module with the hand calculation. On the extracted resistor
array T reads 243,885 ohm, and the frequency follows it until the mix is solved again on the
extracted oscillator.

Reset switch and its twin on SKY130
-----------------------------------

Each integrator's reset switch is an nMOS from the timing node to ground. While its integrator
waits, the switch carries the charging current k·I = 1.05 uA, so the ramp starts from
V0 = k·I·Ron instead of from ground. A second switch of the same size, the twin, has its gate tied
on and carries a copy of k·I from the dummy source, and the threshold resistor is stacked on it.
Vth - V0 is then h·Vref whatever Ron does with temperature and corner, as long as the two switches
match (thesis figure 3.23b).

The switch is an nfet_01v8 of 0.84/0.15 um with one finger. V0 cancels, so the width only has to
make the two switches match, and the channel charge that the switch leaves on C when it opens grows
with W·L. The smallest device, 0.42 um wide, does not match well enough. Its V0 difference has a
sigma of 0.27 mV at tt and 125 C over 40 samples of the combined library's mismatch, and the
switch_v0_mismatch row (0.26 mV in every sample) failed on it with 27 of 120 values outside. At
0.84 um the sigma is 0.049 mV, and at 1.26 um 0.020 mV (the same study).

``make sizing`` (hadtick.sizing.switch) simulates one device in libs.tech/combined and prints:

.. list-table:: Reset switch, 0.84/0.15 um, one device with the junctions Magic draws
   :header-rows: 1

   * - Corner
     - Ron at -40 / 27 / 125 C
     - V0 at -40 / 27 / 125 C
     - Leakage at 125 C, drain at 0.27 V
   * - tt
     - 807 / 1011 / 1323 ohm
     - 0.85 / 1.06 / 1.39 mV
     - 18.2 pA
   * - ss
     - 924 / 1167 / 1538 ohm
     - 0.97 / 1.23 / 1.62 mV
     - 13.7 pA
   * - ff
     - 707 / 876 / 1139 ohm
     - 0.74 / 0.92 / 1.20 mV
     - 35.4 pA

Ron comes from a 1 mV step and V0 from 1.05 uA in separate instances, and V0 agrees with k·I·Ron
within 0.05 % at every point (``tests/test_switch_sizing.py`` holds it within 1 % at tt and 27 C).
Note that ngspice's gds at the operating point gives a Ron 19 % low, because with rdsmod = 0 the
kit's source and drain resistance is not in it. The worst leakage is 0.0034 % of k·I, against the
plan's line of 0.02 % for each timing capacitor.

The twin does not cancel the charge that the opening switch injects. Half the channel charge on
2 pF is about 0.22 mV, which is a constant offset of the ramp's start, and what matters for the
drift row is its change over temperature: 0.21 to 0.24 mV from -40 to 125 C, or 0.009 % of
Vth - V0 at every corner, against the plan's line of ±0.02 % for the switches. This is an estimate
from the device's gate capacitance and threshold, and the tswitch bench will measure it.

The rows hold V0 of the two switches alike at every corner and in every mismatch sample, and the
change of their difference from 27 C within the plan's switch line of ±0.02 % of Vth - V0, which
is 0.052 mV. On the extracted cell that change is about 1e-9 mV without mismatch, and -0.027 to
+0.025 mV over 40 samples at -40 and 125 C (signoff run of prims_sky130). A twin drawn 0.21 um
long, in layout and schematic alike so that LVS still matches, moves it by -0.143 to +0.091 mV
and fails the row at every corner and both temperatures (fault twin_long).

The comparator's input-swap switches (cell switch_swap) are four of the same device. With S high
A connects to P and B to N, and with SB high A connects to N and B to P. The switch_swap bench
measures the load each phase puts on the two ramps, and the rows hold the difference within the
plan's 0.1 % line for C.

Comparator input pair on SKY130
-------------------------------

The comparator's first stage is a pMOS pair. Its gates must not sit on the ramp or the threshold
node, because wired so, the ramp misses the specification's rows for the h·R·C formula and for
frequency drift. The comparator must isolate both nodes from the pair (design review, finding
16). The ramp runs from V0 (about 1 mV) to Vth (about 0.27 V). The inputs are swapped every half
period, so the pair's offset moves the duty cycle and leaves the period alone, and the plan
budgets the 3 sigma offset at 2 % of Vth - V0, which is 5.2 mV. The pair must also leave its
tail current source room to stay saturated at ss, -40 C and 1.62 V.

Each side is four sky130_fd_pr__pfet_01v8_lvt units of 8/5 um in one row, A B B A A B B A, with
a tied dummy at each end, inside an ntap guard ring on the body B. The comparator ties B to the
common source S, which removes the body effect from the pair's |Vgs|.

The core pfet_01v8 does not fit. In the same one-off study as the mirror's candidates below, with
the tail at 2.1 uA and both inputs at 0.27 V, a pair of four 4/3 um core units per side put its
common source at 1.48 V at ss, -40 C and 1.62 V, which leaves the tail 0.14 V. The low-threshold
8/5 um units with their body on the supply left 0.52 V, and with their body on S 0.63 V. The kit
gives the low-threshold pMOS a threshold mismatch of 10.89 mV um over the square root of the gate
area (the core pfet has 5.86), so its area grows almost four times for the same offset, and the
offset section below gives the pair's figures.

Bias mirror tree on SKY130
--------------------------

The V-to-I converter forces Vref across R through a pMOS pass device P, and the same gate G drives
the outputs: A and B charge the two integrators, T runs down the threshold string into the twin
switch, and C is the comparator pair's tail. T serves both the threshold and the dummy branch of
the plan. The threshold string sits on the twin switch, so the twin carries exactly k·I, as the
reset switch does, and Vth - V0 is h·Vref. A separate dummy output would double the twin's
current and move its V0 by about 1.3 mV, five times the 0.26 mV that the switch rows allow, and
the plan's line of 1.5 uA for the dummy and threshold branches holds only one of them at the worst
point (1.27 uA).

.. list-table:: Outputs of mirror_tree
   :header-rows: 1

   * - Port
     - Ratio
     - Current at tt
     - Drain in use
   * - P
     - 1 (reference)
     - 1.05 uA
     - Vref, about 0.35 V
   * - A, B
     - 1
     - 1.05 uA
     - the ramp, V0 to Vth
   * - T
     - 1
     - 1.05 uA
     - Vth, about 0.27 V
   * - C
     - 2
     - 2.1 uA
     - the pair's common source, 0.57 to 0.99 V over corners

Three things set the unit. The plan's sigma line for each output is 0.25 %, its supply line is
0.3 %/V, and the gate must stay far enough above ground at ss, -40 C and 1.62 V for the V-to-I
amplifier to drive it. In strong inversion the current mismatch of a mirror falls with the
channel length rather than the area, and the kit's pMOS models stop at L = 20 um, so a unit is a
stack of gates in series. The core pfet_01v8 loses on headroom. With two 4/20 um gates in series
it gives 0.29 % of sigma, and its gate sits at 0.12 V at ss, -40 C and 1.62 V.

.. list-table:: Candidate units in a one-off study on libs.tech/combined, whose decks are not kept, 40 fixed-seed samples at tt for sigma, one output against a held reference
   :header-rows: 1

   * - Unit (device, W/L um, gates in series, copies)
     - Output sigma
     - G at ss, -40 C, 1.62 V
     - C output %/V at ss, -40 C
   * - pfet_01v8, 4/20, 1, 2
     - 0.47 %
     - 0.23 V
     -
   * - pfet_01v8, 4/20, 2, 2
     - 0.29 %
     - 0.12 V
     -
   * - pfet_01v8_lvt, 2/20, 3, 4
     - 0.18 %
     - 0.47 V
     - 0.31
   * - pfet_01v8_lvt, 3/20, 3, 4
     - 0.18 %
     - 0.55 V
     - 0.23
   * - pfet_01v8_lvt, 4/20, 3, 4
     - 0.18 %
     - 0.60 V
     - 0.16
   * - pfet_01v8_lvt, 4/20, 4, 4
     - 0.15 %
     - 0.55 V
     - 0.15

The tail output C limits the choice. Its drain is the pair's common source, which does not follow
the supply, so its whole Vds changes with VDD. In the study the 2/20 um unit left C with too little
margin at ss and -40 C and read past the 0.3 %/V line there.

The cell first had three 8/20 um low-threshold gates a unit with two copies per ratio unit, the
gate area of the 4/20 um row with four copies. Note that the kit's model takes 8 um wide gates
from another width bin than 4 um ones, and the extracted tree read an output sigma of 0.21 to
0.22 % against the study's 0.18 % (A at 0.224 % against the 0.25 % line), and C at 0.086 %/V
against 0.16 %/V. A 40-sample sigma has about 11 % standard error, so that left too little
room, and the unit now has four 8/20 um gates. The study read 0.19 % for three such gates and
0.15 % for four. The signoff run of prims_sky130 reads A 0.166 %, B 0.187 %, T 0.171 % and C
0.129 %, and the tree grew from 9,957 to 12,762 um². The study's columns rank the candidates,
and the benches give the figures. The outputs on the ramp and the threshold move by
less than 0.01 %/V, because P's drain and theirs all sit a fixed voltage above ground and the
supply moves every Vds alike.

Benches of the pair and the mirror tree
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches and the sizing code hold both cells at the bias they will see in the oscillator:

.. list-table::
   :header-rows: 1

   * - Node
     - Bias
   * - pair tail (S)
     - 2.1 uA, ideal in the pair's own bench, from C in the mirror's
   * - pair inputs INP, INN
     - 0.27 V, the threshold
   * - pair drains DP, DN
     - 0.5 V
   * - pair body B
     - tied to S
   * - mirror P
     - 0.35 V (Vref) carrying 1.05 uA, with G driven by an ideal loop
   * - mirror A, B
     - 0.135 V, mid-ramp
   * - mirror T
     - 0.27 V

Headroom
~~~~~~~~

The plan asks every device to keep its saturation margin, |vds| - |vdsat|, at ss, -40 C and
1.62 V. ``hadtick.sizing.headroom`` reads a cell's netlist, writes the bias deck above around it,
runs an operating point and reads vds, vgs and vdsat of each device by the name the netlist gives
it, so it works on an extraction whose devices are renumbered and whose nets come in pieces. A
netlist line it can't read, a device it can't read back or a failed operating point stops it.

Dummies are off and are not judged. In a series stack the upper gates work in triode by design,
so only the gate at the drain end is judged. We find stacks from the wiring (a net that joins
only two devices on one gate, and no gate or port) and the drain end from the devices' own
voltages, so the order in which Magic writes drain and source does not matter. ``make sizing``
prints the table from the schematics:

.. list-table:: Least margin per output at ss, -40 C and 1.62 V
   :header-rows: 1

   * - Device
     - abs(vds)
     - abs(vdsat)
     - Margin
   * - pair unit (all 8)
     - 489.4 mV
     - 69.8 mV
     - 419.6 mV
   * - mirror C, drain-end gate
     - 474.5 mV
     - 156.7 mV
     - 317.8 mV
   * - mirror P
     - 1113.0 mV
     - 156.1 mV
     - 957.0 mV
   * - mirror T
     - 1193.0 mV
     - 156.0 mV
     - 1036.9 mV
   * - mirror A and B
     - 1327.8 mV
     - 155.9 mV
     - 1171.9 mV

The three upper gates of each stack read -251, -207 and -146 mV, as the source end of a long device does.
The sign-off rows diffpair_headroom and mirror_headroom hold the least margin at 0 mV or more on
the extracted cells. A command bench gets one cell's extraction, so there the mirror's C output
feeds the pair's schematic netlist.

Pair offset
~~~~~~~~~~~

The model adds sw_mm_vth0 · AGAUSS / sqrt(l · w · mult) to each device's threshold, and the kit
gives pfet_01v8_lvt sw_mm_vth0 = 10.89 mV·um. A side of four 8 x 5 um units then has
10.89 / sqrt(160) = 0.861 mV, and the pair's offset sqrt(2) times that, 1.218 mV. Three sigma is
3.65 mV against the 5.2 mV (2 % of Vth - V0) that the plan allows.

The offset is the differential input V(INP) - V(INN) at which DP and DN carry equal currents. The
bench sweeps it over ±30 mV in 0.1 mV steps and reads the crossing. ``make sizing``
(``hadtick.sizing.diffpair``) runs the schematic over seeds 1 to 40 of tt_mm and finds a sigma of
1.249 mV, 1.03 times the estimate. ``tests/test_pair_offset.py`` holds the ratio between 0.7 and
1.4, which a 40-sample sigma (about 11 % standard error) meets and a factor of 2 does not.
On the extracted pair the signoff run reads below 0.0005 mV without mismatch at every corner,
and its 40 samples give a mean ± 3 sigma of -3.20 to +3.64 mV.

Mirror supply sensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~

With P's current held, every output's |vds| follows the supply, and the gate moves just enough
to cancel the reference's own output conductance. An output then moves by
100 · (g_out / I_out - g_ref / I_ref) %/V. ``hadtick.sizing.mirror`` takes the conductances from a
copy of the mirror on the same gate whose drains step by ±10 % of vnom, the span that the supply
sweep covers, and compares the prediction with the sweep itself at ss and -40 C:

.. list-table:: Mirror tree at ss, -40 C, 1.8 V (``make sizing``)
   :header-rows: 1

   * - Output
     - Current
     - g_out
     - Simulated
     - Predicted
   * - P (reference)
     - 1.0500 uA
     - 4.18 nS
     -
     -
   * - A and B
     - 1.0509 uA
     - 4.14 nS
     - -0.0040 %/V
     - -0.0041 %/V
   * - T
     - 1.0503 uA
     - 4.16 nS
     - -0.0017 %/V
     - -0.0018 %/V
   * - C
     - 2.0944 uA
     - 10.07 nS
     - 0.0822 %/V
     - 0.0825 %/V

Note that C sits nearest its saturation edge at 1.62 V, so the conductances are taken over the
sweep's span. With three gates a unit, C's conductance at 1.8 V alone predicted about 20 % less
than the sweep. ``tests/test_mirror_supply.py`` holds
the prediction for C within 20 % of the sweep.

Matching and drift of the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The half periods follow A and B, so the difference of the two currents moves the duty by half
as much, and the period follows T's current over an integrator's. The mirror bench therefore
prints A over B and the change of T/A and T/B from 27 C, with the 27 C point taken last in the
same run. The rows take ±0.2 % for A against B (0.1 point of duty) and the plan's mirror line of
±0.02 % for the drift.

.. list-table:: Extracted mirror_tree without mismatch (signoff run of prims_sky130)
   :header-rows: 1

   * - Figure
     - tt, ss and ff at -40 / 27 / 125 C
     - Row
   * - A over B, less one
     - -0.0018 to -0.0011 %
     - ±0.2 %
   * - T/A against 27 C
     - -0.0083 % (ss, -40 C) to +0.0078 % (ss, 125 C)
     - ±0.02 %
   * - T/B against 27 C
     - -0.0086 % (ss, -40 C) to +0.0081 % (ss, 125 C)
     - ±0.02 %

T drifts against A because their drains sit at 0.27 and 0.135 V, and the output conductance that
separates them changes with temperature. Mismatch is a larger effect. Over 40 samples at tt
(``signoff sim signoff/prims_sky130.toml mirror --corner tt --at temp=-40 --samples 40``) A over
B has a sigma of 0.22 % at -40 C and 0.15 % at 125 C, which the oscillator's duty row over
mismatch will judge. The drift of T/A has a sigma of 0.030 % at -40 C and 0.026 % at 125 C, and of
T/B 0.037 and 0.033 %. A threshold mismatch shifts a ratio by gm/I times the offset, and gm/I
changes with temperature, so each sample's ratio error drifts by its own amount. That is wider than
the ±0.02 % line in a typical sample, and no row holds it. The mix can't absorb it, because it
differs from die to die. Only more gate area shrinks it, at about the same rate as the sigma
itself.

``tests/test_benches.py`` compares A over B and the drift from the bench at tt and -40 C with two
runs of the sizing deck at -40 and 27 C.
