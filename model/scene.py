"""LECTO model scene: plays the long illumination sequence through eight model channels.

After model/bench.py has fitted lecto_channel.va in a run folder (`make model` runs both), this
plays tests/cases/scene_10s.csv (written by tests/cases/make_scene.py) through eight lecto_channel
instances with the fitted .model card, each with the bench photodiode (50 fF) and its photocurrent,
and prints each event (channel, time: the channel's EV rising above VDD/2) and the run time. Then it
plays the first second of the same scene through the transistors (the column: two cores, extracted
where the run folder's netlist is, with the pull-up and the Schmitt trigger; events are each
channel's second inverter rising above VDD/2, the output that drives its pull-down), prints their
events and run time, the two event lists matched channel by channel within 2 ms, and the speed
ratio: the transistors' run time for a second of scene over the model's. Each event is put down to
its channel's last step before it (a brightening, a darkening, or none); the scene's darkenings
(steps down) must raise none, and the printout says for each run whether one did.

Both transients take at most 50 us a step (the step bench's limit) with the same tolerances.
Usage: python3 model/scene.py RUN_FOLDER [--scene CSV] [--seconds 1.0]
"""

import argparse
import csv
import json
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "model"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import fit  # noqa: E402
from bench import C_PD, I_REF, OPTIONS, Run, model_card, ngspice  # noqa: E402
from core_netlist import Core  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402

SCENE = ROOT / "tests" / "cases" / "scene_10s.csv"
CHANNELS = 8
T_MAX_STEP = 50e-6  # s
MATCH = 2e-3  # s, two events on one channel this close are the same event
STEP_EDGE = 1.01e-6  # s, two knots this close are a step's edge (the scene's steps take 1 us)
STEP_RATIO = 1.05  # a step's least ratio of levels, up or down


def read_scene(path):
    """{channel: (times, currents)} of a scene file; stops on a malformed file."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"no scene file {path}: run python3 tests/cases/make_scene.py")
    rows = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames != ["channel", "t_s", "i_a"]:
        raise SystemExit(f"{path}: columns {reader.fieldnames}, expected channel,t_s,i_a")
    curves = {}
    for n, row in enumerate(reader, start=2):
        try:
            k, t, i = int(row["channel"]), float(row["t_s"]), float(row["i_a"])
        except (TypeError, ValueError):
            raise SystemExit(f"{path}: data row {n} is not channel,time,current: {row}") from None
        curves.setdefault(k, ([], []))
        curves[k][0].append(t)
        curves[k][1].append(i)
    if sorted(curves) != list(range(CHANNELS)):
        raise SystemExit(f"{path}: channels {sorted(curves)}, expected 0 to {CHANNELS - 1}")
    for k, (ts, _) in curves.items():
        if ts[0] != 0.0 or any(b <= a for a, b in zip(ts, ts[1:])):
            raise SystemExit(f"{path}: channel {k}'s times must start at 0 and rise")
    return curves


def pwl(times, currents, until):
    """A PWL source's value up to `until` (the knot after it kept, so the value there is exact)."""
    words = []
    for t, i in zip(times, currents):
        words.append(f"{t:.9g} {i:.6g}")
        if t >= until:
            break
    lines = ["PWL("]
    for k in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def sources(curves, until):
    out = []
    for k in range(CHANNELS):
        out.append(f"CPD{k} a{k} 0 {C_PD:g}")
        out.append(f"IPH{k} a{k} 0 " + pwl(*curves[k], until))
    return "\n".join(out)


def events_of(w, names, level):
    """[(channel, time)] of the rising edges of each channel's column, in time order."""
    found = []
    for k, name in enumerate(names):
        found += [(k, t) for t in fit.rising_edges(w["time"], w[name], level)]
    return sorted(found, key=lambda e: e[1])


def steps_of(times, currents):
    """[(time, ratio)] of a curve's steps: knots at most STEP_EDGE apart whose levels differ by more than
    STEP_RATIO (ratio above 1: a brightening, below 1: a darkening)."""
    found = []
    for t0, t1, i0, i1 in zip(times, times[1:], currents, currents[1:]):
        ratio = i1 / i0
        if t1 - t0 <= STEP_EDGE and (ratio > STEP_RATIO or ratio < 1 / STEP_RATIO):
            found.append((t0, ratio))
    return found


def causes(events, curves):
    """Each event (channel, time) with its cause: the channel's last step before it, as
    (channel, time, kind, step time), kind 'brightening', 'darkening' or 'none' (no step before it)."""
    out = []
    for k, t in events:
        before = [(ts, r) for ts, r in steps_of(*curves[k]) if ts <= t]
        if not before:
            out.append((k, t, "none", None))
        else:
            ts, r = before[-1]
            out.append((k, t, "brightening" if r > 1 else "darkening", ts))
    return out


def print_causes(who, events, curves, until):
    """The events' causes, and whether a darkening raised one."""
    found = causes(events, curves)
    falls = sum(1 for k in curves for ts, r in steps_of(*curves[k]) if r < 1 and ts <= until)
    counts = {kind: sum(1 for e in found if e[2] == kind) for kind in ("brightening", "darkening", "none")}
    print(f"{who}: events after a brightening {counts['brightening']}, after a darkening {counts['darkening']} "
          f"(of {falls} darkenings in {until:g} s), with no step before them {counts['none']}; "
          f"flags a darkening: {'yes' if counts['darkening'] else 'no'}")
    for k, t, kind, ts in found:
        if kind != "brightening":
            step = f"the darkening at {ts:.6f} s" if ts is not None else "no step"
            print(f"  {who} event not after a brightening: channel {k} at {t:.6f} s ({step})")


def play_model(run, params, curves, seconds):
    osdi = run.folder / "lecto_channel.osdi"
    if not osdi.is_file():
        raise SystemExit(f"no {osdi}: run model/bench.py first")
    instances = "\n".join(f"NCH{k} a{k} ev{k} vdd 0 lecto_ch" for k in range(CHANNELS))
    evs = " ".join(f"v(ev{k})" for k in range(CHANNELS))
    text = f"""LECTO model scene: eight model channels (written by model/scene.py)
{model_card(params)}
.param vdd={run.vdd:g}
.temp {run.temp:g}
VDD vdd 0 {{vdd}}
{instances}
{sources(curves, seconds)}
{OPTIONS}
.control
pre_osdi {osdi}
set num_threads=1
tran {T_MAX_STEP:g} {seconds:g} 0 {T_MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata scene_model.dat {evs}
.endc
.end
"""
    seconds_run = ngspice(run, "scene_model.sp", text)
    w = read_wrdata(run.folder / "scene_model.dat")
    return events_of(w, [f"v(ev{k})" for k in range(CHANNELS)], run.vdd / 2), seconds_run


def play_transistors(run, curves, seconds):
    core = Core(run.netlist.read_text())
    probe = core.probe("core_probe", expose=[f"xch{k}_xc_o2" for k in range(4)])
    idle = "\n".join(f"VC{b}{k} c{b}_{k} 0 0" for k in range(CHANNELS) for b in range(3))
    codes = [" ".join(f"c{b}_{k}" for k in range(4 * c, 4 * c + 4) for b in range(3)) for c in (0, 1)]
    o2 = " ".join(f"v(o2_{k})" for k in range(CHANNELS))
    text = f"""LECTO model scene: the transistors' column (written by model/scene.py)
.include {run.header}
.include {run.netlist}
{chr(10).join(probe)}
VDD vdd 0 {{vdd}}
VPED ped 0 0
{idle}
XK0 a0 a1 a2 a3 ped {codes[0]} iref0 line vdd 0 o2_0 o2_1 o2_2 o2_3 core_probe
XK1 a4 a5 a6 a7 ped {codes[1]} iref1 line vdd 0 o2_4 o2_5 o2_6 o2_7 core_probe
XPU line vdd 0 lecto_pullup
XST line flag vdd 0 lecto_schmitt
IREF0 iref0 0 {I_REF:g}
IREF1 iref1 0 {I_REF:g}
CLINE line 0 100f
CFLAG flag 0 20f
{sources(curves, seconds)}
.option klu
{OPTIONS}
.control
set num_threads=1
tran {T_MAX_STEP:g} {seconds:g} 0 {T_MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata scene_transistors.dat v(flag) {o2}
.endc
.end
"""
    seconds_run = ngspice(run, "scene_transistors.sp", text)
    w = read_wrdata(run.folder / "scene_transistors.dat")
    return events_of(w, [f"v(o2_{k})" for k in range(CHANNELS)], run.vdd / 2), seconds_run


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the run folder of model/bench.py (params.json, header, netlist, .osdi)")
    parser.add_argument("--scene", default=str(SCENE))
    parser.add_argument("--seconds", type=float, default=1.0, help="seconds of the scene for the transistors")
    args = parser.parse_args()
    folder = Path(args.folder)
    saved = folder / "params.json"
    if not saved.is_file():
        raise SystemExit(f"no {saved}: run model/bench.py first")
    data = json.loads(saved.read_text())
    run = Run(folder, folder / "header.spice", folder / "netlist.spice", data["temp"], data["vdd"], data["label"])
    curves = read_scene(args.scene)
    length = min(ts[-1] for ts, _ in curves.values())
    print(f"# scene {args.scene}: {CHANNELS} channels, {length:g} s; {run.label}")
    model_events, t_model = play_model(run, data["params"], curves, length)
    print(f"model: {len(model_events)} events in {length:g} s, ngspice {t_model:.1f} s")
    for k, t in model_events:
        print(f"  model event: channel {k} at {t:.6f} s")
    print_causes("model", model_events, curves, length)
    if not 0 < args.seconds <= length:
        raise SystemExit(f"--seconds {args.seconds} is outside the scene's 0 to {length:g} s")
    trans_events, t_trans = play_transistors(run, curves, args.seconds)
    print(f"transistors: {len(trans_events)} events in the first {args.seconds:g} s, ngspice {t_trans:.1f} s")
    for k, t in trans_events:
        print(f"  transistor event: channel {k} at {t:.6f} s")
    print_causes("transistors", trans_events, curves, args.seconds)
    early = [e for e in model_events if e[1] <= args.seconds]
    pairs, missed, extra = fit.match_events(trans_events, early, MATCH)
    print(f"first {args.seconds:g} s: {len(pairs)} events alike (within {MATCH * 1e3:g} ms), "
          f"{len(missed)} of the transistors' missing in the model, {len(extra)} of the model's not in the transistors'")
    for (k, t), (_, tm) in pairs:
        print(f"  channel {k}: transistors {t:.6f} s, model {tm:.6f} s ({(tm - t) * 1e3:+.3f} ms)")
    for k, t in missed:
        print(f"  channel {k}: transistors {t:.6f} s, no model event")
    for k, t in extra:
        print(f"  channel {k}: model {t:.6f} s, no transistor event")
    per_second_model = t_model / length
    per_second_trans = t_trans / args.seconds
    print(f"run time for one second of scene: transistors {per_second_trans:.1f} s, model {per_second_model:.3f} s; "
          f"the model is {per_second_trans / per_second_model:.0f} times faster")


if __name__ == "__main__":
    main()
