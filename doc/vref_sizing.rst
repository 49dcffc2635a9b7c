Sizing of the voltage reference
================================

The reference follows "A 0.4 V, 19 pW Subthreshold Voltage Reference Generator Using Separate Line Sensitivity and Temperature Coefficient Correction Stages" (sections 2, 3 and 5), ported to SKY130. The sizing is found by simulation of a generated netlist of the whole reference, in which every transistor carries the junction areas that the layout generator draws, every deep n-well pocket has its p-well and substrate diodes on its named net, and stage two is the load of stage one. The junction areas come from the geometry of the device and stacked-array primitives, and the pocket areas from ``mallard_cells.pocket``, whose drawing is still to be built and checked in DRC. The kept sizes are written to ``cells/vref/sizing.json``.

The temperature coefficient must hold against the layout, whose junctions will not be exactly those of the table. The search therefore judges each candidate with every junction that leaks into VP or VREF scaled by 0.8, 1, 1.2, and keeps the worst box TC over those scales and tt, ss and ff. The design target on that figure is 135 ppm/C. A junction leaks into the net on its p side when that net is a p-well, so the scaled set holds the diffusions on VP and VREF, the drains and dummies of M2 and M4 inside the p-wells on VP and VREF, and the p-well diodes of the stage-two pocket.

This page is written by ``make sizing`` (``python -m mallard_cells.vref.sizing``), and every figure on it was made by that command in one run of 58.4 minutes with 8 workers, seed 1. Its ngspice runs use gmin = 1e-15, one thread each, in a run folder for each job under ``build/sizing``.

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
     - 144
     - met
   * - tc at ss
     - 150 ppm/C
     - 148
     - met
   * - tc at ff
     - 150 ppm/C
     - 140
     - met
   * - tc at tt, junctions into VP and VREF at 0.8 to 1.2
     - 150 ppm/C
     - 164
     - not met
   * - tc at ss, junctions into VP and VREF at 0.8 to 1.2
     - 150 ppm/C
     - 169
     - not met
   * - tc at ff, junctions into VP and VREF at 0.8 to 1.2
     - 150 ppm/C
     - 174
     - not met
   * - ls at tt
     - 1000 ppm/V
     - 460
     - met
   * - ls at ss
     - 1000 ppm/V
     - 483
     - met
   * - ls at ff
     - 1000 ppm/V
     - 497
     - met
   * - psrr at tt, both paths, MIM high and low
     - -40 dB
     - -46.8
     - met
   * - psrr at ss, both paths, MIM high and low
     - -40 dB
     - -45.8
     - met
   * - psrr at ff, both paths, MIM high and low
     - -40 dB
     - -47.9
     - met
   * - supply_current at tt
     - 1 nA
     - 0.129
     - met
   * - supply_current at ss
     - 1 nA
     - 0.0594
     - met
   * - supply_current at ff
     - 1 nA
     - 0.283
     - met
   * - mc_vref at tt
     - 0.1
     - 0.00425
     - met
   * - area (floorplan estimate)
     - 8000 um2
     - 7175
     - met
   * - tc_wide at tt (stretch)
     - 150 ppm/C
     - 218
     - not met
   * - tc_wide at ss (stretch)
     - 150 ppm/C
     - 223
     - not met
   * - tc_wide at ff (stretch)
     - 150 ppm/C
     - 200
     - not met
   * - startup at tt 27 C (stretch)
     - 10 ms
     - 96.9
     - not met
   * - startup at ss 27 C, MIM high (stretch)
     - 10 ms
     - 172
     - not met
   * - startup at ff 27 C, MIM low (stretch)
     - 10 ms
     - 57.1
     - not met
   * - startup at ss 0 C, MIM high (stretch)
     - 10 ms
     - 1.92e+03
     - not met

Not met on the generated netlist: tc at tt, junctions into VP and VREF at 0.8 to 1.2, tc at ss, junctions into VP and VREF at 0.8 to 1.2, tc at ff, junctions into VP and VREF at 0.8 to 1.2, tc_wide at tt (stretch), tc_wide at ss (stretch), tc_wide at ff (stretch), startup at tt 27 C (stretch), startup at ss 27 C, MIM high (stretch), startup at ff 27 C, MIM low (stretch), startup at ss 0 C, MIM high (stretch). The best figures found are those above, and the search that found them is described below.

Kept sizes
----------

Variant C, with the stage-one pockets on vdd. L15 = 0.68 um.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drawn as
   * - M15
     - nfet_g5v0d10v5
     - 360
     - 0.68
     - 6 fingers
   * - M14
     - nfet_g5v0d10v5
     - 2
     - 20
     - stack of 4 x 5 um
   * - M12
     - nfet_g5v0d10v5
     - 4
     - 0.5
     - 1 finger
   * - M11
     - nfet_g5v0d10v5
     - 1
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
     - 0.8
     - 20
     - stack of 4 x 5 um
   * - M4
     - nfet_01v8
     - 16
     - 20
     - stack of 4 x 5 um
   * - M3
     - nfet_g5v0d10v5
     - 410.74
     - 5
     - 11 fingers
   * - CO
     - cap_mim_m3_1
     - 30
     - 30
     - 4 units
   * - CR
     - cap_mim_m3_1
     - 30
     - 30
     - 3 units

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

With the document's C1 = -3.64 and the extracted n14 = 1.4, n15 = 2.19 and lambda_D of M12 at 0.5 um of 32.1 mV/V, equation 18 gives L15 = 0.678 um, and the variants were searched with L15 = 0.68 um. The kept variant has X = I13/I15 from 0.696 to 0.751 over 1.2 to 3.3 V (tt, 27 C, stage two connected), and the least-squares fit of ln(1 - X) = C1 X + C2 over that range gives C1 = -3.63 and C2 = 1.34 (R2 = 0.999), against the document's C1 = -3.64 and C2 = 0.98, printed for comparison only.

X is read from the simulated currents of the generated netlist, with stage two connected, so I15 = I14 + I13 + I2 + I4 holds at every point. The weak-inversion solver of equations 11 to 17 in ``mallard_cells.vref.sizing.equations`` is tested but is not used for the sizing. Note that a fit of ln(1 - X) over the document's own range of 0.57 to 0.85 gives C1 = -3.64 and C2 = 1.30 (``tests/test_sizing_equations.py``), so the document's C2 = 0.98 does not follow from its range.

With the refitted C1, equation 18 asks lambda_D of M15 to be 1/2.09 of that of M12, 15.3 mV/V, which the DIBL table puts at L15 = 0.678 um. The study then keeps L15 = 0.68 um.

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

Each configuration was searched from the same start with the same grid. The table gives the best candidate of each that holds the VO floor, or its best candidate where none does. In an earlier run that compared each configuration by its best candidate alone, the best of C/vdd missed the floor and B/vdd, whose best candidate had a box TC of 825 to 1700 ppm/C, was kept. The VO floor is VO less (VP + 4 kT/q + 50 mV) at ss, 0 C and 1.2 V, and the coupling is the capacitance of the well diodes from VDD onto each net at tt, 27 C and 3.3 V.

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
     - -15.0 mV
     - 0.391 V
     - 1.07e+03 / 1.25e+03 / 1.77e+03
     - 1.44e+03 / 1.47e+03 / 1.49e+03
     - 28 / 12.4 / 63.8
     - 1836
     - none
     - 168 (0 not converged)
   * - B/vdd
     - 112.7 mV
     - 0.562 V
     - 876 / 1.54e+03 / 1.58e+03
     - 1.04e+03 / 903 / 1.17e+03
     - 290 / 110 / 780
     - 3002
     - vo 119 fF, vx 42.7 fF
     - 168 (0 not converged)
   * - B/source
     - 83.2 mV
     - 0.519 V
     - 804 / 1.53e+03 / 1.61e+03
     - 1.09e+03 / 1.01e+03 / 1.12e+03
     - 113 / 51.6 / 244
     - 2490
     - vo 0 fF, vx 0 fF
     - 168 (0 not converged)
   * - C/vdd
     - 17.9 mV
     - 0.503 V
     - 145 / 154 / 143
     - 431 / 456 / 435
     - 202 / 89.9 / 435
     - 4638
     - vo 145 fF, vp 0 fF, vref 0 fF, vx 14.5 fF
     - 168 (0 not converged)
   * - C/source
     - 2.4 mV
     - 0.452 V
     - 174 / 192 / 165
     - 455 / 469 / 465
     - 182 / 81.5 / 401
     - 4490
     - vo 0 fF, vp 0 fF, vref 0 fF, vx 0 fF
     - 168 (0 not converged)

Kept: C/vdd. It holds the VO floor with 17.9 mV of margin and has the lowest score of the configurations that hold it (B/vdd, B/source, C/vdd, C/source).

Temperature compensation and K
------------------------------

Equation 8, rewritten with an n for each device and the source term of M2 (body at VP), takes alpha and n of M1 to M4 as the table draws them: each device with its total width, fingers, rows and series count, swept at its own source-to-body voltage, with its junctions shrunk to 0.1 % so that the sweep reads the channel. Both are read at the device's own current at 27 C and 3.3 V on the generated netlist: n is the log slope there, and alpha the slope over -20 to 85 C of VGS at that current. The thick device's n is far from constant (at tt and 27 C it runs from about 1.15 below 1 pA per square to 2.2 at 100 nA per square), so a threshold read at a fixed density would carry the slope of another current into alpha. Because each threshold is read at the operating current, the prefactor of equation 8 is the sizing's own K, and its exponent, (alpha4/n4 - alpha3/n3 - m (alpha1/n1 - alpha2/n2)) q/k, gives the factor by which K must change to zero dVREF/dT at 27 C, to first order. The devices are those of the sizing that the search and the width of M4 left, before M3 was swept.

.. list-table::
   :header-rows: 1

   * - corner
     - device
     - W (um)
     - L (um)
     - fingers
     - rows
     - series
     - current (pA)
     - pA per square
     - VT (V)
     - alpha (mV/C)
     - n
   * - tt
     - M1
     - 0.8
     - 20
     - 1
     - 1
     - 4
     - 9.05
     - 226
     - 0.2649
     - -1.61
     - 1.473
   * - tt
     - M2
     - 128.03
     - 0.5
     - 7
     - 1
     - 1
     - 9.01
     - 0.0352
     - 0.001519
     - -2.6
     - 1.442
   * - tt
     - M3
     - 384
     - 5
     - 10
     - 2
     - 1
     - 6.31
     - 0.0822
     - 0.1312
     - -2.61
     - 1.173
   * - tt
     - M4
     - 16
     - 20
     - 1
     - 1
     - 4
     - 6.3
     - 7.87
     - 0.1345
     - -2.04
     - 1.419
   * - ss
     - M1
     - 0.8
     - 20
     - 1
     - 1
     - 4
     - 5.81
     - 145
     - 0.269
     - -1.65
     - 1.469
   * - ss
     - M2
     - 128.03
     - 0.5
     - 7
     - 1
     - 1
     - 5.77
     - 0.0225
     - 0.001253
     - -2.65
     - 1.441
   * - ss
     - M3
     - 384
     - 5
     - 10
     - 2
     - 1
     - 3.96
     - 0.0515
     - 0.1377
     - -2.65
     - 1.167
   * - ss
     - M4
     - 16
     - 20
     - 1
     - 1
     - 4
     - 3.94
     - 4.93
     - 0.1323
     - -2.1
     - 1.418
   * - ff
     - M1
     - 0.8
     - 20
     - 1
     - 1
     - 4
     - 14.1
     - 353
     - 0.2609
     - -1.56
     - 1.477
   * - ff
     - M2
     - 128.03
     - 0.5
     - 7
     - 1
     - 1
     - 14.1
     - 0.055
     - 0.00185
     - -2.54
     - 1.443
   * - ff
     - M3
     - 384
     - 5
     - 10
     - 2
     - 1
     - 10.1
     - 0.131
     - 0.1248
     - -2.57
     - 1.181
   * - ff
     - M4
     - 16
     - 20
     - 1
     - 1
     - 4
     - 10.1
     - 12.6
     - 0.1368
     - -1.99
     - 1.42

M3 was swept over 21 widths from a quarter to four times the width that K at tt predicts (216 um), in steps of up to 1.182, and then again in steps of 2 % over one coarse step either side of the best robust point and of the lowest TC at each corner, with the drawn junctions and with the leakage off. Equation 8 has no junctions, so the swept K that the check holds it to is the K of the lowest box TC at each corner with the leakage off; the optimum with the drawn junctions and the K at which the slope of VREF at 27 C changes sign (leakage off) are given beside it. The check holds predicted and swept K within a factor of 1.25 either way. The document's 3.83 against 3.87 is context only.

.. list-table::
   :header-rows: 1

   * - corner
     - K of the sizing
     - exponent
     - K of equation 8
     - swept K, leakage off
     - sweep step there
     - predicted / swept
     - within 1.25
     - swept K, drawn junctions
     - predicted / swept there
     - K of zero slope at 27 C
   * - tt
     - 66.68
     - 0.5741
     - 118.4
     - 88.86
     - 1.009
     - 1.332
     - does not agree
     - 66.15
     - 1.79
     - 116.9
   * - ss
     - 66.68
     - 0.6133
     - 123.1
     - 104.1
     - 1.011
     - 1.183
     - agrees
     - 69.43
     - 1.773
     - 130
   * - ff
     - 66.68
     - 0.5077
     - 110.8
     - 76.67
     - 1.009
     - 1.445
     - does not agree
     - 61.11
     - 1.813
     - 103.1

The check misses at tt and ff (1.33, 1.45) and holds elsewhere. Against the K at which the slope of VREF at 27 C changes sign, which is the condition that equation 8 solves, the prediction is 1.01 at tt, 0.947 at ss, 1.07 at ff times the simulated value; the lowest box TC from 0 to 85 C falls at a lower K, where the curvature of VREF balances the slope over the box.

The kept K is 62.3, the point of the sweep (or the mismatch run's own width) with the lowest score. The lowest worst TC over the junction scales falls at K = 64.1.

.. list-table::
   :header-rows: 1

   * - W3 (um)
     - sweep
     - K
     - TC tt (ppm/C)
     - TC ss
     - TC ff
     - TC off tt
     - TC off ss
     - TC off ff
     - worst at 0.8 to 1.2
     - area (um2)
     - score
   * - 54.07
     - coarse
     - 473.5
     - 938.1
     - 925.3
     - 983.9
     - 681
     - 580.9
     - 793.6
     - 1050
     - 4527
     - 1.071e+04
   * - 63.92
     - coarse
     - 400.6
     - 862.1
     - 845.2
     - 909.2
     - 621.1
     - 523.6
     - 731
     - 971.7
     - 4904
     - 1.026e+04
   * - 75.56
     - coarse
     - 338.9
     - 783.9
     - 763.2
     - 832.7
     - 559.6
     - 464.6
     - 666.5
     - 892.1
     - 4922
     - 9772
   * - 89.32
     - coarse
     - 286.7
     - 742.9
     - 732.3
     - 782.8
     - 497.2
     - 404.5
     - 600.9
     - 844.4
     - 4983
     - 9324
   * - 105.59
     - coarse
     - 242.5
     - 665
     - 652.3
     - 705.4
     - 432
     - 341.9
     - 532.8
     - 764.4
     - 5231
     - 8754
   * - 124.82
     - coarse
     - 205.2
     - 574.4
     - 554.6
     - 618.1
     - 365.7
     - 278.8
     - 462.8
     - 672.7
     - 5120
     - 8088
   * - 147.56
     - coarse
     - 173.5
     - 491.1
     - 468.6
     - 535.5
     - 296.6
     - 213
     - 390.3
     - 587.6
     - 5320
     - 7349
   * - 174.44
     - coarse
     - 146.8
     - 434.1
     - 419.9
     - 470.3
     - 228.7
     - 153
     - 315.7
     - 522.9
     - 5213
     - 6610
   * - 203.98
     - fine
     - 125.5
     - 350.2
     - 330.7
     - 385.7
     - 173.5
     - 106
     - 251.3
     - 433.6
     - 5643
     - 5718
   * - 206.21
     - coarse
     - 124.2
     - 345.4
     - 325.9
     - 380.6
     - 169.9
     - 102.9
     - 247.1
     - 428.3
     - 5663
     - 5653
   * - 208.06
     - fine
     - 123.1
     - 341.2
     - 321.8
     - 376.3
     - 166.9
     - 100.3
     - 243.5
     - 423.8
     - 5680
     - 5596
   * - 212.23
     - fine
     - 120.7
     - 332.6
     - 313
     - 367.4
     - 160.5
     - 95.07
     - 235.7
     - 414.3
     - 5717
     - 5480
   * - 216.47
     - fine
     - 118.3
     - 323.9
     - 304
     - 358.5
     - 154.1
     - 89.78
     - 228.2
     - 404.8
     - 5756
     - 5359
   * - 220.8
     - fine
     - 116
     - 315.4
     - 295.2
     - 349.4
     - 147.8
     - 84.48
     - 220.8
     - 395.5
     - 5794
     - 5235
   * - 225.22
     - fine
     - 113.7
     - 306.8
     - 286.7
     - 340.3
     - 141.6
     - 79.46
     - 213.4
     - 386.1
     - 5827
     - 5108
   * - 229.72
     - fine
     - 111.5
     - 298.4
     - 278.2
     - 331.7
     - 135.6
     - 74.64
     - 206
     - 376.7
     - 5864
     - 4986
   * - 234.31
     - fine
     - 109.3
     - 290.4
     - 269.7
     - 323.2
     - 129.6
     - 69.86
     - 199
     - 367.9
     - 5911
     - 4860
   * - 239
     - fine
     - 107.1
     - 282.2
     - 261.3
     - 314.6
     - 124
     - 65.17
     - 192.1
     - 358.9
     - 5958
     - 4732
   * - 241.14
     - fine
     - 106.2
     - 298.9
     - 285.7
     - 325.7
     - 121.7
     - 63.4
     - 189.1
     - 372.6
     - 6179
     - 4826
   * - 243.78
     - coarse
     - 105
     - 294.6
     - 281.1
     - 321
     - 118.6
     - 60.96
     - 185.3
     - 367.8
     - 6219
     - 4755
   * - 245.96
     - fine
     - 104.1
     - 291
     - 277.6
     - 317.2
     - 116
     - 59.38
     - 182.3
     - 363.9
     - 6252
     - 4698
   * - 248.66
     - fine
     - 103
     - 286.7
     - 273.2
     - 312.7
     - 113
     - 61.89
     - 178.6
     - 359.1
     - 6282
     - 4631
   * - 250.88
     - fine
     - 102.1
     - 283.2
     - 269.7
     - 309.1
     - 110.4
     - 64.53
     - 175.5
     - 355.1
     - 6301
     - 4574
   * - 253.63
     - fine
     - 101
     - 279
     - 265.3
     - 304.8
     - 107.4
     - 67.15
     - 171.9
     - 350.3
     - 6324
     - 4505
   * - 255.9
     - fine
     - 100.1
     - 275.5
     - 261.7
     - 301.2
     - 105.1
     - 69.67
     - 168.9
     - 346.5
     - 6326
     - 4447
   * - 258.7
     - fine
     - 98.97
     - 271.4
     - 257.4
     - 296.8
     - 102.3
     - 72.09
     - 165.3
     - 341.9
     - 6326
     - 4378
   * - 261.01
     - fine
     - 98.1
     - 268
     - 253.9
     - 293.2
     - 99.97
     - 74.88
     - 162.4
     - 338.2
     - 6326
     - 4318
   * - 263.88
     - fine
     - 97.03
     - 263.9
     - 249.4
     - 288.8
     - 97.14
     - 77.47
     - 158.8
     - 333.6
     - 6327
     - 4245
   * - 266.23
     - fine
     - 96.19
     - 260.6
     - 246
     - 285.4
     - 94.87
     - 78.95
     - 155.9
     - 329.9
     - 6349
     - 4189
   * - 269.15
     - fine
     - 95.14
     - 256.3
     - 241.7
     - 281
     - 92.02
     - 82.35
     - 152.4
     - 325.3
     - 6377
     - 4115
   * - 271.56
     - fine
     - 94.3
     - 253
     - 238.5
     - 277.5
     - 89.71
     - 84.18
     - 149.8
     - 321.6
     - 6400
     - 4056
   * - 274.54
     - fine
     - 93.27
     - 248.8
     - 234.3
     - 273.1
     - 86.98
     - 87.8
     - 146.4
     - 317.1
     - 6428
     - 3980
   * - 276.99
     - fine
     - 92.44
     - 245.4
     - 230.9
     - 269.7
     - 84.91
     - 90
     - 143.7
     - 313.4
     - 6452
     - 3920
   * - 280.03
     - fine
     - 91.45
     - 229.4
     - 210
     - 256.6
     - 82.52
     - 92.9
     - 140.5
     - 298.2
     - 6472
     - 3726
   * - 282.53
     - fine
     - 90.62
     - 226.1
     - 206.5
     - 253.1
     - 80.37
     - 95.2
     - 137.8
     - 294.3
     - 6472
     - 3660
   * - 285.06
     - fine
     - 89.83
     - 222.9
     - 203.1
     - 249.7
     - 78.31
     - 98.24
     - 135.1
     - 290.8
     - 6497
     - 3596
   * - 285.63
     - fine
     - 89.66
     - 222.2
     - 202.3
     - 249
     - 77.85
     - 98.28
     - 134.5
     - 290
     - 6503
     - 3583
   * - 288.18
     - coarse
     - 88.86
     - 218.9
     - 198.8
     - 245.5
     - 77.51
     - 101.3
     - 131.8
     - 286.4
     - 6532
     - 3516
   * - 290.76
     - fine
     - 88.08
     - 215.7
     - 195.3
     - 242
     - 79.61
     - 104
     - 129.1
     - 282.8
     - 6561
     - 3450
   * - 291.34
     - fine
     - 87.88
     - 214.9
     - 194.5
     - 241.2
     - 80.43
     - 104.4
     - 128.4
     - 281.9
     - 6568
     - 3433
   * - 293.94
     - fine
     - 87.12
     - 211.7
     - 191.3
     - 237.8
     - 82.35
     - 107.3
     - 126
     - 278.3
     - 6597
     - 3367
   * - 296.57
     - fine
     - 86.34
     - 208.4
     - 188.1
     - 234.3
     - 84.63
     - 110.5
     - 123.5
     - 274.7
     - 6627
     - 3300
   * - 299.82
     - fine
     - 85.4
     - 204.3
     - 184.1
     - 230.4
     - 87.68
     - 114
     - 120.4
     - 270.2
     - 6661
     - 3222
   * - 302.51
     - fine
     - 84.65
     - 201.1
     - 180.8
     - 227.2
     - 90.43
     - 116.5
     - 118
     - 266.6
     - 6661
     - 3158
   * - 305.82
     - fine
     - 83.72
     - 197.4
     - 176.8
     - 223.2
     - 92.86
     - 119.7
     - 114.9
     - 262.1
     - 6661
     - 3077
   * - 308.56
     - fine
     - 82.99
     - 194.3
     - 173.5
     - 220
     - 95.6
     - 123
     - 112.4
     - 258.7
     - 6661
     - 3011
   * - 311.94
     - fine
     - 82.09
     - 190.6
     - 169.5
     - 216
     - 98.86
     - 126.8
     - 109.3
     - 254.6
     - 6661
     - 2929
   * - 314.73
     - fine
     - 81.36
     - 187.5
     - 166.2
     - 212.7
     - 101.2
     - 129.7
     - 106.8
     - 251.2
     - 6661
     - 2859
   * - 318.17
     - fine
     - 80.48
     - 183.8
     - 162.2
     - 208.8
     - 104.4
     - 133.4
     - 104
     - 247
     - 6661
     - 2774
   * - 321.02
     - fine
     - 79.76
     - 197.6
     - 182.2
     - 218.1
     - 106.8
     - 136.3
     - 101.8
     - 258.5
     - 6500
     - 2917
   * - 324.54
     - fine
     - 78.9
     - 194
     - 178.3
     - 214.1
     - 110.3
     - 140.5
     - 99.01
     - 254.4
     - 6536
     - 2834
   * - 327.44
     - fine
     - 78.21
     - 191
     - 175.1
     - 211
     - 113.1
     - 143.9
     - 96.76
     - 251.1
     - 6565
     - 2766
   * - 331.03
     - fine
     - 77.35
     - 187.3
     - 171.2
     - 207.2
     - 116.4
     - 147.4
     - 93.97
     - 247
     - 6601
     - 2684
   * - 333.99
     - fine
     - 76.67
     - 184.4
     - 168.2
     - 204.2
     - 119
     - 150.6
     - 91.69
     - 243.6
     - 6631
     - 2619
   * - 336.99
     - fine
     - 75.99
     - 181.4
     - 165.2
     - 201.3
     - 121.7
     - 153.8
     - 93.91
     - 240.3
     - 6661
     - 2553
   * - 337.65
     - fine
     - 75.83
     - 180.6
     - 164.5
     - 200.6
     - 122.4
     - 155.1
     - 94.38
     - 239.4
     - 6661
     - 2537
   * - 340.67
     - coarse
     - 75.17
     - 177.7
     - 161.7
     - 197.7
     - 125
     - 158.1
     - 96.73
     - 236.1
     - 6661
     - 2471
   * - 343.73
     - fine
     - 74.5
     - 174.8
     - 158.7
     - 194.7
     - 128.3
     - 162.1
     - 99.45
     - 232.7
     - 6661
     - 2402
   * - 344.4
     - fine
     - 74.34
     - 174.1
     - 158
     - 194
     - 129.2
     - 162.8
     - 99.77
     - 232
     - 6661
     - 2385
   * - 347.48
     - fine
     - 73.69
     - 171.4
     - 155
     - 191
     - 131.8
     - 166.2
     - 102.6
     - 228.9
     - 6661
     - 2316
   * - 350.6
     - fine
     - 73.03
     - 168.6
     - 152
     - 188
     - 134.6
     - 169.4
     - 105.3
     - 225.8
     - 6661
     - 2244
   * - 354.43
     - fine
     - 72.25
     - 165.3
     - 148.5
     - 184.4
     - 138.6
     - 174.3
     - 108.4
     - 222
     - 6661
     - 2157
   * - 357.61
     - fine
     - 71.61
     - 162.6
     - 145.5
     - 181.5
     - 142
     - 177.7
     - 111.1
     - 218.9
     - 6661
     - 2084
   * - 361.52
     - fine
     - 70.83
     - 147.9
     - 126.2
     - 169.3
     - 145.7
     - 182.2
     - 114.2
     - 205
     - 6874
     - 1810
   * - 364.76
     - fine
     - 70.19
     - 145
     - 123.2
     - 166.3
     - 148.7
     - 186.2
     - 117.1
     - 201.7
     - 6898
     - 1732
   * - 368.75
     - fine
     - 69.43
     - 141.5
     - 120.6
     - 163
     - 152.6
     - 191.6
     - 120.6
     - 197.8
     - 6928
     - 1639
   * - 372.06
     - fine
     - 68.81
     - 138.7
     - 122.7
     - 160.2
     - 155.8
     - 195.2
     - 123.2
     - 194.6
     - 6953
     - 1562
   * - 376.13
     - fine
     - 68.08
     - 135.3
     - 125.8
     - 156.8
     - 159.5
     - 200.1
     - 126.6
     - 190.7
     - 6983
     - 1467
   * - 379.5
     - fine
     - 67.47
     - 132.7
     - 128.4
     - 154
     - 162.3
     - 204.5
     - 129.6
     - 187.5
     - 7008
     - 1386
   * - 383.65
     - fine
     - 66.75
     - 129.5
     - 131.5
     - 150.7
     - 167
     - 210.3
     - 133.3
     - 183.9
     - 7039
     - 1287
   * - 387.09
     - fine
     - 66.15
     - 128.3
     - 134.4
     - 147.8
     - 170.9
     - 214.8
     - 136.4
     - 180.9
     - 7065
     - 1266
   * - 391.32
     - fine
     - 65.44
     - 131.5
     - 137.4
     - 144.4
     - 174.5
     - 220.1
     - 140.1
     - 177.3
     - 7096
     - 1263
   * - 394.83
     - fine
     - 64.86
     - 134.5
     - 140.4
     - 141.6
     - 178.2
     - 224.4
     - 143.2
     - 174.4
     - 7099
     - 1261
   * - 399.15
     - fine
     - 64.14
     - 138
     - 143.8
     - 138.1
     - 182.7
     - 229
     - 147
     - 170.7
     - 7099
     - 1258
   * - 402.73
     - coarse
     - 63.58
     - 137.9
     - 142.5
     - 146.1
     - 185.9
     - 234.4
     - 150.1
     - 180.5
     - 7123
     - 1216
   * - 407.13
     - fine
     - 62.9
     - 141
     - 145.3
     - 142.7
     - 190
     - 239.2
     - 153.7
     - 177
     - 7152
     - 1213
   * - 410.78
     - fine
     - 62.34
     - 143.9
     - 148.1
     - 140.1
     - 193.8
     - 243.2
     - 156.8
     - 174.1
     - 7175
     - 1210
   * - 419
     - fine
     - 61.11
     - 150
     - 153.4
     - 136
     - 202.3
     - 253.6
     - 164.5
     - 177.4
     - 7229
     - 1329
   * - 427.38
     - fine
     - 59.92
     - 156.4
     - 160.7
     - 142.6
     - 210.6
     - 264.4
     - 172.2
     - 184.8
     - 7283
     - 1572
   * - 435.93
     - fine
     - 58.74
     - 162
     - 166.5
     - 148.5
     - 218.9
     - 273.7
     - 179.7
     - 191.4
     - 7315
     - 1751
   * - 444.65
     - fine
     - 57.59
     - 171.2
     - 176.4
     - 156.1
     - 227.1
     - 283
     - 186.9
     - 202.5
     - 7313
     - 2051
   * - 453.54
     - fine
     - 56.45
     - 178.1
     - 182.5
     - 162.6
     - 236.1
     - 292.3
     - 194.7
     - 209
     - 7367
     - 2239
   * - 462.61
     - fine
     - 55.35
     - 184.9
     - 190.8
     - 169.9
     - 245.2
     - 302.6
     - 203
     - 219.1
     - 7421
     - 2474
   * - 471.86
     - fine
     - 54.27
     - 191.8
     - 198.6
     - 177.4
     - 255.1
     - 312.7
     - 211.7
     - 226.2
     - 7476
     - 2687
   * - 476.08
     - coarse
     - 53.79
     - 195.8
     - 202
     - 180.9
     - 259
     - 317
     - 215.5
     - 229.8
     - 7501
     - 2780
   * - 481.3
     - fine
     - 53.21
     - 196.4
     - 199.9
     - 182.7
     - 264.9
     - 323.3
     - 220.3
     - 228.3
     - 7501
     - 2685
   * - 562.8
     - coarse
     - 45.5
     - 260
     - 265.4
     - 245.2
     - 349.7
     - 407
     - 295.4
     - 299.4
     - 8228
     - 4392
   * - 665.32
     - coarse
     - 38.48
     - 340.3
     - 351.5
     - 324.4
     - 446
     - 501
     - 391.5
     - 398.6
     - 9045
     - 6129
   * - 786.5
     - coarse
     - 32.56
     - 445.5
     - 487.8
     - 423.1
     - 546.3
     - 598.2
     - 497.2
     - 522.5
     - 1.008e+04
     - 8191
   * - 929.77
     - coarse
     - 27.54
     - 563.1
     - 613.5
     - 536
     - 651.1
     - 701.2
     - 607.9
     - 640
     - 1.101e+04
     - 9700
   * - 1099.1
     - coarse
     - 23.3
     - 687.6
     - 747.2
     - 661.8
     - 760.1
     - 806.8
     - 723.2
     - 761
     - 1.216e+04
     - 1.113e+04
   * - 1299.3
     - coarse
     - 19.71
     - 811
     - 876.7
     - 787.3
     - 875.9
     - 919.8
     - 844.4
     - 881.2
     - 1.35e+04
     - 1.24e+04
   * - 1536
     - coarse
     - 16.67
     - 951.1
     - 1035
     - 928.5
     - 996.8
     - 1040
     - 972.1
     - 1055
     - 1.492e+04
     - 1.377e+04

Temperature coefficient against the layout
------------------------------------------

The kept sizing was run with every junction that leaks into VP or VREF at 0.8, 1, 1.2 of its drawn size, and once with those junctions shrunk to 0.1 % (leakage off). The worst box TC over the scales is 174.1 ppm/C, against the design target of 135 ppm/C and the row's 150 ppm/C: the target is missed.

.. list-table::
   :header-rows: 1

   * - corner
     - TC at 0.8 (ppm/C)
     - TC at 1 (ppm/C)
     - TC at 1.2 (ppm/C)
     - leakage off
     - worst
   * - tt
     - 158.6
     - 143.9
     - 164.2
     - 193.8
     - 164.2
   * - ss
     - 169.2
     - 148.1
     - 149.7
     - 243.2
     - 169.2
   * - ff
     - 139
     - 140.1
     - 174.1
     - 156.8
     - 174.1

The worst figure of 174.1 ppm/C is taken apart as follows. With the leakage off, the best corner keeps 156.8 ppm/C, the curvature of VREF over temperature. The other corners add 86.3 ppm/C to it with the leakage off (corner spread), and the leakage at 0.8 to 1.2 of the drawn junctions takes 69.08 ppm/C off, since M3's width was chosen with the junctions in place.

VREF against temperature at 3.3 V, with the leakage on (drawn junctions) and off:

.. list-table::
   :header-rows: 1

   * - temp (C)
     - tt off (mV)
     - tt on (mV)
     - ss off (mV)
     - ss on (mV)
     - ff off (mV)
     - ff on (mV)
   * - 0
     - 130.36
     - 130.39
     - 136.78
     - 136.85
     - 124.01
     - 124.03
   * - 5
     - 130.09
     - 130.14
     - 136.5
     - 136.58
     - 123.76
     - 123.79
   * - 10
     - 129.84
     - 129.89
     - 136.23
     - 136.32
     - 123.53
     - 123.57
   * - 15
     - 129.6
     - 129.67
     - 135.97
     - 136.09
     - 123.32
     - 123.36
   * - 20
     - 129.37
     - 129.47
     - 135.72
     - 135.87
     - 123.12
     - 123.18
   * - 25
     - 129.16
     - 129.29
     - 135.48
     - 135.68
     - 122.95
     - 123.02
   * - 27
     - 129.08
     - 129.22
     - 135.4
     - 135.61
     - 122.88
     - 122.97
   * - 30
     - 128.97
     - 129.13
     - 135.26
     - 135.51
     - 122.79
     - 122.89
   * - 35
     - 128.8
     - 129
     - 135.06
     - 135.36
     - 122.66
     - 122.79
   * - 40
     - 128.65
     - 128.9
     - 134.87
     - 135.25
     - 122.54
     - 122.71
   * - 45
     - 128.52
     - 128.84
     - 134.7
     - 135.17
     - 122.46
     - 122.67
   * - 50
     - 128.41
     - 128.81
     - 134.54
     - 135.14
     - 122.4
     - 122.67
   * - 55
     - 128.33
     - 128.83
     - 134.41
     - 135.14
     - 122.37
     - 122.71
   * - 60
     - 128.27
     - 128.9
     - 134.29
     - 135.2
     - 122.37
     - 122.8
   * - 65
     - 128.24
     - 129.02
     - 134.2
     - 135.31
     - 122.4
     - 122.94
   * - 70
     - 128.24
     - 129.2
     - 134.13
     - 135.48
     - 122.46
     - 123.13
   * - 75
     - 128.26
     - 129.45
     - 134.07
     - 135.72
     - 122.56
     - 123.39
   * - 80
     - 128.32
     - 129.77
     - 134.03
     - 136.01
     - 122.69
     - 123.73
   * - 85
     - 128.4
     - 130.17
     - 133.99
     - 136.35
     - 122.85
     - 124.14

Attempts
~~~~~~~~

The study then ran three attempts on the kept sizing, each changing stage two in a different way, every trial at tt, ss and ff and at each junction scale. The table gives the best trial of each by its worst figure, with the bounds of the search that it misses (on the drawn junctions) and its floorplan. The best robust figure found is 174.1 ppm/C, by the kept sizing, against the target of 135 ppm/C.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - run
     - worst TC at 0.8 to 1.2 (ppm/C)
     - box TC, drawn (ppm/C)
     - floorplan (um2)
     - bounds missed
   * - shorter M3
     - L3 at 4 um instead of 5 um, W3 at 0.9 to 1.4 times the width that holds K: less drain area on VREF and less area
     - attempt 1: 5 trials, 0 not converged
     - 239.2
     - tt 159.8, ss 174.7, ff 198.7
     - 6651
     - hot_leakage_share, tc_limit
   * - narrower M1 and M2
     - M1 at 0.56 um and M2 at 89.6 um, 0.7 of their widths or M1's least, W3 at 0.85 to 1.15 times the width that holds K: less of M2's drain in the p-well on VP
     - attempt 2: 5 trials, 0 not converged
     - 397.5
     - tt 325.3, ss 321.9, ff 343.2
     - 5792
     - branch_over_leakage, hot_leakage_share, tc_limit
   * - wider M4 and M3
     - M4 at twice its width and W3 at 1.7 to 2.3 times: more current in the VREF branch against the fixed part of its junctions, the well diode of M4's p-well
     - attempt 3: 5 trials, 0 not converged
     - 188.5
     - tt 127, ss 136.2, ff 153.6
     - 1.04e+04
     - hot_leakage_share, vo_floor, tc_limit, area 10404 um2

Floorplan estimate
------------------

The area bound of the search is the outline of a floorplan of the drawn primitives: every device in the substrate with its guard ring, and every pocket with its rings and half the deep n-well spacing, placed in rows with a channel of six tracks on metal 1 and metal 2 between neighbours and between rows. Each box may be turned, and the smallest outline over every turn and row width is kept. For the kept sizing the outline is 71.44 x 100.44 um, 7175.4 um2, against 7200 um2; the boxes alone cover 5652.7 um2. The capacitor plates lie over the outline and may not exceed it.

.. list-table::
   :header-rows: 1

   * - row, left to right
     - width (um)
     - height (um)
   * - M3, M13
     - 69.615
     - 41.49
   * - dnw_stage2, dnw_m12, M11
     - 71.275
     - 28.89
   * - dnw_m15
     - 71.44
     - 16.71
   * - M14, M1
     - 70.5
     - 4.23

.. list-table::
   :header-rows: 1

   * - box
     - width (um)
     - height (um)
     - turned
   * - M1
     - 33.61
     - 2.79
     - no
   * - M11
     - 3.96
     - 3.22
     - yes
   * - M13
     - 5.96
     - 10.22
     - no
   * - M14
     - 33.85
     - 4.23
     - no
   * - M3
     - 60.615
     - 41.49
     - no
   * - dnw_m12
     - 11.68
     - 15.44
     - no
   * - dnw_m15
     - 16.71
     - 71.44
     - yes
   * - dnw_stage2
     - 50.295
     - 28.89
     - no

Bounds of the search
--------------------

Each branch must carry at least 20 times the junction leakage of its nodes (well diodes included) at ss, 0 C and -20 C; the leakage at VP, VREF and VX must stay at or under 3 % of the branch at ss and 85 C; the current must lie from 100 to 350 pA at tt, 27 C and 3.3 V and under 1 nA at ff; VO must hold its floor and ceiling; and the box TC from 0 to 85 C on the drawn junctions must hold the specification's 150 ppm/C at every corner. The kept sizing misses hot_leakage_share, with the figures in the table below.

.. list-table::
   :header-rows: 1

   * - bound
     - figure
     - limit
     - where
     - state
   * - branch_over_leakage
     - 22.9
     - 20
     - ss, vref at -20 C, 3.3 V
     - met
   * - hot_leakage_share
     - 0.162
     - 0.03
     - ss, 85 C, vref at 1.2 V
     - not met
   * - current_typical_low
     - 1.29e-10
     - 1e-10
     - tt, 27 C, 3.3 V
     - met
   * - current_typical_high
     - 1.29e-10
     - 3.5e-10
     - tt, 27 C, 3.3 V
     - met
   * - current_fast
     - 2.83e-10
     - 1e-09
     - ff, 27 C, 3.3 V
     - met
   * - vo_floor
     - 0.00355
     - 0
     - ss, 0 C, 1.2 V (VO less VP + 4 kT/q + 50 mV)
     - met
   * - vo_ceiling
     - 0.489
     - 1.5
     - ff, 85 C, 3.3 V
     - met
   * - tc_limit
     - 148
     - 150
     - ss, 0 to 85 C, drawn junctions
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
     - 0.321
     - 0.00924
     - 34.7
   * - vo
     - 0
     - M14
     - 1.61
     - 0.0128
     - 126
   * - vo
     - 85
     - M14
     - 176
     - 245
     - 0.719
   * - vp
     - -20
     - M1
     - 0.111
     - 0.00105
     - 105
   * - vp
     - 0
     - M1
     - 0.704
     - 0.00233
     - 302
   * - vp
     - 85
     - M1
     - 199
     - 23.1
     - 8.6
   * - vx
     - -20
     - M11
     - 0.349
     - 0.00632
     - 55.3
   * - vx
     - 0
     - M11
     - 1.69
     - 0.00632
     - 268
   * - vx
     - 85
     - M11
     - 208
     - 1.29
     - 162
   * - vref
     - -20
     - M3
     - 0.0328
     - 0.00143
     - 22.9
   * - vref
     - 0
     - M3
     - 0.31
     - 0.00259
     - 120
   * - vref
     - 85
     - M3
     - 289
     - 45.2
     - 6.4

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
     - 129
     - met
   * - VP at tt, 27 C
     - 120 to 250 mV
     - 264
     - not met
   * - current at tt, 27 C, 3.3 V
     - 100 to 350 pA
     - 129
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
     - 0.391
     - 236
     - 130
     - 10.1
   * - tt
     - 0
     - 3.3
     - 0.399
     - 236
     - 130
     - 17.1
   * - tt
     - 27
     - 1.2
     - 0.406
     - 264
     - 129
     - 77.7
   * - tt
     - 27
     - 3.3
     - 0.417
     - 264
     - 129
     - 129
   * - tt
     - 85
     - 1.2
     - 0.435
     - 328
     - 130
     - 2.51e+03
   * - tt
     - 85
     - 3.3
     - 0.464
     - 330
     - 130
     - 3.9e+03
   * - ss
     - 0
     - 1.2
     - 0.388
     - 240
     - 137
     - 4.43
   * - ss
     - 0
     - 3.3
     - 0.398
     - 240
     - 137
     - 7.37
   * - ss
     - 27
     - 1.2
     - 0.398
     - 268
     - 135
     - 36.6
   * - ss
     - 27
     - 3.3
     - 0.41
     - 268
     - 136
     - 59.4
   * - ss
     - 85
     - 1.2
     - 0.4
     - 331
     - 135
     - 1.43e+03
   * - ss
     - 85
     - 3.3
     - 0.436
     - 334
     - 136
     - 2.11e+03
   * - ff
     - 0
     - 1.2
     - 0.394
     - 232
     - 124
     - 23
   * - ff
     - 0
     - 3.3
     - 0.403
     - 232
     - 124
     - 39.9
   * - ff
     - 27
     - 1.2
     - 0.415
     - 260
     - 123
     - 166
   * - ff
     - 27
     - 3.3
     - 0.428
     - 260
     - 123
     - 283
   * - ff
     - 85
     - 1.2
     - 0.463
     - 325
     - 124
     - 4.59e+03
   * - ff
     - 85
     - 3.3
     - 0.489
     - 325
     - 124
     - 7.43e+03

Mismatch and M4
---------------

A Monte Carlo of 30 mismatch samples (tt, 27 C, 3.3 V, seed 11) was run for each width of M4, with the rest of the search's best sizing. The smallest width whose sigma/mean of VREF stays under 0.7 x 0.1 and whose bounds are missed by no more than the search's own (width 16 um) is kept: W4 = 16 um. No width held both, so the width with the lowest score among those that hold the mismatch margin is kept.

.. list-table::
   :header-rows: 1

   * - W4 (um)
     - sigma/mean
     - mean VREF (mV)
     - bound penalty
     - score
   * - 1
     - 0.00746
     - 82.1
     - 1.58e+04
     - 1.96e+04
   * - 2
     - 0.00602
     - 94.4
     - 1.29e+04
     - 1.5e+04
   * - 4
     - 0.00521
     - 107
     - 9.73e+03
     - 1.08e+04
   * - 6
     - 0.00487
     - 114
     - 7.68e+03
     - 8.42e+03
   * - 8
     - 0.00467
     - 119
     - 6.06e+03
     - 6.62e+03
   * - 12
     - 0.00442
     - 125
     - 2.98e+03
     - 3.31e+03
   * - 16
     - 0.00425
     - 130
     - 1.03e+03
     - 1.28e+03
   * - 24
     - 0.00405
     - 137
     - 3.88e+03
     - 4.28e+03
   * - 32
     - 0.00337
     - 142
     - 5.64e+03
     - 6.17e+03

CO, CR and supply rejection
---------------------------

Each pair of CO and CR, in units of 30 x 30 um of cap_mim_m3_1, whose plates at the capm.2a spacing fit over the 7175 um2 floorplan, was run in .ac from 1 Hz to 10 kHz at 3.3 V and 27 C with every pocket diode, at tt, ss and ff with the MIM capacitance high and low. The path through VO is the highest VREF/VDD with no coupling from VDD to VREF, and it must hold -52.02 dB, half of the -46 dB design point. Both paths are the same run with c2 = 0.251 % of C(VREF) from VDD to VREF, the share that the layout may add. No pair whose plates fit over the outline holds the path through VO, so the pair with the lowest path is kept, CO = 4 and CR = 3 units, at -51.51 dB: the budget of the path is missed, and both paths together give -45.76 dB against -46 dB.

.. list-table::
   :header-rows: 1

   * - case
     - CO / CR units
     - corner, MIM
     - path through VO (dB)
     - both paths (dB)
     - VO/VDD at 10 kHz (dB)
     - VREF/VO at 10 kHz (dB)
     - C(VREF) (pF)
   * - chosen
     - 4 / 3
     - tt high
     - -56.8
     - -48.09
     - -29.6
     - -27.2
     - 9.05
   * - chosen
     - 4 / 3
     - tt low
     - -53.62
     - -46.78
     - -27.7
     - -25.9
     - 7.75
   * - chosen
     - 4 / 3
     - ss high
     - -54.66
     - -47.24
     - -28.8
     - -25.9
     - 9.13
   * - chosen
     - 4 / 3
     - ss low
     - -51.51
     - -45.76
     - -26.9
     - -24.6
     - 7.83
   * - chosen
     - 4 / 3
     - ff high
     - -59.41
     - -48.95
     - -30.6
     - -28.8
     - 8.98
   * - chosen
     - 4 / 3
     - ff low
     - -56.18
     - -47.86
     - -28.7
     - -27.5
     - 7.68
   * - without CO
     - 0 / 3
     - tt high
     - -36.7
     - -35.34
     - -9.48
     - -27.2
     - 8.9
   * - without CO
     - 0 / 3
     - tt low
     - -35.33
     - -34.16
     - -9.45
     - -25.9
     - 7.6
   * - without CO
     - 0 / 3
     - ss high
     - -35.59
     - -34.39
     - -9.7
     - -25.9
     - 8.95
   * - without CO
     - 0 / 3
     - ss low
     - -34.23
     - -33.2
     - -9.67
     - -24.6
     - 7.65
   * - without CO
     - 0 / 3
     - ff high
     - -38
     - -36.45
     - -9.16
     - -28.8
     - 8.85
   * - without CO
     - 0 / 3
     - ff low
     - -36.63
     - -35.29
     - -9.13
     - -27.5
     - 7.56

.. list-table::
   :header-rows: 1

   * - CO units
     - CR units
     - worst path through VO (dB)
     - worst with both paths (dB)
   * - 0
     - 1
     - -29.5
     - -28.89
   * - 0
     - 2
     - -32.18
     - -31.36
   * - 0
     - 3
     - -34.23
     - -33.2
   * - 0
     - 4
     - -35.89
     - -34.65
   * - 0
     - 5
     - -37.28
     - -35.84
   * - 0
     - 6
     - -38.48
     - -36.84
   * - 1
     - 1
     - -37.82
     - -36.3
   * - 1
     - 2
     - -40.45
     - -38.43
   * - 1
     - 3
     - -42.46
     - -39.99
   * - 1
     - 4
     - -44.09
     - -41.18
   * - 1
     - 5
     - -45.47
     - -42.14
   * - 1
     - 6
     - -46.65
     - -42.93
   * - 2
     - 1
     - -42
     - -39.64
   * - 2
     - 2
     - -44.6
     - -41.54
   * - 2
     - 3
     - -46.61
     - -42.9
   * - 2
     - 4
     - -48.23
     - -43.92
   * - 2
     - 5
     - -49.6
     - -44.73
   * - 3
     - 1
     - -44.8
     - -41.68
   * - 3
     - 2
     - -47.4
     - -43.41
   * - 3
     - 3
     - -49.4
     - -44.61
   * - 3
     - 4
     - -51.03
     - -45.51
   * - 4
     - 1
     - -46.92
     - -43.1
   * - 4
     - 2
     - -49.52
     - -44.68
   * - 4
     - 3
     - -51.51
     - -45.76
   * - 5
     - 1
     - -48.62
     - -44.16
   * - 5
     - 2
     - -51.22
     - -45.61
   * - 6
     - 1
     - -50.04
     - -44.98

Start-up
--------

The settle time runs from the end of a 100 us ramp of VDD to 3.3 V until VREF stays within 1 % of its operating point, in a transient of 5 s, with the capacitors as signoff's corners take them (high at ss, low at ff). The design target is under 1 s at ss and 0 C with the MIM high. The estimate is C x V / I at each node, with the node capacitance at 10 kHz at ss with the MIM high and the branch currents of the sweep.

.. list-table::
   :header-rows: 1

   * - run
     - settle (ms)
     - VREF (mV)
   * - tt 27 C
     - 96.95
     - 129
   * - ss 27 C, MIM high
     - 172
     - 136
   * - ff 27 C, MIM low
     - 57.05
     - 123
   * - ss 0 C, MIM high
     - 1925
     - 137

.. list-table::
   :header-rows: 1

   * - estimate
     - VO (ms)
     - VP (ms)
     - VREF (ms)
     - sum (ms)
   * - ss 27 C
     - 96.9
     - 37.4
     - 305
     - 439
   * - ss 0 C
     - 786
     - 275
     - 4.04e+03
     - 5.1e+03

The cold start-up of 1925 ms misses the design target of 1 s. CO and CR are not cut below what the path through VO needs, so the figure is recorded.

gmin
----

The operating point at tt, 27 C and 3.3 V was rerun at ten times lower gmin: VREF moved by 1 uV and the current by 0.00776 %.

Search
------

Each configuration was searched from the same start point with a (mu + lambda) search on a fixed grid of widths and lengths, 6 generations of 24 candidates. The kept configuration was then searched on from the leaders of its variant search for 12 generations of 32: 416 candidates in all, of which 0 did not converge and were dropped. The score is the worst box TC over tt, ss and ff and the three junction scales (the variants were compared on the drawn junctions alone), plus for each bound a penalty for every doubling of its relative miss: 3000 ppm/C for the VO floor and ceiling, the current bounds, the box TC over 150 ppm/C on the drawn junctions and the floorplan over 7200 um2, 1000 for LS over 1000 ppm/V, 800 for VREF outside 80 to 200 mV or VP outside 120 to 250 mV at 27 C, and 400 for each of the two leakage bounds. The leakage bounds weigh least because in an earlier run of ``make sizing`` that weighted every bound at 2000, the best point of every configuration missed the hot leakage share by nine times or more, and the weight drove VREF of the kept point to 26 mV and its box TC to 661 to 1180 ppm/C. The bounds are judged on the drawn junctions. The TC bound came in after a run whose search, with the area bound and without the TC bound, kept a floorplan of 4813 um2 with a box TC of 298 to 324 ppm/C on the drawn junctions: it traded the specification's row for the area share and the leakage share. Each deck holds four cores, a candidate at one scale each, in the order in which the candidates were made, and a deck that does not converge is run again one core a deck, so the ranking does not depend on the number of workers; two cores in one deck can differ from the same core alone by about 0.1 ppm/C, because ngspice steps every circuit of a deck together.
