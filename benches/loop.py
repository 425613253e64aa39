"""LECTO loop bench: phase margin of the differentiator's loop (row phase_margin, loop.pm_deg).

The loop runs A -> MP1 (follower) -> G -> MP2's gate -> MP2's drain -> A. It is broken at MP2's gate:
a copy of lecto_cmdiff from the netlist under test has MP2's gate on a new node LOOPX, and the probe
sits between LOOPX (load side) and G (driver side): a series voltage source VI and a current source
II into LOOPX (Middlebrook's double injection, as Tian's method does it). Two AC runs give
  T_v = -v(G) / v(LOOPX)                  with VI = 1, II = 0
  T_i = i(VI) / (1 - i(VI))               with VI = 0, II = 1 (i(VI): the current from LOOPX into G)
  T   = (T_v T_i - 1) / (T_v + T_i + 2)   the loop's return ratio, bilateral parts included.
The fixture is one channel as lecto_channel composes it (with the broken copy of lecto_cmdiff),
the bias cell with IREF = 100 nA, the line pull-up, and the bench photodiode (50 fF). Cases: the
photocurrent at 100 pA and 10 nA, the channel's wire load at A at 0 and 20 fF (design review R5).
It prints pm_deg (and fc_khz) for each case; a case with no unity crossing prints the failing -1.

Run by signoff as a command bench (cell = the leaf blocks): it reads $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, works in $SIGNOFF_DIR, and exits non-zero when a simulation fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from meas.figures import format_figure, phase_margin  # noqa: E402
from meas.wave import read_wrdata  # noqa: E402

CASES = [(100e-12, 0.0), (100e-12, 20e-15), (10e-9, 0.0), (10e-9, 20e-15)]


def subckt(text, name):
    """The lines of .subckt NAME ... .ends in a netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            for j in range(i + 1, len(lines)):
                if lines[j].split()[:1] and lines[j].split()[0].lower() == ".ends":
                    return lines[i : j + 1]
    raise SystemExit(f"no subcircuit {name} in the netlist under test")


def broken_cmdiff(lines):
    """lecto_cmdiff renamed lecto_cmdiff_loop, MP2's gate moved to LOOPX, ports LOOPX and G added.

    MP2 is the one regular pMOS with one diffusion on port A and the other on port VDD.
    """
    head = lines[0].split()
    ports = head[2:]
    if [p.upper() for p in ports] != ["A", "P", "VBP", "VDD", "VSS"]:
        raise SystemExit(f"lecto_cmdiff ports are {ports}, expected A P VBP VDD VSS")
    out = [".subckt lecto_cmdiff_loop A P VBP VDD VSS LOOPX G"]
    found = []
    gate = None
    for line in lines[1:-1]:
        words = line.split()
        if words and words[0][0] in "xXmM" and any("pfet_01v8" == w.lower().split("sky130_fd_pr__")[-1] for w in words):
            d, g, s = words[1], words[2], words[3]
            if {d.upper(), s.upper()} == {"A", "VDD"}:
                found.append(words[0])
                gate = g
                words[2] = "LOOPX"
                line = " ".join(words)
        out.append(line)
    if len(found) != 1:
        raise SystemExit(f"expected one pfet_01v8 between A and VDD (MP2) in lecto_cmdiff, found {found}")
    if gate.upper() != "G":
        raise SystemExit(f"MP2's gate is on {gate}, expected G")
    out.append(".ends lecto_cmdiff_loop")
    return out


def channel_fixture():
    """lecto_channel from cells/, renamed lecto_channel_loop, with the broken lecto_cmdiff_loop in it.

    The probe's two nodes become two more ports, LOOPX and GX, after the channel's own.
    """
    lines = subckt((ROOT / "cells" / "lecto_channel.spice").read_text(), "lecto_channel")
    words = lines[0].split()
    ports = [w for w in words[2:] if "=" not in w]
    params = [w for w in words[2:] if "=" in w]
    out = [" ".join([".subckt", "lecto_channel_loop"] + ports + ["LOOPX", "GX"] + params)]
    uses = 0
    for line in lines[1:-1]:
        words = line.split()
        if words and words[-1].lower() == "lecto_cmdiff":
            line = " ".join(words[:-1] + ["LOOPX", "GX", "lecto_cmdiff_loop"])
            uses += 1
        out.append(line)
    if uses != 1:
        raise SystemExit(f"lecto_channel should hold one lecto_cmdiff, found {uses}")
    out.append(".ends lecto_channel_loop")
    return out


def deck(header, netlist, cmdiff_loop, channel_loop):
    cases = []
    for n, (iph, cwa) in enumerate(CASES, start=1):
        for run, (va, ia) in enumerate(((1, 0), (0, 1)), start=1):
            cases.append(
                f"alterparam iph={iph:g}\nalterparam cwa={cwa:g}\nalterparam va={va}\nalterparam ia={ia}\n"
                "reset\nac dec 40 10 1e9\n"
                f"wrdata loop{n}_{run}.dat v(x) v(y) i(vi)"
            )
    body = "\n".join(cases)
    return f"""LECTO loop bench (written by benches/loop.py)
.include {header}
.include {netlist}
{chr(10).join(cmdiff_loop)}
{chr(10).join(channel_loop)}
.param iph=100p cwa=20f va=1 ia=0
VDD vdd 0 {{vdd}}
IREF iref 0 100n
XB iref vbp vbn vbc vbi vdd 0 lecto_bias
XCH a 0 0 0 0 vbp vbn vbc vbi line vdd 0 x y lecto_channel_loop
CWA a 0 {{cwa}}
XPU line vdd 0 lecto_pullup
CPD a 0 50f
IPH a 0 {{iph}}
VI x y DC 0 AC {{va}}
II 0 x DC 0 AC {{ia}}
.option gmin=1e-14 abstol=1e-14 reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def loop_gain(folder, n):
    run1 = read_wrdata(folder / f"loop{n}_1.dat", complex_=True)
    run2 = read_wrdata(folder / f"loop{n}_2.dat", complex_=True)
    t_v = -run1["v(y)"] / run1["v(x)"]
    i_y = run2["i(vi)"]
    t_i = i_y / (1 - i_y)
    return run1["frequency"].real, (t_v * t_i - 1) / (t_v + t_i + 2)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text = deck(
        os.environ["SIGNOFF_HEADER"],
        os.environ["SIGNOFF_NETLIST"],
        broken_cmdiff(subckt(netlist_text, "lecto_cmdiff")),
        channel_fixture(),
    )
    (folder / "loop.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise SystemExit(f"ngspice failed on loop.sp (see {folder / 'loop.log'})")
    for n, (iph, cwa) in enumerate(CASES, start=1):
        f, t = loop_gain(folder, n)
        pm = phase_margin(np.asarray(f), np.asarray(t))
        print(format_figure("pm_deg", pm.pm_deg))
        print(format_figure("fc_khz", pm.fc_hz / 1e3))
        if pm.reason:
            print(f"case {n} ({iph:g} A, wire {cwa:g} F): {pm.reason}")


if __name__ == "__main__":
    main()
