import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow  # noqa: E402

ROUTE_REPORT = """violation type: Metal Spacing
	srcs: net:_042_
	bbox = (22.1650, 17.9650) - (22.4550, 18.0600) on Layer met1
violation type: Metal Spacing
	srcs: net:_215_ net:net8
	bbox = (32.3250, 34.1000) - (32.3450, 34.2400) on Layer met1
violation type: Short
	srcs: net:clknet_2_1__leaf_clock_gate.gated_clk net:_220_
	bbox = (33.5100, 64.2050) - (33.6100, 64.3000) on Layer met2
"""


def route_log(*counts):
    lines = ["[INFO DRT-0194] Start detail routing."]
    for index, count in enumerate(counts):
        lines += [f"[INFO DRT-0195] Start {index}th optimization iteration.",
                  f"[INFO DRT-0199]   Number of violations = {count}."]
    lines.append("[INFO DRT-0198] Complete detail routing.")
    return "\n".join(lines) + "\n"


def timing_text(setup="24412.7793", hold="0.2021", clean="1"):
    return (f"check_setup_clean {clean}\n"
            f"worst slack max {setup}\n"
            f"worst slack min {hold}\n"
            "Startpoint: retries[0]$_DFFE_PN0P_\n"
            "             0.2021   slack (MET)\n")


POWER_REPORT = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           0.000000e+00 0.000000e+00 6.680906e-10 6.680906e-10  26.0%
Combinational        0.000000e+00 0.000000e+00 1.011495e-09 1.011495e-09  39.4%
Clock                8.405052e-10 0.000000e+00 4.956810e-11 8.900732e-10  34.6%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                8.405052e-10 0.000000e+00 1.729154e-09 2.569659e-09 100.0%
                            32.7%         0.0%        67.3%
"""


# routing

def test_route_counts_each_violation_entry():
    assert flow.route_violations(ROUTE_REPORT, route_log(187, 89, 3)) == 3


def test_route_clean_report_is_zero_only_with_a_completed_route():
    assert flow.route_violations("", route_log(187, 0)) == 0
    with pytest.raises(ValueError):
        flow.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_route_takes_the_last_count_of_the_log():
    with pytest.raises(ValueError):
        flow.route_violations("", route_log(0, 5))
    with pytest.raises(ValueError):
        flow.route_violations(ROUTE_REPORT, route_log(3, 0))


def test_route_garbled_report_fails():
    with pytest.raises(ValueError):
        flow.route_violations("detailed_route crashed\n", route_log(0))


# timing

def test_slacks_keep_setup_and_hold_apart():
    assert flow.worst_slacks(timing_text()) == {"setup": pytest.approx(24412.7793), "hold": pytest.approx(0.2021)}
    assert flow.worst_slacks(timing_text(setup="0.2021", hold="24412.7793")) == \
        {"setup": pytest.approx(0.2021), "hold": pytest.approx(24412.7793)}


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slacks(timing_text(hold="-0.0350"))["hold"] == pytest.approx(-0.035)


def test_slack_without_timed_paths_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks(timing_text(hold="INF"))
    with pytest.raises(ValueError):
        flow.worst_slacks(timing_text(setup="1e+30"))


def test_slack_with_unconstrained_endpoints_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks(timing_text(clean="0"))


def test_slack_missing_or_repeated_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks("check_setup_clean 1\nworst slack max 3.0\n")
    with pytest.raises(ValueError):
        flow.worst_slacks(timing_text() + "worst slack min 0.5\n")
    with pytest.raises(ValueError):
        flow.worst_slacks("")


# power

def test_power_reads_the_total_column():
    assert flow.total_power(POWER_REPORT) == pytest.approx(2.569659e-9)


def test_power_row_that_does_not_add_up_fails():
    with pytest.raises(ValueError):
        flow.total_power(POWER_REPORT.replace("2.569659e-09 100.0%", "5.139318e-09 100.0%"))


def test_power_missing_or_garbled_fails():
    with pytest.raises(ValueError):
        flow.total_power("")
    with pytest.raises(ValueError):
        flow.total_power(POWER_REPORT.replace("Total ", "Totl "))
