# writes the datasheet's curves doc/response.png, doc/fc_code.png, doc/envelope_step.png and
# doc/calibration.png from the run folders of a `signoff run signoff/channel.toml`:
#   python3 doc/datasheet_plots.py build/signoff/channel/spec
# it needs matplotlib, which the benches and CI do not
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
TARGET_HZ = 4096.0
IENV_LOAD_OHM = 10e6


def figure_value(folder, name):
    text = (folder / "command.log").read_text()
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SystemExit(f"no {name} in {folder / 'command.log'}")
    return float(found[-1])


def band_current(folder, name):
    voltage = measure.read_wrdata(folder / f"{name}_v.txt")
    impedance = measure.read_wrdata(folder / f"{name}_z.txt")
    return voltage["frequency"], measure.node_current(voltage["frequency"], voltage["v(xchan.band_a)"],
                                                      impedance["frequency"], impedance["v(xchan.band_a)"])


def small(width=4.8, height=3.2):
    figure, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)


def response(spec):
    figure, axes = small()
    for corner in CORNERS:
        folder = spec / "ac" / corner
        code = int(figure_value(folder, "code"))
        freq, current = band_current(folder, f"ac_code{code}")
        axes.semilogx(freq, 20 * np.log10(np.abs(current)), color=COLOURS[corner], label=f"{corner}, code {code}")
    axes.axvline(TARGET_HZ, color="grey", linewidth=0.6)
    axes.set_xlim(100, 100e3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("band / MIC current (dB)")
    axes.legend(fontsize=8)
    save(figure, "response.png")


def fc_code(spec):
    figure, axes = small()
    for corner in CORNERS:
        points = {}
        for bench in ("ac", "model"):
            folder = spec / bench / corner
            for path in sorted(folder.glob(f"{bench}_code*_v.txt")):
                code = int(re.search(r"_code(\d+)_v", path.name).group(1))
                fc, _ = measure.fc_and_q(*band_current(folder, f"{bench}_code{code}"))
                points[code] = fc
        codes = sorted(points)
        axes.plot(codes, [points[code] / 1e3 for code in codes], "o-", color=COLOURS[corner], markersize=3,
                  label=corner)
    axes.axhline(TARGET_HZ / 1e3, color="grey", linewidth=0.6)
    axes.set_xlim(0, 63)
    axes.set_xlabel("code")
    axes.set_ylabel("fc (kHz)")
    axes.legend(fontsize=8)
    save(figure, "fc_code.png")


def envelope_step(spec):
    figure, axes = small()
    for corner in CORNERS:
        data = measure.read_wrdata(spec / "envelope" / corner / "envelope_step.txt")
        axes.plot(data["time"] * 1e3, data["v(ienv)"] / IENV_LOAD_OHM * 1e9, color=COLOURS[corner], label=corner)
    axes.set_xlabel("time (ms), tone steps up 20 dB at 4 ms")
    axes.set_ylabel("IENV (nA)")
    axes.legend(fontsize=8)
    save(figure, "envelope_step.png")


def calibration(spec, corner="tt"):
    data = measure.read_wrdata(spec / "calibrate" / corner / "calibrate_trace.txt")
    vdd = max(data["v(done)"].max(), data["v(code5)"].max())

    # linearize pads the trace with zeros to the transient's nominal stop, and the run itself ends
    # with DONE high, so the trace ends where DONE first falls
    high = data["v(done)"] > vdd / 2
    rise = np.argmax(high)
    end = rise + np.argmin(high[rise:]) if not high[rise:].all() else len(high)
    data = {name: wave[:end] for name, wave in data.items()}
    time = data["time"] * 1e3

    def word(prefix, bits):
        return sum((data[f"v({prefix}{bit})"] > vdd / 2).astype(int) << bit for bit in range(bits))

    setting = word("code", 6) + 0.5 * (data["v(half)"] > vdd / 2)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(4.8, 4.0), dpi=100)
    top.step(time, setting, where="post", color="black", label="code + half/2")
    top.step(time, word("trim", 6), where="post", color="tab:green", label="trim")
    top.plot(time, 63 * (data["v(cal_en)"] > vdd / 2), color="tab:orange", linewidth=0.6, label="cal_en (63)")
    top.set_ylabel("code")
    top.legend(fontsize=7, loc="upper right")
    bottom.plot(time, data["v(ienv)"] / IENV_LOAD_OHM * 1e9, color="tab:blue", label="IENV (nA)")
    bottom.plot(time, data["v(done)"] / vdd, color="tab:red", label="DONE")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=7, loc="upper left")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    save(figure, "calibration.png")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: datasheet_plots.py RUN_FOLDER/spec")
    spec = Path(sys.argv[1])
    response(spec)
    fc_code(spec)
    envelope_step(spec)
    calibration(spec)


if __name__ == "__main__":
    main()
