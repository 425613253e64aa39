"""The datasheet generator's reading of sign-off output (tools/datasheet.py), on small files in
tests/cases/datasheet/ written for these tests."""

import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASE = CASES / "datasheet"


def test_figures_of_reads_name_number_lines_only():
    figs = datasheet.figures_of(CASE / "bench.log")
    assert figs["iph_pa"] == [100, 1000]
    assert figs["pm_deg"] == [89.2989, 62.07]
    assert set(figs) == {"iph_pa", "pm_deg"}


def test_values_grouped_by_corner_with_samples_and_statistics():
    values = datasheet.read_values_file(CASE / "values.csv")
    assert values["flag_50p"]["tt"] == [0.25, 0.31]
    assert values["theta_mean"]["sf_cold"] == [0.231]
    assert values["injector"]["tt"] == [1.0, 0.0]


def test_worst_follows_the_limit():
    assert datasheet.worst({"max": 20}, [0.25, 0.31]) == 0.31
    assert datasheet.worst({"min": 0.7}, [1.02, 0.98]) == 0.98
    assert datasheet.worst({"min": 0.2, "max": 0.3}, [0.21, 0.26, 0.29]) == 0.21


def test_limit_text():
    assert datasheet.limit_text({"max": 20, "unit": "ms"}) == "at most 20 ms"
    assert datasheet.limit_text({"min": 0.2, "max": 0.3}) == "at least 0.2, at most 0.3"
    assert "mean of 10" in datasheet.limit_text({"max": 0.04, "samples": 10, "statistic": "mean"})


def test_a_missing_log_stops_the_datasheet(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        datasheet.bench_log(tmp_path, "pedestal", "tt")


def test_a_missing_figure_stops_the_datasheet(tmp_path):
    folder = tmp_path / "spec" / "loop_curve" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASE / "bench.log").read_text())
    assert datasheet.bench_figures(tmp_path, "loop_curve", "tt", ["pm_deg"])["pm_deg"][1] == 62.07
    with pytest.raises(SystemExit, match="printed no fc_khz"):
        datasheet.bench_figures(tmp_path, "loop_curve", "tt", ["fc_khz"])


def test_schematic_figures_from_bench_logs_skip_statistics_and_other_corners(tmp_path):
    for corner, value in (("tt", "0.25"), ("ss_cold", "0.31"), ("tt_sample_1", "9")):
        folder = tmp_path / "spec" / "step" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"flag_ms = {value}\nflag_ms = 0.2\n")
    rows = [
        {"name": "flag_50p", "figure": "step.flag_ms", "max": 20, "config": "lecto"},
        {"name": "flag_50p_tt", "figure": "step.flag_ms", "max": 20, "config": "lecto", "corners": ["tt"]},
        {"name": "theta_sigma", "figure": "step.flag_ms", "max": 1, "config": "lecto", "statistic": "mean"},
        {"name": "core_flag_50p", "figure": "step.flag_ms", "max": 20, "config": "lecto_core"},
    ]
    values = datasheet.read_values_from_logs(tmp_path, rows)
    assert values["flag_50p"] == {"tt": [0.25, 0.2], "ss_cold": [0.31, 0.2]}
    assert values["flag_50p_tt"] == {"tt": [0.25, 0.2]}
    assert "theta_sigma" not in values and "core_flag_50p" not in values
