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

`make calibrate-mismatch` runs calibrate with the 30 fixed-seed samples of the row fc_cal_mismatch
at slow_cold and fast_hot, side by side (4 cores each). The whole circuit starts from a VDD ramp
with its logic in d_cosim, the filter core is its extracted layout and the other blocks are
schematics, and the .ac of the setting found runs on the same chip (the same cells in the same
order). The tables were printed by `benches/summarise.py` from the run folders.

### On the circuit of 67b26b8

`make calibrate-mismatch` on commit 67b26b8 (binary groups as their unit's copies, the
preamplifier's bias from the mean alone, trtol 1), 2026-12-21, 23:30 to 01:38, the first hour beside
the clean-clone CI at the lowest scheduling priority. All 60 samples set fc within -0.22 to +1.90 %
of 4.096 kHz at slow_cold (codes 13 to 26) and +0.67 to +1.77 % at fast_hot (codes 27 to 42),
none with a repeat, and DONE rose at 39.627 ms in each. The runs without mismatch gave +1.02 % at slow_cold and +0.71 % at fast_hot, as
in CI. The peak IENV from DONE to DONE + 10 ms stayed within 0.026 nA at slow_cold and 0.117 nA at
fast_hot (rows 0.0783 and 0.1743 nA), and the trim stood at 24 to 32 and at 16 to 43 when the
search began. Each sample took 477 to 3,084 s of transient CPU, the longest while CI shared the
machine. The target itself ended with an error before its summaries, because a signoff sim run exited
non-zero; the only rows either run printed as missed were rows that `--corner` had moved to a
corner not theirs (ienv_after_done_slow at fast_hot, power_stretch). The summaries were printed
with the recipe's own commands, and the recipe now waits for both runs and lets the summaries,
which fail on a sample without a figure, judge them.

At slow_cold:

| Sample | fc_err_pct | code | half | repeats | t_done_ms | Status |
|---|---|---|---|---|---|---|
| 1 | 1.0364 | 18 | 1 | 0 | 39.6271 | met |
| 2 | 0.5729 | 21 | 1 | 0 | 39.6271 | met |
| 3 | 1.1172 | 19 | 1 | 0 | 39.6271 | met |
| 4 | 0.8677 | 16 | 1 | 0 | 39.6271 | met |
| 5 | 0.8584 | 22 | 0 | 0 | 39.6271 | met |
| 6 | 1.4509 | 19 | 1 | 0 | 39.6271 | met |
| 7 | 0.5155 | 21 | 1 | 0 | 39.6271 | met |
| 8 | 1.2888 | 26 | 1 | 0 | 39.6271 | met |
| 9 | 0.5403 | 24 | 0 | 0 | 39.6271 | met |
| 10 | -0.0857 | 19 | 1 | 0 | 39.6271 | met |
| 11 | 0.3729 | 23 | 1 | 0 | 39.6271 | met |
| 12 | -0.1701 | 19 | 1 | 0 | 39.6271 | met |
| 13 | 0.0084 | 18 | 1 | 0 | 39.6271 | met |
| 14 | -0.2081 | 18 | 1 | 0 | 39.6271 | met |
| 15 | 0.9439 | 20 | 1 | 0 | 39.6271 | met |
| 16 | 0.6758 | 21 | 1 | 0 | 39.6271 | met |
| 17 | 0.9851 | 17 | 0 | 0 | 39.6271 | met |
| 18 | 1.676 | 21 | 1 | 0 | 39.6271 | met |
| 19 | 0.827 | 20 | 1 | 0 | 39.6271 | met |
| 20 | 0.4508 | 17 | 1 | 0 | 39.6271 | met |
| 21 | 0.3913 | 20 | 1 | 0 | 39.6271 | met |
| 22 | 1.4513 | 25 | 1 | 0 | 39.6271 | met |
| 23 | -0.0202 | 25 | 1 | 0 | 39.6271 | met |
| 24 | 0.2358 | 23 | 1 | 0 | 39.6271 | met |
| 25 | 0.7038 | 19 | 0 | 0 | 39.6271 | met |
| 26 | 1.8991 | 13 | 1 | 0 | 39.6271 | met |
| 27 | -0.2169 | 16 | 1 | 0 | 39.6271 | met |
| 28 | 0.6775 | 17 | 1 | 0 | 39.6271 | met |
| 29 | 1.03 | 19 | 1 | 0 | 39.6271 | met |
| 30 | 1.0009 | 21 | 1 | 0 | 39.6271 | met |

0 of 30 samples missed

At fast_hot:

| Sample | fc_err_pct | code | half | repeats | t_done_ms | Status |
|---|---|---|---|---|---|---|
| 1 | 1.3419 | 33 | 1 | 0 | 39.6271 | met |
| 2 | 1.3396 | 37 | 1 | 0 | 39.6271 | met |
| 3 | 0.7236 | 34 | 1 | 0 | 39.6271 | met |
| 4 | 1.0346 | 31 | 1 | 0 | 39.6271 | met |
| 5 | 0.7935 | 37 | 1 | 0 | 39.6271 | met |
| 6 | 1.578 | 34 | 1 | 0 | 39.6271 | met |
| 7 | 1.6813 | 37 | 1 | 0 | 39.6271 | met |
| 8 | 1.0919 | 42 | 1 | 0 | 39.6271 | met |
| 9 | 0.8281 | 40 | 0 | 0 | 39.6271 | met |
| 10 | 1.5388 | 35 | 1 | 0 | 39.6271 | met |
| 11 | 1.3521 | 39 | 1 | 0 | 39.6271 | met |
| 12 | 1.1441 | 35 | 1 | 0 | 39.6271 | met |
| 13 | 1.3932 | 34 | 1 | 0 | 39.6271 | met |
| 14 | 1.3708 | 34 | 1 | 0 | 39.6271 | met |
| 15 | 1.0642 | 35 | 1 | 0 | 39.6271 | met |
| 16 | 1.7662 | 37 | 1 | 0 | 39.6271 | met |
| 17 | 1.2793 | 32 | 1 | 0 | 39.6271 | met |
| 18 | 1.2741 | 36 | 1 | 0 | 39.6271 | met |
| 19 | 1.6069 | 36 | 1 | 0 | 39.6271 | met |
| 20 | 0.7448 | 32 | 1 | 0 | 39.6271 | met |
| 21 | 0.6706 | 35 | 1 | 0 | 39.6271 | met |
| 22 | 1.5863 | 41 | 1 | 0 | 39.6271 | met |
| 23 | 0.7118 | 41 | 1 | 0 | 39.6271 | met |
| 24 | 0.9227 | 39 | 1 | 0 | 39.6271 | met |
| 25 | 1.043 | 34 | 1 | 0 | 39.6271 | met |
| 26 | 1.533 | 27 | 1 | 0 | 39.6271 | met |
| 27 | 1.6673 | 32 | 1 | 0 | 39.6271 | met |
| 28 | 1.1609 | 32 | 1 | 0 | 39.6271 | met |
| 29 | 1.2454 | 34 | 1 | 0 | 39.6271 | met |
| 30 | 0.8054 | 36 | 1 | 0 | 39.6271 | met |

0 of 30 samples missed

### Earlier record, comparator and logic of e50eaaf

The records below were made with the comparator, trim and logic of e50eaaf, before the
preamplifier, the finer trim and the new strobe timing, at about 35 minutes of CPU a sample.

At slow_cold, all 30 samples: `signoff sim closure/channel.toml calibrate --corner slow_cold
--samples 30 -j 8` on a clone of commit e50eaaf (the failure rule of design review D1 and D2),
2026-12-21, 08:41 to 10:41. The last column is the peak IENV from DONE to DONE + 10 ms.

| Sample | fc_err_pct | code | half | repeats | t_done_ms | IENV after DONE (nA) | Status |
|---|---|---|---|---|---|---|---|
| 1 | -0.9374 | 24 | 1 | 0 | 39.6271 | 0.02288 | met |
| 2 | -0.3303 | 24 | 0 | 0 | 39.6271 | 0.01943 | met |
| 3 | -0.5427 | 20 | 1 | 0 | 39.6271 | 0.01923 | met |
| 4 | -0.8415 | 23 | 1 | 0 | 39.6271 | 0.01864 | met |
| 5 | -0.7407 | 20 | 1 | 0 | 39.6271 | 0.01299 | met |
| 6 | 0.026 | 23 | 1 | 0 | 39.6271 | 0.018 | met |
| 7 | -0.3559 | 20 | 1 | 0 | 39.6271 | 0.01293 | met |
| 8 | 0.2583 | 15 | 1 | 0 | 39.6271 | 0.01615 | met |
| 9 | -1.0786 | 17 | 1 | 0 | 39.6271 | 0.01781 | met |
| 10 | -0.2742 | 30 | 0 | 0 | 39.6271 | 0.01169 | met |
| 11 | -1.1319 | 19 | 1 | 0 | 39.6271 | 0.01169 | met |
| 12 | -0.5968 | 20 | 1 | 0 | 39.6271 | 0.02267 | met |
| 13 | -0.4836 | 23 | 1 | 0 | 39.6271 | 0.01326 | met |
| 14 | 0.2805 | 17 | 1 | 0 | 39.6271 | 0.00919 | met |
| 15 | -0.6643 | 18 | 1 | 0 | 39.6271 | 0.01433 | met |
| 16 | -0.9561 | 21 | 1 | 0 | 39.6271 | 0.01711 | met |
| 17 | -1.146 | 22 | 1 | 0 | 39.6271 | 0.01792 | met |
| 18 | -0.4605 | 16 | 1 | 0 | 39.6271 | 0.02495 | met |
| 19 | -1.0775 | 20 | 1 | 0 | 39.6271 | 0.01327 | met |
| 20 | -0.3533 | 14 | 1 | 0 | 39.6271 | 0.02133 | met |
| 21 | -0.5778 | 16 | 1 | 0 | 39.6271 | 0.01648 | met |
| 22 | -0.3177 | 17 | 0 | 0 | 39.6271 | 0.01982 | met |
| 23 | -1.15 | 18 | 1 | 0 | 39.6271 | 0.01091 | met |
| 24 | -0.9943 | 16 | 1 | 0 | 39.6271 | 0.01752 | met |
| 25 | -0.5246 | 20 | 1 | 0 | 39.6271 | 0.01165 | met |
| 26 | -1.1424 | 21 | 1 | 0 | 39.6271 | 0.01901 | met |
| 27 | -0.9803 | 21 | 1 | 0 | 39.6271 | 0.01909 | met |
| 28 | -1.0646 | 24 | 1 | 0 | 39.6271 | 0.01733 | met |
| 29 | -0.6738 | 24 | 1 | 0 | 39.6271 | 0.01288 | met |
| 30 | -1.0327 | 22 | 1 | 0 | 39.6271 | 0.01151 | met |

0 of 30 samples missed

Every sample set fc within -1.15 to +0.28 % of 4.096 kHz, with codes 14 to 30, without a repeat,
and DONE rose at 39.627 ms in each; the run without mismatch gave -0.72 % (code 19 and the half
unit). Samples 1 to 7 give the same figures, to the last digit, as their earlier runs with the
logic of efef865 (2026-12-21), as the failure rule leaves the search of a working calibration
as it was. The peak IENV after DONE stayed within 0.025 nA, against the row's 0.0783 nA at this
corner.

At fast_hot only samples 1 to 7 were run: the first eight runs (the chip without mismatch and
samples 1 to 7) of `signoff sim closure/channel.toml calibrate --corner fast_hot --samples 30 -j 8`
on the same clone of e50eaaf, 2026-12-21, 12:18 to 12:58, which was then stopped for lack of time.
Samples 8 to 30 were not run on that circuit. The figures were read from each
sample's command.log.

| Sample | fc_err_pct | code | half | repeats | t_done_ms | IENV after DONE (nA) | Status |
|---|---|---|---|---|---|---|---|
| 1 | 0.0815 | 40 | 1 | 0 | 39.6271 | 0.10995 | met |
| 2 | -0.1139 | 39 | 1 | 0 | 39.6271 | 0.0945 | met |
| 3 | -0.2184 | 35 | 1 | 0 | 39.6271 | 0.09836 | met |
| 4 | 0.5248 | 39 | 1 | 0 | 39.6271 | 0.09648 | met |
| 5 | 0.1279 | 35 | 1 | 0 | 39.6271 | 0.07148 | met |
| 6 | -0.4724 | 38 | 1 | 0 | 39.6271 | 0.09015 | met |
| 7 | -0.0058 | 35 | 1 | 0 | 39.6271 | 0.07065 | met |

0 of 7 samples missed

The run without mismatch gave -0.53 % (code 34 and the half unit) at fast_hot, as in the sign-off
runs. Samples 1 and 2 repeat the figures of their runs with the logic of efef865 (2026-12-21). The
peak IENV from DONE to DONE + 10 ms stayed within 0.110 nA, below the row's 0.1743 nA at this
corner.

## Steady tone during calibration

`make sound-case` runs calibrate at tt with a steady tone at fc, 3.82 nA at MIC, 20 dB below the
fundamental of the 30 nA tone pair and in quadrature with it, where it moves the strobe's reading
most. On 2026-12-21, with the search that shares each bit between the passes, it gave fc -0.047 %
(code 24, no half unit, no repeat, DONE at 39.566 ms), the same setting as without the tone. Its
IENV after DONE (1.055 nA) is the steady tone itself, which plays on, so the IENV rows do not
apply to this run.

## Convergence

`make convergence` runs calibrate and offset at the CI numerics (reltol 1e-4, trtol 1, 2 us steps)
and at the reference (reltol 1e-4, trtol 1, 0.2 us steps) on the same chips, at tt and on mismatch
samples 1 and 2 at slow_cold (signoff takes no single sample, and the run without mismatch comes
with them), and compares them with `benches/convergence.py`: the setting within half a code, fc
within 0.3 % and offset_pct within one trim unit (0.74 % of the mean).

It ran on commit 67b26b8 on 2026-12-21 from 23:30, beside the clean-clone CI at the lowest
scheduling priority. Its calibrate runs ended; every offset run except the two without mismatch at
slow_cold stopped in its null transient at the bench's 10-minute wall-clock limit while CI held
the cores (design notes, Wall-clock limits under a starved machine), so the target itself exited
with an error. The offsets were rerun after CI with the commands of the target, into their own
folders (`ABC_NUMERICS=ci` and `reference`, `signoff sim closure/channel.toml offset --corner tt
--samples 0` and `--corner slow_cold --samples 2`, build/closure/offset_rerun_*), and
`benches/convergence.py` compared the calibrate folders of the target and the offset folders of the
rerun, each pair by itself. Its tables:

| Bench | Where | Figure | CI | Reference | Difference | Tolerance | Converged |
|---|---|---|---|---|---|---|---|
| calibrate | tt | setting | 24.5 | 24.5 | +0 | 0.5 | yes |
| calibrate | tt | fc_hz | 4121.15 | 4121.15 | +0 | 0.003 | yes |
| calibrate | slow_cold | setting | 20.5 | 20.5 | +0 | 0.5 | yes |
| calibrate | slow_cold | fc_hz | 4137.64 | 4137.64 | +0 | 0.003 | yes |
| calibrate | slow_cold_sample_1 | setting | 18.5 | 18.5 | +0 | 0.5 | yes |
| calibrate | slow_cold_sample_1 | fc_hz | 4138.45 | 4138.45 | +0 | 0.003 | yes |
| calibrate | slow_cold_sample_2 | setting | 21.5 | 21.5 | +0 | 0.5 | yes |
| calibrate | slow_cold_sample_2 | fc_hz | 4119.47 | 4119.47 | +0 | 0.003 | yes |
| offset | tt | offset_pct | 0.6172 | 0.6368 | -0.0196 | 0.7353 | yes |
| offset | slow_cold | offset_pct | 1.0742 | 1.0861 | -0.0119 | 0.7353 | yes |
| offset | slow_cold_sample_1 | offset_pct | 0.1297 | 0.095 | +0.0347 | 0.7353 | yes |
| offset | slow_cold_sample_2 | offset_pct | 0.4625 | 0.4703 | -0.0078 | 0.7353 | yes |

Every figure converged: the calibrations made the same decisions at both numerics and end at the
same setting and the same fc to the printed digit, and the offsets differ by at most 0.035 % of the
mean. The reference took 1,502 to 2,992 s of transient CPU a calibrate and 216 to 235 s an offset
transient; the CPU times of these runs are inflated by the runs sharing the machine (the CI
numerics' calibrates took 550 to 2,484 s in the same runs against 455 to 509 s in CI itself).

## The bank

`make bank-calibrate` and `make bank-benches` on 06be1e0 (2026-12-22), side by side, on the
configuration `closure/bank.toml`, which adds the bank's calibrate, its per-block power and every
bench of channel B to `signoff/bank.toml`. Every figure comes from the extracted filter core with
the other blocks as schematics, and channel B's benches simulate channel B alone.

The bank's calibrate at tt set channel A to code 24 with the half unit (4120.8 Hz, +0.61 %) and
channel B to code 22 (2056.3 Hz, +0.41 %), DONE rose at 78.69 ms without a repeat, and the bank
drew 1.544 uW after DONE, the logic's estimated 8 nW included. Peak IENV after DONE was 0.0330 nA
in both channels. The transient took 2,208 s of ngspice CPU against its budget of 1,500 s, so the
bank stays outside CI. The blocks bench gave 855.4 nA in all at tt: bias 38.2 nA, input 204.3 nA,
channel B's input copy 70.3 nA, filters 272.6 and 162.0 nA, envelopes 53.5 and 53.0 nA,
comparators 0.3 nA each and output buffers 0.8 nA.

| Row of channel B | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Q | 3.2 to 4.8 | 4.10 | 4.15 | 3.99 |
| dr | at least 45 dB | 46.90 | 45.66 | 48.43 |
| envelope t90 | at most 3 ms | 1.73 | 1.68 | 2.26 |
| smallest loop margin | at least 45 deg | 63.3 | 61.4 | 65.5 |
| mean ripple | at most 0.5 % | 0.042 | 0.105 | 0.164 |
| model gain error | at most 1 dB | 0.098 | 0.092 | 0.073 |
| fc at code 2, 30 samples | at most 2048 Hz | | 1145 to 1662 | 925 to 1276 |
| fc at code 61, 30 samples | at least 2048 Hz | | 2962 to 4294 | 2407 to 3291 |
| IENV in silence, 30 samples | half of B's weak tone | | 0.0083 to 0.0214 nA (0.1261) | 0.0476 to 0.1075 nA (0.3016) |
| IENV after hold, 30 samples | half of B's weak tone | | 0.0100 to 0.0272 nA (0.1261) | 0.0503 to 0.1153 nA (0.3016) |
| comparison offset | at most 3 % | 0.009 | 0.020 to 3.356, sample 7 missed | 0.017 to 3.388, sample 7 missed |

In sample 7 the reference trim ran to 63 at both extremes and stayed there: that chip's raw offset
lies beyond the trim's range. The single channel's offset bench on the same draw order gives the
same chip (design notes, Raw offset beyond the trim's range).
