import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import offset  # noqa: E402
import timing  # noqa: E402

VDD = 1.8


def strobed_record(deviations, decisions, mean=20e-9, period=timing.PERIOD):
    """A band current at its mean with a short step at each strobe, strobes at a quarter and three
    quarters of each period from the second on, the tone, and cmp one strobe long after each."""
    edges = [1.25 * period + index * period / 2 for index in range(len(deviations))]
    time = np.linspace(0, edges[-1] + period, int((edges[-1] + period) / period * 800) + 1)
    band = np.full_like(time, mean)
    strobe = np.zeros_like(time)
    cmp = np.zeros_like(time)
    tone = np.where((time % period) < period / 2, VDD, 0.0)
    for edge, deviation, decision in zip(edges, deviations, decisions):
        band[np.abs(time - edge) < period / 80] = mean * (1 + deviation)
        strobe[(time >= edge) & (time < edge + period / 8)] = VDD
        cmp[(time >= edge + 1e-6) & (time < edge + period / 2)] = VDD if decision else 0.0
    return time, band, strobe, cmp, tone, edges


# edges and averages

def test_rising_edges_interpolates_and_ignores_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 2.0, 0.0, 0.0, 1.0])
    assert measure.rising_edges(time, wave, 0.5) == pytest.approx([0.25, 3.5])


def test_period_mean_of_a_sine_on_an_offset():
    period = 1e-3
    time = np.linspace(0, 5e-3, 5001)
    wave = 3.0 + 2.0 * np.sin(2 * math.pi * time / period)
    assert measure.period_mean(time, wave, 2.2e-3, period) == pytest.approx(3.0, abs=1e-4)
    assert measure.period_mean(time, 2 * wave, 2.2e-3, period) == pytest.approx(6.0, abs=2e-4)


def test_period_mean_outside_the_record_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(ValueError):
        measure.period_mean(time, np.ones_like(time), 0.9e-3, 0.5e-3)


# strobe samples

def test_strobe_samples_reads_deviation_phase_and_decision():
    time, band, strobe, cmp, tone, edges = strobed_record([0.05, -0.02, -0.07], [True, False, True])
    samples = offset.strobe_samples(time, band, strobe, cmp, tone, VDD, (0, time[-1]), settle=0.0)
    assert [phase for phase, _, _ in samples] == ["early", "late", "early"]
    assert [decision for _, _, decision in samples] == [True, False, True]
    means = [measure.period_mean(time, band, edge, timing.PERIOD) for edge in edges]
    for (_, deviation, _), expected, mean in zip(samples, [0.05, -0.02, -0.07], means):
        assert deviation == pytest.approx((1 + expected) * 20e-9 / mean - 1, abs=1e-4)


def test_strobe_samples_keeps_only_the_window():
    time, band, strobe, cmp, tone, edges = strobed_record([0.05, -0.02, -0.07], [True, False, True])
    samples = offset.strobe_samples(time, band, strobe, cmp, tone, VDD, (edges[1] - 1e-6, edges[1] + 1e-6))
    assert len(samples) == 1 and samples[0][0] == "late"


def test_strobe_without_its_decision_in_the_record_fails():
    time, band, strobe, cmp, tone, edges = strobed_record([0.05, -0.02], [True, False])
    cut = time < edges[1] + 1e-6
    with pytest.raises(ValueError):
        offset.strobe_samples(time[cut], band[cut], strobe[cut], cmp[cut], tone[cut], VDD, (0, time[-1]))


# votes and threshold

def test_period_votes_pair_each_early_strobe_with_the_late_one_after_it():
    samples = [("late", -0.01, False), ("early", 0.04, True), ("late", -0.02, False),
               ("early", -0.03, False), ("late", 0.05, True), ("early", 0.01, True), ("late", 0.0, True)]
    votes = offset.period_votes(samples)
    assert [vote for _, vote in votes] == [1, -1, 0]
    assert [difference for difference, _ in votes] == pytest.approx([0.03, -0.04, 0.005])


def test_period_votes_need_a_whole_period():
    with pytest.raises(ValueError):
        offset.period_votes([("late", 0.01, True), ("early", 0.02, True)])


def sweep(threshold, start=-0.08, stop=0.08, count=33):
    return [(difference, 1 if difference > threshold else -1) for difference in np.linspace(start, stop, count)]


def test_offset_of_a_clean_sweep_is_the_midpoint():
    # a threshold at +2.25 %, with samples every 0.5 %: midway between +2 % and +2.5 %
    found, bounded = offset.vote_offset(sweep(0.0225))
    assert bounded
    assert found == pytest.approx(0.0225)
    assert offset.vote_offset(sweep(-0.0325))[0] == pytest.approx(0.0325)


def test_offset_counts_periods_that_did_not_vote():
    votes = [(difference, 0 if -0.0225 <= difference <= 0.0125 else (1 if difference > 0 else -1))
             for difference in np.linspace(-0.08, 0.08, 33)]
    found, bounded = offset.vote_offset(votes)
    assert bounded
    assert found == pytest.approx(0.02)


def test_offset_counts_a_wrong_vote_in_either_order():
    clean = sweep(0.0025)
    wrong_up = clean + [(-0.03, 1)]
    wrong_down = [(0.035, -1)] + clean
    assert offset.vote_offset(wrong_up)[0] == pytest.approx(0.03)
    assert offset.vote_offset(wrong_down)[0] == pytest.approx(0.035)


def test_offset_beyond_the_sweep_gives_its_extreme_as_a_lower_bound():
    found, bounded = offset.vote_offset(sweep(0.2))
    assert not bounded
    assert found == pytest.approx(0.08)
    found, bounded = offset.vote_offset(sweep(-0.2, -0.05, 0.08))
    assert not bounded
    assert found == pytest.approx(0.05)


def test_offset_bracketed_inside_a_lopsided_sweep():
    assert offset.vote_offset(sweep(0.0125, -0.01, 0.15))[0] == pytest.approx(0.0125)


def test_offset_beyond_a_short_sweep_fails():
    with pytest.raises(ValueError):
        offset.vote_offset(sweep(0.2, -0.08, 0.03))
    with pytest.raises(ValueError):
        offset.vote_offset(sweep(-0.2, -0.02, 0.08))


# code estimate

def biquad(fc, q=4.0):
    freq = np.logspace(2, 5, 121)
    s_norm = 1j * freq / fc
    return freq, -0.5 / (s_norm ** 2 + s_norm / q + 1)


def test_code_estimate_from_fc_at_code_32():
    # fc of 4.48 kHz at code 32: 64 * 4096 / 4480 - 32 = 26.51, nearest half code 26.5
    code, half, gain, fc = offset.estimate_code(*biquad(4480.0))
    assert fc == pytest.approx(4480.0, rel=1e-3)
    assert (code, half) == (26, 1)
    assert gain == pytest.approx(0.5 * 4.0, rel=0.02)
    # 64 * 4096 / 3600 - 32 = 40.8, nearest half code 41
    assert offset.estimate_code(*biquad(3600.0))[:2] == (41, 0)


def test_code_estimate_stays_in_range():
    assert offset.estimate_code(*biquad(1500.0))[:2] == (63, 1)
    assert offset.estimate_code(*biquad(20000.0))[:2] == (0, 0)


def test_code_estimate_without_a_quarter_turn_fails():
    freq = np.logspace(2, 5, 121)
    with pytest.raises(ValueError):
        offset.estimate_code(freq, 1 / (1 + 1j * freq / 1e7))


# decks

def random_instances(lines):
    """Kit devices and standard cells, in order: the instances that draw mismatch."""
    return [line.split()[0] for line in lines if re.match(r"(?i)^x", line)]


def test_search_and_transient_decks_list_the_same_cells_in_the_same_order():
    search = offset.search_deck(VDD, "offset_search")
    assert any(line.startswith("acal ") for line in search)
    transient, _ = offset.transient_deck(23, 0, VDD, 5e-9)
    assert random_instances(search) == random_instances(transient)
    assert "xchan" in random_instances(search)


def test_clock_reaches_the_logic_alone():
    for deck in (offset.search_deck(VDD, "offset_search"), offset.transient_deck(23, 0, VDD, 5e-9)[0]):
        for line in timing.clock():
            assert line in deck
        assert not any("clk_src" in line or "clk_pin" in line for line in deck)
        assert "xclk_drv" not in random_instances(deck)


def test_probe_is_in_quadrature_with_the_tone():
    transient, window = offset.transient_deck(23, 0, VDD, 5e-9)
    probe = next(line for line in transient if line.startswith("bprobe"))
    assert f"cos(2*pi*4096*(time-{timing.edges(timing.OFFSET_RELEASE):.9g}))" in probe
    assert window[1] - window[0] == pytest.approx(offset.SWEEP_PERIODS * timing.PERIOD)


def test_refine_deck_holds_the_setting_it_is_given():
    lines = "\n".join(offset.search_deck(VDD, "offset_refine", 37, 1))
    for bit, level in enumerate((1, 0, 1, 0, 0, 1)):
        assert f"vcode{bit}_in code{bit}_in 0 {VDD * level:g}" in lines
    assert f"vhalf_in half_in 0 {VDD:g}" in lines
    assert "wrdata offset_refine_v.txt" in lines


def test_probe_holds_the_null_level_while_the_trim_centres():
    transient, window = offset.transient_deck(23, 0, VDD, 5e-9, -2e-9)
    ramp = next(line for line in transient if line.startswith("vramp"))
    points = [float(value) for value in ramp.split("pwl(")[1].rstrip(")").split()]
    times, values = points[0::2], points[1::2]
    start = timing.edges(timing.OFFSET_RELEASE)
    centred = start + (offset.SETTLE_PERIODS + offset.CENTRE_PERIODS) * timing.PERIOD
    assert times[:3] == pytest.approx([0, start, centred]) and values[:3] == pytest.approx([0, -2e-9, -2e-9])
    assert times[3] == pytest.approx(window[0]) and values[3] == pytest.approx(3e-9)
    assert times[4] == pytest.approx(window[1]) and values[4] == pytest.approx(-7e-9)


def test_null_transient_is_the_same_deck_cut_short():
    read, stop = offset.null_window()
    null, _ = offset.transient_deck(23, 0, VDD, 0.0, name="offset_null", stop=stop)
    full, _ = offset.transient_deck(23, 0, VDD, 0.0)
    assert random_instances(null) == random_instances(full)
    assert any(line.startswith("wrdata offset_null.txt ") for line in null)
    tran = next(line for line in null if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(stop)
    assert read[1] - read[0] == pytest.approx(offset.NULL_READ_PERIODS * timing.PERIOD)
    assert read[1] < stop


def test_null_difference_is_the_mean_half_difference():
    assert offset.null_difference([(0.03, 1), (0.01, 0), (-0.01, -1)]) == pytest.approx(0.01)
    assert offset.null_difference([(-0.04, 0), (-0.02, 0)]) == pytest.approx(-0.03)
    with pytest.raises(ValueError):
        offset.null_difference([])
