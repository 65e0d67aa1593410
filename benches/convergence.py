"""Figures of calibrate and offset at the CI numerics against the reference, from two run folders.

usage: convergence.py CI_FOLDER REFERENCE_FOLDER
"""

import re
import sys
from pathlib import Path

# one unit of the reference trim in percent of the mean load at mid trim
TRIM_UNIT_PCT = 100 / 136
FC_TOLERANCE = 0.003
CODE_TOLERANCE = 0.5

FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$")


def figures(log):
    """Every 'name = number' line that a bench printed; a missing log or a garbled line fails."""
    text = Path(log).read_text()
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("note:"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ValueError(f"{log}: garbled line: {line}")
        found[match.group(1)] = float(match.group(2))
    return found


def compare(bench, ci, reference):
    """(figure, ci value, reference value, difference, tolerance, converged) for one bench."""
    rows = []
    if bench == "calibrate":
        settings = [values["code"] + values["half"] / 2 for values in (ci, reference)]
        rows.append(("setting", *settings, settings[0] - settings[1], CODE_TOLERANCE))
        fc = [values["fc_hz"] for values in (ci, reference)]
        rows.append(("fc_hz", *fc, fc[0] / fc[1] - 1, FC_TOLERANCE))
    elif bench == "offset":
        found = [values["offset_pct"] for values in (ci, reference)]
        rows.append(("offset_pct", *found, found[0] - found[1], TRIM_UNIT_PCT))
    else:
        raise ValueError(f"no convergence rule for {bench}")
    return [(*row, abs(row[3]) <= row[4]) for row in rows]


def main(ci_folder, reference_folder):
    spec = Path(ci_folder) / "spec"
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        raise SystemExit(f"no command logs under {spec}")
    misses = 0
    print("| Bench | Where | Figure | CI | Reference | Difference | Tolerance | Converged |")
    print("|---|---|---|---|---|---|---|---|")
    for log in logs:
        bench, where = log.parts[-3], log.parts[-2]
        other = Path(reference_folder) / "spec" / bench / where / "command.log"
        for figure, ci, reference, difference, tolerance, converged in compare(bench, figures(log), figures(other)):
            misses += not converged
            print(f"| {bench} | {where} | {figure} | {ci:.6g} | {reference:.6g} | {difference:+.4g} | {tolerance:.4g} | "
                  f"{'yes' if converged else 'no'} |")
    print(f"not_converged = {misses}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
