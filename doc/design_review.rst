Design review
=============

The plan was reviewed before any design work, and every change to it was
reviewed again by a reviewer who had no part in the change and saw only the
specification and the plan. Each reviewer worked concrete cases through the
design and reported only faults shown with a failing case. This table keeps
the result. Figures come from schematic runs; the run is named beside each.

First review of the plan
------------------------

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
R1      Dim trim: B at 20 fF needs 8-60 ms to show one 0.5 pA        high      Cascodes hide the large drains, clamps hold B      ``make pixel_trip``: the second lit pixel
        step, so a 1 ms search stores code 1 whatever the offsets.             within about 0.25 V of the trip, dim settle of     of a dim bar, one code from its threshold,
                                                                               200 cycles a code.                                 trips in 9.4 ms and releases in 3.1 ms at
                                                                                                                                  tt (10.5 and 2.1 ms at ss_cold), within a
                                                                                                                                  settle and a watch; row_dim rows.
R2      Bright trim: a released B needs 4-9 cycles to fall, the      high      Every raise starts a new settle with EDGE          logic_bench case with a model pixel that
        watch counts the stale fire and raises again.                          ignored and the synchronisers flushed.             releases 5 cycles after a raise (the
                                                                                                                                  bench fails 33 checks without the
                                                                                                                                  settle); row_bright rows.
R3      TRIM shows the register (15 after reset) during a search,    high      TRIM shows the search counter during a search.     logic_bench check that TRIM equals the
        so the search goes quiet at once and stores 1.                                                                            search code in every watch.
R4      ngspice's default gmin puts about 1 pA per volt on every     high      gmin and abstol 1e-15, chgtol 1e-17 in every       ``make pixel_leak``: Mp1 carries the bench
        junction; the kit photodiode adds its own leakage.                     pixel deck; the bench photodiode is a current      current within 0.6% (tt), 0.2% (ss_cold)
                                                                               source beside a fixed capacitor.                   and 1.3% (ff_hot); [spice] options.
R5      Mn1 as a bare diode at 3 pA sits at Vds of 1-1.7 UT while    high      Self-biased cascode mirror on thick-oxide          ``make pixel_mirror``: Mn2 and the copies
        its copies are saturated, so the copies gain 23-65%.                   devices (see C1 and C5 below).                     within 0.62% (tt) and 0.34% (ss_cold)
                                                                                                                                  from 0.25 pA to 12.5 nA; 3.4% at 0.25 pA
                                                                                                                                  and within 0.63% from 1 pA up at ff_hot
                                                                                                                                  (listed in signoff/pending).
R6      CODE reaches the DAC unlatched: a change in the gap moves    high      ctrl latches CODE at STIM and holds it to SHORT.   stim_pulse changes CODE mid-phase and in
        3.2% of charge per LSB.                                                                                                   the gap; logic_bench CODE cases.
R7      A first quiet watch at 15 stores 16, which wraps to 0.      medium    Store min(code + 1, 15) and raise CAL_FAIL.        logic_bench case whose row goes quiet
                                                                                                                                  first at 15.
R8      RANGE changed during a search puts a bright code in the      medium    RANGE is latched at CAL, a change while BUSY       logic_bench case with RANGE toggled while
        dim register.                                                          aborts with CAL_FAIL, registers kept.              BUSY.
R9      The threshold window left out I_floor: a 0.5 pA dim floor    medium    Dim floor 0.15 pA; window budgeted with it.        row_dim rows; the floor replica gives
        leaves +2.3% of edge margin at code 3.                                                                                    0.15 pA per pixel in the dim range.
R10     Slow B edges leave the logic's input in the unknown band,    medium    Hysteresis stage after B; two-flop synchronisers   logic_reset, logic_bench asynchronous
        and asynchronous inputs reach several flops.                           on every asynchronous input.                       input case; row benches.
R11     CPU: 33 long transients and 30 DC draws do not fit 30        medium    Row benches trim, load the code through            CI time and per-bench CPU in the README.
        minutes on 8 cores.                                                    TRIM_LOAD and start the pattern from its
                                                                               operating point.
======  ==========================================================  ========  =================================================  ==========================================

Second review of the plan
-------------------------

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
S1      SHORT cannot discharge the electrode if the legs turn off    high      An nfet from the sink to VSS, on during SHORT      ``make stim-short``, run by ``make test``,
        before the high side: E1, E2 and the sink all float near               only, and SHORT gated until both phases are off.   starts SHORT with the capacitor charged and
        VDDH.                                                                                                                     both terminals near VDDH, and fails above
                                                                                                                                  4 mV left after 5 ms. It leaves 2.51 mV
                                                                                                                                  (tt), 2.51 mV (ss_cold) and 2.48 mV
                                                                                                                                  (ff_hot). Without the nfet it leaves 5.9 mV
                                                                                                                                  at tt and 270 mV at ss_cold, and 3.0 mV at
                                                                                                                                  ff_hot, where leakage still pulls the sink
                                                                                                                                  down.
S2      Charge imbalance is signed with only a maximum, so an        high      imbalance_pct and residual_mv are absolute.        tests/stim.test checks both signs.
        excess second phase passes.
S3      Rows search the trim at each corner, while the chip keeps    medium    Row benches search at 37 C and 1.8 V on the        row benches. A search at 10 C and at 45 C
        one code over temperature and supply.                                  corner's process and mismatch draw, then load      against the stored code is not built yet
                                                                               the code at the corner's temperature and supply.   (listed in signoff/pending).
S4      The dim search judges code 0 after 10 ms while lit pixels    high      An initial wait before code 0: 40 cycles bright,   logic_bench case that starts a search at
        need 50 ms, so it stores a high code as good.                          1000 cycles dim.                                   once after a light and range change.
======  ==========================================================  ========  =================================================  ==========================================

Review of the pixel changes
---------------------------

The pixel and its bias generator were changed from the plan: the
self-biased cascode mirror replaced the VCN cascodes, Mp2's cascode became a
copy of Mv on VG, two clamps hold B near the trip, and the trim search gained
its initial wait. The reviewer ran operating points of the changed circuits
at the three corners and reported the cases below.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
C1      With thin-oxide Mn1, the diode sits at 5 mV at 0.25 pA, so   high      Mn1, Mn2 and the copies are nfet_g5v0d10v5,       ``make pixel_mirror`` (R5 above).
        the shared cascode's source moves with the code and the                whose diode stays above 8 UT at 0.25 pA.
        copies gain 35% at 3.4 pA at ff_hot; the dim edge margin
        falls to 5.5%.
C2      Mp2's cascode at L 1 um sits 0.14 V below H and leaves       medium    The cascode is W 4 um, L 8 um, with Mv's W/L and   ``make pixel_trip`` at the three corners.
        saturation below the trip at ss_cold.                                  a long channel.
C3      A trip at 0.75 V would cost about 0.3 uA for each firing    low       The inverter is starved: its pull-up sets the      quiescent bench (bright, uniform light,
        pixel if the input device carried it.                                  current through a firing pixel (1 nA dim, 2 nA     no pixel fires); the trip runs in
                                                                               bright), and a diode under the input nfet sets     doc/failures.rst.
                                                                               the trip (0.75 V dim, 0.81 V bright at tt).
C4      The 1000-cycle dim wait adds 50 ms of simulated time to      medium    CPU measured again on the row benches.             CI time in the README.
        every dim search.
======  ==========================================================  ========  =================================================  ==========================================

The logic bench (``tclsh scripts/logic_bench.tcl``) ends with
``failures = 0`` over 114,503 checks. Each slip below was tried on a
temporary copy of the controller, and the bench failed it with the number of
checks shown: storing without the extra step (15), no settle after a raise
(33), TRIM showing the register during a search (630), no initial wait (6),
code + 1 without its limit at 15 (6), no abort on a RANGE change (6), CODE not
latched at STIM (7), TRIM_LOAD acting while BUSY (21), a pair one cycle too
long (18) and STIM taken as a level (1). Two slips behave exactly like the
design and cannot be caught by any bench: dropping the first flop of the fire
synchroniser, and storing into the present rather than the latched range.
The reset test reports ``unknown_outputs = 0`` on the RTL and on the mapped
netlist with the kit's Verilog models.

Review of the first cut
-----------------------

The first cut of the whole IP was read (netlists, benches, decks, the
logic), and the row was run with the bench's own deck writer at tt. Each
finding below was repaired without easing a requirement.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
L1      The bright benches lit the dark pixels with 10 nA instead   high      The specification's scene (10 pA plus the dark     tests/rowbench.test checks the currents
        of 10 pA, so every bright figure described a contrast of              current) in row_bright and system.                 of pixels 19, 20, 30 and 31 in both
        2.5, not 2500.                                                                                                           ranges; row_bright rows.
L2      Bright bar at tt, code 1: pixels 20-22 and 28-30 fire.      high      RANGE steers the VF replica's current (10 nA dim,  ``make pixel_window`` prints lambda and
        The network's reach was lambda 1.9 in the bright lit                  3 nA bright into twelve copies of Ms), lambda      the threshold codes of the bar at the
        pixels (1.6 in weak inversion), so the third lit pixel                near 1 in each range. The copies had no            three corners; ``make pixel_ratio``
        sat at 1.16.                                                          systematic offset: a uniform row reads 1.002.      prints the uniform centre ratio;
                                                                                                                                 doc/threshold_window.rst.
L3      The pattern decks took their operating point at TRIM 0,     high      Row benches find the code by operating points and  row_dim, row_noise and system rows.
        then 15, and loaded the stored code at 0.3 ms, so the                 start the scene from its operating point at that
        pixels still moved in the window.                                     code.
L4      Co-simulated searches with 50 mismatched pixels outlasted   high      Operating-point search in the row benches, the     CPU per bench in the README.
        30 minutes in bright; CI took 76 minutes.                             logic's own search in the whole-IP bench only.
L5      pixel_trip read 9.5/3.5 ms in one document and 5.7/7.0 ms   low       One run, named, in both.                           ``make pixel_trip``.
        in the other.
======  ==========================================================  ========  =================================================  ==========================================

Review of the corner repairs
----------------------------

The changed bias generator, the pixel's wire loads, the row and whole-IP
benches, the quiescent deck and the layouts were read by a reviewer who had
no part in them. It worked by reading and by three operating points of the
failing dim draw, and reported the cases below. The layout scripts, the
slice bench and the tests were not read.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
V1      row_dim, tt, draw 1, stored code 2: pixel 20 stays quiet.   high      Each trim unit is steered between N2 and DUMP,     ``make trim_leak``; row_dim at tt and
        Its off trim switches Mx2 and Mx3 draw 151 and 136 mV                 a node that a small cascode on S holds within      ff_hot, three draws each, and row_noise at
        below their nominal threshold and leak 0.75 pA into N2,               60 mV of N2, so an off switch has its source       tt, two draws, all met.
        20% of its I_smt, two codes. B sits at 0.57 V.                        above 0.1 V and a negative gate voltage. Off
                                                                              units take 0.0024 pA at ff_hot. Four other
                                                                              designs were tried (doc/failures.rst).
V2      The dim edge at ff_hot clears code 2 by only 0.13 code,     medium    The same repair. The dim edge at ff_hot now        ``make pixel_window``; row_dim at ff_hot,
        within one sigma of the ratio offset budget.                          lies at code 3.29, 1.29 above code 2.              three draws.
V3      The failure note on the dim misses blamed the pattern       medium    Note rewritten with the leakage figures.           doc/failures.rst.
        run's dynamics; the miss stays with the scene started
        from its operating point at the stored code.
V4      The lambda that the row benches print moves with the        low       The nominal lambda comes from ``make               ``make pixel_window``.
        mismatch of the second lit pixel (1.09 and 1.70 at the                pixel_window``; the row benches' figure is a
        two boundaries of one draw).                                          per-draw reading, not a design figure.
V5      The whole-IP bench's dim window (14-16 ms) comes from tt    low       A part fails when an EDGE of the bar still         ``tests/system.test`` failures-10 and
        and no part fails when B settles later.                               changes after its window opens (bright_late,       last_crossing-1; the system runs at the
                                                                              dim_late). B of a second pixel that slides         three corners.
                                                                              towards its lower clamp without a change of
                                                                              EDGE (14.04 ms to settle at ff_hot) is printed
                                                                              only.
======  ==========================================================  ========  =================================================  ==========================================

The reviewer found sound: the current steering of the bias generator (A
carries 14 nA in both ranges, the off switches see no positive Vgs), the
lambda formula, the trim rule and its per-code counts, the scene currents of
both ranges, O1 as the fire criterion at an operating point, the logic's
dim search against the slower B, the charge arithmetic of the whole-IP
bench, the quiescent deck's signs and window, and the noise source.

Review of the trim steering
---------------------------

The trim steering (Md0 to Md3, the local inverters and the dump cascode Mcd)
was reviewed by a reviewer who had no part in it and saw the specification,
the plan and the two pixel netlists. It ran its own one-pixel and 26-pixel
decks at the three corners and reported the cases below.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
W1      pixel_trip at ss_cold: the second lit dim pixel trips       medium    None in the pixel. The search holds code 0 for     ``make pixel_trip``; listed as
        11.7 ms after the code falls from 2 to 0, after the                   its 50 ms initial wait before the first settle,    case_pixel_trip_ss_cold.
        11 ms of a settle and a watch (10.6 ms before). A dim                 and later codes only rise, so a search needs
        search that starts at code 0 could read a pixel 1 to                  releases (4.0 ms at ss_cold), not trips from
        1.6 codes above it as quiet.                                          below.
W2      A pixel holds 45 transistors instead of 32, so a 26-pixel   low       None yet. Driving TRIM0_N to TRIM3_N once for the  CPU seconds that every row bench prints.
        transient at tt took 81 s of CPU against 45 s.                        row would remove eight transistors a pixel.
W3      The dumped units draw current at every code: 18.6 nA more   low       None needed. The row's quiescent power stays       quiescent_power.
        per pixel at code 0 in the bright range (1.67 uW for the              within its limit.
        row).
W4      The failure note said that DUMP sits at N2. It lies 49 to   low       Notes and schematic comments corrected. The cure   doc/failures.rst, doc/threshold_window.rst.
        62 mV below or above N2 at codes 0 to 14 and floats up to             comes from the off switch's source, which sits
        0.41 V above it at code 15.                                           at 0.1 V or more.
======  ==========================================================  ========  =================================================  ==========================================

The reviewer found sound: threshold steps of 0.092 to 0.104 per code in the
dim range at ff_hot and 0.0998 in the bright range, off switches at 1 to
3 fA each, saturated units with 15 dumped in the bright range, charge into B
of at most 2.6 fC at any code step with 0.3% of a step left at the watch,
releases within 2.9 to 5.1 ms, and the S line's response to a dim light step
(235.7 ms against 236.5 ms before). It did not use the kit's mismatch, the
layout or the row benches, and did not drive TRIM from the kit's buffers.


Review of the extracted row
---------------------------

The row benches on the drawn slices, the merge of the extracted units, the
solver retry, the crossings through ``signoff sim`` and the two-ended mirror
case were reviewed by a reviewer who had no part in them. It read the
diffs, the sign-off help and the kit's model card, and ran the tcltests,
``make extracted`` and one short deck of its own. It did not read the
specification or the plan, and ran no row bench.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
X1      merge_units grouped units over the whole file, so two       minor     Groups start again in every subcircuit.            tests/merge_units.test merge-12
        cells with the same local nets lost one device into the
        other. The extracted files hold one subcircuit each.
X2      A continuation after a comment line joined the comment,     minor     Continuations join the last line that is not a     tests/merge_units.test merge-13 and
        and a group whose first unit gave no junction sizes lost              comment, and units of one group that give          merge-14
        the others'.                                                          different junction sizes are an error.
X3      A search code that fell back with both solvers counts as    minor     The error now names such a code. An unsolved code  tests/rowbench.test trim-rule-13
        firing. When the fallback read quiet, the in-deck loop                stays counted as firing, because a quiet code
        stopped and the bench failed with "pixels firing".                    converges at once (every B on its lower clamp).
X4      rownames::node gave xpK_n for a port net of a flat slice,   minor     Port nets are mapped through the slice             tests/rownames.test
        a node that does not exist (only O1 and B are asked for).             schematic, as device terminals already were.
X5      The notes said that every deck runs with KLU. The whole-IP  minor     Notes corrected.                                   README.md, doc/failures.rst
        bench's long transients, the quiescent deck and the cases
        stay on Sparse 1.3 or use KLU without a rerun.
======  ==========================================================  ========  =================================================  ==========================================

The reviewer found sound: the kit scales mismatch by one over the square
root of l, w and mult for every device kind in the pixel and the bias
generator, so a merged device draws as its schematic does; the junction
areas and perimeters of every net add up to Magic's for all 936 and 423
units; every pixel device of pixels 1 to 48 maps to exactly one merged
device of the right width; the merged and unmerged bias generators agree to
six digits at tt in both ranges; and ngspice multiplies a device's drain
current by m.

Review of the drawn row
-----------------------

The drawn slice and bias generator back in the row, the steered trim units,
the raised lower clamp of B and the row benches on the merged extracted row
were reviewed by a reviewer who had no part in them. It read the netlists,
benches, configurations and failure notes, ran the project's CI on a fresh
clone, solved one pixel with its bias generator at tt, and ran the row and
the whole-IP bench on scenes and mismatch draws that the project does not
hold. D1 to D5 are repaired with the redrawn slice and are open until then.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
D1      quiescent_power rose from 7.52 to 12.77 uW with the         medium    Open: power by supply, pin and block at the three  quiescent bench figures, to come.
        narrower VBL replica, and about 6.6 uW of the whole-IP                corners, the rise traced to its devices.
        figure belongs to no measured block.
D2      The schematic's comments beside Mi1 and Mi2 are malformed   low       Open: one text object a comment.                   reading the schematic in xschem.
        text objects.
D3      Each TRIM line is a metal3 track that reaches only gates,   high      Open: an antenna diode on each TRIM line, and      the project's antenna check, to come.
        a sidewall ratio of 651 to 976 against the kit's 400.                 Magic's antenna check on every drawn cell.
D4      The mirror array has dummies at the ends of each row but    medium    Open: a dummy row above and below the array.       LVS and slice_edge on the redrawn slice.
        none above or below, so its outer rows face the tap ring.
D5      TRIM0-TRIM3 couple to N2, B to EDGE and O1, and TRIM3 runs  medium    Open: VSS shields, N2 away from the TRIM bus, and  the recovery case, to come.
        beside VB, so a TRIM step kicks B and VB.                             a case of B and VB after a TRIM step.
D6      A held-out tt draw: the logic's dim search stores code 3    high      Every row judged after trim runs the logic's own   row_bright, row_dim and row_noise print
        where the operating-point search stores 2, because a                  search, co-simulated on the whole IP with the      logic_code, op_code and trim_code, and
        pixel just below code 1 releases 10.5 ms after the raise,             row's draw, and its scene at that code; the        slice_step the same per range;
        within the watch. Every dim row is judged at the                      operating-point code is printed beside. The dim    ``make pixel_release``; the window from
        operating-point code, and at code 3 the dim edge keeps                settle is 30 ms (600 cycles), so a pixel 0.20      the highest storable code in
        0.30 code at ff_hot.                                                  code below the watched code releases before the    doc/threshold_window.rst; logic_bench.
                                                                              watch (0.26 at ff_hot), with the dim wait cut to
                                                                              600 cycles so a row still spends 60 ms at code 0.
D7      The whole-IP bench's bar levels come from a row deck that   high      Every row deck places the bias generator and the   ``make system-draws`` (doc/system_draws.rst);
        draws another sample than the top cell, so bars on a draw             row first, as the top cell does, and the bench     the function rows at the three corners.
        fail bright_not_still and dim_not_still; the bright                   checks the draw of the levels deck. TRIM, TRIM_OUT
        search's operating point fails every stepping method on               and SHORT leave the logic inverted, so the
        two of five held-out draws.                                           operating point sees their reset levels and not
                                                                              code 0, where a lit row rests near its trips.
======  ==========================================================  ========  =================================================  ==========================================

Review of the search at the logic's code
----------------------------------------

The change that judges every row at the logic's own code, the dim settle
of 30 ms, the co-simulated logic on its own clock and its inverted outputs
were reviewed against the specification and the plan by a reviewer who had
no part in them. It read the diff and ran its own decks at tt, ss_cold and
ff_hot (the whole-IP bench at ss_cold, row_noise at tt, the trip from below
at code 0 at ff_hot and the logic alone with CLK held low). It did not run
the held-out draws of the review of the drawn row, rows at ss_cold,
slice_step or the bright settle, and found no failing row.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
E1      CPU nearly doubles: row_bright at tt from 7-8 to about 19   medium    None in the benches: every row run prints both     CPU per bench in the README from the
        CPU minutes a run, row_dim at tt from 6-7 to about 16, and            codes and keeps its 10 C and 45 C searches, as     fresh-clone run; cpu_time in
        the sign-off from about 190 to about 330 CPU minutes. The             the rows ask. The figures and the two-core         signoff/pending.
        README and the cpu_time row kept the old figures.                     projection are recorded.
E2      sweeps configurations lay in signoff/, whose every          medium    Both moved to sweeps/, make test now signs off     ``make -n test``; doc/system_draws.rst
        configuration CI must sign off, and doc/system_draws.rst              every configuration in signoff/, and the draws     from ``make system-draws``.
        did not exist.                                                        record is written from its run.
E3      A logic-only deck with CLK held low still completes a       low       The logic runs its own clock only when given       tests/system.test clock-1 and clock-2 (a
        search, so a miswired CLK passes every analog bench; the              +own_clock (searches and the whole-IP bench); the  top cell with CLK and RST_N swapped);
        stimulator decks' clocks reached nothing.                             stimulator benches clock it from the analog side   stim_pulse and stim_train.
                                                                              again; a tcltest checks the top cell's CLK wiring.
E4      Whole-IP bench at ss_cold: B settles at 14.35 ms against    low       The dim window opens at 16 ms, more than twice     system at the three corners;
        the dim window's 14.0 ms opening, measured when the                   the last EDGE change (7.4 ms); the comment says    ``make system-draws``.
        operating point still had TRIM at 0.                                  that B's settle time moves with the window's end,
                                                                              because a second pixel creeps towards its clamp.
E5      The plan still gives a 10 ms dim settle and 180 CPU         low       The window note gives the trip race at code 0      doc/threshold_window.rst; the plan is not
        minutes, and the third lit pixel's margin ignored the                 from the review's run (under 0.05 code). The plan  a project file.
        trip race at code 0.                                                  lies outside the project and is not changed here.
======  ==========================================================  ========  =================================================  ==========================================

The reviewer found sound: the operating point at code 15 with SHORT on;
the logic's own clock, which added no analog time points in 50 ms at rest;
a dim search of 600 and 600 cycles at code 0 and a 20-cycle watch, ending
at 61.4 ms for code 1; the trip from below at ff_hot, 37.0 ms for a pixel
0.05 code above code 0; the worst-case search lengths against the stop
times (526 and 34 ms); the same-draw check; and the limits files against
the locked copies.


Review of the row model
-----------------------

The Verilog-A row model, its bench model_profile, its tests and its planted
fault were reviewed against the specification by a reviewer who had no part
in them. It ran model_profile at the three corners and on patched copies at
tt, and mutated the model against its tests. It did not run the row
benches or signoff's own fault check.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
F1      The planted slip moved to slice 1 or slice 6 (h1 h1, h41    serious   A tcltest of the row's chain: every slice's HR     tests/model_profile.test row-1, which
        h41) leaves model_profile at 1.774% at tt, and no pixel               is the next one's HL, pixels 49 and 50 end it.     fails under the planted fault and under
        moves by more than 0.12%; nothing else checks the chain.                                                                 both slips.
F2      The comparison half of the model never enters the figure,   serious   Tests with unequal gains, each floor, each TRIM    tests/model_profile.test compare-1 to
        and every test passed with gain_iso and gain_h swapped,               bit and each gain error; the comparison itself     compare-4; make model-search and
        gain_smt dropped, the floors swapped or TRIM bit 3 halved.            is exercised by the model records.                 make model-scenes (doc/model_records.rst).
F3      B of the block deck floated (1.297, 0.312, 0.988 and        minor     The source drives each pixel's B node.             tests/model_profile.test deck-1;
        0.554 V at tt) where the comment said 0.75 V: floor_bright            floor_bright is now 56.7 pA at tt.                 doc/model.rst from bb90867.
        read 58.1 pA against 56.7 with B held.
F4      The block run's log was never checked for the transient     minor     block_currents refuses a log with the fallback.    tests/model_profile.test blocks-8.
        fallback.
F5      lambda_bright scaled by 0.7 or 1.5 still passes (6.8% and   minor     None: the limit is the specification's.            doc/model.rst states what the figure
        8.3%); only 0.5 and 2 fail.                                                                                              does not see.
F6      Taken on H's voltage, the model misses by 9.77% at tt,      serious   The figure stays on the vertical currents, which   model_profile prints h_error_pct, which
        9.21% at ss_cold and 10.49% at ff_hot, at pixel 13 or 14    if H's    the diffusor makes a linear low-pass and which     gates nothing; doc/model.rst.
        of the dark tail (12.2% to 13.2% on log current).           voltage   the row's wording allows. The H reading is
                                                                    is meant  printed and documented, with the tail's limit.
F7      A lateral length slip (Ms at L = 8 um in the schematic and  none      None: the model follows the pixel by design.       doc/model.rst, from a patched copy of
        the layout) passes LVS and moves lambda_bright to 0.658,                                                                 bb90867.
        and model_profile stays at 1.47%.
F8      The copy gains are read in the bright range and used in     minor     Stated in doc/model.rst and doc/model_records.rst  doc/model.rst.
        the dim range, where gain_smt is 0.988 (tt) to 0.973                  as a limit of the dim records.
        (ff_hot): up to 0.44 of a trim step.
F9      The dim range's profile is never compared.                  none      None: the row is the bright range's.               none.
F10     row50_model offers no way to set a pixel's gain errors.     minor     The records write their own row with each          tests/model_row.test.
                                                                              pixel's errors (scripts/model_row.tcl).
F11     The model tests' deck lacked one thread, and model-4 would  minor     Both added.                                        tests/model_profile.test.
        pass on an empty EDGE list.
======  ==========================================================  ========  =================================================  ==========================================

The reviewer found sound: the documented parameters and figures, which it
reproduced; the model's equations against the pixel's schematic (injection
sign, the lateral to the right, I_smt from the pixel's own vertical
current, the trim direction, EDGE without inversion, RANGE choosing the
bright floor); OpenVAF constructs, all continuous-time; a missing unit or
device in the transistor row failing the bench; and TRIM not reaching H.

Review of the controller's flow
-------------------------------

The flow script, its constraints, the bench logic_flow, its tests and the
logic's planted fault were reviewed against the specification by a
reviewer who had no part in them. It ran the bench once and timed its
routed netlist again with other Libertys, derates and constraints, ran the
reset test and a 400,000-cycle lockstep of the RTL against the routed
netlist, and ran logic_bench on the patched copy. It did not run signoff's
own fault check, the kit's DRC on the controller's GDS or RC corners.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
G1      Every flow test still passed with the fast corner timed     serious   A committed two-flop layout whose slack at each    tests/logic_flow.test corner-two-flops
        by the slow Liberty, with both Libertys loaded, with the              corner is known (-0.1874 ns slow, -0.2359 ns       (needs OpenSTA).
        derate deleted or with its directions swapped.                        fast).
G2      A route with 0 DRC errors and 2 nets that break the         minor     Antenna nets count as violations.                  tests/logic_flow.test route-antenna.
        antenna rule read 0 violations.
G3      With set_output_delay deleted, OpenSTA listed 20            minor     The bench fails on any of OpenSTA's "There are N"  tests/logic_flow.test
        unconstrained endpoints and the slack was still read.                 warnings.                                          slack-unconstrained.
G4      With SLOW and FAST swapped in flow/config.mk the bench      minor     Each Liberty's nom_voltage must suit its corner    tests/logic_flow.test corner-conditions
        printed the two slacks under each other's names.                      (slow at 1.62 V or below, fast at 1.95 V or        1 to 3.
                                                                              above), and the bench prints both conditions.
G5      The fast Liberty stops at 1.95 V, below the                 minor     Stated in the README with the hold slack at 1.65,  README; ``signoff sim signoff/akeril.toml
        specification's 1.98 V.                                               1.76 and 1.95 V (0.215, 0.164, 0.104 ns).          logic_flow`` on 5bfed87.
======  ==========================================================  ========  =================================================  ==========================================

The reviewer found sound: one Liberty a corner, the 5% derate on cells
and nets in every SDC of the flow, reports that cannot be stale, the
constraints (no false path, no case analysis, a clean setup check), the
routed netlist against the RTL (no unknown output after reset, no
mismatch in the lockstep run), the README's account of the 147 repair
buffers, and the planted fault, which fails logic_bench in 29 checks, each
a stored code one below the right one.

Review of the released documents
--------------------------------

The datasheet and failure notes of the release were read against runs of
the whole IP at tt that measured each supply pin and the mapped controller
alone, and the dim search was raised on a row started cold, by a reviewer
who had no part in them.

======  ==========================================================  ========  =================================================  ==========================================
Case    Failing case                                                Severity  Fix                                                Test or run that covers it
======  ==========================================================  ========  =================================================  ==========================================
H1      The Power section gave 5.2 uW of 7.55 uW to the mapped      low       The split is withdrawn; the cause of the 12.77 uW  none: no run measures each block.
        controller, which draws 0.026 uW idle at 20 kHz.                      reading is stated as untraced.
H2      A dim search raised at power-up stores a code too many,     high      Wait 200 ms after power-up before CAL.             ``make power-up``; power_up rows.
        and the dim bar then loses its boundaries at ff_hot.
======  ==========================================================  ========  =================================================  ==========================================
