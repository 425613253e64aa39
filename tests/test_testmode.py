"""The test-mode bench's post script and its planted faults (benches/testmode.sp, design review R3).

The post script runs on synthetic waveforms from tests/cases/ (written by make_testmode_cases.py):
a full scan, a DONE that never rose, data cut inside the scan, a scan stopped after four shifts. A
loopback run puts the d_cosim wrapper itself under ngspice with an ideal column, so that the port
order, the scan's timing and the post script meet real d_cosim output. The fault patches must be
what their generator writes from the cells as they are now, and must apply.
"""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "post" / "testmode.py"
DECK = ROOT / "benches" / "testmode.sp"
WRAPPER = ROOT / "rtl" / "lecto_selftest_cosim.sv"
SEQUENCER = ROOT / "rtl" / "lecto_selftest.sv"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cases():
    return load(CASES / "make_testmode_cases.py", "make_testmode_cases")


@pytest.fixture(scope="module")
def faults():
    return load(ROOT / "tests" / "faults" / "make_c1_unit_removed.py", "make_c1_unit_removed")


def run_post(folder):
    """(exit code, {figure: [values]}, stdout, stderr) of the post script on a run folder."""
    run = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    figures = {}
    for line in run.stdout.splitlines():
        if line.startswith("#"):
            continue
        name, sep, value = line.partition(" = ")
        assert sep, f"unparsed line from the post script: {line!r}"
        figures.setdefault(name, []).append(float(value))
    return run.returncode, figures, run.stdout, run.stderr


def case_folder(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "testmode.dat")
    shutil.copy(CASES / "testmode_stim.txt", tmp_path / "stim.txt")
    return tmp_path


def assert_failed(code, figures):
    assert code != 0
    assert figures["done"] == [0]
    assert figures["pass_bit"] == [0] * 8
    assert figures["pass_map"] == [0]


def test_full_scan_reads_the_map(tmp_path, cases):
    code, figures, out, err = run_post(case_folder(tmp_path, "testmode_full.txt"))
    assert code == 0, err
    assert figures["done"] == [1]
    want = [int(k != cases.MISSED_CHANNEL) for k in range(8)]
    assert figures["pass_bit"] == want
    assert figures["pass_map"] == [cases.EXPECTED_MAP]
    assert f"the flags' map {cases.EXPECTED_MAP} equals the scanned map {cases.EXPECTED_MAP}" in out


def test_missing_done_fails(tmp_path):
    code, figures, _, err = run_post(case_folder(tmp_path, "testmode_no_done.txt"))
    assert_failed(code, figures)
    assert "DONE never rose" in err


def test_data_cut_inside_the_scan_fails(tmp_path):
    code, figures, _, err = run_post(case_folder(tmp_path, "testmode_short_data.txt"))
    assert_failed(code, figures)
    assert "before the scan's end" in err


def test_scan_of_four_shifts_fails(tmp_path):
    code, figures, _, err = run_post(case_folder(tmp_path, "testmode_short_scan.txt"))
    assert_failed(code, figures)
    assert "SCAN_EN low" in err


def test_missing_data_file_fails(tmp_path):
    shutil.copy(CASES / "testmode_stim.txt", tmp_path / "stim.txt")
    code, figures, _, err = run_post(tmp_path)
    assert_failed(code, figures)
    assert "no such file" in err


def test_cases_are_current(tmp_path, cases, monkeypatch):
    """The committed cases are what the generator writes now."""
    monkeypatch.setattr(cases, "HERE", tmp_path)
    cases.main()
    for made in tmp_path.iterdir():
        assert made.read_text() == (CASES / made.name).read_text(), made.name


def deck_param(name):
    match = re.search(rf"^\.param .*\b{name}=(\S+)", DECK.read_text(), flags=re.M)
    assert match, f"no .param {name} in {DECK.name}"
    return match.group(1)


def test_scan_timing_matches_the_wrapper_and_the_sequencer(cases, monkeypatch):
    """The deck's t_bit is the wrapper's clock period; the post's windows are the sequencer's."""
    monkeypatch.syspath_prepend(str(POST.parent))  # the post script imports its neighbour common.py
    post = load(POST, "testmode_post")
    half = re.search(r"HALF_PERIOD = (\d+);", WRAPPER.read_text())
    assert half and "`timescale 1ns" in WRAPPER.read_text()
    period = 2 * int(half.group(1)) * 1e-9
    assert deck_param("t_bit") == "10u" and period == pytest.approx(10e-6)
    assert cases.T_BIT == pytest.approx(period)
    assert deck_param("t_out") == "50u" and cases.T_OUT == pytest.approx(50e-6)
    # d_cosim's output delay is the largest time step, so that no output cuts back a step taken
    deck = DECK.read_text()
    assert re.search(r"^\.model tm_seq d_cosim .* delay=\{t_out\}$", deck, flags=re.M)
    assert re.search(r"^tran \S+ \S+ 0 \$&t_out_set$", deck, flags=re.M)
    rtl = SEQUENCER.read_text()
    cycles = {n: int(re.search(rf"{n}\s*=\s*(\d+)", rtl).group(1)) for n in ("WINDOW_CYCLES", "REST_CYCLES")}
    assert post.WINDOW == pytest.approx(cycles["WINDOW_CYCLES"] * period)
    assert post.REST == pytest.approx(cycles["REST_CYCLES"] * period)
    # the scan starts after DONE: 20 ms settle and 32 windows from START at 1 ms, plus a few clocks
    settle = int(re.search(r"SETTLE_CYCLES\s*=\s*(\d+)", rtl).group(1)) * period
    assert deck_param("t_scan") == "822m"
    assert 1e-3 + settle + 32 * post.WINDOW + 10 * period < 822e-3


def test_loopback_under_d_cosim(tmp_path):
    """The wrapper under ngspice's d_cosim with an ideal column: channel 3's C1 is not looped back,
    so the scanned map is 247. Needs iverilog and ngspice (a missing tool fails the test)."""
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    vvp = tmp_path / "lecto_selftest.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "lecto_selftest_cosim", "-o", str(vvp), str(WRAPPER),
                    str(SEQUENCER)], check=True)
    deck = (CASES / "testmode_loopback.sp").read_text().replace("VVP_PATH", str(vvp))
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    sim = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert sim.returncode == 0, sim.stdout[-2000:] + sim.stderr[-2000:]
    assert "error" not in (sim.stdout + sim.stderr).lower(), sim.stdout[-2000:] + sim.stderr[-2000:]
    code, figures, out, err = run_post(tmp_path)
    assert code == 0, err
    assert figures["done"] == [1]
    assert figures["pass_bit"] == [1, 1, 1, 0, 1, 1, 1, 1]
    assert figures["pass_map"] == [247]
    assert "the flags' map 247 equals the scanned map 247" in out


@pytest.mark.parametrize("name", ["c1_unit_removed", "c1_units_removed"])
def test_fault_patch_is_current(faults, name):
    text = (ROOT / "tests" / "faults" / f"{name}.patch").read_text()
    assert text == faults.patch_text(name), f"run python3 tests/faults/make_c1_unit_removed.py ({name})"
    assert text.startswith("Deliberate test bug")


@pytest.mark.parametrize("name,units", [("c1_unit_removed", ["XMU_c12"]),
                                        ("c1_units_removed", ["XMU_c11", "XMU_c12"])])
def test_fault_patch_applies_and_moves_only_those_drains(tmp_path, name, units):
    assert shutil.which("patch"), "patch is not on PATH"
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "lecto_core.spice", tmp_path / "cells")
    with open(ROOT / "tests" / "faults" / f"{name}.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=tmp_path, stdin=patch, check=True)
    text = (tmp_path / "cells" / "lecto_core.spice").read_text()
    assert "XCH0 A0 PED C0_0 C1_0 C2_0 VBP VBN VBC VBI LINE VDD VSS lecto_channel_c1fault\n" in text
    for k in (1, 2, 3):
        assert f"XCH{k} A{k} PED C0_{k} C1_{k} C2_{k} VBP VBN VBC VBI LINE VDD VSS lecto_channel\n" in text
    faulty = text[text.index(".subckt lecto_inj_c1fault") :]
    original = (ROOT / "cells" / "lecto_inj.spice").read_text()
    original = original[original.index(".subckt lecto_inj") :]
    device = re.compile(r"^(X\w+) (.*)$", flags=re.M)
    got = dict(device.findall(faulty))
    want = dict(device.findall(original))
    assert set(got) == set(want)
    changed = {d for d in want if got[d] != want[d]}
    assert changed == set(units)
    for unit in units:
        assert got[unit] == want[unit].replace("d_c1 ", "VSS ", 1)
