import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_tb  # noqa: E402


def case(group, sound_hz=0.0, fc_error=-1.06, verdict="pass", target=24.13, offset=0.0):
    return (f"case {group} target {target:.2f} zero 23.86 offset {offset:.3f} sound_hz {sound_hz:.1f} phase 90 "
            f"code 23 half 1 error_codes -0.36 fc_error_pct {fc_error:.2f} repeats 0 done 1 done_ms 39.08 "
            f"verdict {verdict}")


def run_text(*lines, failures=0, x_after_reset=0):
    return "\n".join([*lines, f"failures = {failures}", f"x_after_reset = {x_after_reset}"]) + "\n"


def sound_run(misses_at=(), hertz=(0.0, 43.0, 100.0, 200.0, 300.0)):
    lines = []
    for frequency in hertz:
        for phase in range(4):
            missed = (frequency, phase) in misses_at
            lines.append(case("sound", frequency, 7.3 if missed else 1.2, "miss" if missed else "pass"))
    return run_text(*lines, "sound_cases = 20")


def noise_run(missed=0, seeds=12):
    lines = [case("noise", verdict="miss" if seed < missed else "pass") for seed in range(seeds)]
    return run_text(*lines, f"noise_cases = {seeds}", f"noise_caught = {seeds - missed}")


def other_runs(targets_missed=0, x_count=0, noise_missed=0):
    return [
        run_text(case("targets"), "failures_targets = %d" % targets_missed, failures=targets_missed),
        run_text(case("offset", offset=0.3), "offset_tolerated = 0.600", "failures_offset = 0"),
        run_text(case("reset_in_search"), "failures_control = 0", x_after_reset=x_count),
        noise_run(noise_missed),
    ]


def test_parse_reads_cases_and_figures():
    cases, figures = logic_tb.parse(run_text(case("sound", 43.0, 4.82), "offset_tolerated = 0.600", failures=2,
                                             x_after_reset=5))
    assert figures["failures"] == 2
    assert figures["x_after_reset"] == 5
    assert figures["offset_tolerated"] == pytest.approx(0.6)
    assert cases[0]["group"] == "sound"
    assert cases[0]["sound_hz"] == pytest.approx(43.0)
    assert cases[0]["fc_error_pct"] == pytest.approx(4.82)
    assert cases[0]["code"] == 23 and cases[0]["half"] == 1
    assert cases[0]["passed"]


def test_parse_refuses_a_garbled_or_missing_line():
    with pytest.raises(ValueError):
        logic_tb.parse(run_text(case("sound").replace("verdict pass", "verdict maybe")))
    with pytest.raises(ValueError):
        logic_tb.parse(run_text(case("sound").replace("fc_error_pct -1.06 ", "")))
    with pytest.raises(ValueError):
        logic_tb.parse(run_text("failures = lots"))
    with pytest.raises(ValueError):
        logic_tb.parse(case("sound") + "\nx_after_reset = 0\n")
    with pytest.raises(ValueError):
        logic_tb.parse(case("sound") + "\nfailures = 0\n")


def test_combine_adds_the_runs():
    result = logic_tb.combine([sound_run(), *other_runs(targets_missed=1, x_count=3)])
    assert result["failures"] == 1
    assert result["x_after_reset"] == 3
    assert result["groups"]["failures_targets"] == 1
    assert result["groups"]["failures_sound"] == 0
    assert result["sound_within_5pct"] == pytest.approx(1.0)
    assert result["offset_tolerated"] == pytest.approx(0.6)


def test_sound_fraction_against_its_bar():
    # two misses of twenty leave 0.9, three leave 0.85
    two = logic_tb.combine([sound_run({(100.0, 1), (300.0, 2)}), *other_runs()])
    assert two["sound_within_5pct"] == pytest.approx(0.9)
    assert two["failures"] == 0
    assert [case["sound_hz"] for case in two["misses"]] == [100.0, 300.0]
    three = logic_tb.combine([sound_run({(100.0, 1), (300.0, 2), (200.0, 0)}), *other_runs()])
    assert three["sound_within_5pct"] == pytest.approx(0.85)
    assert three["failures"] == 1


def test_a_miss_of_the_43_hz_case_fails_alone():
    result = logic_tb.combine([sound_run({(43.0, 3)}), *other_runs()])
    assert result["sound_within_5pct"] == pytest.approx(0.95)
    assert result["failures"] == 1


def test_noise_cases_against_their_bar():
    # two misses of twelve leave 10 caught, at the bar; three fail the bench
    two = logic_tb.combine([sound_run(), *other_runs(noise_missed=2)])
    assert two["noise_caught"] == 10
    assert two["groups"]["failures_noise"] == 0
    assert two["failures"] == 0
    three = logic_tb.combine([sound_run(), *other_runs(noise_missed=3)])
    assert three["noise_caught"] == 9
    assert three["failures"] == 1
    none = logic_tb.combine([sound_run(), *other_runs()])
    assert none["noise_caught"] == 12


def test_combine_refuses_missing_groups():
    with pytest.raises(ValueError):
        logic_tb.combine(other_runs())
    with pytest.raises(ValueError):
        logic_tb.combine([sound_run({}, hertz=(0.0, 100.0)), *other_runs()])
    with pytest.raises(ValueError):
        logic_tb.combine([sound_run(), *other_runs()[:2], other_runs()[3]])
    with pytest.raises(ValueError):
        logic_tb.combine([sound_run(), *other_runs()[:3]])
