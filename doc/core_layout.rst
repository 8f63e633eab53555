Core layout
===========

dhomax_core is drawn by layout/dhomax_core.tcl with the kit's Magic generators
(``make layout``). It is 60.8 by 94.0 um, 5715 um2 including the four 23 um MIM
capacitors, against the specification's 10000 um2. Every figure on this page
comes from the drawn layout and its extraction, not from the schematic.

.. figure:: dhomax_core_layout.png

   The drawn dhomax_core. The NMOS block, with the Miller capacitors over it,
   is at the bottom and the n-well with the PMOS devices at the top. The
   nulling resistors stand to the right.

Floorplan
---------

All blocks are centred on one vertical line. From the bottom up:

- the mirror cluster, ten NMOS rows holding the mirror diode, the four branch
  mirrors and the four MCSAL devices, with the Miller capacitors' shared
  Metal5 bottom plate (OUT) over it;
- a substrate tie bar, then the four clamps in two rows of two;
- the n-well, with the output source and the tail in four rows and the
  input array in three rows above them;
- the gate buses of G1 to G4 and FB, which leave to the ports at the left.

The four nulling resistors stand beside the NMOS block, so that each reaches
its branch node's row and its capacitor's top plate directly.

Mirror cluster
--------------

The branch mirror of each input compares that input's current with the
output device's through the diode, and after calibration only a change
between a mirror and the diode moves the output. So every mirror is split
into two 1 um fingers, one in a row above the cluster's axis and one the same
distance below it. The diode's own two fingers sit in the two rows next to
the axis. Every finger, the diode's included, is the middle finger of a row
of twelve 2 um fingers: the branch's MCSAL fingers in a mirror row, dummies
drawn the same way in a diode row. Each finger thus has 2 um diffusion and poly
0.6 um away on both sides, and the rows below the cluster's lowest and above
its highest are substrate bars at the same distance.

The MCSAL device has 25 fingers, which cannot sit evenly about one middle
finger, so each of its rows has six 2 um fingers either side of the mirror and
one 1 um finger at an end: at the right above the axis and at the left below
it. Its centroid then falls on its mirror's, as the table shows. The 1 um
fingers are raised 0.5 um so that their channels are centred on the 2 um
ones.

The diode and the mirrors are therefore two 1 um fingers each in the
schematic too. At equal current density a 1 um finger needs about 9 mV less
gate voltage than a 2 um one (a DC run of single sg13_hv_nmos devices at tt,
2 uA per 2 um, outside the project's benches), so a winning branch node sits about 9 mV
above the diode, and its mirror sees that much more drain voltage than the
diode. With 2 um long devices that is a static error, which calibration
removes; the extracted core's follower error (core_error) stays within
0.12 mV in the whole run of commit 1a28d19.

The mirrors' second moments about the axis differ (from 29 um2 for mirror 1 to
262 um2 for mirror 4), because two fingers in rows at different distances
cannot share one. A linear gradient cancels in every mirror, and a curved one
across the 36 um cluster does not.

Input array
-----------

The five PMOS devices of the differential stage (G1 to G4, and FB, the output
device) are 4 fingers each, drawn as two units of two fingers that share a
drain. The array has three rows of six unit places, with two dummy fingers at
each end of every row. Each input has one unit in the top row and the
point-mirrored unit in the bottom row. FB takes the two end places of the
middle row, whose four middle places are dummy units. All five centroids then
coincide, and the second moments (the mean square distance of a device's
fingers from the array's centre) are 44.6 um2 for G2 and G3, 48.1 um2 for FB
and 59.9 um2 for G1 and G4, against 2.4 to 154.7 um2 in the earlier single
row. Ten units of two fingers can't all lie at one distance from a centre in a
grid, and this is the closest arrangement of three rows that we found.

The array is centred across its n-well with 11.8 um to each side, and more
than 7 um below the well's top edge. Two n+ tie bars run beside it inside the well, so that its
middle is within the latch-up distance of a tie.

The table is printed by the layout script from its own finger positions
(doc/dhomax_core_placement.rst is its copy, made by ``make layout-png``). Offsets
and moments of the input array are taken about the array's centre, those of
the cluster about the diode's centroid.

.. include:: dhomax_core_placement.rst

Matched coupling
----------------

The input buses run above the array in the order FB, VDD, G1, G2, G3, G4, so a
VDD line keeps FB off the inputs, and each input reaches its bus by a Metal4
riser from each of its two units. The branch nodes leave the array's rows at
its sides and run down in Metal4 beside the array, well away from A0, which
rises alone on the centre line to the middle row. The table is written by
``make coupling COUPLING_RST=doc/dhomax_core_coupling.rst`` (scripts/coupling.tcl)
from the extracted netlist of the core's sign-off run named at its head.
CI runs the same check after the sign-off, and fails where a group's largest
member is more than 1.5 times its smallest and not every member is under
1 fF.

.. include:: dhomax_core_coupling.rst

Guard rings and latch-up
------------------------

A p+ ring surrounds the NMOS block, with a bar between the cluster and the
clamps, so that the clamps' N+ at VDD has p+ between it and the n-well. An n+
ring runs inside the n-well's edge. ``make rules`` (scripts/rules.tcl), in the
whole run of commit 1a28d19, measures 17.7 um as the worst distance from N+ outside a well to a substrate tie
(LU.b, limit 20 um), at the middle of the cluster, and no wide-metal spacing
violation. KLayout's rule deck, run by the core's sign-off, covers the rest.
