Design review
=============

A review of the plan before any design work found nine faults, and later readings of the plan and
of the landed cells added eighteen more. These tables keep every finding with the test or run that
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
       resarray_t_drift and resarray_r_drift of prims_sky130 stand in signoff/pending with a
       'tool:' reason. The
       oscillator's drift rows and the td slope in the mix wait for the oscillator.
   * - 3
     - The threshold equation copied the steering switch's drop onto the threshold, which
       breaks the period by tens of percent.
     - high
     - The reset switch carries k·I while its integrator waits, so the ramp starts at
       V0 = k·I·Ron, and a dummy source and dummy switch reproduce V0 under the threshold
       resistor (thesis figure 3.23b).
     - Covered for the SKY130 switch pair. The switch_twin bench of prims_sky130 gives V0 of the
       reset switch and of its twin, each carrying 1.05 uA, at -40, 27 and 125 C on the extracted
       cell, and the rows switch_v0_match and switch_v0_mismatch hold their difference within
       0.26 mV (0.1 % of Vth - V0) without mismatch and in each of 40 samples. The tswitch bench
       (tswitch_sky130), which gives Vth - V0 against h·Vref with the threshold resistor on the
       twin, is not built yet, and neither is SG13G2's pair (hadtick:switch_sg13g2).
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
     - Partly covered. The headroom table (``make sizing``) and the rows diffpair_headroom and
       mirror_headroom hold the comparator pair and the mirror tree at ss, -40 C and 1.62 V,
       with least margins of 419.6 and 317.8 mV on the extracted cells. The V-to-I converter
       and its bias bench are not built yet.
   * - 6
     - With a pass nMOS the mirror outputs move 0.5 to 3.9 %/V, and the SG13G2 td line
       copied SKY130's 0.5 ns.
     - high
     - A pMOS pass device, a mirror line of 0.3 %/V, and 0.25 ns for td on SG13G2.
     - Partly covered. The mirror bench's rows hold each output within 0.3 %/V at ss, -40 C
       and at ff, 125 C (the worst is C, 0.082 %/V at ss, -40 C). The pass device and the
       oscillator's supply row wait for the bias generator.
   * - 7
     - A 10 % capacitor fault moved the duty only 0.3 points past its limit, the duty row ran
       without mismatch, and a 3 sigma comparator offset already reached the limit.
     - medium
     - The duty faults use 20 %, a duty row over 40 mismatch samples was locked, and the 3 sigma
       offset is budgeted at 2 % of Vth - V0.
     - Partly covered. The row diffpair_offset_sigma holds 3 sigma of the comparator pair's
       offset within 2 % of Vth - V0 (3.64 mV of 5.2 mV on the extracted pair). The duty rows
       and faults wait for the oscillator.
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
     - Covered on SKY130, where the plan's line is 0.02 % of k·I. The row switch_leakage of
       prims_sky130 takes the open reset switch's current at ff and 125 C with its drain at the
       ramp's top (0.27 V), and the switch survey in ``make sizing`` prints it at every corner.
       The SG13G2 switch (hadtick:switch_sg13g2), where the finding was made, is not built yet.

Later findings
--------------

Findings 10 and 11 came from a second reading of the plan, and 12 to 15 from a reading of the
landed array in clean clones. Finding 16 came from two comparator studies, and 17 and 18 from
the first runs of the capacitor array and the switch twin. Findings 19 and 22 to 25 came from a
study of resistor networks and one reviewer's reading of it, 20 and 21 from an audit that
planted faults in clean clones of the landed primitives, 26 from a third comparator sketch, and
27 from a simulation of the extracted SKY130 primitives put together as one integrator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Two upward-curving poly resistors leave about 1.0 % at -40 and 125 C against 27 C, not
       0.6 %, and more over the resistor corners, so the drift lines summed past 1.5 %.
     - high
     - The resistor line is ±1.33 % from physics, the mix is solved again on the extracted
       oscillator, and the other lines hold only curvature and corner spread.
     - Covered for the array by the parallel network of finding 19, which replaced the ±1.33 %
       line with ±0.9 %. resmix (``make sizing``) leaves 1.329 % for the series mix and 0.840 %
       for the network over the typical, high and low resistor corners of libs.tech/ngspice, and
       ``make kitlib`` reads 0.839 % at worst on the extracted network against ±0.9 %. The second
       mix on the extracted oscillator waits for the oscillator (osc_sky130).
   * - 11
     - The layout rows passed when a declared array or pair was not found, or when dummy errors
       in two arrays cancelled.
     - high
     - Arrays and pairs are matched against the schematic's list, a missing one is a centroid
       fault, and dummy differences add up in size.
     - Covered for arrays in ``tests/test_check_arrays.py`` (no array, two declared and one
       drawn, a missing and an extra dummy in two arrays in both orders), and for pairs in
       ``tests/test_check_pair.py`` (a missing pair, two drawn and one declared in both orders, a
       dropped, an extra and an off-size dummy). On diffpair_cmp the rows pair_centroid and
       pair_dummies of prims_sky130 read 0, and the fault pair_swapped fails pair_centroid. Mirrors
       and switch rows are matched the same way (``tests/test_check_mirror.py`` and
       ``tests/test_check_switch.py``, a missing mirror or switch in each).
   * - 12
     - No row held the array's resistance. Both unit lengths 30 % long signed off like the clean
       array, with the frequency about 23 % low.
     - high
     - Rows on T and R at tt and 27 C within ±2 % of the sizing, and a calculation of both from
       the model's formulas.
     - Rows resarray_t_ohm and resarray_r_ohm of prims_sky130 (243.9 and 325.0 kohm on the
       extracted network), the fault resarray_long_units, which fails resarray_t_ohm at 314.2
       kohm, and
       ``tests/test_mismatch.py``, which holds the formulas within 1 % of the sizing table and
       30 % and 3 % long units outside the row.
   * - 13
     - A fifth of the array moved to the other poly type passed DRC, LVS and the layout check,
       and only the own drift check failed, which no planted fault exercised.
     - high
     - The fault resarray_quarter_moved is planted at the array on the own drift check, and
       again on the oscillator's drift row later.
     - The fault resarray_quarter_moved of prims_sky130 runs ``make kitlib`` on the patched
       network and sees resarray_t_drift fail at 9 of its 12 points (every corner at -40, 60 and
       125 C). The oscillator's drift row is not built yet (osc_sky130).
   * - 14
     - The array's binding drift limit was the printed residual plus 0.1 %, so a worse mix
       wrote a looser limit, and the unmet plan line was a stretch row outside signoff/pending.
     - medium
     - The limit comes from the budget (±1.33 %), and any budget line not met is a binding row
       with a pending reason.
     - The drift rows of prims_sky130 take the plan's ±0.9 % and prims_sky130 has no stretch row, which
       ``tests/test_resarray.py`` asserts. resmix writes no limit. ``make kitlib`` reports a miss
       on a row pending for another reason than 'tool:' as open and fails on any other
       (``tests/test_kitlib.py``).
   * - 15
     - Dummies were counted but not sized or typed, so both dummies of a row turned into the
       other poly type signed off. The own drift check passed when it judged no figure, and
       counted stretch rows as binding.
     - medium
     - Dummies are compared by size and type and must tie to the ring's net. The own check fails
       when it judges nothing, refuses duplicate figures, and counts binding rows only.
     - ``tests/test_check_arrays.py`` (dummies of the other type in both orders, a dummy tied to
       RN, a ring strap left out) and ``tests/test_kitlib.py`` (no corner, only stretch rows, a
       figure printed twice, error lines in any case, binding counts).
   * - 16
     - Plain comparators give 18 to 27 ns of td with 1.1 to 1.2 ns of curvature and corner
       spread against 0.5 ns, a ramp input of 54 to 89 fF that moves 15 to 33 fF over
       temperature, and 13 to 21 mV of offset sigma. A follower front end cut the capacitance
       to 1 fF but left 2.1 ns and 8.3 mV.
     - high
     - The plan sets the delay, capacitance and offset lines, names the follower front end and
       the remedies, and the comparator bench prints td, the ramp capacitance and the offset.
     - Not yet covered. The comparator (comparator_sky130) and its bench are not built yet.
   * - 17
     - Magic's sky130A extraction counts metal 4 over a MIM body as overlap to the bottom plate,
       though the MIM's top plate shields it. With the generator's full top plate, one unit
       extracts 10.63 fF between its plates beside the device, so an array sized on the
       extraction would be about 4 % small in silicon.
     - high
     - Each unit's top plate is a 3 x 3 via 3 contact in the centre of the body, and the units
       are sized for 2.000 pF in silicon, with the remaining overlap (about 12 fF) estimated.
     - ``tests/test_caparray.py`` (the contact covers under 2 % of the bodies, one stub per body),
       the caparray rows of prims_sky130, and the capacitor section of the sizing notes.
   * - 18
     - The smallest nfet (0.42/0.15 um) as the reset switch and its twin gave a V0 difference of up
       to 0.50 mV over 40 mismatch samples at 125 C, against 0.26 mV.
     - high
     - The switches are 0.84 um wide (sigma 0.049 mV at tt and 125 C), which doubles the injected
       charge and keeps its change over temperature at 0.009 % of Vth - V0.
     - The row switch_v0_mismatch of prims_sky130.
   * - 19
     - A series mix of two upward-curving polys was taken as the floor (1.31 % over the SKY130
       resistor corners), which left the comparator 0.5 ns. A parallel branch subtracts the
       spread of TC1 from the curvature, and res_xhigh_po in parallel with res_high_po plus a
       res_high_po remainder read 0.73 % at tt and 0.94 % over the corners in an ngspice study.
     - high
     - R and T become the same series-parallel network, the resistor line is ±0.9 %, h keeps
       its own line, and the comparator's delay line is 2 ns.
     - Partly covered. On both kits the array is the network, a branch of the negative poly in
       parallel with one of the positive poly plus a series remainder, with R at 4/3 of every
       count. resmix (``python3 -m hadtick.sizing.resmix --kit sky130 --write``) prints
       the residual of T per corner for the series mix and the network side by side, 1.0274,
       1.3288 and 1.3262 % against 0.8390, 0.8400 and 0.8396 % at tt, hh and ll. ``make kitlib``
       judges the extracted network by resarray_t_drift and resarray_r_drift at ±0.9 % and
       passes (T -0.009 to +0.839 % over tt, ss and ff), and resarray_h_drift holds h within
       ±0.1 %. The comparator's 2 ns delay line waits for the comparator (comparator_sky130).
   * - 20
     - An audit planted nine faults in clean clones of the landed SKY130 primitives, and four
       signed off like the clean cells: two mirror units of A and B swapped, the mirror's
       dummies deleted, 10 um of the mirror's ring cut away, and the twin switch's end dummies
       deleted. No layout check read mirror_tree, switch_twin or switch_swap, and LVS drops
       shorted dummies.
     - high
     - The layout check reads the mirror's order, dummies and ring and the switch row's sizes
       and dummies, and a ring's tap type and net must match the body it guards. Each gets a
       planted fault.
     - Covered on SKY130. The benches mirrorlayout, twinlayout and swaplayout of prims_sky130
       read mirror_tree, switch_twin and switch_swap from the GDS, and their rows hold each
       cell's centroid or size faults, dummies, rings found and open rings. The faults
       mirror_swapped (6 centroid faults), mirror_dummies_dropped (8 dummy transistors apart),
       mirror_ring_cut (0 rings found) and twin_dummies_dropped (2 dummies apart) fail their
       rows. ``tests/test_check_mirror.py``, ``tests/test_check_switch.py`` and
       ``tests/test_check_pair.py`` cover the ring rules: a ring of the wrong type or net, taps
       on two sides or in an L, a gap, and two rings in both orders.
   * - 21
     - Rows too loose to catch a real fault. Mirror A and B each within ±2 % of their ratio
       allow the integrators 4 % apart (2 points of duty), a twin 20 % longer stays inside the
       ±0.26 mV V0 rows, and the h drift row had been widened from ±0.1 % to ±1.33 %.
     - medium
     - Rows from the budget lines: A against B within ±0.2 % at every corner and temperature,
       the drift of T/A and T/B within the ±0.02 % mirror line, the change of the V0 difference
       over temperature within the ±0.02 % switch line (0.052 mV), and h within ±0.1 %.
     - The rows mirror_ab_match (-0.0018 to -0.0011 %), mirror_ta_drift and mirror_tb_drift
       (-0.0086 to +0.0081 %), switch_v0_change (about 1e-9 mV) with switch_v0_change_mismatch
       (-0.027 to +0.025 mV over 40 samples) and resarray_h_drift (-0.0022 to +0.0014 % on the network) of
       prims_sky130, all on extracted cells. The fault twin_long draws the twin 0.21 um long in
       layout and schematic and fails switch_v0_change at all six points (-0.143 to +0.091 mV).
       ``tests/test_benches.py`` compares the new bench figures with separate runs.
   * - 22
     - The SG13G2 resistor line of ±0.15 % rested on a series rhigh and rppd mix said to leave
       0.13 %. ngspice on the kit gives 0.34 % at res_typ and 0.52 % over the resistor corners.
     - high
     - SG13G2 uses the same network (rhigh in parallel with rppd, plus a series rppd, 0.23 %
       over the corners), and its resistor line is ±0.25 %.
     - Covered. resmix (``python3 -m hadtick.sizing.resmix --kit sg13g2 --write``) leaves the
       series mix at 0.5204 % and the network at 0.2242 % over the three resistor corners. The
       rows resarray_t_drift (±0.25 %) and resarray_h_drift (±0.1 %) of prims_sg13g2 bind on the
       extracted network, where the kit's models carry the coefficients, and are met (T +0.003 to
       +0.238 % over tt, ss and ff, h -0.0003 to +0.0002 %). ``signoff run
       signoff/prims_sg13g2.toml`` ends in SIGNOFF PASS.
   * - 23
     - With the network the SKY130 lines summed to 1.57 % when h's line was counted, and the
       follower comparator read 2.1 ns against 2 ns with an ideal bias.
     - high
     - R cancels from the period, so h's line is a tracking check outside the sum, and a
       whole-unit network at 0.82 to 0.84 % sets the resistor line at ±0.9 %.
     - Partly covered. The row resarray_h_drift holds h within its own ±0.1 % line, and
       ``make kitlib`` judges T and R on the extracted network at ±0.9 % and passes, with
       0.839 % at worst. The follower comparator's delay figures wait for the comparator
       (comparator_sky130).
   * - 24
     - Pelgrom on the network's total area understates its mismatch by about 1.6 times, because
       the small res_xhigh_po branch carries 27 % of the sensitivity.
     - high
     - The sizing code computes sigma from each branch's sensitivity and sizes each branch's
       area to it, and the 40-sample run confirms it.
     - Covered. resmix computes T's sigma from each branch's sensitivity (res_xhigh_po 0.2689,
       parallel res_high_po 0.1353, series res_high_po 0.5958) and picks each branch's width
       against the sigma and area bounds. It estimates 0.0712 % for T, 0.94 times the 0.0761 % of
       the same units read as one series string, and prints the least-area split (1673 um² of T
       bodies against 1839 um² at the generator's widths). hadtick.sizing.network_samples reads
       T 0.0625 %, R 0.0627 % and h 0.0807 % over 40 seeds against estimates of 0.0712, 0.0617
       and 0.0943 %, and ``tests/test_network_samples.py`` holds each ratio between 0.7 and 1.4
       on both kits. The row resarray_t_sigma of prims_sky130 reads 0.0741 % over 40 samples on
       the extracted array (row 0.1 %). ``tests/test_mismatch.py`` keeps the review's case with
       every unit 1.41 um wide, where the network's sigma exceeds the series reading.
   * - 25
     - The planted quarter-moved fault was not defined for a network. Moving one unit of the
       res_xhigh_po branch drifts only 1.1 to 1.2 %, and moving the series part triples T.
     - medium
     - The patch moves a quarter of each string's units from res_high_po to res_xhigh_po in the
       parallel branch.
     - Covered. resarray_quarter_moved of prims_sky130 moves 15 of T's 57 units and 20 of R's
       76 from the parallel res_high_po branch to res_xhigh_po, and ``make kitlib`` on the
       patched array finds 9 of 12 points outside ±0.9 % (T -1.55 to -1.83 % at -40 C and +3.95
       to +4.41 % at 125 C, T 233.0 kohm). On SG13G2 it moves 6 of T's 12 parallel rppd units and
       8 of R's 16 to rhigh, and T drifts -0.536 to +1.305 % with 10 of 12 points outside. The
       new fault resarray_branch_moved draws T's branches in series in the layout only and fails
       the centroid row on both kits (5 centroid faults on SG13G2).
   * - 26
     - A third comparator sketch (followers, two nMOS gain stages with cross-coupled loads, a
       balance-referred trip) leaves 0.27 ns of non-absorbable delay at 6.4 uA, but its offset
       sigma is 15.9 mV against 1.7 mV, which moves the duty about 3 points per sigma.
     - high
     - The comparator starts from that topology and brings the offset down by offset storage in
       the idle part of each half period, then a trim per mismatch sample, then area.
     - Not yet covered. The comparator (comparator_sky130) is not built.
   * - 27
     - With its gates on the ramp and the threshold, the built pair diffpair_cmp misses the
       h·R·C formula and drift rows.
     - high
     - The comparator isolates both nodes from the pair (finding 16).
     - Not yet covered. The comparator (comparator_sky130) is not built.
