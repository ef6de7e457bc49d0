Design review
=============

A review of the plan before any design work found nine faults, and a second reading of the plan
and the specification added two cases later. This table keeps every finding with the test or run that
now covers it. A finding whose part is not built yet says so and names the part. It is covered
when that part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - Start-up was never simulated, because every oscillator transient began from .ic. A chip
       held in reset at ss, -40 C and a slow ramp would still have signed off, which is how the
       thesis lost its first silicon. The specification's three planted faults were missing.
     - high
     - Every oscillator run starts from a supply ramp with no .ic, start-up rows over corners
       and mismatch were locked, the bias generator gets a start-up branch, and the three faults
       were added.
     - Not yet covered. The oscillator (osc_sky130, osc_sg13g2) with its osc bench, the rows
       startup and startup_mismatch, and the faults comparator_inputs_swapped,
       resarray_quarter_moved and ring_deleted are not built yet.
   * - 2
     - The SKY130 resistor table was wrong. res_xhigh_po reads +11.0 % at -40 C and -11.7 % at
       125 C in libs.tech/ngspice, both resistors curve upward, and libs.tech/combined, which
       signoff simulates, gives res_xhigh_po no temperature coefficient at all.
     - high
     - Both libraries are tabulated, the mix is a minimax over the drift temperatures with TC2,
       and the signoff drift rows on SKY130 carry a 'tool:' row while the same bench on
       libs.tech/ngspice stands in.
     - Covered for the resistor array. ``tests/test_rtc.py`` compares the fitted TC1 and TC2 of
       res_xhigh_po with the model file's stated values. ``make sizing`` prints the table of both
       libraries and the residual curve. ``make kitlib`` runs the resarray_tc bench on
       libs.tech/ngspice and judges it by the same rows, and CI prints it. The rows
       resarray_r_drift of prims_sky130 stand in signoff/pending with a 'tool:' reason. The
       oscillator's drift rows and the td slope in the mix wait for the oscillator.
   * - 3
     - The threshold equation copied the steering switch's drop onto the threshold, which
       breaks the period by tens of percent.
     - high
     - The reset switch carries k·I while its integrator waits, so the ramp starts at
       V0 = k·I·Ron, and a dummy source and dummy switch reproduce V0 under the threshold
       resistor (thesis figure 3.23b).
     - Not yet covered. The switch with its dummy twin (hadtick:switch_sky130) and the tswitch
       bench are not built yet.
   * - 4
     - CI was allowed 120 minutes, against 60 in the specification, with about 300 extracted
       transients per kit.
     - high
     - Corners are typical plus two extremes, grids are thinner, each oscillator transient is
       limited to 15,000 steps and about 14 periods, and CI prints the cost per run.
     - Partly covered. ``.ci/run`` prints the wall time of each signoff run and of the whole
       run. The oscillator's transients, whose cost the budget is about, are not built yet.
   * - 5
     - At ss, -40 C and 1.62 V the SKY130 design point could not bias, and the V-to-I
       amplifier's input pair had 20 to 60 mV left for its tail.
     - high
     - SKY130 gets its own design point, Vref about 0.35 V, a pMOS pass device, low-threshold
       pMOS where needed and pMOS input pairs, with a printed headroom table.
     - Not yet covered. The mirrors, the pair (hadtick:mirror_sky130, hadtick:diffpair_sky130)
       and the headroom table are not built yet.
   * - 6
     - With a pass nMOS the mirror outputs move 0.5 to 3.9 %/V, and the SG13G2 td line
       copied SKY130's 0.5 ns.
     - high
     - A pMOS pass device, a mirror line of 0.3 %/V, and 0.25 ns for td on SG13G2.
     - Not yet covered. The mirror tree and its bench (hadtick:mirror_sky130) are not built yet.
   * - 7
     - A 10 % capacitor fault moved the duty only 0.3 points past its limit, the duty row ran
       without mismatch, and a 3 sigma comparator offset already reached the limit.
     - medium
     - The duty faults use 20 %, a duty row over 40 mismatch samples was locked, and the 3 sigma
       offset is budgeted at 2 % of Vth - V0.
     - Not yet covered. The oscillator and the comparator pair are not built yet.
   * - 8
     - The supply-current lines were typical values, about 26 uA in all at the worst point.
     - medium
     - Every current line is taken at ff, low R and C, vnom + 10 % and -40 C, the comparator is
       capped at 7 uA, and the SG13G2 column was recomputed.
     - Not yet covered. The bias generator and the oscillator's supply_current row are not
       built yet.
   * - 9
     - On SG13G2 at ff and 125 C a minimum nMOS switch leaks about 0.1 % of k·I.
     - low
     - A leakage line of 0.1 % of k·I per capacitor, with switch sizes and off-state bias chosen
       against it.
     - Not yet covered. The switch (hadtick:switch_sky130, hadtick:switch_sg13g2) and its
       leakage figure are not built yet.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Status and where it is covered
   * - 1
     - Two upward-curving poly resistors leave about 1.0 % at -40 and 125 C against 27 C, not
       0.6 %, and the period follows the threshold string alone, so h can't remove the curve.
       The drift lines then add up past 1.5 %.
     - Still open, and listed. The case holds and is worse over the resistor corners. resmix
       (``make sizing``) leaves 1.03 % at the typical corner and 1.32 % over the typical, high
       and low resistor corners of libs.tech/ngspice, and a third poly type (res_generic_po)
       does not lower it, because it curves upward too. The rows resarray_budget_plan (±0.6 %)
       and resarray_budget_review (±1.05 %) of prims_sky130 hold the case. They are stretch rows,
       so signoff and ``make kitlib`` print the miss without gating. The oscillator's drift row
       stays pending (osc_sky130), and its reason names this case. The sizing notes give the
       figures.
   * - 2
     - The layout rows pass when an array or pair is not recognised, and one missing dummy and
       one extra dummy in two arrays cancel.
     - Fixed in the layout check. It reads the arrays the schematic declares, counts every one
       the layout lacks as a centroid fault, and sums the absolute dummy difference of each
       array. ``tests/test_check_arrays.py`` holds both cases. Pairs are not built yet, and the
       same rule goes into the pair check when it lands (hadtick:diffpair_sky130).
