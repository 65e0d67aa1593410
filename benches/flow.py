"""The calibration logic through the kit's OpenROAD flow, then OpenSTA on the routed netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
FLOW_MINUTES = 10


def route_violations(report_text, log_text):
    """Violations of the detailed router, counted in its report and checked against its last count in the log."""
    entries = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if report_text.strip() and entries == 0:
        raise ValueError("the router's report has text but no violation entries")
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if "Complete detail routing" not in log_text or not counts:
        raise ValueError("the router's log does not show a completed detailed route")
    if int(counts[-1]) != entries:
        raise ValueError(f"the router's log ends with {counts[-1]} violations, its report lists {entries}")
    return entries


def worst_slacks(text):
    """Setup and hold slack (ns) from report_worst_slack, with every endpoint constrained."""
    clean = re.findall(r"^check_setup_clean (\d)\s*$", text, re.MULTILINE)
    if clean != ["1"]:
        raise ValueError("check_setup found unconstrained or unclocked paths, or did not run")
    slacks = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"worst {kind} slack is not a number: {found[0]}") from None
        if abs(value) > 1e9:
            raise ValueError(f"worst {kind} slack of {found[0]} means that no path was timed")
        slacks[name] = value
    return slacks


def total_power(text):
    """Total power (W) from the design table of report_power."""
    rows = re.findall(r"^Total((?:\s+[-+0-9.eE]+){4})\s+100\.0%\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise ValueError(f"expected one total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0].split())
    if total <= 0.0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ValueError(f"the power report's total row does not add up: {rows[0].split()}")
    return total


def make_variable(work, name):
    text = subprocess.run([FLOW / "run.sh", work, f"print-{name}"], check=True, capture_output=True,
                          text=True).stdout
    found = re.findall(rf"^{name}: (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the flow does not give one file in {name}: {text!r}")
    return found[0]


def sta(script, liberty, results, log):
    environment = os.environ | {
        "LIBERTY": str(liberty),
        "NETLIST": str(results / "6_final.v"),
        "SPEF": str(results / "6_final.spef"),
        "SDC": str(FLOW / "constraint.sdc"),
    }
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / script)], env=environment,
                          capture_output=True, text=True, timeout=300)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"sta {script} failed with {liberty.name}, see {log}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    work = folder / "orfs"
    flow_log = folder / "flow.log"
    with flow_log.open("w") as log:
        done = subprocess.run([FLOW / "run.sh", work], stdout=log, stderr=subprocess.STDOUT,
                              timeout=FLOW_MINUTES * 60)
    if done.returncode != 0:
        print(flow_log.read_text()[-3000:], file=sys.stderr)
        raise SystemExit(f"the flow failed, see {flow_log}")

    results = work / "results/sky130hd/abc_calibration/base"
    reports = work / "reports/sky130hd/abc_calibration/base"
    logs = work / "logs/sky130hd/abc_calibration/base"
    violations = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
    print(f"route_drc = {violations}")

    for corner in ("slow", "fast"):
        liberty = Path(make_variable(work, f"{corner.upper()}_LIB_FILES"))
        slacks = worst_slacks(sta("timing.tcl", liberty, results, folder / f"timing_{corner}.log"))
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT must be set")
    typical = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / TYPICAL_LIBERTY
    power = total_power(sta("power.tcl", typical, results, folder / "power.log"))
    print(f"power_logic_nw = {power * 1e9:.4f}")


if __name__ == "__main__":
    main()
