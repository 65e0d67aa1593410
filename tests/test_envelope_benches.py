import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dr  # noqa: E402
import envelope  # noqa: E402
import release  # noqa: E402
import silence  # noqa: E402


# ienv in silence

def test_level_is_the_largest_current_in_the_window():
    time = np.array([0.0, 1e-3, 2e-3, 3e-3])
    voltage = np.array([0.2e-3, 0.5e-3, 0.3e-3, 0.4e-3])
    assert silence.level(time, voltage, 10e6) == pytest.approx(50e-12, rel=1e-9)
    assert silence.level(time, voltage[::-1], 10e6) == pytest.approx(50e-12, rel=1e-9)


def test_level_leaves_out_what_lies_before_the_window():
    time = np.array([0.0, 1e-3, 2e-3, 3e-3])
    voltage = np.array([0.9e-3, 0.2e-3, 0.4e-3, 0.3e-3])
    assert silence.level(time, voltage, 10e6, start=0.5e-3) == pytest.approx(40e-12, rel=1e-9)
    assert silence.level(time, voltage[::-1], 10e6, start=0.5e-3) == pytest.approx(90e-12, rel=1e-9)


def test_level_refuses_garbled_records():
    time = np.array([0.0, 1e-3, 2e-3])
    with pytest.raises(ValueError):
        silence.level(time, np.array([0.1, 0.2]), 10e6)
    with pytest.raises(ValueError):
        silence.level(time, np.array([0.1, 0.2, 0.3]), 0.0)
    with pytest.raises(ValueError):
        silence.level(time, np.array([0.1, 0.2, 0.3]), 10e6, start=5e-3)
    with pytest.raises(ValueError):
        silence.level(time[:1], np.array([0.1]), 10e6)


# input pole

def rc_impedance(pole_hz, sign=1.0):
    freq = np.logspace(3, 8, 5 * 40 + 1)
    return freq, sign * 2e6 / (1 + 1j * freq / pole_hz)


def test_pole_of_a_single_pole_node():
    for pole_hz in (80e3, 160e3):
        freq, impedance = rc_impedance(pole_hz)
        assert dr.pole_frequency(freq, impedance) == pytest.approx(pole_hz, rel=0.01)


def test_pole_taken_from_the_dc_phase_whatever_the_sign():
    freq, impedance = rc_impedance(120e3, sign=-1.0)
    assert dr.pole_frequency(freq, impedance) == pytest.approx(120e3, rel=0.01)


def test_pole_needs_a_turning_impedance():
    freq = np.logspace(3, 8, 41)
    with pytest.raises(ValueError):
        dr.pole_frequency(freq, np.full(len(freq), 2e6, dtype=complex))
    with pytest.raises(ValueError):
        dr.pole_frequency(freq[:-1], rc_impedance(1e5)[1][:40])
    with pytest.raises(ValueError):
        dr.pole_frequency(freq[:2], np.array([1.0, 0.5j]))


# end of calibration

def test_release_drives_tone_cal_en_and_hold_as_the_logic_does():
    lines = envelope.release_controls(37)
    tone = next(line for line in lines if line.startswith("vtone_in"))
    cal_en = next(line for line in lines if line.startswith("vcal_en_in"))
    hold = next(line for line in lines if line.startswith("vhold_in"))
    assert f"{1 / 4096:.9g})" in tone
    assert "pwl(0 {vdd} 0.01 {vdd} 0.010000002 0)" in cal_en
    assert "pwl(0 {vdd} 0.0178125 {vdd} 0.017812502 0)" in hold
    assert "vcode0_in code0_in 0 {1*vdd}" in lines
    assert "vcode1_in code1_in 0 {0*vdd}" in lines
    assert "vstrobe_in strobe_in 0 {0*vdd}" in lines


def test_release_keeps_the_buffers_of_the_fixed_controls_in_order():
    import channel
    kept = [line for line in envelope.release_controls(23) if line.startswith("x")]
    assert kept == [line for line in channel.fixed_controls(23) if line.startswith("x")]


# hold release

def test_hold_release_figures_of_a_known_record():
    time = np.array([0.0, 2e-3, 4e-3, 6e-3, 8e-3])
    voltage = np.array([0.9e-3, 0.3e-3, 0.7e-3, 0.5e-3, 0.4e-3])
    held, peak, quiet = release.figures(time, voltage, 10e6, 2e-3, 8e-3)
    assert held == pytest.approx(30e-12, rel=1e-9)
    assert peak == pytest.approx(70e-12, rel=1e-9)
    assert quiet == pytest.approx(40e-12, rel=1e-9)


def test_hold_release_peak_is_the_largest_in_either_order():
    time = np.array([0.0, 2e-3, 4e-3, 6e-3, 8e-3])
    rising = np.array([0.1e-3, 0.2e-3, 0.3e-3, 0.6e-3, 0.8e-3])
    assert release.figures(time, rising, 10e6, 2e-3, 8e-3)[1] == pytest.approx(80e-12, rel=1e-9)
    falling = np.array([0.1e-3, 0.8e-3, 0.6e-3, 0.3e-3, 0.2e-3])
    assert release.figures(time, falling, 10e6, 2e-3, 8e-3)[1] == pytest.approx(80e-12, rel=1e-9)


def test_hold_release_window_ends_at_stop():
    time = np.array([0.0, 2e-3, 4e-3, 6e-3, 8e-3])
    voltage = np.array([0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3, 0.9e-3])
    held, peak, quiet = release.figures(time, voltage, 10e6, 2e-3, 6e-3)
    assert peak == pytest.approx(40e-12, rel=1e-9)
    assert quiet == pytest.approx(40e-12, rel=1e-9)


def test_hold_release_refuses_garbled_records():
    time = np.array([0.0, 2e-3, 4e-3])
    with pytest.raises(ValueError):
        release.figures(time, np.array([0.1, 0.2]), 10e6, 1e-3, 4e-3)
    with pytest.raises(ValueError):
        release.figures(time, np.array([0.1, 0.2, 0.3]), 10e6, 1e-3, 5e-3)
    with pytest.raises(ValueError):
        release.figures(time, np.array([0.1, 0.2, 0.3]), 10e6, 4e-3, 2e-3)
    with pytest.raises(ValueError):
        release.figures(time, np.array([0.1, 0.2, 0.3]), 0.0, 1e-3, 4e-3)


def test_hold_release_reads_a_written_record_and_refuses_a_missing_one(tmp_path):
    import measure
    path = tmp_path / "release.txt"
    path.write_text("time v(ienv)\n0 1e-4\n0.002 3e-4\n0.004 5e-4\n0.006 2e-4\n")
    data = measure.read_wrdata(path)
    assert release.figures(data["time"], data["v(ienv)"], 10e6, 2e-3, 6e-3)[1] == pytest.approx(50e-12, rel=1e-9)
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")
    path.write_text("time v(ienv)\n0 1e-4\n0.002 garbled\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_hold_release_holds_only_the_hold_control():
    import channel
    lines = release.hold_controls(23)
    assert "vhold_in hold_in 0 pwl(0 {vdd} 0.0078125 {vdd} 0.007812502 0)" in lines
    fixed = channel.fixed_controls(23)
    assert len(lines) == len(fixed)
    assert [line for line in lines if not line.startswith("vhold_in")] == \
        [line for line in fixed if not line.startswith("vhold_in")]
