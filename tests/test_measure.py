import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def lowpass(fc, q, points_per_decade=40, sign=1.0):
    freq = np.logspace(2, 5, 3 * points_per_decade + 1)
    s = 1j * freq / fc
    return freq, sign / (1.0 + s / q + s * s)


def two_pole(t0, f1, f2):
    freq = np.logspace(0, 9, 9 * 40 + 1)
    return freq, t0 / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


# ngspice files

def test_reads_real_ac_output():
    vectors = measure.read_wrdata(CASES / "rlc_ac.txt")
    assert list(vectors) == ["frequency", "v(out)", "v(inv)"]
    freq = vectors["frequency"]
    assert freq[0] == pytest.approx(100) and freq[-1] == pytest.approx(10e3)

    s = 2j * np.pi * freq
    expected = 1.0 / (1.0 + s * 97.14046819573691 * 100e-9 + s * s * 15.098032898059157e-3 * 100e-9)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-6)
    assert np.allclose(vectors["v(inv)"], -expected, rtol=1e-6)

    for h in (vectors["v(out)"], vectors["v(inv)"]):
        fc, q = measure.fc_and_q(freq, h)
        assert fc == pytest.approx(4096, rel=0.005)
        assert q == pytest.approx(4.0, rel=0.01)


def test_tian_probe_on_real_output():
    voltage_run = measure.read_wrdata(CASES / "tian_v.txt")
    current_run = measure.read_wrdata(CASES / "tian_i.txt")
    loop = measure.tian_loop_gain(voltage_run["i(vprobe)"], voltage_run["v(n)"],
                                  current_run["i(vprobe)"], current_run["v(n)"])
    freq = voltage_run["frequency"]
    expected = 25.0 / (1 + 2j * np.pi * freq * 50e3 * 1e-9)
    assert np.allclose(loop, expected, rtol=1e-6)


def test_tian_probe_on_bilateral_two_port():
    y11, y12, y21, y22 = 2e-5 + 1e-6j, 4e-4, -3e-6 + 2e-6j, 1e-5
    total = y11 + y12 + y21 + y22
    iv = (y12 * y21 - y11 * y22) / total
    vv = (y12 + y22) / total
    ii = (y21 + y22) / total
    vi = 1.0 / total
    loop = measure.tian_loop_gain(iv, vv, ii, vi)
    assert loop == pytest.approx((y12 + y21) / (y11 + y22), rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    " frequency v(out) v(out)\n",
    " frequency v(out) v(out)\n 1.0 2.0\n",
    " time v(out)\n 0.0 1.0\n 1e-6 1.0x\n",
    " time v(out)\n 0.0 nan\n",
    " 0.0 1.0\n 1e-6 2.0\n",
    " time v(out) time v(in)\n 0 1 0 2\n",
])
def test_bad_files_raise(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.txt")


# fc and q

@pytest.mark.parametrize("fc, q, sign", [(4096, 4, 1), (2000, 2, 1), (4096, 4, -1)])
def test_fc_and_q(fc, q, sign):
    measured_fc, measured_q = measure.fc_and_q(*lowpass(fc, q, sign=sign))
    assert measured_fc == pytest.approx(fc, rel=0.002)
    assert measured_q == pytest.approx(q, rel=0.01)


def test_fc_and_q_tell_apart_octave_and_conjugate():
    freq, h = lowpass(8192, 4)
    assert measure.fc_and_q(freq, h)[0] == pytest.approx(8192, rel=0.002)
    freq, h = lowpass(4096, 4)
    with pytest.raises(ValueError):
        measure.fc_and_q(freq, np.conj(h))
    with pytest.raises(ValueError):
        measure.fc_and_q(freq[:40], h[:40])


# thd

def test_thd():
    time = np.sort(np.random.default_rng(1).uniform(0, 10e-3, 40000))
    f0 = 4096.0
    pure = 0.5 * np.sin(2 * np.pi * f0 * time + 0.3)
    result = measure.harmonic_distortion(time, pure, f0, periods=20)
    assert result.thd < 1e-4
    assert result.amplitude == pytest.approx(0.5, rel=0.005)
    assert result.rms == pytest.approx(0.5 / math.sqrt(2), rel=0.005)

    distorted = pure + 0.015 * np.sin(3 * 2 * np.pi * f0 * time)
    result = measure.harmonic_distortion(time, distorted, f0, periods=20)
    assert result.thd == pytest.approx(0.03, abs=0.001)

    with pytest.raises(ValueError):
        measure.harmonic_distortion(time, pure, f0, periods=100)


# noise and dynamic range

def test_noise_flat_and_flicker():
    freq = np.logspace(1, 5, 161)
    flat = measure.integrated_noise(freq, np.full_like(freq, 1e-12))
    assert flat == pytest.approx(1e-12 * math.sqrt(19900), rel=1e-9)

    flicker = measure.integrated_noise(freq, 1e-9 / np.sqrt(freq))
    assert flicker == pytest.approx(1e-9 * math.sqrt(math.log(200)), rel=0.005)

    with pytest.raises(ValueError):
        measure.integrated_noise(freq[freq > 200], flat)


def test_dr_db():
    assert measure.dr_db(1e-9, 1e-12) == pytest.approx(60.0)
    with pytest.raises(ValueError):
        measure.dr_db(1e-9, 0.0)


# t90

@pytest.mark.parametrize("start, end", [(0.2, 1.0), (1.0, 0.2)])
def test_t90_rise_and_fall(start, end):
    tau, t_step = 0.5e-3, 1e-3
    time = np.linspace(0, 6e-3, 3001)
    wave = np.where(time < t_step, start, end + (start - end) * np.exp(-(time - t_step) / tau))
    measured = measure.t90(time, wave, t_step, (5e-3, 6e-3))
    assert measured == pytest.approx(tau * math.log(10), rel=0.01)


def test_t90_rejects_flat_wave_and_early_window():
    time = np.linspace(0, 6e-3, 601)
    with pytest.raises(ValueError):
        measure.t90(time, np.ones_like(time), 1e-3, (5e-3, 6e-3))
    wave = np.where(time < 1e-3, 0.0, 1.0)
    with pytest.raises(ValueError):
        measure.t90(time, wave, 1e-3, (0.5e-3, 6e-3))


# phase margin

def test_phase_margin_two_pole():
    t0, f1, f2 = 1000.0, 100.0, 50e3
    # |T| = 1 solves a quadratic in f squared
    b = f1 * f1 + f2 * f2
    f_unity = math.sqrt((-b + math.sqrt(b * b + 4 * (t0 * t0 - 1) * f1 * f1 * f2 * f2)) / 2)
    expected = 180 - math.degrees(math.atan(f_unity / f1) + math.atan(f_unity / f2))

    margin = measure.phase_margin(*two_pole(t0, f1, f2))
    assert margin.crossed
    assert margin.pm_deg == pytest.approx(expected, abs=0.5)
    assert margin.f_unity == pytest.approx(f_unity, rel=0.01)


def test_phase_margin_without_crossing_or_above_unity():
    margin = measure.phase_margin(*two_pole(0.5, 100.0, 50e3))
    assert not margin.crossed and margin.pm_deg == 180.0
    assert margin.largest == pytest.approx(0.5, rel=0.01)

    # an inverted loop far below unity cannot ring, one that reaches unity is a sign error
    freq, small = two_pole(1e-4, 100.0, 50e3)
    margin = measure.phase_margin(freq, -small)
    assert not margin.crossed and margin.largest == pytest.approx(1e-4, rel=0.01)

    freq, loop = two_pole(1000.0, 100.0, 50e3)
    with pytest.raises(ValueError):
        measure.phase_margin(freq[:120], loop[:120])
    with pytest.raises(ValueError):
        measure.phase_margin(freq, -loop)


# searches and worst-of

def test_bisect_code():
    calls = []

    def passes(code):
        calls.append(code)
        return code >= 37

    assert measure.bisect_code(passes, 0, 63) == 37
    assert len(calls) <= 7
    assert measure.bisect_code(lambda code: False, 0, 63) is None
    assert measure.bisect_code(lambda code: True, 2, 61) == 2


def test_bisect_level():
    low, high = measure.bisect_level(lambda a: a > 0.3, 0.0, 1.0, 20)
    assert low <= 0.3 < high and high - low < 1e-6
    low, high = measure.bisect_level(lambda a: a > 3e-8, 1e-9, 1e-6, 30, geometric=True)
    assert low <= 3e-8 < high and high / low < 1.0001


@pytest.mark.parametrize("figures", [
    [(52.0, "tt"), (47.5, "slow_cold")],
    [(47.5, "slow_cold"), (52.0, "tt")],
])
def test_worst_of_either_order(figures):
    assert measure.worst_of(figures, minimum=45.0) == (47.5, "slow_cold")
    assert measure.worst_of(figures, maximum=60.0) == (52.0, "tt")


def test_worst_of_two_sided_and_nan():
    figures = [(-3.0, "fast_hot"), (4.0, "slow_cold"), (0.5, "tt")]
    assert measure.worst_of(figures, minimum=-5.0, maximum=5.0) == (4.0, "slow_cold")
    assert measure.worst_of(figures + [(math.nan, "x")], minimum=-5.0)[1] == "x"
    with pytest.raises(ValueError):
        measure.worst_of(figures)


# band current noise from node voltage noise

def test_current_density_divides_by_the_node_impedance():
    freq = np.logspace(2, 4.5, 51)
    z_freq = np.logspace(1.5, 5, 71)
    impedance = 2e6 * (1 + 1j * z_freq / 1e6)
    density = measure.current_density(freq, np.full(51, 2e-6), z_freq, impedance)
    assert np.allclose(density, 1e-12, rtol=1e-3)
    # the same from a falling impedance: 1 pA at 1 kHz and 2 pA at 2 kHz
    falling = measure.current_density([1e3, 2e3], [2e-6, 2e-6], [500, 4e3], [4e6, 0.5e6])
    assert falling == pytest.approx([1e-12, 2e-12], rel=1e-6)


def test_current_density_needs_covering_impedance():
    with pytest.raises(ValueError):
        measure.current_density([50, 1e3], [1e-6, 1e-6], [100, 1e4], [1e6, 1e6])
    with pytest.raises(ValueError):
        measure.current_density([100, 1e3], [1e-6, 1e-6], [100, 1e4], [1e6, 0])


def test_node_current_recovers_the_source_through_a_parallel_rc():
    # a band current into 1 MOhm || 1 pF: the node voltage gains the pole at 159 kHz, the current does not
    freq, h = lowpass(4096, 4.0)
    impedance = 1e6 / (1 + 2j * np.pi * freq * 1e6 * 1e-12)
    current = measure.node_current(freq, h * impedance, freq, impedance)
    assert np.allclose(current, h, rtol=1e-12)
    fc, q = measure.fc_and_q(freq, current)
    assert fc == pytest.approx(4096, rel=0.002)
    assert q == pytest.approx(4.0, rel=0.01)
    # the node pole adds 1.5 degrees at fc, which at a phase slope of 2q per e-fold is 0.33 % of fc
    fc_voltage, _ = measure.fc_and_q(freq, h * impedance)
    assert 0.996 < fc_voltage / fc < 0.998


def test_node_current_refuses_other_sweeps_and_a_zero_impedance():
    freq = np.logspace(2, 4, 5)
    with pytest.raises(ValueError):
        measure.node_current(freq, np.ones(5), freq * 1.01, np.ones(5))
    with pytest.raises(ValueError):
        measure.node_current(freq, np.ones(5), freq[:4], np.ones(4))
    with pytest.raises(ValueError):
        measure.node_current(freq, np.ones(5), freq, np.array([1, 1, 0, 1, 1]))


def test_gm_ut_per_id_weak_inversion():
    thermal_voltage = 1.380649e-23 * 300.15 / 1.602176634e-19
    drain_current = 20e-9
    gm = drain_current / (1.3 * thermal_voltage)
    assert measure.gm_ut_per_id(gm, drain_current, 27.0) == pytest.approx(1 / 1.3, rel=1e-6)
    assert measure.gm_ut_per_id(gm, -drain_current, 27.0) == pytest.approx(1 / 1.3, rel=1e-6)
    assert measure.gm_ut_per_id(gm / 2, drain_current, 27.0) == pytest.approx(0.5 / 1.3, rel=1e-6)
    # the same gm reads lower when cold, since UT falls with temperature
    assert measure.gm_ut_per_id(gm, drain_current, 0.0) < measure.gm_ut_per_id(gm, drain_current, 27.0)


def test_gm_ut_per_id_refuses_a_dead_device():
    with pytest.raises(ValueError):
        measure.gm_ut_per_id(1e-9, 0.0, 27.0)
    with pytest.raises(ValueError):
        measure.gm_ut_per_id(0.0, 1e-9, 27.0)
    with pytest.raises(ValueError):
        measure.gm_ut_per_id(float("nan"), 1e-9, 27.0)
