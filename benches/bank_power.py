"""Supply current of every block of the bank after DONE, from the settled end of a transient."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank
import channel

# the codes that the bank's calibrate reaches at tt; the dac's current is the filter's, so a code
# moves the filter's share by about 1.5 % a code
CODE_A = 24
CODE_B = 24
STOP = 10e-3
WINDOW = 1e-3


def deck(vdd):
    lines, blocks = bank.flattened()
    levels = bank.settings(CODE_A, CODE_B)
    supplies = blocks + ["buffers"]
    sense = [f"vsense_{name}" for name in supplies]
    return bank.includes() + bank.surroundings(mic_source="dc 0") + bank.held(levels) + \
        bank.cells(supply="vdd_buffers") + ["vsense_buffers vdd vdd_buffers 0"] + lines + [
            # a symmetric operating point leaves each nor latch at its metastable point, where it
            # draws about 3 ua, so the transient starts from one of its two states, as after a search
            ".ic " + " ".join(f"v(xcomparator{name}.set)=0" for name in "ab"),
            ".control",
            "save " + " ".join(f"i({name})" for name in sense + ["vdd"]),
            f"tran 10u {STOP:g}",
            *(f"meas tran {name} avg i({name}) from={STOP - WINDOW:g} to={STOP:g}" for name in sense + ["vdd"]),
            ".endc",
        ], supplies


def table(text, supplies):
    """Each block's current (A) from the log, and the supply's; the blocks must add up to the supply."""
    total = -channel.value(text, "vdd")
    currents = {name: channel.value(text, f"vsense_{name}") for name in supplies}
    if abs(sum(currents.values()) - total) > 1e-3 * abs(total):
        raise SystemExit(f"the blocks' currents sum to {sum(currents.values()) * 1e9:.3f} nA, "
                         f"the supply gives {total * 1e9:.3f} nA")
    return currents, total


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    lines, supplies = deck(vdd)
    currents, total = table(channel.run("bank_power.sp", lines), supplies)
    for name, current in currents.items():
        print(f"i_{name}_na = {current * 1e9:.3f}")
    print(f"i_total_na = {total * 1e9:.3f}")
    print(f"power_bank_uw = {total * vdd * 1e6:.5f}")


if __name__ == "__main__":
    main()
