"""`make sim`: the LECTO column's step bench in plain ngspice at any process, temperature and supply.

It prints each channel's T_R, O_R and flag time for a 50 pA step on 100 pA. The kit's process
sections load nominal resistors and capacitors, so this assembles the models as the sign-off
corners do: ss and sf with high R and C, ff and fs with low R and C, tt nominal. It prints the MIM
capacitance density it used.

With --core NETLIST (`make pex`), the extracted core netlist stands in for cells/lecto_core.spice in
both cores of the column; the pull-up and the Schmitt trigger stay schematics.

Usage: python3 tools/sim.py [--corner tt|ss|ff|sf|fs] [--temp 0..70] [--vdd 1.62..1.98] [--core NETLIST]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RC = {"tt": "nom", "ss": "high", "sf": "high", "ff": "low", "fs": "low"}
TEMP_RANGE = (0.0, 70.0)
VDD_RANGE = (1.62, 1.98)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def header(process, temp, vdd):
    """The model lines of a corner, as signoff writes them."""
    rc = RC[process]
    rescap = "res_typical__cap_typical" if rc == "nom" else f"res_{rc}__cap_{rc}"
    lines = [
        f"* make sim: process {process}, resistors and capacitors {rc}, {temp:g} C, {vdd:g} V",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{rc}.spice",
        f".include {KIT}/continuous/parameters_cap_{rc}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{rescap}.spice",
        f".include {KIT}/rescap/{rescap}__lin.spice",
        f".temp {temp:g}",
    ]
    return lines


def corner_parameter(process, name):
    """A MIM parameter of the corner's capacitor file, evaluated with corner_factor = 1."""
    text = (KIT / "continuous" / f"parameters_cap_{RC[process]}.spice").read_text()
    match = re.search(rf"{name}\s*=\s*\{{([^}}]*)\}}", text)
    if not match:
        raise SystemExit(f"no {name} in parameters_cap_{RC[process]}.spice")
    expression = match.group(1).replace("corner_factor", "1")
    if not re.fullmatch(r"[0-9eE.+\-* ]+", expression):
        raise SystemExit(f"unexpected {name} expression: {expression}")
    return float(eval(expression))  # a product and sum of literals, checked above


def mim_report(process):
    """The corner's MIM density and the integrating capacitor's value, as the kit's model computes it."""
    density = corner_parameter(process, "sw_cap_mim_ca")
    grow = corner_parameter(process, "sw_cap_mim_dw") * 1e6
    cell = (ROOT / "cells" / "lecto_cmdiff.spice").read_text()
    match = re.search(r"^XC G P sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", cell, flags=re.M)
    if not match:
        raise SystemExit("no integrating capacitor XC in cells/lecto_cmdiff.spice")
    w, l = (float(x) for x in match.groups())
    farads = density * (w + grow) * (l + grow)
    return f"MIM capacitance: {RC[process]} corner, {density * 1e15:.4g} fF/um2; C of lecto_cmdiff {farads * 1e12:.3f} pF"


def in_range(name, text, low, high):
    """TEXT as a number within [low, high], or a stop that names the allowed range."""
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"{name} = {text!r} is not a number: use {low:g} to {high:g}") from None
    if not low <= value <= high:
        raise SystemExit(f"{name} = {value:g} is outside the specification's range {low:g} to {high:g}")
    return value


def deck_lines(path, core):
    """The lines of a deck with its .include files inlined (paths resolved from each file's folder).

    The kit's .lib line is left for the caller; with core set, the include of cells/lecto_core.spice
    becomes an include of that netlist (by absolute path).
    """
    out = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include "):
            target = (path.parent / line.split()[1]).resolve()
            if core is not None and target == (ROOT / "cells" / "lecto_core.spice").resolve():
                out.append(f".include {core}")
            elif target.parent == (ROOT / "cells").resolve():
                out.append(f".include {target}")
            else:
                out += deck_lines(target, core)
        else:
            out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="27")
    parser.add_argument("--vdd", default="1.8")
    parser.add_argument("--core", help="an extracted lecto_core netlist to simulate in place of the schematic")
    args = parser.parse_args()
    if args.corner not in PROCESSES:
        raise SystemExit(f"unknown corner '{args.corner}': use one of {', '.join(PROCESSES)}")
    temp = in_range("TEMP", args.temp, *TEMP_RANGE)
    vdd = in_range("VDD", args.vdd, *VDD_RANGE)
    if shutil.which("ngspice") is None:
        raise SystemExit("make sim needs ngspice (45 or later) on PATH")
    if not KIT.is_dir():
        raise SystemExit(f"make sim needs the sky130A kit: no {KIT} (set PDK_ROOT)")
    core = None
    if args.core:
        core = Path(args.core).resolve()
        if not core.is_file():
            raise SystemExit(f"no extracted core netlist at {args.core}: run `make pex`")

    kind = "extracted" if core else "schematic"
    folder = ROOT / "build" / "sim" / f"{args.corner}_{temp:g}C_{vdd:g}V_{kind}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    out = []
    for line in deck_lines(ROOT / "benches" / "step.sp", core):
        if core is not None:
            # the extraction is flat: a probe of a core's inner net xk0.xch0.xd.g is xk0.xch0_xd_g there
            # (the names signoff gives the same probes)
            line = re.sub(r"\b(xk[01])\.([\w.]+)", lambda m: m.group(1) + "." + m.group(2).replace(".", "_"), line)
        if line.startswith(".lib "):
            out += header(args.corner, temp, vdd)
        elif line.startswith(".param vdd="):
            out.append(f".param vdd={vdd:g}")
        else:
            out.append(line)
    (folder / "run.sp").write_text("\n".join(out) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    print(mim_report(args.corner))
    print(f"running the step bench in {folder.relative_to(ROOT)} ...", flush=True)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "steps.dat").exists():
        raise SystemExit(f"ngspice failed: see {folder / 'run.log'}")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=f"{temp:g}")
    post = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post" / "steps.py")], env=env, capture_output=True, text=True
    )
    if post.returncode != 0:
        raise SystemExit(f"the step bench's post script failed:\n{post.stderr}")
    figures = {}
    for line in post.stdout.splitlines():
        if line.startswith("#"):
            print(line)
            continue
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    print(f"\nLECTO column ({kind} core), process {args.corner}, {temp:g} C, {vdd:g} V: 50 pA step on 100 pA")
    (n,) = figures["n_mp2"]
    print(f"O_R here is for this step (I_F/I_S = 1.5), with n = {n:.3f} of MP2 from the block bench")
    print("in the same run (a separate device of MP2's size at MP2's V_SD, forced to I_S and I_F).")
    print(f"{'channel':>7} {'T_R (us)':>9} {'O_R':>6} {'flag (ms)':>10}")
    for k, (tr, orr, flag) in enumerate(zip(figures["tr_ms"], figures["o_r"], figures["flag_ms"])):
        shown = f"{flag:10.3f}" if flag < 1000 else "   missing"
        print(f"{k:>7} {tr * 1e3:9.1f} {orr:6.3f} {shown}")


if __name__ == "__main__":
    main()
