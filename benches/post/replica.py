"""Figures of the replica bench (benches/replica.sp): a Monte Carlo of the comparator cell.

Each draw's D servo held its current at the end of four phases (volts in nA, nodes s0, su, sl, s1 of
draw xrA.xuB): rest (about 0), U (P up 0.3 V: -I_copy), L (D up 0.2 V: -I_clamp), 1 (P down dP:
x I_copy). From them:
  theta = I_L / I_U      the clamp's current over the copy's at rest (the theta bench's definition)
  x     = -I_1 / I_U     the copy gain for the corner's 50 pA step on 100 pA
  margin = x - theta     under 0, the draw misses the step even at its peak copy gain
Figures (one value each a run):
  draws         the draws read (every draw the deck holds, or the run fails)
  dp_mv         the corner's step at P: the drive channel's largest fall of P under its rest
  x_mean        the mean of x over the draws
  theta_mean, theta_sigma, theta_max
                theta's mean, standard deviation and largest value over the draws
  margin_min    the least margin x - theta
  margin_sigma  margin_min over the standard deviation of x - theta over the draws (the weakest draw's
                distance from a miss in sigma; rows replica_margin)
Before reading it checks that lecto_comp's ports are the order the deck's instances use, and after,
that every draw rested (its rest current under 1% of its copy's), that each phase's current has its
sign, that the drive channel's peak had passed when phase 1 began, and that the draws spread (a run
without mismatch has none): otherwise it stops and the run fails.
Usage: python3 benches/post/replica.py   (reads replica.raw in $SIGNOFF_DIR)
"""

import re

import numpy as np

from common import ROOT, emit, run_dir
from meas.wave import WaveFileError, read_raw

CELL = "cells/lecto_comp.spice"
DECK = "benches/replica.sp"
# The deck's instance line of the cell in each draw: "XC p bn bc bp line vdd 0 lecto_comp".
PORTS = ("P", "VBN", "VBC", "VBP", "LINE", "VDD", "VSS")
REST_SHARE = 0.01  # a draw's current at rest, against its copy's: the servos must carry nothing then
PEAK_PASSED = 0.99  # the drive's fall when phase 1 begins, against its peak
NO_SPREAD = 1e-6  # a standard deviation of x - theta under this is rounding, not mismatch (about 0.02)
DRAW = re.compile(r"v\((x[^()]*)\.su\)")


def cell_ports(text, name="lecto_comp"):
    """The port list of .subckt name in a SPICE text."""
    found = re.findall(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of .subckt {name}, expected 1")
    return tuple(word.upper() for word in found[0].split())


def deck_draws(text):
    """The draws a replica deck holds: its XR lines times the XU lines of its subcircuit replica_ten."""
    ten = re.search(r"(?ims)^\.subckt\s+replica_ten\b(.*?)^\.ends", text)
    if not ten:
        raise ValueError("no .subckt replica_ten")
    per_line = len(re.findall(r"(?im)^XU\d+\s.*\breplica_draw\s*$", ten.group(1)))
    lines = len(re.findall(r"(?im)^XR\d+\s.*\breplica_ten\s*$", text))
    return lines * per_line


def draw_currents(w):
    """{draw path: (I_0, I_U, I_L, I_1)} in amperes, at the last point of the raw data."""
    paths = sorted(DRAW.fullmatch(name).group(1) for name in w if DRAW.fullmatch(name))
    out = {}
    for path in paths:
        try:
            out[path] = tuple(float(w[f"v({path}.{n})"][-1]) * 1e-9 for n in ("s0", "su", "sl", "s1"))
        except KeyError as err:
            raise ValueError(f"draw {path} lacks the hold {err}") from None
    return out


def margins(currents):
    """(theta, x) arrays from {draw: (I_0, I_U, I_L, I_1)}, after the checks that each draw rested
    and that each phase's current has its sign; ValueError names the first draw that fails."""
    theta, x = [], []
    for path, (i0, iu, il, i1) in currents.items():
        if not iu < 0:
            raise ValueError(f"draw {path}: phase U's current is {iu:.4g} A, not the copy's (negative)")
        if abs(i0) > REST_SHARE * abs(iu):
            raise ValueError(f"draw {path}: {i0:.4g} A at rest against a copy of {-iu:.4g} A: "
                             "it did not rest")
        if not il < 0:
            raise ValueError(f"draw {path}: phase L's current is {il:.4g} A, not the clamp's (negative)")
        if not i1 > 0:
            raise ValueError(f"draw {path}: phase 1's current is {i1:.4g} A: the copy did not rise")
        theta.append(il / iu)
        x.append(-i1 / iu)
    return np.array(theta), np.array(x)


def margin_sigma(margin):
    """The least margin over the standard deviation of the margins (ValueError if they do not spread)."""
    margin = np.asarray(margin, dtype=float)
    if margin.size < 3:
        raise ValueError(f"{margin.size} draws: too few for a standard deviation")
    sd = float(np.std(margin, ddof=1))
    if not sd > NO_SPREAD:
        raise ValueError("every draw has the same margin: no mismatch acts "
                         "(signoff draws it only for a row's samples)")
    return float(margin.min()) / sd


def main():
    try:
        ports = cell_ports((ROOT / CELL).read_text())
        expected = deck_draws((ROOT / DECK).read_text())
    except ValueError as err:
        raise SystemExit(f"{err}") from None
    if ports != PORTS:
        raise SystemExit(f"{CELL} has the ports {' '.join(ports)}; "
                         f"{DECK}'s instances assume {' '.join(PORTS)}")
    try:
        w = read_raw(run_dir() / "replica.raw")
        currents = draw_currents(w)
        if len(currents) != expected:
            raise ValueError(f"{len(currents)} draws in replica.raw, {expected} in {DECK}")
        dp, fall = float(w["v(dp)"][-1]), float(w["v(fall1)"][-1])
        if not dp > 0:
            raise ValueError(f"the drive channel's P did not fall (dp = {dp:.4g} V)")
        if not fall < PEAK_PASSED * dp:
            raise ValueError(f"the drive's fall was {fall * 1e3:.4g} mV when phase 1 began, its peak "
                             f"{dp * 1e3:.4g} mV: the peak had not passed")
        theta, x = margins(currents)
        margin = x - theta
        sigma = margin_sigma(margin)
    except (ValueError, WaveFileError) as err:
        raise SystemExit(f"replica: {err}") from None
    emit("draws", len(theta))
    emit("dp_mv", dp * 1e3)
    emit("x_mean", float(np.mean(x)))
    emit("theta_mean", float(np.mean(theta)))
    emit("theta_sigma", float(np.std(theta, ddof=1)))
    emit("theta_max", float(np.max(theta)))
    emit("margin_min", float(margin.min()))
    emit("margin_sigma", sigma)
    weakest = list(currents)[int(np.argmin(margin))]
    print(f"# weakest draw {weakest}: margin {margin.min():.4g} (x - theta), "
          f"{sigma:.3g} standard deviations of x - theta over {len(theta)} draws")


if __name__ == "__main__":
    main()
