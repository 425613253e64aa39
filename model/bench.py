"""LECTO model bench: fits lecto_channel.va to the core's block benches, then compares T_R and flags.

Row model_tr (model.tr_err_pct, tt) and the project rows flag_agree_50p and flag_agree_20p.

1. Block benches at the corner, all on the core under test (the extracted one where the core is
   drawn, else the schematic), flattened as model/core_netlist.py does it, channel 0 measured:
   - core_ac.sp: the core at rest (100 pA in every channel, 50 fF photodiodes, IREF 100 nA), with
     0 V sources on the terminals of MPB, MPPC, the floor MNP, the leg's pull-down MNX, MCL and the
     copy cascodes MPC for their currents (I_bias; MPP's current i_p; the floor i_fl; the copy's gain
     m_c = I(MPC)/I(MPPC); theta = I(MCL)/I(MPC), the clamp's current over the copy's, as the theta
     bench measures it); AC at node A of channel 0 (1 A drawn from A): C_A, the follower's gain a_f
     and G's capacitance, P's high-pass (alpha = C/(C + C_P), so C_P).
   - devices.sp: MP2 alone (its line from the core) at the rest V_SD, gate swept: n2, I0 and its
     specific current i_s from 80 pA to 10 nA; its drain swept at the rest gate: r_o2 at 100 pA. MP1 alone with its source
     forced around I_bias: g_m. The integrating MIM with the extraction's G-P couplings: C.
   - comparator.sp: the core with channel 0's P forced from its rest level down by 8 to 27 mV: the
     diode's current against its value before the step gives x = I(MPP)/I(MPP at rest) - 1 and MPP's
     slope factor n_p; the time from the step to the second inverter's rise, at each x, gives the
     charge need q_th, the clamp's fade v_cl and the inverters' delay t_inv (model/fit.py,
     fit_comparator); D's rest level and its rise to the trip come from the same runs.
   - leg.sp: the recovery leg opened: channel 0's P forced (DC) from 10 mV under its rest to 150 mV
     over it, MCL's current into D and MNX's pull on P at each level: the leg's gain k_x, its knee
     i_kn and the knee's rounding w_kn (model/fit.py, fit_leg).
2. steps.sp (transistors) and model_steps.sp (four lecto_channel instances, the fitted parameters):
   the same stimulus as the step bench (benches/inc/steps_body.sp): a step held 20 ms, channel 0
   from 100 to 200 pA at 20 ms, channel 1 to 150 pA at 45 ms, channel 2 to 120 pA at 70 ms (1 us
   edges); T_R of channel 0 measured as the step bench measures it (meas.figures.rise_time on V_A from
   2 ms before the step to the return edge); the flag decisions of channels 1 and 2 as the step bench
   counts them for the transistors (meas.figures.channel_flag_time, FLAG tied to the channel's own D and
   inverter) and, for the model, its EV above VDD/2 before the return edge.

It prints each fitted parameter as `name = number` (units in the names), tr_us_transistors,
tr_us_model, tr_err_pct, and for the 50 pA and 20 pA steps the decisions (1 flagged, 0 not) and
flag_agree_50p / flag_agree_20p (1 when the model decides as the transistors do). Every ngspice run
that fails, and every fit that cannot be made, stops the bench with a non-zero exit.

Run by signoff as a command bench (cell = the core, the pull-up and the Schmitt trigger): it reads
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR. Run by `make model` as
  python3 model/bench.py --corner tt --temp 27 --vdd 1.8
it assembles the corner as `make sim` does (tools/sim.py), takes build/extracted/lecto_core.spice
where it exists and the schematic cells otherwise (it says which), and works in
build/model/<corner>_<temp>C_<vdd>V. Both write params.json and lecto_channel.model (the fitted
.model card) in the run folder, for model/scene.py.
"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "model", ROOT / "benches" / "post"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import numpy as np  # noqa: E402

import fit  # noqa: E402
from core_netlist import NETS, Core  # noqa: E402
from meas.figures import channel_flag_time, format_figure, rise_time, thermal_voltage  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402
from steps import D_TRIP, T_HOLD  # noqa: E402  (benches/post/steps.py: the step bench's own constants)

VA = ROOT / "model" / "lecto_channel.va"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
OPTIONS = ".option gmin=1e-14 abstol=1e-14 reltol=1e-4"
I_PED = 100e-12  # A, the pedestal of every channel
C_PD = 50e-15  # F, the bench photodiode at each A
I_REF = 100e-9  # A, the core's bias reference
# The steps of steps.sp and model_steps.sp: (channel, step in A, time of the step in s).
STEPS = [(0, 100e-12, 20e-3), (1, 50e-12, 45e-3), (2, 20e-12, 70e-3)]
T_END = 95e-3  # s
T_MAX_STEP = 5e-6  # s, the transient's largest time step (T_R is about 40 us)
# Comparator bench: P of channel 0 forced down from rest by these steps (V) at T_P, held to T_P_END.
P_STEPS = [0.008, 0.010, 0.014, 0.020, 0.027]
T_P = 1e-3
T_P_END = 6e-3
# Leg bench: P of channel 0 forced from 10 mV under its rest to 150 mV over it (the copy then falls to
# about a hundredth), DC, in 2 mV steps.
P_LEG = (-0.010, 0.150)
P_LEG_STEP = 0.002
# MP2's exponential is fitted over the photocurrents of the specification's static range.
I_FIT = (80e-12, 10e-9)
CORE_NETS = "A0 A1 A2 A3 PED C0_0 C1_0 C2_0 C0_1 C1_1 C2_1 C0_2 C1_2 C2_2 C0_3 C1_3 C2_3 IREF LINE VDD VSS"


class Run:
    """Where a run works and what it simulates."""

    def __init__(self, folder, header, netlist, temp, vdd, label):
        self.folder, self.header, self.netlist = (Path(x).resolve() for x in (folder, header, netlist))
        self.temp, self.vdd, self.label = temp, vdd, label
        self.ut = thermal_voltage(temp)


def signoff_run():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    return Run(folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_TEMP"]),
               float(env["SIGNOFF_VDD"]), f"signoff corner {env.get('SIGNOFF_CORNER', '?')}")


def schematic_netlist():
    """The schematic cells of the core, the pull-up and the Schmitt trigger, .include lines left out."""
    parts = []
    for cell in ("lecto_bias", "lecto_cmdiff", "lecto_comp", "lecto_inj", "lecto_channel", "lecto_core",
                 "lecto_pullup", "lecto_schmitt"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        parts.append("\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")))
    return "\n".join(parts) + "\n"


def plain_run(corner, temp_text, vdd_text, out):
    """A run of `make model`: the corner assembled as tools/sim.py does for `make sim`."""
    from tools.sim import PROCESSES, TEMP_RANGE, VDD_RANGE, header, in_range

    if corner not in PROCESSES:
        raise SystemExit(f"unknown corner '{corner}': use one of {', '.join(PROCESSES)}")
    temp = in_range("TEMP", temp_text, *TEMP_RANGE)
    vdd = in_range("VDD", vdd_text, *VDD_RANGE)
    folder = Path(out) if out else ROOT / "build" / "model" / f"{corner}_{temp:g}C_{vdd:g}V"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("\n".join(header(corner, temp, vdd) + [f".param vdd={vdd:g}"]) + "\n")
    extracted = ROOT / "build" / "extracted" / "lecto_core.spice"
    if extracted.is_file():
        core, kind = extracted.read_text(), "extracted core (build/extracted/lecto_core.spice)"
    else:
        core, kind = None, "schematic core (no build/extracted/lecto_core.spice: run `make pex` for the extraction)"
    text = schematic_netlist()
    if core is not None:
        # the extraction's lecto_core in place of the schematic's (its children are then unused)
        text = core + "\n" + "\n".join(
            (ROOT / "cells" / f"{c}.spice").read_text() for c in ("lecto_pullup", "lecto_schmitt"))
    (folder / "netlist.spice").write_text(text)
    return Run(folder, folder / "header.spice", folder / "netlist.spice", temp, vdd,
               f"process {corner}, {temp:g} C, {vdd:g} V, {kind}")


def ngspice(run, name, text):
    """Write and run one deck in the run folder; stop on any failure."""
    if shutil.which("ngspice") is None:
        raise SystemExit("the model bench needs ngspice on PATH")
    (run.folder / name).write_text(text)
    (run.folder / ".spiceinit").write_text(SPICEINIT)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", name], cwd=run.folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run.folder / (name + ".log")).write_text(log)
    bad = [line for line in log.splitlines() if "error" in line.lower() and "reltol" not in line.lower()]
    if result.returncode != 0 or bad:
        raise SystemExit(f"ngspice failed on {name} (exit {result.returncode}; see {run.folder / (name + '.log')})"
                         + (f": {bad[0]}" if bad else ""))
    return time.monotonic() - start


def read_values(path, names):
    """The numbers a deck echoed into a file, one line 'name value' each."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2:
            values[words[0]] = float(words[1])
    missing = [n for n in names if n not in values]
    if missing:
        raise SystemExit(f"{path}: no value for {', '.join(missing)}")
    return values


def pwl(i0, steps):
    """A PWL photocurrent: i0, and for each (step, time) the step held T_HOLD with 1 us edges."""
    knots = [(0.0, i0)]
    for size, t in steps:
        knots += [(t, i0), (t + 1e-6, i0 + size), (t + T_HOLD, i0 + size), (t + T_HOLD + 1e-6, i0)]
    return "PWL(" + " ".join(f"{t:.9g} {i:.6g}" for t, i in knots) + ")"


def photodiodes(channels, stimulus):
    """Bench photodiodes: 50 fF at each A and its photocurrent source."""
    lines = []
    for k in range(channels):
        lines.append(f"CPD{k} a{k} 0 {C_PD:g}")
        lines.append(f"IPH{k} a{k} 0 {stimulus.get(k, f'{I_PED:g}')}")
    return "\n".join(lines)


def deck_head(run, title, extra=()):
    return "\n".join([title, f".include {run.header}", f".include {run.netlist}", *extra])


# ---------------------------------------------------------------- the block benches


def bench_core_ac(run, core):
    ch = core.channel0()
    probe = core.probe("core_probe", expose=[NETS["g"], NETS["p"], NETS["d"]],
                       breaks=[(ch["mpb"], NETS["g"], "brk_mpb"), (ch["mppc"], NETS["p"], "brk_mppc"),
                               (ch["mnp"], NETS["p"], "brk_mnp"), (ch["mnx"], NETS["p"], "brk_mnx"),
                               (ch["mcl"], NETS["d"], "brk_mcl"), (ch["mpc"], NETS["d"], "brk_mpc")])
    values = "va0 vg0 vp0 vd0 i_mpb i_mppc i_mnp i_mnx i_mcl i_mpc".split()
    text = deck_head(run, "LECTO model fit: the core at rest and AC at node A0 (written by model/bench.py)", probe) + f"""
VDD vdd 0 {{vdd}}
IREF iref 0 {I_REF:g}
XC a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 iref line vdd 0 g p d bmpb bmppc bmnp bmnx bmcl bmpc core_probe
* ammeters: MPB's drain into G, MPPC's drain into P, the floor MNP's and the leg MNX's drains from P,
* MCL's source into D, the copy cascodes MPC's drains into D
VMPB bmpb g 0
VMPPC bmppc p 0
VMNP p bmnp 0
VMNX p bmnx 0
VMCL bmcl d 0
VMPC bmpc d 0
XPU line vdd 0 lecto_pullup
CLINE line 0 100f
{photodiodes(4, {0: f"DC {I_PED:g} AC 1"})}
{OPTIONS}
.control
set num_threads=1
op
let va0 = v(a0)
let vg0 = v(g)
let vp0 = v(p)
let vd0 = v(d)
let i_mpb = i(vmpb)
let i_mppc = i(vmppc)
let i_mnp = i(vmnp)
let i_mnx = i(vmnx)
let i_mcl = i(vmcl)
let i_mpc = i(vmpc)
""" + "\n".join(f'echo "{v} $&{v}" {">" if k == 0 else ">>"} rest.txt' for k, v in enumerate(values)) + """
ac dec 20 10 10meg
set wr_singlescale
set wr_vecnames
wrdata core_ac.dat v(a0) v(g) v(p)
.endc
.end
"""
    ngspice(run, "core_ac.sp", text)
    return read_values(run.folder / "rest.txt", values), read_wrdata(run.folder / "core_ac.dat", complex_=True)


def bench_devices(run, core, rest):
    ch = core.channel0()
    couplings = core.couplings(NETS["g"], NETS["p"])
    vg0, va0, ibias = rest["vg0"], rest["va0"], rest["i_mpb"]
    lines = [
        "* MP2 alone: drain held at the rest V_A, gate swept (V_SG 0.35 to 0.85 V) and then held at the rest V_G",
        core.device_line(ch["mp2"], "XB2", ["b2d", "b2g", "vdd", "vdd"]),
        f"VB2D b2d 0 {va0:.9g}",
        f"VB2G b2g 0 {vg0:.9g}",
        "* MP1 alone: drain at VSS, gate at the rest V_A, source (with its well) forced around I_bias",
        core.device_line(ch["mp1"], "XB1", ["0", "b1g", "b1s", "b1s"]),
        f"VB1G b1g 0 {va0:.9g}",
        f"IB1 0 b1s {ibias:.9g}",
        "* the integrating capacitor with the extraction's G-P couplings, 1 V AC across it",
        core.device_line(ch["mim"], "XBC", ["c1", "0"]),
    ]
    for k, cap in enumerate(couplings):
        lines.append(f"CBC{k} c1 0 {cap[3]}")
    lines.append("VBC c1 0 DC 0 AC 1")
    vdd = run.vdd
    text = deck_head(run, "LECTO model fit: MP2, MP1 and C alone (written by model/bench.py)") + "\n" + "\n".join(lines) + f"""
VDD vdd 0 {{vdd}}
{OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VB2G {vdd - 0.35:.6g} {vdd - 0.85:.6g} -2m
wrdata mp2_vsg.dat i(vb2d)
dc VB2D {va0 - 0.1:.6g} {va0 + 0.1:.6g} 5m
wrdata mp2_vsd.dat i(vb2d)
dc IB1 {0.8 * ibias:.6g} {1.2 * ibias:.6g} {0.01 * ibias:.6g}
wrdata mp1.dat v(b1s)
ac lin 3 1k 10k
wrdata mim.dat i(vbc)
.endc
.end
"""
    ngspice(run, "devices.sp", text)
    return {name: read_wrdata(run.folder / f"{name}.dat") for name in ("mp2_vsg", "mp2_vsd", "mp1", "mim")}


def bench_comparator(run, core, rest):
    ch = core.channel0()
    probe = core.probe("core_probe", expose=[NETS["p"], NETS["d"], NETS["o2"]],
                       breaks=[(ch["mppc"], NETS["p"], "brk_mppc")])
    vp0 = rest["vp0"]
    runs = []
    for k, dv in enumerate(P_STEPS):
        runs.append(f"alterparam dv={dv:g}\nreset\ntran 2u {T_P_END:g} 0 2u\n"
                    f"wrdata comp{k}.dat v(d) v(o2) i(vmppc)")
    body = "\n".join(runs)
    text = deck_head(run, "LECTO model fit: the comparator of channel 0 with P forced (written by model/bench.py)", probe) + f"""
.param dv=0.01
VDD vdd 0 {{vdd}}
IREF iref 0 {I_REF:g}
XC a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 iref line vdd 0 p d o2 bmppc core_probe
VMPPC bmppc p 0
* P held at its rest level, then stepped down by dv in 1 us at {T_P:g} s
VFP p 0 PWL(0 {vp0:.9g} {T_P:g} {vp0:.9g} {T_P + 1e-6:.9g} {{{vp0:.9g} - dv}})
XPU line vdd 0 lecto_pullup
CLINE line 0 100f
{photodiodes(4, {})}
{OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""
    ngspice(run, "comparator.sp", text)
    return [read_wrdata(run.folder / f"comp{k}.dat") for k in range(len(P_STEPS))]


def bench_leg(run, core, rest):
    """The recovery leg opened: P of channel 0 forced from below its rest to P_LEG above it (a darkening's
    lift), DC: the clamp MCL's current into D and the pull-down MNX's current from P at each level."""
    ch = core.channel0()
    probe = core.probe("core_probe", expose=[NETS["p"], NETS["d"]],
                       breaks=[(ch["mppc"], NETS["p"], "brk_mppc"), (ch["mnx"], NETS["p"], "brk_mnx"),
                               (ch["mcl"], NETS["d"], "brk_mcl"), (ch["mpc"], NETS["d"], "brk_mpc")])
    vp0 = rest["vp0"]
    lo, hi = P_LEG
    text = deck_head(run, "LECTO model fit: the recovery leg of channel 0 with P forced (written by model/bench.py)", probe) + f"""
VDD vdd 0 {{vdd}}
IREF iref 0 {I_REF:g}
XC a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 iref line vdd 0 p d bmppc bmnx bmcl bmpc core_probe
VMPPC bmppc p 0
VMNX p bmnx 0
VMCL bmcl d 0
VMPC bmpc d 0
VFP p 0 {vp0:.9g}
XPU line vdd 0 lecto_pullup
CLINE line 0 100f
{photodiodes(4, {})}
{OPTIONS}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VFP {vp0 + lo:.9g} {vp0 + hi:.9g} {P_LEG_STEP:g}
wrdata leg.dat v(d) i(vmppc) i(vmnx) i(vmcl) i(vmpc)
.endc
.end
"""
    ngspice(run, "leg.sp", text)
    return read_wrdata(run.folder / "leg.dat")


# ---------------------------------------------------------------- the fit


def fit_parameters(run, rest, ac, dev, comp, leg):
    """lecto_channel.va's parameters, and the values printed beside them."""
    vdd, ut, temp = run.vdd, run.ut, run.temp
    p = {}
    # MP2: its EKV law in V_SG at the rest V_SD, its output resistance at the rest gate (100 pA).
    vsg = vdd - dev["mp2_vsg"]["v-sweep"]
    i2 = dev["mp2_vsg"]["i(vb2d)"]
    n2, i0_sd, i_s_sd, worst_mp2 = fit.ekv_fit(vsg, i2, temp, *I_FIT)
    order = np.argsort(i2)
    v_ped = float(np.interp(np.log(I_PED), np.log(i2[order]), vsg[order]))
    g_m2 = fit.local_slope(vsg, i2, v_ped, 0.01)
    vd = dev["mp2_vsd"]["v-sweep"]
    i2d = dev["mp2_vsd"]["i(vb2d)"]
    g_o2 = -fit.local_slope(vd, i2d, rest["va0"], 0.05)  # current falls as the drain rises
    i_rest = fit.interpolate_at(vd, i2d, rest["va0"])
    if not g_o2 > 0:
        raise SystemExit(f"MP2's output conductance at rest is {g_o2:.4g} S, not positive")
    r_o2 = 1.0 / g_o2 * (i_rest / I_PED)  # at 100 pA (r_o scales as 1/I in weak inversion)
    v_e = r_o2 * I_PED
    vsd0 = vdd - rest["va0"]
    p["n2"] = n2
    # referred to V_SD = 0 through the model's factor exp(V_SD / V_E)
    p["i0"] = i0_sd * np.exp(-vsd0 / v_e)
    p["i_s"] = i_s_sd * np.exp(-vsd0 / v_e)
    p["r_o2"] = r_o2
    p["i_ro2"] = I_PED
    # MP1: g_m at I_bias; V_SG1 there.
    i_bias = rest["i_mpb"]
    v_s = dev["mp1"]["v(b1s)"]
    i_1 = dev["mp1"]["i-sweep"]
    g_m = 1.0 / fit.local_slope(i_1, v_s, i_bias, 0.05 * i_bias)
    p["g_m"] = g_m
    p["i_cmax"] = i_bias
    p["v_sg1"] = rest["vg0"] - rest["va0"]
    p["v_sdb"] = vdd - rest["vg0"]
    # C: the MIM and the extraction's couplings between G and P.
    c = fit.ac_capacitance(dev["mim"]["frequency"], dev["mim"]["i(vbc)"])
    p["c"] = c
    # AC at A: a_f at node A's crossover, C_A, P's high-pass, G's capacitance.
    f, va, vg, vp = ac["frequency"], ac["v(a0)"], ac["v(g)"], ac["v(p)"]
    g_o2_ped = I_PED / v_e
    c_a_total = fit.capacitance_a(f, va, vg, g_m2, g_o2_ped, 1e3, 30e3)
    f_a = g_m2 / (2 * np.pi * c_a_total)
    a_f = float(np.interp(f_a, f, np.abs(vg / va)))
    p["a_f"] = a_f
    p["c_a"] = c_a_total - C_PD
    alpha, c_p, g_p = fit.p_node(f, vg, vp, c, 2e3, 50e3)
    p["c_p"] = c_p
    g_of = g_m * (1 / a_f - 1)
    c_g = fit.capacitance_g(f, va, vg, vp, g_m, g_of, c, 200e3, 2e6)
    if c_g < 0:
        print(f"# G's own capacitance reads {c_g * 1e15:.1f} fF from the AC response; the model takes 0")
    p["c_g"] = max(c_g, 0.0)
    # P's diode and its sink at rest: MPP's current, the floor MNP's, the copy's gain.
    i_p = rest["i_mppc"]
    p["i_p"] = i_p
    p["v_sgp"] = vdd - rest["vp0"]
    p["i_fl"] = rest["i_mnp"]
    p["m_c"] = rest["i_mpc"] / i_p
    i_m = rest["i_mpc"]
    # The comparator, from the forced-P runs: the copy's rise x = I(MPP) held / I(MPP) before the step - 1.
    xs, times, vsgp, ipp, d_sw = [], [], [vdd - rest["vp0"]], [i_p], []
    skipped = []
    for dv, w in zip(P_STEPS, comp):
        t = w["time"]
        held = (t >= T_P + 0.2e-3) & (t <= T_P + 0.5e-3)
        before = (t >= T_P - 0.2e-3) & (t < T_P)
        # medians over the samples: at the second inverter's edge MPPC's current rings by +-10 pA over a few
        # dozen closely spaced samples, which tilted a mean (x 0.316 or 0.355 for 0.337 at 10 mV)
        i_mpp = float(np.median(w["i(vmppc)"][held]))
        vsgp.append(vdd - (rest["vp0"] - dv))
        ipp.append(i_mpp)
        x = i_mpp / float(np.median(w["i(vmppc)"][before])) - 1
        edges = [e for e in fit.rising_edges(t, w["v(o2)"], vdd / 2) if e > T_P]
        if not edges:
            skipped.append((dv, x))
            continue
        d_rest = float(np.mean(w["v(d)"][before]))
        xs.append(x)
        times.append(edges[0] - T_P)
        d_sw.append(float(np.interp(edges[0], t, w["v(d)"])) - d_rest)
    if len(xs) < 3:
        raise SystemExit(f"the comparator tripped at {len(xs)} of the forced P steps: no fit of q_th, v_cl and t_inv")
    slope = np.polyfit(vsgp, np.log(ipp), 1)[0]
    p["n_p"] = 1.0 / (slope * ut)
    p["v_d0"] = rest["vd0"]
    p["v_sw"] = float(np.median(d_sw))
    theta_rest = rest["i_mcl"] / rest["i_mpc"]
    for x, t in [(x, t) for x, t in zip(xs, times) if x <= 1.01 * theta_rest]:
        skipped.append((None, x))
        xs.remove(x)
        times.remove(t)
    if len(xs) < 3:
        raise SystemExit(f"the comparator tripped above its threshold at {len(xs)} of the forced P steps: "
                         "no fit of q_th, v_cl and t_inv")
    q_th, v_cl, t_inv, worst_comp = fit.fit_comparator(xs, times, theta_rest, i_m, rest["vd0"], p["v_sw"], vdd, temp)
    p["theta"] = theta_rest
    p["q_th"] = q_th
    p["v_cl"] = v_cl
    p["t_inv"] = t_inv
    # The recovery leg, opened (P forced through its rest and above it): MNX's pull against MCL's current,
    # over the points where the comparator has not tripped (MCL conducts).
    on = leg["i(vmcl)"] > 0
    try:
        k_x, i_kn, w_kn, worst_leg = fit.fit_leg(leg["i(vmcl)"][on], leg["i(vmnx)"][on])
    except ValueError as err:
        raise SystemExit(f"the recovery leg: {err}") from None
    p["k_x"] = k_x
    p["i_kn"] = i_kn
    p["w_kn"] = w_kn
    # Checks: the leg's pull at rest in the model against the transistors'; n_p over the darkening's span.
    i_x_rest = float(fit.leg_current(rest["i_mcl"], k_x, i_kn, w_kn))
    u = rest["i_mcl"] - i_kn
    leg_slope = k_x * 0.5 * (1 + u / np.hypot(u, w_kn))  # dI_X/dI_CL at rest
    up = leg["v-sweep"] >= rest["vp0"]
    n_p_dark = 1.0 / (np.polyfit(vdd - leg["v-sweep"][up], np.log(leg["i(vmppc)"][up]), 1)[0] * ut)
    side = {
        "alpha": alpha, "g_p": g_p, "g_p_model": i_p / (p["n_p"] * ut) * (1 + leg_slope * p["m_c"]), "g_m2": g_m2,
        "worst_mp2": worst_mp2, "worst_comp": worst_comp, "worst_leg": worst_leg, "c_a_total": c_a_total,
        "xs": xs, "times": times, "skipped": skipped, "i_x_rest": i_x_rest, "i_x_rest_t": rest["i_mnx"],
        "n_p_dark": n_p_dark, "i_sink_rest": rest["i_mnp"] + rest["i_mnx"],
        "model_times": [fit.trip_time(x, theta_rest, q_th, v_cl, t_inv, i_m, rest["vd0"], p["v_sw"], vdd, temp)
                        for x in xs],
    }
    return p, side


def print_parameters(p, side):
    """Each fitted parameter as name = number, units in the names."""
    shown = [
        ("i0_a", p["i0"]), ("n2", p["n2"]), ("i_s_na", p["i_s"] * 1e9), ("g_m2_ns", side["g_m2"] * 1e9),
        ("r_o2_gohm", p["r_o2"] / 1e9), ("c_a_ff", p["c_a"] * 1e15),
        ("g_m_us", p["g_m"] * 1e6), ("a_f", p["a_f"]), ("i_cmax_na", p["i_cmax"] * 1e9),
        ("v_sg1_v", p["v_sg1"]), ("c_g_ff", p["c_g"] * 1e15), ("c_pf", p["c"] * 1e12),
        ("c_p_ff", p["c_p"] * 1e15), ("alpha", side["alpha"]), ("i_p_pa", p["i_p"] * 1e12),
        ("n_p", p["n_p"]), ("i_fl_pa", p["i_fl"] * 1e12), ("k_x", p["k_x"]), ("i_kn_pa", p["i_kn"] * 1e12),
        ("w_kn_pa", p["w_kn"] * 1e12), ("m_c", p["m_c"]), ("theta", p["theta"]),
        ("i_th_pa", p["theta"] * p["m_c"] * p["i_p"] * 1e12),
        ("q_th_fc", p["q_th"] * 1e15), ("v_cl_mv", p["v_cl"] * 1e3), ("t_inv_us", p["t_inv"] * 1e6),
        ("v_d0_v", p["v_d0"]),
        ("v_sw_v", p["v_sw"]),
    ]
    for name, value in shown:
        print(format_figure(name, value))
    print(f"# checks: MP2's law within {100 * side['worst_mp2']:.1f}% from 80 pA to 10 nA; the comparator fit's "
          f"trip times within {100 * side['worst_comp']:.1f}%; the leg's law within {side['worst_leg'] * 1e12:.1f} pA "
          f"over the leg bench")
    print(f"# checks: P's sink at rest {side['i_sink_rest'] * 1e12:.1f} pA (floor and leg) against MPP's "
          f"{p['i_p'] * 1e12:.1f} pA; the leg's pull at rest {side['i_x_rest_t'] * 1e12:.1f} pA, the fitted law "
          f"{side['i_x_rest'] * 1e12:.1f} pA; n_p over the darkening's span {side['n_p_dark']:.3f}; P's conductance "
          f"from its AC corner {side['g_p'] * 1e9:.2f} nS, the model's with the leg {side['g_p_model'] * 1e9:.2f} nS")
    for x, t, tm in zip(side["xs"], side["times"], side["model_times"]):
        print(f"# comparator: copy x = {x:.3f}: tripped {t * 1e6:.1f} us after P's step (the fitted model: "
              f"{tm * 1e6:.1f} us)")
    for dv, x in side["skipped"]:
        if dv is None:
            print(f"# comparator: copy x = {x:.3f} tripped within 1% of theta; left out of the fit")
        else:
            print(f"# comparator: P down {dv * 1e3:.0f} mV (x = {x:.3f}) never tripped; left out of the fit")


def model_card(p, name="lecto_ch"):
    keys = ["i0", "n2", "i_s", "r_o2", "i_ro2", "c_a", "g_m", "a_f", "i_cmax", "v_sg1", "v_sdb", "c_g", "c",
            "c_p", "i_p", "n_p", "v_sgp", "i_fl", "k_x", "i_kn", "w_kn", "m_c", "theta", "q_th", "v_d0", "v_sw",
            "v_cl", "t_inv"]
    words = [f"{k}={p[k]:.9g}" for k in keys]
    lines = [f".model {name} lecto_channel"]
    for k in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[k:k + 6]))
    return "\n".join(lines)


def compile_model(run):
    """OpenVAF compiles lecto_channel.va into the run folder."""
    if shutil.which("openvaf") is None:
        raise SystemExit("the model needs openvaf on PATH")
    out = run.folder / "lecto_channel.osdi"
    result = subprocess.run(["openvaf", str(VA), "-o", str(out)], capture_output=True, text=True)
    if result.returncode != 0 or not out.is_file():
        raise SystemExit(f"openvaf failed on {VA}:\n{result.stdout}{result.stderr}")
    return out


# ---------------------------------------------------------------- the step comparison


def step_stimulus():
    return {k: pwl(I_PED, [(size, t)]) for k, size, t in STEPS}


def bench_steps_transistors(run, core):
    nets = [f"xch{k}_xc_{n}" for k in range(4) for n in ("d", "o2")]
    probe = core.probe("core_probe", expose=nets)
    ports = " ".join(f"{n}{k}" for k in range(4) for n in ("d", "o2"))
    text = deck_head(run, "LECTO model bench: steps on the transistors (written by model/bench.py)", probe) + f"""
VDD vdd 0 {{vdd}}
IREF iref 0 {I_REF:g}
XC a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 iref line vdd 0 {ports} core_probe
XPU line vdd 0 lecto_pullup
XST line flag vdd 0 lecto_schmitt
CLINE line 0 100f
CFLAG flag 0 20f
{photodiodes(4, step_stimulus())}
.option klu
{OPTIONS}
.control
set num_threads=1
tran {T_MAX_STEP:g} {T_END:g} 0 {T_MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata steps.dat v(a0) v(a1) v(a2) v(a3) v(flag) {" ".join(f"v({n}{k})" for k in range(4) for n in ("d", "o2"))}
.endc
.end
"""
    seconds = ngspice(run, "steps.sp", text)
    return read_wrdata(run.folder / "steps.dat"), seconds


def bench_steps_model(run, params, osdi):
    instances = "\n".join(f"NCH{k} a{k} ev{k} vdd 0 lecto_ch" for k in range(4))
    text = f"""LECTO model bench: steps on the model (written by model/bench.py)
{model_card(params)}
.param vdd={run.vdd:g}
.temp {run.temp:g}
VDD vdd 0 {{vdd}}
{instances}
{photodiodes(4, step_stimulus())}
{OPTIONS}
.control
pre_osdi {osdi}
set num_threads=1
tran {T_MAX_STEP:g} {T_END:g} 0 {T_MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata model_steps.dat v(a0) v(a1) v(a2) v(a3) v(ev0) v(ev1) v(ev2) v(ev3)
.endc
.end
"""
    seconds = ngspice(run, "model_steps.sp", text)
    return read_wrdata(run.folder / "model_steps.dat"), seconds


def compare_steps(run, trans, model):
    """T_R of the 100 pA step and the flag decisions of the 50 pA and 20 pA steps, printed."""
    vdd = run.vdd
    tt, tm = trans["time"], model["time"]
    result = {}
    d_all = [trans[f"v(d{k})"] for k in range(4)]
    o2_all = [trans[f"v(o2{k})"] for k in range(4)]
    for k, size, t_step in STEPS:
        t_return = t_step + T_HOLD
        hold_t = (tt >= t_step - 2e-3) & (tt < t_return)
        hold_m = (tm >= t_step - 2e-3) & (tm < t_return)
        tr_t = rise_time(tt[hold_t], trans[f"v(a{k})"][hold_t], t_step)
        tr_m = rise_time(tm[hold_m], model[f"v(a{k})"][hold_m], t_step)
        if not (tr_t.ok and tr_m.ok):
            raise SystemExit(f"channel {k}: no T_R ({tr_t.reason or tr_m.reason})")
        ft = channel_flag_time(tt, trans["v(flag)"], d_all, o2_all, k, t_step, t_return, vdd, D_TRIP)
        flag_m, time_m = fit.event_in_window(tm, model[f"v(ev{k})"], t_step, t_return, vdd)
        result[round(size * 1e12)] = (tr_t, tr_m, ft, flag_m, time_m)
    tr_t, tr_m, *_ = result[100]
    print(format_figure("tr_us_transistors", tr_t.value * 1e6))
    print(format_figure("tr_us_model", tr_m.value * 1e6))
    print(format_figure("tr_err_pct", fit.tr_error_pct(tr_m.value, tr_t.value)))
    print(f"# 100 pA step: peak of V_A {tr_t.peak * 1e3:.2f} mV (transistors), {tr_m.peak * 1e3:.2f} mV (model)")
    for size in (50, 20):
        tr_t, tr_m, ft, flag_m, time_m = result[size]
        print(format_figure(f"flag_{size}p_transistors", 1 if ft.ok else 0))
        print(format_figure(f"flag_{size}p_model", 1 if flag_m else 0))
        print(format_figure(f"flag_agree_{size}p", 1 if ft.ok == flag_m else 0))
        said_t = f"flag in {ft.value * 1e3:.3f} ms" if ft.ok else f"no flag ({ft.reason})"
        said_m = f"flag in {time_m * 1e3:.3f} ms" if flag_m else "no flag"
        print(f"# {size} pA step: transistors {said_t}; model {said_m}; T_R {tr_t.value * 1e6:.1f} us "
              f"(transistors), {tr_m.value * 1e6:.1f} us (model)")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--out", help="run folder (emptied first); default build/model/<corner>_<temp>C_<vdd>V")
    args = parser.parse_args()
    if args.corner:
        run = plain_run(args.corner, args.temp, args.vdd, args.out)
    elif "SIGNOFF_DIR" in os.environ:
        run = signoff_run()
    else:
        raise SystemExit("model/bench.py runs under signoff ($SIGNOFF_DIR) or with --corner (make model)")
    print(f"# model bench: {run.label}; run folder {run.folder}")
    core = Core(run.netlist.read_text())
    start = time.monotonic()
    rest, ac = bench_core_ac(run, core)
    dev = bench_devices(run, core, rest)
    comp = bench_comparator(run, core, rest)
    leg = bench_leg(run, core, rest)
    params, side = fit_parameters(run, rest, ac, dev, comp, leg)
    print(f"# block benches and fit: {time.monotonic() - start:.0f} s")
    print_parameters(params, side)
    (run.folder / "params.json").write_text(json.dumps(
        {"params": params, "temp": run.temp, "vdd": run.vdd, "label": run.label}, indent=1) + "\n")
    (run.folder / "lecto_channel.model").write_text(model_card(params) + "\n")
    osdi = compile_model(run)
    trans, t_trans = bench_steps_transistors(run, core)
    model, t_model = bench_steps_model(run, params, osdi)
    print(f"# steps, {T_END * 1e3:.0f} ms: transistors {t_trans:.1f} s, model {t_model:.2f} s of ngspice")
    compare_steps(run, trans, model)


if __name__ == "__main__":
    main()
