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

Every figure below comes from a schematic simulation in ngspice with the
kit's models; nothing is drawn or extracted yet. The run that made each
figure is named beside it. Rows still open are listed with their best figure
in `signoff/pending`, which CI prints.

All figures in this table come from one whole sign-off run
(`signoff run -j 8 signoff/akeril.toml`, 2026-12-20) on the schematic, except
where a line names a design-review case (`make pixel_mirror pixel_trip
pixel_leak`, also schematic).

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical | 0 failed parts at tt | 0: both ranges trimmed (code 1 each), edges on pixels 20-21 and 29-30 in both ranges, pair of 268.9 / 269.3 nC | met |
| function_corners | 0 at every corner | 0 at tt, ss_cold and ff_hot; pulse charge 274.2 nC (ss_cold) and 266.8 nC (ff_hot) | met |
| bright_boundary, bright_false | 1 px, 0 px, 3 draws a corner | 0 px and no false pixel in the 2 runs that finished; 7 of 9 runs exceed 30 minutes | open |
| dim_boundary | 1 px, 3 draws a corner | 0 in 6 of 9 runs; boundary B2 missed (error 10) in draw 2 at tt and ff_hot and draw 1 at ff_hot | open |
| dim_false | 0 px | 0 in all 9 runs | met |
| noise_false, noise_missed | 2 px, 0, tt | no false pixel in either draw; draw 2 misses B2 | open (missed) |
| anodic, cathodic | 1.71 to 1.89 mA | 1.791-1.798 (tt), 1.827-1.834 (ss_cold), 1.778-1.784 mA (ff_hot) | met |
| charge_imbalance | 1% | 0.236% (tt), 0.243% (ss_cold, ff_hot) | met |
| dac_dnl, dac_inl | 0.5 LSB, 1 LSB, 30 draws | DNL 0.013 to 0.133 LSB, INL 0.062 to 0.140 LSB | met |
| quiescent_power | 20 uW at tt | not measured yet: its one run in the whole sign-off was stopped when the machine ran out of memory while a second sign-off overlapped it; its operating point drew 3.4 uA from VDD | not yet measured |
| electrode_residual (stretch) | 50 mV at 45 C | below 1e-12 mV; 0.45 nC left after the tenth pair before SHORT | met |
| logic_bench, logic_reset | 0, 0 | 0 failed checks, 0 unknown outputs | met |
| model_profile, logic flow rows | | not built | open |

| Design-review case | tt | ss_cold | ff_hot |
|---|---|---|---|
| pixel_mirror, worst gain error 0.25 pA to 12.5 nA | 0.61% | 0.34% | 3.4% (at 0.25 pA) |
| pixel_trip, one dim step: trip / release | 9.5 / 3.5 ms | 7.9 / 7.2 ms | pixel does not fire |
| pixel_leak, Mp1 against the 0.5 pA bench current | -0.64% | -0.23% | -1.3% |

The whole sign-off took 76 minutes on 8 cores (268 CPU minutes), against an
aim of 30, with seven bright runs stopped after 40 minutes. Most of
the time goes to the trim searches of the row benches. The bright runs now
stop at 30 minutes each.

## Using it

You need the tools of this machine kind on your PATH: `signoff` (the
project's sign-off command), ngspice 45 with its d_cosim and Icarus bridge,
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

    make pixel_mirror pixel_trip pixel_leak pixel_ratio pixel_window

The row benches find the stored code the way the logic does, but on
operating points: under uniform light at 37 C and 1.8 V on the corner's
process and mismatch draw, they take an operating point at code 0, 1, 2 and
so on until no pixel's starved inverter has switched, and store that code
plus one. The scene then starts from its operating point at that code, at the
corner's temperature and supply, with TRIM driven through kit buffers. At the
typical corner they search again at 10 C and 45 C and print those codes
beside the stored one. The logic's own search runs in the whole-IP bench,
which compares its code with the operating-point search on the same row.

The slice and the bias generator are drawn in Magic (doc/layout.rst). This
draws both and runs DRC, LVS and the extraction:

    make layout layout-check

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: pixel, vfgen, stim_dac, hbridge, lvlshift |
| layout/ | Magic Tcl drawing slice8 and vfgen |
| spice/ | levels above: slice8, row50, stimulator, akeril, and the logic wrappers |
| rtl/ | the controller `akeril_ctrl` |
| benches/ | ngspice decks, the Icarus benches in benches/logic, review cases in benches/cases |
| scripts/ | measurements and bench runners (Tcl) |
| signoff/ | the configurations of the whole IP (models) and the drawn slice (analog), the locked limits and the pending list |
| tests/ | tcltest suites, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design failures, threshold window, layout |

## References

- C.-T. Chiang and C.-Y. Wu, "Implantable neuromorphic vision chips",
  Electronics Letters, 2004.
- J. H. Park, J. S. Y. Tan, H. Wu, Y. Dong and J. Yoo, "1225-Channel
  Neuromorphic Retinal-Prosthesis SoC With Localized Temperature-Regulation",
  IEEE Transactions on Biomedical Circuits and Systems, 2020, Section IV-A.3.
