Reference schematic and testbenches
===================================

The reference ``mallard_vref`` is drawn as an xschem schematic, ``cells/vref/mallard_vref.sch``,
with the sizes of the sizing table ``cells/vref/sizing.json`` (variant C, stage-one pockets on
VDD). The schematic is written by ``mallard_cells.vref.generate`` from the table, so a size is kept
in one place, and a test fails when the committed schematic differs from what the table gives.
Every transistor is a kit device carrying the AD, AS, PD and PS that the layout generator draws.
The series devices of the stacked arrays M14, M1 and M4 are separate instances, with the two
shorted dummies of each array. M3 is drawn in two rows of 15 fingers to keep its diffusion
within the tap distance (design review V4), so it is two instances, M3_1 and M3_2, each with its
own row's width. CO is four units and CR three units of sky130_fd_pr__cap_mim_m3_1,
30 x 30 um, with the metal 4 plate on VO and VREF. The cell holds no ideal element.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.2 to 3.3 V
   * - vref
     - output
     - the reference, for a high-impedance load
   * - vo, vp, vx
     - probe
     - stage-one output, V_PTAT and the DIBL-sense node; left open in use, and used by the
       benches to hang the well junctions

Well junctions
--------------

Magic does not extract the junctions of the isolated p-wells to their deep n-wells (pw2dn) or of
the deep n-wells to the substrate (ps2dn), so the cell leaves them out and every bench adds them.
``cells/vref/well_junctions.spice``, written by the layout generator (``mallard_cells.vref.layout``)
from the wells that it measures on the drawn cell, defines ``mallard_vref_wells`` with seven kit diodes on the cell's ports, and a
control block that sets the series resistance of each diode card to 1e6 per unit area (design
review R20). A bench instantiates it as ``xwells`` beside the cell ``xdut``, from the symbol
``cells/vref/mallard_vref_wells.sym``.

.. list-table::
   :header-rows: 1

   * - pocket
     - on
     - diodes
   * - dnw_m15
     - vdd
     - pw2dn vo to vdd (531.18 um2), ps2dn vss to vdd (649.56 um2)
   * - dnw_m12
     - vdd
     - pw2dn vx to vdd (23.51 um2), ps2dn vss to vdd (49.17 um2)
   * - dnw_stage2
     - vo
     - pw2dn vp to vo (148.23 um2), pw2dn vref to vo (618.13 um2), ps2dn vss to vo (993.85 um2)

``test_every_bench_includes_the_well_junctions`` fails when a netlisted bench lacks the include
or the ``xwells`` instance, and ``test_committed_well_junctions_are_the_wells_measured_on_the_layout``
when a diode, its nets, area or perimeter differ from the wells measured on the built layout. The
extracted junction check holds those wells to 0.8 to 1.2 of the table (reference layout page).

Testbenches
-----------

The benches are xschem schematics in ``benches/vref``, with the control script in a code block
beside the circuit. ``make vref`` netlists the cell to ``build/vref/mallard_vref.spice`` and
the benches to ``build/vref/benches``, and ``signoff/vref.toml`` runs them. Each feeds the cell
from ``{vdd}`` and prints its figures under the names of the specification.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - tc
     - .dc of temperature in 1 C steps out from 27 C, up to 85 C, down to 0 C and on to -20 C;
       box method
     - tc_ppm_per_c, tc_wide_ppm_per_c
   * - ls
     - .dc of VDD from 1.2 to 3.3 V in 10 mV steps; box method
     - ls_ppm_per_v
   * - psrr
     - .ac from 1 Hz to 10 kHz, 20 points a decade, at 3.3 V
     - psrr_worst_db, psrr_10k_db
   * - op
     - operating point; also the Monte Carlo bench
     - idd_na, vref_mv, vo_mv, vp_mv, vx_mv
   * - noise
     - .noise at VREF from 0.1 to 100 Hz, integrated
     - vn_uvrms
   * - startup
     - VDD ramped from 0 to 3.3 V in 100 us, transient of 5 s with steps of at most 2.5 ms;
       the settle time runs from the end of the ramp until VREF last enters the band of 1 %
       around its operating point at 3.3 V, interpolated between the two points around it
     - settle_ms, final_mv, settled

A start-up that has not settled by 5 s prints ``settled = 0`` and no settle_ms, so the row is not
measured and fails.

Every bench feeds VSS from a 0 V source and includes ``benches/vref/dc_state.spice`` after the
well junctions. It turns off ngspice's transient fallback for an operating point that fails,
and each bench checks every point of its DC analyses, and the operating point ahead of its .ac,
.noise or transient, for a false state: VDD must source the current, the VDD and VSS currents
must agree within 1 % of it, and VO, VP, VX and VREF must lie strictly between the rails. A
bench that finds a false state, or a sweep that stops early, prints an error and no further
figure and exits 1 (reference layout page, section False states and solver tolerance).

Results on the schematic
------------------------

The schematic figures of the present table, which the sizing chose against the junction grid
(design review W2 and W5), are those of the reference layout page (section Rows on the schematic
and after extraction): tc 138.3, 140.4 and 148.3 ppm/C at tt, ss and ff, ls at most 836.8
ppm/V at 27 C, psrr at most -55.7 dB, 0.41 nA at ff and sigma/mean 0.54 %. Runs A to C below
were made on the earlier table of the robust sizing and were not run again.

Run A is ``signoff run signoff/vref.toml`` (signoff 1.6c) on the change of the robust sizing
(design review V1 to V11), whose table the sizing study chose against junctions scaled by 0.8 to
1.2 and a floorplan of at most 7200 um2. It
simulates every bench on the schematic at tt, ss and ff with the well diodes in place, and ends in
SIGNOFF OPEN. The ss and ff corners of the specification also set the MIM capacitors high and
low, which the sizing runs did not. Every binding row holds on the schematic. It stays open
in ``signoff/pending`` because there is no layout yet, and the area row cannot be measured
without one.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - on the schematic
   * - tc (ppm/C)
     - 150
     - 143.9
     - 148.3
     - 140.5
     - met
   * - ls (ppm/V)
     - 1000
     - 459.6
     - 484.3
     - 497.5
     - met
   * - psrr (dB)
     - -40
     - -55.2
     - -54.7
     - -56.2
     - met
   * - supply_current at 27 C (nA)
     - 1
     - 0.129
     - 0.059
     - 0.283
     - met
   * - mc_vref, sigma/mean at tt, 30 samples
     - 0.10
     - 0.0041
     -
     -
     - met
   * - area (um2)
     - 8000
     -
     -
     -
     - no layout
   * - noise (uVrms), stretch
     - 100
     - 14.6
     - 11.8
     - 16.3
     - met
   * - supply_current_hot at 85 C (nA), stretch
     - 1
     - 3.90
     - 2.11
     - 7.43
     - missed
   * - tc_wide (ppm/C), stretch
     - 150
     - 209.1
     - 216.0
     - 194.4
     - missed
   * - startup (ms), stretch
     - 10
     - 95.7
     - 169.5
     - 56.0
     - missed

VREF at 3.3 V and 27 C is 129.22 mV at tt, 135.61 mV at ss and 122.97 mV at ff (op bench of
run A). The tc row holds with 1.7 ppm/C to spare at ss; the sizing study's worst figure with the
junctions into VP and VREF at 0.8 to 1.2 of their drawn size is 174.1 ppm/C (sizing report,
section Temperature coefficient against the layout), so the layout must bring those junctions
close to the table for the row to hold after extraction. The schematic has no wiring, so its PSRR carries no direct coupling from VDD to VREF.
The layout must keep that path within the half of the -46 dB budget that the sizing left for it
(design review R9).

Run B is ``signoff sim signoff/vref.toml op --schematic --samples 300``, outside CI. Over 300
mismatch samples at tt, VREF has a mean of 129.23 mV and a sigma of 0.501 mV, so sigma/mean is
0.39 %. It was run on the same change as run A. The sizing study's own Monte Carlo of the kept
design (30 samples, seed 11, section Mismatch and M4 of the sizing report) gave 0.43 %.

Run C is ``signoff sim signoff/vref.toml startup --corner ss --schematic --at temp=0``. VREF
settles after 1920 ms at ss and 0 C, with a final value of 136.84 mV, on the same change; the
sizing's design target of 1 s is missed (design review V6). The stretch row of 10 ms is missed
at every corner by one to two orders of magnitude.

Second computations
-------------------

Each figure that a control script computes is checked against Python on the same sweep data,
against a hand calculation, and where the plan gives one, against an estimate. The tests are in
``tests/test_vref.py`` and run in CI. The figures below come from one run of the functions that
those tests call (``mallard_cells.vref.benches``), on the change of run A; the hand
calculations use stand-in cells and do not change with the sizing, and were not run again.

.. list-table::
   :header-rows: 1

   * - figure
     - same data in Python (tt)
     - hand calculation
     - estimate
   * - tc_ppm_per_c, tc_wide_ppm_per_c
     - 143.9429 and 209.0639 printed, 143.9429 and 209.0639 recomputed
     - VREF = 0.1 V x (1 +- 1e-4 (T - 27)) gives 99.845 and 100.155 ppm/C
     -
   * - ls_ppm_per_v
     - 459.5975 printed, 459.5987 recomputed
     - VREF = 0.1 V x (1 +- 1e-3 (VDD - 1.2)) gives 998.95 and 1001.05 ppm/V
     -
   * - psrr_worst_db
     - -55.2389 printed and recomputed
     - -40.0 dB from a 1:99 capacitive divider (worst at 10 kHz) and from a 1:99 resistive
       divider with a pole at 161 Hz (worst at 1 Hz)
     - two paths at 10 kHz: -55.240 dB against -55.239 dB from the bench
   * - settle_ms
     - 95.724 printed and recomputed
     - 10 ms RC after the ramp: 46.00 ms by hand, 45.85 ms from the bench
     - C x V / I at ss: 439 ms against 153.7 ms from the bench
   * - idd_na, vref_mv
     -
     - 3.3 Gohm divider: 1.000 nA and 1000 mV
     -
   * - vn_uvrms
     -
     - 1 Mohm over 99.9 Hz: 1.2868 uVrms
     -

The stand-in cells of the hand calculations are in ``tests/cases/vref_standins``. Each replaces
the cell and its well junctions, and the bench's control script runs unchanged.

The two-path estimate of the plan (Budgets) is built from the capacitances at VO and VREF in the
operating point at tt (``mallard_cells.vref.benches.two_path_estimate``): C(VO) = 8.17 pF,
C(VDD, VO) = 0.301 pF, C(VREF) = 8.41 pF, C(VO, VREF) = 0.395 pF, and no capacitance from VDD
to VREF. The whole 10 kHz figure comes through VO, and the estimate falls within 0.001 dB of the
bench.

The C x V / I estimate of the sizing report (section Start-up) at ss and 27 C adds 96.9 ms at VO,
37.4 ms at VP and 304.6 ms at VREF to 439 ms. The bench at ss gives 153.7 ms with the kit's ss
models alone and 169.5 ms in run A, where the MIM capacitors are at their high corner. The
estimate adds the three charges as if one followed the other, and is read as an upper bound.
The bench at tt gives 95.7 ms, against 96.9 ms from the sizing study's own start-up run, which
takes the first point inside the band with steps of up to 2.5 ms.

The operating point was rerun at ten times lower gmin (1e-16) at tt: VREF moved by 1.2 uV and
the supply current by 0.010 % (one run of the functions that
``test_op_bench_at_ten_times_lower_gmin`` calls, on the change of run A).
