# Corner closure

The corner closure runs each block's shortest bench at the crossings of the specification's ranges,
and calibrate with fixed-seed mismatch at the two extremes. Both are make targets outside CI, on
the configuration `closure/channel.toml`, which adds the crossing corners and a mismatch row for
calibrate to `signoff/channel.toml`. Every figure below comes from the extracted filter core with
the other blocks as schematics.

## Crossings

`make crossings` at the commit that added this record. The corners pair the transistor corner with
the other end of the supply or the MIM range: fast_hot_low_supply (ff, 1.5 V, 70 C),
slow_cold_high_supply (ss, 1.95 V, 0 C), slow_hot_high_mim (ss, 1.5 V, 70 C, high MIM and
resistance) and fast_cold_low_mim (ff, 1.95 V, 0 C, low MIM and resistance).

The four corners were run as four `signoff sim` calls side by side, the commands that the target
runs one after another, on 2026-12-20.

| Corner | fc(2), fc(61) | Smallest loop margin | IENV in silence | Comparison offset (code) |
|---|---|---|---|---|
| fast_hot_low_supply | 2124.5 Hz, 5484.6 Hz | 63.6 deg (mean) | 0.0605 nA | 1.16 % (36) |
| slow_cold_high_supply | 2871.8 Hz, 7406.9 Hz | 30.5 deg (balance), missed | 0.0223 nA | 1.08 % (18 + half) |
| slow_hot_high_mim | 1892.7 Hz, 4896.9 Hz | 65.4 deg (mean) | 0.0708 nA | 0.71 % (44) |
| fast_cold_low_mim | 3244.7 Hz, 8359.1 Hz | 60.7 deg (mean) | 0.0262 nA | 1.81 % (12 + half) |

The DAC reaches 4.096 kHz at every crossing, with fc(2) at most 3245 Hz and fc(61) at least
4897 Hz, the silence floor stays below the lowest limit of its rows (0.1026 nA), and the
comparison's offset without mismatch stays below 3 %.

One row was missed. At ss, 1.95 V, 0 C the rectifier's balance loop crossed unity at 340 to
470 Hz with 30.5 to 44.3 degrees of margin over the six operating points, where it had 69.5
degrees or more at the three sign-off corners (about 210 Hz at slow_cold). The higher supply
raises the loop's gain about twofold and moves the crossing towards the loop's second pole. The
balance capacitor now has two units, and loops gave 56.0 degrees at that crossing on 2026-12-21
(`signoff sim closure/channel.toml loops --corner slow_cold_high_supply`). The case is kept as the
row stability_high_supply_cold of `signoff/crossing.toml`, which CI runs.

## Calibration in mismatch

`make calibrate-mismatch SAMPLES=2`, the first 2 of the 30 fixed-seed samples at each corner, run
as two `signoff sim` calls side by side on 2026-12-21 with the search that shares each bit
between the passes (commit efef865). The whole circuit starts from a VDD ramp with its logic in
d_cosim, and the .ac of the setting found runs on the same chip (the same cells in the same
order). Each sample takes about 35 minutes of CPU, so the full 30 at both corners were not run in
this version and stand in `signoff/pending`. The tables were printed by `benches/summarise.py`
from the run folders.

At slow_cold, samples 1 to 7: the first two from that target, the next five from a later
`signoff sim closure/channel.toml calibrate --corner slow_cold --samples 30 -j 8` on the same
commit, stopped after its first eight runs had finished for lack of time (samples 8 to 30 were not
run). The last column is the peak IENV from DONE to DONE + 10 ms.

| Sample | fc_err_pct | code | half | repeats | t_done_ms | IENV after DONE (nA) | Status |
|---|---|---|---|---|---|---|---|
| 1 | -0.9374 | 24 | 1 | 0 | 39.6271 | 0.0229 | met |
| 2 | -0.3303 | 24 | 0 | 0 | 39.6271 | 0.0194 | met |
| 3 | -0.5427 | 20 | 1 | 0 | 39.6271 | 0.0192 | met |
| 4 | -0.8415 | 23 | 1 | 0 | 39.6271 | 0.0186 | met |
| 5 | -0.7407 | 20 | 1 | 0 | 39.6271 | 0.0130 | met |
| 6 | 0.0260 | 23 | 1 | 0 | 39.6271 | 0.0180 | met |
| 7 | -0.3559 | 20 | 1 | 0 | 39.6271 | 0.0129 | met |

0 of 7 samples missed

At fast_hot:

| Sample | fc_err_pct | code | half | repeats | t_done_ms | Status |
|---|---|---|---|---|---|---|
| 1 | 0.0815 | 40 | 1 | 0 | 39.6271 | met |
| 2 | -0.1139 | 39 | 1 | 0 | 39.6271 | met |

0 of 2 samples missed

No sample repeated its pass pair, and DONE rose at 39.627 ms in each. The five later slow_cold
samples (3 to 7) also stayed within 0.85 %, without a repeat, and their IENV after DONE within
0.023 nA. The runs without mismatch of
the same targets gave -0.72 % (code 19 and the half unit) at slow_cold and -0.53 % (code 34 and
the half unit) at fast_hot. The peak IENV from DONE to DONE + 10 ms was 0.023 and 0.019 nA in the
slow_cold samples and 0.110 and 0.095 nA in the fast_hot samples, below the rows' limits at those
corners (0.0783 and 0.1743 nA). The same four samples with the earlier search, whose passes ran
one after the other (2026-12-20), found the same settings.

## Steady tone during calibration

`make sound-case` runs calibrate at tt with a steady tone at fc, 3.82 nA at MIC, 20 dB below the
fundamental of the 30 nA tone pair and in quadrature with it, where it moves the strobe's reading
most. On 2026-12-21, with the search that shares each bit between the passes, it gave fc -0.047 %
(code 24, no half unit, no repeat, DONE at 39.566 ms), the same setting as without the tone. Its
IENV after DONE (1.055 nA) is the steady tone itself, which plays on, so the IENV rows do not
apply to this run.
