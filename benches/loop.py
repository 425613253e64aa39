"""LECTO loop bench: phase margin of the differentiator's loop (row phase_margin, loop.pm_deg).

The loop runs A -> MP1 (follower) -> G -> MP2's gate -> MP2's drain -> A. It is broken at MP2's gate
of one channel inside the core under test: the core's netlist (the extracted one where the core is
drawn, else the schematic, flattened here) is copied as lecto_core_loop, with that one device's gate
moved to a new port LOOPX and the net it left (G of that channel) brought out as a port GX. The probe
sits between LOOPX (load side) and GX (driver side): a series voltage source VI and a current source
II into LOOPX (Middlebrook's double injection, as Tian's method does it). Two AC runs give
  T_v = -v(GX) / v(LOOPX)                 with VI = 1, II = 0
  T_i = i(VI) / (1 - i(VI))               with VI = 0, II = 1 (i(VI): the current from LOOPX into GX)
  T   = (T_v T_i - 1) / (T_v + T_i + 2)   the loop's return ratio, bilateral parts included.
MP2 of channel k is found by what it is: the one pfet_01v8 (not lvt) with one diffusion on Ak and
the other on VDD. The fixture: the whole core with IREF = 100 nA, the line pull-up, the bench
photodiodes (50 fF at each A) with 100 pA in the other channels. Cases: the broken channel's
photocurrent at 100 pA and 10 nA, with 0 and 20 fF of extra wire at its A on top of the 50 fF
photodiode and what the extraction carries (design review R5).

Every channel of the core is broken in turn, one deck each (loop_chK.sp, the same core but for the
one gate): channels 1 and 2 sit beside the bias column and are wired otherwise than 0 and 3 (design
review, the drawn column's lesser notes: G0 to G1 2.6 fF, PED to G0 3.3 fF). It prints, for each
channel and case, a line naming them and pm_deg (and fc_khz): 16 values of pm_deg, of which the row
takes the least. A case with no unity crossing prints the failing -1. With --currents I1,I2,...
(the bench loop_curve, the datasheet's curve) the cases are those photocurrents with no extra wire,
in channel 0 alone, each printed as iph_pa before its pm_deg.

Run time: four decks of eight AC runs, about four times channel 0's alone (0.1 to 0.2 minutes at
tt in the CI run of commit be746c8): at fs_hot on one core 0.3 minutes on the schematic and 0.35 on
the core extracted from commit 4566e4d (`signoff sim ... loop --corner fs_hot`, runs of 2026-12-22).

Run by signoff as a command bench (cell = the core and the pull-up): it reads $SIGNOFF_HEADER and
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
CORE_PORTS = ("A0 A1 A2 A3 PED C0_0 C1_0 C2_0 C0_1 C1_1 C2_1 C0_2 C1_2 C2_2 C0_3 C1_3 C2_3 "
              "IREF LINE VDD VSS").split()


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    found = {}
    name = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            found[name] = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(words)
    return found


def flatten(subs, name, prefix="", nets=None):
    """Leaf device lines of subcircuit NAME, hierarchy expanded, inner nets renamed PREFIX_net.

    A leaf is any instance whose model is not a subcircuit of this netlist (the kit's devices). Each
    comes back as a word list; node words are the renamed nets.
    """
    ports, body = subs[name]
    nets = nets or {p.upper(): p for p in ports}

    def net(n):
        return nets.get(n.upper(), f"{prefix}{n}")

    devices = []
    for words in body:
        head = words[0]
        if head[0] in "xX":
            nodes = [w for w in words[1:] if "=" not in w]
            model = nodes[-1].lower()
            if model in subs:
                inner_ports = subs[model][0]
                if len(nodes) - 1 != len(inner_ports):
                    raise SystemExit(f"{head}: {len(nodes) - 1} nodes for {model}'s {len(inner_ports)} ports")
                mapping = {p.upper(): net(n) for p, n in zip(inner_ports, nodes[:-1])}
                devices += flatten(subs, model, f"{prefix}{head}_", mapping)
                continue
            devices.append([f"{head[0]}{prefix}{head[1:]}"] + [net(n) for n in nodes[:-1]] + [nodes[-1]]
                           + [w for w in words[1:] if "=" in w])
        elif head[0] in "cCrRmM":
            count = {"c": 2, "r": 2, "m": 4}[head[0].lower()]
            devices.append([f"{head[0]}{prefix}{head[1:]}"] + [net(n) for n in words[1 : 1 + count]]
                           + words[1 + count :])
        else:
            raise SystemExit(f"unexpected line in {name}: {' '.join(words)}")
    return devices


def broken_core(netlist_text, channel=0):
    """lecto_core_loop: the core flattened, MP2 of CHANNEL with its gate on LOOPX, its old gate as GX."""
    subs = subcircuits(netlist_text)
    if "lecto_core" not in subs:
        raise SystemExit("no subcircuit lecto_core in the netlist under test")
    ports = subs["lecto_core"][0]
    if [p.upper() for p in ports] != CORE_PORTS:
        raise SystemExit(f"lecto_core ports are {ports}, expected {' '.join(CORE_PORTS)}")
    devices = flatten(subs, "lecto_core")
    by_port = {p.upper(): p for p in ports}
    a_k, vdd = by_port[f"A{channel}"], by_port["VDD"]
    found = [
        d for d in devices
        if d[0][0] in "xX" and d[5].lower().endswith("__pfet_01v8") and {d[1], d[3]} == {a_k, vdd}
    ]
    if len(found) != 1:
        raise SystemExit(f"expected one pfet_01v8 between A{channel} and VDD (MP2 of channel {channel}), "
                         f"found {len(found)}")
    mp2 = found[0]
    gate = mp2[2]
    mp2[2] = "LOOPX"
    lines = [" ".join([".subckt", "lecto_core_loop"] + ports + ["LOOPX", gate])]
    lines += [" ".join(d) for d in devices]
    lines.append(".ends lecto_core_loop")
    return lines, mp2[0], gate


def deck(header, netlist, core_loop, case_list, channel=0):
    """The deck that breaks CHANNEL's loop: its photocurrent, wire and probe; 100 pA in the others."""
    cases = []
    for n, (iph, cwa) in enumerate(case_list, start=1):
        for run, (va, ia) in enumerate(((1, 0), (0, 1)), start=1):
            cases.append(
                f"alterparam iph={iph:g}\nalterparam cwa={cwa:g}\nalterparam va={va}\nalterparam ia={ia}\n"
                "reset\nac dec 40 10 1e9\n"
                f"wrdata {dat_name(channel, n, run)} v(x) v(y) i(vi)"
            )
    sources = "\n".join(
        f"IPH{k} a{k} 0 {{iph}}" if k == channel else f"IPH{k} a{k} 0 100p" for k in range(4))
    body = "\n".join(cases)
    return f"""LECTO loop bench (written by benches/loop.py)
.include {header}
.include {netlist}
{chr(10).join(core_loop)}
.param iph=100p cwa=20f va=1 ia=0
VDD vdd 0 {{vdd}}
IREF iref 0 100n
XCORE a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 iref line vdd 0 x y lecto_core_loop
XPU line vdd 0 lecto_pullup
CPD0 a0 0 50f
CPD1 a1 0 50f
CPD2 a2 0 50f
CPD3 a3 0 50f
CWA a{channel} 0 {{cwa}}
{sources}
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


def dat_name(channel, n, run):
    """The AC data of a channel's case n, run 1 (VI) or 2 (II)."""
    return f"loop_ch{channel}_{n}_{run}.dat"


def loop_gain(folder, n, channel=0):
    run1 = read_wrdata(folder / dat_name(channel, n, 1), complex_=True)
    run2 = read_wrdata(folder / dat_name(channel, n, 2), complex_=True)
    t_v = -run1["v(y)"] / run1["v(x)"]
    i_y = run2["i(vi)"]
    t_i = i_y / (1 - i_y)
    return run1["frequency"].real, (t_v * t_i - 1) / (t_v + t_i + 2)


def curve_cases(argv):
    """The cases: the row's four, or with --currents I1,I2,... (amperes) the datasheet's curve of phase
    margin against the photocurrent, with no wire beyond the 50 fF photodiode and the extraction's."""
    if not argv:
        return CASES, False
    if len(argv) != 2 or argv[0] != "--currents":
        raise SystemExit("usage: python3 benches/loop.py [--currents I1,I2,...]")
    currents = [float(x) for x in argv[1].split(",")]
    if not currents or min(currents) <= 0:
        raise SystemExit("--currents needs positive photocurrents in amperes")
    return [(i, 0.0) for i in currents], True


def main():
    case_list, curve = curve_cases(sys.argv[1:])
    channels = [0] if curve else list(range(4))
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for channel in channels:
        core_loop, mp2, gate = broken_core(netlist_text, channel)
        print(f"loop broken at {mp2}'s gate (net {gate}) of the core under test")
        text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], core_loop, case_list, channel)
        name = f"loop_ch{channel}"
        (folder / f"{name}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise SystemExit(f"ngspice failed on {name}.sp (see {folder / (name + '.log')})")
        for n, (iph, cwa) in enumerate(case_list, start=1):
            f, t = loop_gain(folder, n, channel)
            pm = phase_margin(np.asarray(f), np.asarray(t))
            if curve:
                print(format_figure("iph_pa", iph * 1e12))
            else:
                print(f"channel {channel}, {iph:g} A, wire {cwa:g} F:")
            print(format_figure("pm_deg", pm.pm_deg))
            print(format_figure("fc_khz", pm.fc_hz / 1e3))
            if pm.reason:
                print(f"channel {channel} case {n} ({iph:g} A, wire {cwa:g} F): {pm.reason}")


if __name__ == "__main__":
    main()
