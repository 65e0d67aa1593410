# analogbandchannel datasheet

analogbandchannel is one always-on band channel of a silicon-cochlea spectrum analyser, a hard
macro for a SKY130 microcontroller. The signal current of a MEMS microphone enters a class-A PMOS
diode, passes a second-order log-domain resonant low-pass with a Q of 4, and is full-wave rectified
and peak-detected into an envelope current (IENV) that the MCU compares against its own threshold
for wake-on-sound. At start-up the channel tunes its centre frequency fc to CLK/8 = 4.096 kHz by
itself and reports the 6-bit code it found with a done flag. Supply is 1.5 to 1.95 V over 0 to
70 C.

## Block diagram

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
 CLK, RST_N --> abc_calibration --> tone, strobe, cal_en, hold, trim, half, CODE[5:0], DONE
```

| Block | Function |
|---|---|
| abc_bias | mirrors IREF into the unit currents of every block |
| abc_input | class-A PMOS diode at MIC (120 nA), its copy into the filter, and the switched tone pair |
| abc_dac | 6-bit binary-weighted current DAC on a base of 32 units, plus a half unit |
| abc_filter | pre-biased log-domain low-pass in subthreshold NMOS, two 30 pF MIM state capacitors, and its output expander with two band copies |
| abc_envelope | mean tracker, full-wave rectifier with a balance loop, peak detector and IENV output mirror |
| abc_comparator | diode-connected loads for the band and for a mirrored copy of its mean with a 6-bit trim, a preamplifier enabled by cal_en and a StrongARM with a NOR latch |
| abc_calibration | calibration state machine, synthesised on sky130_fd_sc_hd, clock gated after DONE |

Q is set by a 4:1 ratio of unit devices that carry the time-constant and damping currents, both
mirrored from the DAC output, so it holds as the code moves. fc follows the DAC current, so
fc = fc_unit (N_base + code + half/2) with N_base near 32.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V |
| MIC | in | microphone signal current into the input PMOS diode node |
| IREF | in | 50 nA reference current, sunk by the macro |
| CLK | in | 32.768 kHz clock |
| RST_N | in | active-low reset; calibration starts when it is released |
| IENV | out | envelope current, sourced, compliance 0 to VDD - 0.4 V, valid while DONE is high |
| CODE[5:0] | out | calibrated DAC code |
| DONE | out | calibration finished; IENV is valid |

CODE and DONE are standard-cell outputs of the VDD domain.

## Calibration

Calibration is phase-quadrature tuning. The logic drives a square tone at CLK/8 into MIC through
the tone pair, which sinks the tone current in one half period and sources it in the other. A
second-order low-pass lags 90 degrees at resonance, so at fc the band current crosses its mean two
clocks after the tone's rising edge. The comparator is strobed there and half a tone period later,
and the logic runs a successive approximation on the DAC from the MSB.

After RST_N is released, a two-flop synchroniser lets the logic leave reset on the second
rising CLK edge. The logic raises cal_en and hold and lets the filter and the mean copy settle for
32 tone periods. The reference trim holds at mid for the first 16 of them and then tracks. The
comparator is strobed two clocks after each rising tone edge (phase 2) and two clocks after each
falling one (phase 6), for two clocks each, and only while the trim or the search reads it. The
trim moves the reference whenever both reads of a period agree, by one unit (1/136 of the mean
load, about 0.74 % of the mean) at first and by twice the last step while it keeps moving the
same way, up to 8 units. The search then decides the six bits from the
MSB. Each bit takes 16 tone periods, 8 for pass a and 8 for pass b, whose tone and decision sense
are inverted, and the order of the two slots turns with every bit (a b, b a, a b) so that a steady
sound near the tone cancels between them. The logic bench holds this for a sound whose band current
is a quarter of the band mean, 0 to 1 kHz above the tone. A period votes only when its two reads disagree, and
the first two periods of a slot do not vote while the filter settles. If the codes of the two
passes differ by more than 2, the search repeats, at most twice; after the last repeat the two
passes are averaged even if they still differ, because a steady sound at the tone pushes them apart
and their mean cancels it. The search ends at code 0 when it cannot be trusted: when a pass of the
last round had no bit with 5 or more net votes (a comparison that never votes, or one that reads
noise), or when a trim move in the last bit was cut short by its rail (an offset beyond the trim's
range). A trim that settled at a rail is not a failure.

| Phase | Length | cal_en | hold | Tone and strobes |
|---|---|---|---|---|
| Reset release | 3 clocks | low | low | off |
| Settle | 32 tone periods (7.81 ms) | high | high | running; strobes and trim in the last 16 |
| Search | 6 bits of 16 tone periods (23.44 ms), plus 23.44 ms for each repeat | high | high | running, pass b inverted |
| Hold | 32 tone periods (7.81 ms) | low | high | off |
| Done | until reset | low | low | off, clock gated |

The half unit places the final setting at (c1 + c2 + 1)/2 codes, which centres the quantisation
error at plus or minus half a code. A code of 0 or 63 at DONE tells the MCU that 4.096 kHz lay
outside the DAC's reach. After DONE the logic's clock is gated and the channel carries no clocked
circuit.

The code holds fc within the specification's 5 % at the supply and temperature at which
calibration ran. It does not follow later changes of either, so RST_N must be pulsed to calibrate
again after the supply or the temperature has moved.

![Calibration at tt](calibration.png)

Calibration at tt in the sign-off run (calibrate bench, extracted core, logic in d_cosim). The supply ramps over 0.2 ms and RST_N is released at 0.5 ms. The upper plot shows the DAC setting, the reference trim and cal_en, and the lower one IENV and DONE.

## Electrical characteristics

Figures of the sign-off run of commit f211155 (`signoff run signoff/channel.toml` in `.ci/run` on
a clean clone, 2026-12-22) over tt (1.8 V, 27 C), slow_cold (ss, 1.5 V, 0 C, low MIM) and fast_hot
(ff, 1.95 V, 70 C, high MIM), unless a row names another source. Transistor figures come from the
extracted layout of the filter core with the other blocks as schematics. Mismatch figures cover 30
fixed-seed samples.

| Parameter | Conditions | Min | tt | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply voltage | | 1.5 | 1.8 | 1.95 | V | |
| Temperature | | 0 | 27 | 70 | C | |
| IREF | sunk, source resistance at least 10 GOhm | | 50 | | nA | |
| Calibrated fc error from 4.096 kHz | every corner, calibrated at that corner | 0.61 | 0.61 | 1.02 | % | extracted core |
| Calibrated fc error, mismatch | 30 samples at slow_cold and 30 at fast_hot | -0.22 | | 1.90 | % | extracted core, `make calibrate-mismatch` on 67b26b8, before the mean copy's switch moved the draws, Corner closure, Calibration in mismatch |
| Calibration time, RST_N release to DONE | no repeat | | 39.13 | 86.0 | ms | logic; max with two repeats |
| fc per DAC unit, fc_unit | tt | | 70.6 | | Hz | model bench fit |
| DAC base, N_base | tt | | 34.6 | | units | model bench fit |
| Q | code nearest 4.096 kHz | 3.87 | 3.98 | 4.02 | | extracted core |
| Q sigma over mean | slow_cold, mismatch | | | 4.02 | % | extracted core |
| fc at code 2 | slow_cold, mismatch | | | 3201 | Hz | extracted core |
| fc at code 61 | slow_cold and fast_hot, mismatch | 4614 | | | Hz | extracted core |
| Input amplitude at 3 % THD | tone at fc | 57.4 | 60.0 | 64.4 | nA | extracted core |
| Dynamic range | 3 % THD over noise from 100 Hz to 20 kHz | 46.12 | 47.20 | | dB | extracted core, noise from .noise |
| Envelope t90 | tone at fc steps from 30 to 10 dB below 3 % THD | 1.11 | 1.39 | 1.67 | ms | extracted core |
| Envelope release time constant | every corner | 36.8 | 49.0 | 49.0 | ms | model bench fit |
| IENV, weak tone | 30 dB below 3 % THD | 0.199 | 0.274 | 0.346 | nA | extracted core |
| IENV in silence | mismatch, slow_cold and fast_hot | | | 0.108 | nA | extracted core |
| IENV peak from DONE to DONE + 10 ms | every corner | | 0.050 | 0.104 | nA | extracted core |
| Supply power after DONE | quiet input, with the logic | 0.75 | 1.01 | 1.22 | uW | extracted core and flow |
| Logic power after DONE | clock gated, tt Liberty | | 2.99 | | nW | flow |
| Smallest loop phase margin | every loop and corner, hold high and low | 56.1 | 59.0 | | deg | extracted core |
| Model gain error | fc/2 to 2 fc, five tones | | 0.121 | 0.157 | dB | model against extracted core |
| Comparison offset after trim | tone running | | 0.53 | 1.47 | % of band mean | extracted core; max over mismatch |
| Comparator resolution, 1 % of the band mean | either sign | 9.9 | 11.8 | 21.6 | ns | comparator alone, schematic |
| Reference's ripple in quadrature, on the comparator's mean load | tone running | 0.30 | 0.37 | 0.45 | % of band mean | extracted core |
| Binary group's current against its separate units | same bias, every group | | | 0.0000 | % | schematic |
| Filter core area | | | 500.8 x 200.6 | | um | layout |

The min and max columns give the extremes over the corners. Power is the supply current over the
last millisecond of the calibrate run times VDD, plus the flow's bound of 4 nW for the logic.

## Typical curves

The curves were drawn by `doc/datasheet_plots.py` from the run folders of the sign-off run of
f211155.

![Band response at the calibrated code](response.png)

Band current over MIC current at the code nearest 4.096 kHz at each corner (ac bench, extracted core, sign-off run).

![fc against code](fc_code.png)

fc before calibration at the codes that the ac and model benches simulated at each corner (sign-off run, extracted core).

![Envelope step](envelope_step.png)

IENV when a tone at fc steps from 30 to 10 dB below its 3 % THD amplitude at 4 ms (envelope bench, sign-off run, extracted core). The first millisecond is the start of the weak tone.

## Application notes

**Reference current.** IREF sets every current in the macro, so fc before calibration, Q, power
and the IENV scale all follow it. It must be sunk from a source with at least 10 GOhm of output
resistance, because a 100 MOhm shunt from VDD would add 13 nA (28 %). Its error moves fc by the
same fraction, which calibration removes, but it moves power and the IENV scale with it.

**Microphone.** The microphone's signal current enters MIC, a PMOS diode node at about one V_SG
below VDD. The benches model the microphone as a current source with 2 pF in parallel and 0.5 pF
of pin and routing. The class-A diode carries 120 nA, so the input stays linear up to about 60 nA
of signal amplitude at fc (3 % THD at 57 to 64 nA over the corners). More shunt capacitance lowers
the MIC pole, which lies above 20 fc at the trough of the 3 % THD tone with 2.5 pF. The phase that
this pole adds at fc is absorbed by the calibration, because the tone enters at MIC.

**Reading IENV.** IENV is sourced and must see a load between 0 V and VDD - 0.4 V. The benches
load it with 2 pF in parallel with 10 MOhm, which gives a voltage of 10 mV per nA. It rises
within about 2 ms after a tone at fc steps up by 20 dB and falls with a release time of 37 to
49 ms. In silence it stays below about 0.11 nA in every mismatch sample. It should be read only
while DONE is high. While hold is high, through calibration and for 32 tone periods after it, the
peak detector's output device is a diode on its capacitor, so IENV follows the rectified
calibration tone (up to about 35 nA at tt) and then falls to the quiet level. From DONE on it
stays near that level (at most 0.104 nA over the next 10 ms).

**Start-up.** Every current is mirrored from IREF, so no block has a zero-current state to escape.
RST_N should be held low until VDD and IREF have settled. It is asserted asynchronously and
released through a two-flop synchroniser on CLK, so its release may come at any time.

## Layout

![Layout of the filter core](abc_filter_core.png)

The filter core (abc_filter_core) is drawn by a Magic script from the kit's device generators and
measures 500.8 x 200.6 um. Its exponential devices lie in common-centroid rows with dummies, and
its two 30 pF state capacitors are eight cap_mim_m3_1 units in one common-centroid array. The
other blocks are schematics in this version.
