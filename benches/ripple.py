"""Ripple of the comparator's mean copy in quadrature with the calibration tone.

The DAC is held at the code nearest the target, estimated from fc at code 32 as the offset bench
does, and the tone (a square at the target) runs through the macro's own output buffer with
cal_en and hold high and the strobe low, as in the calibration's settle phase. The transient
starts from the operating point with the tone low. The mean copy is the current out of the
envelope's mean pin into the comparator's mean load, and the band current that of the filter's
band_b output into its own load. Both are read at the two strobe instants of every tone period,
two and six clocks after the tone's rising edge.

ripple_pct is the half difference of the mean copy between the early and the late strobe, over
its average across the period, averaged over the last periods of the record. The late strobe is
compared with the average of the early strobes on either side of it, so that the tracker's
settling, a slow drift, drops out to first order. The tracker is still a few percent below the
band mean in that window, which moves the figure by as much in relative terms.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure
import offset

TCLK = 1 / 32768
PERIOD = 8 * TCLK
EARLY_CLOCKS = 2
LATE_CLOCKS = 6
PROBE_CODE = 32
TONE_START = 0.1e-3
SETTLE = 1.5e-3
MEASURED_PERIODS = 4
MEAN_CURRENT = "@m.xchan.xenvelope.xcore.xmy1c.msky130_fd_pr__pfet_01v8[id]"
BAND_B_CURRENT = "@m.xchan.xfilter.xoutput.xmxb.msky130_fd_pr__pfet_01v8[id]"


def rising_edges(time, wave, level):
    """Times at which wave rises through level, linearly interpolated."""
    above = wave > level
    found = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])) for k in found]


def average(time, wave, low, high):
    """Average of wave from low to high by the trapezoid rule."""
    inside = (time > low) & (time < high)
    points = np.concatenate(([low], time[inside], [high]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (high - low))


def quadrature_ripple(time, current, tone, vdd, periods=MEASURED_PERIODS, clock=TCLK):
    """Half difference of current at the early and late strobes over its average across the
    period, as a signed fraction, averaged over the last periods of the record; positive when the
    early strobe reads higher. Returns (ripple, average current over those periods)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    tone = np.asarray(tone, dtype=float)
    if not (len(time) == len(current) == len(tone)) or len(time) < 2:
        raise ValueError("the record's vectors are too short or of unequal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)) or not np.all(np.isfinite(tone)):
        raise ValueError("the record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the record's time does not rise")
    if periods < 1:
        raise ValueError(f"at least one period must be measured, not {periods}")

    period = 8 * clock
    edges = [edge for edge in rising_edges(time, tone, vdd / 2) if edge + period + EARLY_CLOCKS * clock <= time[-1]]
    if len(edges) < periods + 1:
        raise ValueError(f"{len(edges)} complete tone periods in the record, {periods + 1} needed")
    edges = edges[-(periods + 1):]
    for first, second in zip(edges, edges[1:]):
        if abs(second - first - period) > clock / 4:
            raise ValueError(f"tone edges at {first:.6g} and {second:.6g} s are not one period of {period:.6g} s apart")

    ripples = []
    for first, second in zip(edges, edges[1:]):
        early, late, next_early = np.interp([first + EARLY_CLOCKS * clock, first + LATE_CLOCKS * clock,
                                             second + EARLY_CLOCKS * clock], time, current)
        mean = average(time, current, first, second)
        if mean <= 0:
            raise ValueError(f"average current {mean:g} over the period from {first:.6g} s")
        ripples.append(((early + next_early) / 2 - late) / 2 / mean)
    return float(np.mean(ripples)), average(time, current, edges[0], edges[-1])


def controls(code, half, vdd):
    """Held logic outputs through their buffers, the tone's source a square at the target."""
    lines = channel.fixed_controls(code, half, cal_en=1, hold=1)
    tone = f"vtone_in tone_in 0 pulse(0 {vdd:g} {TONE_START:.9g} 2n 2n {PERIOD / 2 - 2e-9:.9g} {PERIOD:.9g})"
    return [tone if line.startswith("vtone_in ") else line for line in lines]


def deck(code, half, vdd, control):
    return channel.includes() + channel.surroundings() + controls(code, half, vdd) + \
        channel.channel_instance() + channel.band_probe() + [".control", *control, ".endc"]


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    channel.run("ripple_search.sp", deck(PROBE_CODE, 0, vdd, channel.band_sweeps("ripple_search")), minutes=5)
    code, half, _, fc = offset.estimate_code(*channel.band_current("ripple_search"))

    stop = TONE_START + SETTLE + (MEASURED_PERIODS + 1.5) * PERIOD
    saved = ["v(tone)", MEAN_CURRENT, BAND_B_CURRENT]
    control = ["save " + " ".join(saved), f"tran 10u {stop:.9g}", "set wr_singlescale", "set wr_vecnames",
               "wrdata ripple_tran.txt " + " ".join(saved), "rusage trantime"]
    channel.run("ripple_tran.sp", deck(code, half, vdd, control), minutes=10)
    data = measure.read_wrdata(channel.folder() / "ripple_tran.txt")
    ripple, mean = quadrature_ripple(data["time"], np.abs(data[MEAN_CURRENT.lower()]), data["v(tone)"], vdd)
    band_ripple, band = quadrature_ripple(data["time"], np.abs(data[BAND_B_CURRENT.lower()]), data["v(tone)"], vdd)

    print(f"ripple_pct = {abs(100 * ripple):.4f}")
    print(f"ripple_signed_pct = {100 * ripple:.4f}")
    print(f"band_mean_na = {band * 1e9:.4f}")
    print(f"mean_copy_na = {mean * 1e9:.4f}")
    print(f"band_quadrature_pct = {100 * band_ripple:.3f}")
    print(f"code = {code}")
    print(f"half = {half}")
    print(f"fc_probe_code_hz = {fc:.2f}")


if __name__ == "__main__":
    main()
