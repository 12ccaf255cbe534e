Design failures
===============

Each failure met while the circuits were designed, with its cause and its
fix. Figures come from schematic runs at the typical corner (tt, 1.8 V,
37 C) unless a line says otherwise.

Cascoded diode at 0.25 pA
-------------------------

The first pixel put Mn1 behind a cascode whose gate was a bias line (VCN)
and took Mn1's gate from the cascode's drain. An nfet_01v8 of 16 um2 units
carries 0.25 pA at a gate voltage of about 40 mV, so its drain cannot sit
the 0.1 V below its gate that the cascode needs, and a fixed VCN cannot follow
the 0.4 V that the gate voltages move between 0.25 pA and 12.5 nA.

Fix: the standard cascode mirror. Mcn1 is a diode stacked on Mn1, and its
gate line S drives the cascode of Mn2 and the trim copies, so every mirror
drain sits at Mn1's drain voltage at every level. The VCN line is gone.

H node too close to VDD in the bright range
-------------------------------------------

With 1 nA in the VG replica, H sat 97 mV below VDD at 12 nA. Mp3 then left
saturation, lost 10% of its current against Mp2, and the centre of a lit bar
read a ratio of 1.10 instead of 1.0. Pixel 22 fired at code 2 (a false
pixel).

Fix: the VG replica runs at 4 nA and the VF replica at 8 nA (the same ratio,
so lambda is unchanged). H now sits 0.22 V below VDD at 12 nA and 0.52 V
below it at 0.25 pA.

Mp2 and Mp3 at different drain voltages
---------------------------------------

Mp2's pfet cascode took its gate from VCP, two diode drops below VDD, which
held Mp2's drain 0.7 V below VDD while Mp3's drain sat at H, 0.2 V below. The
two copies then differed by 4.5% at 12 nA.

Fix: Mp2's cascode is a small copy of Mv on the VG line, so its source sits
at the level of H and both copies see the same drain voltage. The VCP line is
gone. The bright bar centre now reads 1.06, the share that the smoothing
network carries sideways, and the dim centre 1.02.

Slow B node
-----------

B swung from 0.05 V to 1.75 V. Below about 0.25 V the cascode under B left
saturation, so B carried the drains of Mn2 and all four copies (about 20 fF).
A pixel 20% over its threshold took 4 ms to reach 0.3 V in the dim range,
and a released pixel would have needed tens of milliseconds to fall back.

Fix: one cascode serves Mn2 and the copies, Mp2's cascode is small, and two
clamps hold B between about 0.5 V (Mlc on VBL) and 0.97 V (Muc on VBH), with
the starved inverter's trip between them (see "Inverter trip set by
mismatch" and "Slow trip from the lower clamp" for its present form). A dim
pixel 20% over its threshold tripped in 3.2 ms, and one 12% under it
released in 1.4 ms.

Supply nodes named after a parameter
------------------------------------

A first row bench named its supply node vdd, the same as the parameter that
sets the supply. On an instance line of more than 100 nodes (the row has 113)
ngspice read that node as the expression {vdd}, so the row's supply floated
and every node settled below 0 V. The benches name their supply nodes vpwr
and vpwrh. The top cell met the same fault inside its own netlist: the first
whole-IP run trimmed both ranges and fired a correct pulse pair, but flagged
no pixel, because the row's supply inside akeril floated. The pixel supply pin
is called VDDA in the netlists.

Leakage into the photoreceptor node
-----------------------------------

With single-finger photoreceptor devices, the drain edge of Mp1 leaked
enough into P at ff_hot that Mp1 carried only 0.42 pA of the 0.5 pA bench
current (16% short, pixel_leak). Mp1, Mp2 and Mp3 now have two fingers each,
which halves the drain edge and keeps the three alike. Mp1 then carries the
bench current within 1.3% at ff_hot.

Thin-oxide mirror at dim currents
---------------------------------

With nfet_01v8 in Mn1, Mn2 and the copies, the diode sat at a few millivolts
at 0.25 pA. The shared cascode's source then moved with the trim code, and
pixel_mirror read a gain of 1.8 at 0.28 pA and 0.91 at 1 pA (tt). The mirror
devices are now nfet_g5v0d10v5, whose diode stays above 8 UT at 0.25 pA. The
gain error is now 0.6% at tt and 0.3% at ss_cold. At ff_hot it is 3.4% at
0.25 pA with every trim unit on N2, which stays listed.

Longer mirror units
-------------------

At ff_hot the diode N1 sits at only 94 mV (3.4 UT) at 0.25 pA, and the
thin-oxide cascode diode Mcn1 at about 5 mV, so N2 lands 29 mV (code 15) to
53 mV (code 0) above N1. Mn1, Mn2 and Mt0 to Mt3 were tried at W 1 um and
L 16 um (16 um2 a unit, as before) to lift the diode. N1 rose to 158 mV,
and pixel_mirror read 0.26%, 0.17% and 0.56% at tt, ss_cold and ff_hot. The
diode rises at every current, though, so at 12.5 nA and ss_cold S came
within 8 mV of H (43 mV before) and Mv left saturation. The bright bar there
read lambda 2.76 with the third lit pixel at code 2.10 (``make
pixel_window``), which gives false pixels at the stored code. W 1 um and
L 12 um gave 0.91%, lambda 2.30 and code 1.63. A resize moves N1 at every
current together, and the bright end has no room left, so the units stay at
W 2 um and L 8 um. A fix needs a lower cascode Vgs at high current or more
room above S in the bright range. The trial also showed that the case
measured only code 15. It now measures codes 15 and 0, and at code 0 the
error at 0.25 pA and ff_hot is 4.9% (1.0% at 1 pA).

A kit model bin at ss_cold
--------------------------

A two-finger pfet_01v8 of 2 um fingers and 8 um length stopped the ss_cold
operating point: the kit's bin for that size has a negative saturation
velocity at 10 C. Mp2's cascode is one finger of 4 um.

Reading the stored code at the end of a search
----------------------------------------------

The first row bench stopped the search at the rising edge of CAL_DONE and
read TRIM_OUT at that instant, while the register was still changing, and
took code 15 for a search that had stored 2. The bench now stops when CAL_DONE
has passed an RC of 200 us, about three clock cycles later.

Bright bar after a bright trim in one run
-----------------------------------------

A system run that trimmed under uniform bright light and then switched to the
bar flagged nothing 2 to 4 ms after the switch. Pixels that fall from 25 nA to
10 pA need about 12 ms to settle at P, so the smoothed current at the edge
was still high. Every bar now starts from its operating point with the stored
code loaded through TRIM_LOAD, as the row benches do.

Inverter trip set by mismatch
-----------------------------

The starved inverter after B had equal pull-up and pull-down currents
(1 nA each in the dim range). With mismatch the two differ by about 12%, and
the trip then moves from about 0.4 V to about 1 V: a pixel whose pull-down
was the stronger fired with B at the lower clamp, at every code. Both dim
searches with mismatch (row_dim and row_noise at tt) ran through all 16 codes
and ended with CAL_FAIL. The pull-down now carries four times the pull-up, and
a wide diode under the input nfet sets the trip from the pull-up current
alone: 0.75 V dim and 0.81 V bright at tt, 0.88 V at ss_cold and 0.67 V at
ff_hot (dim), all between the clamps.

Smoothing reach too long in the bright range
--------------------------------------------

The bias generator set lambda from fixed replicas in both ranges (seven
copies of Ms at 8 nA against eight copies of Mv at 4 nA, 1.5 on paper). The
specification's bright bar at tt, code 0, with every B held at the trip
(the deck of ``make pixel_window``, run on that bias generator) read ratios
of 1.59, 1.29 and 1.16 on the first three lit pixels and 1.056 at the centre
of the bar, which is an ideal chain with lambda 1.9. The dark side of the
same bar, in deep weak inversion, decayed as lambda 1.6. The copies
themselves were exact, because a uniformly lit row reads 1.002 at its centre
(``make pixel_ratio``). The centre's 1.06 was the reach of the network, not
an offset, and the third lit pixel sat above code 1 (1.1), so the bar
flagged pixels 20-22 and 28-30 at the stored code.

The reach grows in the bright range because Ms leaves weak inversion in the
lit pixels, so one replica current cannot serve both ranges.

Fix: RANGE steers the VF replica's current. Twelve copies of Ms carry
10 nA in the dim range and 3 nA in the bright range, and the 7 nA that the
bright range does not use flows into A instead, so A, VG and the H levels do
not move when RANGE changes. The same bar now reads 1.36, 1.12 and 1.05 in
the bright range and 1.43, 1.16 and 1.07 in the dim range at tt (``make
pixel_window``), close to an ideal chain with lambda 1.

Dim boundary missed after a load of the stored code
---------------------------------------------------

With the co-simulated search, row_dim at tt stored code 2 in draw 2 and
missed boundary B2 (error 10). A rerun of that draw's pattern deck showed
pixel 30 firing at the operating point, taken with TRIM at 0 (B at 0.970 V,
O1 at 0.308 V). Reset then set the code to 15, B fell to the lower clamp
(0.45 V by 0.4 ms), and code 2 reached the TRIM lines at 0.45 ms. B then
climbed only a few tens of mV a millisecond (0.599 V at 3 ms, 0.725 V at
10 ms), still below the trip of about 0.75 V, so EDGE30 stayed low through
the 8-10 ms window. The hysteresis stage was not the cause. On the same
draw it switches when O1 falls through 0.816 V, and O1's low level is
0.30 V.

Fix: the row benches start the scene from its operating point at the
stored code, so a scene that has stood still holds every B where that code
puts it. Draw 2 then flags pixels 20 and 30 from the start (error 0). The
whole-IP bench, whose logic holds code 15 through reset, opens its dim
window only after B has settled (11.6 ms at tt).

Dim edge hidden by trim-switch leakage
--------------------------------------

In row_dim at tt, draw 1, the stored code was 2 and pixel 20 stayed quiet,
so boundary B1 was missed (error 10), while pixel 30 fired. The scene starts
from its operating point at the stored code, so the pattern run's start was
not the cause. An operating point of that draw's scene deck, read device by
device, showed the cause. Pixel 20's off trim switches Mx2 and Mx3 sat 151
and 136 mV below their nominal threshold in this draw, and the four off
switches leaked 0.75 pA from N2 into the copies. That is 20% of the pixel's
I_smt (3.76 pA), two codes, so B settled at 0.57 V against a pull-up of
5.5 pA and the inverter stayed high. The same deck without mismatch fired
pixel 20. The hysteresis stage was not at fault: its lower threshold lies
at 0.67 V (ss_cold) to 0.85 V (ff_hot), well above the 0.28-0.33 V low
level of the starved inverter at the three corners. Without mismatch the
minimum-size switches pulled about 0.4 pA at ff_hot, which lowered every
dim threshold code there by about one.

Four switch designs were tried before the fix. The first two ran in the
window deck (every B held at the trip, no mismatch), the last two in a
one-pixel operating-point and transient deck that is not kept in the
project.

=======================================  ==================================================
Switch in each trim unit's drain         Result
=======================================  ==================================================
Thick oxide, W 0.42 um, L 0.5 um         Leaked more, 0.9 pA from one copy at tt.
Thin oxide, L 1 um                       Dim edge at ff_hot fell from code 2.1 to 0.6.
Two minimum switches in series           0.20 pA at ff_hot against 0.46 pA for one switch.
Series pair, middle node pulled to VDD   0.012 pA off, but at each code step the middle
by a pfet while off                      node's charge lifted N2 from 0.24 to 0.53 V, and B
                                         of a lit pixel rose for about 1 ms, as long as the
                                         search's quiet watch.
=======================================  ==================================================

Fix: each trim unit is steered. Its drain goes to N2 through Mx when its bit
is set and to DUMP through Md when it is clear, with a local inverter for the
clear phase. A small cascode on the S line (Mcd) holds DUMP within about
60 mV of N2 at codes 0 to 14, and at least 0.1 V above ground, so the source
of every off switch sits there and its gate voltage is negative. The drain
of a unit hardly moves when it changes side. At code 15 no unit is dumped
and DUMP floats up to 0.4 V above N2, where the off switches Md only feed
the units from above. The off units now take
0.0024 pA at ff_hot, 0.05% of I_smt (``make trim_leak``), and the dim edge
at ff_hot lies at code 3.29 (``make pixel_window``). In row_dim at tt and at
ff_hot all three draws give 0 error and 0 false pixels, tt draw 1 and ff_hot
draws 1 and 3 included, and row_noise at tt meets both rows on both draws
(``signoff sim signoff/akeril.toml row_dim --corner tt --samples 3``, the
same at ff_hot, and ``row_noise --corner tt --samples 2``, schematic).

Trip from below after the trim steering
---------------------------------------

With the steered units, the second lit pixel of a dim bar trips 11.7 ms
after the code falls from 2 to 0 at ss_cold, against 10.6 ms before (``make
pixel_trip``), and it releases in 4.0 ms against 2.0 ms. Both pixels push
the same 0.55 pA into B held at 0.75 V, so the threshold did not move. The
old figures came from a kick. A unit switched off in the old pixel let its
drain fall from N2 to ground, and the gate-drain capacitance of the long
trim unit pulled N1 down by 0.6 mV, which cut the sink by about 2% for the
next few milliseconds and sped B up. A steered unit's drain only moves
between N2 and DUMP, so N1 stays within 0.2 mV. The 11.7 ms is the pixel's
own slew, 0.3 V from B's lower clamp to the trip at about 30 mV/ms.

The search does not meet this case in its normal course, because it raises
the code only while a pixel fires, and a firing pixel's B starts high. A
pixel that lies 1.2 codes above code 0 at the start of a dim search can be
read as quiet, though. The case stays listed (case_pixel_trip_ss_cold).

Slow trip from the lower clamp
------------------------------

The starved inverter trips near 0.75 V at tt, 0.88 V at ss_cold and 0.67 V
at ff_hot, because its trip holds the thresholds of both Mi2 and the diode
Md under it, while the lower clamp follows only Mlc and moves from 0.56 V
(ss_cold) to 0.49 V (ff_hot). The gap from clamp to trip is widest at
ss_cold, where the second lit pixel of a dim bar took 11.7 ms to trip, and
B carries 21 fF there, 12 fF of it wiring. Three changes were tried with
``make pixel_trip`` and ``make pixel_window``:

=========================================  ==============================================
Change                                     Result
=========================================  ==============================================
Narrower VBL replica diode (Mbl0 W 4 um    clamp about 60 mV higher at every corner, trip
to 1 um)                                   9.6 ms at ss_cold, dim threshold codes within
                                           0.03, pixel_mirror and trim_leak unchanged
Smaller drains on B (Mcn2 nf 2, Mcp        C_B 18 fF, trip 10.2 ms, but the dim threshold
W 2 um L 4 um, Mi1 L 0.15 um)              codes moved by up to 0.11
Wider Md (W 16 um), trip 70 mV lower       trip 9.4 ms, but 0.11 V left between clamp and
                                           trip at ff_hot, and EDGE glitched there
=========================================  ==============================================

Fix: Mbl0 is 1 um wide. The pixel now trips in 7.2, 9.6 and 7.5 ms and
releases in 7.4, 6.6 and 4.8 ms at tt, ss_cold and ff_hot (``make
pixel_trip`` on the schematic), and 0.13 V is left between clamp and trip
at ff_hot. Going further would need a clamp that follows the trip across
corners. The case also took its release from the first fall of EDGE, which
at tt with the narrower diode caught a dip of about 80 us after the trip.
The same deck with a 10 us step showed no dip, so it came from the case's
100 us step, and both measures now start at their own step (1 ms and 15 ms).

Bright row runs that outlasted their time
-----------------------------------------

A bright trim search in co-simulation with mismatch cost 700 to 2000 time
points at every code change, because 20 to 30 of the 50 pixels switched at
slightly different times. Seven of nine bright runs were still searching
after 40 minutes.

Fix: the row benches find the stored code from operating points, one for
each code, with each pixel judged by its starved inverter's output against
half the supply, and run only the scene as a transient. The logic's own
search runs in the whole-IP bench alone, at nominal mismatch, where every
pixel switches at once.

Bright scene with slow transistors and low passives
---------------------------------------------------

In ``make crossings``, row_bright at ss with low passives, 1.62 V and 10 C
found its code (1) but stopped in the scene. The transient's operating point
failed dynamic gmin stepping, true gmin stepping and source stepping, and
came only from ngspice's transient fallback, which the row bench refuses
because a fallback can leave a hysteresis latch in either state. The same
deck converged by true gmin stepping when ngspice ran it without the kit's
settings file (.spiceinit, with ngbehavior hsa), which every sign-off run
reads, and raising the iteration limits (itl1 and itl6 at 1000) did not help
with that file.

Fix: rshunt at 1e15 on every node of the whole IP's benches (see below).
With it, all 18 crossing runs pass, this one included (``make crossings``
on commit 05dc546).

Whole-IP dim bar without an operating point
-------------------------------------------

After the trim steering was added, the system bench's dim bar at tt lost its
operating point. Dynamic gmin stepping, true gmin stepping and source
stepping all failed, and ngspice's transient fallback left every pixel
firing with P 48 mV away from its DC level, so the run failed on 42 false
pixels and on dim_not_still (``signoff sim signoff/akeril.toml system
--corner tt``). With rshunt at 1e15 (1 fA per volt on every node, 0.3% of
a dark pixel's current at most), true gmin stepping finished on the same
deck, and so it did with 1e14.
signoff/akeril.toml now sets rshunt=1e15 for every bench of the whole IP.
In the fresh-clone sign-off of commit 05dc546 the system bench met every
part at the three corners.

CPU time of the row's operating points
--------------------------------------

Most of a row run is operating points. In the fresh-clone sign-off of commit
05dc546 the trim searches took 9,400 of the 13,000 CPU seconds of the row
benches, and each search code is one operating point of the whole row of
about 12,700 equations. The search deck of row_dim at tt, draw 1, code 0,
from that run was taken apart with ngspice's own counters (``rusage all``)
and each variant below was run on it alone, schematic netlists:

=========================================  ==============================================
Variant                                    Result
=========================================  ==============================================
Sparse 1.3, as signed off                  189 CPU s (machine loaded)
KLU                                        98 CPU s: 4,084 Newton iterations, 50 s of
                                           device load, 16 s of netlist expansion
KLU without direct Newton (``noopiter``)   96 CPU s
KLU, fixed gmin steps (``gminsteps=20``)   every method failed, transient fallback
KLU, source stepping only                  failed, transient fallback
Code swept by ``dc`` through the bits      every code restarted gmin stepping, no gain
Every node set from the converged point    same code: 7 iterations but 39 CPU s; next
                                           code: gmin stepping again, 81 CPU s
=========================================  ==============================================

Dynamic gmin stepping fails on every row point and true gmin stepping then
finishes, so an operating point costs about 4,000 iterations whatever the
start. KLU halves that time, but it failed every stepping method on decks
where Sparse 1.3 converged, and a search counts an unsolved code as firing.
The row decks therefore run with KLU, a bar runs again with Sparse 1.3
where its point fell back (see the extracted row below), and cpu_time stays
listed.

Extracted slices in the row
---------------------------

Magic writes every finger and every array unit of the drawn slice as its own
transistor, so the extracted slice held 936 transistors against the 360 of
its schematic, and the bias generator 423 against 34. The first row runs on
those netlists (``signoff sim signoff/akeril.toml``, tt) were too slow and
too fragile for sign-off. On the pixel before the trim steering a row_dim
draw took 13 to 19 CPU minutes and system 37. On the steered pixel one
search took 4 to 9 CPU minutes, KLU left code 0 of a bright search unsolved,
and the dim bar without mismatch failed every stepping method with KLU and
with Sparse 1.3, so the run overran its 30 minutes.

Fix: ``make extracted`` takes Magic's netlists from ``signoff extract`` and
merges the units that share all four terminals and their size into one
device with mult and m, as the schematic writes them
(``scripts/merge_units.tcl``). Every wiring capacitor stays. The kit scales
a device's mismatch by one over the square root of mult, so a merged device
draws as the schematic device does. The slice then holds 362 devices and the
bias generator 34, and the configuration simulates these netlists. The row
benches and the whole-IP bench's searches now solve with KLU, which was two
to four times faster on the merged row, and a bar whose operating point
fell back runs again with Sparse 1.3. In the first fresh-clone sign-off on
the merged row (commit 2b5041b) the searches ran again with Sparse 1.3 as
well. KLU fell back at code 0 in eight searches, Sparse 1.3 then fell back
at code 0 in every one of them and gave the same counts, and each second
run cost 6 to 13 CPU minutes. Searches therefore take no second run, and an
unsolved code counts as firing, as a quiet code converges at once. The whole-IP bench's bar patterns stay on Sparse 1.3,
which solved all six of them in the last schematic sign-off, because a
second run would double them. On the merged row at
tt, draw 1, row_bright took 9.7 CPU minutes (18 to 20 on the schematic with
Sparse 1.3 alone) and row_dim with Sparse 1.3 alone 19, both with 0 px of
boundary error and no false pixel.

Quiescent power after the raised clamp
--------------------------------------

With the narrower VBL replica the quiescent bench reads 12.77 uW at tt in
the fresh-clone sign-offs of commits 2b5041b and 8352db5, against 7.52 uW
on the same merged extracted row with the wider replica (``signoff sim
signoff/akeril.toml quiescent --corner tt``). The row is met (at most
20 uW). One pixel with the bias generator in bright light draws the same
supply current with either replica at its operating point (103.1 nA at
code 2 and 102.9 nA against 102.6 nA at code 15, schematic), so the
difference lies elsewhere in the whole-IP run.

The reading follows the controller's dim timing, not the clamp. After the dim wait and
settle of the controller changed from 1000 and 200 cycles to 600 and 600,
the bench read 7.55 uW in the fresh-clone sign-off of commit 8923165, and
12.77 uW on the same tree with the old two constants (``signoff sim
signoff/akeril.toml quiescent --corner tt``). The quiescent deck takes the
controller as Yosys-mapped kit gates at transistor level. The cause of the
12.77 uW reading has not been traced.

Stored code parted from the operating-point search
--------------------------------------------------

The row benches found the stored code by an operating point at each code,
which reads a pixel just below its threshold as quiet. The logic reads the
same pixel through its watch, which opens one settle after the raise. A
pixel that fired at the last code must then have released, and its release
slows without bound as its threshold approaches the code under watch
(``make pixel_release``, doc/threshold_window.rst). With the dim settle of
200 cycles (10 ms) a pixel up to 0.66 code below the watched code (0.60 at
ss_cold, 0.80 at ff_hot) was still firing in the watch, so the logic stored one code more than
the rows were judged at on a large share of draws (the review of the drawn
row, D6), and at code 3 the dim edge keeps only 0.30 code at ff_hot
without mismatch.

Fix: every row that is judged after trim runs the logic's own search,
co-simulated on the whole IP with the row's draw, and its scene at the code
that the logic stores. The operating-point search still runs and prints
op_code beside logic_code and trim_code. The dim settle is 600 cycles
(30 ms), so a pixel 0.20 code below the watched code releases before the
watch (0.17 at ss_cold, 0.26 at ff_hot, ``make pixel_release``, schematic). The dim wait is 600 cycles too, so a dim row still
spends 60 ms at code 0 before its first watch. On the first runs, row_dim
at tt stored code 2 with both searches on both draws, at 37 C and at 10 C
and 45 C (``signoff sim signoff/akeril.toml row_dim --corner tt --samples
2``, extracted row), where the 10 ms settle had stored 3 at 10 C on both.
The 8-pixel slice's dim search at ff_hot stored one code less than the
operating-point search on one draw (``signoff sim signoff/slice8.toml
slice_step --corner ff_hot --samples 2``, extracted slice): a pixel just
over its threshold at code 0 had not tripped in the 60 ms at code 0. The
step was still correct at that code.

Co-simulated search from code 0
-------------------------------

The co-simulation bridge holds every output of the logic at zero until the
logic first runs, which is after the operating point. TRIM therefore sat at
code 0 while ngspice looked for the row's operating point, where a
uniformly lit row rests with many B nodes near their trips, and not at the
code 15 that reset gives. On a held-out bright draw the search's operating
point failed every stepping method (the review of the drawn row, D7), and
the bright operating-point search left code 0 unsolved on one of two draws
at tt (row_bright, extracted row).

Fix: TRIM, TRIM_OUT and SHORT leave the logic inverted and pass a kit
inverter, so the operating point sees code 15 and SHORT on, as in reset.
The search's operating point then takes true gmin stepping alone, 1,917
iterations and 33 s at tt on a dim draw (ngspice's ``rusage``, extracted
row).

Bar levels from another draw
----------------------------

The whole-IP bench takes the bar's P levels from an operating point of the
row alone, as nodesets and as the levels that the bar must show when its
window opens. That deck placed the TRIM buffers ahead of the row, and the
seed gives draws in instance order, so on a mismatch draw the row alone and
the top cell drew different samples for the same devices. P then missed
its levels by 1.25 mV on a held-out draw although both edge maps were right
(the review of the drawn row, D7).

Fix: every row deck places the bias generator and the row first, as the top
cell does, and the row alone prints its draw beside the other runs of the
bench, which fails if any two differ.

Row runs with the logic's search
--------------------------------

A co-simulated search costs more than an operating-point search, mostly in
time points of the whole extracted row at about 0.12 CPU s each. The clock
of the logic came from a digital source in ngspice, which puts two analog
time points in every 50 us cycle whatever the row does. In the searches
and the whole-IP bench the co-simulated logic now runs its own 20 kHz
clock in Icarus (``+own_clock``), and the analog side sees the logic only
when an output changes. A dim search on a tt draw took 250 CPU s against
300 s with the outside clock and the same stored code and end time. The
stimulator benches keep their clock from the analog side. With the logic's
own clock, stim_train's 1 ms steps between pairs let the logic run ahead
of steps that ngspice then rejected, and the Icarus bridge reported 24 time
reversals, which void a deck bench (``signoff sim signoff/akeril.toml
stim_train --corner tt``). With the 30 ms settle a dim search takes 260 to 290 CPU s and a
bright one 300 to 320 CPU s, most of it in the time points around the
pixels that switch at code 0 and 1. A row_dim run at tt, with its searches
at 37, 10 and 45 C, takes about 16.5 CPU minutes, and a run at ff_hot 7.5
to 8 (``signoff sim signoff/akeril.toml row_dim --corner tt --samples 2``,
the same for row_bright and row_dim at ff_hot with three draws, extracted
row).


Photocurrent probe of the row model
-----------------------------------

The first row model read each pixel's photocurrent through a zero-volt
branch from VDD to PD. ngspice loaded the OSDI model and named the branch,
but stamped nothing of the model at all: PD sat at -25 nV, H at zero and
EDGE low on a lit bar. A two-terminal Verilog-A resistor without a probe
branch stamped correctly in the same ngspice.

Fix: the model holds PD near VDD with a 1 kOhm sense resistance and reads
the current across it (25 uV at 25 nA). Nothing else sees PD, so the drop
changes no figure.

Lambda of the model from a saturated lateral
--------------------------------------------

The model first took lambda of each range from one pixel whose Ms drain
was held 150 mV below its H, as the ratio of the lateral to the vertical
current. That reads the diffusor's pseudo-conductances only in weak
inversion. In the bright range VF holds Ms in moderate inversion, where
150 mV does not saturate it, and the block gave lambda 0.85 at 25 nA and
0.54 at 10 pA against about 1.0 that the row's decay outside the bar
shows. The model's profile then missed the transistors' by 4.0% of its
swing at tt (``signoff sim signoff/akeril.toml model_profile --corner tt``,
extracted row).

Fix: a pair of pixels, lit and unlit, joined by the lit one's Ms, as the
row joins them. Lambda squared is the lateral current over the difference
of the two vertical currents, 1.047 in the bright range at tt, and the
profile now agrees within 1.8% at tt.

Trim search raised at power-up
------------------------------

A dim search raised 0.3 ms after VDDA rose from 0 V, as soon as the logic
takes CAL, stored 3 where the logic's search on the settled row of the same
draw stored 2 at tt and ff_hot, and 4 against 2 at ss_cold, on every draw.
At those codes the dim bar flagged no pixel on draw 2 at ss_cold and on
draw 5 at ff_hot, and missed one boundary on draws 4, 7 and 8 at ff_hot
(``make power-up`` on commit 0b5170e, extracted row, doc/power_up.rst).
A bright search raised at 0.3 ms stored 3 against 2 on two draws at tt and
all three at ss_cold, though the bright bar held there. Every row bench and
the whole-IP bench start their searches from the row's operating point, so
none of them had raised CAL on a cold row.

The supply ramp lifts each photoreceptor node with it, and in the dim range
only the 10.5 pA of the pixel brings it down, after which the vertical
current charges the mirror diode's gate from zero. Pixels fire until both
have settled, about 150 ms after power-up at ss_cold, while the dim search
watches code 1 at 91 ms after CAL.

Fix: no change to the circuit or the logic. The datasheet asks you to wait
at least 200 ms after VDDA is within its range before you raise CAL. In the
same sweep every dim draw stored the settled row's code with CAL at 100 ms,
the last miss being at 60 ms at ss_cold, and every bright draw at 200 ms.
The rows power_up_code, power_up_boundary and power_up_false run the dim
search raised at 200 ms on the dim rows' draws at the three corners.
