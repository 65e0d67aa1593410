import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402
import model_fit  # noqa: E402

TT = {"fc_unit_hz": 70.8, "n_base": 34.55, "q": 3.85, "pole_hz": 37e3, "gain_dc": 0.0746, "band_dc_na": 24.4,
      "tone_na": 33.2, "trim_step": 0.015, "mean_hz": 110.0, "attack_ms": 0.2, "release_ms": 33.6, "ienv_gain": 1.25}


# dac law

def test_dac_law_from_exact_points():
    codes = [0, 21, 42, 63]
    fc_unit, n_base = model_fit.fit_dac_law(codes, [70.0 * (34.0 + code) for code in codes])
    assert fc_unit == pytest.approx(70.0, rel=1e-9)
    assert n_base == pytest.approx(34.0, rel=1e-9)


def test_dac_law_sees_a_doubled_unit():
    codes = [0, 21, 42, 63]
    fc_unit, n_base = model_fit.fit_dac_law(codes, [70.0 * (34.0 + 2 * code) for code in codes])
    assert fc_unit == pytest.approx(140.0, rel=1e-9)
    assert n_base == pytest.approx(17.0, rel=1e-9)


def test_dac_law_refuses_too_few_or_falling_points():
    with pytest.raises(ValueError):
        model_fit.fit_dac_law([0, 63], [2000.0, 6000.0])
    with pytest.raises(ValueError):
        model_fit.fit_dac_law([0, 0, 63], [2000.0, 2000.0, 6000.0])
    with pytest.raises(ValueError):
        model_fit.fit_dac_law([0, 21, 42], [6000.0, 5000.0, 4000.0])
    with pytest.raises(ValueError):
        model_fit.fit_dac_law([0, 21, 42], [2000.0, math.nan, 4000.0])


# filter shape

def sweep(gain=0.0746, f0=4150.0, q=3.85, pole_hz=37e3, points=40):
    freq = np.logspace(2, 5, 3 * points + 1)
    return freq, -model_fit.low_pass(freq, gain, f0, q, pole_hz)


def test_natural_frequency_without_pole_is_the_phase_point():
    f0, q = model_fit.natural_frequency(4096.0, 4.0, 1e15)
    assert f0 == pytest.approx(4096.0, rel=1e-9)
    assert q == pytest.approx(4.0, rel=1e-9)


def test_natural_frequency_behind_a_pole():
    freq, h = sweep(points=2000)
    fc, peak = measure.fc_and_q(freq, h)
    assert fc < 4150.0 * 0.99
    f0, q = model_fit.natural_frequency(fc, peak, 37e3)
    assert f0 == pytest.approx(4150.0, rel=2e-4)
    assert q == pytest.approx(3.85, rel=2e-3)


def test_natural_frequency_refuses_no_peak():
    with pytest.raises(ValueError):
        model_fit.natural_frequency(4096.0, 0.3, 37e3)
    with pytest.raises(ValueError):
        model_fit.natural_frequency(-4096.0, 4.0, 37e3)


def test_fit_response_recovers_the_shape():
    freq, h = sweep()
    fc, peak = measure.fc_and_q(freq, h)
    gain, f0, q, pole_hz, error = model_fit.fit_response(freq, h, fc, peak)
    assert gain == pytest.approx(0.0746, rel=0.002)
    assert f0 == pytest.approx(4150.0, rel=0.002)
    assert q == pytest.approx(3.85, rel=0.01)
    assert pole_hz == pytest.approx(37e3, rel=0.1)
    assert error < 0.02


def test_fit_response_reports_a_shape_it_cannot_follow():
    freq, h = sweep()
    h = h * (1 + 1j * freq / 8e3)
    fc, peak = measure.fc_and_q(freq, h)
    assert model_fit.fit_response(freq, h, fc, peak)[-1] > 0.5


def test_response_between_points_of_a_coarse_sweep():
    freq, h = sweep(pole_hz=1e15)
    for frequency in (2075.0, 4150.0, 5869.0, 8300.0):
        exact = -model_fit.low_pass(frequency, 0.0746, 4150.0, 3.85, 1e15)
        assert abs(model_fit.response_at(freq, h, frequency) / exact - 1) < 1e-6


def test_response_outside_the_sweep_fails():
    freq, h = sweep()
    with pytest.raises(ValueError):
        model_fit.response_at(freq, h, 50.0)
    with pytest.raises(ValueError):
        model_fit.response_at(freq[:2], h[:2], 150.0)


# projection and decay

def test_projection_finds_the_tone_amid_offset_and_harmonic():
    time = np.arange(0, 2e-3, 1e-6)
    for phase in (0.0, 1.0):
        wave = 5.0 + 3.0 * np.sin(2 * np.pi * 4096 * time + phase) + 0.4 * np.sin(2 * np.pi * 8192 * time)
        assert model_fit.projection_amplitude(time, wave, 4096.0, 8) == pytest.approx(3.0, rel=1e-3)
    wave = 3.0 * np.sin(2 * np.pi * 2048 * time)
    assert model_fit.projection_amplitude(time, wave, 4096.0, 8) < 0.01


def test_projection_refuses_short_or_garbled_records():
    time = np.arange(0, 1e-3, 1e-6)
    wave = np.sin(2 * np.pi * 4096 * time)
    with pytest.raises(ValueError):
        model_fit.projection_amplitude(time, wave, 4096.0, 8)
    with pytest.raises(ValueError):
        model_fit.projection_amplitude(time, wave[:-1], 4096.0, 2)
    wave[10] = math.nan
    with pytest.raises(ValueError):
        model_fit.projection_amplitude(time, wave, 4096.0, 2)


def test_decay_time_constant_above_a_floor():
    time = np.linspace(0, 10e-3, 1001)
    for tau in (0.03, 0.006):
        wave = 0.1e-9 + 3e-9 * np.exp(-time / tau)
        assert model_fit.decay_time_constant(time, wave, 2e-3, 10e-3, 0.1e-9) == pytest.approx(tau, rel=1e-6)


def test_decay_time_constant_refuses_a_rise_or_the_floor():
    time = np.linspace(0, 10e-3, 1001)
    with pytest.raises(ValueError):
        model_fit.decay_time_constant(time, 1e-9 * np.exp(time / 0.03), 2e-3, 10e-3)
    with pytest.raises(ValueError):
        model_fit.decay_time_constant(time, 1e-9 * np.exp(-time / 0.03), 2e-3, 10e-3, floor=2e-9)
    with pytest.raises(ValueError):
        model_fit.decay_time_constant(time, 1e-9 * np.exp(-time / 0.03), 20e-3, 30e-3)


# gain error

def test_gain_error_is_the_largest_in_either_order_and_sign():
    assert model_fit.gain_error_db([1.0, 2.0], [1.0, 1.0]) == pytest.approx(6.0206, abs=1e-4)
    assert model_fit.gain_error_db([2.0, 1.0], [1.0, 1.0]) == pytest.approx(6.0206, abs=1e-4)
    assert model_fit.gain_error_db([1.0, 1.0], [1.0, 2.0]) == pytest.approx(6.0206, abs=1e-4)
    assert model_fit.gain_error_db([1.1, 0.5], [1.0, 1.0]) == pytest.approx(6.0206, abs=1e-4)


def test_gain_error_refuses_unpaired_or_empty_gains():
    with pytest.raises(ValueError):
        model_fit.gain_error_db([1.0], [1.0, 1.0])
    with pytest.raises(ValueError):
        model_fit.gain_error_db([], [])
    with pytest.raises(ValueError):
        model_fit.gain_error_db([0.0], [1.0])


# parameter and record files

def test_parameters_round_trip(tmp_path):
    model_fit.write_parameters(tmp_path / "p.txt", TT)
    assert model_fit.read_parameters(tmp_path / "p.txt") == pytest.approx(TT, rel=1e-8)


def test_parameters_refuse_garbled_files(tmp_path):
    with pytest.raises(ValueError):
        model_fit.write_parameters(tmp_path / "p.txt", {name: TT[name] for name in list(TT)[1:]})
    with pytest.raises(ValueError):
        model_fit.write_parameters(tmp_path / "p.txt", TT | {"qq": 1.0})
    with pytest.raises(ValueError):
        model_fit.write_parameters(tmp_path / "p.txt", TT | {"q": math.nan})
    model_fit.write_parameters(tmp_path / "p.txt", TT)
    text = (tmp_path / "p.txt").read_text()
    for garbled in (text.replace("q 3.85", "q four"), text.replace("q 3.85", "q 3.85 5"),
                    text.replace("q 3.85", "qq 3.85"), text + "q 3.85\n", text.replace("q 3.85\n", "")):
        (tmp_path / "g.txt").write_text(garbled)
        with pytest.raises(ValueError):
            model_fit.read_parameters(tmp_path / "g.txt")
    with pytest.raises(FileNotFoundError):
        model_fit.read_parameters(tmp_path / "missing.txt")


def test_record_refuses_garbled_files(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("time band0\n0 1\n1e-6 2\n")
    assert list(model_fit.read_record(path, ["time", "band0"])["band0"]) == [1.0, 2.0]
    for garbled in ("time band1\n0 1\n", "time band0\n0 1\n1e-6\n", "time band0\n0 x\n", "time band0\n",
                    "time band0\n0 nan\n"):
        path.write_text(garbled)
        with pytest.raises(ValueError):
            model_fit.read_record(path, ["time", "band0"])
    with pytest.raises(FileNotFoundError):
        model_fit.read_record(tmp_path / "missing.txt", ["time"])


# the model in icarus against the analytic response

@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_model_gain_follows_its_own_equations(folder):
    program = model.compile_model()
    centre = TT["fc_unit_hz"] * (TT["n_base"] + 24)
    record = model.run_model(program, "check", TT, 24, centre, 1.0, 0.0, 6e-3, 4e-3, 6e-3, 1e-6)
    for index in range(5):
        tone = centre * 2.0 ** ((index - 2) / 2.0)
        gain = model_fit.projection_amplitude(record["time"], record[f"band{index}"], tone, int(2e-3 * tone))
        exact = abs(model_fit.low_pass(tone, TT["gain_dc"], centre, TT["q"], TT["pole_hz"]))
        assert 20 * math.log10(gain / exact) == pytest.approx(0.0, abs=0.03)


def test_model_stops_on_a_garbled_parameter(folder):
    program = model.compile_model()
    with pytest.raises(ValueError):
        model.run_model(program, "check", TT | {"q": math.inf}, 24, 4096.0, 1.0, 0.0, 1e-3, 0.0, 1e-3, 1e-6)
    (folder / "bad_params.txt").write_text("q 3.85\n")
    done = model.subprocess.run(["vvp", "-n", program.name, "+model_params=bad_params.txt", "+code=24", "+half=0",
                                 "+centre_hz=4096", "+amplitude_na=1", "+start_s=0", "+stop_s=1e-3", "+record_s=0",
                                 "+end_s=1e-3", "+sample_s=1e-6", "+out=bad.txt"], cwd=folder, capture_output=True)
    assert done.returncode != 0
