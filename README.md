# analogbandchannel

analogbandchannel is a hard macro for a SKY130 microcontroller: one always-on band channel of a
silicon-cochlea spectrum analyser. A MEMS microphone's signal current enters a class-A PMOS diode,
passes a Q = 4 log-domain resonant low-pass whose centre frequency calibrates itself at start-up to
4.096 kHz (CLK/8), and leaves as a band envelope current for wake-on-sound. The MCU reads the
envelope current IENV, the 6-bit code and a done flag.

```
                 IREF 50 nA
                     |
                 abc_bias ------ unit currents to every block
                     |
 MIC --+-- abc_input --vin--> abc_filter --band_a--> abc_envelope --> IENV
       |      ^ tone             ^     |  band_b         | mean   ^ hold
       |      |                idac    +---------> abc_comparator <-+
       |      |                  |                   |     ^
       |      |               abc_dac <-code, half   cmp   strobe
       |      |                  ^                   |     |
 CLK, RST_N --> abc_calibration (SystemVerilog) --> tone, strobe, cal_en, hold, trim, half, CODE[5:0], DONE
```

The filter core is the pre-biased log-domain low-pass of the silicon-cochlea thesis (chapter "High-Q
Low Power Wide Dynamic Range Log-Domain Filter Design"), synthesised from its state-space equations
in subthreshold NMOS with two matched 30 pF MIM state capacitors. The calibration logic is
phase-quadrature tuning: a square tone at CLK/8 enters MIC, and a successive approximation on the
DAC places the zero crossing of the band current two clocks after the tone's rising edge. The
comparator, a preamplifier ahead of a StrongARM, is strobed twice per tone period, and the logic
trims the reference diode of the comparison until the two reads of a period disagree, so the
comparison's own offset drops out of the search.

The core of the filter (abc_filter_core, 500.8 x 200.6 um) is drawn by a Magic script from the kit's
device generators, with its exponential devices in common-centroid rows with dummies and its eight
MIM units of the state capacitors in one common-centroid array. Every row of the channel
simulates its extracted netlist; the other blocks are schematics.

## Results

Figures of the `signoff run` of commit f211155 in `.ci/run` on a clean clone with an empty HOME
(2026-12-22, exit 0), over the corners tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, 0 C, low MIM) and
fast_hot (ff, 1.95 V, 70 C, high MIM). Every transistor figure comes from the extracted layout of
the filter core with the other blocks as schematics. The worst corner is named, and mismatch rows
use 30 fixed-seed samples. The model row compares the real-number model with the transistors at
the same corner, and the logic rows come from Icarus and the OpenROAD flow. The verdict was
SIGNOFF OPEN: every locked row of the specification is met, and what stays open is listed in
`signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Calibrated fc error, typical corner, calibrated at that corner | -5 to 5 % | 0.61 % | tt | met |
| Calibrated fc error, every corner, calibrated at that corner | -5 to 5 % | 1.02 % | slow_cold | met |
| Q at the code nearest 4.096 kHz | 3.2 to 4.8 | 3.87 | fast_hot | met, extracted |
| Dynamic range at 3 % THD | at least 45 dB | 46.12 dB | slow_cold | met, extracted, 1.12 dB of margin |
| Q sigma over mean, mismatch | at most 8 % | 4.02 % | slow_cold | met |
| fc at code 2, mismatch | at most 4096 Hz | 3201 Hz | slow_cold | met |
| fc at code 61, mismatch | at least 4096 Hz | 5671 Hz | slow_cold | met |
| Envelope t90 after a 20 dB tone step | at most 3 ms | 1.67 ms | fast_hot | met |
| Supply power after calibration, with the logic's 4 nW | at most 1.5 uW | 1.01 uW | tt | met |
| Smallest loop phase margin, hold high and low | at least 45 deg | 56.1 deg | slow_cold | met |
| Model gain error at five tones | at most 1 dB | 0.157 dB | slow_cold | met, model against extracted |
| Logic bench failures, unknown bits after reset | 0, 0 | 0, 0 | Icarus | met |
| Logic flow: routing violations | 0 | 0 | OpenROAD | met |
| Logic flow: setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 0.084 ns (hold, fast) | OpenROAD | met |
| fc at code 61, mismatch, fast and hot (project row) | at least 4096 Hz | 4614 Hz | fast_hot | met |
| Comparator resolution for 1 % of the band mean (project row) | at most 200 ns | 21.6 ns | slow_cold | met |
| Reference's ripple in quadrature, on the comparator's mean load (project row) | at most 0.5 % | 0.45 % | fast_hot | met |
| Binary group against its separate units (project row) | at most 0.2 % | 0.0000 % | every corner | met |
| Comparison offset, typical (project row) | at most 3 % | 0.53 % | tt | met |
| Comparison offset, mismatch (project rows) | at most 3 % | 1.38 %, 1.47 % | slow_cold, fast_hot | met |
| IENV in silence, mismatch (project rows) | at most 0.0783, 0.1732 nA | 0.025, 0.108 nA | slow_cold, fast_hot | met |
| Peak IENV over 10 ms after hold falls, mismatch (project rows) | at most 0.0783, 0.1732 nA | 0.025, 0.108 nA | slow_cold, fast_hot | met |
| Peak IENV from DONE to DONE + 10 ms (project rows) | at most 0.1371, 0.0783, 0.1732 nA | 0.050, 0.028, 0.104 nA | tt, slow_cold, fast_hot | met |
| Output expander gm UT / ID (project row) | at least 0.70 | 0.598 | slow_cold | missed (listed) |
| Logic power after DONE (project row) | at most 4 nW | 2.99 nW | tt Liberty | met |
| Smallest loop phase margin at ss, 1.95 V, 0 C, hold high and low (`signoff/crossing.toml`) | at least 45 deg | 53.7 deg | crossing | met |
| Dynamic range, stretch | at least 55 dB | 46.12 dB | slow_cold | missed (stretch) |
| Supply power, stretch | at most 0.8 uW | 1.01 uW | tt | missed (stretch) |

The calibration set code 24 plus the half unit at tt, 20 plus the half unit at slow_cold and 35
plus the half unit at fast_hot, without a repeat, and raised DONE 39.63 ms after the supply ramp
began (reset released at 0.5 ms). The trim held mid scale until its start and stood at 32, 32 and
31 when the search began. Each binary group of the DAC and of the comparator is one instance of
its unit with m = k and mult = k, which carries its units' current at every corner. The dynamic
range takes its noise from .noise, because ngspice has no periodic noise analysis and its devices
are silent in transient; after calibration nothing in the channel is clocked. The logic bench
tolerates a comparison offset of 0.24 of the band mean with the trim unit of 1/136 of the mean
load, keeps all 44 cases of a steady sound within 5 %, whose band current is a quarter of the band
mean, swept from 0 to 1 kHz above the tone, and ends
all 12 of its runs with a comparison that reads noise at code 0.

The loops bench measures every envelope loop in silence at the code nearest 4.096 kHz, with hold
high as through calibration and with hold low as after DONE, besides the signal points. While hold
is high the peak detector's output device is a diode on its capacitor, so no amplifier loop is
left there (largest loop gain 0.006); with hold low the peak loop keeps 56.1 degrees at slow_cold
and 53.7 at the crossing. The offset rows hold in every sample of the present mismatch draws, but
the six trim bits reach only about three spreads of the raw offset, and a chip of earlier draws
ran its trim to 63 and missed 3 % (design notes).

The drawn core passes its own `signoff run signoff/abc_filter_core.toml` with SIGNOFF PASS: no DRC
error in KLayout or Magic, LVS matched by netgen, and Q of the core alone between 3.56 and 4.20 over
30 samples at each corner. `signoff/crossing.toml` keeps the one crossing of the specification's
ranges that once missed a row, and ended SIGNOFF PASS. The corner closure (`make crossings`,
`make calibrate-mismatch`, `make sound-case`, `make convergence`) is recorded in the Corner
closure, and the analogbandchannel datasheet holds the curves and the electrical characteristics;
both are under `doc/`. On 67b26b8, before the mean copy's switch moved the mismatch draws, `make
calibrate-mismatch` calibrated all 60 samples within
-0.22 to +1.90 % without a repeat, and `make convergence` (its offsets rerun after a wall-clock
time-out) found every calibrate and offset figure at the CI numerics within its tolerance of the
reference, the calibrations to the printed digit.

The `.ci/run` of f211155 took 35.2 minutes on 8 cores and 14,135 s of CPU (13,581 s user and
553 s system, printed by `.ci/run`), alone on the machine, against an aim of 30 minutes and
12,000 s. In that run calibrate took 484 to 535 s of transient CPU a corner, within its budget of
600 s, and each offset sample 83 to 111 s, plus 15 to 20 s for its short transient with the probe
off, against 60 s. The clocked benches run at reltol 1e-4 and trtol 1: at looser settings the step
control sometimes took the StrongARM's whole integration in one step and a strobe read the wrong
way (design notes). The machine's speed varies by about a third between runs (44.9 minutes and
18,624 s for ae56f2f). The overrun stands in `signoff/pending`.

## The bank

The bank is the macro's next step: two channels one octave apart on one microphone, one IREF and
one calibration FSM. Channel A is the channel above (CLK/8, 4.096 kHz) and channel B lies at
CLK/16, 2.048 kHz. Channel B is built from channel A's leaves. Its DAC unit is half of A's, so fc
halves at every code while Q, set by unit ratios, holds, and its mean tracker has two capacitor
units, so its corner stays at fc/37. abc_input_b adds a second half-size copy of the MIC diode's
current for channel B's filter, and abc_bias_bank hands out both channels' units. The logic is
rtl/abc_calibration.sv with CHANNELS = 2: it calibrates A and then B with the same search, B from
A's code over 16 codes, and raises DONE once after both. The top is spice/abc_bank.spice.

```
 MIC --[abc_input]--+-- copy A --> abc_dac, abc_filter, abc_envelope, abc_comparator --> IENV_A
  ^ tone            +-[abc_input_b]-- copy B --> abc_dac, abc_filter, abc_envelope (two mean caps), abc_comparator --> IENV_B
 IREF --[abc_bias_bank]-- units to both; B's DAC unit is half of A's
 CLK, RST_N --> [abc_calibration, CHANNELS = 2] --> tone, strobe, trim (shared); cal_en_a, cal_en_b; hold; CODE_A, HALF_A, CODE_B, HALF_B, DONE
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS, MIC, IREF, CLK, RST_N | as the single channel | |
| IENV_A, IENV_B | out | envelope currents of channels A and B, valid when DONE is high |
| CODE_A[5:0], CODE_B[5:0], DONE | out | calibrated codes; DONE after both channels |

The bank's calibrate is the project's longest run. At tt it took 2,208 s of ngspice CPU against the
1,500 s that it may spend, about 44 CPU-s per simulated ms through channel A's search, so the bank
is not part of CI. `signoff/bank.toml` holds the logic bench of the bank, which CI runs, and
`closure/bank.toml` adds the bank's calibrate, its per-block power and every bench of channel B,
which `make bank-calibrate` and `make bank-benches` run outside CI. Figures of those runs on
06be1e0 (2026-12-22), schematic blocks around the extracted filter core, with channel B's benches
on channel B alone. They predate the peak detector's diode reset and slower release, and were not
run again since:

| Figure | Channel A | Channel B |
|---|---|---|
| calibrated fc at tt, code | 4120.8 Hz (+0.61 %), 24 and the half unit | 2056.3 Hz (+0.41 %), 22 |
| DONE at tt, no repeat, from the supply ramp (reset released at 0.5 ms) | 78.69 ms | |
| power after DONE at tt, both channels and the logic | 1.544 uW (the bank's own row is 3.0 uW; 1.5 uW was not reached) | |
| Q, worst corner | | 3.99 (fast_hot) |
| dr at 3 % THD, worst corner | | 45.66 dB (slow_cold) |
| envelope t90, worst corner | | 2.26 ms (fast_hot) |
| comparison offset, 30 samples at each extreme | | sample 7 missed (3.36 % at slow_cold, 3.39 % at fast_hot, trim at 63); the other 29 at most 0.74 and 1.19 % |

The bank's logic bench (Icarus, CHANNELS = 2 around two channel models) ends with no failure and
no unknown output after reset; DONE rises 2,563 clocks (78.22 ms) after reset without a repeat and
6,147 clocks (187.59 ms) with two repeats in each channel, and at most 7,171 clocks (218.84 ms) when
channel B falls back to full rounds. The design notes keep the per-block power table and the three
attempts to reach 1.5 uW.

## Use

Two commands do everything on a fresh machine of the project's kind. The first runs every bench of
the channel once at the typical corner, without mismatch, and prints its figures:

    make channel

The second builds everything from source (the project's Python environment, the logic's d_cosim
libraries and the layout of the core), runs the tests of the measurement code and the behavioural
calibration case, runs `signoff run` on every configuration in `signoff/` and prints
`signoff/pending`. `.ci/run` calls it and prints its wall and CPU time:

    make check

Three more targets run longer cases outside CI: `make crossings` runs the shortest bench of each
block once at every crossing of the supply, temperature, process and MIM ranges, `make
calibrate-mismatch` runs calibrate with 30 fixed-seed samples at slow_cold and at fast_hot
(`SAMPLES=N` runs the first N), and `make sound-case` runs calibrate at tt with a steady tone at fc
20 dB below the calibration tone. `make convergence` runs calibrate and offset at the CI numerics
and at a reference (reltol 1e-4, 0.2 us steps, trtol 1) on the same chips and compares them. `make flow` runs the logic alone through the kit's OpenROAD flow,
and `make sound-case-analytic` the logic against an analytic channel with a steady sound 43 Hz off
the tone. `make bank-calibrate` runs the bank's calibrate and its per-block power at tt, and `make
bank-benches` every bench of channel B at every corner, its mismatch rows with 30 samples.

`signoff` is the project's sign-off command and a tool the project needs; it is installed on the
machine and is not part of this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its
reason.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V, 0 to 70 C |
| MIC | in | microphone current into the input PMOS diode |
| IREF | in | 50 nA reference, sunk by the macro |
| CLK | in | 32.768 kHz |
| RST_N | in | active low; calibration starts when it is released |
| IENV | out | envelope current, sourced, compliance 0 to VDD - 0.4 V, valid when DONE is high |
| CODE[5:0], DONE | out | calibrated DAC code and done flag |

The circuits are hand-written SPICE in `spice/`, one block a file, and the layout script of the
core is in `layout/`. The benches are in `benches/`, the calibration logic and its d_cosim wrapper
in `rtl/`, the real-number model of the channel in `model/`, the logic's flow settings in `flow/`,
the project's tests in `tests/` (planted faults in `tests/faults/`), the closure configurations of
the channel and the bank in `closure/`, and the datasheet, design review, design notes and closure records in `doc/`.
