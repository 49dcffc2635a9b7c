Sizing of the voltage reference
================================

The reference follows "A 0.4 V, 19 pW Subthreshold Voltage Reference Generator Using Separate Line Sensitivity and Temperature Coefficient Correction Stages" (sections 2, 3 and 5), ported to SKY130. The sizing is found by simulation of a generated netlist of the whole reference, in which every transistor carries the junction areas that the layout generator draws, every deep n-well pocket has its p-well and substrate diodes on its named net, and stage two is the load of stage one. The junction areas come from the geometry of the device and stacked-array primitives, and the pocket areas from ``mallard_cells.pocket``, which also draws the pockets of the layout. The kept sizes are written to ``cells/vref/sizing.json``.

The temperature coefficient must hold against the layout, whose junctions will not be exactly those of the table, and the junctions into VP and into VREF are different junctions in silicon. The study therefore judges a design on a grid: the junctions that leak into VP and those that leak into VREF are each scaled by 0.8, 1, 1.2 on their own (nine points), and in variant D M4's inner stack diffusions, which leak to the substrate, form a third set (27 points). The figure is the worst box TC over the grid and tt, ss and ff, and its design target is 135 ppm/C. A junction leaks into the net on its p side when that net is a p-well, so the set of VP holds the diffusions on VP, M2's drain and dummies inside the p-well on VP and that p-well's diode, and the set of VREF holds the diffusions on VREF, and in variant C M4's drain and dummies in its p-well on VREF and that p-well's diode.

This page is written by ``make sizing`` (``python -m mallard_cells.vref.sizing``), and every figure on it was made by that command: the extraction, stage one and the variants in a run of 19.9 minutes, and stage two in a run with ``--resume`` of 78.9 minutes that took the variants from that run's checkpoint and repeated the extraction, with 8 workers, seed 1. Its ngspice runs use gmin = 1e-15, one thread each, in a run folder for each job under ``build/sizing``.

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
     - 138
     - met
   * - tc at ss
     - 150 ppm/C
     - 140
     - met
   * - tc at ff
     - 150 ppm/C
     - 148
     - met
   * - tc at tt, worst over the junction grid
     - 150 ppm/C
     - 201
     - not met
   * - tc at ss, worst over the junction grid
     - 150 ppm/C
     - 222
     - not met
   * - tc at ff, worst over the junction grid
     - 150 ppm/C
     - 197
     - not met
   * - ls at tt
     - 1000 ppm/V
     - 800
     - met
   * - ls at ss
     - 1000 ppm/V
     - 839
     - met
   * - ls at ff
     - 1000 ppm/V
     - 812
     - met
   * - psrr at tt, both paths, MIM high and low
     - -40 dB
     - -47.3
     - met
   * - psrr at ss, both paths, MIM high and low
     - -40 dB
     - -46.4
     - met
   * - psrr at ff, both paths, MIM high and low
     - -40 dB
     - -48.3
     - met
   * - supply_current at tt
     - 1 nA
     - 0.183
     - met
   * - supply_current at ss
     - 1 nA
     - 0.0826
     - met
   * - supply_current at ff
     - 1 nA
     - 0.41
     - met
   * - mc_vref at tt
     - 0.1
     - 0.00504
     - met
   * - area (floorplan estimate)
     - 8000 um2
     - 8118
     - not met
   * - tc_wide at tt (stretch)
     - 150 ppm/C
     - 192
     - not met
   * - tc_wide at ss (stretch)
     - 150 ppm/C
     - 185
     - not met
   * - tc_wide at ff (stretch)
     - 150 ppm/C
     - 188
     - not met
   * - startup at tt 27 C (stretch)
     - 10 ms
     - 81.4
     - not met
   * - startup at ss 27 C, MIM high (stretch)
     - 10 ms
     - 134
     - not met
   * - startup at ff 27 C, MIM low (stretch)
     - 10 ms
     - 50.4
     - not met
   * - startup at ss 0 C, MIM high (stretch)
     - 10 ms
     - 1.58e+03
     - not met

Not met on the generated netlist: tc at tt, worst over the junction grid, tc at ss, worst over the junction grid, tc at ff, worst over the junction grid, area (floorplan estimate), tc_wide at tt (stretch), tc_wide at ss (stretch), tc_wide at ff (stretch), startup at tt 27 C (stretch), startup at ss 27 C, MIM high (stretch), startup at ff 27 C, MIM low (stretch), startup at ss 0 C, MIM high (stretch). The best figures found are those above, and the search that found them is described below.

Kept sizes
----------

Variant C, with the stage-one pockets on vdd. L15 = 0.69 um.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drawn as
   * - M15
     - nfet_g5v0d10v5
     - 400
     - 0.69
     - 10 fingers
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
     - 4
     - 2
     - 1 finger
   * - M13
     - nfet_g5v0d10v5
     - 4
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
     - 580.2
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

With the document's C1 = -3.64 and the extracted n14 = 1.4, n15 = 2.19 and lambda_D of M12 at 0.5 um of 32.1 mV/V, equation 18 gives L15 = 0.678 um, and the variants were searched with L15 = 0.68 um. The kept variant has X = I13/I15 from 0.638 to 0.694 over 1.2 to 3.3 V (tt, 27 C, stage two connected), and the least-squares fit of ln(1 - X) = C1 X + C2 over that range gives C1 = -3 and C2 = 0.902 (R2 = 0.999), against the document's C1 = -3.64 and C2 = 0.98, printed for comparison only.

X is read from the simulated currents of the generated netlist, with stage two connected, so I15 = I14 + I13 + I2 + I4 holds at every point. The weak-inversion solver of equations 11 to 17 in ``mallard_cells.vref.sizing.equations`` is tested but is not used for the sizing. Note that a fit of ln(1 - X) over the document's own range of 0.57 to 0.85 gives C1 = -3.64 and C2 = 1.30 (``tests/test_sizing_equations.py``), so the document's C2 = 0.98 does not follow from its range.

With the refitted C1, equation 18 asks lambda_D of M15 to be 1/2.18 of that of M12, 14.7 mV/V, which the DIBL table puts at L15 = 0.69 um. The study then keeps L15 = 0.69 um.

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
     - 0.9 mV
     - 0.404 V
     - 2.07e+03 / 3e+03 / 1.37e+03
     - 1.02e+03 / 969 / 1.1e+03
     - 44.5 / 16.6 / 123
     - 1889
     - none
     - 168 (0 not converged)
   * - B/vdd
     - 65.2 mV
     - 0.517 V
     - 792 / 1.52e+03 / 1.58e+03
     - 1.05e+03 / 897 / 1.22e+03
     - 212 / 79.2 / 586
     - 2795
     - vo 105 fF, vx 42.6 fF
     - 168 (0 not converged)
   * - B/source
     - 90.0 mV
     - 0.447 V
     - 785 / 1.52e+03 / 1.63e+03
     - 719 / 856 / 742
     - 132 / 64.7 / 268
     - 2658
     - vo 0 fF, vx 0 fF
     - 168 (0 not converged)
   * - C/vdd
     - 24.0 mV
     - 0.519 V
     - 206 / 225 / 214
     - 550 / 554 / 559
     - 237 / 105 / 503
     - 4638
     - vo 145 fF, vp 0 fF, vref 0 fF, vx 14.5 fF
     - 168 (0 not converged)
   * - C/source
     - 26.9 mV
     - 0.549 V
     - 217 / 233 / 224
     - 846 / 818 / 872
     - 142 / 60.9 / 334
     - 4244
     - vo 0 fF, vp 0 fF, vref 0 fF, vx 0 fF
     - 168 (0 not converged)

Kept: C/vdd. It holds the VO floor with 24.0 mV of margin and has the lowest score of the configurations that hold it (A/vdd, B/vdd, B/source, C/vdd, C/source).

Variants C and D
----------------

Stage two was sized twice on the kept stage-one configuration: as variant C, with M2 and M4 each in a p-well on its source inside the pocket on VO, and as variant D, with M2 alone in that pocket and M4 in the substrate with its body on VSS. Each went through the same search, grid, M4 width, K sweep, choice of CO and CR and start-up runs, and every figure below is from that variant's own final run in this run of ``make sizing``. The leakage share is the junction leakage of the node over its branch at ss and 85 C, the larger of 1.2 and 3.3 V. PSRR is the worst of tt, ss and ff with both paths, and start-up is the settle time at ss and 0 C with the MIM capacitance high.

.. list-table::
   :header-rows: 1

   * - figure
     - variant C
     - variant D
   * - box TC tt / ss / ff, drawn (ppm/C)
     - 138 / 140.1 / 148.1
     - 125 / 132.9 / 149.5
   * - worst box TC over the grid (ppm/C)
     - 222.1
     - 303.3
   * - worst at tt, at scales
     - 201.2 at vp 1.2, vref 0.8, m4_inner 1
     - 257.3 at vp 1.2, vref 0.8, m4_inner 0.8
   * - worst at ss, at scales
     - 222.1 at vp 1.2, vref 0.8, m4_inner 1
     - 303.3 at vp 0.8, vref 1.2, m4_inner 1.2
   * - worst at ff, at scales
     - 196.7 at vp 1.2, vref 0.8, m4_inner 1
     - 268.5 at vp 1.2, vref 0.8, m4_inner 0.8
   * - leakage share at VP, ss, 85 C (%)
     - 11.7
     - 17.6
   * - leakage share at VREF, ss, 85 C (%)
     - 13.4
     - 17.9
   * - LS at 27 C, tt / ss / ff (ppm/V)
     - 800 / 838.7 / 812
     - 874 / 818.6 / 941
   * - LS at 85 C, tt / ss / ff (ppm/V)
     - 1652 / 2743 / 1374
     - 1158 / 1177 / 1204
   * - PSRR, MIM high (dB)
     - -47.68
     - -47.54
   * - PSRR, MIM low (dB)
     - -46.37
     - -46.86
   * - current at 27 C, tt / ss / ff (pA)
     - 183.1 / 82.59 / 409.6
     - 320.2 / 119.5 / 890.4
   * - current at 85 C, tt / ss / ff (pA)
     - 5235 / 2689 / 1.038e+04
     - 9814 / 4280 / 2.347e+04
   * - start-up at ss, 0 C (ms)
     - 1578
     - 2495
   * - CO / CR units
     - 4 / 3
     - 0 / 1
   * - floorplan (um2)
     - 8118
     - 3624
   * - M2, M3 (W/L in um)
     - 128/0.5, 580.23/5
     - 64/0.5, 96/4

Variant C has the lower worst figure over the grid and is kept.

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
     - 0.6
     - 20
     - 1
     - 1
     - 4
     - 9.28
     - 309
     - 0.2731
     - -1.57
     - 1.475
   * - tt
     - M2
     - 128.03
     - 0.5
     - 7
     - 1
     - 1
     - 9.23
     - 0.0361
     - 0.002447
     - -2.59
     - 1.442
   * - tt
     - M3
     - 576
     - 5
     - 15
     - 2
     - 1
     - 8.57
     - 0.0744
     - 0.1282
     - -2.62
     - 1.172
   * - tt
     - M4
     - 16
     - 20
     - 1
     - 1
     - 4
     - 8.56
     - 10.7
     - 0.1458
     - -2.01
     - 1.419
   * - ss
     - M1
     - 0.6
     - 20
     - 1
     - 1
     - 4
     - 5.94
     - 198
     - 0.279
     - -1.61
     - 1.471
   * - ss
     - M2
     - 128.03
     - 0.5
     - 7
     - 1
     - 1
     - 5.89
     - 0.023
     - 0.00208
     - -2.65
     - 1.441
   * - ss
     - M3
     - 576
     - 5
     - 15
     - 2
     - 1
     - 5.51
     - 0.0478
     - 0.1355
     - -2.66
     - 1.166
   * - ss
     - M4
     - 16
     - 20
     - 1
     - 1
     - 4
     - 5.5
     - 6.88
     - 0.1445
     - -2.06
     - 1.418
   * - ff
     - M1
     - 0.6
     - 20
     - 1
     - 1
     - 4
     - 14.5
     - 483
     - 0.2673
     - -1.52
     - 1.48
   * - ff
     - M2
     - 128.03
     - 0.5
     - 7
     - 1
     - 1
     - 14.5
     - 0.0565
     - 0.002825
     - -2.54
     - 1.443
   * - ff
     - M3
     - 576
     - 5
     - 15
     - 2
     - 1
     - 13.3
     - 0.116
     - 0.121
     - -2.58
     - 1.179
   * - ff
     - M4
     - 16
     - 20
     - 1
     - 1
     - 4
     - 13.3
     - 16.6
     - 0.147
     - -1.95
     - 1.42

M3 was swept over 21 widths from a quarter to four times the width that K at tt predicts (303 um), in steps of up to 1.186, and then again in steps of 2 % over one coarse step either side of the best robust point and of the lowest TC at each corner, with the drawn junctions and with the leakage off. Equation 8 has no junctions, so the swept K that the check holds it to is the K of the lowest box TC at each corner with the leakage off; the optimum with the drawn junctions and the K at which the slope of VREF at 27 C changes sign (leakage off) are given beside it. The check holds predicted and swept K within a factor of 1.25 either way. The document's 3.83 against 3.87 is context only.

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
     - 59.27
     - 0.6438
     - 112.8
     - 76.11
     - 1.012
     - 1.483
     - does not agree
     - 57.68
     - 1.956
     - 101.8
   * - ss
     - 59.27
     - 0.6599
     - 114.7
     - 83.41
     - 1.02
     - 1.375
     - does not agree
     - 56.97
     - 2.013
     - 108.5
   * - ff
     - 59.27
     - 0.6011
     - 108.1
     - 68.43
     - 1.007
     - 1.58
     - does not agree
     - 56.97
     - 1.898
     - 93.77

The check misses at tt and ss and ff (1.48, 1.37, 1.58) and holds elsewhere. Against the K at which the slope of VREF at 27 C changes sign, which is the condition that equation 8 solves, the prediction is 1.11 at tt, 1.06 at ss, 1.15 at ff times the simulated value; the lowest box TC from 0 to 85 C falls at a lower K, where the curvature of VREF balances the slope over the box.

The kept K is 58.8, the point of the sweep (or the mismatch run's own width) with the lowest score. The lowest worst TC over the junction grid falls at K = 53.7.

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
     - worst over the grid
     - area (um2)
     - score
   * - 75.64
     - coarse
     - 451.4
     - 937.8
     - 923.5
     - 986.4
     - 728.5
     - 644.4
     - 830.4
     - 1042
     - 4432
     - 1.787e+04
   * - 89.73
     - coarse
     - 380.5
     - 896.1
     - 891
     - 936.7
     - 669
     - 587.8
     - 767.1
     - 994.3
     - 4531
     - 1.674e+04
   * - 106.44
     - coarse
     - 320.8
     - 823.3
     - 817.3
     - 863
     - 606.1
     - 528.3
     - 701
     - 918.3
     - 4560
     - 1.614e+04
   * - 126.27
     - coarse
     - 270.4
     - 738.9
     - 729.6
     - 780.1
     - 543.1
     - 468.5
     - 633.9
     - 831.7
     - 4625
     - 1.572e+04
   * - 149.79
     - coarse
     - 227.9
     - 661.3
     - 651.4
     - 701.6
     - 477.2
     - 405.9
     - 564.2
     - 751
     - 4795
     - 1.509e+04
   * - 177.7
     - coarse
     - 192.1
     - 604.3
     - 601.8
     - 637.8
     - 409.4
     - 341.9
     - 492.4
     - 687.9
     - 5116
     - 1.395e+04
   * - 210.8
     - coarse
     - 162
     - 513.9
     - 508.6
     - 548.9
     - 341.1
     - 278.3
     - 419.4
     - 595.5
     - 5441
     - 1.347e+04
   * - 250.07
     - coarse
     - 136.5
     - 448.2
     - 449.1
     - 476.7
     - 269.4
     - 211.6
     - 342.4
     - 527.6
     - 5735
     - 1.225e+04
   * - 296.65
     - coarse
     - 115.1
     - 359.2
     - 357
     - 386.1
     - 204.2
     - 152.8
     - 269.1
     - 428.5
     - 6104
     - 1.152e+04
   * - 349.31
     - fine
     - 97.74
     - 305.8
     - 308.7
     - 325.6
     - 150.2
     - 105.6
     - 207.2
     - 379.2
     - 6455
     - 1.032e+04
   * - 351.91
     - coarse
     - 97.02
     - 302.9
     - 305.7
     - 322.4
     - 147.9
     - 103.6
     - 204.5
     - 376.3
     - 6455
     - 1.028e+04
   * - 356.3
     - fine
     - 95.82
     - 298
     - 300.8
     - 317.1
     - 144.1
     - 100.2
     - 200.1
     - 371.9
     - 6455
     - 1.02e+04
   * - 363.42
     - fine
     - 93.95
     - 279.9
     - 279.3
     - 301.4
     - 138.3
     - 95.38
     - 193.4
     - 354.3
     - 6564
     - 1.027e+04
   * - 370.69
     - fine
     - 92.1
     - 272.1
     - 271.4
     - 293.3
     - 132.6
     - 90.5
     - 186.5
     - 347.1
     - 6614
     - 1.015e+04
   * - 378.11
     - fine
     - 90.3
     - 264.4
     - 263.7
     - 285.3
     - 127
     - 85.67
     - 179.9
     - 340
     - 6665
     - 1.002e+04
   * - 385.67
     - fine
     - 88.52
     - 256.8
     - 256
     - 277.3
     - 121.3
     - 80.76
     - 173.3
     - 332.9
     - 6716
     - 9902
   * - 393.38
     - fine
     - 86.79
     - 249.4
     - 248.5
     - 269.4
     - 115.9
     - 76.31
     - 166.7
     - 325.9
     - 6758
     - 9776
   * - 401.25
     - fine
     - 85.08
     - 255.4
     - 258.8
     - 271.8
     - 110.8
     - 72.06
     - 160.6
     - 333.1
     - 6863
     - 9444
   * - 409.27
     - fine
     - 83.41
     - 248
     - 251.3
     - 264.3
     - 105.6
     - 70.39
     - 154.5
     - 326.5
     - 6912
     - 9320
   * - 414.38
     - fine
     - 82.39
     - 243.5
     - 246.8
     - 259.7
     - 102.4
     - 73.19
     - 150.7
     - 322.4
     - 6942
     - 9241
   * - 417.46
     - coarse
     - 81.79
     - 241
     - 244.3
     - 256.8
     - 100.4
     - 75.57
     - 148.4
     - 319.9
     - 6961
     - 9193
   * - 422.67
     - fine
     - 80.78
     - 236.7
     - 239.9
     - 252.1
     - 97.19
     - 78.62
     - 144.6
     - 315.8
     - 6992
     - 9111
   * - 425.81
     - fine
     - 80.18
     - 234
     - 237.3
     - 249.2
     - 95.42
     - 80.82
     - 142.2
     - 313.2
     - 7011
     - 9060
   * - 431.12
     - fine
     - 79.2
     - 229.7
     - 232.9
     - 244.6
     - 92.49
     - 83.32
     - 138.5
     - 309
     - 7030
     - 8978
   * - 434.33
     - fine
     - 78.62
     - 227.1
     - 230.2
     - 242
     - 90.74
     - 85.39
     - 136.5
     - 306.5
     - 7030
     - 8931
   * - 439.74
     - fine
     - 77.63
     - 222.8
     - 225.9
     - 237.6
     - 87.79
     - 83.58
     - 133
     - 302.6
     - 7030
     - 8850
   * - 443.01
     - fine
     - 77.06
     - 210.5
     - 210.3
     - 227.6
     - 86.07
     - 89.43
     - 130.9
     - 290.3
     - 7193
     - 8941
   * - 448.54
     - fine
     - 76.11
     - 206
     - 205.8
     - 223.1
     - 83.31
     - 92.58
     - 127.3
     - 286.4
     - 7223
     - 8871
   * - 451.87
     - fine
     - 75.55
     - 203.3
     - 203
     - 220.4
     - 84.97
     - 94.46
     - 125.2
     - 283.9
     - 7242
     - 8830
   * - 457.51
     - fine
     - 74.62
     - 199.2
     - 198.9
     - 215.9
     - 86.4
     - 96.1
     - 121.7
     - 279.9
     - 7273
     - 8761
   * - 460.91
     - fine
     - 74.07
     - 196.7
     - 196.4
     - 213.3
     - 90.18
     - 100.9
     - 119.6
     - 277.5
     - 7291
     - 8719
   * - 466.66
     - fine
     - 73.16
     - 192.6
     - 192.2
     - 208.7
     - 93.39
     - 103.6
     - 116
     - 273.6
     - 7302
     - 8635
   * - 470.13
     - fine
     - 72.62
     - 190.2
     - 189.6
     - 206
     - 95.53
     - 106.3
     - 114
     - 271.1
     - 7302
     - 8580
   * - 475.99
     - fine
     - 71.72
     - 186
     - 185.4
     - 201.7
     - 97.26
     - 106.7
     - 110.8
     - 267
     - 7302
     - 8490
   * - 479.53
     - fine
     - 71.2
     - 183.6
     - 182.9
     - 199.3
     - 100.8
     - 112.3
     - 108.9
     - 264.7
     - 7302
     - 8438
   * - 485.51
     - fine
     - 70.31
     - 191.4
     - 194.6
     - 204.1
     - 104.5
     - 115.4
     - 105.7
     - 273.5
     - 7438
     - 8283
   * - 489.12
     - fine
     - 69.81
     - 189.1
     - 192.1
     - 201.7
     - 106.4
     - 118.4
     - 103.9
     - 271.1
     - 7457
     - 8243
   * - 491.57
     - fine
     - 69.46
     - 187.4
     - 190.4
     - 200
     - 107.1
     - 117.4
     - 102.6
     - 269.5
     - 7471
     - 8215
   * - 495.22
     - coarse
     - 68.95
     - 184.9
     - 188
     - 197.6
     - 110.5
     - 122.3
     - 100.6
     - 267.1
     - 7491
     - 8174
   * - 498.9
     - fine
     - 68.43
     - 182.5
     - 185.4
     - 195.1
     - 113.1
     - 125.6
     - 98.64
     - 264.8
     - 7511
     - 8130
   * - 501.4
     - fine
     - 68.09
     - 180.8
     - 183.8
     - 193.4
     - 114.1
     - 125.4
     - 99.46
     - 263.5
     - 7525
     - 8102
   * - 505.12
     - fine
     - 67.58
     - 178.3
     - 181.2
     - 190.9
     - 116.4
     - 128.4
     - 101.8
     - 261.2
     - 7546
     - 8058
   * - 511.43
     - fine
     - 66.76
     - 174.4
     - 177.2
     - 186.8
     - 119
     - 129.8
     - 104.3
     - 257.6
     - 7574
     - 7982
   * - 515.23
     - fine
     - 66.27
     - 172.2
     - 174.9
     - 184.3
     - 123.1
     - 135.7
     - 107.4
     - 255.4
     - 7574
     - 7925
   * - 521.66
     - fine
     - 65.45
     - 159.6
     - 159.3
     - 173.2
     - 126.9
     - 139.6
     - 111.1
     - 242.3
     - 7808
     - 8055
   * - 525.53
     - fine
     - 64.96
     - 157.3
     - 156.9
     - 170.7
     - 129.2
     - 141.6
     - 113.6
     - 239.9
     - 7830
     - 8005
   * - 532.09
     - fine
     - 64.16
     - 153.4
     - 152.9
     - 166.8
     - 131.6
     - 143.7
     - 116.7
     - 236.2
     - 7847
     - 7919
   * - 536.04
     - fine
     - 63.69
     - 151.2
     - 150.6
     - 164.5
     - 135.8
     - 148.8
     - 119.7
     - 233.9
     - 7847
     - 7861
   * - 542.73
     - fine
     - 62.9
     - 147.3
     - 146.6
     - 160.7
     - 140.2
     - 153.5
     - 123.9
     - 230.2
     - 7847
     - 7762
   * - 546.76
     - fine
     - 62.45
     - 145
     - 144.3
     - 158.4
     - 142.1
     - 155.9
     - 125.8
     - 227.9
     - 7847
     - 7703
   * - 553.59
     - fine
     - 61.68
     - 141.2
     - 140.3
     - 154.6
     - 145.2
     - 159
     - 129.1
     - 224.1
     - 7847
     - 7600
   * - 557.7
     - fine
     - 61.21
     - 138.8
     - 137.8
     - 152.2
     - 149.4
     - 163.2
     - 132.1
     - 221.8
     - 7847
     - 7536
   * - 564.66
     - fine
     - 60.47
     - 145.8
     - 148.3
     - 156.5
     - 153.7
     - 168
     - 135.9
     - 229.7
     - 8118
     - 7493
   * - 568.85
     - fine
     - 60.02
     - 143.6
     - 145.9
     - 154.2
     - 156.3
     - 171
     - 138.9
     - 227.5
     - 8118
     - 7430
   * - 575.95
     - fine
     - 59.27
     - 140
     - 142.1
     - 150.3
     - 159.4
     - 173.6
     - 142.2
     - 224.1
     - 8118
     - 7323
   * - 580.23
     - fine
     - 58.84
     - 138
     - 140.1
     - 148.1
     - 163.1
     - 178.7
     - 145.7
     - 222
     - 8118
     - 7315
   * - 587.47
     - coarse
     - 58.12
     - 134.6
     - 136.6
     - 144.3
     - 167.7
     - 183.8
     - 149.9
     - 218.7
     - 8118
     - 7319
   * - 591.83
     - fine
     - 57.68
     - 134.3
     - 134.4
     - 141.9
     - 170.3
     - 186.9
     - 152.7
     - 216.6
     - 8118
     - 7321
   * - 599.22
     - fine
     - 56.97
     - 138.6
     - 132.4
     - 138.5
     - 175.2
     - 191.9
     - 157.2
     - 213.1
     - 8118
     - 7324
   * - 611.2
     - fine
     - 55.86
     - 146.5
     - 140.8
     - 142.4
     - 181.6
     - 196.8
     - 163.4
     - 198.7
     - 8391
     - 7729
   * - 623.43
     - fine
     - 54.77
     - 152.9
     - 147
     - 149.2
     - 190.9
     - 208
     - 171.6
     - 193.1
     - 8391
     - 7822
   * - 635.9
     - fine
     - 53.69
     - 159.3
     - 152.7
     - 155.7
     - 198.8
     - 215.9
     - 179.3
     - 187.4
     - 8391
     - 8008
   * - 648.61
     - fine
     - 52.64
     - 163.6
     - 156.1
     - 161.1
     - 206.6
     - 224.1
     - 186.9
     - 192.4
     - 8662
     - 7975
   * - 661.59
     - fine
     - 51.6
     - 170.9
     - 163.6
     - 167.7
     - 214.4
     - 231.9
     - 194.1
     - 192.3
     - 8662
     - 8177
   * - 674.82
     - fine
     - 50.59
     - 177.3
     - 170
     - 175
     - 224.7
     - 244.1
     - 203.1
     - 200.9
     - 8662
     - 8357
   * - 688.31
     - fine
     - 49.6
     - 187
     - 179
     - 183.9
     - 232.8
     - 253.4
     - 211.4
     - 217.7
     - 8935
     - 9006
   * - 696.91
     - coarse
     - 48.99
     - 191.5
     - 183.5
     - 188.9
     - 238.3
     - 258.7
     - 216.7
     - 223.6
     - 8935
     - 9126
   * - 702.08
     - fine
     - 48.63
     - 194.1
     - 186.9
     - 191.4
     - 241.4
     - 262.5
     - 220.1
     - 227.7
     - 8935
     - 9194
   * - 826.73
     - coarse
     - 41.29
     - 257.2
     - 245.7
     - 256.7
     - 321.9
     - 346.3
     - 296.3
     - 312.6
     - 9751
     - 1.07e+04
   * - 980.73
     - coarse
     - 34.81
     - 338.4
     - 324.3
     - 340.4
     - 421.9
     - 442
     - 393.2
     - 432.9
     - 1.082e+04
     - 1.263e+04
   * - 1163.4
     - coarse
     - 29.35
     - 441.9
     - 430.4
     - 443.3
     - 524.8
     - 538.8
     - 503.5
     - 574.7
     - 1.185e+04
     - 1.468e+04
   * - 1380.1
     - coarse
     - 24.74
     - 552.5
     - 541.9
     - 557.6
     - 632.4
     - 641.7
     - 619.3
     - 695.9
     - 1.318e+04
     - 1.635e+04
   * - 1637.2
     - coarse
     - 20.85
     - 682.7
     - 674.1
     - 690.9
     - 746.6
     - 747.8
     - 740.6
     - 842.5
     - 1.473e+04
     - 1.825e+04
   * - 1942.2
     - coarse
     - 17.58
     - 820.3
     - 813.6
     - 831.7
     - 865.5
     - 861.2
     - 868.9
     - 1001
     - 1.649e+04
     - 2.011e+04
   * - 2304
     - coarse
     - 14.82
     - 973.4
     - 976.3
     - 986.7
     - 991.6
     - 981.3
     - 1003
     - 1180
     - 1.861e+04
     - 2.216e+04

Temperature coefficient against the layout
------------------------------------------

The kept sizing was run at every point of its junction grid, and once with every set shrunk to 0.1 % (leakage off). The worst box TC over the grid is 222.1 ppm/C, against the design target of 135 ppm/C and the row's 150 ppm/C: the target is missed. The leakage at ss and 85 C is 11.7 % of the branch at VP and 13.4 % at VREF, against 3 %: the bound is missed.

.. list-table::
   :header-rows: 1

   * - corner
     - TC, drawn (ppm/C)
     - leakage off
     - worst over the grid
     - at scales
   * - tt
     - 138
     - 163.1
     - 201.2
     - vp 1.2, vref 0.8, m4_inner 1
   * - ss
     - 140.1
     - 178.6
     - 222.1
     - vp 1.2, vref 0.8, m4_inner 1
   * - ff
     - 148.1
     - 145.8
     - 196.7
     - vp 1.2, vref 0.8, m4_inner 1

Box TC in ppm/C at every point of the grid:

.. list-table::
   :header-rows: 1

   * - scales
     - tt
     - ss
     - ff
   * - vp 0.8, vref 0.8, m4_inner 1
     - 138.8
     - 138
     - 131.9
   * - vp 0.8, vref 1, m4_inner 1
     - 138.7
     - 138.6
     - 131.7
   * - vp 0.8, vref 1.2, m4_inner 1
     - 140.7
     - 142.3
     - 132.9
   * - vp 1, vref 0.8, m4_inner 1
     - 150.4
     - 157.1
     - 157.4
   * - vp 1, vref 1, m4_inner 1
     - 138
     - 140.1
     - 148.1
   * - vp 1, vref 1.2, m4_inner 1
     - 128.9
     - 124.1
     - 138.7
   * - vp 1.2, vref 0.8, m4_inner 1
     - 201.2
     - 222.1
     - 196.7
   * - vp 1.2, vref 1, m4_inner 1
     - 188.7
     - 205
     - 187.5
   * - vp 1.2, vref 1.2, m4_inner 1
     - 176.2
     - 187.8
     - 178.3

The worst figure of 222.1 ppm/C is taken apart as follows. With the leakage off, the best corner keeps 145.8 ppm/C, the curvature of VREF over temperature. The other corners add 32.77 ppm/C to it with the leakage off (corner spread), and the leakage over the junction grid adds 43.47 ppm/C.

VREF against temperature at 3.3 V on the drawn junctions, with the leakage off, and at each corner's worst grid point:

.. list-table::
   :header-rows: 1

   * - temp (C)
     - tt drawn (mV)
     - tt off (mV)
     - tt worst (mV)
     - ss drawn (mV)
     - ss off (mV)
     - ss worst (mV)
     - ff drawn (mV)
     - ff off (mV)
     - ff worst (mV)
   * - 0
     - 128.31
     - 128.28
     - 128.29
     - 135.47
     - 135.42
     - 135.44
     - 121.2
     - 121.19
     - 121.2
   * - 5
     - 128.07
     - 128.03
     - 128.06
     - 135.23
     - 135.17
     - 135.21
     - 120.97
     - 120.95
     - 120.97
   * - 10
     - 127.85
     - 127.8
     - 127.85
     - 135
     - 134.93
     - 135
     - 120.76
     - 120.73
     - 120.76
   * - 15
     - 127.64
     - 127.58
     - 127.65
     - 134.8
     - 134.7
     - 134.81
     - 120.57
     - 120.53
     - 120.57
   * - 20
     - 127.46
     - 127.38
     - 127.48
     - 134.61
     - 134.49
     - 134.63
     - 120.4
     - 120.34
     - 120.41
   * - 25
     - 127.3
     - 127.2
     - 127.32
     - 134.45
     - 134.29
     - 134.48
     - 120.25
     - 120.18
     - 120.26
   * - 27
     - 127.24
     - 127.13
     - 127.27
     - 134.39
     - 134.21
     - 134.43
     - 120.19
     - 120.12
     - 120.21
   * - 30
     - 127.16
     - 127.03
     - 127.2
     - 134.31
     - 134.11
     - 134.36
     - 120.12
     - 120.04
     - 120.14
   * - 35
     - 127.05
     - 126.88
     - 127.1
     - 134.19
     - 133.94
     - 134.27
     - 120.02
     - 119.92
     - 120.06
   * - 40
     - 126.97
     - 126.76
     - 127.04
     - 134.11
     - 133.79
     - 134.22
     - 119.96
     - 119.82
     - 120
   * - 45
     - 126.93
     - 126.66
     - 127.02
     - 134.07
     - 133.67
     - 134.21
     - 119.93
     - 119.75
     - 119.99
   * - 50
     - 126.92
     - 126.58
     - 127.05
     - 134.06
     - 133.56
     - 134.25
     - 119.93
     - 119.71
     - 120.02
   * - 55
     - 126.96
     - 126.53
     - 127.13
     - 134.1
     - 133.48
     - 134.36
     - 119.98
     - 119.7
     - 120.1
   * - 60
     - 127.04
     - 126.51
     - 127.27
     - 134.2
     - 133.42
     - 134.53
     - 120.08
     - 119.72
     - 120.23
   * - 65
     - 127.18
     - 126.52
     - 127.48
     - 134.35
     - 133.39
     - 134.78
     - 120.23
     - 119.77
     - 120.43
   * - 70
     - 127.38
     - 126.56
     - 127.76
     - 134.56
     - 133.38
     - 135.11
     - 120.43
     - 119.86
     - 120.69
   * - 75
     - 127.65
     - 126.63
     - 128.14
     - 134.85
     - 133.4
     - 135.55
     - 120.69
     - 119.99
     - 121.04
   * - 80
     - 127.99
     - 126.74
     - 128.61
     - 135.21
     - 133.45
     - 136.09
     - 121.03
     - 120.15
     - 121.47
   * - 85
     - 128.41
     - 126.87
     - 129.2
     - 135.67
     - 133.52
     - 136.76
     - 121.44
     - 120.35
     - 122.01

Attempts
~~~~~~~~

The study then ran three attempts on the kept sizing, each with a different means against the leakage share, every trial at tt, ss and ff and at each point of the junction grid. The table gives the best trial of each by its worst figure, with its leakage share at ss and 85 C, the bounds of the search that it misses (on the drawn junctions) and its floorplan. The best robust figure found is 185.6 ppm/C, by attempt wider M4 and M3, against the target of 135 ppm/C.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - run
     - worst TC over the grid (ppm/C)
     - box TC, drawn (ppm/C)
     - leakage share VP / VREF (%)
     - floorplan (um2)
     - bounds missed
   * - shortest M3
     - L3 at 1 um instead of 5 um, W3 at 0.1 to 1 times the width that keeps W3/L3: M3's drain area on VREF falls with L3 at a fixed current, and the short device carries more current per square, so K is found again at a smaller W3
     - attempt 1: 6 trials, 0 not converged
     - 4170
     - tt 3967, ss 3897, ff 4086
     - 11.7 / 11
     - 4128
     - hot_leakage_share, tc_limit
   * - shorter M2
     - L2 at 0.4 um instead of 0.5 um, W2 at 0.5 to 1 times the width that holds (W/L)2, W3 at 0.9 to 1.1 times: less of M2's drain on VO, which leaks into VP, for the branch current
     - attempt 2: 5 trials, 0 not converged
     - 237.6
     - tt 206.6, ss 191.7, ff 206.3
     - 16.7 / 17.2
     - 8099
     - branch_over_leakage, hot_leakage_share, tc_limit, area 8099 um2
   * - wider M4 and M3
     - M4 at twice its width and W3 at 1.7 to 2.3 times: more current in the VREF branch against its junctions, within what the 1 nA limit leaves at ff
     - attempt 3: 5 trials, 0 not converged
     - 185.6
     - tt 155.8, ss 153.3, ff 151.4
     - 11.7 / 15.8
     - 1.299e+04
     - hot_leakage_share, tc_limit, area 12994 um2

Floorplan estimate
------------------

The area bound of the search is the outline of a floorplan of the drawn primitives: every device in the substrate with its guard ring, and every pocket with its rings and half the deep n-well spacing, placed in rows with a channel of six tracks on metal 1 and metal 2 between neighbours and between rows. Each box may be turned, and the smallest outline over every turn and row width is kept. For the kept sizing the outline is 51.44 x 157.81 um, 8118 um2, against 7200 um2; the boxes alone cover 6493.3 um2. The capacitor plates lie over the outline and may not exceed it.

.. list-table::
   :header-rows: 1

   * - row, left to right
     - width (um)
     - height (um)
   * - M3, M14
     - 50.1
     - 81.805
   * - dnw_stage2
     - 50.295
     - 28.89
   * - dnw_m15
     - 51.44
     - 20.69
   * - dnw_m12, M13, M11
     - 31.44
     - 11.68
   * - M1
     - 33.61
     - 2.59

.. list-table::
   :header-rows: 1

   * - box
     - width (um)
     - height (um)
     - turned
   * - M1
     - 33.61
     - 2.59
     - no
   * - M11
     - 3.96
     - 6.22
     - no
   * - M13
     - 5.96
     - 6.22
     - no
   * - M14
     - 33.85
     - 4.23
     - yes
   * - M3
     - 81.805
     - 42.83
     - yes
   * - dnw_m12
     - 11.68
     - 15.44
     - yes
   * - dnw_m15
     - 20.69
     - 51.44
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
     - 28.3
     - 20
     - ss, vref at -20 C, 3.3 V
     - met
   * - hot_leakage_share
     - 0.134
     - 0.03
     - ss, 85 C, vref at 1.2 V
     - not met
   * - current_typical_low
     - 1.83e-10
     - 1e-10
     - tt, 27 C, 3.3 V
     - met
   * - current_typical_high
     - 1.83e-10
     - 3.5e-10
     - tt, 27 C, 3.3 V
     - met
   * - current_fast
     - 4.1e-10
     - 1e-09
     - ff, 27 C, 3.3 V
     - met
   * - vo_floor
     - 0.0192
     - 0
     - ss, 0 C, 1.2 V (VO less VP + 4 kT/q + 50 mV)
     - met
   * - vo_ceiling
     - 0.571
     - 1.5
     - ff, 85 C, 3.3 V
     - met
   * - tc_limit
     - 148
     - 150
     - ff, 0 to 85 C, drawn junctions
     - met

The leakage of each node is the sum of the junction currents of every diffusion and well diode on it, at ss and 3.3 V. The leakage at VO, the stage-two pocket included, is recorded and held only by the VO floor.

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
     - 0.652
     - 0.00944
     - 69
   * - vo
     - 0
     - M14
     - 3.92
     - 0.0131
     - 300
   * - vo
     - 85
     - M14
     - 614
     - 244
     - 2.52
   * - vp
     - -20
     - M1
     - 0.112
     - 0.00111
     - 101
   * - vp
     - 0
     - M1
     - 0.714
     - 0.00241
     - 296
   * - vp
     - 85
     - M1
     - 209
     - 24.5
     - 8.54
   * - vx
     - -20
     - M11
     - 0.797
     - 0.00633
     - 126
   * - vx
     - 0
     - M11
     - 4.35
     - 0.00634
     - 687
   * - vx
     - 85
     - M11
     - 729
     - 1.68
     - 433
   * - vref
     - -20
     - M3
     - 0.0434
     - 0.00154
     - 28.3
   * - vref
     - 0
     - M3
     - 0.416
     - 0.00282
     - 148
   * - vref
     - 85
     - M3
     - 401
     - 52.6
     - 7.62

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
     - 272
     - not met
   * - current at tt, 27 C, 3.3 V
     - 100 to 350 pA
     - 183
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
     - 0.421
     - 243
     - 128
     - 13.7
   * - tt
     - 0
     - 3.3
     - 0.443
     - 243
     - 128
     - 24.5
   * - tt
     - 27
     - 1.2
     - 0.45
     - 272
     - 127
     - 105
   * - tt
     - 27
     - 3.3
     - 0.475
     - 272
     - 127
     - 183
   * - tt
     - 85
     - 1.2
     - 0.503
     - 341
     - 128
     - 3.13e+03
   * - tt
     - 85
     - 3.3
     - 0.546
     - 342
     - 128
     - 5.24e+03
   * - ss
     - 0
     - 1.2
     - 0.412
     - 248
     - 135
     - 5.93
   * - ss
     - 0
     - 3.3
     - 0.434
     - 249
     - 135
     - 10.4
   * - ss
     - 27
     - 1.2
     - 0.436
     - 278
     - 134
     - 48.4
   * - ss
     - 27
     - 3.3
     - 0.462
     - 278
     - 134
     - 82.6
   * - ss
     - 85
     - 1.2
     - 0.462
     - 347
     - 135
     - 1.68e+03
   * - ss
     - 85
     - 3.3
     - 0.516
     - 349
     - 136
     - 2.69e+03
   * - ff
     - 0
     - 1.2
     - 0.431
     - 237
     - 121
     - 31.7
   * - ff
     - 0
     - 3.3
     - 0.453
     - 237
     - 121
     - 58.2
   * - ff
     - 27
     - 1.2
     - 0.464
     - 266
     - 120
     - 227
   * - ff
     - 27
     - 3.3
     - 0.49
     - 266
     - 120
     - 410
   * - ff
     - 85
     - 1.2
     - 0.532
     - 334
     - 121
     - 5.97e+03
   * - ff
     - 85
     - 3.3
     - 0.571
     - 335
     - 121
     - 1.04e+04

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
   * - 1
     - 0.0086
     - 79.1
     - 2.66e+04
     - 3.03e+04
   * - 2
     - 0.00708
     - 91.4
     - 2.18e+04
     - 2.38e+04
   * - 4
     - 0.00617
     - 104
     - 1.71e+04
     - 1.82e+04
   * - 6
     - 0.00577
     - 111
     - 1.43e+04
     - 1.5e+04
   * - 8
     - 0.00554
     - 116
     - 1.23e+04
     - 1.28e+04
   * - 12
     - 0.00523
     - 122
     - 8.97e+03
     - 9.29e+03
   * - 16
     - 0.00504
     - 127
     - 7e+03
     - 7.25e+03
   * - 24
     - 0.0048
     - 134
     - 9.8e+03
     - 1.02e+04
   * - 32
     - 0.00417
     - 139
     - 1.18e+04
     - 1.23e+04

CO, CR and supply rejection
---------------------------

Each pair of CO and CR, in units of 30 x 30 um of cap_mim_m3_1, whose plates at the capm.2a spacing fit over the 8118 um2 floorplan, was run in .ac from 1 Hz to 10 kHz at 3.3 V and 27 C with every pocket diode, at tt, ss and ff with the MIM capacitance high and low. The path through VO is the highest VREF/VDD with no coupling from VDD to VREF, and it must hold -52.02 dB, half of the -46 dB design point. Both paths are the same run with c2 = 0.251 % of C(VREF) from VDD to VREF, the share that the layout may add. The smallest pair that holds the path through VO is CO = 4 and CR = 3 units, and fewer CR units break a tie, because VREF settles last.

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
     - -57.85
     - -48.45
     - -29.5
     - -28.3
     - 10.1
   * - chosen
     - 4 / 3
     - tt low
     - -54.81
     - -47.3
     - -27.7
     - -27.1
     - 8.79
   * - chosen
     - 4 / 3
     - ss high
     - -55.73
     - -47.68
     - -28.8
     - -27
     - 10.2
   * - chosen
     - 4 / 3
     - ss low
     - -52.73
     - -46.37
     - -26.9
     - -25.8
     - 8.86
   * - chosen
     - 4 / 3
     - ff high
     - -60.37
     - -49.23
     - -30.4
     - -30
     - 10
   * - chosen
     - 4 / 3
     - ff low
     - -57.29
     - -48.26
     - -28.5
     - -28.8
     - 8.71
   * - without CO
     - 0 / 3
     - tt high
     - -37.68
     - -36.18
     - -9.36
     - -28.3
     - 9.94
   * - without CO
     - 0 / 3
     - tt low
     - -36.47
     - -35.15
     - -9.34
     - -27.1
     - 8.64
   * - without CO
     - 0 / 3
     - ss high
     - -36.59
     - -35.26
     - -9.62
     - -27
     - 9.99
   * - without CO
     - 0 / 3
     - ss low
     - -35.39
     - -34.22
     - -9.6
     - -25.8
     - 8.69
   * - without CO
     - 0 / 3
     - ff high
     - -38.98
     - -37.26
     - -9.02
     - -30
     - 9.89
   * - without CO
     - 0 / 3
     - ff low
     - -37.76
     - -36.25
     - -9
     - -28.8
     - 8.59

.. list-table::
   :header-rows: 1

   * - CO units
     - CR units
     - worst path through VO (dB)
     - worst with both paths (dB)
   * - 0
     - 1
     - -31.37
     - -30.62
   * - 0
     - 2
     - -33.61
     - -32.65
   * - 0
     - 3
     - -35.39
     - -34.22
   * - 1
     - 1
     - -39.71
     - -37.85
   * - 1
     - 2
     - -41.9
     - -39.57
   * - 1
     - 3
     - -43.65
     - -40.87
   * - 2
     - 1
     - -43.89
     - -41.04
   * - 2
     - 2
     - -46.07
     - -42.55
   * - 2
     - 3
     - -47.81
     - -43.67
   * - 3
     - 1
     - -46.69
     - -42.96
   * - 3
     - 2
     - -48.87
     - -44.31
   * - 3
     - 3
     - -50.61
     - -45.29
   * - 4
     - 1
     - -48.81
     - -44.27
   * - 4
     - 2
     - -50.99
     - -45.49
   * - 4
     - 3
     - -52.73
     - -46.37

Start-up
--------

The settle time runs from the end of a 100 us ramp of VDD to 3.3 V until VREF stays within 1 % of its operating point, in a transient of 5 s, with the capacitors as signoff's corners take them (high at ss, low at ff). The design target is under 1 s at ss and 0 C with the MIM high. The estimate is C x V / I at each node, with the node capacitance at 10 kHz at ss with the MIM high and the branch currents of the sweep.

.. list-table::
   :header-rows: 1

   * - run
     - settle (ms)
     - VREF (mV)
   * - tt 27 C
     - 81.43
     - 127
   * - ss 27 C, MIM high
     - 134.3
     - 134
   * - ff 27 C, MIM low
     - 50.4
     - 120
   * - ss 0 C, MIM high
     - 1578
     - 135

.. list-table::
   :header-rows: 1

   * - estimate
     - VO (ms)
     - VP (ms)
     - VREF (ms)
     - sum (ms)
   * - ss 27 C
     - 106
     - 37.6
     - 247
     - 391
   * - ss 0 C
     - 817
     - 278
     - 3.32e+03
     - 4.41e+03

The cold start-up of 1578 ms misses the design target of 1 s. CO and CR are not cut below what the path through VO needs, so the figure is recorded.

gmin
----

The operating point at tt, 27 C and 3.3 V was rerun at ten times lower gmin: VREF moved by 2 uV and the current by 0.0082 %.

Search
------

Each configuration was searched from the same start point with a (mu + lambda) search on a fixed grid of widths and lengths, 6 generations of 24 candidates. The kept configuration was then searched on from the leaders of its variant search for 12 generations of 32, once as variant C and once as variant D, each from the same leaders. The kept variant's search made 416 candidates, of which 0 did not converge and were dropped. Each search ranks its candidates on the drawn junctions, and its best 6 are then run over the whole junction grid and ranked again. The score is the worst box TC over tt, ss and ff and the grid points that were run, plus for each bound a penalty for every doubling of its relative miss: 3000 ppm/C for the VO floor and ceiling, the current bounds, the leakage share at VP, VREF and VX at ss and 85 C, the box TC over 150 ppm/C on the drawn junctions and the floorplan over 7200 um2, 1000 for LS over 1000 ppm/V, 800 for VREF outside 80 to 200 mV or VP outside 120 to 250 mV at 27 C, and 400 for the cold floor of 20 times the leakage. The leakage share weighs as a bound since the study of the first layout: at 400 the search kept 16.2 % at VREF, and that share made the box TC follow the junctions. The grid of M3's length reaches down to 1 um, since a shorter M3 puts less drain on VREF for the same current, and that of M2 down to 0.3 um (below 0.26 um the kit generator staggers the gate contacts of a device with fingers). A shorter M2 at the same W/L carries less current, not more, so its drain on VO leaks a larger share into VP (attempt shorter M2). The bounds are judged on the drawn junctions. The TC bound came in after a run whose search, with the area bound and without the TC bound, kept a floorplan of 4813 um2 with a box TC of 298 to 324 ppm/C on the drawn junctions: it traded the specification's row for the area share and the leakage share. Each deck holds four cores, a candidate at one grid point each, in the order in which the candidates were made, and a deck that does not converge is run again one core a deck, so the ranking does not depend on the number of workers; two cores in one deck can differ from the same core alone by about 0.1 ppm/C, because ngspice steps every circuit of a deck together.
