"""The channel model's parameters from block simulations, then its gain against the transistors at five tones."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import measure
import model_fit
from selection import SELECTED

ROOT = channel.ROOT
MODEL = ROOT / "model/abc_channel_model.sv"
TESTBENCH = ROOT / "benches/model_tb.sv"
FIT_CODES = (0, 21, 42, 63)
TONE_SINK = "@m.xchan.xinput.xmtsb.msky130_fd_pr__nfet_01v8[id]"
TONE_SOURCE = "@m.xchan.xinput.xmtqb.msky130_fd_pr__pfet_01v8[id]"

# every time below lasts as many tone periods in each channel
SCALE = SELECTED.scale

# design figures of the comparator and the mean tracker (fc / 37), which no bench here simulates
TRIM_STEP = 0.0075
MEAN_HZ = 110.0 / SCALE

# envelope step: tone on, then off, at the code of the comparison
ENVELOPE_NA = 10.0
TONE_ON = 0.5e-3 * SCALE
TONE_OFF = 5.5e-3 * SCALE
SETTLED = 1.5e-3 * SCALE
ENVELOPE_END = 9.5e-3 * SCALE

# gain record of the model
GAIN_NA = 1.0
RECORD_START = 4e-3 * SCALE
RECORD_END = 6e-3 * SCALE


def sweep(code):
    """MIC to band current over the standard sweep, with the band's quiescent current (A)."""
    name = f"model_code{code}"
    lines = channel.includes() + channel.surroundings() + channel.fixed_controls(code) + \
        channel.channel_instance() + channel.band_probe()
    control = channel.band_sweeps(name)
    control.insert(1, f"print {channel.BAND_A_CURRENT}")
    text = channel.run(f"{name}.sp", lines + [".control", *control, ".endc"])
    freq, current = channel.band_current(name)
    return freq, current, abs(channel.value(text, channel.BAND_A_CURRENT))


def tone_current(code):
    """The tone pair's current (A), the mean of its sinking and its sourcing half."""
    halves = []
    for tone, device in ((1, TONE_SINK), (0, TONE_SOURCE)):
        lines = channel.includes() + channel.surroundings(mic_source="dc 0") + \
            channel.fixed_controls(code, tone=tone, cal_en=1) + channel.channel_instance()
        text = channel.run(f"model_tone{tone}.sp", lines + [".control", "op", f"print {device}", ".endc"])
        halves.append(abs(channel.value(text, device)))
    return 0.5 * sum(halves)


def envelope_record(code, fc):
    """IENV (A) of the transistors after the tone steps on and off."""
    amplitude = ENVELOPE_NA * 1e-9
    pieces = [(TONE_ON, 0.0), (TONE_ON + 1e-7, amplitude), (TONE_OFF, amplitude), (TONE_OFF + 1e-7, 0.0)]
    data = channel.tone_run("model_envelope", code, fc, pieces, ENVELOPE_END, step=f"{2 * SCALE}u", save=("v(ienv)",))
    return data["time"], data["v(ienv)"] / channel.IENV_LOAD_OHM


def compile_model():
    program = channel.folder() / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(TESTBENCH), str(MODEL)],
                          capture_output=True, text=True)
    if done.returncode:
        raise SystemExit(f"iverilog failed: {done.stdout}{done.stderr}")
    return program


def run_model(program, name, parameters, code, centre_hz, amplitude_na, start, stop, record, end, sample):
    """One run of the model testbench; returns its record."""
    folder = channel.folder()
    model_fit.write_parameters(folder / f"{name}_params.txt", parameters)
    arguments = [f"+model_params={name}_params.txt", f"+code={code}", "+half=0", f"+centre_hz={centre_hz:.9g}",
                 f"+amplitude_na={amplitude_na:.9g}", f"+start_s={start:.9g}", f"+stop_s={stop:.9g}",
                 f"+record_s={record:.9g}", f"+end_s={end:.9g}", f"+sample_s={sample:.9g}", f"+out={name}.txt"]
    done = subprocess.run(["vvp", "-n", program.name, *arguments], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout + done.stderr:
        raise SystemExit(f"model run {name} failed: {(done.stdout + done.stderr)[-400:]}")
    columns = ["time"] + [f"band{index}" for index in range(5)] + [f"ienv{index}" for index in range(5)]
    return model_fit.read_record(folder / f"{name}.txt", columns)


def model_envelope(program, parameters, code, fc):
    """t90 (s) and final level (nA) of the model's IENV after the same tone step."""
    record = run_model(program, "model_envelope", parameters, code, fc, ENVELOPE_NA, TONE_ON, TONE_OFF, 0.0,
                       TONE_OFF, 2e-6)
    time, ienv = record["time"], record["ienv2"]
    final = ienv[time >= TONE_OFF - 1e-3].mean()
    return measure.t90(time, ienv, TONE_ON, (TONE_OFF - 1e-3, TONE_OFF)), final


def main():
    # dac law
    sweeps = {code: sweep(code) for code in FIT_CODES}
    found = {code: measure.fc_and_q(*sweeps[code][:2]) for code in sweeps}
    fc_unit, n_base = model_fit.fit_dac_law(list(found), [found[code][0] for code in found])

    # the code nearest the target, and its neighbour on the target's side
    guess = int(np.clip(round(channel.TARGET_HZ / fc_unit - n_base), 0, 63))
    if guess not in sweeps:
        sweeps[guess] = sweep(guess)
        found[guess] = measure.fc_and_q(*sweeps[guess][:2])
    neighbour = guess + 1 if found[guess][0] < channel.TARGET_HZ else guess - 1
    if 0 <= neighbour <= 63 and neighbour not in sweeps:
        sweeps[neighbour] = sweep(neighbour)
        found[neighbour] = measure.fc_and_q(*sweeps[neighbour][:2])
    candidates = [code for code in (guess, neighbour) if code in found]
    code = min(candidates, key=lambda code: abs(found[code][0] - channel.TARGET_HZ))
    freq, current, band_dc = sweeps[code]
    fc, q = found[code]

    # filter shape at that code, then the dac law of f0 with the same pole and gain scale
    gain, f0, q_model, pole_hz, fit_error = model_fit.fit_response(freq, current, fc, q)
    scale = gain / abs(current[0])
    natural = {index: model_fit.natural_frequency(found[index][0], found[index][1] / scale, pole_hz)[0]
               for index in found}
    fc_unit, n_base = model_fit.fit_dac_law(list(natural), list(natural.values()))

    parameters = {
        "fc_unit_hz": fc_unit,
        "n_base": n_base,
        "q": q_model,
        "pole_hz": pole_hz,
        "gain_dc": gain,
        "band_dc_na": band_dc * 1e9,
        "tone_na": tone_current(code) * 1e9,
        "trim_step": TRIM_STEP,
        "mean_hz": MEAN_HZ,
        "attack_ms": 0.3,
        "release_ms": 40.0,
        "ienv_gain": 1.0,
    }

    # envelope: release from the decay, attack by matching t90, then the gain
    time, ienv = envelope_record(code, fc)
    floor = ienv[(time > TONE_ON - 0.3e-3) & (time < TONE_ON)].mean()
    parameters["release_ms"] = 1e3 * model_fit.decay_time_constant(time, ienv, TONE_OFF + SETTLED, ENVELOPE_END, floor)
    t90 = measure.t90(time, ienv, TONE_ON, (TONE_OFF - 1e-3, TONE_OFF))
    final = ienv[(time >= TONE_OFF - 1e-3) & (time <= TONE_OFF)].mean() - floor

    program = compile_model()
    low, high = measure.bisect_level(lambda attack: model_envelope(program, parameters | {"attack_ms": attack},
                                                                   code, fc)[0] > t90,
                                     0.01, 5.0, 10, geometric=True)
    parameters["attack_ms"] = (low * high) ** 0.5
    model_t90, model_final = model_envelope(program, parameters, code, fc)
    parameters["ienv_gain"] = final * 1e9 / model_final
    model_fit.write_parameters(channel.folder() / "model_params.txt", parameters)

    # gain at five tones
    record = run_model(program, "model_gain", parameters, code, fc, GAIN_NA, 0.0, RECORD_END, RECORD_START,
                       RECORD_END, 1e-6)
    tones = [fc * 2.0 ** ((index - 2) / 2.0) for index in range(5)]
    model_gains = [model_fit.projection_amplitude(record["time"], record[f"band{index}"], tone,
                                                  int((RECORD_END - RECORD_START) * tone)) / GAIN_NA
                   for index, tone in enumerate(tones)]
    transistor_gains = [abs(model_fit.response_at(freq, current, tone)) for tone in tones]
    error = model_fit.gain_error_db(model_gains, transistor_gains)

    print(f"gain_err_db = {error:.4f}")
    for index, (model_gain, transistor_gain) in enumerate(zip(model_gains, transistor_gains)):
        print(f"gain_err_tone{index}_db = {20 * np.log10(model_gain / transistor_gain):.4f}")
    print(f"code = {code}")
    print(f"fc_hz = {fc:.2f}")
    print(f"q_ac = {q:.4f}")
    print(f"f0_hz = {f0:.2f}")
    print(f"model_f0_hz = {fc_unit * (n_base + code):.2f}")
    print(f"fit_err_db = {fit_error:.4f}")
    for name in model_fit.PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    print(f"t90_ms = {t90 * 1e3:.4f}")
    print(f"model_t90_ms = {model_t90 * 1e3:.4f}")
    print(f"ienv_final_na = {final * 1e9:.4f}")


if __name__ == "__main__":
    main()
