# Akeril

Akeril is an analog and mixed-signal IP on SKY130 for subretinal prosthesis
chips. A row of 50 pixels compresses light logarithmically, smooths it in a
horizontal network of subthreshold MOS resistors whose conductance is set by
VF, and flags a pixel where its own current exceeds the local average by a
trimmed ratio. That happens only at a light-dark boundary, so the chip
stimulates only outlines. One biphasic current stimulator of 1.8 mA full scale
drives the electrode. Two ranges are served: bright (25 nA of photocurrent)
and dim (10 pA), each with its own 4-bit trim of the threshold, found by a
search under uniform light and stored per range.

```
 PD[1:50] ──►┌──────────────── row50 (6 x slice8 + 2 pixels) ────────────────┐
             │ pixel: Mp1-Mp3 log photoreceptor ─► H ◄─ Ms(VF) ─► H(k+1)     │── EDGE[1:50] ─┐
             │ bipolar: I_iso against (1 + 0.1 TRIM) I_smt + I_floor, B      │               │
             │ clamped near the trip, starved inverter, hysteresis stage     │               │
             └──────▲ VF VG VA VB VFL VBL VBH ──────────▲ TRIM[3:0] ─────────┘               │
 IREF_PIX ──► vfgen (replicas of Mv and Ms, RANGE steers VF)                                │
 RANGE ───────────────────────────────────► ctrl (SystemVerilog): search, trim store, pairs ◄┘
 CLK RST_N CAL STIM TRIM_IN TRIM_LOAD ────►      │ EN SIGN UNSIGN SHORT, latched CODE
 CODE[4:0] ──────────────────────────────►       ▼ level shifters (VDD to VDDH)
 IREF_STIM ─► stim_dac: 31 cascoded units in 5 binary legs ─► H-bridge (g5v0d10v5) ─► E1, E2
```

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit
59f7fc5 (2026-12-22), which builds everything and runs `signoff run -j 8` on
both configurations. Both ended in SIGNOFF PASS: signoff/akeril.toml with
all 25 rows met (the specification's 22 and the project's three rows of
the search after power-up) and its three planted faults caught, and
signoff/slice8.toml with DRC, LVS, slice_edge and its planted fault. Every
figure of the 22 rows was the same as in the fresh-clone run of commit
0a696ff, after which `signoff run --release` on each configuration ended
in SIGNOFF PASS; the release runs were not repeated on 59f7fc5. The two items left in `signoff/pending` are the
project's own (the mirror's 1% design budget and CI's time), not rows of
the specification. Rows of `signoff/akeril.toml` run with six drawn
slices (pixels 1 to 48) and the drawn bias generator, extracted with their
wiring capacitance, and with pixels 49 and 50, the stimulator and the logic
from their schematics. signoff prints "met on the schematic" for them,
because those cells have no layout. The row slice_edge of
`signoff/slice8.toml` runs on the extracted slice and bias generator alone.
Every row that is judged after trim runs at the code that the logic's own
search stores on that draw. Design-review cases name their own make target.
Rows still open are listed with their best figure in `signoff/pending`,
which CI prints.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical, function_corners | 0 failed parts | 0 at tt, ss_cold and ff_hot: both ranges trimmed by the logic (code 1), no false pixel, no EDGE change after a window opens | met |
| bright_boundary, bright_false | 1 px, 0 px, 3 draws a corner | 0 px and no false pixel in all 9 runs, logic and operating-point searches both at code 2 in each | met |
| dim_boundary, dim_false | 1 px, 0 px, 3 draws a corner | 0 px and no false pixel in all 9 runs, both searches at code 2 in each | met |
| noise_false, noise_missed | 2 px, 0, tt, 2 draws | 0 and 0, both searches at code 2 | met |
| noise rows at every corner (stretch) | 2 px, 0 | 0 and 0 in all 6 runs | met |
| anodic, cathodic | 1.71 to 1.89 mA | 1.778 to 1.834 mA over both phases and three corners | met |
| charge_imbalance | 1% | 0.243% at most | met |
| dac_dnl, dac_inl | 0.5 LSB, 1 LSB, 30 draws | DNL at most 0.133 LSB, INL at most 0.140 LSB | met |
| quiescent_power | 20 uW at tt | 7.55 uW (12.77 uW with the controller's earlier dim timing; see doc/failures.rst) | met |
| logic_bench, logic_reset | 0, 0 | 0 failed checks, 0 unknown outputs | met |
| slice_edge (drawn slice) | 0 px, 3 draws a corner | 0 in all 9 runs at the logic's code, extracted slice and bias generator; SIGNOFF PASS for signoff/slice8.toml | met |
| power_up_code, power_up_boundary, power_up_false | same code as the settled row, 1 px, 0 px, 3 draws a corner | dim search raised 200 ms after power-up: code 2 as on the settled row, 0 px and no false pixel in all 9 runs (doc/power_up.rst) | met |
| electrode_residual (stretch) | 50 mV at 45 C | below 1e-13 mV | met |
| model_profile | 10% of the swing at each corner | 1.77% (tt), 3.27% (ss_cold), 1.76% (ff_hot), model against the extracted row (doc/model.rst) | met |
| logic_routed, logic_slack_slow, logic_slack_fast | 0 violations, 0 ns, 0 ns | 0 violations, 0.848 ns (slow), 0.104 ns (fast), worst of setup and hold on the routed netlist | met |

Four planted faults, each a patch that signoff applies to a copy, must
turn a passing item into a failing one in every sign-off:

| Fault | Patch | Must fail |
|---|---|---|
| DAC legs 0 and 1 swapped | tests/faults/dac_swap_legs.patch | dac_dnl |
| slice 3's lateral joined to the wrong neighbour in the row | tests/faults/row_wrong_neighbour.patch | model_profile |
| one Mn2 unit of the slice's mirror array with its drain on N1 | tests/faults/slice_centroid.patch | lvs (signoff/slice8.toml) |
| trim search storing its quiet code without the extra step | tests/faults/ctrl_no_extra_step.patch | logic_bench |

The logic stored the same code as the operating-point search in all 24 row
runs. At tt its searches at 10 C and 45 C stored code 2 as well, on all six
draws of row_bright and row_dim. On the drawn slice, in the dim range, the
two searches stored 1 and 1 on two draws and 2 and 2 on six, and on one
draw at ff_hot the logic stored 1 where the operating points gave 2,
because a pixel just above code 0 had not tripped within the 60 ms that a
dim search holds code 0. Its step was still correct. The dim settle is
30 ms, so a dim pixel 0.20 code below the watched code (0.26 at ff_hot)
releases before the watch (`make pixel_release`, schematic,
doc/threshold_window.rst). `make system-draws` runs the whole-IP bench on
two draws at each corner outside CI (doc/system_draws.rst).

The pixel steers each trim unit between N2 and a dump node, so that an off
unit's switch cannot leak into the mirror side of B (doc/failures.rst). The
threshold window of the bar without mismatch, from `make pixel_window`
(schematic), is in doc/threshold_window.rst, with the margins from the
codes that the search can store. Lambda there is 1.09 (bright) and 1.20
(dim) at tt. `make crossings` runs the row benches at the other ends of the
supply and temperature ranges and with the passives against the
transistors, without mismatch, and records the result in doc/crossings.rst.
On commit 8352db5, with the extracted row and the operating-point search,
all 18 runs met their rows. They have not been run again with the logic's
search.

| Design-review case | tt | ss_cold | ff_hot |
|---|---|---|---|
| pixel_mirror, worst Mn2 gain error 0.25 pA to 12.5 nA, codes 15 and 0 | 1.24% | 0.35% | 4.91% (at 0.25 pA, code 0) |
| pixel_trip, second lit dim pixel one code from its threshold: trip / release | 7.2 / 7.4 ms | 9.6 / 6.6 ms | 7.5 / 4.8 ms |
| pixel_release, distance below the watched code that releases within the 30 ms settle | 0.197 code | 0.166 code | 0.264 code |
| pixel_leak, Mp1 against the 0.5 pA bench current | -0.64% | -0.23% | -1.33% |
| pixel_ratio, centre of a uniform row, bright / dim | 1.0017 / 1.0020 | 1.0027 / 1.0032 | 1.0037 / 1.0019 |
| trim_leak, off trim units against I_smt of a lit dim pixel | 0.0005% | below 1e-8 % | 0.047% |
| stim-short, electrode voltage 5 ms into SHORT | 2.51 mV | 2.51 mV | 2.48 mV |

The cases come from `make pixel_mirror pixel_trip pixel_leak pixel_ratio
trim_leak pixel_release` on the schematic (2026-12-21), and stim-short from
the fresh-clone run. pixel_mirror stays listed (case_pixel_mirror).

The whole of `.ci/run` took 45.9 minutes of wall time and 303 CPU minutes
on 8 cores in that run, 41.5 of them in the sign-off of
`signoff/akeril.toml` (39.8 in its rows, 1.7 in its faults) and 4.5 in the
checks of `signoff/slice8.toml`, against an aim of 30 (listed as
cpu_time). The row benches run the logic's co-simulated search on every
draw. The command benches of `signoff/akeril.toml` took 262 CPU minutes
besides the flow, so a 2-core machine would need well over 2 hours. The
CPU minutes of one run of each long bench were:

| Bench | CPU minutes a run |
|---|---|
| system | 7.4 (tt), 6.7 (ss_cold), 6.2 (ff_hot) |
| row_bright | 12.6 to 14.4 at tt (with the 10 C and 45 C searches), 5.2 to 6.6 elsewhere |
| row_dim | 8.5 to 10.1 at tt, 3.7 to 4.7 elsewhere |
| row_noise | 3.6 to 4.9 |
| power_up | 9.1 to 10.4 (tt), 11.5 to 12.0 (ss_cold), 6.4 to 8.1 (ff_hot) |
| model_profile | 0.2 to 0.3 |
| logic_flow | about 5 (one core), not timed in that run |

### Extracted slices in the row

The configuration simulates the six slices of the row and the bias
generator as drawn and extracted (capacitance only). Pixels 49 and 50 stay
schematic, with the pixel's estimated wire loads, because the drawn pixel
has no labels of its own. Magic writes every finger and array unit as its
own transistor, so `make extracted` merges the units that share all four
terminals and their size into one device with mult and m and keeps every
wiring capacitor (doc/layout.rst). The benches find a pixel's net n in
slice position K as xpK_n where n is internal to the pixel. The row
benches and the whole-IP bench solve with KLU. A bar whose operating point
fell back to a transient runs again with Sparse 1.3, while an
operating-point search takes no second run and counts such a code as
firing. The design-review cases stay on Sparse 1.3, and the quiescent deck
uses KLU alone. The co-simulated logic leaves TRIM, TRIM_OUT and SHORT
inverted through kit inverters, so every operating point before the logic
first runs sees their reset levels (doc/failures.rst).

## Using it

You need the tools of this machine kind on your PATH: `signoff` (the
project's sign-off command), ngspice 45 with its d_cosim and Icarus bridge,
OpenVAF,
Icarus Verilog, xschem, Yosys, tclsh with tcllib and tcltest, and the SKY130
kit under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed
off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The main job runs the whole IP at the typical corner: it trims both ranges,
shows the bar of light on pixels 20 to 30 in each range, and fires one pulse
pair at code 31. It prints the edge map of both ranges and the pulse figures.

    make system

The tests build everything from source, run the Tcl unit tests, and then
run the whole sign-off. CI runs exactly this.

    make test

The design-review cases run one pixel (or a short row) at the three corners.
`pixel_window` prints lambda and the threshold codes of the bright and dim
bars (doc/threshold_window.rst):

    make pixel_mirror pixel_trip pixel_leak pixel_ratio trim_leak pixel_window

The row model is a Verilog-A pixel under OpenVAF in a chain of 50
(doc/model.rst). The command bench model_profile takes its parameters from
block runs of the pixel and the bias generator at the corner and compares
its bright-bar profile with the transistor row's:

    signoff sim signoff/akeril.toml model_profile --corner tt

`make model-search` runs the trim search on the row model over 1000
mismatch draws in each range and corner, with the parameters of the
model_profile block runs and the copy sigmas measured on lone pixels with
the kit's own mismatch (sweeps/model.toml). `make model-scenes` solves lit
bars and dark gaps of 1 to 20 pixels at every place at the nominal code and
the next. Both record DC model figures in doc/model_records.rst. On commit
1f76c20 every draw flagged the bar correctly, while a 5-pixel bar at
ss_cold (code 1) and a 1-pixel gap at code 2 failed. None of these
failures has been run on the transistor row.

The controller goes through the kit's stock OpenROAD flow (sky130hd, slow
and fast Liberty, 5% derate) in the command bench logic_flow, which routes
it and times the routed netlist with OpenSTA at each corner alone:

    make logic-flow

The slow corner is the kit's ss_100C_1v60 Liberty and the fast one
ff_n40C_1v95, the fastest that the kit gives, so the fast corner is timed
at 1.95 V and not at the specification's 1.98 V. The worst slack at every
corner is hold, and it falls as the supply rises: 0.215, 0.164 and
0.104 ns with ff_n40C_1v65, 1v76 and 1v95 on the routed netlist of
logic_flow on 5bfed87, each Liberty alone (0.875 ns with
ss_n40C_1v60). The bench fails when a Liberty's own conditions do not suit
its corner, when OpenSTA finds an unconstrained path, and on antenna
violations left after routing.

The flow synthesises the controller again with its own Yosys script, then
buffers the ports, builds a clock tree and adds delay cells for hold at the
fast corner, so the netlist that it routes and times (6_final.v in its run
folder) holds 147 repair buffers that the quiescent bench's netlist lacks.
The quiescent bench simulates build/logic/ctrl_hd.spice at transistor level,
which mk/logic.mk writes from a plain Yosys mapping of the same RTL against
the typical Liberty, with one clkbuf_16 in place of the clock tree, because
`make all` builds it in seconds and the gate-level reset test reads it too,
whereas the flow takes about 5 CPU minutes. The quiescent power therefore
leaves out the leakage of the flow's added cells, which has not been
measured.

The datasheet, doc/datasheet.rst, gives the pins, operating conditions,
trim and pulse timing, results and what is not yet measured.
`make datasheet-plots` runs the system, stim_pulse, dac_linearity and
model_profile benches at tt and draws its plots in doc/plots with gnuplot.

The crossings of the supply and temperature ranges run outside CI:

    make crossings

Every row that is judged after trim runs at the code that the logic itself
stores on that draw. Under uniform light at 37 C and 1.8 V, on the corner's
process and mismatch draw, a row bench runs the logic's search co-simulated
on the whole IP: reset, CAL, the initial wait, then a settle and a 1 ms
watch at each code until a watch is quiet, and that code plus one is read
from TRIM_OUT. The scene then starts from its operating point at that code,
at the corner's temperature and supply, with TRIM driven through kit
buffers. Each run also takes an operating point at code 0, 1, 2 and so on
until no pixel's starved inverter has switched, and prints that code plus
one as `op_code` beside `logic_code` and `trim_code`. At the typical corner
the logic searches again at 10 C and 45 C and the bench prints those codes.
The drawn slice's bench does the same in each range on the slice alone,
with EDGE9 to EDGE50 of the logic held low.

The whole-IP bench runs without mismatch in sign-off. This runs it on two
draws at each corner as well, outside CI (doc/system_draws.rst):

    make system-draws

A search must not be raised before the row has settled after power-up,
so the datasheet asks for at least 200 ms between VDDA in its range and
CAL. This raises the logic's search at 0.3, 30, 60 and 100 ms (dim) and 0.3 and
200 ms (bright) after VDDA rises from 0 V, on the whole IP with fixed draws
at each corner, and compares the stored code with the search on the
settled row of the same draw (doc/power_up.rst). It takes about 13 CPU
hours, so it runs outside CI:

    make power-up

The release case prints how long a dim pixel takes to release against the
distance of its threshold below the code under watch, beside the dim settle
(doc/threshold_window.rst):

    make pixel_release

The slice and the bias generator are drawn in Magic (doc/layout.rst). This
draws both and runs DRC, LVS and the extraction:

    make layout layout-check

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: pixel, vfgen, stim_dac, hbridge, lvlshift |
| model/ | the Verilog-A pixel model and its row |
| flow/ | the controller's OpenROAD flow settings, constraints and timing script |
| layout/ | Magic Tcl drawing slice8 and vfgen |
| spice/ | levels above: slice8, row50, stimulator, akeril, and the logic wrappers |
| rtl/ | the controller `akeril_ctrl` |
| benches/ | ngspice decks, the Icarus benches in benches/logic, review cases in benches/cases |
| scripts/ | measurements and bench runners (Tcl) |
| signoff/ | the configurations of the whole IP (models) and the drawn slice (analog), the locked limits and the pending list; `make test` signs off every configuration here |
| sweeps/ | configurations of the sweeps outside sign-off: the passive corners of `make crossings`, the whole IP on draws of `make system-draws`, the copies' mismatch of `make model-search` and the searches after power-up of `make power-up` |
| tests/ | tcltest suites, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet and its plots, design review, design failures, threshold window, layout, row model, search after power-up |

## References

- C.-T. Chiang and C.-Y. Wu, "Implantable neuromorphic vision chips",
  Electronics Letters, 2004.
- J. H. Park, J. S. Y. Tan, H. Wu, Y. Dong and J. Yoo, "1225-Channel
  Neuromorphic Retinal-Prosthesis SoC With Localized Temperature-Regulation",
  IEEE Transactions on Biomedical Circuits and Systems, 2020, Section IV-A.3.
