#!/usr/bin/env python3
"""Draw lecto_core (four LECTO channels and their shared bias) with klayout.db.

    python3 layout/core.py        writes build/gds/lecto_core.gds and doc/lecto_core_layout.png

The device list (instance path, model, W, L, nets) is read at run time from the flattened schematic
cells/lecto_core.spice and the files it includes, so a size change needs no edit here. What this
script fixes is the placement, by device name: which devices share a diffusion or a gate, in which
row and order. A device the placement does not name, or a name the netlist lacks, stops the script.

Construction (all of it specific to this core, no general router):
- A block is a set of diffusion strips (rows of the block) under one or more poly sheets (columns):
  a long-channel stack has many strips under one gate (common gate, units interdigitated strip by
  strip, dummies on the rail at both ends); a chain has one strip and several gates sharing
  diffusion. Contacts: licon -> li1; a contact column on one net gets one li1 bar; a column on
  several nets gets a li1 finger per group out to a side lane.
- Every terminal that must leave its block rises on its own metal-1 lane: gates up, sources and
  drains down, into the routing channel between two rows. Each net of a channel gets one metal-2
  trunk (tracks shared left to right where the trunks do not overlap; a lane from above lands on a
  higher track than a lane from below at the same place). Nets in more than one channel get a
  metal-1 spine at the left margin.
- Substrate taps: a p+ strip in every channel beside an nMOS row, an n+ strip inside the n-well
  beside a pMOS row, tied by li1 to the VSS or VDD spine. Guard rings (p+ on VSS around nMOS, n+ on
  VDD around pMOS) around the devices on A and P.
- MIMs (cap_mim_m3_1) sit over the devices: bottom plate met3 on its second net, top plate capm ->
  via3 -> met4 on its first net, each reaching down to its net's trunk in a channel.
"""
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------------------------------------
# Layers (sky130A GDS numbers, checked against libs.tech/klayout/tech/sky130A.lyp and Magic's
# cifinput: diff 65/20, tap 65/44, ..., labels purpose 5, pins purpose 16)
LAYERS = dict(
    nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44), li=(67, 20),
    mcon=(67, 44), m1=(68, 20), via1=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
    via3=(70, 44), m4=(71, 20), capm=(89, 44), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44),
    npc=(95, 20), m1lbl=(68, 5), m1pin=(68, 16), m2lbl=(69, 5), m2pin=(69, 16),
)

# ---------------------------------------------------------------------------------------------
# Dimensions in nm (the kit's periphery rules, with a little margin where it costs nothing)
DS = 270          # diffusion to diffusion (difftap.3)
ENDCAP = 130      # poly past diffusion (poly.8)
CW_OUT = 440      # outer contact region: licon 180 from the gate (li clear of a narrow gate's pad)
CW_IN = 550       # contact region between two gates
LIC = 170         # licon, mcon
VIA = 150         # via1
LANE = 260        # metal-1 lane width (via1 0.15 + 2 x 0.055)
LANE_P = 400      # lane pitch
TRK_P = 460       # trunk pitch (lane ends 0.16 past a via1 in the lane's direction)
TRK_W = 260       # trunk width
SIDE0 = 330       # first side lane's centre from the diffusion edge
HALO = 200        # clearance kept around a block's shapes
GH = 240          # gate licon above the diffusion (licon.9 + psdm.5a: 0.235 to p+ diffusion)
GRID = 5
TAPH = 450        # channel tap strip height (licon.7: 0.12 around the contact)


def um(x):
    return int(round(float(x) * 1000 / GRID)) * GRID


# ---------------------------------------------------------------------------------------------
# Netlist: read cells/lecto_core.spice and its includes, flatten lecto_core


class Dev:
    def __init__(self, name, model, nets, w, l):
        self.name, self.model, self.nets, self.w, self.l = name, model, nets, w, l
        if model.endswith('cap_mim_m3_1'):
            self.kind = 'cap'
        elif 'nfet' in model:
            self.kind = 'n'
        elif 'pfet' in model:
            self.kind = 'p'
        else:
            raise SystemExit(f'layout/core.py: {name}: model {model} is not drawn by this script')
        self.lvt = model.endswith('_lvt')


def read_spice(path, subckts):
    lines = []
    for raw in open(path):
        s = raw.strip()
        if not s or s.startswith('*'):
            continue
        if s.startswith('+'):
            lines[-1] += ' ' + s[1:]
            continue
        lines.append(s)
    cur = None
    for s in lines:
        tok = s.split()
        key = tok[0].lower()
        if key == '.include':
            read_spice(os.path.join(os.path.dirname(path), tok[1].strip('"\'')), subckts)
        elif key == '.subckt':
            cur = tok[1]
            subckts[cur] = ([t for t in tok[2:] if '=' not in t], [])
        elif key == '.ends':
            cur = None
        elif cur is not None and key[0] == 'x':
            pos = [t for t in tok[1:] if '=' not in t]
            par = dict(t.split('=', 1) for t in tok[1:] if '=' in t)
            subckts[cur][1].append((tok[0], pos[:-1], pos[-1], {k.upper(): v for k, v in par.items()}))
    return subckts


def flatten(path, top):
    subckts = read_spice(path, {})
    devs = {}

    def walk(cell, prefix, netmap):
        for inst, nets, model, par in subckts[cell][1]:
            mapped = [netmap.get(n, prefix + n) for n in nets]
            if model in subckts:
                walk(model, prefix + inst + '/', dict(zip(subckts[model][0], mapped)))
            else:
                if 'M' in par and float(par['M']) != 1:
                    raise SystemExit(f'layout/core.py: {prefix + inst}: m={par["M"]} is not drawn')
                devs[prefix + inst] = Dev(prefix + inst, model, mapped, um(par['W']), um(par['L']))
    walk(top, '', {p: p for p in subckts[top][0]})
    return subckts[top][0], devs


# ---------------------------------------------------------------------------------------------
# Geometry store


class Shapes:
    def __init__(self):
        self.reg = {k: db.Region() for k in LAYERS}
        self.texts = []

    def box(self, layer, x0, y0, x1, y1):
        self.reg[layer].insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def cbox(self, layer, xc, yc, w, h):
        self.box(layer, xc - w // 2, yc - h // 2, xc + w - w // 2, yc + h - h // 2)

    def merge_from(self, other, dx=0, dy=0):
        t = db.Trans(dx, dy)
        for k in LAYERS:
            self.reg[k].insert(other.reg[k].transformed(t))
        for (layer, s, x, y) in other.texts:
            self.texts.append((layer, s, x + dx, y + dy))


# ---------------------------------------------------------------------------------------------
# Fingers and blocks


class Finger:
    """One gate of one device (a device may be drawn as several fingers of W/k)."""

    def __init__(self, dev, w, d, g, s, dummy=False):
        self.dev, self.w, self.l = dev, w, dev.l if dev else None
        self.d, self.g, self.s, self.dummy = d, g, s, dummy
        self.kind = dev.kind if dev else None


class Pin:
    """A terminal that leaves its block on a metal-1 lane: up (gates) or down (sources, drains)."""

    def __init__(self, net, x, y, up, li_pad=None):
        self.net, self.x, self.y, self.up = net, x, y, up
        self.li_pad = li_pad      # (x0, y0, x1, y1) li1 under the mcon, drawn only when the lane is


def licon_rows(y0, w):
    """y of the licons (bottom edges) in a diffusion of width w starting at y0."""
    avail = w - 120
    n = max(1, (avail - LIC) // 340 + 1)
    span = n * LIC + (n - 1) * 170
    start = y0 + (w - span) // 2
    start = start // GRID * GRID
    return [start + i * 340 for i in range(n)]


class Block:
    """Strips (bottom to top) x columns (left to right). strips[i][j] is a Finger.

    left: a net put on the left contact column wherever a strip has it (the rail).
    side: {net: 'L' or 'R'}: in a block of two gates or more, a strip whose two outer contacts are on
          one net gets a metal-1 bar between them, and leaves on that side only.
    jumpers: nets joined inside a one-strip block by li1 above the gates (no lanes of their own).
    lone: nets whose side lane keeps an empty lane slot on each side (a bias line beside switched
          drains).
    bar_m2: the bars on metal 2 (over a long gate sheet, farther from the poly than metal 1).
    nobar: nets that get no bar: each outer contact leaves on its own side (a bias line's bar ran
           beside the steered drains' bars over the whole block).
    """

    def __init__(self, name, strips, kind, lvt=False, well=None, ring=None, tap_left=None,
                 left=None, side=None, jumpers=(), flip=False, inner=None, jumper_pin='contact', top=False,
                 lone=(), bar_m2=False, nobar=()):
        self.name, self.strips, self.kind, self.lvt = name, strips, kind, lvt
        self.top = top              # placed against the row's upper channel (its pins go up)
        self.well = well            # None: the row's well (pMOS) or substrate; a net: own n-well
        self.ring = ring            # None or the ring's net (p+ ring on VSS for nMOS, n+ on VDD)
        self.tap_left = tap_left    # own-well tap left of the strip, on this net
        self.left, self.side, self.jumpers, self.inner = left, side or {}, list(jumpers), inner
        self.jumper_pin = jumper_pin
        self.lone = set(lone)
        self.bar_m2 = bar_m2
        self.nobar = set(nobar)
        ncol = len(strips[0])
        for st in strips:
            if len(st) != ncol:
                raise SystemExit(f'layout/core.py: block {name}: ragged strips')
        for j in range(ncol):
            gs = {st[j].g for st in strips}
            ls = {st[j].l for st in strips}
            if len(gs) != 1 or len(ls) != 1:
                raise SystemExit(f'layout/core.py: block {name}: column {j} mixes gates {gs} or L {ls}')
        for st in strips:
            if len({f.w for f in st}) != 1:
                raise SystemExit(f'layout/core.py: block {name}: a strip mixes widths')
            if {f.kind for f in st} != {kind}:
                raise SystemExit(f'layout/core.py: block {name}: not all {kind}MOS')
        self.orient()
        self.draw()
        if flip:
            self.flip()

    def devices(self):
        return [f.dev.name for st in self.strips for f in st if not f.dummy]

    # -- orientation: each strip's contact-column nets
    def orient(self):
        count = {}
        for st in self.strips:
            for f in st:
                for n in (f.d, f.s):
                    count[n] = count.get(n, 0) + 1
        self.cnets = []    # per strip: nets of contact columns 0..ncol
        prev = None
        for i, st in enumerate(self.strips):
            best = None
            for first in (0, 1):
                nets = [st[0].s, st[0].d] if first == 0 else [st[0].d, st[0].s]
                ok = True
                for f in st[1:]:
                    if f.s == nets[-1]:
                        nets.append(f.d)
                    elif f.d == nets[-1]:
                        nets.append(f.s)
                    else:
                        ok = False
                        break
                if not ok:
                    continue
                score = 0
                if self.inner is not None:
                    score += 1000 * all(n == self.inner for n in nets[1:-1])
                if self.left is not None:
                    score += 100 * (nets[0] == self.left) - 100 * (nets[-1] == self.left)
                if prev is not None:
                    score += 10 * sum(1 for k in (0, -1) if nets[k] == prev[k])
                elif i + 1 < len(self.strips) and len(st) == 1:
                    nxt = {self.strips[i + 1][0].d, self.strips[i + 1][0].s}
                    score += 5 * (nets[-1] in nxt and nets[0] not in nxt)
                score += count[nets[0]] - count[nets[-1]]
                if best is None or score > best[0]:
                    best = (score, nets)
            if best is None:
                raise SystemExit(f'layout/core.py: block {self.name}: strip {i} cannot share diffusion '
                                 f'({[x.dev.name for x in st]})')
            self.cnets.append(best[1])
            prev = best[1]

    # -- geometry in block coordinates: diffusion of strip 0 starts at y = 0, left diffusion edge x = 0
    def draw(self):
        sh = Shapes()
        self.sh = sh
        self.pins = []
        ncol = len(self.strips[0])
        nst = len(self.strips)
        L = [self.strips[0][j].l for j in range(ncol)]
        xs, x = [], CW_OUT
        for j in range(ncol):
            xs.append(x)
            x += L[j] + (CW_IN if j + 1 < ncol else CW_OUT)
        xr = x
        cx = []          # contact column licon x (left edge)
        for k in range(ncol + 1):
            if k == 0:
                cx.append(xs[0] - 180 - LIC)
            elif k == ncol:
                cx.append(xs[-1] + L[-1] + 180)
            else:
                cx.append(xs[k - 1] + L[k - 1] + (CW_IN - LIC) // 2)
        ys, y = [], 0
        for st in self.strips:
            ys.append(y)
            y += st[0].w + DS
        yt = ys[-1] + self.strips[-1][0].w
        self.yt, self.xr = yt, xr
        lic = [licon_rows(ys[i], st[0].w) for i, st in enumerate(self.strips)]
        imp = 'psdm' if self.kind == 'p' else 'nsdm'
        for i, st in enumerate(self.strips):
            sh.box('diff', 0, ys[i], xr, ys[i] + st[0].w)
        sh.box(imp, -125, -125, xr + 125, yt + 125)
        if self.lvt:
            sh.box('lvtn', -180, -180, xr + 180, yt + 180)
        jtop = yt + GH + 250       # top of the gate pads; li1 jumpers run above
        jy = {n: jtop + 270 + 360 * i for i, n in enumerate(self.jumpers)}
        jx = {n: [] for n in self.jumpers}
        # gates
        for j in range(ncol):
            x0, x1 = xs[j], xs[j] + L[j]
            xc = (x0 + x1) // 2 // GRID * GRID
            sh.box('poly', x0, -ENDCAP, x1, yt + GH + 250)
            if L[j] < 270:
                sh.box('poly', xc - 135, yt + 100, xc + 135, yt + GH + 250)
            sh.box('licon', xc - 85, yt + GH, xc + 85, yt + GH + LIC)
            sh.box('npc', xc - 185, yt + GH - 100, xc + 185, yt + GH + 270)
            sh.box('li', xc - 85, yt + GH - 80, xc + 85, yt + GH + 250)
            g = self.strips[0][j].g
            if g in jy:
                sh.box('li', xc - 85, yt + GH, xc + 85, jy[g] + 85)
                if self.jumper_pin == 'gate' and not jx[g]:
                    self.pins.append(Pin(g, xc, yt + GH + 85, True))
                jx[g].append(xc)
            else:
                self.pins.append(Pin(g, xc, yt + GH + 85, True))
        # contacts
        bars = [ncol > 1 and self.cnets[i][0] == self.cnets[i][-1] and self.cnets[i][0] not in self.nobar
                for i in range(nst)]
        groups_by_col = {}
        side_nets = {0: [], ncol: []}
        for k in range(ncol + 1):
            nets = [self.cnets[i][k] for i in range(nst)]
            for i in range(nst):
                for yl in lic[i]:
                    sh.box('licon', cx[k], yl, cx[k] + LIC, yl + LIC)
            xc = cx[k] + LIC // 2
            if len(set(nets)) == 1:
                top = lic[-1][-1] + LIC + 80
                if nets[0] in jy:
                    if nst != 1:
                        raise SystemExit(f'layout/core.py: block {self.name}: jumpers need one strip')
                    top = jy[nets[0]] + 85
                    jx[nets[0]].append(xc)
                    if self.jumper_pin == 'gate':
                        sh.box('li', xc - 85, lic[0][0] - 80, xc + 85, top)
                        continue
                sh.box('li', xc - 85, -470, xc + 85, top)
                self.pins.append(Pin(nets[0], xc, -385, False))
                continue
            if 0 < k < ncol:
                raise SystemExit(f'layout/core.py: block {self.name}: inner contact column {k} has nets {set(nets)}')
            groups = []
            for i, n in enumerate(nets):
                if groups and groups[-1][0] == n and groups[-1][2] == i - 1:
                    groups[-1][2] = i
                else:
                    groups.append([n, i, i])
            groups_by_col[k] = groups
        # which groups leave on a side lane
        for k, groups in groups_by_col.items():
            sname = 'L' if k == 0 else 'R'
            for gr in groups:
                n, i0, i1 = gr
                barred = all(bars[i] for i in range(i0, i1 + 1))
                gr.append(not (barred and self.side.get(n, 'L') != sname))
                if gr[3] and n not in side_nets[k]:
                    side_nets[k].append(n)
        # lane slots: a lone net's lane has an empty slot on each side
        slot = {}
        for k, nets in side_nets.items():
            i = 0
            for n in nets:
                if n in self.lone and i > 0:
                    i += 1
                slot[(k, n)] = i
                i += 1 + (n in self.lone)
            side_nets[k] = [None] * i if nets else []
        for k, groups in groups_by_col.items():
            xc = cx[k] + LIC // 2
            sgn = -1 if k == 0 else 1
            edge = 0 if k == 0 else xr
            for n, i0, i1, leaves in groups:
                lo = lic[i0][0] - 80
                hi = lic[i1][-1] + LIC + 80
                sh.box('li', xc - 85, lo, xc + 85, hi)
                if not leaves:
                    continue
                xl = edge + sgn * (SIDE0 + slot[(k, n)] * LANE_P)
                yl = lic[i0][0] + LIC // 2
                sh.box('li', min(xc, xl) - 85, yl - 85, max(xc, xl) + 85, yl + 85)
                self.pins.append(Pin(n, xl, yl, False))
        for i in range(nst):
            if bars[i]:
                yb = lic[i][0] + LIC // 2
                for k in (0, ncol):
                    sh.cbox('mcon', cx[k] + LIC // 2, yb, LIC, LIC)
                    if self.bar_m2:
                        sh.cbox('m1', cx[k] + LIC // 2, yb, 320, 290)
                        sh.cbox('via1', cx[k] + LIC // 2, yb, VIA, VIA)
                bl = 'm2' if self.bar_m2 else 'm1'
                sh.box(bl, cx[0] + LIC // 2 - 160, yb - 145, cx[ncol] + LIC // 2 + 160, yb + 145)
        for n, xl in jx.items():
            if len(xl) < 2:
                raise SystemExit(f'layout/core.py: block {self.name}: jumper {n} joins nothing')
            sh.box('li', min(xl) - 85, jy[n] - 85, max(xl) + 85, jy[n] + 85)
        self.nleft = len(side_nets[0])
        self.nright = len(side_nets[ncol])
        # own-well tap (MP1: its n-well on G), left of the strip, joined by li1 to the left contact
        if self.tap_left is not None:
            if nst != 1:
                raise SystemExit(f'layout/core.py: block {self.name}: an own well holds one strip')
            joined = self.cnets[0][0] == self.tap_left
            w = self.strips[0][0].w
            tx1 = -DS
            tx0 = tx1 - 410
            sh.box('tap', tx0, 0, tx1, w)
            sh.box('nsdm', tx0 - 125, -125, -135, w + 125)
            for yl in lic[0]:
                sh.box('licon', tx0 + 120, yl, tx0 + 120 + LIC, yl + LIC)
            sh.box('li', tx0 + 120, lic[0][0] - 80, tx0 + 120 + LIC, lic[0][-1] + LIC + 80)
            if joined:
                sh.box('li', tx0 + 120, lic[0][0], cx[0] + LIC, lic[0][0] + LIC)
            else:
                # a tap on another net (a pMOS on D in an nMOS row: its well on VDD) leaves on its own lane
                self.pins.append(Pin(self.tap_left, tx0 + 120 + LIC // 2, lic[0][0] + LIC // 2, False))
            sh.reg['psdm'] = db.Region(db.Box(-135, -125, xr + 125, yt + 125))
        if self.well is not None:
            x0 = -DS - 410 - 180 if self.tap_left is not None else -180
            # at least 0.84 um tall (nwell.1), for a pMOS as narrow as W=0.42
            e = max(0, -(-(840 - (yt + 360)) // (2 * GRID)) * GRID)
            sh.box('nwell', x0, -180 - e, xr + 180, yt + 180 + e)
        # footprint
        bb = db.Region()
        for k in ('diff', 'tap', 'poly', 'li', 'npc', 'nwell', 'm1'):
            bb.insert(sh.reg[k])
        box = bb.bbox()
        xl0 = box.left
        if self.nleft:
            xl0 = min(xl0, -(SIDE0 + (self.nleft - 1) * LANE_P) - LANE // 2)
        xr0 = box.right
        if self.nright:
            xr0 = max(xr0, xr + SIDE0 + (self.nright - 1) * LANE_P + LANE // 2)
        pad = HALO + (1100 if self.well is not None else 0)
        self.fp = db.Box(xl0 - pad, -470 - 60 - HALO, xr0 + pad, max(box.top, yt + GH + 270) + HALO)
        if self.well is not None:
            # an own n-well keeps 1.3 um to any other well (nwell.2a)
            self.fp += sh.reg['nwell'].bbox().enlarged(1300, 1300)
        if self.tap_left is None:
            # the implant covers the whole block, so neighbours' implants merge without necks
            sh.reg[imp] = db.Region(self.fp.enlarged(-75, -75))
        if self.ring is not None:
            self.add_ring()

    def flip(self):
        """Mirror the block top to bottom: gates leave downwards, sources and drains upwards."""
        t = db.Trans(db.Trans.M0)
        for k in LAYERS:
            self.sh.reg[k] = self.sh.reg[k].transformed(t)
        for p in self.pins:
            p.y, p.up = -p.y, not p.up
        self.fp = self.fp.transformed(t)

    def add_ring(self):
        """Tap ring around the block (p+ on VSS for nMOS, n+ on VDD for pMOS), tied by one lane."""
        sh, fp = self.sh, self.fp
        rw, gap = 330, 100
        x0, y0, x1, y1 = fp.left - gap, fp.bottom - gap, fp.right + gap, fp.top + gap
        imp = 'nsdm' if self.ring == 'VDD' else 'psdm'
        outer = db.Region(db.Box(x0 - rw, y0 - rw, x1 + rw, y1 + rw))
        inner = db.Region(db.Box(x0, y0, x1, y1))
        sh.reg['tap'].insert(outer - inner)
        sh.reg[imp].insert(outer.sized(125) - inner.sized(-125))
        sh.reg['li'].insert(outer - inner)
        xc, yc = x0 - rw // 2, y0 - rw // 2
        xt, yt = x1 + rw // 2, y1 + rw // 2
        for xx in range(x0 + 100, x1 - 100 - LIC + 1, 510):
            sh.box('licon', xx, yc - 85, xx + LIC, yc + 85)
            sh.box('licon', xx, yt - 85, xx + LIC, yt + 85)
        for yy in range(y0 + 100, y1 - 100 - LIC + 1, 510):
            sh.box('licon', xc - 85, yy, xc + 85, yy + LIC)
            sh.box('licon', xt - 85, yy, xt + 85, yy + LIC)
        self.pins.append(Pin(self.ring, xc, yc, False))
        self.fp = db.Box(x0 - rw - HALO, y0 - rw - HALO, x1 + rw + HALO, y1 + rw + HALO)


# ---------------------------------------------------------------------------------------------
# Placement tokens -> fingers


class Netlist:
    def __init__(self, path, top):
        self.ports, self.devs = flatten(path, top)
        self.used = set()

    def fingers(self, name, k=1):
        if name not in self.devs:
            raise SystemExit(f'layout/core.py: the placement names {name}, which the netlist lacks')
        if name in self.used:
            raise SystemExit(f'layout/core.py: the placement names {name} twice')
        self.used.add(name)
        d = self.devs[name]
        if d.kind == 'cap':
            return []
        if d.w % (k * GRID):
            raise SystemExit(f'layout/core.py: {name}: W={d.w} nm does not split into {k} fingers')
        dn, g, sn, b = d.nets
        return [Finger(d, d.w // k, dn, g, sn) for _ in range(k)]

    def proto(self, name):
        d = self.devs[name]
        return Finger(d, d.w, d.nets[0], d.nets[1], d.nets[2])

    def check_all_used(self):
        left = sorted(set(self.devs) - self.used)
        if left:
            raise SystemExit('layout/core.py: the netlist holds devices the placement does not name: '
                             + ', '.join(left))


def dummy(like, rail, gate=None, w=None):
    """A dummy finger shaped like `like` (or of width w), drain and source on the rail, gate on the
    rail (chains) or on the sheet's gate (stacks)."""
    f = Finger(like.dev, w or like.w, rail, gate if gate is not None else rail, rail, dummy=True)
    return f


# ---------------------------------------------------------------------------------------------
# Rows, channels, spines


class Row:
    """A row of blocks, each with its group (column): [(group, block), ...] or plain blocks."""

    def __init__(self, kind, blocks):
        self.kind = kind
        self.blocks = [b if isinstance(b, tuple) else ('main', b) for b in blocks]


def route_channel(below, above, extra, ext, quiet=()):
    """Tracks for one channel. below/above: [(net, x)] lanes entering from the row below/above;
    extra: [(net, x)] via points with no lane; ext: {net: (x0, x1)} the spine corridor a trunk must
    reach. Returns {net: track index}, {net: (x0, x1)}, number of tracks."""
    span = {}
    for net, x in below + above + extra:
        lo, hi = span.get(net, (x, x))
        span[net] = (min(lo, x), max(hi, x))
    for net in span:
        if net in ext:
            span[net] = (min(span[net][0], ext[net][0]), max(span[net][1], ext[net][1]))
    must = {n: set() for n in span}          # nets that must lie below n
    for na, xa in above:
        for nb, xb in below:
            if na != nb and abs(xa - xb) < LANE + 140:
                must[na].add(nb)
    # a quiet net with more lanes from above than from below takes the upper tracks
    nab = {}
    for n, x in above:
        nab[n] = nab.get(n, 0) + 1
    for n, x in below:
        nab[n] = nab.get(n, 0) - 1
    late = {n for n in quiet if nab.get(n, 0) > 0}
    track, left = {}, set(span)
    t = 0
    while left:
        ready = sorted((n for n in left if must[n] <= set(track)), key=lambda n: (span[n][0], n))
        if any(n not in late for n in ready):
            ready = [n for n in ready if n not in late]
        if not ready:
            raise SystemExit(f'layout/core.py: channel routing cycle among {sorted(left)}')
        q = [n for n in ready if n in quiet]
        if q:
            # a quiet net alone on its track, with an empty track on each side
            if t > 0 and any(v == t - 1 for v in track.values()):
                t += 1
            last = None
            for n in q:
                lo, hi = span[n]
                if last is None or lo - 160 >= last + 1000:
                    track[n] = t
                    left.discard(n)
                    last = hi + 160
            t += 2
            continue
        last = None
        for n in ready:
            lo, hi = span[n]
            if last is None or lo - 160 >= last + 140:
                track[n] = t
                last = hi + 160
        left -= {n for n in track if track[n] == t}
        t += 1
    return track, span, t


class Core:
    TAPZ = 700

    def __init__(self, nl, rows, ports, rails=('VDD', 'VSS'), order=(), fixed=None):
        self.nl, self.rows, self.ports = nl, rows, ports
        self.order, self.fixed = list(order), fixed or {}
        self.probes = []
        self.quiet = set()
        self.vdd, self.vss = rails
        self.sh = Shapes()
        self.mims = []

    def add_mim(self, dev, group, row, dx, dy):
        """MIM with its capm's lower left corner at (dx, dy) um from the column's left edge and the
        row's floor. The bottom plate (met3, the second net) reaches that net's trunk in the nearest
        channel through a via2 column left of the capm; the top plate (met4, first net) reaches its
        net's trunk through an island right of the plate, 1.2 um clear of every plate."""
        self.nl.fingers(dev)
        self.mims.append([self.nl.devs[dev], group, row, um(dx), um(dy)])

    def mim_pins(self, chans):
        """x of each MIM and the channels of its two vias (before routing)."""
        self.mim_at = []
        for d, group, row, dx, dy in self.mims:
            x = self.gx[group] + dx
            near = lambda net: min(chans.get(net, {row}), key=lambda c: (abs(c - row - 0.5), c))
            xp = x - 400
            xg = x + d.w + 140 + 1200 + 400
            self.mim_at.append((d, x, row, dy, (near(d.nets[1]), xp), (near(d.nets[0]), xg)))

    def build(self):
        sh = self.sh
        self.groups = []
        for r in self.rows:
            for g, b in r.blocks:
                if g not in self.groups:
                    self.groups.append(g)
        if self.order:
            self.groups = [g for g in self.order if g in self.groups] + \
                [g for g in self.groups if g not in self.order]
        cw = {j: 0 for j in range(len(self.groups) - 1)}
        self.choice = None
        for it in range(8):
            need = self.layout(cw)
            if all(need[j] <= cw[j] for j in cw):
                break
            cw = {j: max(cw[j], need[j]) for j in cw}
        else:
            raise SystemExit('layout/core.py: spine corridors did not settle')
        self.draw_all()

    def layout(self, cw):
        # -- group columns and corridors in x
        G = self.groups
        width = {g: 0 for g in G}
        for r in self.rows:
            for g in G:
                w = sum(b.fp.width() for gg, b in r.blocks if gg == g)
                width[g] = max(width[g], w)
        x = 0
        self.gx = {}
        self.corr = {}
        for j, g in enumerate(G):
            self.gx[g] = x
            x += width[g]
            if j + 1 < len(G):
                self.corr[j] = (x, x + cw[j])
                x += cw[j]
        self.xmax = x
        for r in self.rows:
            r.top = 0
            r.placed = []
            for g in G:
                x = self.gx[g]
                for gg, b in r.blocks:
                    if gg != g:
                        continue
                    dx = x - b.fp.left
                    r.placed.append((b, dx, -b.fp.bottom, g))
                    x = b.fp.right + dx
                    r.top = max(r.top, b.fp.height())
            r.placed = [(b, dx, r.top - b.fp.top if b.top else by, g) for b, dx, by, g in r.placed]
        # -- pins per channel; a net's lanes are drawn only when it has two pins or more
        count = {}
        for r in self.rows:
            for b, dx, by, g in r.placed:
                for p in b.pins:
                    count[p.net] = count.get(p.net, 0) + 1
        nch = len(self.rows) + 1
        self.below = [[] for _ in range(nch)]
        self.above = [[] for _ in range(nch)]
        self.extra = [[] for _ in range(nch)]
        pgroups = {}
        for ri, r in enumerate(self.rows):
            for b, dx, by, g in r.placed:
                for p in b.pins:
                    if count[p.net] < 2 and p.net not in self.ports:
                        continue
                    pgroups.setdefault(p.net, set()).add(g)
                    if p.up:
                        self.below[ri + 1].append((p.net, p.x + dx, p.y + by, ri))
                    else:
                        self.above[ri].append((p.net, p.x + dx, p.y + by, ri))
        chans = {}
        for c in range(nch):
            for lst in (self.below[c], self.above[c]):
                for it in lst:
                    chans.setdefault(it[0], set()).add(c)
        self.mim_pins(chans)
        for dev, x, row, dy, p_at, g_at in self.mim_at:
            self.extra[p_at[0]].append((dev.nets[1], p_at[1]))
            self.extra[g_at[0]].append((dev.nets[0], g_at[1]))
            chans.setdefault(dev.nets[1], set()).add(p_at[0])
            chans.setdefault(dev.nets[0], set()).add(g_at[0])
        for n in self.ports:
            if n not in chans:
                raise SystemExit(f'layout/core.py: port {n} has no metal')
        self.spine_nets = {n for n, cs in chans.items() if len(cs) > 1} | {self.vdd, self.vss}
        # -- spine corridor of each net, chosen once: beside its group, else nearest its pins' mean
        if self.choice is None:
            sx = {}
            for c in range(nch):
                for n, x, *_ in self.below[c] + self.above[c] + self.extra[c]:
                    sx.setdefault(n, []).append(x)
            centres = {'L': 0, 'R': self.xmax}
            centres.update({j: x0 for j, (x0, x1) in self.corr.items()})
            choice = {}
            for n in self.spine_nets:
                if n in (self.vdd, self.vss):
                    choice[n] = 'L'
                    continue
                if n in self.fixed:
                    choice[n] = self.fixed[n]
                    continue
                m = sum(sx[n]) / len(sx[n])
                gs = pgroups.get(n, set())
                if len(gs) == 1:
                    gi = G.index(next(iter(gs)))
                    # the corridors on either side of its column; the outer columns' margins count
                    cands = [c for c in (gi - 1, gi) if c in self.corr] + (['L'] if gi == 0 else []) + \
                        (['R'] if gi == len(G) - 1 else [])
                else:
                    cands = list(self.corr) + ['L', 'R']
                if not self.corr:
                    cands = ['L', 'R']
                    centres['L'], centres['R'] = 0, self.xmax
                choice[n] = min(cands, key=lambda c: abs(centres[c] - m))
            self.choice = choice
        choice = self.choice
        for n in self.spine_nets:
            if n not in choice:
                raise SystemExit(f'layout/core.py: net {n} newly needs a spine')
        # -- route channels: a spine net's trunk reaches its corridor
        XM = 10 ** 6
        self.routes = []
        for c in range(nch):
            ext = {}
            for n in self.spine_nets:
                ch = choice[n]
                ext[n] = (-XM, -XM) if ch == 'L' else (XM, XM) if ch == 'R' else self.corr[ch]
            tr, span, nt = route_channel([(n, x) for n, x, *_ in self.below[c]],
                                         [(n, x) for n, x, *_ in self.above[c]],
                                         self.extra[c], ext, self.quiet)
            self.routes.append((tr, span, nt))
        # -- y of channels and rows
        TAPZ = self.TAPZ
        y = 0
        self.chan_y = []
        for c in range(nch):
            nt = self.routes[c][2]
            h = max(nt * TRK_P + 2 * TAPZ, 2 * TAPZ + 600)
            self.chan_y.append((y, y + h))
            y += h
            if c < len(self.rows):
                r = self.rows[c]
                r.dy = y
                y = r.dy + r.top
        self.ymax = y
        # -- spines: y-interval packing in each corridor
        ext = {}
        for c in range(nch):
            tr, span, nt = self.routes[c]
            y0 = self.chan_y[c][0] + TAPZ
            for n, t in tr.items():
                if n in self.spine_nets:
                    yy = y0 + t * TRK_P + TRK_P // 2
                    lo, hi = ext.get(n, (yy, yy))
                    ext[n] = (min(lo, yy), max(hi, yy))
        for n in (self.vdd, self.vss):
            ext[n] = (0, self.ymax)
        self.spine_x = {}
        self.shield_cols = []
        self.shield_of = {}
        order = [self.vss, self.vdd] + sorted((n for n in ext if n not in (self.vdd, self.vss)),
                                              key=lambda n: (ext[n][0], n))
        need = {}
        ncols = {}
        for corr in ['L', 'R'] + list(self.corr):
            cols = []
            for n in order:
                if choice[n] != corr:
                    continue
                lo, hi = ext[n]
                free = lambda col: all(hi + 600 < a or lo - 600 > b for a, b in col)
                if n in self.quiet:
                    # a quiet spine keeps the columns on both sides for shields (rail wires) over
                    # its length
                    for ci in range(1, len(cols) + 2):
                        while len(cols) <= ci + 1:
                            cols.append([])
                        if all(free(cols[j]) for j in (ci - 1, ci, ci + 1) if j >= 0):
                            break
                    for j in (ci - 1, ci + 1):
                        cols[j].append((lo - 700, hi + 700))
                    cols[ci].append((lo, hi))
                else:
                    for ci, col in enumerate(cols):
                        if free(col):
                            col.append((lo, hi))
                            break
                    else:
                        cols.append([(lo, hi)])
                        ci = len(cols) - 1
                colx = lambda c: (-600 - c * LANE_P if corr == 'L' else self.xmax + 600 + c * LANE_P
                                  if corr == 'R' else self.corr[corr][0] + 400 + c * LANE_P)
                self.spine_x[n] = colx(ci)
                if n in self.quiet:
                    self.shield_cols += [(colx(ci - 1), lo - 620, hi + 620), (colx(ci + 1), lo - 620, hi + 620)]
                    self.shield_of[n] = [colx(ci - 1), colx(ci + 1)]
            while cols and not cols[-1]:
                cols.pop()
            ncols[corr] = len(cols)
            if corr not in ('L', 'R'):
                need[corr] = len(cols) * LANE_P + 400 if cols else 0
        self.xmin = -600 - (ncols['L'] - 1) * LANE_P - LANE // 2 - 300
        self.xhi = self.xmax + 600 + max(ncols['R'] - 1, 0) * LANE_P + LANE // 2 + 300 if ncols['R'] else self.xmax
        self.spine_ext = ext
        return need

    def draw_all(self):
        sh = self.sh
        ext = self.spine_ext
        nch = len(self.rows) + 1
        TAPZ = self.TAPZ
        for n, (lo, hi) in ext.items():
            x = self.spine_x[n]
            sh.box('m1', x - LANE // 2, lo - 160, x + LANE // 2, hi + 160)
        self.spine_ext = ext
        # -- blocks
        for r in self.rows:
            for b, dx, by, g in r.placed:
                sh.merge_from(b.sh, dx, r.dy + by)
        # -- lanes, trunks, vias
        self.trunk_y = {}
        self.trunk_span = {}
        for c in range(nch):
            tr, span, nt = self.routes[c]
            y0 = self.chan_y[c][0] + TAPZ
            xs = {}
            for n, x, *_ in self.below[c] + self.above[c] + self.extra[c]:
                xs.setdefault(n, []).append(x)
            for n, t in tr.items():
                yy = y0 + t * TRK_P + TRK_P // 2
                self.trunk_y[(c, n)] = yy
                pts = xs[n]
                if n in self.spine_nets:
                    pts = pts + [self.spine_x[n]]
                    self.via1(self.spine_x[n], yy)
                self.trunk_span[(c, n)] = (min(pts), max(pts))
                sh.box('m2', min(pts) - 160, yy - TRK_W // 2, max(pts) + 160, yy + TRK_W // 2)
            done = {}
            for lst, up in ((self.below[c], True), (self.above[c], False)):
                for n, x, py, ri in lst:
                    yy = self.trunk_y[(c, n)]
                    py += self.rows[ri].dy
                    sh.cbox('mcon', x, py, LIC, LIC)
                    if up:
                        sh.box('m1', x - LANE // 2, py - 85 - 60, x + LANE // 2, yy + 160)
                    else:
                        sh.box('m1', x - LANE // 2, yy - 160, x + LANE // 2, py + 85 + 60)
                    # two lanes of one net that land closer than a via pitch share one via
                    near = [x0 for x0 in done.get(n, []) if abs(x0 - x) < VIA + 170 + 10]
                    if near:
                        sh.box('m1', min(x, near[0]) - LANE // 2, yy - 160, max(x, near[0]) + LANE // 2, yy + 160)
                        continue
                    done.setdefault(n, []).append(x)
                    self.via1(x, yy)
        # -- taps and wells
        self.taps()
        self.shields()
        self.draw_mims()
        self.labels()

    def via1(self, x, y):
        self.sh.cbox('via1', x, y, VIA, VIA)

    def shields(self):
        """Rail wires on metal 1 on both sides of each quiet spine, tied by mcon to the substrate
        tap strips (VSS) they cross, or else to the well tap strips (VDD)."""
        sh = self.sh
        rail_at = {}
        for x, lo, hi in self.shield_cols:
            ys = {rail: [yc for yc, r in self.tap_strips if r == rail and lo - 160 + 200 < yc < hi + 160 - 200]
                  for rail in (self.vss, self.vdd)}
            rail = self.vss if ys[self.vss] else self.vdd
            if not ys[rail]:
                raise SystemExit(f'layout/core.py: a shield at x = {x} crosses no tap strip')
            rail_at[x] = rail
            sh.box('m1', x - LANE // 2, lo - 160, x + LANE // 2, hi + 160)
            for yc in ys[rail]:
                sh.cbox('mcon', x, yc, LIC, LIC)
                if x < 0:
                    # in the left margin the strip's li1 starts at the rail's spine: reach it
                    sh.box('li', x - 85, yc - 165, self.spine_x[rail], yc + 165)
                elif x > self.xmax - 70:
                    sh.box('li', self.xmax - 200, yc - 165, x + 85, yc + 165)
        # metal-2 rail wires on the free tracks beside a quiet spine net's trunks, tied by via1 to
        # the shield columns beside its spine
        drawn = []
        for (c, n), yy in self.trunk_y.items():
            if n not in self.shield_of:
                continue
            lo, hi = self.trunk_span[(c, n)]
            xs = [x for x in self.shield_of[n] if lo <= x <= hi]
            if not xs:
                continue
            rail = rail_at[xs[0]]
            for y in (yy - TRK_P, yy + TRK_P):
                # a free track between two quiet trunks is drawn once, and only on one rail
                if any(y == y2 and lo - 500 < hi2 and lo2 - 500 < hi for y2, lo2, hi2, r2 in drawn):
                    continue
                drawn.append((y, lo, hi, rail))
                sh.box('m2', lo - 160, y - TRK_W // 2, hi + 160, y + TRK_W // 2)
                for x in xs:
                    self.via1(x, y)

    def taps(self):
        sh = self.sh
        self.tap_strips = []
        x0, x1 = 0, self.xmax
        nch = len(self.rows) + 1
        # n-wells of the pMOS rows, from tap strip to tap strip (through a channel between two pMOS
        # rows), with a hole the height of the band around a block in its own well
        own = sh.reg['nwell'].dup()
        wells = db.Region()
        for ri, r in enumerate(self.rows):
            if r.kind != 'p':
                continue
            lo = self.chan_y[ri][1] - 150 - TAPH - 180
            hi = self.chan_y[ri + 1][0] + 150 + TAPH + 180
            if ri > 0 and self.rows[ri - 1].kind == 'p':
                lo = self.chan_y[ri][0]
            if ri + 1 < len(self.rows) and self.rows[ri + 1].kind == 'p':
                hi = self.chan_y[ri + 1][1]
            band = db.Region(db.Box(x0 - 125 - 180, lo, x1 + 125 + 180, hi))
            for b, dx, by, g in r.placed:
                if b.well is not None:
                    f = b.fp.moved(dx, r.dy + by)
                    band -= db.Region(db.Box(f.left, lo, f.right, hi))
            wells += band
        wells.merge()
        sh.reg['nwell'] = own + wells
        inside = wells.sized(-180)
        for c in range(nch):
            cy0, cy1 = self.chan_y[c]
            for side, ri in (('bot', c - 1), ('top', c)):
                if ri < 0 or ri >= len(self.rows):
                    continue
                kind = self.rows[ri].kind
                ty0 = cy0 + 150 if side == 'bot' else cy1 - 150 - TAPH
                ty1 = ty0 + TAPH
                tap = db.Region(db.Box(x0, ty0, x1, ty1))
                if kind == 'p':
                    tap &= inside
                tap = tap.sized(-200).sized(200)
                sh.reg['tap'].insert(tap)
                sh.reg['psdm' if kind == 'n' else 'nsdm'].insert(tap.sized(125))
                yc = (ty0 + ty1) // 2 // GRID * GRID
                for xx in range(x0 + 150, x1 - 150 - LIC + 1, 510):
                    lb = db.Box(xx, yc - 85, xx + LIC, yc + 85)
                    if (db.Region(lb.enlarged(120, 95)) - tap).is_empty():
                        sh.reg['licon'].insert(lb)
                rail = self.vss if kind == 'n' else self.vdd
                self.tap_strips.append((yc, rail))
                xs = self.spine_x[rail]
                sh.box('li', xs - 85, yc - 165, x1 - 70, yc + 165)
                sh.cbox('mcon', xs, yc, LIC, LIC)
        for k in ('nsdm', 'psdm'):
            sh.reg[k] = sh.reg[k].merged().sized(200).sized(-200)

    def draw_mims(self):
        sh = self.sh
        for d, x, row, dy, p_at, g_at in self.mim_at:
            y = self.rows[row].dy + dy
            W, L = d.w, d.l
            sh.box('capm', x, y, x + W, y + L)
            plate = (x - 800, y - 140, x + W + 140, y + L + 140)
            sh.box('m3', *plate)
            # bottom plate -> its net's trunk
            xp = p_at[1]
            yp = self.trunk_y[(p_at[0], d.nets[1])]
            sh.box('m3', xp - 250, min(yp - 250, plate[1]), xp + 250, max(yp + 250, plate[3]))
            sh.cbox('via2', xp, yp, 200, 200)
            sh.cbox('m2', xp, yp, 370, 280)
            # top plate: met4 over the capm, via3 on a 1.6 um grid
            tp = (x + 195, y + 195, x + W - 195, y + L - 195)
            sh.box('m4', *tp)
            for vx in range(tp[0] + 200, tp[2] - 400 + 1, 1600):
                for vy in range(tp[1] + 200, tp[3] - 400 + 1, 1600):
                    sh.box('via3', vx, vy, vx + 200, vy + 200)
            xg = g_at[1]
            yg = self.trunk_y[(g_at[0], d.nets[0])]
            ym = (tp[1] + tp[3]) // 2
            if xg < tp[0] or xg > tp[2]:
                sh.box('m4', min(xg - 300, tp[2] - 600), ym - 300, max(xg + 300, tp[0] + 600), ym + 300)
                sh.box('m4', xg - 300, min(ym, yg) - 300, xg + 300, max(ym, yg) + 300)
            else:
                sh.box('m4', xg - 300, min(yg - 300, tp[1]), xg + 300, max(yg + 300, tp[3]))
            sh.cbox('via3', xg, yg, 200, 200)
            sh.cbox('m3', xg, yg, 600, 600)
            sh.cbox('via2', xg, yg, 200, 200)
            sh.cbox('m2', xg, yg, 370, 280)

    def labels(self):
        sh = self.sh
        for n in self.probes:
            if n in self.spine_x:
                lo, hi = self.spine_ext[n]
                sh.texts.append(('m1lbl', n, self.spine_x[n], (lo + hi) // 2))
            else:
                c, yy = next((c, y) for (c, nn), y in self.trunk_y.items() if nn == n)
                lo, hi = self.trunk_span[(c, n)]
                sh.texts.append(('m2lbl', n, (lo + hi) // 2, yy))
        for n in self.ports:
            if n in self.spine_x:
                lo, hi = self.spine_ext[n]
                x, y = self.spine_x[n], (lo + hi) // 2
                sh.texts.append(('m1lbl', n, x, y))
                sh.cbox('m1pin', x, y, LANE, LANE)
            else:
                c, yy = next((c, y) for (c, nn), y in self.trunk_y.items() if nn == n)
                lo, hi = self.trunk_span[(c, n)]
                x = (lo + hi) // 2
                sh.texts.append(('m2lbl', n, x, yy))
                sh.cbox('m2pin', x, yy, TRK_W, TRK_W)

    def write(self, path, top):
        ly = db.Layout()
        ly.dbu = 0.001
        cell = ly.create_cell(top)
        for k, (l, d) in LAYERS.items():
            li = ly.layer(l, d)
            reg = self.sh.reg[k].merged()
            cell.shapes(li).insert(reg)
        for layer, s, x, y in self.sh.texts:
            l, d = LAYERS[layer]
            cell.shapes(ly.layer(l, d)).insert(db.Text(s, db.Trans(x, y)))
        os.makedirs(os.path.dirname(path), exist_ok=True)
        ly.write(path)
        return ly, cell


def png(gds, out, size=800, legend=()):
    """A small picture of the layout for the README: the kit's layer colours, and the main blocks
    named on a picture-only layer (legend: [(text, x_nm, y_nm)]); the GDS is not touched."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    ly = view.cellview(0).layout()
    top = view.cellview(0).cell
    li = ly.layer(255, 0)
    for text, x, y in legend:
        top.shapes(li).insert(db.Text(text, db.Trans(x, y)))
    node = lay.LayerPropertiesNode()
    node.source = '255/0@1'
    node.fill_color = node.frame_color = 0xffffff
    node.name = 'legend'
    view.insert_layer(view.end_layers(), node)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        if lp.source_datatype in (5, 16):
            lp.visible = False
        it.next()
    view.set_config('default-text-size', '3')
    view.set_config('text-font', '1')
    view.set_config('text-color', '#ffffff')
    view.set_config('background-color', '#000000')
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, size, size)


# ---------------------------------------------------------------------------------------------
# The placement of lecto_core: by device name


def build_core(nl):
    F = nl.fingers
    P = nl.proto
    CH = [f'XCH{k}/' for k in range(4)]
    BITS = ['ped', 'c0', 'c1', 'c2']

    def chains(names, kind, **kw):
        """One block of one strip: the named devices in order, sharing diffusion."""
        fs = []
        for n in names:
            k = 1
            if '*' in n:
                n, k = n.split('*')
                k = int(k)
            fs += F(n, k)
        return Block(names[0], [fs], kind, **kw)

    def stack(name, units, kind, gate_dummy, **kw):
        """One gate over strips: units bottom to top, a dummy strip (all on the gate) at each end."""
        strips = []
        for u in units:
            n, k = (u.split('*') + ['1'])[:2]
            strips += [[f] for f in F(n, int(k))]
        g = strips[0][0].g
        if gate_dummy:
            strips = [[dummy(strips[0][0], g, g)]] + strips + [[dummy(strips[-1][0], g, g)]]
        return Block(name, strips, kind, **kw)

    # -- injector switches: MA (to A) and MD (to VDD) share the group's drain node d_x
    def mamd(k, b, flip):
        return chains([f'{CH[k]}XI/XMA_{b}', f'{CH[k]}XI/XMD_{b}'], 'n', flip=flip)

    # -- switch logic of one group: cb_x joined by li1 from MIN's drain to the gates of MQA, MPB
    def logic(k, b, flip=False):
        c = f'{CH[k]}XI/'
        return chains([c + f'XMQA_{b}', c + f'XMPA_{b}', c + f'XMPB_{b}', c + f'XMQB_{b}', c + f'XMIN_{b}'],
                      'n', jumpers=[f'{CH[k]}XI/cb_{b}'], flip=flip)

    # -- the VBI array: 16 reference units and the 36 injector units and 4 replica units of the
    # four channels, two per strip (mirror symmetric), groups placed symmetric about the centre
    def vbi_array():
        g = {}
        for k in range(4):
            c = CH[k] + 'XI/'
            g[f'ped{k}'] = [c + 'XMU_ped1', c + 'XMU_ped2']
            g[f'c1{k}'] = [c + 'XMU_c11', c + 'XMU_c12']
            g[f'c2{k}a'] = [c + 'XMU_c21', c + 'XMU_c22']
            g[f'c2{k}b'] = [c + 'XMU_c23', c + 'XMU_c24']
            # c0 unit on the side of its channel's lanes, the replica unit beside it
            g[f'c0{k}'] = [c + 'XMU_c01', c + 'XMR0'] if k < 2 else [c + 'XMR0', c + 'XMU_c01']
        for i in range(8):
            g[f'ref{i}'] = [f'XB/XMN4_{2 * i + 1}', f'XB/XMN4_{2 * i + 2}']
        outer = ['ref0', 'c20a', 'c21a', 'ref1', 'c22a', 'c23a', 'ref2', 'ref3']
        outer_hi = ['ref4', 'c20b', 'c21b', 'ref5', 'c22b', 'c23b', 'ref6', 'ref7']
        middle = ['c00', 'ped0', 'c10', 'c01', 'ped1', 'c11', 'c12', 'ped2', 'c02', 'c13', 'ped3', 'c03']
        order = outer + middle + outer_hi[::-1]
        strips = []
        for key in order:
            a, b = g[key]
            fa, fb = F(a)[0], F(b)[0]
            strips.append([fa, fb])
        side = {}
        for k in range(4):
            for n in [f'{CH[k]}XI/d_{b}' for b in BITS] + [f'{CH[k]}XI/q']:
                side[n] = 'L' if k < 2 else 'R'
        side['VBI'] = 'L'
        # VBI's reference strips get no bar (each of their drains leaves on its own side), VBI's lanes
        # an empty slot on each side, and the steered drains' bars run on metal 2: VBI took 7 to 11 fF
        # from each d_c2, and a code edge kicked it by up to 0.55 mV (row vbi_kick); now 3 to 4 fF
        return Block('vbi_array', strips, 'n', side=side, inner='VSS', lone=['VBI'], bar_m2=True, nobar=['VBI'])

    def n1_stack():
        units = [f'XB/XMN2_{i}' for i in range(1, 21)]
        mn1 = [f'XB/XMN1_{i}' for i in range(1, 6)]
        order = units[:2] + [mn1[0]] + units[2:6] + [mn1[1]] + units[6:9] + ['XB/XMN3', mn1[2]] + \
            units[9:13] + [mn1[3]] + units[13:17] + [mn1[4]] + units[17:]
        return stack('n1_stack', order, 'n', True, left='VSS')

    def vbn_ref():
        return stack('vbn_ref', [f'XB/XMN5_{i}' for i in range(1, 11)], 'n', True, left='VSS')

    def vbc_string():
        return stack('vbc_string', [f'XB/XMN6_{i}' for i in range(1, 10)], 'n', False)

    def mnpt(k, flip=False, top=False):
        """The comparator's 12 VBN units under one gate: MNT (7, on N) with the knee sink MNR (3, on H)
        and P's floor MNP (2) spread among them, so that the counts that set theta share one centroid."""
        c = CH[k] + 'XC/'
        t = [c + f'XMNT{i}' for i in range(1, 8)]
        order = [t[0], c + 'XMNR1', t[1], c + 'XMNP1', t[2], c + 'XMNR2', t[3], t[4], c + 'XMNP2', t[5],
                 c + 'XMNR3', t[6]]
        return stack(f'mnpt{k}', order, 'n', True, left='VSS', flip=flip, top=top)

    def mcl_stack(flip=False):
        return stack('mcl', [CH[k] + 'XC/XMCL' for k in range(4)], 'n', False, left='VDD', flip=flip)

    def mru(k0, k1):
        return Block('mru', [[F(CH[k0] + 'XI/XMRU')[0], F(CH[k1] + 'XI/XMRU')[0]]], 'n', inner='VSS')

    def comp_n(k):
        c = CH[k] + 'XC/'
        i = CH[k] + 'XI/'
        return [chains([c + 'XMNI', c + 'XMNO'], 'n'), chains([c + 'XMND'], 'n'), chains([c + 'XMNC'], 'n'),
                chains([i + 'XMRS'], 'n'), chains([i + 'XMCH'], 'n')]

    def mp1(k):
        return chains([CH[k] + 'XD/XMP1'], 'p', lvt=True, well=CH[k] + 'XD/G', tap_left=CH[k] + 'XD/G',
                      ring='VSS')

    def p_small(k):
        c, i, d = CH[k] + 'XC/', CH[k] + 'XI/', CH[k] + 'XD/'
        return [chains([i + 'XMIP_ped', i + 'XMIP_c0'], 'p'), chains([i + 'XMIP_c1', i + 'XMIP_c2'], 'p'),
                chains([i + 'XMRQ', i + 'XMRH'], 'p'), chains([c + 'XMPI'], 'p'), chains([c + 'XMPC1', c + 'XMPC2'], 'p')]

    # Devices are drawn whole (one strip of the schematic's W): a W = 6 device drawn as two W = 3
    # fingers is another device in the kit's models (narrow-width terms), and the extracted bias
    # moved with it (VBP 38 mV, VBC 29 mV at tt with MP0 and the tails split in two).
    # MPP and MPM's dummies share their gate sheet (P): drawn narrow (W = 0.5, the least that the
    # kit's ss section takes for long pMOS), since a full W = 6 dummy on P loads it like a third
    # device (D's peak in an event fell by 0.05 V at tt)
    def mppm(k):
        """MPP between its two copy units MPM1 and MPM2 (one centroid), narrow dummies at the ends."""
        c = CH[k] + 'XC/'
        fp_, m1, m2 = F(c + 'XMPP')[0], F(c + 'XMPM1')[0], F(c + 'XMPM2')[0]
        g = fp_.g
        strips = [[dummy(fp_, g, g, w=500)], [m1], [fp_], [m2], [dummy(fp_, g, g, w=500)]]
        return Block(f'mppm{k}', strips, 'p', left='VDD', ring='VDD')

    def tails():
        a = {k: F(CH[k] + 'XD/XMPB')[0] for k in range(4)}
        m0 = F('XB/XMP0')[0]
        strips = [[a[0]], [a[1]], [m0], [a[2]], [a[3]]]
        g = m0.g
        strips = [[dummy(m0, g, g)]] + strips + [[dummy(m0, g, g)]]
        return Block('tails', strips, 'p', left='VDD', ring='VDD')

    def iref_stack():
        return stack('iref', ['XB/XMR1', 'XB/XMR2', 'XB/XMRC', 'XB/XMR3', 'XB/XMR4'], 'p', True, left='VDD')

    def p2_stacks():
        mp2 = [f'XB/XMP2_{i}' for i in range(1, 26)]
        mp3 = [f'XB/XMP3_{i}' for i in range(1, 5)]
        mp4 = [f'XB/XMP4_{i}' for i in range(1, 6)]
        a = [(mp2[0], mp2[1]), (mp2[2], mp2[3]), (mp4[0], mp4[1]), (mp2[4], mp2[5]), (mp3[0], mp3[1]),
             (mp4[2], mp2[6]), (mp2[7], mp2[8]), (mp2[9], mp2[10]), (mp2[11], mp2[12])]
        b = [(mp2[13], mp2[14]), (mp2[15], mp2[16]), (mp4[3], mp4[4]), (mp2[17], mp2[18]), (mp3[2], mp3[3]),
             (mp2[19], mp2[20]), (mp2[21], mp2[22]), (mp2[23], mp2[24])]
        out = []
        for name, rows in (('p2a', a), ('p2b', b)):
            strips = [[F(x)[0], F(y)[0]] for x, y in rows]
            out.append(Block(name, strips, 'p', side={'XB/p2': 'L', 'VBI': 'R', 'VBN': 'R'}, inner='VDD',
                             ring='VDD'))
        return out

    def mp5():
        return stack('mp5', ['XB/XMP5_1', 'XB/XMP5_2', 'XB/XMP5_3'], 'p', False)

    def mirrored(name, units, kind, rail, side=None):
        """Two units a strip, sharing the rail in the middle."""
        strips = [[F(units[i])[0], F(units[i + 1])[0]] for i in range(0, len(units), 2)]
        return Block(name, strips, kind, inner=rail, side=side)

    def mcl1(k):
        return chains([CH[k] + 'XC/XMCL'], 'n')

    def mru1(k):
        return chains([CH[k] + 'XI/XMRU'], 'n')

    def iref_m():
        return [mirrored('iref', ['XB/XMR1', 'XB/XMR2', 'XB/XMR3', 'XB/XMR4'], 'p', 'VDD'),
                chains(['XB/XMRC'], 'p')]

    mn = [f'XB/XMN2_{i}' for i in range(1, 21)] + [f'XB/XMN1_{i}' for i in range(1, 6)] + ['XB/XMN3']
    n1_order = mn[0:2] + mn[20:21] + mn[2:6] + mn[21:22] + mn[6:10] + mn[25:26] + mn[22:23] + \
        mn[10:14] + mn[23:24] + mn[14:18] + mn[24:25] + mn[18:20]
    # the units pair by drain net where they can (a metal-1 bar joins both ends of a strip)
    pairs = []
    rest = list(n1_order)
    while rest:
        a = rest.pop(0)
        j = next((i for i, b in enumerate(rest) if nl.devs[b].nets[0] == nl.devs[a].nets[0]), 0)
        pairs += [a, rest.pop(j)]

    def ch(k, blocks):
        return [(f'ch{k}', b) for b in blocks]

    def comp_units(k):
        """Row 3a, flipped (drains up): the comparator's VBN units beside MNT's cascode MNC, so N
        stays within one channel (no spine)."""
        c = CH[k] + 'XC/'
        return [mnpt(k, flip=True, top=True),
                chains([c + 'XMNC'], 'n', flip=True, left=c + 'N', top=True),
                chains([c + 'XMNX1', c + 'XMNH'], 'n', flip=True, top=True)]

    def comp_d(k):
        """Row 3b, D's devices with their D terminals down, into the channel MNC's drain rises to:
        MPC (pMOS) in its own n-well on VDD, MNI's gate (flipped), MCL's source on its right end.
        D is one short trunk there, under MNC's drain; MNO and MND (O1, O2) sit beyond MCL, MND flipped
        so that LINE runs in the channel above, away from D. The second inverter's pMOS MPI sits here
        in its own n-well too (not in the pMOS row), so that O1 and O2 each stay within one channel:
        as spine nets their trunks crossed node A's spine, and each flag edge kicked A by about 2 mV
        (0.11 fF from each; row undershoot)."""
        c = CH[k] + 'XC/'
        return [chains([c + 'XMND'], 'n', flip=True),
                chains([c + 'XMPI'], 'p', well='VDD', tap_left='VDD'),
                chains([c + 'XMNO'], 'n'),
                chains([c + 'XMCL'], 'n', left=c + 'F'),
                chains([c + 'XMNI'], 'n', flip=True),
                chains([c + 'XMPC1', c + 'XMPC2'], 'p', well='VDD', tap_left='VDD')]

    def replica_n(k):
        i = CH[k] + 'XI/'
        return [chains([i + 'XMRS'], 'n'), chains([i + 'XMCH'], 'n')]

    def p_row(k):
        c, i, d = CH[k] + 'XC/', CH[k] + 'XI/', CH[k] + 'XD/'
        return [chains([d + 'XMP2'], 'p', ring='VDD'),
                chains([d + 'XMP1'], 'p', lvt=True, well=d + 'G', tap_left=d + 'G', ring='VSS', flip=True),
                chains([c + 'XMPPC'], 'p'),
                chains([i + 'XMIP_ped', i + 'XMIP_c0'], 'p'), chains([i + 'XMIP_c1', i + 'XMIP_c2'], 'p'),
                chains([i + 'XMRQ', i + 'XMRH'], 'p'),
                chains([c + 'XMPS'], 'p'),
                stack(f'mpfg{k}', [c + 'XMPG1', c + 'XMPG2', c + 'XMPF', c + 'XMPG3'], 'p', True)]

    R = []
    # row 0: the injectors' vh replica switches of each channel
    R.append(Row('n', ch(0, replica_n(0)) + ch(1, replica_n(1)) + ch(2, replica_n(2)) + ch(3, replica_n(3))))
    # row 1: switch logic, flipped (gon/goff meet the switches' gates in the channel above)
    R.append(Row('n', sum((ch(k, [logic(k, b, True) for b in BITS]) for k in range(4)), []) +
                 [('bias', mirrored('vbn_ref', [f'XB/XMN5_{i}' for i in range(1, 11)], 'n', 'VSS')),
                  ('bias', vbc_string())]))
    # row 2: the switches to A and VDD, flipped (A meets MP2 and MP1 one channel up); vh replica
    R.append(Row('n', sum((ch(k, [mamd(k, b, True) for b in BITS] + [mru1(k)]) for k in range(4)), []) +
                 [('bias', mirrored('n1', pairs, 'n', 'VSS'))]))
    # rows 3a and 3b: the comparator's nMOS units and cascodes (drains up), D's devices (D down):
    # D, N, NP and MNPC's P meet in the channel between them, within the channel's column; the VBI
    # array in row 3a's bias column (its drains meet the switches' d_x in the channel below)
    R.append(Row('n', sum((ch(k, comp_units(k)) for k in range(4)), []) + [('bias', vbi_array())]))
    R.append(Row('n', sum((ch(k, comp_d(k)) for k in range(4)), [])))
    # row 4: MP2 in its ring and MP1 in its own well and ring first (A's trunk, which comes from the
    # spine on the column's left, then ends before the other lanes of the row: MPS's O1), then the
    # small pMOS and MPS; IREF mirror, VBC's pMOS
    R.append(Row('p', sum((ch(k, p_row(k)) for k in range(4)), []) + [('bias', b) for b in iref_m() + [mp5()]]))
    # row 5: MPP/MPM in their ring; the p2 mirror and the tails with the bias diode (G meets MP2, MP1)
    R.append(Row('p', sum((ch(k, [mppm(k)]) for k in range(4)), []) +
                 [('bias', b) for b in p2_stacks() + [tails()]]))
    return R


def main():
    nl = Netlist(os.path.join(ROOT, 'cells/lecto_core.spice'), 'lecto_core')
    rows = build_core(nl)
    core = Core(nl, rows, nl.ports, order=['ch0', 'ch1', 'bias', 'ch2', 'ch3'])
    # the integrating capacitors (6 pF, 39 x 78 um) lie over the MPP/MPM row and rise past it, over no
    # device (the column pitch, 45 um, takes a MIM and its two vias). None lies over the comparator
    # rows: there P's plate coupled to D's wiring, and those channels' D peaked 0.1 V lower (no flag
    # at ss_cold). None lies over the
    # injector rows: there P's plate took the code edges (code lines, switch gates, vh; channel 2's
    # code-1 packet fell short at the nominal)
    for k in range(4):
        core.add_mim(f'XCH{k}/XD/XC', f'ch{k}', 6, 1.2, 0.5)
    # quiet nets keep a free track and a free spine column on each side (an event's full-swing nodes
    # and the code lines couple into them otherwise): the photodiode nodes, the comparator's D, M, P
    # and Q; the injector's switch-gate level vh and its replica nodes q and r (a code line beside vh
    # moved it by 50 mV at a code edge, and the steered drain nodes and VBI with it); the bias lines
    # and their inner nodes n1, p2 (LINE beside n1 moved VBP, hence every tail current, at a flag);
    # the starved inverter's output O1, a nA node (3 fF from LINE closed a loop through MND: at
    # ff_hot one flag began with a 2.5 us glitch)
    core.quiet = ({f'A{k}' for k in range(4)} | {f'XCH{k}/P' for k in range(4)} |
                  {f'XCH{k}/XC/{n}' for k in range(4) for n in ('D', 'M', 'Q', 'O1')} |
                  {f'XCH{k}/XI/{n}' for k in range(4) for n in ('vh', 'q', 'r')} |
                  {'VBP', 'VBC', 'VBN', 'XB/n1', 'XB/p2'})
    # inner nets the benches probe, labelled in the top cell
    core.probes = [f'XCH{k}/{n}' for k in range(4) for n in ('XC/D', 'XC/O1', 'XC/O2', 'XD/G', 'P')] + ['VBI']
    core.add_mim('XB/XC0', 'bias', 2, 1.2, 0.5)
    core.add_mim('XB/XC1', 'bias', 2, 1.2 + 22 + 4.6, 0.5)
    core.add_mim('XB/XC2', 'bias', 0, 1.2, 0.5)
    core.add_mim('XB/XC3', 'bias', 0, 1.2 + 16 + 4.6, 0.5)
    nl.check_all_used()
    core.build()
    gds = os.path.join(ROOT, 'build/gds/lecto_core.gds')
    _, cell = core.write(gds, 'lecto_core')
    box = cell.bbox()
    legend = [(g, core.gx[g] + 2000, box.top + 1500) for g in core.groups]
    png(gds, os.path.join(ROOT, 'doc/lecto_core_layout.png'), legend=legend)
    print(f'lecto_core: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um (the GDS bounding box), '
          f'device rows and channels {(core.xhi - core.xmin) / 1000:.1f} x {core.ymax / 1000:.1f} um')
    for g in core.groups:
        print(f'  column {g}: x {core.gx[g] / 1000:.1f}')
    for j, (a, b) in core.corr.items():
        print(f'  corridor {j}: {(b - a) / 1000:.1f} um')
    for ri, r in enumerate(rows):
        ws = {g: sum(b.fp.width() for gg, b in r.blocks if gg == g) / 1000 for g in core.groups}
        print(f'  row {ri}: height {r.top / 1000:.1f} widths ' + ' '.join(f'{g}={w:.1f}' for g, w in ws.items()))
    for c, (tr, span, nt) in enumerate(core.routes):
        print(f'  channel {c}: {nt} tracks, {(core.chan_y[c][1] - core.chan_y[c][0]) / 1000:.1f} um')


if __name__ == '__main__':
    main()
