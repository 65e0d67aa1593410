"""Per-sample figures of a mismatch run of signoff sim, as a Markdown table."""

import argparse
import math
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"(?P<corner>\w+?)_sample_(?P<seed>\d+)")
FIGURE = re.compile(r"(?m)^(\w+)\s*=\s*(\S+)\s*$")


def figures(log):
    """Every 'name = number' line of a bench's log; the last of a name wins, and a garbled number fails."""
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            found[name] = float(text)
        except ValueError:
            raise ValueError(f"{name} = {text} is not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} = {text} is not finite")
    return found


def samples(folder, corner):
    """{seed: figures or None} for every sample folder of the corner; None where the run gave nothing."""
    found = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE.fullmatch(path.name)
        if not match or match["corner"] != corner:
            continue
        log = path / "command.log"
        values = figures(log.read_text(errors="replace")) if log.is_file() else {}
        found[int(match["seed"])] = values or None
    if not found:
        raise ValueError(f"no samples of {corner} in {folder}")
    return dict(sorted(found.items()))


def table(found, columns, limit=None):
    """Markdown rows, one a sample; a sample whose first column lies outside +-limit, or that failed, is a miss."""
    lines = ["| Sample | " + " | ".join(columns) + " | Status |", "|---" * (len(columns) + 2) + "|"]
    misses = []
    for seed, values in found.items():
        if values is None or any(column not in values for column in columns):
            lines.append(f"| {seed} | " + " | ".join("" for _ in columns) + " | failed: no figures |")
            misses.append(seed)
            continue
        missed = limit is not None and abs(values[columns[0]]) > limit
        if missed:
            misses.append(seed)
        lines.append(f"| {seed} | " + " | ".join(f"{values[column]:g}" for column in columns) +
                     (" | missed |" if missed else " | met |"))
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the bench's folder under the run's spec/")
    parser.add_argument("corner")
    parser.add_argument("--columns", default="fc_err_pct,code,half,repeats,t_done_ms")
    parser.add_argument("--limit", type=float, help="largest magnitude of the first column")
    args = parser.parse_args(argv)
    lines, misses = table(samples(args.folder, args.corner), args.columns.split(","), args.limit)
    print("\n".join(lines))
    print(f"\n{len(misses)} of {len(lines) - 2} samples missed" + (f": {', '.join(map(str, misses))}" if misses else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
