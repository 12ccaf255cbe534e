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

Release against distance below the code
---------------------------------------

When the dim search raises the code, it ignores EDGE for a settle of
SETTLE_DIM clock cycles of 50 us and then watches EDGE for 20 cycles. A
pixel that fired at the old code, and whose threshold code lies a distance
d below the new one, must release within the settle. Its B must fall from
where it rested through the inverter's trip, and EDGE must fall with it. If
it does not, the watch sees the pixel and the search raises the code once
more. The current that discharges B shrinks with d, so the release slows as
the threshold nears the new code. Note that the synchroniser takes the first
sample that the watch judges one cycle before the settle ends.

``make pixel_release`` measures the release on the schematic without
mismatch. It lights a row of 15 dim pixels (RANGE 0) with 10 pA plus the
0.5 pA dark current each and leaves the chain ends open. Pixel 8 gets more
light, enough to place its threshold code d below code 1, with the code
taken as above from every B held at 0.75 V at code 0. A sweep of that light
places the points, and an operating point at each chosen light gives the d
that is printed. The row then starts from its operating point at code 0,
and TRIM steps to code 1 through 1 kOhm. The release time runs from the
step until the probe's EDGE falls through half the supply, and each run ends
100 ms after the step. The same case reads SETTLE_DIM from
rtl/akeril_ctrl.sv and lowers the held B of the probe until EDGE falls, to
find the inverter's trip. You can run one corner alone with
``tclsh scripts/release.tcl tt``.

The table gives the release times of the run of 2026-12-21, in ms. The
measured d of every point lies within 0.0001 of its row. The runs take time
steps of at most 100 us, and the times moved by up to 0.06 ms between two
runs whose probe lights differed only in the sixth digit.

=====  =====  =======  =============================
d      tt     ss_cold  ff_hot
=====  =====  =======  =============================
0.05   84.0   59.5     not released within 100 ms
0.10   51.2   41.1     68.0
0.20   29.6   26.3     38.0
0.30   21.0   19.6     26.8
0.50   13.4   12.6     16.9
0.75   8.7    7.7      11.2
0.95   5.4    3.2      7.5
=====  =====  =======  =============================

The settle read in that run was 30.0 ms (SETTLE_DIM = 600). The smallest d
that releases within it is interpolated in 1/t between the two points
around the settle.

==================================  ================  ================  ================
Figure                              tt                ss_cold           ff_hot
==================================  ================  ================  ================
Smallest d within the 30 ms settle  0.197             0.166             0.264
Points around it                    0.10 and 0.20     0.10 and 0.20     0.20 and 0.30
Inverter trip of B                  0.746 V           0.879 V           0.664 V
B at code 0, d = 0.05 to 0.95       0.956 to 0.866 V  1.027 to 0.933 V  0.930 to 0.842 V
==================================  ================  ================  ================

With the earlier settle of 10 ms (SETTLE_DIM = 200), an earlier run of the
case gave 0.661, 0.603 and 0.798 at tt, ss_cold and ff_hot. Its release
times differ from those above by 0.06 ms at most.

The release grows steadily as d shrinks at every corner, but more slowly
than 1/d. At tt the product of d and the release time rises from 4.2 ms at
d = 0.05 to 6.7 ms at d = 0.5. The inverter trips at 0.75 V only at tt,
while d is always taken with B held at 0.75 V, as in the window table. At
ss_cold B has less far to fall, and the release there is the fastest of
the three corners. A probe at d = 0.98 stayed quiet at code 0 at ss_cold,
with B resting at 0.871 V, below the trip, so the last point is 0.95. At
ff_hot B must fall below 0.75 V before EDGE falls, and the probe at
d = 0.05 had not released 100 ms after the step.

Margins from the codes the search can store
-------------------------------------------

The logic raises the code while its watch sees a pixel fire, so a pixel
whose threshold code lies less than the release distance d of the table
above below the code under watch can still count as firing. If the row's
highest threshold code under uniform light is c_max, the logic therefore
stores at least the first whole code above c_max plus one, and at most the
first whole code above c_max + d plus one. The highest code it can store
lies below c_max + d + 2, and the lowest is c_max + 1 or more. A pixel just
above code 0 that has not tripped from below in the 60 ms that a dim search
spends at code 0 can also be read as quiet there, which lowers the stored
code by one below the operating-point search's. The 8-pixel slice showed
this once at ff_hot (doc/failures.rst). In a run of the review of this
change (schematic, ff_hot, no mismatch, B starting at the lower clamp of
code 15), a pixel 0.05, 0.1, 0.2 and 0.3 code above code 0 tripped 37.0,
26.7, 17.7 and 13.5 ms after the code fell to 0, so the lowest storable
code lies at most 0.05 code below c_max + 1.

The edge pixel must fire at the highest storable code and the third lit
pixel must stay quiet at the lowest. Without mismatch every pixel of the
uniform row sits at the centre code, so the margins are the edge's code
less the centre, 2 and d, and 1 less the third's code over the centre,
less up to 0.05 for the dim trip at code 0. The
table takes the codes from the window table above and d at the 30 ms dim
settle from the release case. The bright settle of 1 ms was not run in the
case. B's currents are 2,500 times larger there, so its releases take
microseconds and d is taken as 0.

=======  ======  ====  ======  ======  ======================  ======================
Corner   Range   d     Edge    Third   Edge margin from the    Third margin from the
                       less    less    highest code            lowest code
                       centre  centre
=======  ======  ====  ======  ======  ======================  ======================
tt       bright  0     3.54    0.41    1.54                    0.59
tt       dim     0.20  4.00    0.52    1.80                    0.48
ss_cold  bright  0     3.34    0.46    1.34                    0.54
ss_cold  dim     0.17  4.06    0.54    1.89                    0.46
ff_hot   bright  0     3.48    0.40    1.48                    0.60
ff_hot   dim     0.26  3.89    0.51    1.63                    0.49
=======  ======  ====  ======  ======  ======================  ======================

The edge margin is what mismatch may spend between the row's highest
pixel under uniform light and the edge pixel's own offset, about 0.3 code
for one sigma of a pixel. With the 10 ms settle d was 0.66 to 0.80, and the
dim edge margin at ff_hot 1.09 codes. Without mismatch the logic stored
code 1 in both ranges at tt (``signoff sim signoff/akeril.toml system
--corner tt``, extracted row).

Lambda
------

RANGE sets lambda through the VF replica's current (10 nA in the dim
range, 3 nA in the bright range, into twelve copies of Ms). Ms works near
moderate inversion in the bright lit pixels, which lengthens the reach, so
the bright range needs the smaller current to land near the dim range's
lambda.
