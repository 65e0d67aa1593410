"""Fits and measures that turn block simulations into parameters of the channel model."""

import math
from pathlib import Path

import numpy as np

import measure

PARAMETERS = ("fc_unit_hz", "n_base", "q", "pole_hz", "gain_dc", "band_dc_na", "tone_na", "trim_step", "mean_hz",
              "attack_ms", "release_ms", "ienv_gain")


def fit_dac_law(codes, fcs):
    """fc_unit (Hz) and n_base of fc = fc_unit (n_base + code), by least squares."""
    codes = np.asarray(codes, dtype=float)
    fcs = np.asarray(fcs, dtype=float)
    if len(codes) != len(fcs) or len(set(codes)) < 3:
        raise ValueError("the dac law needs fc at three or more distinct codes")
    if not (np.isfinite(fcs).all() and (fcs > 0).all()):
        raise ValueError(f"every fc must be positive: {fcs}")
    slope, intercept = np.polyfit(codes, fcs, 1)
    if slope <= 0:
        raise ValueError(f"fc falls with the code ({slope:.3g} Hz a code)")
    return slope, intercept / slope


def natural_frequency(fc, peak, pole_hz):
    """f0 and Q of a second-order low-pass that, behind a pole at pole_hz, turns by -90 deg at fc
    with a gain of peak times its DC gain there."""
    if fc <= 0 or peak <= 0.5 or pole_hz <= 0:
        raise ValueError(f"no low-pass turns -90 deg at {fc} Hz with {peak} times its DC gain")
    lag = math.atan(fc / pole_hz)
    ratio = math.sqrt(1.0 - math.sin(lag) * math.cos(lag) / peak)
    return fc / ratio, peak * ratio / math.cos(lag) ** 2


def low_pass(freq, gain, f0, q, pole_hz):
    s = 1j * np.asarray(freq, dtype=float) / f0
    return gain / (s * s + s / q + 1.0) / (1.0 + 1j * np.asarray(freq, dtype=float) / pole_hz)


def fit_response(freq, h, fc, q, span=2.1):
    """Gain, f0, Q and pole of low_pass that keep the -90 deg point at fc and |h(fc)|, chosen on a
    grid for the least worst error in dB from fc/span to span fc; returns those and the error."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(h, dtype=complex))
    inside = (freq >= fc / span) & (freq <= fc * span)
    if inside.sum() < 5:
        raise ValueError("too few ac points around fc")
    best = None
    for pole_hz in fc * np.geomspace(3.0, 100.0, 61):
        for scale in np.linspace(0.95, 1.05, 101):
            gain = magnitude[0] * scale
            f0, q_model = natural_frequency(fc, q / scale, pole_hz)
            model = np.abs(low_pass(freq[inside], gain, f0, q_model, pole_hz))
            error = float(np.max(np.abs(20.0 * np.log10(model / magnitude[inside]))))
            if best is None or error < best[-1]:
                best = (gain, f0, q_model, pole_hz, error)
    return best


def response_at(freq, h, frequency):
    """h at one frequency inside an .ac sweep, from 1/h taken as quadratic in f through the three
    nearest points, which is exact for a second-order low-pass."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if len(freq) < 3 or len(freq) != len(h):
        raise ValueError("too few or unequal ac points")
    if not freq[0] <= frequency <= freq[-1]:
        raise ValueError(f"{frequency:.6g} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    k = int(np.searchsorted(freq, frequency))
    first = min(max(k - 1, 0), len(freq) - 3)
    around = slice(first, first + 3)
    inverse = np.polyfit(freq[around], 1.0 / h[around], 2)
    return 1.0 / np.polyval(inverse, frequency)


def projection_amplitude(time, wave, frequency, periods):
    """Amplitude of the tone in the last whole periods of a record, by least squares on a
    constant, a cosine and a sine."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 4:
        raise ValueError("time and wave must be equal and long enough")
    if not (np.isfinite(time).all() and np.isfinite(wave).all()):
        raise ValueError("the record holds a non-finite value")
    if frequency <= 0 or periods < 1:
        raise ValueError("the frequency must be positive and the window one period or more")
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise ValueError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    inside = time >= start
    if inside.sum() < 8 * periods:
        raise ValueError("fewer than 8 samples a period")
    phase = 2.0 * math.pi * frequency * time[inside]
    basis = np.column_stack([np.ones(phase.size), np.cos(phase), np.sin(phase)])
    (_, a, b), *_ = np.linalg.lstsq(basis, wave[inside], rcond=None)
    return math.hypot(a, b)


def decay_time_constant(time, wave, start, stop, floor=0.0):
    """Time constant of an exponential decay towards floor between start and stop."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three samples from {start} to {stop}")
    above = wave[inside] - floor
    if not (above > 0).all():
        raise ValueError("the wave reaches its floor inside the decay window")
    slope, _ = np.polyfit(time[inside], np.log(above), 1)
    if slope >= 0:
        raise ValueError("the wave does not decay")
    return -1.0 / slope


def gain_error_db(model, transistors):
    """Largest |20 log10(model / transistors)| over paired gains."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if len(model) == 0 or len(model) != len(transistors):
        raise ValueError("the gains must be paired")
    if not ((model > 0).all() and (transistors > 0).all()):
        raise ValueError("every gain must be positive")
    return float(np.max(np.abs(20.0 * np.log10(model / transistors))))


def write_parameters(path, parameters):
    """One 'name value' line for each parameter of the model, every one of them present."""
    missing = [name for name in PARAMETERS if name not in parameters]
    unknown = [name for name in parameters if name not in PARAMETERS]
    if missing or unknown:
        raise ValueError(f"parameters missing {missing}, unknown {unknown}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise ValueError(f"{name} is {parameters[name]}")
    Path(path).write_text("".join(f"{name} {parameters[name]:.9g}\n" for name in PARAMETERS))


def read_parameters(path):
    """The parameters of a file written by write_parameters, refusing anything else."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or fields[0] not in PARAMETERS or fields[0] in found:
            raise ValueError(f"{path}:{number}: cannot read {line!r}")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise ValueError(f"{path}: missing {missing}")
    return found


def read_record(path, columns):
    """Columns of the model testbench's record, with its header checked; the record has the form of
    an ngspice wrdata file of real vectors."""
    table = measure.read_wrdata(path)
    if any(name not in table or np.iscomplexobj(table[name]) for name in columns):
        raise ValueError(f"{path}: header {list(table)} lacks some of {columns}")
    return {name: table[name] for name in columns}
