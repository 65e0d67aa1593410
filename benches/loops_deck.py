"""The loops decks: every local loop opened by a Tian probe, one deck for each operating point."""

from selection import SELECTED

# name, node on the probe's driven side, node on its other side
LOOPS = [("filter1", "d1", "g1"), ("filter2", "d2", "g2"), ("mean", "loop_out", "loop_in"),
         ("balance", "trim_out", "trim_in"), ("peak", "peak", "follow")]

# point, dac code, dc current sourced into MIC, dc current injected into the rectifier's summing node, hold
POINTS = [("p1", 2, 0, 0, 0), ("p2", 2, 30e-9, 0, 0), ("p3", 2, -30e-9, 0, 0),
          ("p4", 61, 0, 0, 0), ("p5", 61, 30e-9, 0, 0), ("p6", 61, -30e-9, 0, 0),
          ("q1", 23, 0, 1e-9, 0), ("q2", 23, 0, 6e-9, 0), ("q3", 23, 0, 18e-9, 0)]

# quiet input with hold high, as through calibration and its hold phase, and in silence after DONE;
# loops gives them the code nearest the target at each corner
QUIET_POINTS = [("h1", 0, 0, 1), ("s1", 0, 0, 0)]

# the rectifier and filter loops are measured over the signal range at the p points, the peak
# detector with rectified currents at the q points, and every envelope loop in the quiet states
MEASURED = {"filter1": "p", "filter2": "p", "mean": "phs", "balance": "phs", "peak": "qhs"}

# the balance gate sees only picoampere conductances, so its integrator pole lies near 0.02 Hz and
# the sweep starts below it, where the loop gain is still real and positive
START_HZ = {"balance": 1e-3}

HEAD = """vdd vdd 0 {vdd}
iiref 0 iref 50n
rref iref 0 10g
imic 0 mic {offset}
cmic mic 0 2p
cpin mic 0 0.5p
cienv ienv 0 2p
rienv ienv 0 10meg
iinject 0 peak {inject}
"""

BODY = """
* the channel, with every core opened
xbias vdd 0 iref ib_input ib_dac ib_filter ib_envelope abc_bias
xinput vdd 0 mic vin ib_input tone cal_en abc_input
xdac vdd 0 ib_dac code0 code1 code2 code3 code4 code5 half idac abc_dac
xfilter vdd 0 vin idac ib_filter v2 d1 g1 d2 g2 abc_filter_core
xoutput vdd 0 v2 band_a band_b abc_filter_output
xenvelope vdd 0 band_a ib_envelope hold mean ienv loop_out loop_in trim_out trim_in peak follow abc_envelope_core
xcomparator vdd 0 band_b mean strobe cal_en 0 0 0 0 0 vdd cmp abc_comparator
"""

# abc_envelope and abc_filter only close their cores' loops, so the leaves inside them take the
# parameters that the top gives the wrapper
WRAPPED = {"abc_envelope_core": "abc_envelope", "abc_filter_output": "abc_filter"}


def body():
    """The channel's leaves, each with the parameters that the selected top passes to it."""
    lines = []
    for line in BODY.rstrip("\n").split("\n"):
        cell = line.split()[-1] if line.startswith("x") else None
        extra = SELECTED.leaf_parameters.get(WRAPPED.get(cell, cell))
        lines.append(f"{line} {extra}" if extra else line)
    return lines


def deck(point):
    """Deck lines after the includes, up to .endc, for one operating point."""
    name, code, offset, inject, hold = point
    lines = HEAD.rstrip("\n").split("\n")
    lines += ["", "* operating point, the dac code through the output buffers", f".param code={code} offset={offset:g} inject={inject:g}"]
    for bit in range(6):
        lines.append(f"vcode{bit}_in code{bit}_in 0 {{(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))*vdd}}")
        lines.append(f"xcode{bit}_buf code{bit}_in 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_2")
    for pin in ("half", "tone", "strobe", "cal_en"):
        lines.append(f"x{pin}_buf 0 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2")
    lines.append(f"xhold_buf {'vdd' if hold else '0'} 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2")
    lines.append("xcmp_load cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_1")
    lines += body()
    lines.append("")
    lines.append("* probes")
    for loop, driven, other in LOOPS:
        lines += [f".param v_{loop}=0 i_{loop}=0", f"vprobe_{loop} {driven} {other} dc 0 ac {{v_{loop}}}",
                  f"iprobe_{loop} 0 {driven} dc 0 ac {{i_{loop}}}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for loop, driven, _ in LOOPS:
        if name[0] not in MEASURED[loop]:
            continue
        for run, (voltage, current) in (("v", (1, 0)), ("i", (0, 1))):
            lines += [f"alterparam v_{loop}={voltage}", f"alterparam i_{loop}={current}", "reset",
                      f"ac dec 20 {START_HZ.get(loop, 10):g} 100meg",
                      f"wrdata loops_{loop}_{name}_{run}.txt i(vprobe_{loop}) v({driven})"]
        lines += [f"alterparam v_{loop}=0", f"alterparam i_{loop}=0"]
    lines.append(".endc")
    return "\n".join(lines).split("\n")
