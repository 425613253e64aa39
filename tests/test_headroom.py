"""The headroom bench's check that every point is a converged operating point (benches/headroom.sp).

The post script runs on synthetic point files from tests/cases/ (written by make_headroom_cases.py):
all points good, one point with no solution, one point repeating the point before it, a run cut
short. Then the bench's own control section runs in ngspice on a stand-in channel
(tests/cases/headroom_standin.sp) three ways: with the bench's solver settings every point converges
and the figures are the stand-in's; with ngspice's transient-op fallback as the only solver each op
"finishes successfully" at a wrong point, and the post script must fail it; with no solver at all
each op leaves the level alone, and the post script must fail it.
"""

import importlib.util
import math
import re
import shutil
import subprocess
import sys

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "post" / "headroom.py"
DECK = ROOT / "benches" / "headroom.sp"
FIGURES = ("va_min_v", "vsd_tail_min_v", "vsg1_min_v", "follower_gain_min")


@pytest.fixture(scope="module")
def gen():
    spec = importlib.util.spec_from_file_location("make_headroom_cases", CASES / "make_headroom_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(folder, temp_c):
    """(exit code, {figure: value}, stdout) of the post script on a run folder."""
    run = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(temp_c), "PATH": "/usr/bin:/bin"})
    figures = {}
    for line in run.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return run.returncode, figures, run.stdout + run.stderr


def case_folder(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "headroom.txt")
    shutil.copy(CASES / "headroom_stim.txt", tmp_path / "stim.txt")
    return tmp_path


def test_cases_are_what_the_generator_writes(gen, tmp_path, monkeypatch):
    monkeypatch.setattr(gen, "HERE", tmp_path)
    gen.main()
    for path in tmp_path.iterdir():
        assert path.read_text() == (CASES / path.name).read_text(), f"{path.name} differs from its generator"


def test_good_points_give_the_figures(gen, tmp_path):
    code, figures, out = run_post(case_folder(tmp_path, "headroom_good.txt"), gen.TEMP_C)
    assert code == 0, out
    va, vg = zip(*(gen.point(i) for i in gen.CURRENTS))
    assert figures["va_min_v"] == pytest.approx(min(va), abs=2e-6)
    assert figures["vsd_tail_min_v"] == pytest.approx(gen.VDD - max(vg), abs=2e-6)
    assert figures["vsg1_min_v"] == pytest.approx(min(g - a for a, g in zip(va, vg)), abs=2e-6)
    assert figures["follower_gain_min"] == pytest.approx(gen.GAIN, abs=2e-3)


@pytest.mark.parametrize("name, reason", [
    ("headroom_no_point.txt", "no operating point at 4e-09 A"),
    ("headroom_stale.txt", "stale or unconverged point"),
    ("headroom_cut.txt", "13 points, expected 14"),
])
def test_a_bad_point_fails_every_figure(gen, tmp_path, name, reason):
    code, figures, out = run_post(case_folder(tmp_path, name), gen.TEMP_C)
    assert code != 0
    assert reason in out
    assert figures == {f: -1.0 for f in FIGURES}


def standin_deck(optran):
    """The stand-in channel with the bench's control section, its optran line replaced by OPTRAN."""
    bench = DECK.read_text()
    control = re.search(r"^\.control\n.*?^\.endc\n", bench, flags=re.M | re.S).group(0)
    assert "v(xk0.xch0.xd.g)" in control and re.search(r"^optran 1 1 1 0 ", control, flags=re.M), \
        "the bench's control section no longer probes G as this test expects, or its optran line changed"
    control = control.replace("v(xk0.xch0.xd.g)", "v(g)")
    control = re.sub(r"^optran .*$", f"optran {optran}", control, flags=re.M)
    return (CASES / "headroom_standin.sp").read_text() + control + ".end\n"


def run_standin(tmp_path, optran):
    (tmp_path / "run.sp").write_text(standin_deck(optran))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return run.stdout + run.stderr


@pytest.fixture(scope="module")
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the stand-in runs can't be checked")


def test_bench_settings_converge_on_the_standin(ngspice, tmp_path):
    run_standin(tmp_path, "1 1 1 0 10u 0")
    code, figures, out = run_post(tmp_path, 27.0)
    assert code == 0, out
    u_t = 1.380649e-23 * 300.15 / 1.602176634e-19

    def v_diode(current):  # MP2's stand-in: the diode's voltage, VDD - V_G
        return 1.4 * u_t * math.log(current / 1e-16)

    assert figures["vsd_tail_min_v"] == pytest.approx(v_diode(80e-12), abs=1e-4)
    assert figures["va_min_v"] == pytest.approx(1.0204 * (1.8 - v_diode(10.2e-9)) - 0.5, abs=1e-4)
    # echo writes 6 significant digits: 1 uV on a 0.7 mV step of V_A, a few parts in 1,000 of the gain
    assert figures["follower_gain_min"] == pytest.approx(0.98, abs=5e-3)


def test_transient_op_fallback_is_caught(ngspice, tmp_path):
    log = run_standin(tmp_path, "0 0 0 100n 10u 0")  # the transient op alone, ngspice's last fallback
    assert log.count("Transient op finished successfully") == 14, log[-2000:]
    code, figures, out = run_post(tmp_path, 27.0)
    assert code != 0 and "stale or unconverged point" in out
    assert figures == {f: -1.0 for f in FIGURES}


def test_failed_op_is_caught(ngspice, tmp_path):
    log = run_standin(tmp_path, "0 0 0 0 10u 0")  # no solver and no fallback: every op fails
    assert "DC solution failed" in log
    code, figures, out = run_post(tmp_path, 27.0)
    assert code != 0 and "no operating point at 8e-11 A" in out
    assert figures == {f: -1.0 for f in FIGURES}
