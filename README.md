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

The figures below come from one run of `.ci/run` on a fresh clone
(2026-12-21), which builds everything and runs `signoff run -j 8` on both
configurations. Rows of `signoff/akeril.toml` run on the schematic, with the
pixel's and the bias generator's wire loads taken from their extracted
layouts. The row slice_edge of `signoff/slice8.toml` runs on the extracted
slice and bias generator. Design-review cases name their own make target.
Rows still open are listed with their best figure in `signoff/pending`,
which CI prints.

| Row | Limit | Result | Status |
|---|---|---|---|
| function_typical, function_corners | 0 failed parts | 0 at tt, ss_cold and ff_hot: both ranges trimmed, the logic's code equal to the operating-point search's, no false pixel, pair of 268.9 / 269.3 nC at tt | met |
| bright_boundary, bright_false | 1 px, 0 px, 3 draws a corner | 0 px and no false pixel in all 9 runs, stored code 2 in each | met |
| dim_boundary | 1 px, 3 draws a corner | 0 in 6 of 9 runs; a boundary missed at tt draw 1 and ff_hot draws 1 and 3 (doc/failures.rst) | open |
| dim_false | 0 px | 0 in all 9 runs | met |
| noise_false | 2 px, tt, 2 draws | 0 | met |
| noise_missed | 0, tt, 2 draws | 1 in draw 1 (the row_dim miss), 0 in draw 2 | open |
| anodic, cathodic | 1.71 to 1.89 mA | 1.778 to 1.834 mA over both phases and three corners | met |
| charge_imbalance | 1% | 0.236% to 0.243% | met |
| dac_dnl, dac_inl | 0.5 LSB, 1 LSB, 30 draws | DNL at most 0.133 LSB, INL at most 0.140 LSB | met |
| quiescent_power | 20 uW at tt | 7.51 uW | met |
| logic_bench, logic_reset | 0, 0 | 0 failed checks, 0 unknown outputs | met |
| slice_edge (drawn slice) | 0 px, 3 draws a corner | 0 in all 9 runs, extracted slice and bias generator | met |
| noise rows at every corner (stretch) | 2 px, 0 | no false pixel; boundary missed in tt draw 1 and ff_hot draw 1 | printed |
| electrode_residual (stretch) | 50 mV at 45 C | below 1e-12 mV | met |
| model_profile, logic flow rows | | not built | open |

The threshold window of the bar without mismatch, from `make pixel_window`
(schematic), is in doc/threshold_window.rst. Lambda there is 1.09 (bright)
and 1.20 (dim) at tt.

| Design-review case | tt | ss_cold | ff_hot |
|---|---|---|---|
| pixel_mirror, worst gain error 0.25 pA to 12.5 nA | 0.61% | 0.34% | 3.4% (at 0.25 pA) |
| pixel_trip, second lit dim pixel one code from its threshold: trip / release | 9.4 / 3.1 ms | 10.5 / 2.1 ms | pixel does not fire |
| pixel_leak, Mp1 against the 0.5 pA bench current | -0.64% | -0.23% | -1.3% |
| pixel_ratio, centre of a uniform row, bright / dim | 1.0018 / 1.0020 | 1.0025 / 1.0032 | 1.0044 / 1.0025 |
| stim-short, electrode voltage 5 ms into SHORT | 2.51 mV | 2.51 mV | 2.48 mV |

The sign-off of `signoff/akeril.toml` took 45 minutes of wall time on
8 cores in that run, and the whole of `.ci/run` 52 minutes, against an aim
of 30. That run ended in SIGNOFF PASS for the slice and in SIGNOFF FAIL for
the whole IP only because the pending list still held the bright rows, which
it met, and described the dim misses of the earlier benches. The list now
holds what that run missed. The CPU minutes of one run of
each long bench were:

| Bench | CPU minutes a run |
|---|---|
| system | 27 (tt), 23 (ss_cold), 17 (ff_hot) |
| row_bright | 11 to 14 at tt (with the 10 C and 45 C searches), 4.5 to 5.5 elsewhere |
| row_dim | 8 to 9 at tt, 1.3 to 8 elsewhere |
| row_noise | 3 to 8 |
| quiescent | 4 |
| slice_step (drawn slice) | 1.6 to 3.6 |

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
