Design review
=============

The plan of mallard-cells was reviewed before any design work, for normal operation, for limits
and mode changes, and for budgets. Each finding came with a failing case, and the plan was
changed where it was wrong. No limit was changed. The table below is the project's record of
those findings and of the check that covers each one. A check marked "not built" does not
exist yet, and the part that it guards stands in ``signoff/pending``. The figures of the first
review are those of the review's own runs and were not rerun here, except that the review
itself reran and reproduced R1 and R2. The figures of R16 to R19 and of the second review name
the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 6 22 20 8

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1
     - ngspice's default gmin hides picoamp currents
     - At gmin = 1e-12 each junction conducts 1 pA/V. Stage one at tt, 0 C and 1.2 V showed
       VO = 0.216 V instead of 0.380 V, and VP at 0 C showed 0.050 V instead of 0.114 V.
     - high
     - gmin of 1e-15 or lower in every configuration and sizing run
     - ``signoff/primitives.toml`` sets ``gmin=1e-15``, and every sizing run sets it
       (``mallard_cells.vref.sizing.ngspice.header`` refuses more); the operating-point rerun at ten
       times lower gmin on the kept sizing (``test_gmin_rerun_of_the_kept_sizing``, VREF within
       0.1 mV, current within 1 %) and its figure in the sizing report, section gmin;
       ``signoff/vref.toml`` sets ``gmin=1e-15`` for every bench, and the op bench is rerun at
       1e-16 by ``test_op_bench_at_ten_times_lower_gmin``
     - built
   * - R2
     - the body effect of M15 keeps VO under its floor
     - M15 (3 x 60/0.5, body at VSS) carries 5.3 pA with its source at 0.45 V against 115 pA at
       0 V, so VO is 0.366 V at ss, 0 C and 1.2 V before M13 takes its share.
     - high
     - stage-one variants with bodies at VSS or in isolated p-wells tied to the sources; the
       current budget from runs with the source at VO
     - VO floor per variant in the sizing report (section Variants); ls row at ss
     - sizing built; ls row met on the schematic (318.1 ppm/V at ss, run A of the
       reference schematic page); ls row after extraction
       not built
   * - R3
     - junction leakage outgrows the PTAT branch at 85 C
     - Thin n+ junctions leak about 1 pA/um2 at 85 C, three to four and a half times what M2
       conducts at VGS = 0, and VREF falls from 32.8 to 21.0 mV at tt once areas are present.
     - high
     - drawn AD, AS, PD and PS in the sizing and the schematic; leakage at most 3 % of each
       branch at ss and 85 C; shared diffusions; minimal inner diffusions in stacks
     - every sizing netlist carries the junctions of the drawn layout
       (``test_junctions_in_the_netlist_match_the_drawn_layout``); the bound table of the
       sizing report (section Bounds of the search); tc row after extraction; the stacked array
       draws its inner diffusions at the poly spacing (``tests/test_stack.py``)
     - sizing built; tc row after extraction not built
   * - R4
     - a leakage that hardly moves with temperature bends VREF at the cold end
     - At the document's sizes the stage-two branches carry 50 to 75 fA at 0 C, of which 20 fA
       leaves M2's drain into the substrate; the best box TC is 706 ppm/C at tt and 1551 ppm/C
       at ss.
     - high
     - each branch at least 20 times its node leakage at ss, 0 C and -20 C; TC minimised over
       M1 to M4 at tt, ss and ff together; n and alpha at the operating current density
     - the branch floor in the search's bounds (``tests/test_sizing_study.py``, each bound at
       its limit) and the sizing report's bound table; the search scores the worst box TC of tt,
       ss and ff; tc and tc_wide rows at ss; the crossings run
     - sizing built; on the schematic the tc row is met and the tc_wide stretch row missed
       (208.3 ppm/C at tt, run A of the reference schematic page); crossings not built
   * - R5
     - the locked pending list could not hold a planted fault
     - With the tc row open, the M3 fault catches nothing and needs a row that the lock refused.
     - high
     - ``vref:faults:*`` and ``comparator:faults:*`` on the locked list; DRC, LVS and extraction
       have no row, so a layout joins its configuration only when clean
     - ``signoff lock`` in ``make test``
     - built
   * - R6
     - equations 5, 6, 8 and 11 to 13 omit the source terms of M2, M4, M12 and M15
     - VP is 0.136 V with a slope of 0.663 mV/C with M2's body at VSS and 0.184 V with
       0.744 mV/C with it at VP; the slope error moves K by about a factor of 2.
     - medium
     - source terms in every equation, n per device at its own VSB, M3 swept four times either
       side of the prediction
     - ``tests/test_sizing_equations.py`` (K against a hand calculation, the source terms against
       a direct solve); the predicted and swept K in the sizing report
     - built
   * - R7
     - equation 18 has no solution with M15 at L = 0.5 um
     - lambda of M12 must be about 2.5 times that of M15, and L12 cannot go below 0.5 um.
     - medium
     - L15 from equation 18 first (0.7 to 0.8 um); an infeasible case is reported, not clipped
     - ``tests/test_sizing_equations.py`` (the infeasible cases raise); section Stage one and
       equation 18 of the sizing report
     - built
   * - R8
     - marker shapes never reach the GDS
     - The kit's GDS style drops Magic's comment layer, so a check of the GDS sees no marker
       and a removed ring could not fail it.
     - medium
     - markers kept in the .mag files; the check reads them with KLayout's Magic reader, its
       scale tested
     - ``mallard check-markers`` (``mallard_cells.markers``), run by ``make test`` on every
       test cell; its scale tests ``test_scale_at_magscale_1_2`` and ``test_scale_in_lambda``
       and the cases of ``tests/test_markers.py``; the faults ``guard_ring_marker_removed``
       and ``dummy_removed`` of ``signoff/primitives.toml``, which the check catches
     - built
   * - R9
     - the PSRR budget aimed at CO, but the coupling from VDD to VREF sets it
     - VREF holds about 250 fF with gigaohms to ground, so VREF/VDD at 10 kHz is about
       c2/(c1 + c2); 150 um2 of VDD metal 2 under a VREF metal 3 plate gives 13 fF and -38 dB.
     - medium
     - c2 at most 0.5 % of VREF's capacitance; CR over stage two with its metal 3 plate on
       VSS; no VDD under CR or beside VREF; CO only if the bench needs it
     - the psrr bench (``benches/vref/psrr.sch``) on the schematic at tt, ss and ff with the
       well diodes, and ``test_psrr_at_10k_against_the_two_path_estimate``; the schematic has no
       direct path from VDD to VREF, so the c2 budget is held only by the psrr row after
       extraction
     - bench built; psrr row after extraction not built
   * - R10
     - start-up takes 0.4 to 0.9 s
     - About 1.2 pF of M4 gate hangs on VP and the PTAT branch carries about 1 pA, so VREF
       reaches 1 % after 0.61 s at tt and 0.94 s at ss.
     - medium
     - the start-up bench in the sizing loop at ss; C x V / I under 2 ms at VP and VREF, or a
       precharge counted in the leakage budget
     - the start-up runs and C x V / I estimates of the sizing report (section Start-up); the
       startup bench (``benches/vref/startup.sch``) and its stretch row, 59 to 162 ms on the
       schematic (run A of the reference schematic page)
     - bench built; the stretch row is missed
   * - R11
     - the well spacing fault had no well to act on in the reference
     - The reference draws only substrate nfets, MIM capacitors and p+ rings.
     - medium
     - the fault moves an edge of the comparator's pfet n-wells, or of the deep n-well if
       variant B is kept
     - the fault ``well_spacing_cut`` of ``signoff/primitives.toml``, which moves the second
       deep n-well of the test cell pocket_n5_pair (the M15 and M12 pockets) 5 nm closer and
       is caught by drc (dnwell.2 of the KLayout deck); the spacing of the clean cell is held
       by ``test_two_pockets_at_exactly_the_deep_nwell_spacing`` and
       ``test_built_pair_sits_at_the_deep_nwell_spacing``
     - built for the pocket primitive; the reference layout is not built
   * - R12
     - the 85 C current row fails by design
     - M15 rises 28 to 36 times from 27 to 85 C; 1 nA at ff and 85 C leaves 14 pA at tt and
       27 C, which breaks R3 and R10.
     - low
     - the current is set by R3 and R10; the row is measured and, if unmet after three
       attempts, recorded with its analysis and best figure
     - the 85 C currents of the sizing report (section Operating points); supply_current_hot
       stretch row
     - figures in the sizing report; the stretch row is missed on the schematic (10.0 nA at
       ff and 85 C, run A of the reference schematic page)
   * - R13
     - the comparator misses 10 us at 50 nA
     - At a common mode of 0 or 3.3 V one pair conducts; a 10 mV step gives 1.6 nA into about
       20 fF, and a 2.4 V swing from an idle rail takes about 30 us.
     - low
     - the decision node clamped near the second stage's trip point; each tail at 11 nA or
       more; both edges at 0 and 3.3 V in the bench
     - delay stretch row
     - not built
   * - R14
     - the ff current factor was misstated
     - ff draws 2.5 times tt at 27 C, not ten times.
     - low
     - budget of 100 to 350 pA at tt
     - the search's bound on the ff current (``tests/test_sizing_study.py``); supply_current row
       at ff
     - bound built; supply_current row met on the schematic (0.374 nA at ff,
       run A of the reference schematic page)
   * - R15
     - the PTAT cell loses VP at the hot end with M2 and M4 in the substrate
     - With junction areas on every device, VP rose from 0.117 V at 0 C to 0.142 V at 68 C and
       fell to 0.132 V at 85 C, and the box TC stayed above 1400 ppm/C. With M2 and M4 in
       p-wells tied to their sources, VP ran linear from 0.157 to 0.230 V and the box TC
       reached about 200 ppm/C.
     - high
     - variant C in the sizing study; the p-well to deep n-well diode, which Magic does not
       extract, added in the sizing runs and in a re-simulation of the extracted netlist
     - variant table of the sizing report; every sizing netlist adds the pw2dn and ps2dn diodes
       (``test_well_diodes_of_variant_c_on_named_nets``); tc row after extraction; the
       added-diode re-simulation of the extracted netlist
     - sizing built; extraction not built

Found while building the primitives
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 6 22 20 8

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R16
     - a 4 x 5 um stack is not a 20 um device
     - The kit bins L = 5 um and L = 20 um apart. Diode-connected at 0.3 V, the extracted
       4 x 5 um array carries 0.53, 0.71 and 0.92 times the current of one L = 20 um device
       at tt and -20, 27 and 85 C (``signoff sim signoff/primitives.toml binning --at
       temp=-20,27,85``).
     - high
     - the sizing and the schematics simulate M1, M4 and M14 as the series devices that the
       array draws, never as one long device
     - the sizing study, and the schematic of the reference
       (``tests/test_vref.py``)
     - built
   * - R17
     - a dummy tied to the body conducts in parallel with the stack
     - A dummy whose outer diffusion is on B is a device at VGS = 0 from D to B, a quarter of
       the array's length long.
     - medium
     - the outer diffusion of each dummy is bridged to the terminal that it abuts, and its
       gate goes to B
     - the schematic of the array gives each dummy one net on source and drain
       (``tests/test_stack.py``), and LVS holds the layout to it
     - built
   * - R18
     - Magic counts the drain diffusion of a shorted dummy twice
     - In the extracted 4 x 5 um array the drain node carries 0.426 um2 of junction area
       against 0.244 um2 drawn, so its leakage reads about 1.75 times too high.
     - low
     - the sizing takes junction areas from the layout generator, not from extraction; the
       extracted leakage is read as an upper bound
     - the leakage table of the sizing report
     - not built
   * - R19
     - a transistor with no junction area is not free of leakage
     - ``ngspice -b benches/review/zero_area_leakage.sp``: a shorted L = 5 um dummy at 0.15 V
       (tt, 27 C) leaks 20.1 fA with ad, as, pd and ps at zero or left out, and 2.39 fA with
       the areas that the layout draws.
     - medium
     - every device of the sizing runs and the schematics carries its drawn areas, as R3
       asks; the chain without areas in the ``stack_current`` bench is compared only at
       16 pA and 27 C, where the whole difference is 0.14 % at tt
     - the sizing study, and the schematic of the reference
       (``tests/test_vref.py``)
     - built

Second review
-------------

A second reading of the plan and the specification, with no simulation, gave four cases. Each
was checked here with the shortest run or calculation that shows it. All four held for the
plan, so each case is entered below as a rule for the part that it concerns. The parts not yet
built stand in ``signoff/pending`` as ``unbuilt:vref:layout``, ``unbuilt:vref:well_junctions``,
``unbuilt:vref:metal5_shield``, ``unbuilt:vref:views`` and ``unbuilt:comparator:op_worst``, and
the rows that they serve under ``vref:spec:`` and ``comparator:spec:*``.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 30 16

   * - id
     - case
     - check made here
     - rule for the part
     - state
   * - S1
     - in variant C the deep n-well around M4, if it is on VDD, couples VDD into VREF, and
       the psrr row cannot see it because Magic does not extract that junction
     - ``ngspice -b benches/review/pw2dn_capacitance.sp``: the kit's p-well to deep n-well
       diode of 250 um2 and 64 um perimeter holds 66 fF with 3.2 V across it and 120 fF at
       0 V (tt), against a c2 budget of 5 to 10 fF
     - every deep n-well has a named net; the one around M2 and M4 sits on VO, not VDD; the
       PSRR bench includes every well junction capacitance, and CO and CR are sized with them
     - built in the sizing: ``test_well_diodes_of_variant_c_on_named_nets``,
       ``test_stage_two_pocket_moved_to_vdd_is_refused``, and the .ac runs of section CO, CR
       and supply rejection; built in the benches: every bench includes the well junctions
       (``test_every_bench_includes_the_well_junctions``,
       ``test_committed_well_junctions_match_the_sizing_table``); the layout's named nets stand
       in ``unbuilt:vref:well_junctions``
   * - S2
     - a user's VDD metal 5 may run over CR, whose metal 4 plate is VREF
     - Magic's sky130A extraction rules give 68.33 aF/um2 from metal 5 to metal 4 at nominal
       corner, so 500 um2 under full cover adds 34 fF, near -30 dB at 10 kHz with 1 pF of CR
     - a metal 5 shield on VSS over CR and all VREF metal, present in the extraction, and the
       LEF blocks metal 5 there
     - not built; the psrr bench (``benches/vref/psrr.sch``) can see the shield only on the
       extracted layout, and on the schematic it measures the well diodes and capacitors alone
   * - S3
     - the comparator's supply current can be read where the block draws least
     - none run; the comparator does not exist yet
     - the op bench feeds ``ibias`` from VDD, runs both output states at common modes of 0,
       1.65 and 3.3 V, and reports the largest VDD current
     - not built
   * - S4
     - the start-up budget, the 10 % rule for stage two and the 1 nA limit contradict
     - hand calculation: 1.2 pF x 0.12 V / 2 ms = 72 pA for VP and 1 pF x 0.08 V / 2 ms =
       40 pA for VREF, so stage two draws 112 pA and the 10 % rule needs I15 above 1.1 nA,
       over the 1 nA limit
     - the 10 % rule is dropped; stage one is sized with stage two's real current as part of
       its load, and M4's gate area and CR are limited so that start-up holds at ss within the
       current limit
     - built: every sizing run simulates the whole reference, and the start-up figures are in
       the sizing report

Review of the changed plan
--------------------------

The plan changed after the second review: stage two as the load of stage one, named deep
n-well nets, probe pins with the well diodes added in every bench, the metal 5 plate and the
comparator's worst-state current. A reviewer with the requirements and the changed plan gave
three more cases. The sizing study covers them as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 20 30 30 16

   * - id
     - case
     - check made here
     - rule for the part
     - state
   * - T1
     - VO follows VDD above 100 Hz through the junctions of M15 and its pocket, so a pocket on
       VO does not keep VDD off VREF
     - the .ac runs of the sizing study, with every pocket diode and the direct c2 in place,
       give VO/VDD and VREF/VO at 10 kHz with and without CO (sizing report, section CO, CR and
       supply rejection)
     - CO and CR are the smallest pair that holds -46 dB at tt, ss and ff; both pocket nets of
       M15 and M12 are compared in the variant table
     - built in the sizing; the psrr bench on the schematic with every pocket diode, whose 10 kHz
       figure comes wholly through VO and matches the two-path estimate within 0.001 dB at tt
       (section Second computations of the reference schematic page,
       ``test_psrr_at_10k_against_the_two_path_estimate``); the psrr row after extraction is
       not built
   * - T2
     - the 3 % leakage rule cannot hold at VO, where the pocket of M2 and M4 leaks to the
       substrate
     - the search holds the 3 % rule at VP, VREF and VX only, and the leakage at VO at ss and
       85 C is recorded in the sizing report (section Bounds of the search)
     - the VO pocket's leakage is held by the VO floor
     - built
   * - T3
     - start-up was estimated and measured only at 27 C
     - the sizing report gives C x V / I at VO, VP and VREF at ss with 27 C and with 0 C, and
       start-up runs at tt, ss and ff at 27 C and at ss and 0 C
     - the start-up run at ss and -20 C goes with the crossings
     - built in the sizing; the run at -20 C is part of ``unbuilt:vref:crossings``

Found in the sizing study
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 6 22 20 8

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R20
     - ngspice loses the current of the kit's well diodes
     - The diode cards inside sky130_fd_pr__model__parasitic__diode_pw2dn and
       sky130_fd_pr__model__parasitic__diode_ps2dn carry rs = 9e-10 per unit area, a picoohm
       for a pocket of a few hundred um2. ngspice then solves the junction but drops its current
       at the anode. ``ngspice -b benches/review/pw2dn_series_resistance.sp`` (tt, 27 C): 750 um2
       of pw2dn with 2.8 V across it draws 10.6 fA from the cathode and 0 A into the anode, and
       M15 (nine fingers of 60/0.75 um, body on VO) over M14 with such a pocket from VO to VDD
       settles at VO = -2 uV, where the current of M15 has nowhere to go. With the series
       resistance set as below, the anode carries 10.6 fA and VO is 0.590 V.
     - high
     - every sizing deck gives each well diode rs = 1e6 per unit area with ``altermod`` before
       it runs (a kiloohm or so, which drops microvolts at these currents); the benches and the
       extracted-netlist checks of the reference need the same
     - ``tests/test_sizing_study.py``; for the benches, the control block of
       ``cells/vref/well_junctions.spice`` (``test_every_well_diode_gets_its_series_resistance``)
     - built
   * - R21
     - the first review's device table does not hold for the extraction's conditions
     - ``make sizing`` (devices.json): nfet_g5v0d10v5 at L = 0.5 um has VT = 0.783 V at
       VDS = 0.1 V against 0.70 to 0.76 V (0.681 V at 3.3 V), its DIBL at L of 5 um and more
       is 2.3 mV/V against under 1 mV/V, and the thick devices up to L = 2 um have n of 2.1 to
       2.2 against 1.4 to 1.5 from L = 5 um up
     - low
     - the sizing reads every figure from its own extraction, never from the review's table
     - the extraction table of the sizing report
     - built
   * - R22
     - Magic's own check of a ring cell disagrees with the GDS that signoff judges
     - Magic's drc(full) of the .mag of the smallest test cell (nfet_01v8 0.42/0.15 in its p+
       ring) reports eight mcon.2 errors where two sides of the ring meet
       (``test_ring_corners_are_clean_in_magic``, a listed miss until the fix), while signoff's KLayout and
       Magic checks of the written GDS pass.
     - medium
     - the side contact strips of the ring stop 0.19 um (mcon.2) short of the top and bottom
       strips instead of 0.17 um. The first pairs showed that the GDS broke the rule too at
       some ring sizes (KLayout ct.2 at the corners of the idpair_n18 ring), where Magic's
       cuts of the two strips came to lie diagonally 0.17 um apart.
     - ``test_ring_corners_are_clean_in_magic`` on the smallest device cell and on a pair,
       now a plain test; drc of every test cell in ``signoff/primitives.toml``
     - fixed
   * - R23
     - two thin-oxide p-wells of one pocket are extracted as one well
     - With the n-well strip between two 1.8 V wells at nwell.1 (0.84 um), LVS of
       pocket_n18_stage2 found the bodies B1 and B2 shorted. Magic grows a p-well 0.13 um
       around each tap outside the n-well when it reads the GDS back and closes gaps of up to
       0.84 um, and the guard rings sit at difftap.11 (0.13 um) from the strip.
     - high
     - the strip between 1.8 V wells is 0.845 um. The redraw of the sizing table after the
       latch-up split (V4) brought the stage-two deep n-well to the drawn 993.85 um2 and
       133.17 um, from 993.73 um2 and 133.16 um; the figures of the sizing study were made with
       the smaller well.
     - LVS of pocket_n18_stage2 in ``signoff/primitives.toml``; ``test_two_wells_stay_apart``;
       ``test_pockets_of_the_sizing_table``, which holds every pocket of the table to the
       drawing
     - fixed
   * - R24
     - a rerun of the sizing study did not give the committed design
     - One run of ``python -m mallard_cells.sizing --workers 6`` on the code of this change,
       which also has the 0.845 um strip of R23, kept L15 = 0.715 um and M14 at W = 2 um
       instead of 0.74 um and 3 um, with ls of 602 to 801 ppm/V against 288 to 316 ppm/V (tc
       133 to 147 ppm/C). A run at 8 workers on the code that made the table (c040c61) gave
       the committed table exactly. A run at 8 workers on this code kept M15 at 480/0.725 um
       in 8 fingers instead of 600/0.74 um in 10, so the 5 nm strip, or another change here,
       moves the search and the worker count too may matter. The search is that sensitive to
       a 0.011 % change of one junction area.
     - medium
     - the cause was the batching of ``evaluate`` (V3): every deck now holds four cores in the
       order in which the candidates were made, and a deck that does not converge is run again
       one core a deck
     - ``test_search_ranks_the_same_at_one_and_three_workers``; ``python -m
       mallard_cells.vref.sizing --repeat 6 8`` on the change of the robust sizing ran one short
       search of variant C from the study's start point (2 generations of 24, every candidate at
       tt, ss and ff and at the three junction scales) at 6 and at 8 workers: both ranked the
       same 72 candidates in the same order with the same scores, best 3399.897. A whole
       ``python -m mallard_cells.vref.sizing --workers 6`` on commit a8bc09e, in a clone of its
       own (73.5 minutes), kept the same sizes, pockets and capacitors as the committed table
       made at 8 workers, with the same figures in the table, the same swept K and the same
       attempts
     - fixed

Review of the robust sizing
---------------------------

A third review read the sizing study and the schematic against the layout that is to follow.
Its findings are entered here as the parts that they concern are built.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 6 22 20 8

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - V1
     - equation 8 misses the swept K by a factor of 2
     - alpha and n taken from test devices of W = 1 um and W = 10 um gave K = 119 against a
       swept optimum of 59.7
     - medium
     - alpha and n of M1 to M4 are extracted on each device as the table draws it (total
       width, fingers, rows and series count) at its own current and source-to-body voltage at
       the operating point, at tt, ss and ff; the check holds predicted and swept K within 1.25,
       and the sweep of M3's width is refined to steps of 2 % around its best points (sizing
       report, section Temperature compensation and K)
     - ``test_k_check_just_inside_and_past_the_tolerance`` and the other K tests in
       ``tests/test_robust_sizing.py``; sizing report, section Temperature compensation and K
       (``make sizing`` of this change, 58.4 minutes with 8 workers)
     - open: on the drawn devices the prediction is 1.33, 1.18 and 1.45 times the swept K at tt,
       ss and ff, so the check holds at ss alone; against the K at which the slope at 27 C
       changes sign it is 1.01, 0.95 and 1.07 times. The box optimum lies below the zero-slope
       point, where the curvature balances the slope over 0 to 85 C, and equation 8 has no
       curvature term
   * - V2
     - the TC row has no room for the layout
     - the worst box TC was 144.0 ppm/C at tt; 20 % more drain area on M3's VREF terminal gave
       150.6 at tt and 150.8 at ss, and a fine sweep of M3's width bottomed out at 142.9
     - high
     - the search minimises the worst box TC over tt, ss and ff with every junction that leaks
       into VREF or VP at 0.8, 1.0 and 1.2 of its drawn size; L3 from 1 to 8 um, M1, M2 and M4
       are in the search; design target 135 ppm/C; the specification's 150 ppm/C on the drawn
       junctions is a bound of the search
     - sizing report, section Temperature coefficient against the layout (``make sizing`` of
       the robust sizing, 58.4 minutes with 8 workers); the extracted junction check of
       ``make vref-extracted``, which holds the junctions into VP and VREF after extraction to
       1.000 of the table (reference layout page, section Wells and junctions)
     - built; the target is missed. The kept sizing's worst figure is 174.1 ppm/C (ff, junctions
       at 1.2), the best of it and of the three attempts of the report, which gave 188.5, 239.2 and
       397.5 ppm/C. With the leakage off the best corner keeps 156.8 ppm/C of curvature. On the
       drawn junctions the box TC is 143.9, 148.1 and 140.1 ppm/C at tt, ss and ff, and the
       schematic gives 148.3 ppm/C at ss in run A of the reference schematic page. After
       extraction the tc row is open on an extraction fault (L1): signoff reads 373.2 ppm/C at
       ss, and with the dummies' drawn junctions the own check reads 137.1, 137.3 and
       141.0 ppm/C at tt, ss and ff
   * - V3
     - the kept design depends on the number of workers
     - ``evaluate`` put len / workers candidates in one deck, and a deck that did not converge
       rejected all of them (R24)
     - medium
     - every deck holds four cores in the order in which the candidates were made, whatever the
       number of workers, and a deck that does not converge is run again one core a deck
     - ``test_search_ranks_the_same_at_one_and_three_workers``,
       ``test_a_core_that_does_not_converge_fails_alone``; the rerun of R24 (section Found in the
       sizing study)
     - fixed
   * - V4
     - wide primitives break the latch-up rules
     - A ring taps only the edge of a primitive. M3 of the sizing table, 15 fingers of
       38.27/5 um in one row, leaves diffusion more than 15 um from every p tap (LU.2). In a
       random draw of 57 primitives (the draw that the latch-up issue reports), every cell that
       built with fingers over about 47 um failed LU.2, LU.2.1 or LU.3 in Magic's full rules,
       such as a device of 470.2/7.725 um in 8 fingers and a 1:1 pfet mirror of 77.935/43.72 um
       fingers.
     - high
     - every primitive checks its ringed drawing against the tap distance and cuts its fingers
       into the fewest rows that the taps reach, with a tap strip between rows; M3 is now drawn
       in two rows of 19.14 and 19.13 um fingers, and the sizing table, the schematic and the
       well junctions were drawn again from it (section Redrawn junctions of the sizing report)
     - the test cells ``lu_*_whole`` and ``lu_*_split`` just inside and past the split for
       every primitive kind, n and p, and the two cells of the draw, all in
       ``signoff/primitives.toml``; ``tests/test_latchup.py``, which holds the check to Magic
       at each device type's largest whole finger
     - fixed
   * - V5
     - the capacitors do not fit in the area as the kit draws them
     - the kit generator spaces 30 x 30 um units 1.2 um apart with a contact each, and two
       2 x 2 arrays took 8206 um2; the devices drew 6170 um2 and needed a 7765 um2 cell
     - high
     - the search bounds a floorplan estimate: the ringed primitives and pockets in rows, every
       box may be turned, with a channel of six metal 1 and metal 2 tracks between neighbours and
       rows, at most 7200 um2; CO and CR are counted as units at the capm.2a spacing of 0.84 um
       and must fit over that outline
     - the floorplan tests in ``tests/test_robust_sizing.py``; the estimate checked once against
       the Magic extents of the kept table (page Floorplan estimate of the reference against
       Magic); the area row of ``signoff/vref.toml`` after layout
     - fixed: 7175.4 um2 against 7200 um2 in the sizing, with a listed miss of 30 nm on the box
       of a thin-oxide ring; the laid-out cell is the capacitor sheet, 122.80 x 61.12 um, and
       the area row reads 7505.5 um2 against 8000 um2 in ``signoff run`` of the layout
   * - V6
     - start-up at ss and 0 C takes seconds
     - 1.75 s with four units each of CO and CR, 1.88 s at signoff's ss corner; VREF settles
       last
     - medium
     - design target under 1 s at ss and 0 C, judged with the MIM capacitance high; the sizing
       runs start-up at tt, ss and ff at 27 C and at ss and 0 C with the MIM corners
     - sizing report, section Start-up; run C of the reference schematic page
     - open: 1925 ms at ss and 0 C with the MIM high in the sizing, 1920 ms in run C of the
       reference schematic page; the design target of 1 s is missed. CR and CO are held by the
       PSRR budget, which comes first
   * - V7
     - the layout plan put M1 into the stage-two pocket
     - M1's body is VSS in the sizing table; in M2's p-well at VP its source junction would be
       forward biased by 0.24 to 0.35 V, about 7.5e4 times its saturation current at 85 C
     - high
     - M1 and M11 sit in the substrate beside the pockets, drawn apart from M2 and M12; the
       layout generator refuses a floorplan that puts a device into a pocket that the table
       does not list it in, a table that lists a device the floorplan does not draw there, and a
       device in a p-well whose body in the table is VSS
     - ``test_a_floorplan_with_m1_in_the_stage_two_pocket_is_refused`` and the other refusals in
       ``tests/test_vref_layout.py``; LVS of the reference layout in ``signoff/vref.toml``
     - fixed
   * - V8
     - the robust objective scaled the wrong junctions, and the well diodes were never held to
       the layout
     - the sources of M2 and M4 sit at zero bias; M2's drain on VO inside the VP p-well carries
       about 21 of the 23.7 pA into VP at ss and 85 C, while the diffusions on VP leak 0.07 pA
     - high
     - a junction is scaled when one of its two nets is VP or VREF and the other is not: the
       diffusions on those nets, the drains and dummies of M2 and M4 inside their p-wells, and
       the two p-well to deep n-well diodes of the stage-two pocket
     - ``test_only_the_junctions_into_vp_and_vref_are_scaled``,
       ``test_a_junction_scale_of_zero_or_less_is_refused``; the extracted junction check of
       ``make vref-extracted`` (``mallard_cells.vref.junction_check``, ``tests/test_junction_check.py``),
       which measures every p-well and deep n-well on the drawn cell and writes the benches'
       well-junction file from them
     - fixed: the seven wells measure 1.000 of the table, and the junctions into VP and VREF
       1.000 on the netlist with the dummies' drawn junctions (1.99 and 1.60 on signoff's
       netlist, see L1)
   * - V9
     - one unit of CR breaks the PSRR budget
     - C(VREF) falls to about 5.8 pF and the path through VO to about -48.7 dB against -52 dB
     - medium
     - CO and CR are the pair with the fewest units whose path through VO holds -52 dB at tt,
       ss and ff with the MIM capacitance high and low, and whose plates fit over the floorplan
     - ``test_smallest_pair_just_inside_and_past_the_budget``,
       ``test_smallest_pair_in_either_order_and_fewer_cr_on_a_tie``; sizing report, section
       CO, CR and supply rejection (``make sizing`` of this change, 58.4 minutes with 8
       workers); the psrr row after extraction in ``signoff/vref.toml``
     - open: plates of seven units at most fit over the 7175 um2 outline, and the best pair,
       four units of CO and three of CR, gives -51.5 dB on the path through VO at ss with the
       MIM low against -52.0 dB; with the direct path at 0.25 % of C(VREF) both give -45.8 dB
       against the -46 dB design point. The psrr row reads -54.7 dB on the schematic and
       -50.3 dB after extraction (ss) against -40, and is met
   * - V11
     - the plan misquoted M3's current density
     - about 11 pA over 114.8 squares is 0.1 pA per square, not 0.1 fA
     - low
     - the current density of each of M1 to M4 is taken from the operating point and printed
       with the drawn devices
     - sizing report, section Temperature compensation and K (``make sizing`` of this change,
       58.4 minutes with 8 workers)
     - fixed

Found in the layout
-------------------

The layout of the reference (reference layout page) was checked by ``signoff run
signoff/vref.toml`` (signoff 1.6c) of this change. These findings came from its runs.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 6 22 20 8

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - L1
     - signoff's extraction gives a shorted dummy the whole junction area of its node (R18 at
       full size)
     - Magic's extractor records a device whose drain and source are one node with its
       diffusion on one terminal and none on the other; ext2spice writes the node's whole
       junction area in place of the none. The end dummy of M4 on VO carries 52.7 um2 of VO
       diffusion inside VREF's p-well (2.32 um2 drawn on that terminal), M1's carries 21.7 um2
       of VP in the substrate, and the tc row reads 302.0, 373.2 and 265.6 ppm/C at tt, ss and
       ff, against 143.9, 148.3 and 140.5 on the schematic
     - high
     - none in the layout, since a dummy with its outer diffusion on the body conducts (R17);
       the tc row stays open with a 'tool:' reason, and an own check stands in: signoff's
       netlist with each shorted device's drawn junctions, every other transistor held to a
       flat Magic extraction, and the tc bench at tt, ss and ff
     - ``make vref-tc`` (``mallard_cells.vref.extraction``, ``tests/test_extraction.py``):
       138.0, 134.9 and 141.0 ppm/C with the benches of the state check (W3), 137.1, 137.3 and
       141.0 before them
     - open, tool
   * - L2
     - Magic's extractor itself gives a shorted dummy less than its drawn diffusion
     - M4's drain-end dummy holds 4.64 um2 in the flat extraction where its outer diffusion and
       half of the one that it shares with M4 make 6.96 um2, so the VO junction into VREF's well
       reads 2.32 um2 short; with the extractor's areas the own check of L1 read 153.9, 160.6
       and 137.0 ppm/C (an earlier form of it, reference layout page)
     - medium
     - the repair of L1 takes the shorted devices' junctions from the drawing (the table's
       dummy entries), not from the extractor
     - ``test_the_drawn_vo_diffusion_of_m4_matches_the_table`` measures M4's drawn strip
     - fixed in the own check
   * - L3
     - a thick device in two rows breaks met1.2 at its join bars
     - the kit cell of a nfet_g5v0d10v5 keeps 30 nm slivers of metal 1 beside each contact
       column; the probe read only the metal over the contact, so M3's right join bar sat 110 nm
       from the last column, and the ringed M3 of the table had two met1.2 errors in a Magic
       run of its full rules on that part alone during this change
     - medium
     - the probe of a kit device takes the slivers into each column's metal, and probes cached
       before are probed again
     - Magic's full rules and the kit's KLayout deck on the reference in ``signoff/vref.toml``;
       the primitive test cells in ``signoff/primitives.toml``
     - fixed
   * - L4
     - the M15 pocket does not fit under the capacitor grid
     - the pocket is 12.65 x 67.38 um with its 60 um fingers upright, taller than two rows of
       30 um units (61.12 um); a cell tall enough for it and wide enough for four columns of
       units would take over 8500 um2
     - medium
     - drawings, kit cells and pins turn by a quarter (Magic's orientation 90), and the pocket
       lies along the top edge
     - ``test_a_turn_is_magics_orientation_90``; the measured wells of the turned pocket equal
       the table
     - fixed
   * - L5
     - a layout short between two ports cannot be extracted
     - with VO run straight onto VDD in metal 2, signoff reports that the ports vdd and vo are
       shorted and simulates nothing, so the fault catches nothing
     - low
     - the fault joins them through a metal 2 resistor of well under an ohm, which keeps the
       two port nets apart
     - the fault ``vo_short_vdd`` of ``signoff/vref.toml``, caught by the ls row
     - fixed

Review of the extracted reference
---------------------------------

The extracted reference was reviewed once more with a second extraction of the same GDS and with
the tc bench rerun at tighter solver tolerances, and a study of variant D against the first
layout. Of its findings, W1, W2, W3, W5, W6 and W8 are recorded here.
W3's figures were rerun here with the tc bench of the layout change on the repaired netlist at
tt: 9051.4 ppm/C for tc_wide at reltol 1e-4 and 7838.9 ppm/C for tc at 1e-5, as the review
gave, each after one transient operating point in ngspice's log.

.. list-table::
   :header-rows: 1
   :widths: 4 16 24 6 22 20 8

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - W1
     - signoff's extraction counts a shorted dummy's node twice (L1 seen from a second extractor)
     - Magic's .ext gives each of the six stack dummies the strip on one side only, and ext2spice
       writes the node's whole junction area on the empty terminal: 59.7 um2 of VO diffusion on
       bodies at VREF where 9.28 um2 is drawn
     - high
     - the tc row stands as a 'tool:' row; the own check gives the six dummies their drawn
       junctions and is the command of the ``m3_half_width`` fault; KLayout's MOS4 extraction of
       the same GDS is held to the repaired netlist device by device
     - ``make vref-tc``, which fails on M3 at half width (371.7, 362.4 and 401.3 ppm/C at tt, ss
       and ff in the fault run of ``signoff run signoff/vref.toml``, signoff 1.6c, of this
       change); ``tests/test_second_extraction.py`` (all 56 transistors within 0.001 um2 and um;
       Magic's own figures differ on the six shorted dummies alone)
     - open, tool: the tc row; the fault catches
   * - W2
     - the tc row leans on M4's p-well
     - on the repaired extraction of the first layout VREF is a convex parabola over temperature;
       20 % less junction area on VREF gives 156.7 ppm/C at ff, and the sizing's common scan of
       that design gave 174.1
     - high
     - stage two sized twice, as variant C and as variant D (M4 in the substrate with its body on
       VSS, M2 alone in the pocket), each by the same search, K sweep and choice of CO and CR; the
       variant with the lower worst figure over the junction grid is kept
     - section Variants C and D of the sizing report (``make sizing`` of this change): worst
       figure over the grid 222.1 ppm/C for C and 303.3 ppm/C for D, so C is kept
     - open: C is kept and its worst figure over the grid misses the 135 ppm/C target; on the
       drawn junctions of the new layout the own tc check gives 138.3, 140.6 and 148.9 ppm/C at
       tt, ss and ff (``make vref-tc`` of this change)
   * - W3
     - DC solutions on the extracted netlist can be false
     - with reltol 1e-5 the tc sweep starts on a state in which the cell returns up to 16 uA
       into VDD and VREF reads 56 mV at 0 C (7839 ppm/C at tt); at 1e-4 the -20 to 85 C sweep
       does so (9051 ppm/C) where the default gives 174.2. Each is the end of ngspice's
       transient fallback (10 us), which runs after gmin and source stepping fail and is no
       DC solution here. Another such state, drawn with a source on VSS, took 25.7 uA from VDD
       with the VDD and VSS currents equal and every node inside the rails
     - medium
     - every bench includes ``benches/vref/dc_state.spice``, which turns the transient fallback
       off, so a failed point stops the run, and fails a state in which VDD does not source the
       current, the VDD and VSS currents differ by more than 1 % or VO, VP, VX or VREF leaves
       the rails; the tc bench sweeps out from 27 C and fails a sweep that stops early; the tc
       figure by a second method, operating points stepped out from 27 C
     - ``test_every_bench_fails_where_the_cell_returns_current_into_vdd``,
       ``test_the_state_check_just_inside_and_past_each_limit``,
       ``test_the_tc_bench_fails_on_a_state_that_turns_false_when_hot``,
       ``test_the_tc_bench_fails_on_a_sweep_that_stops_early``,
       ``test_the_tc_figure_does_not_hang_on_the_tolerance`` and the temperature ops of the
       reference layout page
     - fixed for tc (within 0.13 ppm/C at reltol 1e-4 and the default); tc_wide at 1e-4 open:
       the sweep below 0 C gets no further than -5 C at tt (listed miss)
   * - W5
     - variant D holds only while VP and VREF leak by one factor
     - on the schematic with M4's bodies at VSS, VP at 0.8 with VREF at 1.2 gives 286.7 ppm/C at
       ss where the common scales gave 125.3; 15 % of the VREF branch leaks away at ss and 85 C
     - high
     - the junctions into VP and into VREF scaled each on its own on a 3 x 3 grid (in D with M4's
       inner stack a third set); the leakage share at ss and 85 C weighs as a bound of the search
       (3000 ppm/C a doubling of its miss, 400 before); L3 down to 1 um and L2 down to 0.3 um in
       the search's grid; the grid run on the six best candidates of each search, the width of
       M4, every width of the K sweep and the kept design
     - ``test_grid_points_of_c_and_d``, ``test_each_set_of_variant_d_scales_on_its_own``,
       ``test_robust_tc_takes_the_worst_scale_in_either_order``,
       ``test_leakage_share_is_the_larger_of_the_two_supplies``; section Temperature
       coefficient against the layout of the sizing report
     - open: the leakage share of the kept C is 11.7 % at VP and 13.4 % at VREF against 3 %, and
       its worst figure over the grid is 222.1 ppm/C (VP at 1.2, VREF at 0.8, ss); three attempts
       are recorded in the sizing report, the best at 185.6 ppm/C (M4 at twice its width, over the area bound)
   * - W6
     - M4's inner stack diffusions leak to the substrate in variant D
     - 175.2 pA leaves M4's top device and 166.7 pA its bottom one at ss and 85 C; the inner
       diffusions at 0.8 give 135.6 ppm/C at ff
     - medium
     - M4's inner nets a third set of the grid in variant D (27 points); the extracted-area check
       sums that set per node and holds it to 0.8 to 1.2 of the table
     - ``test_each_set_of_variant_d_scales_on_its_own``, ``test_band_of_m4s_inner_stack``,
       ``test_an_extraction_without_m4s_inner_stack_fails_against_d``,
       ``test_m4_inner_junctions_that_the_table_lacks_fail``; D's worst grid point in the sizing
       report (ss at VP 0.8, VREF 1.2 and M4's inner stack 1.2)
     - fixed in the study; C is kept, so the kept layout has no such set
   * - W8
     - variant D slows start-up
     - M4's body effect halves the VREF branch: ss at 0 C took 2.85 s against 1.76 s in C on the
       first design
     - low
     - start-up at ss and 0 C reported for both variants
     - section Variants C and D of the sizing report: 1578 ms for C and 2495 ms for D at ss and
       0 C with the MIM capacitance high
     - recorded; the window at -20 C belongs to the crossings, which are not run yet
