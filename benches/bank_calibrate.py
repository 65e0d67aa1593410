"""Start-up calibration of the whole bank with its logic, then fc of each channel at the setting found."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bank
import calibrate
import channel
import numerics
import timing

# the bank's logic has not been through the flow; its clock is gated after DONE like the single
# channel's, whose flow power (3.04 nW) stays under 4 nW, and the bank's is counted at twice that
LOGIC_POWER_UW = 0.008

# room for the longest sequence, B's fall-back and two repeats in each channel (218.84 ms after
# reset); the run stops calibrate.AFTER_DONE_MS after DONE
STOP_MS = float(os.environ.get("CALIBRATE_STOP_MS", "230"))
RELEASE = timing.CALIBRATE_RELEASE


def transient(vdd):
    return bank.includes() + bank.surroundings("pwl(0 0 200u {vdd})") + bank.logic(RELEASE, 1e-6) + bank.cells() + \
        bank.instance() + [
        *numerics.options(),
        ".control",
        "save v(done) v(ienv_a) v(ienv_b) i(vdd) " + " ".join(f"v({name})" for name in bank.OUTPUTS),
        *calibrate.past_done(vdd, STOP_MS),
        "meas tran ienv_a_peak max v(ienv_a) from=$&t_done to=$&t_end",
        "meas tran ienv_b_peak max v(ienv_b) from=$&t_done to=$&t_end",
        "print t_end",
        "let t_find = t_end - 1u",
        *(f"meas tran {name}_end find v({name}) at=$&t_find" for name in bank.OUTPUTS),
        "rusage totiter traniter trantime",
        ".endc",
    ]


def ac(levels):
    return bank.includes() + bank.surroundings() + bank.held(levels) + bank.cells() + bank.instance() + \
        bank.band_probes() + [".control", *bank.band_sweeps("bank_ac_a", "a"), *bank.band_sweeps("bank_ac_b", "b"), ".endc"]


def code(levels, channel_name):
    return sum(levels[f"code_{channel_name}{bit}"] << bit for bit in range(6))


def main():
    bank.link_logic()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    text = channel.run("bank_calibrate_tran.sp", transient(vdd), minutes=60, start=False)
    levels = {name: channel.value(text, f"{name}_end") > vdd / 2 for name in bank.OUTPUTS}
    if not levels["done"]:
        raise SystemExit(f"done never rose within {STOP_MS} ms")
    t_done_ms = channel.value(text, "t_done") * 1e3
    after_ms = channel.value(text, "t_end") * 1e3 - t_done_ms
    if after_ms < calibrate.AFTER_DONE_MS * 0.99:
        raise SystemExit(f"the run ended {after_ms:.2f} ms after done, short of {calibrate.AFTER_DONE_MS} ms")
    bank_power_uw = -channel.value(text, "idd") * vdd * 1e6

    # the same cells in the same order, so that a mismatch sample is the same chip here
    channel.run("bank_calibrate_ac.sp", ac(levels))
    for name in "ab":
        fc, _ = bank.fc_and_q(f"bank_ac_{name}", name)
        target = bank.TARGETS_HZ[name]
        print(f"fc_err_{name}_pct = {100 * (fc - target) / target:.4f}")
        print(f"fc_{name}_hz = {fc:.2f}")
        print(f"code_{name} = {code(levels, name)}")
        print(f"half_{name} = {int(levels[f'half_{name}'])}")
        print(f"ienv_after_done_{name}_na = {channel.value(text, f'ienv_{name}_peak') / channel.IENV_LOAD_OHM * 1e9:.5f}")
    print(f"t_done_ms = {t_done_ms:.4f}")
    print(f"power_uw = {bank_power_uw + LOGIC_POWER_UW:.5f}")
    print(f"power_bank_uw = {bank_power_uw:.5f}")
    print(f"tran_cpu_s = {channel.value(text, 'Transient analysis time'):.1f}")


if __name__ == "__main__":
    main()
