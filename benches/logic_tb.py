"""Self-checking Icarus bench of the calibration logic around the channel model."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["benches/abc_calibration_tb.sv", "rtl/abc_calibration.sv", "rtl/abc_reset_sync.sv", "rtl/abc_clock_gate.sv",
           "model/abc_channel_model.sv"]

# two processes, so that the bench stays near a minute of wall time
JOBS = [
    ["+group=sound", "+part=0", "+parts=2"],
    ["+group=sound", "+part=1", "+parts=2"],
    ["+group=offset"],
    ["+group=control"],
    ["+group=targets"],
    ["+group=noise"],
]
WORKERS = 2
RUN_MINUTES = 5

# 41 of the 44 sound cases landed within 5 % when the bench was written; the bar leaves room for
# one more miss and no more
SOUND_BAR = 0.9
C1_OFFSET_HZ = 43.0

# a comparison that reads noise must end at code 0; all 12 seeds did when the rule was written, and
# the bar leaves room for two misses
NOISE_BAR = 10

CASE = re.compile(r"^case (\w+) (.*) verdict (pass|miss)$")
FIELD = re.compile(r"(\w+) (-?[0-9.]+)")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")
CASE_FIELDS = ["target", "zero", "offset", "sound_hz", "phase", "code", "half", "error_codes", "fc_error_pct",
               "repeats", "done", "done_ms"]


def parse(text):
    """Cases and figures of one run of the bench; a garbled case line or a missing total fails."""
    cases, figures = [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case"):
            found = CASE.match(line)
            if not found:
                raise ValueError(f"garbled case line: {line}")
            fields = {name: float(number) for name, number in FIELD.findall(found.group(2))}
            if sorted(fields) != sorted(CASE_FIELDS):
                raise ValueError(f"case line without its fields: {line}")
            cases.append({"group": found.group(1), **fields, "passed": found.group(3) == "pass"})
        elif "=" in line:
            found = FIGURE.match(line)
            if not found:
                raise ValueError(f"garbled figure line: {line}")
            figures[found.group(1)] = float(found.group(2))
    for name in ("failures", "x_after_reset"):
        if name not in figures:
            raise ValueError(f"no {name} line in the output")
    return cases, figures


def sound_verdict(cases):
    """(fraction within 5 %, failed checks, misses) of the sound sweep."""
    sound = [case for case in cases if case["group"] == "sound"]
    if not sound:
        raise ValueError("no sound cases in the output")
    fraction = sum(case["passed"] for case in sound) / len(sound)
    c1 = [case for case in sound if case["sound_hz"] == C1_OFFSET_HZ]
    if not c1:
        raise ValueError(f"no sound case {C1_OFFSET_HZ:g} Hz from the tone")
    failed = int(fraction < SOUND_BAR) + int(not all(case["passed"] for case in c1))
    return fraction, failed, [case for case in sound if not case["passed"]]


def noise_verdict(cases):
    """(caught, failed check) of the noise cases: each must end at code 0, half 0, with DONE."""
    noise = [case for case in cases if case["group"] == "noise"]
    if not noise:
        raise ValueError("no noise cases in the output")
    caught = sum(case["passed"] for case in noise)
    return caught, int(caught < NOISE_BAR)


def combine(outputs):
    """Totals over the runs of every job."""
    cases, failures, x_after_reset, groups, tolerated = [], 0, 0, {}, None
    for text in outputs:
        found, figures = parse(text)
        cases += found
        failures += int(figures["failures"])
        x_after_reset += int(figures["x_after_reset"])
        for name, number in figures.items():
            if name.startswith("failures_"):
                groups[name] = groups.get(name, 0) + int(number)
        if "offset_tolerated" in figures:
            tolerated = figures["offset_tolerated"]
    if tolerated is None:
        raise ValueError("no offset_tolerated line in the output")
    for group in ("failures_targets", "failures_offset", "failures_control"):
        if group not in groups:
            raise ValueError(f"no {group} line in the output")
    fraction, sound_failed, misses = sound_verdict(cases)
    groups["failures_sound"] = sound_failed
    caught, noise_failed = noise_verdict(cases)
    groups["failures_noise"] = noise_failed
    return {"failures": failures + sound_failed + noise_failed, "x_after_reset": x_after_reset, "groups": groups,
            "sound_within_5pct": fraction, "offset_tolerated": tolerated, "misses": misses,
            "noise_caught": caught, "cases": cases}


def run_job(binary, arguments):
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True,
                          timeout=RUN_MINUTES * 60)
    if done.returncode:
        raise SystemExit(f"vvp {' '.join(arguments)} failed ({done.returncode}): {done.stderr[-500:]}")
    return done.stdout


def simulate(name, sources, jobs, combined):
    """Compile the bench in the run folder, run its jobs side by side, keep their output in NAME.log,
    print each miss line as a note, and return the jobs' results as combined reads them."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise SystemExit(f"iverilog failed: {compiled.stderr[-2000:]}")

    with ThreadPoolExecutor(WORKERS) as pool:
        outputs = list(pool.map(lambda arguments: run_job(binary, arguments), jobs))
    (folder / f"{name}.log").write_text("\n".join(outputs))

    try:
        result = combined(outputs)
    except ValueError as problem:
        raise SystemExit(f"{name} output: {problem}")

    for text in outputs:
        for line in text.splitlines():
            if line.startswith("miss "):
                print(f"note: {line}")
    return result


def main():
    result = simulate("abc_calibration_tb", SOURCES, JOBS, combine)
    for case in result["misses"]:
        print(f"note: sound miss at {case['sound_hz']:g} Hz, phase {case['phase']:g} deg: "
              f"fc {case['fc_error_pct']:+.2f} %, code {int(case['code'])} half {int(case['half'])}")
    for case in result["cases"]:
        if case["group"] not in ("sound", "noise") and not case["passed"]:
            print(f"note: {case['group']} miss at target {case['target']:g}, offset {case['offset']:g}: "
                  f"setting {case['code'] + 0.5 * case['half']:g} against {case['zero']:g}")
    for name, count in sorted(result["groups"].items()):
        print(f"{name} = {count}")
    print(f"sound_within_5pct = {result['sound_within_5pct']:.4f}")
    print(f"offset_tolerated = {result['offset_tolerated']:.3f}")
    print(f"noise_caught = {result['noise_caught']}")
    print(f"failures = {result['failures']}")
    print(f"x_after_reset = {result['x_after_reset']}")


if __name__ == "__main__":
    main()
