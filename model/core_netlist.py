"""The core under test as the model's block benches need it: flat, with inner nets brought out.

The core's netlist is the extracted one where the core is drawn (flat, inner nets named like
xch0_xd_g) or the schematic, flattened here with the same names (XCH0_XD_G): benches/loop.py's
subcircuits() and flatten() read both. A block bench finds a device by what it is (its model and the
nets on its terminals, never its instance name, which the extraction renumbers), copies its line
for a bench of the device alone, or moves one of its terminals onto a new net that the probe core
brings out as a port, so that a 0 V source outside measures that terminal's current.

Nets of channel 0 used here (the schematic's path with dots as underscores):
  A0         node A            xch0_xd_g  G, the integrating node    xch0_p    P, C's return plate
  xch0_xc_d  the comparator's D   xch0_xc_o1, xch0_xc_o2  its two inverters' outputs
  xch0_xc_f  MCL's drain (the recovery leg's diode MPF)   xch0_xc_h  the leg's node H (MNH, MNX's gates)
  vbp, vbn, vbc   the core's tail, unit and cascode bias lines
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from loop import CORE_PORTS, flatten, subcircuits  # noqa: E402  (benches/loop.py)

MOS_MODELS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# The comparator's cell, read for how many parallel units each group has (the schematic says what is drawn).
COMP_CELL = ROOT / "cells" / "lecto_comp.spice"


def cell_units(prefix):
    """How many instances XPREFIX<n> cells/lecto_comp.spice holds (a group of parallel units)."""

    found = re.findall(rf"^X{prefix}\d+\s", COMP_CELL.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SystemExit(f"{COMP_CELL} holds no X{prefix}<n> unit")
    return len(found)


# Channel 0's nets by role; the core's ports keep their own names.
NETS = {
    "a": "A0",
    "g": "xch0_xd_g",
    "p": "xch0_p",
    "d": "xch0_xc_d",
    "o1": "xch0_xc_o1",
    "o2": "xch0_xc_o2",
    "q": "xch0_xc_q",
    "m": "xch0_xc_m",
    "n": "xch0_xc_n",
    "f": "xch0_xc_f",
    "h": "xch0_xc_h",
    "vbp": "vbp",
    "vbn": "vbn",
    "vbc": "vbc",
    "vdd": "VDD",
    "vss": "VSS",
}


class Core:
    """The flattened core: its ports and device word lists (name, nodes..., model, params)."""

    def __init__(self, netlist_text):
        subs = subcircuits(netlist_text)
        if "lecto_core" not in subs:
            raise SystemExit("no subcircuit lecto_core in the netlist under test")
        self.ports = subs["lecto_core"][0]
        if [p.upper() for p in self.ports] != CORE_PORTS:
            raise SystemExit(f"lecto_core ports are {self.ports}, expected {' '.join(CORE_PORTS)}")
        self.devices = flatten(subs, "lecto_core")
        self.other = {name: body for name, body in subs.items() if name != "lecto_core"}
        nets = {w.lower() for d in self.devices for w in self._nodes(d)}
        missing = [n for n in NETS.values() if n.lower() not in nets]
        if missing:
            raise SystemExit(f"the core under test has no net {', '.join(missing)} (channel 0's nets)")

    @staticmethod
    def _nodes(device):
        """The node words of a device line."""
        if device[0][0] in "xX":
            return [w for w in device[1:] if "=" not in w][:-1]
        return device[1:3]

    @staticmethod
    def model(device):
        words = [w for w in device[1:] if "=" not in w]
        return words[-1].lower() if device[0][0] in "xX" else ""

    def mos(self, model, gate, ends):
        """The MOS devices of this model with this gate net and these two diffusion nets (any order)."""
        want = {n.lower() for n in ends}
        found = []
        for d in self.devices:
            if self.model(d) != model:
                continue
            drain, g, source = d[1].lower(), d[2].lower(), d[3].lower()
            if g == gate.lower() and {drain, source} == want and len(want) == 2:
                found.append(d)
        return found

    def one_mos(self, what, model, gate, ends):
        return self.units_mos(what, 1, model, gate, ends)[0]

    def units_mos(self, what, count, model, gate, ends):
        """The COUNT parallel units of one device (separate instances in the cells and the extraction)."""
        found = self.mos(model, gate, ends)
        if len(found) != count:
            raise SystemExit(f"expected {count} {model} with gate {gate} between {' and '.join(ends)} "
                             f"({what}), found {len(found)}")
        return found

    def mim(self, a, b):
        """The MIM capacitor between nets a and b (the integrating capacitor C of channel 0)."""
        want = {a.lower(), b.lower()}
        found = [d for d in self.devices if self.model(d) == MIM_MODEL and {d[1].lower(), d[2].lower()} == want]
        if len(found) != 1:
            raise SystemExit(f"expected one {MIM_MODEL} between {a} and {b}, found {len(found)}")
        return found[0]

    def couplings(self, a, b):
        """The extraction's capacitors between nets a and b (none in a schematic)."""
        want = {a.lower(), b.lower()}
        return [d for d in self.devices if d[0][0] in "cC" and {d[1].lower(), d[2].lower()} == want]

    def channel0(self):
        """Channel 0's devices that the block benches use, found by what they are.

        Single devices come as one word list; the comparator's groups of parallel units (MNP's floor,
        MNX's pull-down on P, MPC's two copy cascodes) as lists of word lists.
        """
        n = NETS
        pfet, lvt, nfet = MOS_MODELS
        return {
            "mp2": self.one_mos("MP2, the mirror output", pfet, n["g"], (n["a"], n["vdd"])),
            "mp1": self.one_mos("MP1, the follower", lvt, n["a"], (n["g"], n["vss"])),
            "mpb": self.one_mos("MPB, the tail", pfet, n["vbp"], (n["g"], n["vdd"])),
            "mppc": self.one_mos("MPPC, the diode's lower device", pfet, n["p"], (n["p"], n["q"])),
            "mnp": self.units_mos("MNP, P's floor", cell_units("MNP"), nfet, n["vbn"], (n["p"], n["vss"])),
            "mnx": self.units_mos("MNX, the recovery leg's pull-down on P", cell_units("MNX"), nfet, n["h"],
                                  (n["p"], n["vss"])),
            "mcl": self.one_mos("MCL, the rest clamp of D", nfet, n["vbc"], (n["f"], n["d"])),
            "mpc": self.units_mos("MPC, the copy's cascodes", cell_units("MPC"), pfet, n["p"], (n["d"], n["m"])),
            "mim": self.mim(n["g"], n["p"]),
        }

    def probe(self, name, expose=(), breaks=()):
        """A .subckt NAME: the core with the given inner nets as extra ports, and terminals moved.

        breaks: (device, old net, new net), the device a word list or a list of them (parallel units):
        each MOS device's drain or source on the old net moves to the new net, which becomes one port
        after the exposed ones. Returns the lines.
        """
        devices = [list(d) for d in self.devices]
        extra = list(expose)
        for group, old, new in breaks:
            units = group if isinstance(group[0], list) else [group]
            for device in units:
                index = next(i for i, d in enumerate(self.devices) if d is device)
                moved = 0
                for k in (1, 3):  # drain and source; the gate and body stay
                    if devices[index][k].lower() == old.lower():
                        devices[index][k] = new
                        moved += 1
                if not moved:
                    raise SystemExit(f"{device[0]} has no terminal on {old}")
            extra.append(new)
        lines = [" ".join([".subckt", name] + self.ports + extra)]
        lines += [" ".join(d) for d in devices]
        lines.append(f".ends {name}")
        return lines

    @staticmethod
    def device_line(device, name, nodes):
        """The device's line with a new instance name and new nodes (model and sizes kept)."""
        words = [w for w in device[1:] if "=" not in w]
        params = [w for w in device[1:] if "=" in w]
        if len(nodes) != len(words) - 1:
            raise SystemExit(f"{device[0]}: {len(words) - 1} nodes, {len(nodes)} given")
        return " ".join([name] + list(nodes) + [words[-1]] + params)
