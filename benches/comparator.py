"""The comparator alone: its threshold at mid trim, then how fast it resolves 1 % of the band mean."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure
import numerics
import timing

# band mean at the comparator's inputs, the sum of band_b's load currents in an .op of the channel
# at the calibrated code with cal_en high (codes 24, 19 and 34)
BAND_MEAN_NA = {"tt": 22.16, "slow_cold": 20.97, "fast_hot": 21.08}

TCLK = timing.TCLK
# strobes two clocks high, as the logic's, every four clocks
STROBE_HIGH = 2 * TCLK
STROBE_PERIOD = 4 * TCLK
FIRST_STROBE = 2 * TCLK
READ_DELAY = 2 * TCLK
INPUT_SETTLE = 1.5 * TCLK
INPUT_EDGE = 1e-6
SOURCE_OHM = 1e9
SOURCE_FARAD = 40e-15
TRIM = 32

COARSE = [step / 100 for step in range(-40, 41, 2)]
FINE_STEP = 0.001
TEST_STEP = 0.01
TEST_STROBES = 8


def strobe_times(count):
    return [FIRST_STROBE + index * STROBE_PERIOD for index in range(count)]


def staircase(levels, mean):
    """PWL of band_b's current: each level is held over one strobe, and the next follows the logic's read."""
    points = [f"0 {mean * (1 + levels[0]):.6g}"]
    for index, level in enumerate(levels[1:], start=1):
        change = FIRST_STROBE + index * STROBE_PERIOD - INPUT_SETTLE
        points.append(f"{change:.9g} {mean * (1 + levels[index - 1]):.6g}")
        points.append(f"{change + INPUT_EDGE:.9g} {mean * (1 + level):.6g}")
    rows = [" ".join(points[start:start + 6]) for start in range(0, len(points), 6)]
    return ["iband 0 band_b pwl(" + rows[0], *(f"+ {row}" for row in rows[1:]), "+ )"]


def deck(name, levels, mean):
    """Bench around abc_comparator: band_b steps through levels (fractions of the mean), one a strobe."""
    stop = strobe_times(len(levels))[-1] + READ_DELAY + TCLK
    trim = [f"vtrim{bit}_in trim{bit}_in 0 {{{(TRIM >> bit) & 1}*vdd}}" for bit in range(6)]
    lines = channel.includes() + [
        "vdd vdd 0 {vdd}",
        f"vstrobe_in strobe_in 0 pulse(0 {{vdd}} {FIRST_STROBE:.9g} 2n 2n {STROBE_HIGH - 2e-9:.9g} {STROBE_PERIOD:.9g})",
        "vcal_en_in cal_en_in 0 {vdd}",
        *trim,
        "xstrobe_buf strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2",
        "xcal_en_buf cal_en_in 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2",
        *(f"xtrim{bit}_buf trim{bit}_in 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_2" for bit in range(6)),
        "xcomparator vdd 0 band_b mean strobe cal_en trim0 trim1 trim2 trim3 trim4 trim5 cmp abc_comparator",
        "xcmp_load cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1",

        # currents of the channel's size, with a source impedance and wiring like its pmos copies
        *staircase(levels, mean),
        f"rband band_b 0 {SOURCE_OHM:g}",
        f"cband band_b 0 {SOURCE_FARAD:g}",
        f"imean 0 mean {mean:.6g}",
        f"rmean mean 0 {SOURCE_OHM:g}",
        f"cmean mean 0 {SOURCE_FARAD:g}",

        # the numerics of the channel's clocked decks; with no XSPICE device here, trtol is set
        # directly instead of through xtrtol
        *numerics.options(),
        f".options trtol={numerics.trtol()}",
        ".control",
        "op",
        "print v(band_b) v(mean)",
        "save v(strobe) v(cmp)",
        f"tran 2u {stop:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(strobe) v(cmp)",
        "rusage trantime",
        ".endc",
    ]
    return channel.run(f"{name}.sp", lines, start=False)


def decisions(time, strobe, cmp, vdd, count, delay=READ_DELAY):
    """cmp read delay after each of the first count strobes, as the logic reads it."""
    rises = measure.crossings(time, strobe, vdd / 2, True)
    if len(rises) < count:
        raise ValueError(f"{len(rises)} strobes in the record, {count} expected")
    times = [rise + delay for rise in rises[:count]]
    if times[-1] > time[-1]:
        raise ValueError("the last strobe has no decision in the record")
    return [bool(np.interp(moment, time, cmp) > vdd / 2) for moment in times]


def threshold(levels, reads):
    """The cut between two neighbouring levels that the fewest reads contradict, taken midway; where
    several cuts tie, the mean of them. A lone wrong read far from the threshold then moves nothing."""
    if len(levels) != len(reads) or not levels:
        raise ValueError("one read for each level is needed")
    if all(reads) or not any(reads):
        side = "high" if reads[0] else "low"
        raise ValueError(f"every read was {side} from {min(levels):+.4f} to {max(levels):+.4f}")
    pairs = sorted(zip(levels, reads))
    cuts = []
    for index in range(1, len(pairs)):
        misread = sum(read for _, read in pairs[:index]) + sum(not read for _, read in pairs[index:])
        cuts.append((misread, (pairs[index - 1][0] + pairs[index][0]) / 2))
    fewest = min(misread for misread, _ in cuts)
    best = [cut for misread, cut in cuts if misread == fewest]
    return sum(best) / len(best)


def resolve_times(time, strobe, cmp, vdd, expected, read=READ_DELAY):
    """Worst delays from a strobe's rising edge to cmp's last edge towards the expected level, for
    strobes that raise and that lower cmp, and the count of strobes whose level was still wrong when
    the logic reads it; such a strobe counts as the whole read delay."""
    rises = measure.crossings(time, strobe, vdd / 2, True)
    if len(rises) < len(expected):
        raise ValueError(f"{len(rises)} strobes in the record, {len(expected)} expected")
    if rises[len(expected) - 1] + read > time[-1]:
        raise ValueError("the last strobe has no decision in the record")
    ups, downs = measure.crossings(time, cmp, vdd / 2, True), measure.crossings(time, cmp, vdd / 2, False)
    delays = {True: [], False: []}
    wrong = 0
    for index in range(1, len(expected)):
        level, rise = expected[index], rises[index]
        if level == expected[index - 1]:
            continue
        if bool(np.interp(rise + read, time, cmp) > vdd / 2) != level:
            wrong += 1
            delays[level].append(read)
            continue
        moved = [edge for edge in (ups if level else downs) if rise < edge < rise + read]
        if not moved:
            # right by staying where a wrong decision had left it
            wrong += 1
            delays[level].append(read)
            continue
        delays[level].append(moved[-1] - rise)
    if not delays[True] or not delays[False]:
        raise ValueError("the expected levels must both rise and fall")
    return max(delays[True]), max(delays[False]), wrong


def worse(first, second):
    if not (np.isfinite(first) and np.isfinite(second)):
        raise ValueError(f"resolve times {first}, {second} must be finite")
    return max(first, second)


def run_levels(name, levels, mean, vdd):
    text = deck(name, levels, mean)
    data = measure.read_wrdata(channel.folder() / f"{name}.txt")
    return text, data, decisions(data["time"], data["v(strobe)"], data["v(cmp)"], vdd, len(levels))


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in BAND_MEAN_NA:
        raise SystemExit(f"no band mean for corner {corner!r}; known: {', '.join(BAND_MEAN_NA)}")
    mean = BAND_MEAN_NA[corner] * 1e-9
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # coarse, then fine about the coarse step, then +-1 % about the threshold
    coarse_text, _, reads = run_levels("comparator_coarse", COARSE, mean, vdd)
    coarse = threshold(COARSE, reads)
    fine_levels = [coarse + FINE_STEP * step for step in range(-12, 13)]
    fine_text, _, reads = run_levels("comparator_fine", fine_levels, mean, vdd)
    found = threshold(fine_levels, reads)

    test = [found - TEST_STEP] + [found + TEST_STEP * (1 if index % 2 == 0 else -1) for index in range(TEST_STROBES)]
    text, data, _ = run_levels("comparator_resolve", test, mean, vdd)
    expected = [level > found for level in test]
    up, down, wrong = resolve_times(data["time"], data["v(strobe)"], data["v(cmp)"], vdd, expected)
    if wrong:
        print(f"note: {wrong} of {len(test) - 1} decisions were still wrong when read, counted as {READ_DELAY * 1e9:.0f} ns")

    print(f"t_resolve_up_ns = {up * 1e9:.2f}")
    print(f"t_resolve_down_ns = {down * 1e9:.2f}")
    print(f"t_resolve_ns = {worse(up, down) * 1e9:.2f}")
    print(f"threshold_pct = {100 * found:.3f}")
    print(f"wrong_reads = {wrong}")
    print(f"band_mean_na = {mean * 1e9:.2f}")
    print(f"band_b_v = {channel.value(text, 'v(band_b)'):.4f}")
    cpu = sum(channel.value(log, "Transient analysis time") for log in (coarse_text, fine_text, text))
    print(f"tran_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
