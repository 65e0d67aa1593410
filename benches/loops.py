"""Phase margins of every local loop, opened by Tian probes in the decks of loops_deck, one deck an operating point."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel
import loops_deck
import measure


def margins(folder):
    """{loop: [(point, Margin)]} from the probe files loops_LOOP_POINT_v.txt and _i.txt."""
    found = {}
    voltage_runs = sorted(folder.glob("loops_*_v.txt"))
    if not voltage_runs:
        raise SystemExit(f"no probe runs in {folder}")
    for path in voltage_runs:
        loop, point = re.fullmatch(r"loops_(\w+?)_([pqhs]\d+)_v\.txt", path.name).groups()
        voltage = measure.read_wrdata(path)
        current = measure.read_wrdata(path.with_name(path.name.replace("_v.txt", "_i.txt")))
        probe, node = (name for name in voltage if name != "frequency")
        gain = measure.tian_loop_gain(voltage[probe], voltage[node], current[probe], current[node])
        found.setdefault(loop, []).append((point, measure.phase_margin(voltage["frequency"], gain)))
    return found


def main():
    folder = channel.folder()
    nearest, _ = channel.nearest_code("nearest")
    print(f"code = {nearest}")
    quiet = [(name, nearest, *rest) for name, *rest in loops_deck.QUIET_POINTS]
    for point in loops_deck.POINTS + quiet:
        channel.run(f"loops_{point[0]}.sp", channel.includes() + loops_deck.deck(point))
    smallest = math.inf
    for loop, results in margins(folder).items():
        worst = min(margin.pm_deg for _, margin in results)
        smallest = min(smallest, worst)
        print(f"pm_{loop}_deg = {worst:.3f}")
        for point, margin in results:
            where = f"{margin.f_unity:.4g} Hz" if margin.crossed else f"no unity crossing, largest |T| {margin.largest:.3g}"
            print(f"note: loop {loop} at {point}: {margin.pm_deg:.1f} deg, {where}")
    print(f"pm_min_deg = {smallest:.3f}")


if __name__ == "__main__":
    main()
