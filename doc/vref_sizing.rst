Sizing of the voltage reference
================================

The reference follows "A 0.4 V, 19 pW Subthreshold Voltage Reference Generator Using Separate Line Sensitivity and Temperature Coefficient Correction Stages" (sections 2, 3 and 5), ported to SKY130. The sizing is found by simulation of a generated netlist of the whole reference, in which every transistor carries the junction areas that the layout generator draws, every deep n-well pocket has its p-well and substrate diodes on its named net, and stage two is the load of stage one. The junction areas come from the geometry of the device and stacked-array primitives, and the pocket areas from ``mallard_cells.pocket``, whose drawing is still to be built and checked in DRC. The kept sizes are written to ``cells/vref/sizing.json``.

This page is written by ``make sizing`` (``python -m mallard_cells.sizing``), and every figure on it was made by that command in one run of 18.4 minutes with 8 workers, seed 1. Its ngspice runs use gmin = 1e-15, one thread each, in a run folder for each job under ``build/sizing``.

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
     - 190
     - not met
   * - tc at ss
     - 150 ppm/C
     - 194
     - not met
   * - tc at ff
     - 150 ppm/C
     - 199
     - not met
   * - ls at tt
     - 1000 ppm/V
     - 600
     - met
   * - ls at ss
     - 1000 ppm/V
     - 653
     - met
   * - ls at ff
     - 1000 ppm/V
     - 520
     - met
   * - psrr at tt
     - -40 dB
     - -47.3
     - met
   * - psrr at ss
     - -40 dB
     - -46.3
     - met
   * - psrr at ff
     - -40 dB
     - -48.3
     - met
   * - supply_current at tt
     - 1 nA
     - 0.113
     - met
   * - supply_current at ss
     - 1 nA
     - 0.0521
     - met
   * - supply_current at ff
     - 1 nA
     - 0.241
     - met
   * - mc_vref at tt
     - 0.1
     - 0.00694
     - met
   * - area (devices, rings and pockets, no routing)
     - 8000 um2
     - 4182
     - met
   * - tc_wide at tt (stretch)
     - 150 ppm/C
     - 300
     - not met
   * - tc_wide at ss (stretch)
     - 150 ppm/C
     - 304
     - not met
   * - tc_wide at ff (stretch)
     - 150 ppm/C
     - 291
     - not met
   * - startup at tt 27 C (stretch)
     - 10 ms
     - 80.8
     - not met
   * - startup at ss 27 C (stretch)
     - 10 ms
     - 134
     - not met
   * - startup at ff 27 C (stretch)
     - 10 ms
     - 57.6
     - not met
   * - startup at ss 0 C (stretch)
     - 10 ms
     - 1.48e+03
     - not met

Not met on the generated netlist: tc at tt, tc at ss, tc at ff, tc_wide at tt (stretch), tc_wide at ss (stretch), tc_wide at ff (stretch), startup at tt 27 C (stretch), startup at ss 27 C (stretch), startup at ff 27 C (stretch), startup at ss 0 C (stretch). The best figures found are those above, and the search that found them is described below.

Kept sizes
----------

Variant C, with the stage-one pockets on vdd. L15 = 0.725 um.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drawn as
   * - M15
     - nfet_g5v0d10v5
     - 240
     - 0.725
     - 4 fingers
   * - M14
     - nfet_g5v0d10v5
     - 0.42
     - 20
     - stack of 4 x 5 um
   * - M12
     - nfet_g5v0d10v5
     - 1
     - 0.5
     - 1 finger
   * - M11
     - nfet_g5v0d10v5
     - 2
     - 1
     - 1 finger
   * - M13
     - nfet_g5v0d10v5
     - 0.5
     - 1
     - 1 finger
   * - M2
     - nfet_01v8
     - 64
     - 0.5
     - 4 fingers
   * - M1
     - nfet_01v8
     - 0.42
     - 20
     - stack of 4 x 5 um
   * - M4
     - nfet_01v8
     - 8
     - 20
     - stack of 4 x 5 um
   * - M3
     - nfet_g5v0d10v5
     - 255.99
     - 5
     - 7 fingers
   * - CO
     - cap_mim_m3_1
     - 30
     - 30
     - 4 units
   * - CR
     - cap_mim_m3_1
     - 30
     - 30
     - 1 units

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

With the document's C1 = -3.64 and the extracted n14 = 1.4, n15 = 2.19 and lambda_D of M12 at 0.5 um of 32.1 mV/V, equation 18 gives L15 = 0.678 um, and the variants were searched with L15 = 0.68 um. The kept variant has X = I13/I15 from 0.448 to 0.525 over 1.2 to 3.3 V (tt, 27 C, stage two connected), and the least-squares fit of ln(1 - X) = C1 X + C2 over that range gives C1 = -1.95 and C2 = 0.282 (R2 = 1), against the document's C1 = -3.64 and C2 = 0.98, printed for comparison only.

X is read from the simulated currents of the generated netlist, with stage two connected, so I15 = I14 + I13 + I2 + I4 holds at every point. The weak-inversion solver of equations 11 to 17 in ``mallard_cells.sizing.equations`` is tested but is not used for the sizing. Note that a fit of ln(1 - X) over the document's own range of 0.57 to 0.85 gives C1 = -3.64 and C2 = 1.30 (``tests/test_sizing_equations.py``), so the document's C2 = 0.98 does not follow from its range.

With the refitted C1, equation 18 asks lambda_D of M15 to be 1/2.48 of that of M12, 12.9 mV/V, which the DIBL table puts at L15 = 0.725 um. The study then keeps L15 = 0.725 um.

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
     - -7.4 mV
     - 0.428 V
     - 1.95e+03 / 2.88e+03 / 1.36e+03
     - 594 / 617 / 614
     - 30 / 10.9 / 85.7
     - 1487
     - none
     - 168 (0 not converged)
   * - B/vdd
     - 102.4 mV
     - 0.486 V
     - 845 / 1.41e+03 / 1.48e+03
     - 567 / 568 / 579
     - 180 / 80.9 / 397
     - 2067
     - vo 145 fF, vx 9.84 fF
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
     - 0.2 mV
     - 0.514 V
     - 214 / 193 / 226
     - 875 / 918 / 830
     - 116 / 52.1 / 258
     - 4300
     - vo 118 fF, vp 0 fF, vref 0 fF, vx 14.6 fF
     - 168 (0 not converged)
   * - C/source
     - 0.7 mV
     - 0.506 V
     - 234 / 277 / 219
     - 440 / 479 / 415
     - 115 / 51.5 / 257
     - 3075
     - vo 0 fF, vp 0 fF, vref 0 fF, vx 0 fF
     - 168 (0 not converged)

Kept: C/vdd. It holds the VO floor with 0.2 mV of margin and has the lowest score of the configurations that hold it (B/vdd, B/source, C/vdd, C/source).

Temperature compensation and K
------------------------------

Equation 8, rewritten with an n for each device and the source term of M2 (body at VP), gives K = 119 from the extracted alpha and n of M1 to M4 at tt (numeric zero of dVREF/dT of the same equations: 119), with Cox of 0.00832 and 0.00298 F/m2. M3 was swept over 17 widths from a quarter to four times the predicted width of 102 um on the generated netlist. The lowest box TC falls at K = 50 at tt, 50 at ss and 50 at ff, and the lowest worst-corner TC at K = 50. The check holds the predicted and swept K within a factor of 2; the ratio is 2.38, so they do not agree. The kept K is 47.6, the sweep point (or the search's own width) with the lowest score. The document's 3.83 against 3.87 is context only.

Equation 8 takes every n as constant over temperature, while the extracted n of M3's geometry (nfet_g5v0d10v5, L = 5 um) runs from 1.81 at -20 C to 1.37 at 85 C at tt. That is a likely part of the gap; it was not isolated by a run.

Even at its own best K, each corner keeps a box TC of 175 ppm/C at tt, 210 at ss and 182 at ff over this sweep, so no width of M3 alone, and so no trim of M3, brings the tc row under its limit at these sizes of M1, M2 and M4; what is left is the curvature of VREF over temperature.

.. list-table::
   :header-rows: 1

   * - W3 (um)
     - K
     - TC tt (ppm/C)
     - TC ss
     - TC ff
     - score
   * - 25.6
     - 476
     - 1.11e+03
     - 1.14e+03
     - 1.12e+03
     - 2.79e+03
   * - 30.5
     - 400
     - 1.03e+03
     - 1.06e+03
     - 1.04e+03
     - 2.69e+03
   * - 36.2
     - 336
     - 945
     - 974
     - 960
     - 2.59e+03
   * - 43.1
     - 283
     - 862
     - 889
     - 876
     - 2.48e+03
   * - 51.2
     - 238
     - 775
     - 802
     - 790
     - 2.38e+03
   * - 60.9
     - 200
     - 686
     - 710
     - 700
     - 2.28e+03
   * - 72.5
     - 168
     - 593
     - 617
     - 607
     - 2.18e+03
   * - 86.2
     - 141
     - 565
     - 607
     - 564
     - 2.01e+03
   * - 102
     - 119
     - 481
     - 524
     - 475
     - 1.91e+03
   * - 122
     - 100
     - 381
     - 418
     - 376
     - 1.84e+03
   * - 145
     - 84.1
     - 305
     - 339
     - 299
     - 1.76e+03
   * - 172
     - 70.7
     - 279
     - 323
     - 263
     - 1.63e+03
   * - 205
     - 59.5
     - 197
     - 230
     - 185
     - 1.59e+03
   * - 244
     - 50
     - 175
     - 210
     - 182
     - 1.47e+03
   * - 290
     - 42.1
     - 243
     - 221
     - 255
     - 1.57e+03
   * - 345
     - 35.4
     - 309
     - 276
     - 330
     - 1.57e+03
   * - 410
     - 29.7
     - 393
     - 352
     - 423
     - 1.65e+03

Bounds of the search
--------------------

Each branch must carry at least 20 times the junction leakage of its nodes (well diodes included) at ss, 0 C and -20 C; the leakage at VP, VREF and VX must stay at or under 3 % of the branch at ss and 85 C; the current must lie from 100 to 350 pA at tt, 27 C and 3.3 V and under 1 nA at ff; VO must hold its floor and ceiling. The kept sizing misses branch_over_leakage and hot_leakage_share, with the figures in the table below.

.. list-table::
   :header-rows: 1

   * - bound
     - figure
     - limit
     - where
     - state
   * - branch_over_leakage
     - 11.5
     - 20
     - ss, vref at -20 C, 3.3 V
     - not met
   * - hot_leakage_share
     - 0.185
     - 0.03
     - ss, 85 C, vref at 1.2 V
     - not met
   * - current_typical_low
     - 1.13e-10
     - 1e-10
     - tt, 27 C, 3.3 V
     - met
   * - current_typical_high
     - 1.13e-10
     - 3.5e-10
     - tt, 27 C, 3.3 V
     - met
   * - current_fast
     - 2.41e-10
     - 1e-09
     - ff, 27 C, 3.3 V
     - met
   * - vo_floor
     - 0.0427
     - 0
     - ss, 0 C, 1.2 V (VO less VP + 4 kT/q + 50 mV)
     - met
   * - vo_ceiling
     - 0.574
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
     - 0.143
     - 0.00936
     - 15.3
   * - vo
     - 0
     - M14
     - 1.19
     - 0.0124
     - 96.3
   * - vo
     - 85
     - M14
     - 299
     - 210
     - 1.43
   * - vp
     - -20
     - M1
     - 0.0557
     - 0.00106
     - 52.6
   * - vp
     - 0
     - M1
     - 0.359
     - 0.00217
     - 166
   * - vp
     - 85
     - M1
     - 114
     - 20
     - 5.71
   * - vx
     - -20
     - M11
     - 0.54
     - 0.00634
     - 85.2
   * - vx
     - 0
     - M11
     - 3.2
     - 0.00633
     - 506
   * - vx
     - 85
     - M11
     - 632
     - 0.816
     - 774
   * - vref
     - -20
     - M3
     - 0.0155
     - 0.00134
     - 11.5
   * - vref
     - 0
     - M3
     - 0.146
     - 0.0021
     - 69.3
   * - vref
     - 85
     - M3
     - 150
     - 27.3
     - 5.48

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
     - 120
     - met
   * - VP at tt, 27 C
     - 120 to 250 mV
     - 252
     - not met
   * - current at tt, 27 C, 3.3 V
     - 100 to 350 pA
     - 113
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
     - 0.409
     - 224
     - 121
     - 8.53
   * - tt
     - 0
     - 3.3
     - 0.423
     - 224
     - 122
     - 14.5
   * - tt
     - 27
     - 1.2
     - 0.456
     - 252
     - 120
     - 66.9
   * - tt
     - 27
     - 3.3
     - 0.476
     - 252
     - 120
     - 113
   * - tt
     - 85
     - 1.2
     - 0.539
     - 320
     - 121
     - 2.09e+03
   * - tt
     - 85
     - 3.3
     - 0.576
     - 320
     - 121
     - 3.39e+03
   * - ss
     - 0
     - 1.2
     - 0.418
     - 231
     - 129
     - 3.76
   * - ss
     - 0
     - 3.3
     - 0.435
     - 231
     - 129
     - 6.37
   * - ss
     - 27
     - 1.2
     - 0.459
     - 259
     - 128
     - 31.1
   * - ss
     - 27
     - 3.3
     - 0.482
     - 260
     - 128
     - 52.1
   * - ss
     - 85
     - 1.2
     - 0.511
     - 329
     - 129
     - 1.13e+03
   * - ss
     - 85
     - 3.3
     - 0.564
     - 330
     - 130
     - 1.77e+03
   * - ff
     - 0
     - 1.2
     - 0.393
     - 215
     - 113
     - 18.9
   * - ff
     - 0
     - 3.3
     - 0.404
     - 215
     - 113
     - 32.3
   * - ff
     - 27
     - 1.2
     - 0.446
     - 243
     - 112
     - 142
   * - ff
     - 27
     - 3.3
     - 0.461
     - 244
     - 112
     - 241
   * - ff
     - 85
     - 1.2
     - 0.546
     - 310
     - 113
     - 3.91e+03
   * - ff
     - 85
     - 3.3
     - 0.574
     - 310
     - 113
     - 6.51e+03

Mismatch and M4
---------------

A Monte Carlo of 30 mismatch samples (tt, 27 C, 3.3 V, seed 11) was run for each width of M4, with the rest of the search's best sizing. The smallest width whose sigma/mean of VREF stays under 0.7 x 0.1 and whose bounds are missed by no more than the search's own (width 8 um) is kept: W4 = 8 um.

.. list-table::
   :header-rows: 1

   * - W4 (um)
     - sigma/mean
     - mean VREF (mV)
     - bound penalty
     - score
   * - 0.42
     - 0.0156
     - 76.8
     - 2.18e+03
     - 6.11e+03
   * - 1
     - 0.0112
     - 84.2
     - 1.97e+03
     - 4.55e+03
   * - 2
     - 0.00915
     - 96.3
     - 1.68e+03
     - 3.04e+03
   * - 4
     - 0.00784
     - 109
     - 1.44e+03
     - 2.01e+03
   * - 8
     - 0.00694
     - 120
     - 1.25e+03
     - 1.46e+03

CO, CR and supply rejection
---------------------------

Each pair of CO and CR, in units of 30 x 30 um of cap_mim_m3_1 (1.8 pF), was run in .ac from 1 Hz to 10 kHz at 3.3 V and 27 C with every pocket diode, and with c2 = 0.251 % of C(VREF) from VDD to VREF, half of the -46 dB budget. The smallest pair that holds the budget at tt, ss and ff is CO = 4 and CR = 1 units.

.. list-table::
   :header-rows: 1

   * - case
     - CO / CR units
     - corner
     - worst VREF/VDD (dB)
     - VO/VDD at 10 kHz (dB)
     - VREF/VO at 10 kHz (dB)
   * - chosen
     - 4 / 1
     - tt
     - -47.3
     - -30.7
     - -16.6
   * - chosen
     - 4 / 1
     - ss
     - -46.3
     - -29.7
     - -16.6
   * - chosen
     - 4 / 1
     - ff
     - -48.3
     - -31.8
     - -16.5
   * - without CO
     - 0 / 1
     - tt
     - -31.6
     - -8.27
     - -23.3
   * - without CO
     - 0 / 1
     - ss
     - -30.6
     - -8.43
     - -22.1
   * - without CO
     - 0 / 1
     - ff
     - -32.8
     - -8.03
     - -24.7

Start-up
--------

The settle time runs from the end of a 100 us ramp of VDD to 3.3 V until VREF stays within 1 % of its operating point, in a transient of 5 s. The estimate is C x V / I at each node, with the node capacitance at 10 kHz and the branch currents of the sweep.

.. list-table::
   :header-rows: 1

   * - run
     - settle (ms)
     - VREF (mV)
   * - tt 27 C
     - 80.8
     - 120
   * - ss 27 C
     - 134
     - 128
   * - ff 27 C
     - 57.6
     - 112
   * - ss 0 C
     - 1.48e+03
     - 129

.. list-table::
   :header-rows: 1

   * - estimate
     - VO (ms)
     - VP (ms)
     - VREF (ms)
     - sum (ms)
   * - ss 27 C
     - 174
     - 36.2
     - 242
     - 452
   * - ss 0 C
     - 1.31e+03
     - 269
     - 3.3e+03
     - 4.88e+03

A start-up of a second or more is a design error, and it is seen at ss 0 C.

gmin
----

The operating point at tt, 27 C and 3.3 V was rerun at ten times lower gmin: VREF moved by 5 uV and the current by 0.0115 %.

Search
------

Each configuration was searched from the same start point with a (mu + lambda) search on a fixed grid of widths and lengths, 6 generations of 24 candidates. The kept configuration was then searched on from the leaders of its variant search for 12 generations of 32: 416 candidates in all, of which 0 did not converge and were dropped. The score is the worst box TC over tt, ss and ff, plus for each bound a penalty for every doubling of its relative miss: 3000 ppm/C for the VO floor and ceiling and the current bounds, 1000 for LS over 1000 ppm/V, 800 for VREF outside 80 to 200 mV or VP outside 120 to 250 mV at 27 C, and 400 for each of the two leakage bounds. The leakage bounds weigh least because in an earlier run of ``make sizing`` that weighted every bound at 2000, the best point of every configuration missed the hot leakage share by nine times or more, and the weight drove VREF of the kept point to 26 mV and its box TC to 661 to 1180 ppm/C.
