Floorplan estimate of the reference against Magic
=================================================

The sizing study bounds the area of the reference by a floorplan estimate (sizing report,
section Floorplan estimate): the box of every device in the substrate with its guard ring and
of every deep n-well pocket, placed in rows with a channel of 3.04 um (six tracks on metal 1
and metal 2 and a metal 1 space on either side) between neighbours and between rows. This page
checks that estimate once against the drawn primitives of the committed sizing table.

What was run
------------

``python benches/review/floorplan_extents.py WORKDIR`` on the sizing table of this change. It
writes a test-cell list of the six devices in the substrate (M1, M3, M11, M13, M14 in their
guard rings) and the three pockets (dnw_m15, dnw_m12, dnw_stage2), builds them with
``mallard build``, loads each .mag in Magic and prints its bounding box beside the box that the
estimate used. Its output is committed as ``benches/review/floorplan_extents.txt``. The channels,
the wiring in them and the capacitor plates were not drawn; the layout of the reference is
``unbuilt:vref:layout``.

.. list-table::
   :header-rows: 1

   * - box
     - estimate (um)
     - Magic (um)
     - difference
   * - M1 (thin stack, 0.8/20 um, 4 in series)
     - 33.610 x 2.790
     - 33.670 x 2.850
     - 30 nm on every side
   * - M11
     - 3.960 x 3.220
     - 3.960 x 3.220
     - none
   * - M13
     - 5.960 x 10.220
     - 5.960 x 10.220
     - none
   * - M14
     - 33.850 x 4.230
     - 33.850 x 4.230
     - none
   * - M3 (two rows)
     - 60.645 x 41.490
     - 60.645 x 41.490
     - none
   * - dnw_m12
     - 11.680 x 15.440
     - 7.620 x 11.380
     - 2.03 um on every side
   * - dnw_m15
     - 16.710 x 71.440
     - 12.650 x 67.380
     - 2.03 um on every side
   * - dnw_stage2
     - 50.295 x 28.890
     - 45.455 x 24.050
     - 2.03 um on every side

The ringed boxes of the thick devices are their drawings to the nanometre. The pocket boxes are
larger than the drawn pockets by 2.03 um on every side: the outer edge of a pocket's p+ ring
lies 1.12 um outside its deep n-well, and the estimate grows the deep n-well by half of the
6.3 um deep n-well spacing (dnwell.3), so two pockets side by side keep the spacing with no
channel between them. The box of M1 is 30 nm short on every side: the metal 1 of a thin-oxide
guard ring reaches 30 nm past the tap where the box ends. That is a listed miss
(``test_floorplan_box_of_a_thin_stack_is_its_drawing``); beside M1 a channel keeps 110 nm of its
140 nm metal 1 space, so the layout must widen that channel by 30 nm or move a track.

The script was run again with the layout of the reference, after the device primitive began to
read the kit's column metal with the slivers that Magic keeps beside it (design review L3). The
join bars on M3's right side moved 30 nm out, so its box and the sizing's estimate of it grew
from 60.615 to 60.645 um wide, and the first row to 69.645 um. The outline is set by the widest row,
71.44 um, and does not change. The sizing report keeps the figures of its own run.

The outline added up by hand
----------------------------

The estimate placed the boxes in four rows (a star marks a box turned by a right angle):

#. M3 and M13: 60.645 + 3.04 + 5.96 = 69.645 um wide, 41.49 um tall
#. dnw_stage2, dnw_m12 and M11*: 50.295 + 3.04 + 11.68 + 3.04 + 3.22 = 71.275 um wide,
   28.89 um tall
#. dnw_m15*: 71.44 um wide, 16.71 um tall
#. M14 and M1: 33.85 + 3.04 + 33.61 = 70.50 um wide, 4.23 um tall

The outline is as wide as the widest row, 71.44 um, and as tall as the four rows with three
channels between them, 41.49 + 28.89 + 16.71 + 4.23 + 3 x 3.04 = 100.44 um: 71.44 x 100.44 um
= 7175.4 um2, the figure of the sizing report, under the 7200 um2 budget. With M1 at its Magic
extent the fourth row is 70.56 um wide and 4.23 um tall, so the outline does not change.
