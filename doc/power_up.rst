Trim search after power-up
==========================

A search raised too soon after power-up stores a code too many. The supply
ramp lifts every photoreceptor node with it through the gates of Mp1 to
Mp3, and only the photocurrent pulls it back down to its level. The
vertical current then charges the gates of the mirror diode Mn1 and its
copies from zero. Until both have settled, the copies fall short of the
photoreceptor's current, B rests above its trip and pixels fire that a
settled row holds quiet. You must therefore wait at least 200 ms after
VDDA is within its range before you raise CAL, in either range.

In the dim range this takes about 150 ms at ss_cold. On draw 2 at ss_cold,
with the row alone held at code 1 from a ramp of VDDA in 1 us, P of pixel
10 fell from 1.52 V at 1 ms to within 10 mV of its level of 0.99 V at
64 ms, N1 of pixels 10, 25 and 49 came within 10 mV of its level of 0.32 V
at 116 ms, and those pixels fired from 53 to 149 ms (a deck of the row
alone built from the bench's netlist, extracted row, not committed).

How the sweep runs
------------------

``make power-up`` runs ``signoff sim sweeps/power_up.toml`` on the
extracted row and bias generator, with pixels 49 and 50, the stimulator and
the logic from their schematics. Each run ramps VDDA, VDDH and RANGE from
0 V in 1 us with every node at 0 V, holds RST_N low until 0.1 ms and raises
CAL at the time given, under uniform light at the range's lit level, at the
corner's own process, supply and temperature. CAL at 0.3 ms is the
earliest that the logic takes it. The logic then searches as on the chip,
co-simulated. The same draw then runs the logic's search from the row's
operating point (the settled row) at the same conditions, and the bar of
the range from its operating point at the code stored after power-up. The
draws are those of the dim rows, and ten at ff_hot for CAL at 0.3 ms.
The sweep took about 13 CPU hours, so it runs outside CI.

The row power_up_code of signoff/akeril.toml runs the same bench in the
dim range with CAL at 200 ms, and the rows power_up_boundary and
power_up_false judge its dim bar at the stored code with the limits of the
dim rows. In the fresh-clone run of ``.ci/run`` on commit 59f7fc5 all nine
runs stored code 2, as on the settled row, and the dim bar showed no
boundary error and no false pixel.

Results
-------

The tables give the run of ``make power-up`` on commit 0b5170e
(2026-12-22). The bright runs at ff_hot ran again on commit cfbea06, where
the bench no longer runs an operating-point search that gated nothing,
because on draw 2 that search fell back to a transient at code 0 and
stopped the bench before the settled search.

Dim range (10 pA on every pixel):

==========  =======  ===================  ==============  ===============================
CAL (ms)    Corner   Stored after         Stored on the   Dim bar at the code stored
                     power-up, by draw    settled row     after power-up
==========  =======  ===================  ==============  ===============================
0.3         tt       3, 3, 3              2, 2, 2         held on every draw
0.3         ss_cold  4, 4, 4              2, 2, 2         no pixel flagged on draw 2
0.3         ff_hot   3 on draws 1 to 10   2, and 1 on     a boundary missed on draws 4, 7
                                          draw 4          and 8, no pixel flagged on 5
30          tt       2, 2, 3              2, 2, 2         held on every draw
30          ss_cold  3, 3, 3              2, 2, 2         held on every draw
30          ff_hot   2, 2, 2              2, 2, 2         held on every draw
60          tt       2, 2, 2              2, 2, 2         held on every draw
60          ss_cold  3, 2, 3              2, 2, 2         held on every draw
60          ff_hot   2, 2, 2              2, 2, 2         held on every draw
100         tt       2, 2, 2              2, 2, 2         held on every draw
100         ss_cold  2, 2, 2              2, 2, 2         held on every draw
100         ff_hot   2, 2, 2              2, 2, 2         held on every draw
==========  =======  ===================  ==============  ===============================

Bright range (25 nA on every pixel):

==========  =======  ===================  ==============  ===============================
CAL (ms)    Corner   Stored after         Stored on the   Bright bar at the code stored
                     power-up, by draw    settled row     after power-up
==========  =======  ===================  ==============  ===============================
0.3         tt       3, 3, 2              2, 2, 2         held on every draw
0.3         ss_cold  3, 3, 3              2, 2, 2         held on every draw
0.3         ff_hot   2, 2, 2              2, 2, 2         held on every draw
200         tt       2, 2, 2              2, 2, 2         held on every draw
200         ss_cold  2, 2, 2              2, 2, 2         held on every draw
200         ff_hot   2, 2, 2              2, 2, 2         held on every draw
==========  =======  ===================  ==============  ===============================

The last time at which a dim search stored a code too many was 60 ms at
ss_cold, on two of three draws, and from 100 ms every dim draw stored the
settled row's code, so 200 ms keeps twice the time of the first clean
run. The bright range was run at 0.3 and 200 ms alone. A dim run took 7 to
19 CPU minutes, the longer with the later CAL, and a bright run at 200 ms
17 to 24, most of it in the search after power-up.
