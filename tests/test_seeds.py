"""The seeds and replica benches of design review R19 (benches/post/seeds.py, benches/post/replica.py,
meas.figures.own_flag_time, meas.wave.read_raw) on synthetic inputs from tests/cases/, which
tests/cases/make_seeds_cases.py writes."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, case_module
from meas.figures import own_flag_time
from meas.wave import WaveFileError, read_raw, read_wrdata

POST = ROOT / "benches" / "post"
sys.path.insert(0, str(POST))

import replica  # noqa: E402
import seeds  # noqa: E402


@pytest.fixture(scope="module")
def gen():
    return case_module("make_seeds_cases")


def channels(name):
    w = read_wrdata(CASES / name)
    d = [w[f"xk{k // 4}.xch{k % 4}.xc.d"] for k in range(8)]
    o2 = [w[f"xk{k // 4}.xch{k % 4}.xc.o2"] for k in range(8)]
    return w, d, o2


def run_post(tmp_path, script, args, files):
    """Run a post script on copies of case files in a run folder: (exit code, {figure: [values]},
    stderr)."""
    for target, source in files.items():
        shutil.copy(CASES / source, tmp_path / target)
    env = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(POST / script), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and not name.startswith("#"):
            figures.setdefault(name, []).append(float(value))
    return done.returncode, figures, done.stderr


# ---- the decks' timing, as the post scripts assume it

def test_step_deck_matches_the_post():
    deck = (ROOT / "benches" / "seeds_step.sp").read_text()
    assert "PWL(0 {i0} 25m {i0} 25.001m {i0+istep})" in deck and seeds.STEP_AT == pytest.approx(25e-3)
    assert "tran 20u 50m 0 $&nz_tmax" in deck and seeds.STEP_END == pytest.approx(50e-3)


def test_code1_deck_matches_the_post():
    deck = (ROOT / "benches" / "seeds_code1.sp").read_text()
    assert deck.count("PWL(0 0 31m 0 31.000001m {vdd})") == 8 and seeds.CODE1_AT == pytest.approx(31e-3)
    assert "VPED ped 0 PWL(0 0 1m 0 1.000001m {vdd})" in deck
    assert "tran 20u 46m 0 $&nz_tmax" in deck and seeds.CODE1_END == pytest.approx(46e-3)


# ---- own_flag_time

def test_own_flag_time_of_each_channel(gen):
    w, d, o2 = channels("seeds_step_good.txt")
    for k, ft in enumerate(seeds.judge_step(w["time"], d, o2, gen.VDD)):
        assert ft.ok, ft.reason
        assert ft.value * 1e3 == pytest.approx(gen.own_flag_ms(k, gen.STEP_AT), rel=1e-6)


def test_a_channel_that_never_rises_gets_the_failing_time(gen):
    w, d, o2 = channels("seeds_step_miss.txt")
    got = seeds.judge_step(w["time"], d, o2, gen.VDD)
    assert not got[3].ok and got[3].value == seeds.MISSING and "never above" in got[3].reason
    assert not got[5].ok and got[5].value == seeds.MISSING and "D stayed under" in got[5].reason
    assert not got[6].ok and got[6].value == seeds.MISSING and "before the step" in got[6].reason
    for k in (0, 1, 2, 4, 7):
        assert got[k].ok


def test_own_flag_time_refuses_data_that_end_early(gen):
    w, d, o2 = channels("seeds_step_good.txt")
    with pytest.raises(ValueError):
        own_flag_time(w["time"], d[0], o2[0], gen.STEP_AT, gen.STEP_END + 1e-3, gen.VDD, 0.35)


# ---- code 1

def test_code1_all_flag(gen):
    w, d, o2 = channels("seeds_code1_good.txt")
    verdicts = seeds.judge_code1(w["time"], d, o2, gen.VDD)
    assert [missed for missed, _r, _ft in verdicts] == [False] * 8
    for k, (_m, _r, ft) in enumerate(verdicts):
        assert ft.value * 1e3 == pytest.approx(gen.own_flag_ms(k, gen.CODE1_AT), rel=1e-6)


def test_code1_a_flag_at_code_0_and_a_missing_flag_are_misses(gen):
    w, d, o2 = channels("seeds_code1_miss.txt")
    verdicts = seeds.judge_code1(w["time"], d, o2, gen.VDD)
    missed = [k for k, (m, _r, _ft) in enumerate(verdicts) if m]
    assert missed == [2, 7]
    assert "code 0" in verdicts[2][1] and "code 1 not flagged" in verdicts[7][1]


# ---- the post scripts end to end

def test_step_post(tmp_path, gen):
    code, fig, err = run_post(tmp_path, "seeds.py", ["step"],
                              {"seeds_step.dat": "seeds_step_miss.txt", "stim.txt": "seeds_stim.txt"})
    assert code == 0, err
    flags = fig["flag_ms"]
    assert len(flags) == 8 and [k for k, v in enumerate(flags) if v == 1000] == [3, 5, 6]
    assert flags[0] == pytest.approx(gen.own_flag_ms(0, gen.STEP_AT), rel=1e-5)
    assert fig["column_flag_ms"] == [1000]  # FLAG high before the step (channel 6)
    assert fig["noise_unit_rms"][0] == pytest.approx(1.0, abs=0.02)
    assert min(fig["d_peak_v"]) == pytest.approx(gen.CF_D_REST)


def test_step_post_refuses_a_silent_noise_source(tmp_path):
    code, fig, err = run_post(tmp_path, "seeds.py", ["step"],
                              {"seeds_step.dat": "seeds_step_silent.txt", "stim.txt": "seeds_stim.txt"})
    assert code != 0 and "nz0" in err


def test_code1_post(tmp_path):
    code, fig, err = run_post(tmp_path, "seeds.py", ["code1"],
                              {"seeds_code1.dat": "seeds_code1_miss.txt", "stim.txt": "seeds_stim.txt"})
    assert code == 0, err
    assert fig["misses"] == [2]
    assert len(fig["d_peak_v"]) == 8 and fig["d_peak_v"][7] == pytest.approx(0.25)


def test_seeds_post_without_data_fails(tmp_path):
    code, fig, err = run_post(tmp_path, "seeds.py", ["code1"], {"stim.txt": "seeds_stim.txt"})
    assert code != 0 and not fig


def test_seeds_post_needs_a_mode(tmp_path):
    code, _fig, err = run_post(tmp_path, "seeds.py", [], {})
    assert code != 0 and "usage" in err


# ---- read_raw

def test_read_raw(gen):
    w = read_raw(CASES / "replica_good_raw.txt")
    assert len(w["time"]) == 2 and w["v(dp)"][-1] == pytest.approx(gen.DP)
    assert w["v(xr1.xu2.su)"][0] == pytest.approx(-gen.I_COPY * 1e9)
    assert w["v(xr1_xu2_su)"][0] == pytest.approx(-gen.I_COPY * 1e9)  # the flattened name finds it too


def test_read_raw_refuses_a_cut_file():
    with pytest.raises(WaveFileError, match="cut-short"):
        read_raw(CASES / "replica_cut_raw.txt")


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(WaveFileError, match="no such file"):
        read_raw(tmp_path / "replica.raw")


# ---- replica

def test_replica_margins(gen):
    currents = replica.draw_currents(read_raw(CASES / "replica_good_raw.txt"))
    assert len(currents) == gen.DRAWS
    theta, x = replica.margins(currents)
    assert theta == pytest.approx(gen.draw_theta(), rel=1e-9)
    assert x == pytest.approx(gen.draw_x(), rel=1e-9)
    margin = gen.draw_x() - gen.draw_theta()
    assert replica.margin_sigma(x - theta) == pytest.approx(margin.min() / np.std(margin, ddof=1), rel=1e-6)


def test_replica_refuses_an_unrested_draw():
    with pytest.raises(ValueError, match="xr1.xu2.*did not rest"):
        replica.margins(replica.draw_currents(read_raw(CASES / "replica_unrested_raw.txt")))


def test_replica_refuses_draws_alike():
    theta, x = replica.margins(replica.draw_currents(read_raw(CASES / "replica_flat_raw.txt")))
    with pytest.raises(ValueError, match="no mismatch"):
        replica.margin_sigma(x - theta)


def test_replica_reads_the_cell_ports_and_the_deck():
    assert replica.cell_ports((ROOT / replica.CELL).read_text()) == replica.PORTS
    assert replica.cell_ports(".subckt lecto_comp p vbn vbc line vdd vss\n") != replica.PORTS
    deck = (ROOT / replica.DECK).read_text()
    assert replica.deck_draws(deck) >= 50
    assert "\n.include ../cells/lecto_comp.spice\n" in deck
    # the deck's instance of the cell lists the nets in the order of PORTS
    assert "\nXC p bn bc bp line vdd 0 lecto_comp\n" in deck


def test_replica_post(tmp_path, gen):
    count = replica.deck_draws((ROOT / replica.DECK).read_text())
    (tmp_path / "replica.raw").write_text(gen.raw_text("the deck's count", gen.replica_columns(count)))
    code, fig, err = run_post(tmp_path, "replica.py", [], {})
    assert code == 0, err
    margin = gen.draw_x(count) - gen.draw_theta(count)
    assert fig["draws"] == [count]
    assert fig["theta_mean"][0] == pytest.approx(float(np.mean(gen.draw_theta(count))), rel=1e-5)
    assert fig["margin_min"][0] == pytest.approx(float(margin.min()), rel=1e-5)
    assert fig["margin_sigma"][0] == pytest.approx(float(margin.min() / np.std(margin, ddof=1)), rel=1e-5)
    assert fig["dp_mv"][0] == pytest.approx(gen.DP * 1e3)


@pytest.mark.parametrize("case, words", [("replica_peak_raw.txt", "had not passed"),
                                         ("replica_cut_raw.txt", "cut-short")])
def test_replica_post_fails(tmp_path, case, words):
    code, fig, err = run_post(tmp_path, "replica.py", [], {"replica.raw": case})
    assert code != 0 and words in err and not fig


def test_replica_post_refuses_a_missing_draw(tmp_path, gen):
    count = replica.deck_draws((ROOT / replica.DECK).read_text())
    (tmp_path / "replica.raw").write_text(gen.raw_text("ten draws short", gen.replica_columns(count - 10)))
    code, fig, err = run_post(tmp_path, "replica.py", [], {})
    assert code != 0 and "draws in replica.raw" in err and not fig


def test_cases_are_current(tmp_path, gen, monkeypatch):
    """The committed cases are what the generator writes now."""
    monkeypatch.setattr(gen, "HERE", tmp_path)
    gen.main()
    for made in tmp_path.iterdir():
        assert made.read_text() == (CASES / made.name).read_text(), made.name
