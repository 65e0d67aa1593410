"""Start-up calibration of the whole channel with its logic, then fc at the setting found."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure
import numerics
import timing

OUTPUTS = channel.LOGIC_OUTPUTS
TRACE = "code5 code4 code3 code2 code1 code0 half cal_en hold trim5 trim4 trim3 trim2 trim1 trim0"
AFTER_DONE_MS = 10.0
POWER_WINDOW_MS = 1.0

# the logic after DONE with its clock gated, which the transient holds in d_cosim at no power: the
# flow bench's report_power gave 3.04 nW at tt with the reset synchroniser, and its row
# logic_power holds it under this bound
LOGIC_POWER_UW = 0.004

# room for two repeats of the pass pair; the run stops AFTER_DONE_MS after DONE
STOP_MS = float(os.environ.get("CALIBRATE_STOP_MS", "100"))

# with CALIBRATE_SOUND set, a steady tone at fc 20 dB below the calibration tone's fundamental (6
# units of 5 nA), in quadrature with it, where it moves the strobe's reading most
SOUND_NA = 0.1 * 4 / math.pi * 30.0


def sound():
    if not os.environ.get("CALIBRATE_SOUND"):
        return []
    phase = (90 - 360 * channel.TARGET_HZ * timing.edges(timing.CALIBRATE_RELEASE)) % 360
    return [f"isound 0 mic sin(0 {SOUND_NA:.4g}n {channel.TARGET_HZ:g} 0 0 {phase:.3f})"]


def cells():
    """Every standard cell around the channel, in the one order that both decks use."""
    return channel.logic_cells(OUTPUTS.split())


def logic():
    """The fsm in d_cosim: inputs through bridges, outputs to the macro's own buffers."""
    return timing.clock() + channel.logic_cosim(timing.CALIBRATE_RELEASE, 1e-6, OUTPUTS.split())


def setting(levels):
    """The logic's outputs held at the levels found, in place of d_cosim."""
    lines = ["vmcu vmcu 0 {vdd}", "vrst_src rst_src 0 {vdd}"]
    lines += [f"v{name}_in {name}_in 0 {{{int(levels[name])}*vdd}}" for name in OUTPUTS.split()]
    return lines


def search_start():
    """The first period of the search, after the settle phase."""
    return timing.edges(timing.CALIBRATE_RELEASE) + timing.SETTLE_PERIODS * timing.PERIOD


def trim_code(text, suffix, vdd):
    return sum((channel.value(text, f"trim{bit}_{suffix}") > vdd / 2) << bit for bit in range(6))


def past_done(vdd, stop_ms):
    """Control lines: the transient halts when DONE rises, runs on for AFTER_DONE_MS, then DONE's
    time and the supply current over the last POWER_WINDOW_MS are measured."""
    half = f"{vdd / 2:.6g}"
    return [
        f"stop when v(done) > {half}",
        *numerics.tran(stop_ms * 1e-3, uic=True),
        "delete all",
        f"if v(done)[length(time) - 1] > {half}",
        "  let t_end = time[length(time) - 1] + " + f"{AFTER_DONE_MS}m",
        "  stop when time > $&t_end",
        "  resume",
        "end",
        f"meas tran t_done when v(done)={half} rise=1",
        "let t_end = time[length(time) - 1]",
        f"let t_power = t_end - {POWER_WINDOW_MS}m",
        "meas tran idd avg i(vdd) from=$&t_power to=$&t_end",
    ]


def transient(vdd):
    half = f"{vdd / 2:.6g}"
    return channel.includes() + channel.surroundings("pwl(0 0 200u {vdd})") + logic() + sound() + cells() + \
        channel.channel_instance() + [
        # klu on the long transient only, because it breaks .noise
        *numerics.options(),
        ".control",
        "save v(done) v(ienv) i(vdd) " + " ".join(f"v({name})" for name in OUTPUTS.split()),
        *past_done(vdd, STOP_MS),
        "meas tran ienv_peak max v(ienv) from=$&t_done to=$&t_end",
        "print t_end",
        "let t_find = t_end - 1u",
        *(f"meas tran {name}_end find v({name}) at=$&t_find" for name in OUTPUTS.split()),
        *(f"meas tran trim{bit}_search find v(trim{bit}) at={search_start() + timing.TCLK / 2:.9g}" for bit in range(6)),
        "rusage totiter traniter trantime",
        # a trace on the 2 us grid for the datasheet, written last since linearize changes the plot
        "linearize v(done) v(ienv) " + " ".join(f"v({name})" for name in TRACE.split()),
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata calibrate_trace.txt v(done) v(ienv) " + " ".join(f"v({name})" for name in TRACE.split()),
        ".endc",
    ]


def ac(levels):
    return channel.includes() + channel.surroundings() + setting(levels) + cells() + channel.channel_instance() + \
        channel.band_probe() + [".control", *channel.band_sweeps("calibrate_ac"), ".endc"]


def repeats(t_done_ms):
    """Repeats of the pass pair, from the time DONE rose after reset was released."""
    clocks = (t_done_ms * 1e-3 - timing.CALIBRATE_RELEASE) / timing.TCLK
    count = round((clocks - timing.SEQUENCE_CLOCKS) / timing.PAIR_CLOCKS)
    if count < 0 or abs(clocks - timing.SEQUENCE_CLOCKS - count * timing.PAIR_CLOCKS) > 2:
        raise SystemExit(f"done rose at {t_done_ms:.4f} ms, off the logic's sequence")
    return count


def main():
    channel.link_logic()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # the strobed search costs about 40 cpu seconds per simulated ms, so two repeats need well over an hour
    text = channel.run("calibrate_tran.sp", transient(vdd), minutes=120, start=False)
    levels = {name: channel.value(text, f"{name}_end") > vdd / 2 for name in OUTPUTS.split()}
    if not levels["done"]:
        raise SystemExit(f"done never rose within {STOP_MS} ms")
    t_done_ms = channel.value(text, "t_done") * 1e3
    after_ms = (channel.value(text, "t_end") * 1e3) - t_done_ms
    if after_ms < AFTER_DONE_MS * 0.99:
        raise SystemExit(f"the run ended {after_ms:.2f} ms after done, short of {AFTER_DONE_MS} ms")
    code = sum(levels[f"code{bit}"] << bit for bit in range(6))
    channel_power_uw = -channel.value(text, "idd") * vdd * 1e6
    ienv_peak_na = channel.value(text, "ienv_peak") / channel.IENV_LOAD_OHM * 1e9

    # the same cells in the same order, so that a mismatch sample is the same chip here
    channel.run("calibrate_ac.sp", ac(levels))
    fc, _ = measure.fc_and_q(*channel.band_current("calibrate_ac"))

    print(f"fc_err_pct = {100 * (fc - channel.TARGET_HZ) / channel.TARGET_HZ:.4f}")
    print(f"fc_hz = {fc:.2f}")
    print(f"power_uw = {channel_power_uw + LOGIC_POWER_UW:.5f}")
    print(f"power_channel_uw = {channel_power_uw:.5f}")
    print(f"code = {code}")
    print(f"half = {int(levels['half'])}")
    print(f"t_done_ms = {t_done_ms:.4f}")
    print(f"repeats = {repeats(t_done_ms)}")
    print(f"ienv_after_done_na = {ienv_peak_na:.5f}")
    print(f"trim_search_start = {trim_code(text, 'search', vdd)}")
    print(f"trim_end = {trim_code(text, 'end', vdd)}")


if __name__ == "__main__":
    main()
