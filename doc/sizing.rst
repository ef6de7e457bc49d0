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
corner's 27 C, at the typical, high and low resistor corners of libs.tech/ngspice. The run of
``python3 -m hadtick.sizing.resmix --kit sky130 --write`` chose:

.. list-table::
   :header-rows: 1

   * - String
     - res_xhigh_po (2.85 x 14.89 um)
     - res_high_po (1.41 x 13.13 um)
     - R at 27 C, combined
     - R at 27 C, ngspice
   * - T (h·R)
     - 6
     - 54
     - 242.5 kohm
     - 240.9 kohm
   * - R
     - 8
     - 72
     - 323.4 kohm
     - 321.2 kohm

Six tied res_high_po dummies close the three rows, so the array holds 146 units.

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
     - +0.73 %
     - +0.13 %
     - +0.13 %
     - +1.32 %
   * - low R
     - +1.31 %
     - +0.36 %
     - -0.12 %
     - +0.67 %

The worst is 1.32 % at the high corner and 125 C, and 1.03 % at the typical corner alone. Both
types curve upward, so the best balance leaves a parabola of about 1.0 % at both ends even at
one corner, and the corners' unequal shift of the two types moves its slope by about ±0.3 points.
A third poly type does not help: with res_generic_po added, the continuous minimax over all three
corners stays at 1.31 %, because it curves upward too. Shorter units help a little in this
model, because the units' contact ends carry no temperature coefficient in libs.tech/ngspice. We
do not lean on that further than the 60-unit bound, since libs.tech/combined gives the ends one.

The plan's budget for R, h and C after the mix is ±0.6 %, and a second reading of the plan
proposed ±1.05 %. The mix meets neither over the corners, so both stand as stretch rows of
prims_sky130 that print the miss. Against the drift row's 1.5 %, the mix leaves about 0.2 % for
td, the switches and leakage, and the mirrors together, where the plan gave them 0.7 %. Whether
the oscillator's drift row can close at the high and low resistor corners is open.

Mismatch
~~~~~~~~

The period follows T alone, so its units carry the array's share of the mismatch budget, 0.1 %.
The kit gives res_xhigh_po 4.64 % um and res_high_po 2.06 % um over the square root of the
body's area, and the res_high_po contact end 6.3 % um over the square root of its width. From
these coefficients, six 2.85 x 14.89 um xhigh units hold 26 % of T at 0.71 % each, which gives 0.076 %. The 54
1.41 x 13.13 um high units give 0.045 % from their bodies and about 0.036 % from their contact
ends, and the sum in quadrature is about 0.096 %. The row resarray_t_sigma of prims_sky130 reads
0.095 % over 40 fixed-seed samples on the extracted array (``signoff run
signoff/prims_sky130.toml``), against its limit of 0.1 %. The margin is small, so wider units are
the first change if another part of the period needs some of it.

Check on the extracted array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make kitlib`` runs the resarray_tc bench on the extracted array in libs.tech/ngspice and judges
it by the rows of prims_sky130, which allow the printed residual plus 0.1 %. One run gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - R at -40 C
     - R at 125 C
     - h at -40 C
     - h at 125 C
   * - tt
     - +0.98 %
     - +1.02 %
     - -0.0005 %
     - -0.0006 %
   * - ss, R and C high
     - +0.72 %
     - +1.30 %
     - -0.0005 %
     - -0.0007 %
   * - ff, R and C low
     - +1.30 %
     - +0.66 %
     - -0.0009 %
     - -0.0004 %

These agree with the resmix figures from single units within 0.02 points, and
``tests/test_kitlib.py`` holds the worst point of the whole array within 0.05 points of the
residual resmix printed. Note that the extracted netlist adds about 2.9 kohm of wiring to R (the
bench at tt and -40 C read 327.3 kohm on the extracted array against 324.4 kohm on the
schematic's netlist, both in libs.tech/ngspice), and that its wiring resistors carry no
temperature coefficient, so the metal's own drift on that 0.9 % is not in these figures. In
signoff's library the same bench reads -1.9 % at -40 C and +4.1 % at 125 C, which is
res_high_po alone. That row stands in signoff/pending with a 'tool:' reason.
