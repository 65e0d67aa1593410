"""Bench circuits around abc_bank, shared by the bank's command benches."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel

ROOT = channel.ROOT
BANK = ROOT / "spice/abc_bank.spice"
TARGETS_HZ = {"a": 4096.0, "b": 2048.0}
# the logic's output vector, most significant first, as rtl/abc_bank_calibration_cosim.sv orders it
OUTPUTS = ([f"code_a{bit}" for bit in reversed(range(6))] + ["half_a"] + [f"code_b{bit}" for bit in reversed(range(6))] +
           ["half_b", "done", "tone", "strobe", "cal_en", "cal_en_a", "cal_en_b", "hold"] + [f"trim{bit}" for bit in reversed(range(6))])
COMPARATORS = ["cmp_a", "cmp_b"]
ENVELOPES = ["ienv_a", "ienv_b"]


def includes():
    return channel.includes("abc_bank")


def surroundings(vdd_source="{vdd}", mic_source="dc 0 ac 1"):
    return channel.surroundings(vdd_source, mic_source, ENVELOPES)


def settings(code_a, code_b, half_a=0, half_b=0, trim=32):
    """The logic's outputs as DONE leaves them: both codes set, everything else low, trim where it ended."""
    levels = {name: 0 for name in OUTPUTS}
    levels["done"] = 1
    for bit in range(6):
        levels[f"code_a{bit}"] = (code_a >> bit) & 1
        levels[f"code_b{bit}"] = (code_b >> bit) & 1
        levels[f"trim{bit}"] = (trim >> bit) & 1
    levels["half_a"] = half_a
    levels["half_b"] = half_b
    return levels


def held(levels):
    """The logic's outputs held at fixed levels, in place of d_cosim, with RST_N high."""
    lines = ["vmcu vmcu 0 {vdd}", "vrst_src rst_src 0 {vdd}"]
    return lines + [f"v{name}_in {name}_in 0 {{{int(levels[name])}*vdd}}" for name in OUTPUTS]


def cells(supply="vdd"):
    """RST_N's driver, the comparators' loads and the macro's output buffers, in the one order of
    every bank deck, so that a mismatch sample is one chip."""
    lines = ["xrst_drv rst_src 0 0 vmcu vmcu rst_pin sky130_fd_sc_hd__buf_2"]
    lines += [f"x{name}_load {name} 0 0 vdd vdd {name}_out sky130_fd_sc_hd__buf_1" for name in COMPARATORS]
    return lines + [f"x{name}_buf {name}_in 0 0 {supply} {supply} {name} sky130_fd_sc_hd__buf_2" for name in OUTPUTS]


LOGIC_LIBRARY = ROOT / "build/cosim_bank/abc_bank_calibration_cosim.so"


def logic(release, rise):
    """The bank's fsm in d_cosim: RST_N released at release (s) with a ramp of rise (s) through the
    MCU's buffer, RST_N and both comparators' loads into it through bridges, every output to the
    macro's own buffers; the clock is timing.clock()'s."""
    import timing
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    return timing.clock() + [
        "vmcu vmcu 0 {vdd}",
        f"vrst_src rst_src 0 pwl(0 0 {release:.9g} 0 {release + rise:.9g} {{vdd}})",
        "ain [rst_pin cmp_a_out cmp_b_out] [rst_n cmp_a_d cmp_b_d] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n",
        f"acal [clk rst_n cmp_a_d cmp_b_d] [{digital}] abc_bank_cal",
        f'.model abc_bank_cal d_cosim simulation="./{LOGIC_LIBRARY.name}"',
        f"aout [{digital}] [{' '.join(name + '_in' for name in OUTPUTS)}] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n",
    ]


def band_node(channel_name):
    return f"xbank.band_a_{channel_name}"


def band_sweeps(name, channel_name):
    """Control lines: band_a's voltage of one channel from MIC, then its own impedance, on one sweep."""
    node = band_node(channel_name)
    probes = [f"alter iband_{other} acmag=0" for other in "ab"]
    return [
        "op",
        "alter imic acmag=1",
        *probes,
        "ac dec 40 100 100k",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}_v.txt v({node})",
        "alter imic acmag=0",
        f"alter iband_{channel_name} acmag=1",
        "ac dec 40 100 100k",
        f"wrdata {name}_z.txt v({node})",
    ]


def band_probes():
    """A test source at each channel's band_a, silent until its impedance sweep."""
    return [f"iband_{name} 0 {band_node(name)} dc 0 ac 0" for name in "ab"]


def fc_and_q(name, channel_name):
    """fc and Q of one channel, MIC current to band current, from the files of band_sweeps."""
    import measure
    node = f"v({band_node(channel_name)})"
    voltage = measure.read_wrdata(channel.folder() / f"{name}_v.txt")
    impedance = measure.read_wrdata(channel.folder() / f"{name}_z.txt")
    current = measure.node_current(voltage["frequency"], voltage[node], impedance["frequency"], impedance[node])
    return measure.fc_and_q(voltage["frequency"], current)


def body():
    """The bank subcircuit's own lines, instances and wire loads, between .subckt and .ends."""
    lines = BANK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt abc_bank "))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


def flattened(supplies=True):
    """The bank's blocks at the top level, each on a supply of its own (vdd_NAME) fed through a 0 V
    sense source, so that a transient reads every block's current."""
    lines, blocks = [], []
    for line in body():
        fields = line.split()
        if fields[0].lower().startswith("x"):
            name = fields[0][1:]
            if fields[1] != "vdd" or fields[2] != "vss":
                raise SystemExit(f"{BANK.name}: {fields[0]} does not start with vdd vss")
            supply = f"vdd_{name}" if supplies else "vdd"
            fields[1], fields[2] = supply, "0"
            blocks.append(name)
        else:
            fields = ["0" if field == "vss" else field for field in fields]
        lines.append(" ".join(fields))
    if supplies:
        lines += [f"vsense_{name} vdd vdd_{name} 0" for name in blocks]
    return lines, blocks


def instance():
    ports = re.search(r"(?im)^\.subckt abc_bank (.*)$", BANK.read_text()).group(1).split()
    return ["xbank " + " ".join("0" if port == "vss" else port for port in ports) + " abc_bank"]


def link_logic():
    """The bank logic's d_cosim library, linked into the run folder where the decks name it."""
    if not LOGIC_LIBRARY.exists():
        raise SystemExit(f"{LOGIC_LIBRARY} is missing: run make cosim")
    link = channel.folder() / LOGIC_LIBRARY.name
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC_LIBRARY)
