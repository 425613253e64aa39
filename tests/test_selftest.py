"""The self-test sequencer's two command benches: how they read the RTL bench's output, Verilator's
lint and the OpenROAD flow's reports (synthetic texts in tests/cases/selftest/)."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "selftest"
STAGE = Path("sky130hd") / "lecto_selftest" / "base"


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rtl = _load("selftest_rtl")
flow = _load("selftest_flow")


# ---------------------------------------------------------------- the RTL bench's output

def test_rtl_clean_run_reads_zero():
    assert rtl.tb_failures((CASES / "rtl_pass.txt").read_text()) == 0


def test_rtl_failures_are_counted():
    assert rtl.tb_failures((CASES / "rtl_fail.txt").read_text()) == 3


@pytest.mark.parametrize("case", ["rtl_truncated.txt", "rtl_twice.txt", "rtl_undercount.txt"])
def test_rtl_unreadable_output_is_never_zero(case):
    with pytest.raises(rtl.BenchOutputError):
        rtl.tb_failures((CASES / case).read_text())


def test_rtl_empty_output_fails():
    with pytest.raises(rtl.BenchOutputError):
        rtl.tb_failures("")


def test_rtl_fail_line_after_the_count_fails():
    text = (CASES / "rtl_pass.txt").read_text() + "FAIL at 1 ps: late\n"
    with pytest.raises(rtl.BenchOutputError):
        rtl.tb_failures(text)


def test_lint_clean():
    assert rtl.lint_failures((CASES / "lint_clean.txt").read_text(), 0) == 0


def test_lint_warnings_each_count_once():
    # two warnings; Verilator's closing '%Error: Exiting due to' line is not a third
    assert rtl.lint_failures((CASES / "lint_warnings.txt").read_text(), 1) == 2


def test_lint_failure_without_message_counts():
    assert rtl.lint_failures("", 1) == 1


# ---------------------------------------------------------------- the flow's reports

@pytest.fixture
def flow_tree(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASES / "flow_clean", work)
    return work


def test_flow_clean_figures(flow_tree):
    figures = flow.flow_figures(flow_tree)
    assert figures["setup_slack_ns"] == pytest.approx(7996.7824)
    assert figures["hold_slack_ns"] == pytest.approx(0.1487)
    assert figures["setup_slack_slow_ns"] == pytest.approx(7996.7824)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1487)
    assert figures["timing_violations"] == 0
    assert figures["drc_violations"] == 0
    assert figures["antenna_violations"] == 0
    assert figures["cell_count"] == 498


@pytest.mark.parametrize("missing", [
    Path("reports") / STAGE / "6_corner_slack.rpt",
    Path("reports") / STAGE / "5_route_drc.rpt",
    Path("logs") / STAGE / "5_2_route.json",
    Path("logs") / STAGE / "6_report.json",
])
def test_flow_missing_report_fails(flow_tree, missing):
    (flow_tree / missing).unlink()
    with pytest.raises(flow.FlowReportError):
        flow.flow_figures(flow_tree)


def test_flow_missing_corner_fails():
    text = "corner slow setup_slack_ns 1.0 hold_slack_ns 0.2 setup_violations 0 hold_violations 0\n"
    with pytest.raises(flow.FlowReportError, match="fast"):
        flow.parse_corner_slack(text)


@pytest.mark.parametrize("bad", ["nan", "inf", "-", "INF"])
def test_flow_non_number_slack_fails(bad):
    text = (f"corner slow setup_slack_ns {bad} hold_slack_ns 0.2 setup_violations 0 "
            "hold_violations 0\n"
            "corner fast setup_slack_ns 1.0 hold_slack_ns 0.2 setup_violations 0 hold_violations 0\n")
    with pytest.raises(flow.FlowReportError):
        flow.parse_corner_slack(text)


def test_flow_unread_line_fails():
    text = (CASES / "flow_clean" / "reports" / STAGE / "6_corner_slack.rpt").read_text()
    with pytest.raises(flow.FlowReportError, match="unread line"):
        flow.parse_corner_slack(text + "worst slack 3.0\n")


def test_flow_negative_hold_is_the_worst(flow_tree):
    rpt = flow_tree / "reports" / STAGE / "6_corner_slack.rpt"
    rpt.write_text(rpt.read_text().replace("hold_slack_ns 0.1487 setup_violations 0 hold_violations 0",
                                           "hold_slack_ns -0.0300 setup_violations 0 hold_violations 4"))
    metrics = flow_tree / "logs" / STAGE / "6_report.json"
    data = json.loads(metrics.read_text())
    data["finish__timing__hold__ws"] = -0.03
    metrics.write_text(json.dumps(data))
    figures = flow.flow_figures(flow_tree)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03)
    assert figures["timing_violations"] == 4


def test_flow_corners_disagreeing_with_the_flow_fail(flow_tree):
    metrics = flow_tree / "logs" / STAGE / "6_report.json"
    data = json.loads(metrics.read_text())
    data["finish__timing__hold__ws"] = 0.5
    metrics.write_text(json.dumps(data))
    with pytest.raises(flow.FlowReportError, match="hold"):
        flow.flow_figures(flow_tree)


def test_drc_report_entries_are_counted(flow_tree):
    assert flow.count_drc_report((CASES / "drc_two.rpt").read_text()) == 2
    assert flow.count_drc_report("") == 0
    # a report that lists violations wins over a metric of zero
    shutil.copy(CASES / "drc_two.rpt", flow_tree / "reports" / STAGE / "5_route_drc.rpt")
    assert flow.flow_figures(flow_tree)["drc_violations"] == 2


def test_drc_metric_missing_fails(flow_tree):
    metrics = flow_tree / "logs" / STAGE / "5_2_route.json"
    data = json.loads(metrics.read_text())
    del data["detailedroute__route__drc_errors"]
    metrics.write_text(json.dumps(data))
    with pytest.raises(flow.FlowReportError, match="drc_errors"):
        flow.flow_figures(flow_tree)


def test_metric_not_a_number_fails(flow_tree):
    metrics = flow_tree / "logs" / STAGE / "6_report.json"
    data = json.loads(metrics.read_text())
    data["finish__design__instance__count__stdcell"] = "N/A"
    metrics.write_text(json.dumps(data))
    with pytest.raises(flow.FlowReportError, match="stdcell"):
        flow.flow_figures(flow_tree)


def test_broken_json_fails(flow_tree):
    (flow_tree / "logs" / STAGE / "5_2_route.json").write_text("{ not json")
    with pytest.raises(flow.FlowReportError):
        flow.flow_figures(flow_tree)


def test_failing_figures_fail_their_rows():
    # what the bench prints when it cannot read a result
    assert flow.FAILING["setup_slack_ns"] < 0 and flow.FAILING["hold_slack_ns"] < 0
    assert flow.FAILING["drc_violations"] > 0 and flow.FAILING["cell_count"] > 1000
    for name, value in flow.FAILING.items():
        assert "nan" not in flow.format_figure(name, value).lower()


def test_stale_result_is_not_fresh(flow_tree):
    # no inputs.sha256 in the case tree: never fresh
    assert not flow.result_is_fresh(flow_tree)
    (flow_tree / "inputs.sha256").write_text("0" * 64 + "  rtl/lecto_selftest.sv\n")
    assert not flow.result_is_fresh(flow_tree)
