Sizing notes
============

Timing resistor array on SKY130
-------------------------------

The half period is T/2 = h·R·C/k + td. The V-to-I converter forces Vref across R, and a copy of
that current through the threshold resistor h·R sets Vth - V0 = h·Vref, so Vref and R cancel and
the period follows the threshold string (we call it T) alone. R and T are series strings in one
array, and both are mixes of res_xhigh_po, whose resistance falls with temperature, and
res_high_po, whose resistance rises. T holds exactly 3/4 of the units of R of each type, so h is
a ratio of unit counts and carries no temperature coefficient.

We design to the coefficients the kit states, which the libs.tech/ngspice library applies.
libs.tech/combined, the library signoff simulates, leaves res_xhigh_po flat, because ngspice
drops a .model's tc1 and tc2 on a resistor whose value is an expression of node voltages. The
nominal value is sized in libs.tech/combined, which judges the oscillator's f_nominal row.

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

The fitted coefficients of res_xhigh_po match the model file's stated tc1 = -1.47e-3 and
tc2 = +2.7e-6, which ``tests/test_rtc.py`` checks. The libraries also disagree on how the
resistor corners move the units. In libs.tech/ngspice the high and low sections move
res_xhigh_po by only about ±1.2 % but res_high_po by about ±14.7 %, while libs.tech/combined
moves both by about ±15 %. rtc flags every unit and corner where the libraries differ.

The mix
~~~~~~~

``make sizing`` (hadtick.sizing.resmix) searches the counts in steps of 3 in T (up to 60 units)
and a drawn length for each unit type on a 0.01 um grid, because Magic's generator centres the
body. Each candidate puts T at 242.5 kohm in libs.tech/combined at 27 C (500 ns less a 15 ns td,
over 2 pF). It is judged by the worst drift of T over -40, 0, 60 and 125 C against the same
corner's 27 C, at the typical, high and low resistor corners of libs.tech/ngspice. The units are
res_xhigh_po 5.73 um wide and res_high_po 1.41 um wide (the width is set by mismatch, below). The
run of ``python3 -m hadtick.sizing.resmix --kit sky130 --write`` chose:

.. list-table::
   :header-rows: 1

   * - String
     - res_xhigh_po (5.73 x 30.05 um)
     - res_high_po (1.41 x 13.17 um)
     - R at 27 C, combined
     - R at 27 C, model formulas
     - R at 27 C, ngspice
   * - T (h·R)
     - 6
     - 54
     - 242.5 kohm
     - 242.8 kohm
     - 241.3 kohm
   * - R
     - 8
     - 72
     - 323.4 kohm
     - 323.7 kohm
     - 321.7 kohm

Six tied res_high_po dummies close the three rows, so the array holds 146 units. The formula
column evaluates the combined library's subcircuit equations (sheet value, head resistance and
the width correction) at the typical corner without the temperature and voltage terms, and
``tests/test_mismatch.py`` holds it within 1 % of the simulated strings.

.. list-table:: Drift of T against 27 C, libs.tech/ngspice, from the same resmix run
   :header-rows: 1

   * - Corner
     - -40 C
     - 0 C
     - 60 C
     - 125 C
   * - typical
     - +0.99 %
     - +0.23 %
     - +0.02 %
     - +1.03 %
   * - high R
     - +0.72 %
     - +0.13 %
     - +0.13 %
     - +1.33 %
   * - low R
     - +1.33 %
     - +0.36 %
     - -0.12 %
     - +0.65 %

The worst is 1.329 % at the high corner and 125 C, and 1.03 % at the typical corner alone, against
the plan's budget line of ±1.33 % for R, h and C after the mix. Both types curve upward, so the
best balance leaves a parabola of about 1.0 % at both ends even at one corner, and the corners'
unequal shift of the two types moves its slope by about ±0.3 points. A third poly type does not
help: with res_generic_po added, the continuous minimax over all three corners stays at 1.327 %,
because it curves upward too. Shorter units help a little in this model, because the contact ends
of res_high_po carry no temperature coefficient in libs.tech/ngspice. We do not lean on that
further than the 60-unit bound, since libs.tech/combined gives the ends one.

The wider res_xhigh_po costs drift and area. The continuous optimum moves from 1.313 % at 2.85 um
to 1.327 % at 5.73 um, and the chosen mix leaves 0.001 points under the line. Its 30 um units set
the height of every row, and the array grows from 16,960 to 26,266 um². Twelve 15 um units in
place of six 30 um ones would keep the rows low (21,967 um² when drawn) and leave 1.327 %, but
they make 66 units in T, past the 60-unit bound.

Mismatch
~~~~~~~~

The period follows T alone, so its units carry the array's share of the mismatch budget, 0.1 %.
A 40-sample sigma has about 11 % standard error, so the sizing aims at 0.08 % for the estimate.
The kit gives res_xhigh_po 4.64 % um and res_high_po 2.06 % um over the square root of the body's
area, and each head 6.3 % um over the square root of its width (both heads of a res_xhigh_po unit
take one draw). hadtick.sizing.mismatch adds these over the units, with the head and body of each
unit from the model formulas. For a fixed resistance the body's area grows with the square of its
width, so width is the lever, and the count of units changes nothing.

.. list-table:: Estimate of T's sigma over its value
   :header-rows: 1

   * - res_xhigh_po
     - res_xhigh_po bodies
     - res_high_po bodies
     - res_high_po heads
     - T
   * - 2.85 x 14.89 um (landed first)
     - 0.076 %
     - 0.045 %
     - 0.036 %
     - 0.095 %
   * - 5.73 x 30.05 um (now)
     - 0.038 %
     - 0.045 %
     - 0.036 %
     - 0.069 %

Widening res_high_po to 2.85 um instead was tried with resmix: its mix (3 res_xhigh_po 2.85 x
31.49 um and 48 res_high_po 2.85 x 30.70 um in T) drifts 1.44 % and leaves an estimate of 0.083 %. The
row resarray_t_sigma of prims_sky130 reads 0.0686 % over 40 fixed-seed samples on the extracted
array (``signoff run signoff/prims_sky130.toml``), against the estimate of 0.0685 % and the row's
limit of 0.1 %.

Check on the extracted array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make kitlib`` runs the resarray_tc bench on the extracted array in libs.tech/ngspice and judges
it by the rows of prims_sky130, whose drift limits are the budget line of ±1.33 %. One run gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - T at -40 C
     - T at 125 C
     - R at -40 C
     - R at 125 C
     - h at -40 C
     - h at 125 C
   * - tt
     - +0.98 %
     - +1.02 %
     - +0.98 %
     - +1.02 %
     - -0.0008 %
     - -0.0008 %
   * - ss, R and C high
     - +0.71 %
     - +1.31 %
     - +0.71 %
     - +1.32 %
     - -0.0003 %
     - -0.0009 %
   * - ff, R and C low
     - +1.31 %
     - +0.64 %
     - +1.31 %
     - +0.64 %
     - -0.0007 %
     - -0.0004 %

These lie within 0.02 points of the resmix figures from single units, and ``tests/test_kitlib.py``
holds the worst point of the whole array within 0.05 points of the residual resmix printed. The
extracted netlist adds wiring to both strings (T reads 245.2 kohm and R 326.7 kohm at tt and 27 C
in signoff's library, against 242.5 and 323.4 kohm on the schematic), and its wiring resistors
carry no temperature coefficient. That dilutes the drift by about 0.015 points, and the metal's
own drift on those 1.1 % is in no figure here. The wiring also moves T 1.1 % above its target,
which the nominal frequency row will see until the mix is solved again on the extracted
oscillator. In signoff's library the same bench reads -1.9 % at -40 C and +4.2 % at 125 C, which
is res_high_po alone. Those rows stand in signoff/pending with a 'tool:' reason.

Rows on the array's value
~~~~~~~~~~~~~~~~~~~~~~~~~

resarray_t_ohm and resarray_r_ohm hold T and R at the typical corner and 27 C within ±2 % of the
sizing target (242.5 kohm and 323.3 kohm), the share the nominal frequency row allows. The planted
fault resarray_long_units draws both unit lengths 30 % long, which puts T near 311 kohm, and the
row fails. The fault resarray_quarter_moved moves a quarter of each string to res_xhigh_po, and
the T drift in ``make kitlib`` then fails at all six points.
