"""IENV with a quiet input: the operating point, then a transient from it that shows it is the settled state."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure

# the floor does not depend on fc, so one code near the typical calibration serves every corner
CODE = 23
STOP = 20e-3


def level(time, voltage, load_ohm, start=0.0):
    """Largest IENV (A) from start to the end of the record, the operating point included."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) < 2 or len(time) != len(voltage):
        raise ValueError("too few or unequal transient points")
    if load_ohm <= 0.0:
        raise ValueError(f"the load must be positive: {load_ohm}")
    if start < time[0] or start >= time[-1]:
        raise ValueError(f"the window from {start:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(voltage[time >= start].max()) / load_ohm


def main():
    lines = channel.includes() + channel.surroundings(mic_source="dc 0") + channel.fixed_controls(CODE) + \
        channel.channel_instance() + [
            ".control",
            "save v(ienv)",
            "op",
            "print v(ienv)",
            f"tran 20u {STOP:g}",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata silence.txt v(ienv)",
            ".endc",
        ]
    text = channel.run("silence.sp", lines)
    point = channel.value(text, "v(ienv)") / channel.IENV_LOAD_OHM
    data = measure.read_wrdata(channel.folder() / "silence.txt")
    floor = level(data["time"], data["v(ienv)"], channel.IENV_LOAD_OHM)
    final = data["v(ienv)"][-1] / channel.IENV_LOAD_OHM
    print(f"ienv_silence_na = {max(floor, point) * 1e9:.5f}")
    print(f"ienv_op_na = {point * 1e9:.5f}")
    print(f"ienv_end_na = {final * 1e9:.5f}")


if __name__ == "__main__":
    main()
