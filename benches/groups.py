"""Binary groups against their units: each group of k units in the schematics, as drawn there, and k
separate unit devices beside it, at the same bias in one .op.

A group is an instance whose m= is above 1, with mult= equal to it so that its mismatch draw is
scaled to the group's whole area. Both forms get the same gate and drain voltage from the source,
0.45 V for an nmos group, where the comparator's loads and the DAC's units sit in weak inversion,
and 0.7 V for a pmos group, near the preamplifier's tail at its 7 nA a unit. group_error_pct is
the largest difference of a group's current from the sum of its units, in percent of the latter.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel

SOURCES = ["spice/abc_comparator.spice", "spice/abc_dac.spice"]
NMOS_BIAS_V = 0.45
PMOS_BIAS_V = 0.7
DEVICE = re.compile(r"^(x\S+) \S+ \S+ \S+ \S+ (sky130_fd_pr__[np]fet_01v8\S*) (.*)$")


def groups(text):
    """(name, model, unit parameters, k) for every instance with m= above 1 in a netlist's text."""
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        params = dict(item.split("=", 1) for item in match.group(3).split())
        count = int(params.pop("m", "1"))
        mult = params.pop("mult", None)
        if count <= 1:
            continue
        if mult is None or int(mult) != count:
            raise ValueError(f"{match.group(1)}: m={count} without mult={count}")
        found.append((match.group(1), match.group(2), " ".join(f"{key}={value}" for key, value in params.items()), count))
    return found


def deck(found, vdd):
    """One .op: each group as drawn and its units, each form with its own drain source."""
    # the configuration's shunt of 1e12 ohm sits on every node, each unit's internal nodes too, and
    # at a few nA would draw more through k units than through one group
    lines = [".option rshunt=1e30", "vdd vdd 0 {vdd}"]
    for index, (name, model, unit, count) in enumerate(found):
        if "pfet" in model:
            gate, rail = f"{{vdd - {PMOS_BIAS_V}}}", "vdd"
            drain = f"{{vdd - {PMOS_BIAS_V}}}"
        else:
            gate, rail, drain = f"{NMOS_BIAS_V}", "0", f"{NMOS_BIAS_V}"
        lines += [f"vg{index} g{index} 0 {gate}", f"vdg{index} dg{index} 0 {drain}", f"vdu{index} du{index} 0 {drain}",
                  f"xg{index} dg{index} g{index} {rail} {rail} {model} {unit} m={count} mult={count}"]
        lines += [f"xu{index}_{unit_index} du{index} g{index} {rail} {rail} {model} {unit}" for unit_index in range(count)]
    lines += [".control", "op"]
    lines += [f"print i(vdg{index}) i(vdu{index})" for index in range(len(found))]
    return lines + [".endc"]


def errors(found, text):
    """Relative error of each group's current against its units' sum, from the .op's print lines."""
    result = []
    for index, (name, _, _, _) in enumerate(found):
        group, units = channel.value(text, f"i(vdg{index})"), channel.value(text, f"i(vdu{index})")
        if units == 0:
            raise ValueError(f"{name}: its units carry no current")
        result.append((name, group / units - 1))
    return result


def worst(result):
    """The group furthest from its units, by the size of its error."""
    if not result:
        raise ValueError("no group to compare")
    return max(result, key=lambda item: abs(item[1]))


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    found = []
    for source in SOURCES:
        found += groups((channel.ROOT / source).read_text())
    if not found:
        raise SystemExit("no binary group found in the schematics")
    text = channel.run("groups.sp", channel.includes() + deck(found, vdd), minutes=5, start=False)
    name, error = worst(errors(found, text))
    print(f"group_error_pct = {100 * abs(error):.4f}")
    print(f"note: the worst group is {name}")
    print(f"groups = {len(found)}")


if __name__ == "__main__":
    main()
