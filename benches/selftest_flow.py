"""LECTO self-test sequencer: its OpenROAD flow (command bench selftest_flow).

Reads the result of flow/run.sh (OpenROAD-flow-scripts on sky130hd, output in build/flow) and
prints, from the flow's own reports and metrics:
  setup_slack_ns       worst setup slack of the two corners (slow, fast), final layout, extracted
  hold_slack_ns        worst hold slack of the two corners
  setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns   each corner's
  timing_violations    endpoints with negative setup or hold slack, both corners
  drc_violations       detailed route's DRC count (its metric, checked against 5_route_drc.rpt)
  antenna_violations   nets that detailed route's antenna check reports as violating
  cell_count           standard cells of the final layout, tap cells included, fill cells not
  cell_area_um2, core_area_um2, die_area_um2
The corners' slacks come from reports/.../6_corner_slack.rpt (flow/corner_slack.tcl, run by the
flow after its final report) and must agree with the flow's own worst-of-both metrics.

A result is read only if build/flow/inputs.sha256 equals what flow/inputs.sh prints now (the RTL,
the flow's files, the Liberty files and the tools' versions); otherwise, or with --rerun, it runs
flow/run.sh first. A missing or unreadable report prints failing figures and exits 1.
"""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "lecto_selftest" / "base"
CORNERS = ("slow", "fast")
SLACK_AGREEMENT_NS = 0.01

# Printed in place of a figure that cannot be read: each fails its row.
FAILING = {
    "setup_slack_ns": -1e6,
    "hold_slack_ns": -1e6,
    "timing_violations": 1e6,
    "drc_violations": 1e6,
    "antenna_violations": 1e6,
    "cell_count": 1e6,
}

CORNER_LINE = re.compile(
    r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+) setup_violations (\d+) "
    r"hold_violations (\d+)\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
FLOW_TIME = re.compile(r"^flow/run\.sh: the flow took (\d+) s on (\d+) threads, exit 0$",
                       re.MULTILINE)


class FlowReportError(ValueError):
    """A report or metric of the flow is missing or cannot be read."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError as err:
        raise FlowReportError(f"{what}: '{text}' is not a number") from err
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text} is not a finite number")
    return value


def parse_corner_slack(text):
    """Per-corner figures from 6_corner_slack.rpt: {corner: {setup, hold, setup_violations,
    hold_violations}}. Every non-empty line must be a corner line, each corner once, and both of
    the flow's corners must be there."""
    corners = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line)
        if not match:
            raise FlowReportError(f"6_corner_slack.rpt: unread line '{line}'")
        name = match.group(1)
        if name in corners:
            raise FlowReportError(f"6_corner_slack.rpt: corner {name} twice")
        corners[name] = {
            "setup": _number(match.group(2), f"{name} setup slack"),
            "hold": _number(match.group(3), f"{name} hold slack"),
            "setup_violations": int(match.group(4)),
            "hold_violations": int(match.group(5)),
        }
    missing = [c for c in CORNERS if c not in corners]
    if missing:
        raise FlowReportError(f"6_corner_slack.rpt: no line for corner {', '.join(missing)}")
    return corners


def count_drc_report(text):
    """Violations listed in detailed route's DRC report (5_route_drc.rpt; empty when clean)."""
    return len(DRC_ENTRY.findall(text))


def read_metrics(path):
    """One stage's metrics (logs/.../*.json) as a dict."""
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path.name} is missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise FlowReportError(f"{path.name}: not JSON ({err})") from err
    if not isinstance(data, dict):
        raise FlowReportError(f"{path.name}: not a table of metrics")
    return data


def metric(data, key, what):
    if key not in data:
        raise FlowReportError(f"{what}: no metric {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{what}: metric {key} is '{value}', not a number")
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: metric {key} is {value}")
    return float(value)


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path.name} is missing")
    return path.read_text()


def flow_figures(work):
    """Every figure of one flow result under WORK (the flow's WORK_HOME)."""
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    corners = parse_corner_slack(_read(reports / "6_corner_slack.rpt"))
    route = read_metrics(logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")

    figures = {}
    for name in CORNERS:
        figures[f"setup_slack_{name}_ns"] = corners[name]["setup"]
        figures[f"hold_slack_{name}_ns"] = corners[name]["hold"]
    figures["setup_slack_ns"] = min(corners[c]["setup"] for c in CORNERS)
    figures["hold_slack_ns"] = min(corners[c]["hold"] for c in CORNERS)
    figures["timing_violations"] = sum(
        corners[c]["setup_violations"] + corners[c]["hold_violations"] for c in CORNERS)

    # The corners' worst must be the flow's own worst of both (same session, same parasitics; the
    # flow rounds a large slack to 0.01 ns).
    for kind, key in (("setup", "finish__timing__setup__ws"), ("hold", "finish__timing__hold__ws")):
        flow_ws = metric(final, key, "6_report.json")
        ours = figures[f"{kind}_slack_ns"]
        if abs(flow_ws - ours) > SLACK_AGREEMENT_NS:
            raise FlowReportError(f"the corners' worst {kind} slack {ours:.4f} ns differs from "
                                  f"the flow's {key} {flow_ws:.4f} ns")

    drc_metric = metric(route, "detailedroute__route__drc_errors", "5_2_route.json")
    drc_listed = count_drc_report(_read(reports / "5_route_drc.rpt"))
    figures["drc_violations"] = max(drc_metric, float(drc_listed))
    figures["antenna_violations"] = metric(route, "detailedroute__antenna__violating__nets",
                                           "5_2_route.json")
    figures["cell_count"] = metric(final, "finish__design__instance__count__stdcell",
                                   "6_report.json")
    figures["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell",
                                      "6_report.json")
    figures["core_area_um2"] = metric(final, "finish__design__core__area", "6_report.json")
    figures["die_area_um2"] = metric(final, "finish__design__die__area", "6_report.json")
    return figures


def inputs_digest():
    """What flow/inputs.sh prints now."""
    proc = subprocess.run([str(ROOT / "flow" / "inputs.sh")], cwd=ROOT, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, check=False)
    if proc.returncode != 0:
        raise FlowReportError(f"flow/inputs.sh failed: {proc.stdout.strip()}")
    return proc.stdout


def result_is_fresh(work):
    stamp = Path(work) / "inputs.sha256"
    return stamp.is_file() and stamp.read_text() == inputs_digest()


def format_figure(name, value):
    if name in ("timing_violations", "drc_violations", "antenna_violations", "cell_count"):
        return f"{name} = {int(round(value))}"
    return f"{name} = {value:.4f}"


def main(argv):
    rerun = "--rerun" in argv
    try:
        if rerun or not result_is_fresh(FLOW):
            why = "--rerun" if rerun else "no result of the present inputs in build/flow"
            print(f"selftest_flow: running flow/run.sh ({why})", flush=True)
            proc = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  check=False)
            if proc.returncode != 0:
                tail = "\n".join(proc.stdout.splitlines()[-20:])
                raise FlowReportError(f"flow/run.sh exited {proc.returncode}:\n{tail}")
            if not result_is_fresh(FLOW):
                raise FlowReportError("flow/run.sh finished but its result does not match the inputs")
        else:
            print("selftest_flow: reading the result in build/flow (its inputs.sha256 matches)")
        log = FLOW / "flow.log"
        timing = FLOW_TIME.search(log.read_text()) if log.is_file() else None
        if timing:
            print(f"selftest_flow: that flow run took {timing.group(1)} s on "
                  f"{timing.group(2)} threads")
        figures = flow_figures(FLOW)
    except (FlowReportError, OSError) as err:
        print(f"selftest_flow: cannot read the flow's result: {err}")
        for name, value in FAILING.items():
            print(format_figure(name, value))
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
