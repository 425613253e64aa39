"""The benches' seeded noise source (benches/inc/noise_a.sp) run in ngspice: tests/cases/noise_sources.sp
makes four unit sources of 10,000 knots; their knots must be unit Gaussian, white, independent of one
another, the same for the same seed and different for another (design review R10)."""

import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy import stats

from meas.noise import source_rms

CASE = "noise_sources.sp"
LIMIT = 4.5 / np.sqrt(10_000)  # a correlation of 10,000 independent pairs stays under 4.5 sigma


def run(cases_dir, tmp_path, seed):
    """Run the case with the given seed; return the knot spacing, the first knot and the data."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (cases_dir / CASE).read_text().replace(".option seed=1", f".option seed={seed}")
    text = text.replace("../../benches/", str(cases_dir.parent.parent / "benches") + "/")
    deck = tmp_path / f"seed{seed}" / CASE
    deck.parent.mkdir()
    deck.write_text(text)
    out = subprocess.run(["ngspice", "-b", CASE], cwd=deck.parent, capture_output=True, text=True, timeout=300)
    if out.returncode != 0 or "rror" in out.stdout + out.stderr:
        pytest.fail(f"ngspice failed on {CASE} (seed {seed}):\n{out.stdout[-2000:]}{out.stderr[-2000:]}")
    knot = float(re.search(r"knot = (\S+)", out.stdout).group(1))
    start = float(re.search(r"start = (\S+)", out.stdout).group(1))
    data = np.loadtxt(deck.parent / "sources.dat", skiprows=1)
    return knot, start, data


def knots(knot, start, data):
    t = data[:, 0]
    at = start + knot * np.arange(1, int((t[-1] - start) / knot))
    return np.array([np.interp(at, t, data[:, j]) for j in range(1, data.shape[1])])


@pytest.fixture(scope="module")
def seed1(cases_dir, tmp_path_factory):
    return run(cases_dir, tmp_path_factory.mktemp("nz"), 1)


def test_knots_are_unit_gaussian_and_white(seed1):
    k = knots(*seed1)
    assert k.shape[0] == 4 and k.shape[1] >= 9_999
    for row in k:
        assert abs(row.mean()) < LIMIT
        assert row.std() == pytest.approx(1.0, abs=0.03)
        assert abs(stats.kurtosis(row)) < 0.15
        for lag in (1, 2, 3, 10, 15, 100):
            assert abs(np.corrcoef(row[:-lag], row[lag:])[0, 1]) < LIMIT


def test_sources_are_independent(seed1):
    c = np.corrcoef(knots(*seed1))
    assert np.abs(c[np.triu_indices(4, 1)]).max() < LIMIT


def test_curve_rms_reads_the_knots(seed1):
    knot, start, data = seed1
    assert source_rms(data[:, 0], data[:, 1], start + 0.005, data[-1, 0]) == pytest.approx(1.0, abs=0.04)


def test_seed_repeats_and_differs(seed1, cases_dir, tmp_path):
    again = knots(*run(cases_dir, tmp_path, 1))
    other = knots(*run(cases_dir, tmp_path, 2))
    first = knots(*seed1)
    assert np.array_equal(again, first)
    assert np.abs(np.corrcoef(first[0], other[0])[0, 1]) < LIMIT
