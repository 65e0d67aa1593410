"""Envelope rise time after a tone at fc steps from 30 to 10 dB below its 3% THD amplitude."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure
import timing
from selection import SELECTED

# the step's windows and the tone's run before cal_en falls last as many tone periods in every channel
SCALE = SELECTED.scale
BEFORE = 4e-3 * SCALE
AFTER = 6e-3 * SCALE
LOAD_OHM = channel.IENV_LOAD_OHM

# end of calibration: tone and comparator loads on, then cal_en falls and hold follows after the hold phase
TONE_HZ = timing.CLOCK_HZ / timing.TONE_CLOCKS
TONE_ON = 10e-3 * SCALE
HOLD_AFTER = timing.HOLD_PERIODS * timing.PERIOD
WATCH = 10e-3
EDGE = 2e-9


def release_controls(code):
    """A fixed dac setting, with tone, cal_en and hold driven as the logic drives them when calibration ends."""
    period = 1 / TONE_HZ
    waves = {
        "tone": f"pulse(0 {{vdd}} {period / 2:.9g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:.9g} {period:.9g})",
        "cal_en": f"pwl(0 {{vdd}} {TONE_ON:.9g} {{vdd}} {TONE_ON + EDGE:.9g} 0)",
        "hold": f"pwl(0 {{vdd}} {TONE_ON + HOLD_AFTER:.9g} {{vdd}} {TONE_ON + HOLD_AFTER + EDGE:.9g} 0)",
    }
    lines = []
    for line in channel.fixed_controls(code):
        name = line.split()[0][1:-3] if line.startswith("v") else None
        if name in waves:
            line = f"v{name}_in {name}_in 0 {waves[name]}"
        lines.append(line)
    return lines


BAND_B_CURRENT = "@m.xchan.xfilter.xoutput.xmxb.msky130_fd_pr__pfet_01v8[id]"


def release(code):
    """Band_b's peak deviation over its mean before cal_en falls, and the largest IENV (A) after hold falls."""
    release = TONE_ON + HOLD_AFTER
    window = 8 / TONE_HZ
    lines = channel.includes() + channel.surroundings(mic_source="dc 0") + release_controls(code) + \
        channel.channel_instance() + [
            ".control",
            f"save v(ienv) {BAND_B_CURRENT}",
            f"tran 5u {release + WATCH:.9g}",
            f"meas tran band_mean avg {BAND_B_CURRENT} from={TONE_ON - window:.9g} to={TONE_ON:.9g}",
            f"meas tran band_high max {BAND_B_CURRENT} from={TONE_ON - window:.9g} to={TONE_ON:.9g}",
            f"meas tran band_low min {BAND_B_CURRENT} from={TONE_ON - window:.9g} to={TONE_ON:.9g}",
            f"meas tran ienv_release max v(ienv) from={release:.9g} to={release + WATCH:.9g}",
            ".endc",
        ]
    text = channel.run("envelope_release.sp", lines)
    mean = channel.value(text, "band_mean")
    swing = max(channel.value(text, "band_high") - mean, mean - channel.value(text, "band_low")) / mean
    return abs(swing), channel.value(text, "ienv_release") / LOAD_OHM


def main():
    code, (fc, _) = channel.nearest_code("envelope")
    amplitude, _ = channel.thd_amplitude("envelope", code, fc)
    low = amplitude * 10 ** (-30 / 20)
    high = amplitude * 10 ** (-10 / 20)
    pieces = [(0, low), (BEFORE, low), (BEFORE + 1e-7, high)]
    data = channel.tone_run("envelope_step", code, fc, pieces, BEFORE + AFTER, step=f"{2 * SCALE}u", save=("v(ienv)",))
    current = data["v(ienv)"] / LOAD_OHM
    rise = measure.t90(data["time"], current, BEFORE, (BEFORE + AFTER - 1e-3, BEFORE + AFTER))
    print(f"t90_ms = {rise * 1e3:.4f}")
    print(f"ienv_low_na = {current[data['time'] < BEFORE][-1] * 1e9:.4f}")
    print(f"ienv_high_na = {current[-1] * 1e9:.4f}")
    print(f"input_amplitude_na = {amplitude * 1e9:.4f}")
    print(f"code = {code}")
    swing, peak = release(code)
    print(f"tone_swing = {swing:.4f}")
    print(f"ienv_release_peak_na = {peak * 1e9:.4f}")


if __name__ == "__main__":
    main()
