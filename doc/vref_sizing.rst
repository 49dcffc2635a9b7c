Sizing of the voltage reference
================================

The reference follows "A 0.4 V, 19 pW Subthreshold Voltage Reference Generator Using Separate Line Sensitivity and Temperature Coefficient Correction Stages" (sections 2, 3 and 5), ported to SKY130. The sizing is found by simulation of a generated netlist of the whole reference, in which every transistor carries the junction areas that the layout generator draws, every deep n-well pocket has its p-well and substrate diodes on its named net, and stage two is the load of stage one. The junction areas come from the geometry of the device and stacked-array primitives, and the pocket areas from ``mallard_cells.pocket``, whose drawing is still to be built and checked in DRC. The kept sizes are written to ``cells/vref/sizing.json``.

This page is written by ``make sizing`` (``python -m mallard_cells.sizing``), and every figure on it was made by that command in one run of 19.1 minutes with 8 workers, seed 1. Its ngspice runs use gmin = 1e-15, one thread each, in a run folder for each job under ``build/sizing``.

Binding rows on the generated netlist
-------------------------------------

The table holds the rows of the specification as the generated netlist meets them, before any schematic or layout exists. These are not sign-off figures, which come from the extracted layout.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - state
   * - tc at tt
     - 150 ppm/C
     - 143
     - met
   * - tc at ss
     - 150 ppm/C
     - 140
     - met
   * - tc at ff
     - 150 ppm/C
     - 140
     - met
   * - ls at tt
     - 1000 ppm/V
     - 288
     - met
   * - ls at ss
     - 1000 ppm/V
     - 316
     - met
   * - ls at ff
     - 1000 ppm/V
     - 292
     - met
   * - psrr at tt
     - -40 dB
     - -47.1
     - met
   * - psrr at ss
     - -40 dB
     - -46.2
     - met
   * - psrr at ff
     - -40 dB
     - -48.1
     - met
   * - supply_current at tt
     - 1 nA
     - 0.178
     - met
   * - supply_current at ss
     - 1 nA
     - 0.0852
     - met
   * - supply_current at ff
     - 1 nA
     - 0.374
     - met
   * - mc_vref at tt
     - 0.1
     - 0.00466
     - met
   * - area (devices, rings and pockets, no routing)
     - 8000 um2
     - 6816
     - met
   * - tc_wide at tt (stretch)
     - 150 ppm/C
     - 207
     - not met
   * - tc_wide at ss (stretch)
     - 150 ppm/C
     - 203
     - not met
   * - tc_wide at ff (stretch)
     - 150 ppm/C
     - 203
     - not met
   * - startup at tt 27 C (stretch)
     - 10 ms
     - 99.6
     - not met
   * - startup at ss 27 C (stretch)
     - 10 ms
     - 153
     - not met
   * - startup at ff 27 C (stretch)
     - 10 ms
     - 65.8
     - not met
   * - startup at ss 0 C (stretch)
     - 10 ms
     - 1.75e+03
     - not met

Not met on the generated netlist: tc_wide at tt (stretch), tc_wide at ss (stretch), tc_wide at ff (stretch), startup at tt 27 C (stretch), startup at ss 27 C (stretch), startup at ff 27 C (stretch), startup at ss 0 C (stretch). The best figures found are those above, and the search that found them is described below.

Redrawn junctions
-----------------

After this study the primitives changed their drawing, and ``python -m mallard_cells.sizing --redraw`` drew the kept sizes again without searching. The sizes are unchanged. The junctions in ``cells/vref/sizing.json``, the schematic and the well junctions now follow the new drawing: M3 is drawn in 2 rows (AD 88.8 um2, PD 622 um); the deep n-well of dnw_stage2 is 993.847 um2 and 133.17 um.

Every figure on this page that comes from a simulation of the whole reference was made on the earlier drawing and is stale for the table as it now stands: the binding rows, the fit of X for equation 18, the variants, the K sweep, the bounds, the operating points, start-up, the Monte Carlo of M4 and the choice of CO and CR. The extracted device parameters, and the K that equation 8 predicts from them, do not depend on the drawing. The schematic figures of the redrawn table are those of ``signoff run signoff/vref.toml``.

Kept sizes
----------

Variant C, with the stage-one pockets on vdd. L15 = 0.74 um.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drawn as
   * - M15
     - nfet_g5v0d10v5
     - 600
     - 0.74
     - 10 fingers
   * - M14
     - nfet_g5v0d10v5
     - 3
     - 20
     - stack of 4 x 5 um
   * - M12
     - nfet_g5v0d10v5
     - 8
     - 0.5
     - 1 finger
   * - M11
     - nfet_g5v0d10v5
     - 2
     - 2
     - 1 finger
   * - M13
     - nfet_g5v0d10v5
     - 8
     - 4
     - 1 finger
   * - M2
     - nfet_01v8
     - 128.03
     - 0.5
     - 7 fingers
   * - M1
     - nfet_01v8
     - 0.6
     - 20
     - stack of 4 x 5 um
   * - M4
     - nfet_01v8
     - 16
     - 20
     - stack of 4 x 5 um
   * - M3
     - nfet_g5v0d10v5
     - 574.05
     - 5
     - 15 fingers
   * - CO
     - cap_mim_m3_1
     - 30
     - 30
     - 4 units
   * - CR
     - cap_mim_m3_1
     - 30
     - 30
     - 4 units

Extracted device parameters
---------------------------

Each geometry was swept in VGS at VDS of 0.1 V and the supply, at its own source-to-body voltage, at -20, 0, 27, 55, 85 C and at tt, ss and ff. The threshold is VGS at 100 nA x W/L, alpha its slope in temperature, n the log slope at the operating current, and lambda_D the threshold shift between the two VDS over their difference. The table gives tt at 27 C; the whole set is in ``build/sizing/devices.json``.

.. list-table::
   :header-rows: 1

   * - geometry
     - VT (V)
     - alpha (mV/C)
     - n
     - lambda_D (mV/V)
   * - thin_w1_l0.5
     - 0.5922
     - -0.749
     - 1.5
     - 11.9
   * - thin_w1_l1
     - 0.5508
     - -0.838
     - 1.32
     - 11.7
   * - thin_w1_l2
     - 0.5331
     - -0.876
     - 1.38
     - 8.78
   * - thin_w1_l5
     - 0.5206
     - -0.805
     - 1.46
     - 5.36
   * - thin_w1_l20s4
     - 0.5144
     - -0.829
     - 1.47
     - 2.48
   * - thick_w10_l0.5
     - 0.7833
     - -1.37
     - 2.13
     - 32.1
   * - thick_w10_l0.6
     - 0.7872
     - -1.43
     - 2.19
     - 21
   * - thick_w10_l0.75
     - 0.7881
     - -1.42
     - 2.19
     - 11.8
   * - thick_w10_l0.8
     - 0.7883
     - -1.42
     - 2.19
     - 10.1
   * - thick_w10_l1
     - 0.7808
     - -1.37
     - 2.19
     - 5.04
   * - thick_w10_l2
     - 0.7745
     - -1.36
     - 2.19
     - 2.35
   * - thick_w10_l5
     - 0.7716
     - -1.45
     - 1.45
     - 2.33
   * - thick_w10_l20s4
     - 0.7711
     - -1.49
     - 1.4
     - 1.56
   * - thin_w1_l5_vsb0.15
     - 0.5556
     - -0.804
     - 1.43
     - 5.83
   * - thin_w1_l20s4_vsb0.15
     - 0.5501
     - -0.824
     - 1.44
     - 2.61
   * - thin_w1_l5_vsb0.45
     - 0.6192
     - -0.797
     - 1.37
     - 6.76
   * - thin_w1_l20s4_vsb0.45
     - 0.6144
     - -0.811
     - 1.39
     - 2.87
   * - thick_w10_l1_vsb0.15
     - 0.8391
     - -1.35
     - 2.13
     - 5.01
   * - thick_w10_l5_vsb0.15
     - 0.8358
     - -1.43
     - 1.46
     - 2.32
   * - thick_w10_l20s4_vsb0.15
     - 0.8356
     - -1.46
     - 1.4
     - 1.56
   * - thick_w10_l1_vsb0.45
     - 0.9421
     - -1.32
     - 2.05
     - 4.98
   * - thick_w10_l5_vsb0.45
     - 0.9489
     - -1.4
     - 1.48
     - 2.31
   * - thick_w10_l20s4_vsb0.45
     - 0.9493
     - -1.43
     - 1.41
     - 1.57

Stage one and equation 18
-------------------------

With the document's C1 = -3.64 and the extracted n14 = 1.4, n15 = 2.19 and lambda_D of M12 at 0.5 um of 32.1 mV/V, equation 18 gives L15 = 0.678 um, and the variants were searched with L15 = 0.68 um. The kept variant has X = I13/I15 from 0.37 to 0.443 over 1.2 to 3.3 V (tt, 27 C, stage two connected), and the least-squares fit of ln(1 - X) = C1 X + C2 over that range gives C1 = -1.69 and C2 = 0.164 (R2 = 1), against the document's C1 = -3.64 and C2 = 0.98, printed for comparison only.

X is read from the simulated currents of the generated netlist, with stage two connected, so I15 = I14 + I13 + I2 + I4 holds at every point. The weak-inversion solver of equations 11 to 17 in ``mallard_cells.sizing.equations`` is tested but is not used for the sizing. Note that a fit of ln(1 - X) over the document's own range of 0.57 to 0.85 gives C1 = -3.64 and C2 = 1.30 (``tests/test_sizing_equations.py``), so the document's C2 = 0.98 does not follow from its range.

With the refitted C1, equation 18 asks lambda_D of M15 to be 1/2.61 of that of M12, 12.3 mV/V, which the DIBL table puts at L15 = 0.739 um. The study then keeps L15 = 0.74 um.

.. list-table::
   :header-rows: 1

   * - L (um)
     - lambda_D (mV/V)
   * - 0.5
     - 32.1
   * - 0.6
     - 21
   * - 0.75
     - 11.8
   * - 0.8
     - 10.1
   * - 1
     - 5.04
   * - 2
     - 2.35
   * - 5
     - 2.33

Variants
--------

Each configuration was searched from the same start with the same grid. The table gives the best candidate of each. The VO floor is VO less (VP + 4 kT/q + 50 mV) at ss, 0 C and 1.2 V, and the coupling is the capacitance of the well diodes from VDD onto each net at tt, 27 C and 3.3 V.

.. list-table::
   :header-rows: 1

   * - variant / pocket net
     - VO floor margin
     - VO at ff, 85 C, 3.3 V
     - box TC tt/ss/ff (ppm/C)
     - LS tt/ss/ff (ppm/V)
     - current tt/ss/ff (pA)
     - area (um2)
     - pocket coupling from VDD
     - candidates
   * - A/vdd
     - -7.3 mV
     - 0.428 V
     - 1.95e+03 / 2.88e+03 / 1.36e+03
     - 596 / 620 / 613
     - 30 / 10.9 / 85.7
     - 1487
     - none
     - 168 (0 not converged)
   * - B/vdd
     - 105.9 mV
     - 0.56 V
     - 845 / 1.41e+03 / 1.48e+03
     - 884 / 746 / 1.03e+03
     - 201 / 75.7 / 559
     - 1781
     - vo 101 fF, vx 14.5 fF
     - 168 (0 not converged)
   * - B/source
     - 119.3 mV
     - 0.55 V
     - 909 / 1.44e+03 / 1.58e+03
     - 903 / 842 / 928
     - 160 / 75 / 337
     - 1902
     - vo 0 fF, vx 0 fF
     - 168 (0 not converged)
   * - C/vdd
     - 1.3 mV
     - 0.518 V
     - 206 / 182 / 220
     - 1e+03 / 1.09e+03 / 948
     - 132 / 58.5 / 292
     - 5732
     - vo 118 fF, vp 0 fF, vref 0 fF, vx 14.6 fF
     - 168 (0 not converged)
   * - C/source
     - 17.3 mV
     - 0.585 V
     - 247 / 257 / 253
     - 573 / 583 / 584
     - 144 / 60.6 / 350
     - 3273
     - vo 0 fF, vp 0 fF, vref 0 fF, vx 0 fF
     - 168 (0 not converged)

Kept: C/vdd. It holds the VO floor with 1.3 mV of margin and has the lowest score of the configurations that hold it (B/vdd, B/source, C/vdd, C/source).

Temperature compensation and K
------------------------------

Equation 8, rewritten with an n for each device and the source term of M2 (body at VP), gives K = 119 from the extracted alpha and n of M1 to M4 at tt (numeric zero of dVREF/dT of the same equations: 119), with Cox of 0.00832 and 0.00298 F/m2. M3 was swept over 17 widths from a quarter to four times the predicted width of 287 um on the generated netlist. The lowest box TC falls at K = 59.5 at tt, 59.5 at ss and 59.5 at ff, and the lowest worst-corner TC at K = 59.5. The check holds the predicted and swept K within a factor of 2; the ratio is 2, so they agree. The sweep steps K by a factor of 1.19, so the swept optimum is known to that factor, and a ratio near the tolerance is no firm agreement. The kept K is 59.5, the sweep point (or the search's own width) with the lowest score. The document's 3.83 against 3.87 is context only.

.. list-table::
   :header-rows: 1

   * - W3 (um)
     - K
     - TC tt (ppm/C)
     - TC ss
     - TC ff
     - score
   * - 71.8
     - 476
     - 941
     - 921
     - 992
     - 2.37e+03
   * - 85.3
     - 400
     - 897
     - 887
     - 941
     - 2.19e+03
   * - 101
     - 336
     - 823
     - 812
     - 866
     - 2.07e+03
   * - 121
     - 283
     - 737
     - 723
     - 782
     - 1.97e+03
   * - 144
     - 238
     - 658
     - 643
     - 702
     - 1.85e+03
   * - 171
     - 200
     - 599
     - 591
     - 637
     - 1.66e+03
   * - 203
     - 168
     - 506
     - 494
     - 545
     - 1.6e+03
   * - 241
     - 141
     - 440
     - 433
     - 472
     - 1.46e+03
   * - 287
     - 119
     - 351
     - 342
     - 381
     - 1.4e+03
   * - 341
     - 100
     - 295
     - 291
     - 318
     - 1.28e+03
   * - 406
     - 84.1
     - 234
     - 230
     - 252
     - 1.21e+03
   * - 483
     - 70.7
     - 177
     - 173
     - 193
     - 1.15e+03
   * - 574
     - 59.5
     - 144
     - 141
     - 140
     - 1.11e+03
   * - 683
     - 50
     - 204
     - 201
     - 198
     - 1.21e+03
   * - 812
     - 42.1
     - 275
     - 268
     - 270
     - 1.26e+03
   * - 965
     - 35.4
     - 360
     - 352
     - 357
     - 1.36e+03
   * - 1.15e+03
     - 29.7
     - 462
     - 461
     - 460
     - 1.48e+03

Bounds of the search
--------------------

Each branch must carry at least 20 times the junction leakage of its nodes (well diodes included) at ss, 0 C and -20 C; the leakage at VP, VREF and VX must stay at or under 3 % of the branch at ss and 85 C; the current must lie from 100 to 350 pA at tt, 27 C and 3.3 V and under 1 nA at ff; VO must hold its floor and ceiling. The kept sizing misses hot_leakage_share, with the figures in the table below.

.. list-table::
   :header-rows: 1

   * - bound
     - figure
     - limit
     - where
     - state
   * - branch_over_leakage
     - 32.2
     - 20
     - ss, vref at -20 C, 3.3 V
     - met
   * - hot_leakage_share
     - 0.135
     - 0.03
     - ss, 85 C, vref at 1.2 V
     - not met
   * - current_typical_low
     - 1.78e-10
     - 1e-10
     - tt, 27 C, 3.3 V
     - met
   * - current_typical_high
     - 1.78e-10
     - 3.5e-10
     - tt, 27 C, 3.3 V
     - met
   * - current_fast
     - 3.74e-10
     - 1e-09
     - ff, 27 C, 3.3 V
     - met
   * - vo_floor
     - 0.00792
     - 0
     - ss, 0 C, 1.2 V (VO less VP + 4 kT/q + 50 mV)
     - met
   * - vo_ceiling
     - 0.509
     - 1.5
     - ff, 85 C, 3.3 V
     - met

The leakage of each node is the sum of the junction currents of every diffusion and well diode on it, at ss and 3.3 V. The leakage at VO, the pocket of M2 and M4 included, is recorded and held only by the VO floor.

.. list-table::
   :header-rows: 1

   * - node
     - temp (C)
     - branch
     - branch current (pA)
     - leakage (pA)
     - branch / leakage
   * - vo
     - -20
     - M14
     - 0.583
     - 0.00929
     - 62.8
   * - vo
     - 0
     - M14
     - 3.16
     - 0.013
     - 243
   * - vo
     - 85
     - M14
     - 444
     - 260
     - 1.71
   * - vp
     - -20
     - M1
     - 0.111
     - 0.00107
     - 103
   * - vp
     - 0
     - M1
     - 0.705
     - 0.00236
     - 299
   * - vp
     - 85
     - M1
     - 203
     - 23.7
     - 8.57
   * - vx
     - -20
     - M11
     - 0.586
     - 0.00632
     - 92.7
   * - vx
     - 0
     - M11
     - 3.03
     - 0.00633
     - 479
   * - vx
     - 85
     - M11
     - 468
     - 2.22
     - 210
   * - vref
     - -20
     - M3
     - 0.0428
     - 0.00133
     - 32.2
   * - vref
     - 0
     - M3
     - 0.41
     - 0.00258
     - 159
   * - vref
     - 85
     - M3
     - 391
     - 52.1
     - 7.52

Operating targets
-----------------

.. list-table::
   :header-rows: 1

   * - quantity
     - target
     - figure
     - state
   * - VREF at tt, 27 C
     - 80 to 200 mV
     - 127
     - met
   * - VP at tt, 27 C
     - 120 to 250 mV
     - 271
     - not met
   * - current at tt, 27 C, 3.3 V
     - 100 to 350 pA
     - 178
     - met

Operating points
----------------

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - VDD (V)
     - VO (V)
     - VP (mV)
     - VREF (mV)
     - current (pA)
   * - tt
     - 0
     - 1.2
     - 0.403
     - 242
     - 128
     - 15
   * - tt
     - 0
     - 3.3
     - 0.409
     - 242
     - 128
     - 23.4
   * - tt
     - 27
     - 1.2
     - 0.425
     - 271
     - 127
     - 116
   * - tt
     - 27
     - 3.3
     - 0.432
     - 271
     - 127
     - 178
   * - tt
     - 85
     - 1.2
     - 0.472
     - 340
     - 128
     - 3.71e+03
   * - tt
     - 85
     - 3.3
     - 0.489
     - 340
     - 128
     - 5.39e+03
   * - ss
     - 0
     - 1.2
     - 0.4
     - 248
     - 135
     - 6.86
   * - ss
     - 0
     - 3.3
     - 0.408
     - 248
     - 135
     - 10.6
   * - ss
     - 27
     - 1.2
     - 0.418
     - 277
     - 134
     - 56.8
   * - ss
     - 27
     - 3.3
     - 0.426
     - 277
     - 134
     - 85.2
   * - ss
     - 85
     - 1.2
     - 0.446
     - 346
     - 135
     - 2.13e+03
   * - ss
     - 85
     - 3.3
     - 0.467
     - 347
     - 135
     - 2.97e+03
   * - ff
     - 0
     - 1.2
     - 0.408
     - 237
     - 121
     - 32.8
   * - ff
     - 0
     - 3.3
     - 0.413
     - 237
     - 121
     - 52.1
   * - ff
     - 27
     - 1.2
     - 0.433
     - 265
     - 120
     - 239
   * - ff
     - 27
     - 3.3
     - 0.441
     - 266
     - 120
     - 374
   * - ff
     - 85
     - 1.2
     - 0.494
     - 334
     - 121
     - 6.66e+03
   * - ff
     - 85
     - 3.3
     - 0.509
     - 334
     - 121
     - 1e+04

Mismatch and M4
---------------

A Monte Carlo of 30 mismatch samples (tt, 27 C, 3.3 V, seed 11) was run for each width of M4, with the rest of the search's best sizing. The smallest width whose sigma/mean of VREF stays under 0.7 x 0.1 and whose bounds are missed by no more than the search's own (width 16 um) is kept: W4 = 16 um.

.. list-table::
   :header-rows: 1

   * - W4 (um)
     - sigma/mean
     - mean VREF (mV)
     - bound penalty
     - score
   * - 0.42
     - 0.0139
     - 73.7
     - 2.16e+03
     - 7.09e+03
   * - 1
     - 0.00921
     - 81.3
     - 1.93e+03
     - 5.29e+03
   * - 2
     - 0.00718
     - 93.5
     - 1.59e+03
     - 3.47e+03
   * - 4
     - 0.00599
     - 106
     - 1.28e+03
     - 2.26e+03
   * - 8
     - 0.00522
     - 118
     - 952
     - 1.43e+03
   * - 16
     - 0.00466
     - 129
     - 865
     - 1.13e+03
   * - 32
     - 0.00423
     - 141
     - 858
     - 1.39e+03

CO, CR and supply rejection
---------------------------

Each pair of CO and CR, in units of 30 x 30 um of cap_mim_m3_1 (1.8 pF), was run in .ac from 1 Hz to 10 kHz at 3.3 V and 27 C with every pocket diode, and with c2 = 0.251 % of C(VREF) from VDD to VREF, half of the -46 dB budget. The smallest pair that holds the budget at tt, ss and ff is CO = 4 and CR = 4 units.

.. list-table::
   :header-rows: 1

   * - case
     - CO / CR units
     - corner
     - worst VREF/VDD (dB)
     - VO/VDD at 10 kHz (dB)
     - VREF/VO at 10 kHz (dB)
   * - chosen
     - 4 / 4
     - tt
     - -47.1
     - -25.3
     - -21.8
   * - chosen
     - 4 / 4
     - ss
     - -46.2
     - -24.5
     - -21.6
   * - chosen
     - 4 / 4
     - ff
     - -48.1
     - -26.2
     - -22
   * - without CO
     - 0 / 4
     - tt
     - -35.3
     - -7.48
     - -27.8
   * - without CO
     - 0 / 4
     - ss
     - -34.3
     - -7.68
     - -26.6
   * - without CO
     - 0 / 4
     - ff
     - -36.4
     - -7.21
     - -29.2

Start-up
--------

The settle time runs from the end of a 100 us ramp of VDD to 3.3 V until VREF stays within 1 % of its operating point, in a transient of 5 s. The estimate is C x V / I at each node, with the node capacitance at 10 kHz and the branch currents of the sweep.

.. list-table::
   :header-rows: 1

   * - run
     - settle (ms)
     - VREF (mV)
   * - tt 27 C
     - 99.6
     - 127
   * - ss 27 C
     - 153
     - 134
   * - ff 27 C
     - 65.8
     - 120
   * - ss 0 C
     - 1.75e+03
     - 135

.. list-table::
   :header-rows: 1

   * - estimate
     - VO (ms)
     - VP (ms)
     - VREF (ms)
     - sum (ms)
   * - ss 27 C
     - 67.6
     - 38.4
     - 280
     - 386
   * - ss 0 C
     - 543
     - 283
     - 3.74e+03
     - 4.56e+03

A start-up of a second or more is a design error, and it is seen at ss 0 C.

gmin
----

The operating point at tt, 27 C and 3.3 V was rerun at ten times lower gmin: VREF moved by 1 uV and the current by 0.0169 %.

Search
------

Each configuration was searched from the same start point with a (mu + lambda) search on a fixed grid of widths and lengths, 6 generations of 24 candidates. The kept configuration was then searched on from the leaders of its variant search for 12 generations of 32: 416 candidates in all, of which 0 did not converge and were dropped. The score is the worst box TC over tt, ss and ff, plus for each bound a penalty for every doubling of its relative miss: 3000 ppm/C for the VO floor and ceiling and the current bounds, 1000 for LS over 1000 ppm/V, 800 for VREF outside 80 to 200 mV or VP outside 120 to 250 mV at 27 C, and 400 for each of the two leakage bounds. The leakage bounds weigh least because in an earlier run of ``make sizing`` that weighted every bound at 2000, the best point of every configuration missed the hot leakage share by nine times or more, and the weight drove VREF of the kept point to 26 mV and its box TC to 661 to 1180 ppm/C.
