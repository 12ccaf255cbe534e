Threshold window
================

A pixel fires while its own current I_iso exceeds (1 + 0.1 code) I_smt +
I_floor. Read the other way, every pixel has a threshold code, the code at
which it stops firing: 10 times the current it pushes into B at code 0 (B
held at the inverter trip), divided by I_smt. The trim search stores the
first code at which no pixel of a uniformly lit row fires, plus one. A
pixel then fires in a scene exactly when its threshold code in that scene
lies above the stored code.

Window of the bar
-----------------

The table gives the threshold codes of the specification's bars (pixels
20-30 lit) without mismatch, from ``make pixel_window`` on the schematic.
That run holds every B at 0.75 V with code 0 and reads the currents of each
pixel from one operating point. Lambda is taken from the deficits of the
first two lit pixels against an ideal chain. Both boundaries give the same
figure.

=======  ======  ======  =====  ======  =====  ======  ======
Corner   Range   Lambda  Edge   Second  Third  Fourth  Centre
=======  ======  ======  =====  ======  =====  ======  ======
tt       bright  1.09    3.57   1.19    0.44   0.16    0.03
tt       dim     1.20    3.54   0.97    0.09   -0.25   -0.43
ss_cold  bright  1.21    3.44   1.28    0.56   0.26    0.10
ss_cold  dim     1.26    3.83   1.22    0.32   -0.04   -0.23
ff_hot   bright  1.08    3.53   1.19    0.45   0.18    0.05
ff_hot   dim     1.11    2.13   -0.22   -1.01   -1.32   -1.48
=======  ======  ======  =====  ======  =====  ======  ======

The edge pixel (20 and 30) is the one that must fire, and the third lit
pixel (22 and 28) is the first whose firing counts as a false pixel. The
second pixel may go either way, because it lies one pixel from the
boundary.

Margins
-------

In a uniformly lit row every pixel sits near the centre code of the bar,
because the bar's centre is a uniform scene to within 0.1 code. The search
therefore stores the first whole code above the highest uniform threshold
code of the row, plus one (1 with no mismatch, 2 once a draw puts a pixel
above code 0). The stored code lies between the third and the edge pixel in
every line of the table. The third lit pixel stays at least 0.44 code below
code 1. The edge stays above code 2 at every corner, by 1.4 codes or more
except at ff_hot in the dim range, where it clears code 2 by 0.13.

Mismatch moves a pixel's threshold code by about the same amount in the
uniform row and in the bar, because both scenes light it and its
neighbours equally. A third lit pixel that is quiet at the searched code in
uniform light therefore stays quiet in the bar one code higher, as long as
it sits less than one code above the centre. It sits 0.40 to 0.55 code
above at every corner. The edge pixel has no such protection. It fires
while its own offset keeps it above the stored code.

At ff_hot the dim codes sit about one code lower. At 45 C the off trim
switches and junctions take about 0.4 pA from the mirror side of B, which
is 8% of a lit pixel's I_smt. The search at 37 C sees less of it, so a code
stored there leaves the dim edge at ff_hot with the smallest margin of the
table.

Lambda
------

RANGE sets lambda through the VF replica's current (10 nA in the dim
range, 3 nA in the bright range, into twelve copies of Ms). Ms works near
moderate inversion in the bright lit pixels, which lengthens the reach, so
the bright range needs the smaller current to land near the dim range's
lambda.
