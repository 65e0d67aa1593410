import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import ripple  # noqa: E402

VDD = 1.8
MEAN = 24e-9
FIRST_EDGE = 0.1e-3


def record(ripple_fraction, periods=12, drift=0.0, phase=0.0, inverted=False, points_per_period=400):
    """A current at MEAN with a sine at the tone whose peak falls a quarter period after each rising
    edge (phase turns it later), a linear drift in A/s, and the square tone itself."""
    period = ripple.PERIOD
    stop = FIRST_EDGE + periods * period
    time = np.linspace(0.0, stop, int(stop / period * points_per_period) + 1)
    angle = 2 * math.pi * (time - FIRST_EDGE) / period - phase
    current = MEAN * (1 + ripple_fraction * np.sin(angle)) + drift * time
    high = ((time - FIRST_EDGE) % period < period / 2) & (time >= FIRST_EDGE)
    if inverted:
        high = ~high & (time >= FIRST_EDGE)
    tone = np.where(high, VDD, 0.0)
    return time, current, tone


# known answers

def test_ripple_in_quadrature_is_the_sine_amplitude():
    for fraction in (0.004, 0.017):
        value, average = measure.quadrature_ripple(*record(fraction), VDD)
        assert value == pytest.approx(fraction, rel=2e-3)
        assert average == pytest.approx(MEAN, rel=1e-3)


def test_sign_follows_the_strobe_that_reads_higher():
    value, _ = measure.quadrature_ripple(*record(-0.017), VDD)
    assert value == pytest.approx(-0.017, rel=2e-3)


def test_tone_taken_from_its_falling_edge_turns_the_sign():
    value, _ = measure.quadrature_ripple(*record(0.017, inverted=True), VDD)
    assert value == pytest.approx(-0.017, rel=2e-3)


def test_ripple_in_phase_with_the_tone_gives_nothing():
    value, _ = measure.quadrature_ripple(*record(0.017, phase=math.pi / 2), VDD)
    assert abs(value) < 3e-4


def test_a_late_ripple_counts_by_its_cosine():
    value, _ = measure.quadrature_ripple(*record(0.017, phase=math.pi / 3, points_per_period=4000), VDD)
    assert value == pytest.approx(0.017 * 0.5, rel=5e-3)


def test_linear_drift_drops_out():
    # 1 % of the mean a period would move a plain half difference by 0.25 % of the mean
    drift = 0.01 * MEAN / ripple.PERIOD
    for sign in (1, -1):
        value, average = measure.quadrature_ripple(*record(0.004, drift=sign * drift), VDD)
        assert value == pytest.approx(0.004 * MEAN / average, rel=5e-3)


def test_only_the_last_periods_count():
    time, early, tone = record(0.05)
    _, late, _ = record(0.002)
    for first, second, expected in ((early, late, 0.002), (late, early, 0.05)):
        joined = np.where(time < time[-1] - 9 * ripple.PERIOD, first, second)
        value, _ = measure.quadrature_ripple(time, joined, tone, VDD, periods=6)
        assert value == pytest.approx(expected, rel=5e-3)


# garbled and missing input

def test_refuses_unequal_or_short_vectors():
    time, current, tone = record(0.01)
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time, current[:-1], tone, VDD)
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time[:1], current[:1], tone[:1], VDD)


def test_refuses_non_finite_values_and_time_that_does_not_rise():
    time, current, tone = record(0.01)
    broken = current.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time, broken, tone, VDD)
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time[::-1], current, tone, VDD)


def test_refuses_a_record_without_enough_tone_periods():
    time, current, tone = record(0.01, periods=5)
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time, current, tone, VDD, periods=6)
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time, current, np.zeros_like(tone), VDD)


def test_refuses_a_tone_at_the_wrong_period():
    time, current, _ = record(0.01)
    tone = np.where((time % (ripple.PERIOD / 2)) < ripple.PERIOD / 4, VDD, 0.0)
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time, current, tone, VDD)


def test_refuses_a_current_without_a_positive_mean():
    time, current, tone = record(0.01)
    with pytest.raises(ValueError):
        measure.quadrature_ripple(time, -current, tone, VDD)


# deck

def test_tone_source_is_a_square_at_eight_clocks():
    lines = ripple.controls(25, 0, VDD)
    tone = [line for line in lines if line.startswith("vtone_in ")]
    assert len(tone) == 1
    fields = tone[0].replace("(", " ").replace(")", " ").split()
    assert float(fields[-1]) == pytest.approx(8 / 32768)
    assert float(fields[-2]) == pytest.approx(4 / 32768, rel=1e-4)
    assert any(line.startswith("vcal_en_in ") and "{1*vdd}" in line for line in lines)
    assert any(line.startswith("vstrobe_in ") and "{0*vdd}" in line for line in lines)
