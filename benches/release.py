"""IENV in silence when hold falls, as at the end of calibration: its peak over the next 10 ms."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure
import silence
import timing

# hold falls as at the end of calibration, after the logic's hold phase
HOLD = timing.HOLD_PERIODS * timing.PERIOD
WATCH = 10e-3
EDGE = 2e-9


def hold_controls(code):
    """The silence bench's fixed controls, with hold high from the start until HOLD."""
    wave = f"pwl(0 {{vdd}} {HOLD:.9g} {{vdd}} {HOLD + EDGE:.9g} 0)"
    return [f"vhold_in hold_in 0 {wave}" if line.startswith("vhold_in ") else line
            for line in channel.fixed_controls(code)]


def figures(time, voltage, load_ohm, release, stop):
    """IENV (A) as hold falls, its largest value from release to stop, and its value at stop."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) < 2 or len(time) != len(voltage):
        raise ValueError("too few or unequal transient points")
    if not release < stop <= time[-1] * (1 + 1e-9):
        raise ValueError(f"the window {release:g} to {stop:g} s does not fit the record, which ends at {time[-1]:g} s")
    inside = time <= stop * (1 + 1e-9)
    peak = silence.level(time[inside], voltage[inside], load_ohm, start=release)
    return float(np.interp(release, time, voltage)) / load_ohm, peak, float(np.interp(stop, time, voltage)) / load_ohm


def main():
    lines = channel.includes() + channel.surroundings(mic_source="dc 0") + hold_controls(silence.CODE) + \
        channel.channel_instance() + [
            ".control",
            "save v(ienv)",
            f"tran 20u {HOLD + WATCH:.9g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata release.txt v(ienv)",
            ".endc",
        ]
    channel.run("release.sp", lines)
    data = measure.read_wrdata(channel.folder() / "release.txt")
    held, peak, quiet = figures(data["time"], data["v(ienv)"], channel.IENV_LOAD_OHM, HOLD, HOLD + WATCH)
    print(f"ienv_release_na = {peak * 1e9:.5f}")
    print(f"ienv_quiet_na = {quiet * 1e9:.5f}")
    print(f"ienv_hold_na = {held * 1e9:.5f}")


if __name__ == "__main__":
    main()
