import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bank_logic_tb  # noqa: E402


def case(group, target_a=24.13, target_b=25.02, error_b=-0.24, verdict="pass", done_clocks=2563, repeats=0,
         code_a=23, code_b=24):
    return (f"case {group} target_a {target_a:.2f} target_b {target_b:.2f} zero_a 23.86 zero_b 24.74 "
            f"offset_b 0.000 sound_hz 0.0 phase 0 code_a {code_a} half_a 1 code_b {code_b} half_b 1 "
            f"error_a_codes -0.36 error_b_codes {error_b:.2f} fc_error_a_pct -1.06 fc_error_b_pct -0.87 "
            f"repeats_a {repeats} repeats_b {repeats} widened 0 done 1 done_clocks {done_clocks} "
            f"done_ms {done_clocks / 32.768:.2f} verdict {verdict}")


def run_text(*lines, failures=0, x_after_reset=0):
    return "\n".join([*lines, f"failures = {failures}", f"x_after_reset = {x_after_reset}"]) + "\n"


def runs(targets=(), target_failures=0, sound_misses=0, caught=6, x_count=0):
    sound = [case("sound", verdict="miss" if index < sound_misses else "pass") for index in range(10)]
    return [
        run_text(*sound),
        run_text(case("sequence"), case("repeats", done_clocks=6147, repeats=2), "edge_done_rise = 2563",
                 "failures_control = 0", x_after_reset=x_count),
        run_text(*targets, f"failures_targets = {target_failures}", failures=target_failures),
        run_text(case("offset_b"), "offset_b_tolerated = 0.200", "failures_offset = 0"),
        run_text(case("noise_b"), f"noise_b_caught = {caught}"),
    ]


def test_parse_reads_cases_and_figures():
    cases, figures = bank_logic_tb.parse(run_text(case("targets", 4.6, 1.2, -0.53, "miss"), "edge_cal_en_b_rise = 1027",
                                                  failures=1, x_after_reset=2))
    assert figures["failures"] == 1
    assert figures["x_after_reset"] == 2
    assert figures["edge_cal_en_b_rise"] == 1027
    assert cases[0]["group"] == "targets"
    assert cases[0]["target_a"] == pytest.approx(4.6)
    assert cases[0]["error_b_codes"] == pytest.approx(-0.53)
    assert cases[0]["done_ms"] == pytest.approx(78.22, abs=0.005)
    assert not cases[0]["passed"]


def test_parse_refuses_a_garbled_or_missing_line():
    with pytest.raises(ValueError):
        bank_logic_tb.parse(run_text(case("targets").replace("verdict pass", "verdict perhaps")))
    with pytest.raises(ValueError):
        bank_logic_tb.parse(run_text(case("targets").replace("code_b 24 ", "")))
    with pytest.raises(ValueError):
        bank_logic_tb.parse(run_text("offset_b_tolerated = some"))
    with pytest.raises(ValueError):
        bank_logic_tb.parse(case("targets") + "\nx_after_reset = 0\n")
    with pytest.raises(ValueError):
        bank_logic_tb.parse(case("targets") + "\nfailures = 0\n")


def test_combine_gives_done_times_and_totals():
    result = bank_logic_tb.combine(runs(targets=[case("targets")], x_count=3))
    assert result["failures"] == 0
    assert result["x_after_reset"] == 3
    assert result["done_ms"] == pytest.approx(78.22, abs=0.005)
    assert result["done_ms_repeats"] == pytest.approx(187.59, abs=0.005)
    assert result["sound_within_5pct"] == pytest.approx(1.0)


def test_a_listed_miss_is_excused_only_near_its_bound():
    listed = case("targets", 4.6, 1.2, -0.53, "miss", code_a=4, code_b=0)
    result = bank_logic_tb.combine(runs(targets=[listed], target_failures=1))
    assert result["failures"] == 0
    assert len(result["excused"]) == 1
    # a whole code off, a late DONE or an unlisted case counts
    for text in (case("targets", 4.6, 1.2, -1.53, "miss"), case("targets", 4.6, 1.2, -0.53, "miss", done_clocks=3587),
                 case("targets", 4.7, 1.2, -0.53, "miss")):
        assert bank_logic_tb.combine(runs(targets=[text], target_failures=1))["failures"] == 1


def test_sound_and_noise_against_their_bars():
    assert bank_logic_tb.combine(runs(sound_misses=1))["failures"] == 0
    assert bank_logic_tb.combine(runs(sound_misses=2))["failures"] == 1
    assert bank_logic_tb.combine(runs(caught=5))["failures"] == 0
    assert bank_logic_tb.combine(runs(caught=4))["failures"] == 1


def test_combine_refuses_missing_groups():
    complete = runs()
    for index in range(len(complete)):
        with pytest.raises(ValueError):
            bank_logic_tb.combine(complete[:index] + complete[index + 1:])
