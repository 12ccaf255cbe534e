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
20-30 lit) without mismatch, from ``make pixel_window`` on the schematic
(2026-12-21, with the narrower VBL replica of the bias generator).
That run holds every B at 0.75 V with code 0 and reads the currents of each
pixel from one operating point. Lambda is taken from the deficits of the
first two lit pixels against an ideal chain. Both boundaries give the same
figure.

=======  ======  ======  =====  ======  =====  ======  ======
Corner   Range   Lambda  Edge   Second  Third  Fourth  Centre
=======  ======  ======  =====  ======  =====  ======  ======
tt       bright  1.09    3.57   1.19    0.44   0.16    0.03
tt       dim     1.20    3.65   1.06    0.17   -0.18   -0.35
ss_cold  bright  1.21    3.44   1.28    0.56   0.26    0.10
ss_cold  dim     1.26    3.85   1.23    0.33   -0.03   -0.21
ff_hot   bright  1.08    3.53   1.19    0.45   0.18    0.05
ff_hot   dim     1.11    3.30   0.77    -0.08   -0.42   -0.59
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
code 1. The edge stays above code 2 at every corner, by 1.30 codes or more (the
dim range at ff_hot).

Mismatch moves a pixel's threshold code by about the same amount in the
uniform row and in the bar, because both scenes light it and its
neighbours equally. A third lit pixel that is quiet at the searched code in
uniform light therefore stays quiet in the bar one code higher, as long as
it sits less than one code above the centre. It sits 0.40 to 0.54 code
above at every corner. The edge pixel has no such protection. It fires
while its own offset keeps it above the stored code.

Each trim unit is steered rather than cut off. An off unit sinks its
current from DUMP, a node that a small cascode on the S line holds within
about 60 mV of N2, so the switch from N2 to the unit has its source at 0.1 V
or more and a negative gate voltage. When each unit had only a switch in its drain, the
off switches took about 0.4 pA from the mirror side of B at ff_hot, and the
dim codes there sat one code lower (the dim edge at 2.13). The steered units
take 0.0024 pA at ff_hot, 0.05% of a lit pixel's I_smt (``make trim_leak``,
schematic, no mismatch), so the dim codes at ff_hot now sit within 0.35 code
of those at tt.

Lambda
------

RANGE sets lambda through the VF replica's current (10 nA in the dim
range, 3 nA in the bright range, into twelve copies of Ms). Ms works near
moderate inversion in the bright lit pixels, which lengthens the reach, so
the bright range needs the smaller current to land near the dim range's
lambda.
