import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel  # noqa: E402
import loops  # noqa: E402
import loops_deck  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# log values

def test_value_takes_the_last_print():
    text = "t_done = 1.0e-03\nnoise\nt_done               =  3.320000e-02 at= 0\n"
    assert channel.value(text, "t_done") == pytest.approx(33.2e-3)


def test_value_missing_or_garbled_fails():
    with pytest.raises(SystemExit):
        channel.value("t_doneX = 1\n", "t_done")
    with pytest.raises(SystemExit):
        channel.value("t_done = failed\n", "t_done")


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def logged_execute(run_folder, monkeypatch, log_text, returncode=0):
    """channel.execute on a deck whose ngspice run writes log_text."""
    def fake_run(argv, cwd, stdout, stderr, timeout):
        stdout.write(log_text)
        return subprocess.CompletedProcess(argv, returncode)

    monkeypatch.setattr(channel.subprocess, "run", fake_run)
    deck = run_folder / "deck.sp"
    deck.write_text("* deck\n")
    return channel.execute(deck, 1)


def test_execute_tells_a_transient_operating_point_from_other_failures(run_folder, monkeypatch):
    assert logged_execute(run_folder, monkeypatch, "a = 1\n") == "a = 1\n"
    with pytest.raises(channel.OperatingPointFailed):
        logged_execute(run_folder, monkeypatch, "Note: Transient op started\na = 1\n")
    for text, code in (("Note: Transient op started\nError: no such vector v(b)\n", 0),
                       ("Note: Transient op started\n", 1), ("Error: no such vector v(b)\n", 0)):
        with pytest.raises(SystemExit) as failure:
            logged_execute(run_folder, monkeypatch, text, code)
        assert not isinstance(failure.value, channel.OperatingPointFailed)


def test_run_restarts_from_the_deck_at_a_larger_gmin(run_folder, monkeypatch):
    runs = []

    def execute(path, minutes):
        text = path.read_text()
        runs.append((path.name, text))
        if path.name == "deck.sp" and "v(a)=0.5" in text:
            raise channel.OperatingPointFailed("deck.sp: transient op started")
        return {"deck_start.sp": "a = 0.5\n", "deck_gmin.sp": "a = 0.25\n"}.get(path.name, "done\n")

    monkeypatch.setattr(channel, "execute", execute)
    lines = channel.includes() + ["r1 a 0 1", ".control", "op", ".endc"]
    assert channel.run("deck.sp", lines) == "done\n"
    assert [name for name, _ in runs] == ["deck_start.sp", "deck.sp", "deck_gmin.sp", "deck.sp"]
    assert ".option gmin=1e-12" in runs[2][1] and ".nodeset v(a)=0.5" in runs[2][1]
    assert ".nodeset v(a)=0.25" in runs[3][1] and "gmin" not in runs[3][1]


def test_run_fails_when_the_larger_gmin_fails_too(run_folder, monkeypatch):

    def execute(path, minutes):
        if path.name == "deck_start.sp":
            return "a = 0.5\n"
        raise channel.OperatingPointFailed(f"{path.name}: transient op started")

    monkeypatch.setattr(channel, "execute", execute)
    with pytest.raises(SystemExit):
        channel.run("deck.sp", channel.includes() + ["r1 a 0 1", ".control", "op", ".endc"])


def test_fixed_controls_sets_each_code_bit():
    lines = "\n".join(channel.fixed_controls(37, half=1))
    for bit, level in enumerate((1, 0, 1, 0, 0, 1)):
        assert f"vcode{bit}_in code{bit}_in 0 {{{level}*vdd}}" in lines
    assert "vhalf_in half_in 0 {1*vdd}" in lines
    assert "vcal_en_in cal_en_in 0 {0*vdd}" in lines


# loop margins from probe files

def probe_folder(tmp_path, names):
    for name in names:
        shutil.copy(CASES / "tian_v.txt", tmp_path / f"loops_{name}_v.txt")
        shutil.copy(CASES / "tian_i.txt", tmp_path / f"loops_{name}_i.txt")
    return tmp_path


def test_margins_of_a_single_pole_loop(tmp_path):
    found = loops.margins(probe_folder(tmp_path, ["filter1_p1", "filter1_p2", "peak_q1"]))
    assert sorted(found) == ["filter1", "peak"]
    assert [point for point, _ in found["filter1"]] == ["p1", "p2"]
    for _, margin in found["filter1"] + found["peak"]:
        # return ratio 25 / (1 + jf/3183 Hz) crosses unity near 79.5 kHz with about 92 degrees
        assert margin.crossed
        assert margin.f_unity == pytest.approx(3183 * (25 ** 2 - 1) ** 0.5, rel=0.05)
        assert 85 < margin.pm_deg < 95


def test_margins_of_the_quiet_points(tmp_path):
    found = loops.margins(probe_folder(tmp_path, ["peak_h1", "peak_s1"]))
    assert [point for point, _ in found["peak"]] == ["h1", "s1"]


def test_quiet_points_set_hold_and_the_code():
    held = "\n".join(loops_deck.deck(("h1", 37, 0, 0, 1)))
    quiet = "\n".join(loops_deck.deck(("s1", 37, 0, 0, 0)))
    assert "xhold_buf vdd 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2" in held
    assert "xhold_buf 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2" in quiet
    assert ".param code=37 offset=0 inject=0" in held
    assert "loops_peak_h1_v.txt" in held and "loops_filter1_h1_v.txt" not in held


def test_margins_need_probe_files(tmp_path):
    with pytest.raises(SystemExit):
        loops.margins(tmp_path)
    shutil.copy(CASES / "tian_v.txt", tmp_path / "loops_mean_p1_v.txt")
    with pytest.raises(FileNotFoundError):
        loops.margins(tmp_path)


# one chip per mismatch sample

def instances(lines):
    """Subcircuit instances, kit cells and the channel, in deck order: the draws of a mismatch sample."""
    return [(line.split()[0], line.split()[-1]) for line in lines if line[:1].lower() == "x"]


def test_calibrate_decks_list_the_same_instances_in_the_same_order(monkeypatch):
    import calibrate
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    levels = {name: name in ("code4", "code2", "half", "done") for name in calibrate.OUTPUTS.split()}
    transient = instances(calibrate.transient(1.8))
    ac = instances(calibrate.ac(levels))
    assert transient == ac
    assert transient[-1] == ("xchan", "abc_channel")
    assert len(transient) == 2 + len(calibrate.OUTPUTS.split()) + 1
    assert not any(name == "xclk_drv" for name, _ in transient)


def test_calibrate_clock_reaches_the_logic_alone(monkeypatch):
    import calibrate
    import timing
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = calibrate.transient(1.8)
    for line in timing.clock():
        assert line in lines
    logic = next(line for line in lines if line.startswith("acal "))
    assert logic.split("[")[1].split()[0] == "clk"
    bridge = next(line for line in lines if line.startswith("ain "))
    assert "clk" not in bridge.split("]")[1]
    assert not any("clk_src" in line or "clk_pin" in line for line in lines)


def test_instances_sees_a_cell_moved_behind_the_channel():
    deck = ["xa in 0 0 vdd vdd a sky130_fd_sc_hd__buf_2", "xchan vdd 0 abc_channel", "vdd vdd 0 1.8"]
    moved = [deck[1], deck[0], deck[2]]
    assert instances(deck) != instances(moved)
    assert instances(deck) == [("xa", "sky130_fd_sc_hd__buf_2"), ("xchan", "abc_channel")]


def test_calibrate_holds_the_setting_found():
    import calibrate
    levels = {name: name in ("code5", "code0", "half") for name in calibrate.OUTPUTS.split()}
    lines = calibrate.setting(levels)
    assert "vcode5_in code5_in 0 {1*vdd}" in lines
    assert "vcode0_in code0_in 0 {1*vdd}" in lines
    assert "vcode1_in code1_in 0 {0*vdd}" in lines
    assert "vhalf_in half_in 0 {1*vdd}" in lines
    assert "vtone_in tone_in 0 {0*vdd}" in lines


def test_repeats_from_the_done_time():
    import calibrate
    # DONE without a repeat came at 39.566 ms in the sign-off run, and the reset synchroniser adds
    # two clocks (0.061 ms); each repeat adds 23.4375 ms
    assert calibrate.repeats(39.627) == 0
    assert calibrate.repeats(39.627 + 23.4375) == 1
    assert calibrate.repeats(39.627 + 2 * 23.4375) == 2
    with pytest.raises(SystemExit):
        calibrate.repeats(39.566)
    with pytest.raises(SystemExit):
        calibrate.repeats(39.627 + 11.7)
    with pytest.raises(SystemExit):
        calibrate.repeats(20.0)


def test_link_logic_links_the_library_and_fails_without_it(tmp_path, monkeypatch):
    library = tmp_path / "build" / "abc_calibration_cosim.so"
    library.parent.mkdir()
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    with pytest.raises(SystemExit):
        channel.link_logic(library)
    library.write_text("")
    channel.link_logic(library)
    channel.link_logic(library)
    assert (run / library.name).resolve() == library.resolve()


def test_trim_code_reads_each_bit_of_the_log():
    import calibrate
    levels = {0: 1.8, 1: 0.0, 2: 0.0, 3: 0.0, 4: 0.0, 5: 1.8}
    text = "".join(f"trim{bit}_end = {level}\n" for bit, level in levels.items())
    assert calibrate.trim_code(text, "end", 1.8) == 33
    with pytest.raises(SystemExit):
        calibrate.trim_code(text, "search", 1.8)
