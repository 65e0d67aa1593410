import math
from collections import namedtuple
from pathlib import Path

import numpy as np

import timing

Distortion = namedtuple("Distortion", "thd amplitude rms")
Margin = namedtuple("Margin", "pm_deg f_unity crossed largest")


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    # expected form: one header line of names, the scale first, then one column per real
    # vector and two columns (real, imag) under a repeated name per complex vector, e.g.
    #   frequency  v(out)  v(out)  i(vp)  i(vp)
    # the reader refuses files written without those two options
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")

    names = lines[0].split()
    if all(_is_number(name) for name in names):
        raise ValueError(f"{path}: no header line; write with 'set wr_vecnames'")

    # group repeated names into complex vectors
    columns = []
    for name in names:
        if columns and columns[-1][0] == name and columns[-1][1] == 1:
            columns[-1][1] = 2
        elif any(seen == name for seen, _ in columns):
            raise ValueError(f"{path}: vector {name} repeats; write with 'set wr_singlescale'")
        else:
            columns.append([name, 1])

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    table = np.array(rows)

    vectors = {}
    index = 0
    for name, width in columns:
        if width == 2:
            vectors[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            vectors[name] = table[:, index]
        index += width
    return vectors


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _log_interp(f, f_low, f_high, y_low, y_high):
    fraction = math.log(f / f_low) / math.log(f_high / f_low)
    return y_low + fraction * (y_high - y_low)


def phase_crossing(freq, h, degrees):
    """Frequency at which h has turned by degrees (negative: a lag) from its DC phase, and the
    index of the first point at or past it."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if len(freq) < 3 or len(freq) != len(h):
        raise ValueError("too few or unequal ac points")

    # a real network has a DC phase of 0 or 180 deg; snap to it, since the lowest point
    # already lags by a fraction of a degree and that would shift the crossing
    phase = np.degrees(np.unwrap(np.angle(h)))
    phase -= 180.0 * round(phase[0] / 180.0)
    below = np.nonzero(phase <= degrees)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"phase never turns to {degrees:g} deg (lowest {phase.min():.1f} deg)")
    k = below[0]
    fraction = (degrees - phase[k - 1]) / (phase[k] - phase[k - 1])
    return math.exp(math.log(freq[k - 1]) + fraction * math.log(freq[k] / freq[k - 1])), k


def fc_and_q(freq, h):
    """Centre frequency at -90 deg from the DC phase, and |H(fc)|/|H(DC)|."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    fc, k = phase_crossing(freq, h, -90.0)

    # |H| peaks too sharply for linear interpolation; 1/H of a biquad is quadratic in f,
    # so fit that through three points around fc instead
    around = slice(k - 1, k + 2) if k + 1 < len(freq) else slice(k - 2, k + 1)
    inverse = np.polyfit(freq[around], 1.0 / h[around], 2)
    peak = 1.0 / abs(np.polyval(inverse, fc))
    return fc, peak / abs(h[0])


def harmonic_distortion(time, wave, f0, periods, harmonics=9, samples_per_period=256):
    """THD over harmonics 2..harmonics, with the fundamental's peak and rms."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    span = periods / f0
    start = time[-1] - span
    if start < time[0]:
        raise ValueError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")

    # uniform grid over whole periods
    count = periods * samples_per_period
    grid = start + span * np.arange(count) / count
    x = np.interp(grid, time, wave)

    phase = 2j * np.pi * np.arange(count) / count
    amplitudes = [2.0 / count * abs(np.sum(x * np.exp(-phase * n * periods)))
                  for n in range(1, harmonics + 1)]
    fundamental = amplitudes[0]
    if fundamental == 0.0:
        raise ValueError("no fundamental")
    thd = math.sqrt(sum(a * a for a in amplitudes[1:])) / fundamental
    return Distortion(thd, fundamental, fundamental / math.sqrt(2.0))


def integrated_noise(freq, density, f_low=100.0, f_high=20e3):
    """Rms of a noise density in units/sqrt(Hz), integrated over f_low..f_high."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    # allow for the 9 digits that wrdata prints
    if freq[0] > f_low * (1 + 1e-8) or freq[-1] < f_high * (1 - 1e-8):
        raise ValueError(f"noise data {freq[0]:.3g}..{freq[-1]:.3g} Hz does not cover the band")

    # band edges interpolated in linear f, like the trapezoid
    f_low, f_high = max(f_low, freq[0]), min(f_high, freq[-1])
    inside = (freq > f_low) & (freq < f_high)
    f = np.concatenate(([f_low], freq[inside], [f_high]))
    p = np.concatenate(([np.interp(f_low, freq, power)], power[inside],
                        [np.interp(f_high, freq, power)]))
    return math.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f)))


def current_density(freq, voltage_density, impedance_freq, impedance):
    """Current noise density from a node's voltage noise and that node's impedance, log-interpolated."""
    freq = np.asarray(freq, dtype=float)
    impedance_freq = np.asarray(impedance_freq, dtype=float)
    magnitude = np.abs(np.asarray(impedance, dtype=complex))
    if freq.min() < impedance_freq.min() * (1 - 1e-6) or freq.max() > impedance_freq.max() * (1 + 1e-6):
        raise ValueError("the impedance sweep does not cover the noise sweep")
    if not (magnitude > 0).all():
        raise ValueError("the node impedance must be positive")
    interpolated = np.exp(np.interp(np.log(freq), np.log(impedance_freq), np.log(magnitude)))
    return np.asarray(voltage_density, dtype=float) / interpolated


def node_current(freq, voltage, impedance_freq, impedance):
    """Current into a node from its voltage and its own impedance, both from .ac on one sweep."""
    freq = np.asarray(freq, dtype=float)
    impedance_freq = np.asarray(impedance_freq, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    impedance = np.asarray(impedance, dtype=complex)
    if len(freq) != len(voltage) or len(impedance_freq) != len(impedance):
        raise ValueError("each sweep needs one value per frequency")
    if len(freq) != len(impedance_freq) or not np.allclose(freq, impedance_freq, rtol=1e-8):
        raise ValueError("the voltage and impedance sweeps must share their frequencies")
    if not (np.abs(impedance) > 0).all():
        raise ValueError("the node impedance must not vanish")
    return voltage / impedance


def dr_db(signal_rms, noise_rms):
    if signal_rms <= 0.0 or noise_rms <= 0.0:
        raise ValueError(f"rms values must be positive: {signal_rms}, {noise_rms}")
    return 20.0 * math.log10(signal_rms / noise_rms)


def gm_ut_per_id(gm, drain_current, temp_c):
    """gm UT / ID of a device from its operating point; 1/n in weak inversion, falling above it."""
    if not gm > 0.0 or drain_current == 0.0:
        raise ValueError(f"gm {gm} must be positive and the drain current {drain_current} non-zero")
    thermal_voltage = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    return gm * thermal_voltage / abs(drain_current)


def t90(time, wave, t_step, final_window):
    """Time from t_step until the wave first covers 90% of its step to the final mean."""
    # a falling step works the same way: the target is crossed from above
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if final_window[0] < t_step:
        raise ValueError(f"final window {final_window} starts before the step at {t_step}")
    window = (time >= final_window[0]) & (time <= final_window[1])
    if not window.any():
        raise ValueError(f"no samples in the final window {final_window}")
    final = wave[window].mean()
    initial = float(np.interp(t_step, time, wave))
    if final == initial:
        raise ValueError("no step between the level at t_step and the final value")
    target = initial + 0.9 * (final - initial)
    sign = 1.0 if final > initial else -1.0

    after = time > t_step
    t = np.concatenate(([t_step], time[after]))
    y = sign * (np.concatenate(([initial], wave[after])) - target)
    reached = np.nonzero(y >= 0.0)[0]
    if len(reached) == 0:
        raise ValueError("the wave never reaches 90% of its step")
    k = reached[0]
    crossing = t[k - 1] + (t[k] - t[k - 1]) * (-y[k - 1]) / (y[k] - y[k - 1])
    return crossing - t_step


def tian_loop_gain(iv, vv, ii, vi):
    """Loop gain from Tian's two probe runs, positive at DC in a negative-feedback loop."""
    # probe: 'vprobe x y dc 0 ac 1' in series with the loop and 'iprobe 0 x dc 0 ac 0' into x,
    # either way round in the loop. voltage run (vprobe ac 1): iv = i(vprobe), vv = v(x);
    # current run (iprobe ac 1, vprobe ac 0): ii = i(vprobe), vi = v(x).
    # Tian's own formula gives minus this return ratio.
    iv, vv, ii, vi = (np.asarray(v, dtype=complex) for v in (iv, vv, ii, vi))
    d = 2.0 * (iv * vi - vv * ii) + vv + ii
    return -1.0 / (1.0 - 1.0 / d)


def phase_margin(freq, loop):
    """Phase margin at the lowest unity crossing of the loop gain."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(freq) < 2 or len(freq) != len(loop):
        raise ValueError("too few or unequal ac points")

    magnitude = np.abs(loop)
    largest = float(magnitude.max())
    above = magnitude >= 1.0
    # below unity everywhere the loop cannot ring whatever its phase, as in a switched-off amplifier
    if not above.any():
        return Margin(180.0, math.nan, False, largest)

    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90.0:
        raise ValueError(f"loop gain phase is {phase[0]:.0f} deg at {freq[0]:.3g} Hz; "
                         "expected a positive loop gain there")
    if magnitude[-1] >= 1.0:
        raise ValueError(f"|T| = {magnitude[-1]:.3g} at the top frequency {freq[-1]:.3g} Hz")

    k = np.nonzero(above[:-1] != above[1:])[0][0] + 1
    fraction = math.log(magnitude[k - 1]) / math.log(magnitude[k - 1] / magnitude[k])
    f_unity = math.exp(math.log(freq[k - 1]) + fraction * math.log(freq[k] / freq[k - 1]))
    angle = _log_interp(f_unity, freq[k - 1], freq[k], phase[k - 1], phase[k])
    return Margin(180.0 + angle, f_unity, True, largest)


def bisect_code(passes, low, high):
    """Smallest code in low..high that passes, or None; passes must be monotonic."""
    lo, hi = low, high + 1
    for _ in range((high - low + 1).bit_length() + 1):
        if lo >= hi:
            break
        middle = (lo + hi) // 2
        if passes(middle):
            hi = middle
        else:
            lo = middle + 1
    return None if lo > high else lo


def bisect_level(passes, low, high, steps, geometric=False):
    """Narrow (low, high) around the threshold of a monotonic test in a set number of steps."""
    # the test is taken to fail at low and pass at high; neither end is simulated
    for _ in range(steps):
        middle = math.sqrt(low * high) if geometric else 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return low, high


def worst_of(figures, minimum=None, maximum=None):
    """The (value, where) pair with the least margin to the limits; NaN counts as worst."""
    if minimum is None and maximum is None:
        raise ValueError("no limit given")
    figures = list(figures)
    if not figures:
        raise ValueError("no figures")

    def margin(figure):
        value = figure[0]
        if math.isnan(value):
            return -math.inf
        margins = []
        if minimum is not None:
            margins.append(value - minimum)
        if maximum is not None:
            margins.append(maximum - value)
        return min(margins)

    return min(figures, key=margin)


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) < 2 or len(time) != len(wave):
        raise ValueError("too few or unequal transient points")
    above = wave > level
    found = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return [float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])) for k in found]


def rising_edges(time, wave, level):
    """Times at which wave rises through level, linearly interpolated."""
    return crossings(time, wave, level, True)


def period_mean(time, wave, centre, period):
    """Average of wave over one period centred on centre, by the trapezoid rule."""
    low, high = centre - period / 2, centre + period / 2
    if low < time[0] or high > time[-1]:
        raise ValueError(f"the period around {centre:.6g} s leaves the record")
    return window_mean(time, wave, low, high)


def window_mean(time, wave, low, high):
    """Average of wave from low to high by the trapezoid rule."""
    inside = (time > low) & (time < high)
    points = np.concatenate(([low], time[inside], [high]))
    values = np.interp(points, time, wave)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (high - low))


def quadrature_ripple(time, current, tone, vdd, periods=4, clock=timing.TCLK):
    """Half difference of current at the early and late strobes over its average across the
    period, as a signed fraction, averaged over the last periods of the record; positive when the
    early strobe reads higher. Returns (ripple, average current over those periods)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    tone = np.asarray(tone, dtype=float)
    if not (len(time) == len(current) == len(tone)) or len(time) < 2:
        raise ValueError("the record's vectors are too short or of unequal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)) or not np.all(np.isfinite(tone)):
        raise ValueError("the record holds a non-finite value")
    # ngspice writes a time point twice where an event meets a breakpoint, so only a falling time is refused
    if np.any(np.diff(time) < 0):
        raise ValueError("the record's time falls")
    if periods < 1:
        raise ValueError(f"at least one period must be measured, not {periods}")

    period = timing.TONE_CLOCKS * clock
    edges = [edge for edge in rising_edges(time, tone, vdd / 2) if edge + period + timing.STROBE_CLOCKS[0] * clock <= time[-1]]
    if len(edges) < periods + 1:
        raise ValueError(f"{len(edges)} complete tone periods in the record, {periods + 1} needed")
    edges = edges[-(periods + 1):]
    for first, second in zip(edges, edges[1:]):
        if abs(second - first - period) > clock / 4:
            raise ValueError(f"tone edges at {first:.6g} and {second:.6g} s are not one period of {period:.6g} s apart")

    ripples = []
    for first, second in zip(edges, edges[1:]):
        early, late, next_early = np.interp([first + timing.STROBE_CLOCKS[0] * clock, first + timing.STROBE_CLOCKS[1] * clock,
                                             second + timing.STROBE_CLOCKS[0] * clock], time, current)
        mean = window_mean(time, current, first, second)
        if mean <= 0:
            raise ValueError(f"average current {mean:g} over the period from {first:.6g} s")
        ripples.append(((early + next_early) / 2 - late) / 2 / mean)
    return float(np.mean(ripples)), window_mean(time, current, edges[0], edges[-1])
