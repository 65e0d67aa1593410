"""Ripple of the comparator's reference in quadrature with the calibration tone.

The DAC is held at the code nearest the target, estimated from fc at code 32 as the offset bench
does, and the tone (a square at the target) runs through the macro's own output buffer with
cal_en and hold high and the strobe low, as in the calibration's settle phase. The transient
starts from the operating point with the tone low. The reference is the current of the
comparator's diode load on the mean node, which follows the node's voltage as the comparison sees
it; the mean copy is the current out of the envelope's mean pin into that node, and the band
current that of the filter's band_b output into its own load. All are read at the two strobe
instants of every tone period, a quarter and three quarters of the period after the tone's
rising edge.

ripple_pct is the half difference of the reference between the early and the late strobe, over
its average across the period, averaged over the last periods of the record; copy_ripple_pct is
the same of the mean copy. The late strobe is compared with the average of the early strobes on
either side of it, so that the tracker's settling, a slow drift, drops out to first order. The
tracker is still a few percent below the band mean in that window, which moves the figure by as
much in relative terms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure
import offset
from selection import SELECTED
from timing import PERIOD

PROBE_CODE = 32
TONE_START = 0.1e-3
SETTLE = 1.5e-3 * SELECTED.scale
MEASURED_PERIODS = 4
BAND_B_CURRENT = "@m.xchan.xfilter.xoutput.xmxb.msky130_fd_pr__pfet_01v8[id]"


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
    saved = ["v(tone)", channel.MEAN_CURRENT, channel.MEAN_LOAD_CURRENT, BAND_B_CURRENT]
    control = ["save " + " ".join(saved), f"tran 10u {stop:.9g}", "set wr_singlescale", "set wr_vecnames",
               "wrdata ripple_tran.txt " + " ".join(saved), "rusage trantime"]
    channel.run("ripple_tran.sp", deck(code, half, vdd, control), minutes=10)
    data = measure.read_wrdata(channel.folder() / "ripple_tran.txt")
    ripple, _ = measure.quadrature_ripple(data["time"], np.abs(data[channel.MEAN_LOAD_CURRENT.lower()]), data["v(tone)"], vdd, MEASURED_PERIODS)
    copy_ripple, mean = measure.quadrature_ripple(data["time"], np.abs(data[channel.MEAN_CURRENT.lower()]), data["v(tone)"], vdd, MEASURED_PERIODS)
    band_ripple, band = measure.quadrature_ripple(data["time"], np.abs(data[BAND_B_CURRENT.lower()]), data["v(tone)"], vdd, MEASURED_PERIODS)

    print(f"ripple_pct = {abs(100 * ripple):.4f}")
    print(f"ripple_signed_pct = {100 * ripple:.4f}")
    print(f"copy_ripple_pct = {100 * copy_ripple:.4f}")
    print(f"band_mean_na = {band * 1e9:.4f}")
    print(f"mean_copy_na = {mean * 1e9:.4f}")
    print(f"band_quadrature_pct = {100 * band_ripple:.3f}")
    print(f"code = {code}")
    print(f"half = {half}")
    print(f"fc_probe_code_hz = {fc:.2f}")


if __name__ == "__main__":
    main()
