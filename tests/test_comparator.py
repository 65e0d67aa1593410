import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import comparator  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
READ = 10e-6


def pulses(starts, width, stop, edge=1e-9, step=0.5e-9):
    """A wave at 0 with a trapezoid of height VDD at each start."""
    time = np.arange(0, stop, step)
    wave = np.zeros_like(time)
    for start in starts:
        wave += np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1)
    return time, VDD * wave


def cmp_wave(time, changes, first=0):
    """cmp stepping to each (time, level) with a 1 ns edge."""
    wave = np.full_like(time, float(first))
    for moment, level in changes:
        ramp = np.clip((time - moment) / 1e-9, 0, 1)
        wave = wave + (level - wave) * ramp
    return VDD * wave


STROBES = [5e-6, 25e-6, 45e-6, 65e-6, 85e-6]


def test_edges_interpolate_and_keep_direction():
    time = np.array([0, 1, 2, 3, 4, 5], dtype=float)
    wave = np.array([0, 0, 2, 2, 0, 0], dtype=float)
    assert measure.crossings(time, wave, 0.5, True) == pytest.approx([1.25])
    assert measure.crossings(time, wave, 0.5, False) == pytest.approx([3.75])
    assert measure.crossings(time, wave, 1.5, True) == pytest.approx([1.75])


@pytest.mark.parametrize("time, wave", [([0.0], [0.0]), ([0.0, 1.0], [0.0])])
def test_edges_refuse_short_or_unequal(time, wave):
    with pytest.raises(ValueError):
        measure.crossings(time, wave, 0.5, True)


def test_decisions_read_two_clocks_after_each_strobe():
    time, strobe = pulses(STROBES, 5e-6, 110e-6)
    cmp = cmp_wave(time, [(5.02e-6, 1), (25.03e-6, 0), (65.02e-6, 1)])
    assert comparator.decisions(time, strobe, cmp, VDD, 5, READ) == [True, False, False, True, True]
    with pytest.raises(ValueError):
        comparator.decisions(time, strobe, cmp, VDD, 6, READ)
    with pytest.raises(ValueError):
        comparator.decisions(time[time < 90e-6], strobe[time < 90e-6], cmp[time < 90e-6], VDD, 5, READ)


def test_threshold_between_last_low_and_first_high():
    levels = [-0.02, -0.01, 0.0, 0.01, 0.02]
    assert comparator.threshold(levels, [False, False, True, True, True]) == pytest.approx(-0.005)
    assert comparator.threshold(levels[::-1], [True, True, True, False, False]) == pytest.approx(-0.005)
    assert comparator.threshold(levels, [False, False, False, False, True]) == pytest.approx(0.015)


def test_threshold_ignores_a_lone_wrong_read():
    levels = [step / 100 for step in range(-4, 5)]
    reads = [False, False, False, True, True, True, True, False, True]
    assert comparator.threshold(levels, reads) == pytest.approx(-0.015)
    assert comparator.threshold(levels[::-1], reads[::-1]) == pytest.approx(-0.015)
    reads = [False, True, False, False, False, True, True, True, True]
    assert comparator.threshold(levels, reads) == pytest.approx(0.005)


@pytest.mark.parametrize("levels, reads", [
    ([-0.01, 0.01], [False, False]),
    ([-0.01, 0.01], [True, True]),
    ([-0.01, 0.01], [True]),
    ([], []),
])
def test_threshold_refuses_one_sided_or_garbled(levels, reads):
    with pytest.raises(ValueError):
        comparator.threshold(levels, reads)


def test_resolve_times_split_by_direction():
    time, strobe = pulses(STROBES, 5e-6, 110e-6)
    expected = [False, True, False, True, False]
    cmp = cmp_wave(time, [(25e-6 + 15e-9, 1), (45e-6 + 40e-9, 0), (65e-6 + 20e-9, 1), (85e-6 + 30e-9, 0)])
    up, down, wrong = comparator.resolve_times(time, strobe, cmp, VDD, expected, READ)
    assert wrong == 0
    assert up == pytest.approx(20e-9, abs=0.2e-9)
    assert down == pytest.approx(40e-9, abs=0.2e-9)

    # the same delays the other way round
    cmp = cmp_wave(time, [(25e-6 + 40e-9, 1), (45e-6 + 15e-9, 0), (65e-6 + 30e-9, 1), (85e-6 + 20e-9, 0)])
    up, down, wrong = comparator.resolve_times(time, strobe, cmp, VDD, expected, READ)
    assert up == pytest.approx(40e-9, abs=0.2e-9)
    assert down == pytest.approx(20e-9, abs=0.2e-9)


def test_resolve_times_count_a_missed_decision_as_the_read_delay():
    time, strobe = pulses(STROBES + [105e-6], 5e-6, 130e-6)
    expected = [False, True, False, True, False, True]
    cmp = cmp_wave(time, [(25e-6 + 15e-9, 1), (45e-6 + 40e-9, 0), (105e-6 + 25e-9, 1)])
    up, down, wrong = comparator.resolve_times(time, strobe, cmp, VDD, expected, READ)
    assert wrong == 2
    assert up == pytest.approx(READ)
    assert down == pytest.approx(READ)

    # a decision that stays wrong after its strobe, then a right one with its edge
    cmp = cmp_wave(time, [(25e-6 + 15e-9, 1), (45e-6 + 40e-9, 0), (65e-6 + 20e-9, 1), (85e-6 + 30e-9, 0),
                          (105e-6 + 25e-9, 1)])
    assert comparator.resolve_times(time, strobe, cmp, VDD, expected, READ)[2] == 0


def test_resolve_times_refuse_a_short_record_or_one_direction():
    time, strobe = pulses(STROBES, 5e-6, 110e-6)
    cmp = cmp_wave(time, [(25e-6 + 15e-9, 1)])
    with pytest.raises(ValueError):
        comparator.resolve_times(time, strobe, cmp, VDD, [False, True, True, True, True], READ)
    with pytest.raises(ValueError):
        comparator.resolve_times(time, strobe, cmp, VDD, [False, True, False, True, False, True], READ)
    short = time < 70e-6
    with pytest.raises(ValueError):
        comparator.resolve_times(time[short], strobe[short], cmp[short], VDD, [False, True, False, True, False], READ)


def test_worse_takes_the_larger_in_either_order():
    assert comparator.worse(12e-9, 30e-9) == 30e-9
    assert comparator.worse(30e-9, 12e-9) == 30e-9
    with pytest.raises(ValueError):
        comparator.worse(float("nan"), 12e-9)
