"""Offset of the comparison as the search sees it, with the tone running and the comparator clocked.

The DAC is held at the setting nearest the target, estimated from fc at code 32 (fc rises as 32
plus the code) by .ac of the band current and estimated again from fc at that setting, in decks
with the same cells in the same order as the transient. The transient starts from the channel's
operating point with the logic in d_cosim, built with its trim starting after the first settle
period, since the mean has settled at the operating point, so the tone, both strobes and the
reference trim run as in calibration. A probe current at MIC in
quadrature with the tone's fundamental first holds the band's half difference at the strobes near
zero while the trim centres itself, as the search does at the codes next to the target; it then
rises by A above that level and sweeps to A below it, so that the band current at the strobes
passes its mean once more, and that pass is read. The tone's own quadrature part at the held
setting, up to about 4 % of the mean since a half code moves fc by about 0.9 %, would leave the
trim a residual of that size, so a short transient with the probe off measures it first, and the
probe cancels it while the trim centres.

At each strobe the band current, as the comparator input sees it (the drain current of band_b's
diode load), is taken just before the strobe's rising edge, the decision from cmp two clocks
later, and the band mean as that current averaged over the tone period centred on the strobe.
Each period then gives what the search counts: the half difference of the band current at its
two strobes over the mean, and its vote (up when only the early strobe reads high, down when only
the late one does, none otherwise). The figure offset_pct is the half difference at which the vote
changes sign, in percent of the mean, taken midway between the largest half difference that voted
down and the smallest that voted up, and widened to any period between them that did not vote or
voted the wrong way. It holds every offset that does not turn with the tone, the residual of the
trim, kickback, and the mean copy's ripple in quadrature, which does. Where every vote went one
way, the threshold lies beyond the sweep, and the figure is the sweep's own extreme, a lower bound.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure
import numerics
import timing
from timing import PERIOD, TCLK

HELD = [f"code{bit}" for bit in range(6)] + ["half"]
DRIVEN = ["tone", "strobe", "cal_en", "hold"] + [f"trim{bit}" for bit in range(6)]
BAND_B_CURRENT = "@m.xchan.xcomparator.xlb.msky130_fd_pr__nfet_01v8[id]"

PROBE_CODE = 32
SETTLE_PERIODS = 2
# a raw offset of 20 % of the mean is 27 trim units: steps of 1, 2, 4, 8, 8 and 8 reach it in six
# periods, and the overshoots of the doubling steps die out within about twelve
CENTRE_PERIODS = 11
# the short transient with the probe off: its last two periods follow about 3 ring-up constants
NULL_PERIODS = 5
NULL_READ_PERIODS = 2
# the filter's ring-up takes about 1.3 periods at Q = 4
RISE_PERIODS = 2
# about 1.7 % of the mean a period across the threshold; the sweep's half width is 7 to 13 % of
# the mean as read at the strobes, from fast_hot to slow_cold
SWEEP_PERIODS = 12
PROBE_DEVIATION = 0.1
SWEEP_MIN = 0.04


def cells():
    """Every standard cell around the channel, in the one order that every deck uses."""
    return channel.logic_cells(HELD + DRIVEN) + channel.channel_instance()


def held(code, half, vdd):
    return [f"v{name}_in {name}_in 0 {vdd * ((code >> bit) & 1):g}" for bit, name in enumerate(HELD[:6])] + \
        [f"vhalf_in half_in 0 {vdd * half:g}"]


def estimate_code(freq, current, base=32, probe_code=PROBE_CODE):
    """The setting nearest the target in half codes, from fc at one code, since fc rises as base
    plus the setting; returns (code, half, band current per MIC current at resonance, fc)."""
    fc, _ = measure.fc_and_q(freq, current)
    steps = min(max(round(2 * ((base + probe_code) * channel.TARGET_HZ / fc - base)), 0), 127)
    gain = float(np.interp(math.log(fc), np.log(freq), np.abs(current)))
    return steps // 2, steps % 2, gain, fc


def body(code, half, vdd, probe_amplitude, null_amplitude=0.0):
    """Logic, probe and cells of every deck; only sources differ between them."""
    release = timing.OFFSET_RELEASE
    start = timing.edges(release)
    rise_start = start + (SETTLE_PERIODS + CENTRE_PERIODS) * PERIOD
    sweep_start = rise_start + RISE_PERIODS * PERIOD
    sweep_end = sweep_start + SWEEP_PERIODS * PERIOD
    # at the null level from the tone's first edge while the trim centres itself, then one sweep
    # about the null level across the mean, which is read
    ramp = f"pwl(0 0 {start:.9g} {null_amplitude:.6g} {rise_start:.9g} {null_amplitude:.6g} " \
           f"{sweep_start:.9g} {null_amplitude + probe_amplitude:.6g} {sweep_end:.9g} {null_amplitude - probe_amplitude:.6g})"
    lines = channel.logic_cosim(release, 1e-9, DRIVEN) + [
        f"vramp ramp 0 {ramp}",
        # quadrature with the tone's fundamental, whose rising zero crossing is at the tone's edge
        f"bprobe 0 mic i=v(ramp)*cos(2*pi*{channel.TARGET_HZ:g}*(time-{start:.9g}))",
    ] + timing.clock() + held(code, half, vdd) + channel.band_probe()
    return lines + cells(), (sweep_start, sweep_end)


def search_deck(vdd, name, code=PROBE_CODE, half=0):
    """Band current per MIC current at one setting, and the band current at its operating point."""
    lines, _ = body(code, half, vdd, 0.0)
    control = channel.band_sweeps(name)
    control.insert(1, f"let band_dc = abs({channel.BAND_A_CURRENT})")
    control.insert(2, "print band_dc")
    return lines + [".control", *control, ".endc"]


def null_window():
    """Strobes whose half difference the null transient reads, and the end of its record."""
    start = timing.edges(timing.OFFSET_RELEASE)
    end = start + NULL_PERIODS * PERIOD
    return (end - NULL_READ_PERIODS * PERIOD, end), end + PERIOD / 2


def transient_deck(code, half, vdd, probe_amplitude, null_amplitude=0.0, name="offset_tran", stop=None):
    """The clocked transient; the null transient is the same deck with the probe off, cut short."""
    lines, window = body(code, half, vdd, probe_amplitude, null_amplitude)
    saved = ["v(strobe)", "v(cmp)", "v(tone)", BAND_B_CURRENT, channel.MEAN_LOAD_CURRENT] + [f"v(trim{bit})" for bit in range(6)]
    control = [
        *numerics.options(),
        ".control",
        "save " + " ".join(saved),
        *numerics.tran(window[1] + PERIOD / 2 if stop is None else stop),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(saved),
        "rusage trantime",
        ".endc",
    ]
    return lines + control, window


def null_difference(votes):
    """The band's half difference at the strobes with the probe off, the mean over the periods read."""
    if not votes:
        raise ValueError("no period read in the null transient")
    return sum(difference for difference, _ in votes) / len(votes)


def strobe_samples(time, band, strobe, cmp, tone, vdd, window, period=PERIOD, delay=2 * TCLK, settle=5e-9):
    """(phase, deviation over the mean, decision) for every strobe whose edge lies in window."""
    samples = []
    for edge in measure.rising_edges(time, strobe, vdd / 2):
        if not window[0] <= edge <= window[1]:
            continue
        if edge + delay > time[-1]:
            raise ValueError(f"the strobe at {edge:.6g} s has no decision in the record")
        mean = measure.period_mean(time, band, edge, period)
        if mean <= 0:
            raise ValueError(f"band mean {mean:g} at {edge:.6g} s")
        deviation = float(np.interp(edge - settle, time, band)) / mean - 1
        phase = "early" if np.interp(edge, time, tone) > vdd / 2 else "late"
        decision = bool(np.interp(edge + delay, time, cmp) > vdd / 2)
        samples.append((phase, deviation, decision))
    return samples


def period_votes(samples):
    """(half difference of the two strobes over the mean, vote) for each period, as the search
    counts it: +1 when only the early strobe reads high, -1 when only the late one does, else 0."""
    votes = []
    for first, second in zip(samples, samples[1:]):
        if first[0] == "early" and second[0] == "late":
            vote = (first[2] and not second[2]) - (second[2] and not first[2])
            votes.append(((first[1] - second[1]) / 2, vote))
    if not votes:
        raise ValueError("no period with an early and a late strobe")
    return votes


def vote_offset(votes, sweep_min=SWEEP_MIN):
    """Half difference at which the search's vote changes sign, as a fraction of the mean.

    The threshold lies between the largest half difference that voted down and the smallest that
    voted up; a period that did not vote lies in the threshold's range, and a vote against the
    sign of its half difference widens it. Returns (offset, bounded). Where every vote went one
    way, bounded is False and the offset is the sweep's extreme on the threshold's side, a lower
    bound, which must reach sweep_min for the figure to mean anything.
    """
    ups = [difference for difference, vote in votes if vote > 0]
    downs = [difference for difference, vote in votes if vote < 0]
    if not ups or not downs:
        differences = [difference for difference, _ in votes]
        extreme = -min(differences) if ups else max(differences)
        if extreme < sweep_min:
            raise ValueError(f"every vote went one way over {min(differences):+.4f} to {max(differences):+.4f}, "
                             f"and the sweep does not reach {sweep_min} on the threshold's side")
        return extreme, False
    low, high = max(downs), min(ups)
    worst = abs(low + high) / 2 if low < high else max(abs(low), abs(high))
    for difference, vote in votes:
        if vote == 0:
            worst = max(worst, abs(difference))
    return worst, True


def main():
    channel.link_logic(channel.OFFSET_LOGIC_LIBRARY)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    head = channel.includes() + channel.surroundings()

    # the same cells in the same order in both decks, so that a mismatch sample is one chip
    text = channel.run("offset_search.sp", head + search_deck(vdd, "offset_search"), minutes=10)
    band = channel.value(text, "band_dc")
    code, half, gain, fc = estimate_code(*channel.band_current("offset_search"))

    # fc does not rise exactly as 32 plus the code at every corner, so the setting found is
    # estimated once more from its own fc; a tone left off quadrature would shift the sweep
    channel.run("offset_refine.sp", head + search_deck(vdd, "offset_refine", code, half), minutes=10)
    code, half, gain, _ = estimate_code(*channel.band_current("offset_refine"), probe_code=code + half / 2)
    if not (gain > 0 and band > 0):
        raise SystemExit(f"gain {gain:g} and band current {band:g} must be positive")
    amplitude = PROBE_DEVIATION * band / gain

    # the tone's own half difference at this setting, with the probe off; a probe of amplitude a
    # moves the half difference by about -a gain / band, so a probe of d0 band / gain cancels it
    read, stop = null_window()
    deck, _ = transient_deck(code, half, vdd, 0.0, name="offset_null", stop=stop)
    channel.run("offset_null.sp", head + deck, minutes=10)
    data = measure.read_wrdata(channel.folder() / "offset_null.txt")
    null = null_difference(period_votes(strobe_samples(
        data["time"], np.abs(data[BAND_B_CURRENT.lower()]), data["v(strobe)"], data["v(cmp)"], data["v(tone)"], vdd,
        read)))
    null_amplitude = null * band / gain

    deck, window = transient_deck(code, half, vdd, amplitude, null_amplitude)
    # room for the reference numerics of make convergence within the bench's 30 minutes
    channel.run("offset_tran.sp", head + deck, minutes=25)
    data = measure.read_wrdata(channel.folder() / "offset_tran.txt")
    band_current = np.abs(data[BAND_B_CURRENT.lower()])
    samples = strobe_samples(data["time"], band_current, data["v(strobe)"], data["v(cmp)"], data["v(tone)"], vdd,
                             window)
    offset, bounded = vote_offset(period_votes(samples))
    ripple, _ = measure.quadrature_ripple(data["time"], np.abs(data[channel.MEAN_LOAD_CURRENT.lower()]), data["v(tone)"], vdd)
    trims = [int(sum((data[f"v(trim{bit})"][index] > vdd / 2) << bit for bit in range(6)))
             for index in (np.searchsorted(data["time"], window[0]), -1)]

    if not bounded:
        print("note: every vote went one way; offset_pct is the sweep's extreme, a lower bound")
    print(f"offset_pct = {100 * offset:.4f}")
    print(f"ripple_pct = {abs(100 * ripple):.4f}")
    print(f"null_pct = {100 * null:.4f}")
    print(f"code = {code}")
    print(f"half = {half}")
    print(f"fc_probe_code_hz = {fc:.2f}")
    print(f"band_na = {band * 1e9:.4f}")
    print(f"strobes = {len(samples)}")
    print(f"trim_start = {trims[0]}")
    print(f"trim_end = {trims[1]}")


if __name__ == "__main__":
    main()
