Akeril datasheet
================

Akeril is a row of 50 edge-extracting pixels with one biphasic current
stimulator, for subretinal prosthesis chips on SKY130. Each pixel compresses
its photocurrent logarithmically, copies it into a horizontal smoothing
network of subthreshold MOS resistors, and compares its own current with the
smoothed one. A pixel flags its EDGE output while its current exceeds
(1 + 0.1 TRIM) times the local average, which happens only at a light-dark
boundary. The chip can then stimulate only outlines. The stimulator is a
5-bit binary-weighted current DAC of 58 uA a step, 1.8 mA at full scale,
driving the electrode through an H-bridge on the 3.3 V supply.

Two ranges of light are served, bright (25 nA of photocurrent) and dim
(10 pA). The RANGE pin switches the conductance of the smoothing network and
the bipolar biases between them. The 4-bit trim code of the threshold is
found by a search under uniform light, once for each range, and is stored
for each range in the IP's own controller. A SystemVerilog controller
(``akeril_ctrl``) runs the search and sequences the pulse pairs.

The IP is the subcircuit ``akeril`` in ``spice/akeril.spice``. It contains
the bias generator ``vfgen``, the row ``row50`` (six drawn ``slice8`` cells
of eight pixels and two schematic pixels), the controller and the
stimulator. Only the slice and the bias generator are drawn.

Pins
----

The subcircuit lists its 129 ports in the order of this table. The pixel
supply is named VDDA in the netlists, because ngspice renames a node called
vdd on an instance line of over 100 nodes. Digital inputs and outputs swing
from VSS to VDDA.

=================  =========  ==========================  ==================================================
Pin                Direction  Level                       Function
=================  =========  ==========================  ==================================================
VDDA               supply     1.62 to 1.98 V              pixels, bias generator, controller, level shifters
VSS                supply     0 V                         ground of both supplies
VDDH               supply     3.135 to 3.465 V            stimulator
IREF_PIX           input      10 nA into the pin          reference of the pixel biases
IREF_STIM          input      1 uA into the pin           reference of the stimulator, drawn continuously
RANGE              input      CMOS                        1 selects bright, 0 selects dim
CLK                input      CMOS, 20 kHz                controller clock
RST_N              input      CMOS                        reset, active low
CAL                input      CMOS                        a rising edge starts a trim search in the present range
STIM               input      CMOS                        a rising edge fires one pulse pair
CODE0 to CODE4     input      CMOS                        pulse amplitude, 58 uA a step, latched at STIM
TRIM_IN0 to 3      input      CMOS                        trim code to load
TRIM_LOAD          input      CMOS                        while high, writes TRIM_IN into the present range's register
TRIM_OUT0 to 3     output     CMOS                        stored trim code of the present range
BUSY               output     CMOS                        high during a search or a pulse pair
CAL_DONE           output     CMOS                        the last search stored a code
CAL_FAIL           output     CMOS                        the last search failed or was aborted
E1, E2             analog     0 to VDDH                   electrode terminals
PD1 to PD50        analog     below VDDA                  photodiode cathodes, anodes on VSS
EDGE1 to EDGE50    output     CMOS                        edge flags, high at a boundary
=================  =========  ==========================  ==================================================

The benches drive every photodiode pin with a current source of 0.5 pA dark
current plus the light, beside 0.1 pF of junction capacitance, and load
every EDGE with 10 fF. The electrode is 1 kOhm in series with 1 uF. The
whole-IP benches drive RANGE and RST_N through 1 kOhm.

Operating conditions
--------------------

=================================  ==========  ====================  ==========
Condition                          Minimum     Typical               Maximum
=================================  ==========  ====================  ==========
VDDA (V)                           1.62        1.8                   1.98
VDDH (V)                           3.135       3.3                   3.465
Temperature (C)                    10          37                    45
Photocurrent, bright range         10 pA                             25 nA
Photocurrent, dim range            0.5 pA                            10 pA
CLK (kHz)                                      20
Electrode                                      1 kOhm and 1 uF
                                               in series
=================================  ==========  ====================  ==========

The sign-off runs the IP at three corners, which combine the process, both
supplies and the temperature as follows.

=========  =======  ========  ========  ================  ==================
Corner     Process  VDDA (V)  VDDH (V)  Temperature (C)   Resistors and caps
=========  =======  ========  ========  ================  ==================
tt         tt       1.8       3.3       37                typical
ss_cold    ss       1.62      3.135     10                high
ff_hot     ff       1.98      3.465     45                low
=========  =======  ========  ========  ================  ==================

Biasing
-------

You must feed 10 nA into IREF_PIX and 1 uA into IREF_STIM. The benches
drive both pins from ideal current sources. The bias generator copies
IREF_PIX into diode-connected replicas of the smoothing network's
transistors, so the network's space constant depends on their current ratio
alone and not on the absolute reference. IREF_STIM feeds a
cascoded reference that stays on between pulses, so that the DAC's mirror
never starts from cold. Its current scales the stimulator's full scale
directly.

Trim search
-----------

Run a search once for each range, with the row under uniform light at the
range's lit level (25 nA bright, 10 pA dim). Wait at least 200 ms after
VDDA is within its range before you raise CAL. Set RANGE, keep it steady,
and raise CAL. The controller latches RANGE, raises BUSY and clears CAL_DONE and
CAL_FAIL. It then holds a wait, and for each code from 0 up a settle with
EDGE ignored and a watch of 20 cycles. A pixel that fires during the watch
raises the code and starts a new settle. The first quiet watch stores that
code plus one (the extra step) in the register of the latched range and
raises CAL_DONE. The counts at the 20 kHz clock are:

=======  ==============  ================  ===============  =====================
Range    Wait            Settle per code   Watch per code   Longest search
=======  ==============  ================  ===============  =====================
bright   40 (2 ms)       20 (1 ms)         20 (1 ms)        680 cycles (34 ms)
dim      600 (30 ms)     600 (30 ms)       20 (1 ms)        10,520 cycles (526 ms)
=======  ==============  ================  ===============  =====================

A search that is quiet at code n therefore takes at most
wait + (n + 1) (settle + watch) cycles after CAL is synchronised. One that
stores code 2 takes at most 120 cycles (6 ms) bright and 1,840 cycles
(92 ms) dim. The dim settle is long because a pixel that fired at the last
code releases slowly when its threshold lies just below the new code.

A quiet watch at code 15, or a fire at code 15, stores 15 and raises
CAL_FAIL. A change of RANGE while BUSY aborts the search with CAL_FAIL and
leaves both registers as they were. During a search the pixels see the code
under test, and outside one they see the present range's register. TRIM_OUT
always shows the present range's register.

Reset sets both registers to 15. To restore codes that you stored outside
the IP, set RANGE, drive TRIM_IN, and hold TRIM_LOAD high for at least one
clock cycle while BUSY is low. CAL, STIM, RANGE, TRIM_LOAD and the OR of
all EDGE outputs pass two-flop synchronisers, so each input acts two to
three cycles after it changes and must be held across at least one rising
CLK edge. CAL and STIM are ignored while BUSY is high, and TRIM_LOAD acts
only while BUSY is low.

In the sign-off run of commit 0a696ff (see Results) the search stored
code 2 in both ranges on every mismatch draw of the row benches, and code 1
in the whole-IP bench, which runs without mismatch.

Raised sooner after power-up, a search stores a code too many, because the
photoreceptors and mirror diodes of a cold row are still settling
(doc/power_up.rst). In ``make power-up`` on commit 0b5170e (extracted row)
a dim search raised 0.3 ms after power-up stored one or two codes more than
on the settled row on every draw, and one raised at 100 ms stored the
settled row's code on every draw at the three corners. A bright search
raised at 200 ms did so too. The row power_up_code holds a dim search
raised at 200 ms to the settled row's code (see Results).

Pulse pair
----------

Set CODE4 to CODE0 and raise STIM. EN rises on the third rising CLK edge
after STIM, and CODE is latched on the same edge, so one code serves both
phases. The sequence from that edge, in cycles of the 20 kHz clock, is:

==========  ========  ================  ====================================
Step        Cycles    Time (us)         Bridge
==========  ========  ================  ====================================
LEAD        2         100               EN on, DAC legs settle, bridge off
SIGN        3         150               E1 high, E2 to the sink (anodic)
GAP         1         50                bridge off
UNSIGN      3         150               E2 high, E1 to the sink (cathodic)
SHORT       rest      between pairs     both low sides on, DAC legs off
==========  ========  ================  ====================================

At code 31 each phase carries 1.8 mA for 150 us, which is 270 nC. Both
phases draw the same current from one sink and last the same number of
cycles, so neither timing nor a change of CODE can unbalance the charge.
SHORT discharges the electrode between pairs and holds from reset. BUSY
covers the whole pair.

Results
-------

Every figure below was measured in one run of ``.ci/run`` on a fresh clone
of commit 0a696ff (CI 0a696ff in the table), which runs
``signoff run -j 8`` on both configurations. Both ended in SIGNOFF PASS,
and ``signoff run --release`` on each then ended in SIGNOFF PASS too. The
three power_up rows come from the same run on a fresh clone of commit
59f7fc5 (CI 59f7fc5), which ended in SIGNOFF PASS on both configurations
and gave the same figure for every other row. The View column says what
was simulated:

- extracted row: the six drawn slices and the drawn bias generator,
  extracted with their wiring capacitance, with pixels 49 and 50 from the
  schematic. The stimulator is schematic and the controller runs as RTL in
  Icarus, co-simulated with ngspice. signoff reports these rows as "met on
  the schematic", because pixels 49 and 50 and the stimulator have no
  layout.
- extracted slice: the drawn slice and bias generator alone, extracted.
- schematic: the stimulator from its xschem schematics, with the
  controller as RTL co-simulated where the bench uses it.
- model: the controller's RTL in Icarus, which logic_bench runs against a
  behavioural row model.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 30 14 10

   * - Row
     - Limit
     - Corners
     - Result
     - View
     - Run
   * - function_typical
     - 0 failed parts
     - tt
     - 0, both ranges trimmed (code 1), both boundaries flagged, one pulse pair
     - extracted row
     - CI 0a696ff
   * - function_corners
     - 0 failed parts
     - tt, ss_cold, ff_hot
     - 0 at each corner
     - extracted row
     - CI 0a696ff
   * - bright_boundary
     - 1 px
     - tt, ss_cold, ff_hot, 3 draws each
     - 0 px in all 9 runs
     - extracted row
     - CI 0a696ff
   * - bright_false
     - 0 px
     - tt, ss_cold, ff_hot, 3 draws each
     - 0 px in all 9 runs
     - extracted row
     - CI 0a696ff
   * - dim_boundary
     - 1 px
     - tt, ss_cold, ff_hot, 3 draws each
     - 0 px in all 9 runs
     - extracted row
     - CI 0a696ff
   * - dim_false
     - 0 px
     - tt, ss_cold, ff_hot, 3 draws each
     - 0 px in all 9 runs
     - extracted row
     - CI 0a696ff
   * - noise_false
     - 2 px
     - tt, 2 draws
     - 0 px
     - extracted row
     - CI 0a696ff
   * - noise_missed
     - 0
     - tt, 2 draws
     - 0
     - extracted row
     - CI 0a696ff
   * - noise_false_corners (stretch)
     - 2 px
     - tt, ss_cold, ff_hot, 2 draws each
     - 0 px in all 6 runs
     - extracted row
     - CI 0a696ff
   * - noise_missed_corners (stretch)
     - 0
     - tt, ss_cold, ff_hot, 2 draws each
     - 0 in all 6 runs
     - extracted row
     - CI 0a696ff
   * - anodic_low
     - at least 1.71 mA
     - tt, ss_cold, ff_hot
     - every flat-top figure of both phases lies between 1.778 and 1.834 mA
     - schematic
     - CI 0a696ff
   * - anodic_high
     - at most 1.89 mA
     - tt, ss_cold, ff_hot
     - as anodic_low
     - schematic
     - CI 0a696ff
   * - cathodic_low
     - at least 1.71 mA
     - tt, ss_cold, ff_hot
     - as anodic_low
     - schematic
     - CI 0a696ff
   * - cathodic_high
     - at most 1.89 mA
     - tt, ss_cold, ff_hot
     - as anodic_low
     - schematic
     - CI 0a696ff
   * - charge_imbalance
     - 1%
     - tt, ss_cold, ff_hot
     - 0.243% at most
     - schematic
     - CI 0a696ff
   * - dac_dnl
     - 0.5 LSB
     - tt, 30 draws
     - 0.133 LSB at most
     - schematic
     - CI 0a696ff
   * - dac_inl
     - 1 LSB
     - tt, 30 draws
     - 0.140 LSB at most
     - schematic
     - CI 0a696ff
   * - quiescent_power
     - 20 uW
     - tt
     - 7.55 uW
     - extracted row, controller as mapped kit gates
     - CI 0a696ff
   * - power_up_code
     - the settled row's code
     - tt, ss_cold, ff_hot, 3 draws each
     - dim search raised 200 ms after power-up: code 2 in all 9 runs, as on the settled row
     - extracted row
     - CI 59f7fc5 (doc/power_up.rst)
   * - power_up_boundary
     - 1 px
     - tt, ss_cold, ff_hot, 3 draws each
     - 0 px in all 9 runs, dim bar at that code
     - extracted row
     - CI 59f7fc5
   * - power_up_false
     - 0 px
     - tt, ss_cold, ff_hot, 3 draws each
     - 0 px in all 9 runs
     - extracted row
     - CI 59f7fc5
   * - electrode_residual (stretch)
     - 50 mV
     - tt, ss_cold, ff_hot, each at 45 C
     - below 1e-13 mV
     - schematic
     - CI 0a696ff
   * - model_profile
     - 10% of the swing
     - tt, ss_cold, ff_hot
     - 1.77% (tt), 3.27% (ss_cold), 1.76% (ff_hot)
     - model against the extracted row
     - CI 0a696ff (doc/model.rst)
   * - logic_bench
     - 0 failed checks
     - once
     - 0
     - model
     - CI 0a696ff
   * - logic_reset
     - 0 unknown outputs
     - once
     - 0
     - model
     - CI 0a696ff
   * - logic_routed
     - 0 violations
     - once
     - 0 violations
     - routed netlist of the flow
     - CI 0a696ff
   * - logic_slack_slow
     - at least 0 ns
     - once
     - 0.848 ns, worst of setup and hold
     - routed netlist of the flow
     - CI 0a696ff
   * - logic_slack_fast
     - at least 0 ns
     - once
     - 0.104 ns, worst of setup and hold
     - routed netlist of the flow
     - CI 0a696ff
   * - slice_edge (signoff/slice8.toml)
     - 0 px
     - tt, ss_cold, ff_hot, 3 draws each
     - 0 px in all 9 runs
     - extracted slice
     - CI 0a696ff

The controller's slack is timed on the flow's routed netlist with the
kit's ss_100C_1v60 Liberty (slow) and ff_n40C_1v95 (fast), each alone,
with a 5% derate. The kit has no faster Liberty, so the fast corner stands
at 1.95 V rather than 1.98 V. The worst slack is hold, and it shrinks as
the supply rises (0.215, 0.164 and 0.104 ns at 1.65, 1.76 and 1.95 V).

Rows judged after trim run at the code that the controller's own search
stores on that draw. The whole-IP bench runs without mismatch in sign-off.
``make system-draws`` runs it on two draws at each corner outside CI, and on
commit 470a17c all six draws met every part, extracted row
(doc/system_draws.rst).

Plots
-----

The plots are generated by ``make datasheet-plots``, which runs each bench
once at tt with ``signoff sim signoff/akeril.toml BENCH --corner tt`` into
``build/datasheet`` and draws the PNGs in ``doc/plots`` with gnuplot
(Debian package gnuplot-nox). Each
plot names its bench and commit in its title. Remove ``build/datasheet`` to
run the benches again.

.. image:: plots/edge_maps.png
   :alt: EDGE of every pixel against time in the bright and dim bars

EDGE of every pixel against time, from the whole-IP bench (system) at tt on
commit 7dff407, extracted row, no mismatch. A black bar marks the time for
which a pixel's EDGE stands above half the supply. The shaded band marks
the lit pixels 20 to 30, and the dashed lines the window in which the bench
judges the map. Each bar starts from its operating point at code 15, and the
stored code is loaded about 0.35 ms after the start. The search stored
code 1 in both ranges. The bright map flags pixels 20, 21, 29 and 30, each
within one pixel of its boundary, and the dim map flags 20 and 30.

.. image:: plots/stim_pulse.png
   :alt: Electrode current of one pulse pair at code 31

Electrode current of one pair at code 31, from stim_pulse at tt on commit
8d860df, schematic. This run gave flat tops of 1.791 to 1.793 mA (anodic)
and 1.794 to 1.798 mA (cathodic), with 0.236% of charge imbalance.

.. image:: plots/dac_linearity.png
   :alt: DAC transfer with DNL and INL

DC electrode current at each code with SIGN held on and the capacitor
shorted, and its DNL and endpoint INL, from dac_linearity at tt on commit
8d860df, schematic, mismatch draw 1 (seed 1). The LSB of this draw is
57.89 uA, its largest DNL 0.034 LSB and its largest INL 0.090 LSB.

.. image:: plots/model_profile.png
   :alt: Vertical current of every pixel on the bright bar, transistors and row model

Vertical current of every pixel on the bright bar, the transistor row
(extracted slices) against the Verilog-A row model with the parameters of
its block runs, from model_profile at tt on commit 0633019. The largest
difference is 1.77% of the swing, at pixel 20 (doc/model.rst).

.. image:: slice8_layout.png
   :alt: The eight pixels of slice8

The drawn slice, rendered from its GDS by ``make layout-png``.

Row model
---------

A Verilog-A row model (doc/model.rst) takes its parameters from block runs
of the pixel and the bias generator at each corner and reproduces the
transistor row's bright profile within the figures of model_profile above.
It is a DC model with no noise and no time. On it, the trim search over
1000 mismatch draws in each range and corner flagged the bar correctly on
every draw, while two scenes failed: a 5-pixel bar at ss_cold at code 1
and a 1-pixel dark gap at code 2 (``make model-search`` and ``make
model-scenes`` on commit 1f76c20, doc/model_records.rst). Those scenes
have not been run on the transistor row. On H's voltage, rather than the
vertical currents that model_profile compares, the model misses the
transistors by up to 10.5% of the swing in the dark tail.

Power
-----

The quiescent power between pulses is 7.55 uW at tt (row quiescent_power,
CI 0a696ff). It is the mean of V times I over every supply and reference
pin for 1 ms, in the bright range with 25 nA on every pixel and CLK
running. That deck simulates the extracted row and the controller as
Yosys-mapped kit gates at transistor level.

Area
----

The drawn slice of eight pixels is 582.0 um wide with an area of
49,755 um2 (slice8.area_um2, in the sign-off of signoff/slice8.toml recorded
in doc/layout.rst). One pixel is 72.8 um wide and 86.1 um tall.

Not measured
------------

The following have not been run or do not exist yet:

- bars narrower than the specification's on the transistor row, and the
  two failing scenes of the model records
- the controller's routed layout in any simulation, because the whole-IP
  and quiescent benches use a plain Yosys mapping and the flow's layout is
  only routed and timed
- a layout of the whole IP, of the stimulator, of the controller and of
  pixels 49 and 50, and LEF or GDS views for integration
- the compliance of the stimulator (the largest series resistance at which
  full scale holds), and the stimulator on an extracted layout
- quiescent power at ss_cold and ff_hot, and power by supply or block
- the response time of a pixel to a step of light, and the lowest contrast
  at which both boundaries are flagged
- device noise, because ngspice's devices are silent in transient, so the
  noise rows inject 6 pA rms of white noise into the photocurrent only
- the kit photodiode's own leakage, because the benches drive PD with a
  current source and a fixed capacitor
- the voltages at IREF_PIX, IREF_STIM and the PD pins

The bipolar cell's mirror misses its 1% gain budget. The worst gain error
of Mn2 from 0.25 pA to 12.5 nA is 1.24% at tt, 0.35% at ss_cold and 4.91%
at ff_hot, the last at 0.25 pA with code 0 (``make pixel_mirror``,
schematic). That budget is a design target, not a row of the specification.

The supply and temperature crossings (row_bright and row_dim without
mismatch) were last run on commit 8352db5 with an operating-point search in
place of the controller's, where all 18 runs met their rows
(doc/crossings.rst). They have not been run with the
controller's search.
