"""The dark bench's post script (benches/post/dark.py, design reviews R16 and R17) on synthetic
waveforms from tests/cases/ (written by tests/cases/make_dark_cases.py).

A recovery case's flag counts only before its return edge and only when its own channel's D and O2
raised it (design review R13); a quiet case counts when FLAG or any channel's O2 rose from its fall
to the end of its window.
"""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, case_module

sys.path.insert(0, str(ROOT / "benches" / "post"))

import dark  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402


@pytest.fixture(scope="module")
def gen():
    return case_module("make_dark_cases")


def run(name, stim="dark_stim.txt"):
    out, log = dark.figures(read_wrdata(CASES / name), dark.read_stim(CASES / stim))
    got = {}
    for key, value in out:
        got.setdefault(key, []).append(value)
    return got, log


def test_good_flags_count_from_the_step(gen):
    got, log = run("dark_good.txt")
    want = [gen.flag_delay(gen.RISE_0) * 1e3, gen.flag_delay(gen.RISE_4) * 1e3]
    assert got["flag_ms"] == pytest.approx(want, rel=1e-6)
    assert got["false_flags"] == [0]
    assert any("channel 0, 10 nA to 100 pA then +50 pA 1 ms later" in line and "flag counted" in line
               for line in log)


def test_p_excess_one_ms_after_each_fall(gen):
    got, _ = run("dark_good.txt")
    want = [gen.p_excess(i0, i1) * 1e3 for i0, i1, *_ in gen.DECK]
    assert got["p_excess_mv"] == pytest.approx(want, rel=1e-6)


def test_flag_raised_by_another_channel_does_not_count():
    got, log = run("dark_other.txt")
    assert got["flag_ms"][0] == dark.MISSING * 1e3
    assert got["flag_ms"][1] < 1.0
    assert any(line.startswith("channel 0,") and "LINE pulled by channel(s) 1;" in line
               and "channel 0's D stayed under" in line for line in log)


def test_flag_after_the_return_edge_does_not_count():
    got, log = run("dark_late.txt")
    assert got["flag_ms"][0] == dark.MISSING * 1e3
    assert any(line.startswith("channel 0,") and "return edge" in line for line in log)
    assert got["false_flags"] == [0]


def test_r17_a_fall_that_trips_spoils_the_recovery_and_counts_in_the_quiet_window():
    got, log = run("dark_fall_flag.txt")
    assert got["flag_ms"] == [dark.MISSING * 1e3, dark.MISSING * 1e3]
    assert any(line.startswith("channel 0,") and "before the step" in line for line in log)
    assert got["false_flags"] == [3]
    assert any(line.startswith("quiet case") and "FLAG" in line and "channel 3's O2 (its own)" in line
               for line in log)


def test_an_o2_alone_counts_and_missing_flags_print_1000_ms():
    got, log = run("dark_o2_only.txt")
    assert got["flag_ms"] == [1000.0, 1000.0]
    assert got["false_flags"] == [3]
    assert any("channel 5's O2 (its own)" in line and "FLAG" not in line for line in log)


def test_a_flag_alone_counts():
    got, _ = run("dark_flag_only.txt")
    assert got["false_flags"] == [3]


def test_a_quiet_window_ends_at_the_next_window():
    """Two quiet windows: the rise at 100 ms lies in the second (three cases), not in the first (two)."""
    got, log = run("dark_two.txt", "dark_stim_two.txt")
    assert got["false_flags"] == [3]
    firsts = [line for line in log if line.startswith("quiet case") and "70 to 95 ms" in line]
    assert len(firsts) == 2 and all(line.endswith("nothing rose") for line in firsts)


@pytest.mark.parametrize("stim, words", [("dark_stim_hold.txt", "held 15 ms"),
                                         ("dark_stim_clash.txt", "recovery window"),
                                         ("dark_stim_settle.txt", "settles less than")])
def test_a_deck_that_breaks_the_cases_is_refused(stim, words):
    with pytest.raises(SystemExit, match=words):
        run("dark_good.txt", stim)


def test_data_that_end_early_are_refused():
    w = read_wrdata(CASES / "dark_good.txt")
    cut = w["time"] <= 80e-3
    short = {name: values[cut] for name, values in w.items()}
    with pytest.raises(SystemExit, match="not the run to 92 ms"):
        dark.figures(short, dark.read_stim(CASES / "dark_stim.txt"))


def _post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "dark.py")], env=env,
                          capture_output=True, text=True, cwd=ROOT, check=False)


def test_the_script_prints_every_figure(tmp_path):
    shutil.copy(CASES / "dark_fall_flag.txt", tmp_path / "dark.dat")
    shutil.copy(CASES / "dark_stim.txt", tmp_path / "stim.txt")
    done = _post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = [line.split(" = ") for line in done.stdout.splitlines() if not line.startswith("#")]
    assert [name for name, _ in figures] == ["flag_ms"] * 2 + ["p_excess_mv"] * 8 + ["false_flags"]
    assert [float(value) for name, value in figures if name == "flag_ms"] == [1000.0, 1000.0]
    assert "nan" not in done.stdout.lower()


def test_a_missing_data_file_fails(tmp_path):
    shutil.copy(CASES / "dark_stim.txt", tmp_path / "stim.txt")
    done = _post(tmp_path)
    assert done.returncode != 0 and "dark.dat" in done.stdout + done.stderr
