"""Bench circuits around the selected channel top, shared by the command benches."""

import os
import re
import subprocess
from pathlib import Path

from selection import SELECTED

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = SELECTED.target_hz
IENV_LOAD_OHM = 10e6
CELLS = ["abc_bias", "abc_input", "abc_dac", "abc_filter_core", "abc_filter_output", "abc_envelope", "abc_comparator"]
PINS = "vdd vss mic iref ienv code0 code1 code2 code3 code4 code5 half tone strobe cal_en hold cmp trim0 trim1 trim2 trim3 trim4 trim5"


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def includes(top=None):
    """Models, corner and cells from signoff, then the top, the selected channel's by default."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set: run this bench through signoff")
    return [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/abc_filter.spice"}"',
            f'.include "{ROOT / "spice" / ((top or SELECTED.top) + ".spice")}"']


def surroundings(vdd_source="{vdd}", mic_source="dc 0 ac 1", envelopes=("ienv",)):
    """Supply, reference, microphone and the envelope loads of the bench."""
    lines = [
        f"vdd vdd 0 {vdd_source}",
        "iiref 0 iref 50n",
        "rref iref 0 10g",
        f"imic 0 mic {mic_source}",
        "cmic mic 0 2p",
        "cpin mic 0 0.5p",
    ]
    for name in envelopes:
        lines += [f"c{name} {name} 0 2p", f"r{name} {name} 0 {IENV_LOAD_OHM:g}"]
    return lines


def fixed_controls(code, half=0, tone=0, strobe=0, cal_en=0, hold=0, trim=32):
    """Logic outputs held by dc levels through the macro's own output buffers."""
    levels = {f"code{bit}": (code >> bit) & 1 for bit in range(6)}
    levels |= {"half": half, "tone": tone, "strobe": strobe, "cal_en": cal_en, "hold": hold}
    levels |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name}_in {name}_in 0 {{{level}*vdd}}")
        lines.append(f"x{name}_buf {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines.append("xcmp_load cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1")
    return lines


LOGIC_LIBRARY = ROOT / SELECTED.logic / "abc_calibration_cosim.so"
# the same logic with its trim started after one settle period, for benches that start settled
OFFSET_LOGIC_LIBRARY = ROOT / SELECTED.offset_logic / "abc_calibration_cosim.so"


def link_logic(library=LOGIC_LIBRARY):
    """The logic's d_cosim library, linked into the run folder where the decks name it."""
    if not library.exists():
        raise SystemExit(f"{library} is missing: run make cosim")
    link = folder() / library.name
    link.unlink(missing_ok=True)
    link.symlink_to(library)


LOGIC_OUTPUTS = "code5 code4 code3 code2 code1 code0 half done tone strobe cal_en hold trim5 trim4 trim3 trim2 trim1 trim0"


def logic_cosim(release, rise, driven):
    """The fsm in d_cosim: RST_N released at release (s) with a ramp of rise (s) through the MCU's
    buffer, RST_N and cmp's load into it through bridges, and the outputs named in driven out of it
    to the macro's own output buffers; the clock is timing.clock()'s."""
    digital = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS.split())
    return [
        "vmcu vmcu 0 {vdd}",
        f"vrst_src rst_src 0 pwl(0 0 {release:.9g} 0 {release + rise:.9g} {{vdd}})",
        "ain [rst_pin cmp_out] [rst_n cmp_d] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n",
        f"acal [clk rst_n cmp_d] [{digital}] abc_cal",
        '.model abc_cal d_cosim simulation="./abc_calibration_cosim.so"',
        f"aout [{' '.join(name + '_d' for name in driven)}] [{' '.join(name + '_in' for name in driven)}] to_analog",
        ".model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n",
    ]


def logic_cells(buffered):
    """RST_N's driver, cmp's load and the macro's output buffers of the outputs named, in the one
    order that every deck of a bench uses, so that a mismatch sample is one chip."""
    lines = [
        "xrst_drv rst_src 0 0 vmcu vmcu rst_pin sky130_fd_sc_hd__buf_2",
        "xcmp_load cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1",
    ]
    return lines + [f"x{name}_buf {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in buffered]


def channel_instance():
    return [f"xchan {PINS.replace('vss', '0')} {SELECTED.top}"]


class OperatingPointFailed(SystemExit):
    """ngspice fell back to a transient operating point, which leaves the deck unsettled."""


def execute(path, minutes):
    """Run one written deck in the run folder; return its log text, raising on any error."""
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder(), stdout=stream, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    problems = [line for line in text.split("\n") if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|"
                                                              r"no such vector|failed!|transient op started", line)]
    if done.returncode or problems:
        fallback = not done.returncode and all("transient op started" in line.lower() for line in problems)
        raise (OperatingPointFailed if fallback else SystemExit)(
            f"{path.name}: ngspice failed ({done.returncode}): {problems[:3]}; see {log}")
    return text


SCHEMATIC_CORE = ROOT / "spice/abc_filter_core.spice"
NODE = re.compile(r"(?m)^([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def start_points(text):
    """.nodeset lines from the log of 'print all'; ngspice ignores, with a warning, a node the deck lacks."""
    lines = [f".nodeset v({name})={number}" for name, number in NODE.findall(text)]
    if not lines:
        raise SystemExit("the schematic operating point printed no node voltages")
    return lines


def run(deck_name, lines, minutes=20, start=True):
    """Write and run one deck in the run folder; return its log text, raising on any error.

    The drawn core's fingered exponential devices defeat ngspice's gmin and source stepping from a
    cold start, and the fallback transient ends in an unsettled state. So with start, the deck is
    first solved with the schematic core, whose operating point converges, and that solution is
    the starting point of every operating point of the deck itself. Where the deck still falls
    back to a transient, its own point at STEP_GMIN, from the same start, starts it instead.
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    included = f'.include "{netlist}"'
    if not (start and netlist and ".control" in lines and included in lines):
        return write_and_execute(deck_name, lines, minutes)
    control = lines.index(".control")
    first = list(lines[:control])
    first.insert(first.index(included), f'.include "{SCHEMATIC_CORE}"')
    nodesets = start_points(write_and_execute(f"{Path(deck_name).stem}_start.sp", first + OPERATING_POINT, minutes))
    try:
        return write_and_execute(deck_name, lines[:control] + nodesets + lines[control:], minutes)
    except OperatingPointFailed:
        pass

    # some mismatch draws leave the drawn core's newton iteration diverging from the schematic's
    # point; the deck's own point with a larger gmin lies close enough to start it again
    stepped = lines[:control] + [f".option gmin={STEP_GMIN:g}"] + nodesets
    nodesets = start_points(write_and_execute(f"{Path(deck_name).stem}_gmin.sp", stepped + OPERATING_POINT, minutes))
    return write_and_execute(deck_name, lines[:control] + nodesets + lines[control:], minutes)


OPERATING_POINT = [".control", "op", "print all", ".endc"]
STEP_GMIN = 1e-12


def write_and_execute(deck_name, lines, minutes):
    path = folder() / deck_name
    path.write_text("\n".join([f"* {deck_name}", *lines, ".end"]) + "\n")
    return execute(path, minutes)


def value(text, name):
    """The last 'name = number' that ngspice printed."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SystemExit(f"no value for {name} in the log")
    return float(found[-1])


def band_probe():
    """A test source at band_a, silent until the impedance sweep."""
    return ["iband 0 xchan.band_a dc 0 ac 0"]


def band_sweeps(name):
    """Control lines: band_a's voltage from MIC, then band_a's own impedance, on one sweep."""
    return [
        "op",
        "ac dec 40 100 100k",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}_v.txt v(xchan.band_a)",
        "alter imic acmag=0",
        "alter iband acmag=1",
        "ac dec 40 100 100k",
        f"wrdata {name}_z.txt v(xchan.band_a)",
    ]


def band_current(name):
    """Frequencies and the band current per MIC current, from the files of band_sweeps."""
    import measure
    voltage = measure.read_wrdata(folder() / f"{name}_v.txt")
    impedance = measure.read_wrdata(folder() / f"{name}_z.txt")
    current = measure.node_current(voltage["frequency"], voltage["v(xchan.band_a)"],
                                   impedance["frequency"], impedance["v(xchan.band_a)"])
    return voltage["frequency"], current


def ac_response(name, code, half=0, extra=()):
    """fc and Q of the channel at one dac setting, MIC current to band current."""
    import measure
    lines = includes() + surroundings() + fixed_controls(code, half) + channel_instance() + band_probe() + list(extra)
    run(f"{name}.sp", lines + [".control", *band_sweeps(name), ".endc"])
    return measure.fc_and_q(*band_current(name))


def nearest_code(prefix):
    """The dac code whose fc lies nearest the target, by bisection on fc(code) rising with code."""
    import measure
    found = {}

    def response(code):
        if code not in found:
            found[code] = ac_response(f"{prefix}_code{code}", code)
        return found[code]

    above = measure.bisect_code(lambda code: response(code)[0] >= TARGET_HZ, 0, 63)
    if above is None:
        return 63, response(63)
    candidates = [code for code in (above - 1, above) if code >= 0]
    best = min(candidates, key=lambda code: abs(response(code)[0] - TARGET_HZ))
    return best, response(best)


BAND_A_CURRENT = "@m.xchan.xfilter.xoutput.xmxa.msky130_fd_pr__pfet_01v8[id]"
# the mean copy out of the envelope into the comparator's mean load
MEAN_CURRENT = "@m.xchan.xenvelope.xcore.xmy1c.msky130_fd_pr__pfet_01v8[id]"
# the comparator's diode load on the mean node, as the comparison sees the reference: the node also
# takes the preamplifier's input capacitance, which the copy's current does not show
MEAN_LOAD_CURRENT = "@m.xchan.xcomparator.xlm.msky130_fd_pr__nfet_01v8[id]"


# the same number of steps in a tone period for every channel
TONE_STEP = f"{0.5 * SELECTED.scale:g}u"


def tone_run(name, code, frequency, pieces, stop, step=TONE_STEP, save=(BAND_A_CURRENT,)):
    """Transient from the quiet operating point with a tone at MIC; pieces are (start time, amplitude)."""
    import measure
    points = ["0 0"]
    for start, amplitude in pieces:
        points.append(f"{start:.9g} {amplitude:.6g}")
    envelope = f"pwl({' '.join(points)})"
    lines = includes() + surroundings(mic_source="dc 0") + fixed_controls(code) + channel_instance() + [
        f"vamp amp 0 {envelope}",
        f"btone 0 mic i=v(amp)*sin(2*pi*{frequency:.9g}*time)",
        ".control",
        "save " + " ".join(save),
        f"tran {step} {stop:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(save),
        ".endc",
    ]
    run(f"{name}.sp", lines)
    return measure.read_wrdata(folder() / f"{name}.txt")


def thd_amplitude(prefix, code, frequency, steps=8, limit=0.03):
    """Input amplitude (A) that gives the band current the limit's THD, bracketed by geometric bisection."""
    import measure
    periods = 5
    stop = 12 / frequency
    found = {}

    def distortion(amplitude):
        data = tone_run(f"{prefix}_thd{len(found)}", code, frequency, [(0, amplitude)], stop)
        result = measure.harmonic_distortion(data["time"], data[BAND_A_CURRENT.lower()], frequency, periods)
        found[amplitude] = result
        print(f"note: {prefix} input {amplitude * 1e9:.3f} nA gives THD {100 * result.thd:.3f} %")
        return result

    low, high = measure.bisect_level(lambda amplitude: distortion(amplitude).thd > limit, 2e-9, 80e-9, steps, geometric=True)
    passing = [amplitude for amplitude, result in found.items() if result.thd <= limit]
    if not passing:
        raise SystemExit(f"{prefix}: even {low * 1e9:.3f} nA is above {100 * limit:g}% THD")
    best = max(passing)
    return best, found[best]
