"""Figures of the headroom bench (benches/headroom.sp): DC points of channel 0 from 80 pA to 10 nA.

  va_min_v            least V_A (design review R4: at least 0.25 V)
  vsd_tail_min_v      least V_SD of the tail MPB, VDD - V_G
  vsg1_min_v          least V_SG1 = V_G - V_A (at least 0.2 V)
  follower_gain_min   least dV_G/dV_A between each level and the point 2% above it (at least 0.97)

No figure comes from a point that is not a converged operating point. The deck turns ngspice's
transient-op fallback off, so a point it cannot solve leaves its line in headroom.txt with the level
alone. Each point is also held to what MP2 must do at DC, where it carries the photocurrent: V_G
lies between V_A and VDD, and from one point to the next V_G falls by n U_T ln(I2/I1) with MP2's
slope factor n between N_MIN and N_MAX (about 1.3 to 1.8 in the runs). A stale point (the last
point's solution kept) gives n near 0. On any bad point the script prints each reason, the failing
-1 for every figure, and exits 1.
Usage: python3 benches/post/headroom.py   (reads headroom.txt and stim.txt in $SIGNOFF_DIR, and
$SIGNOFF_TEMP for U_T)
"""

import math
import sys

import numpy as np

from common import emit, read_numbers, run_dir, temp_c

LEVELS = 7  # pairs of points: each level and the point 2% above it
FIGURES = ("va_min_v", "vsd_tail_min_v", "vsg1_min_v", "follower_gain_min")
N_MIN, N_MAX = 0.9, 3.0  # MP2's slope factor between two points; a MOSFET's is at least 1
K_B, Q_E = 1.380649e-23, 1.602176634e-19


def read_points(path):
    """[(current, V_A, V_G) or (current, None, None)] from the deck's lines, '#' lines skipped."""
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise SystemExit(f"{path}:{number}: not numbers: {line!r}")
        if len(values) == 3:
            points.append(tuple(values))
        elif len(values) == 1:
            points.append((values[0], None, None))  # the op left no solution
        else:
            raise SystemExit(f"{path}:{number}: expected current, V_A and V_G, found {line!r}")
    return points


def check_points(points, vdd, temp):
    """The reasons the points are not all converged operating points (empty when they are)."""
    if len(points) != 2 * LEVELS:
        return [f"{len(points)} points, expected {2 * LEVELS}"]
    bad = []
    for current, va, vg in points:
        if va is None:
            bad.append(f"no operating point at {current:g} A")
        elif not (math.isfinite(va) and math.isfinite(vg)):
            bad.append(f"V_A {va} V, V_G {vg} V at {current:g} A")
        elif not 0 < va < vg < vdd:
            bad.append(f"V_A {va:g} V, V_G {vg:g} V at {current:g} A: not 0 < V_A < V_G < VDD ({vdd:g} V)")
    if bad:
        return bad
    u_t = K_B * (temp + 273.15) / Q_E
    for (i1, _, g1), (i2, _, g2) in zip(points, points[1:]):
        if not i2 > i1:
            bad.append(f"currents {i1:g} and {i2:g} A out of order")
            continue
        n = (g1 - g2) / (u_t * math.log(i2 / i1))
        if not N_MIN <= n <= N_MAX:
            bad.append(f"V_G falls {1e3 * (g1 - g2):.4g} mV from {i1:g} to {i2:g} A: MP2's slope factor "
                       f"{n:.3g}, outside {N_MIN} to {N_MAX} (a stale or unconverged point)")
    return bad


def figures(points, vdd):
    _, va, vg = np.array(points, dtype=float).T
    gain = (vg[1::2] - vg[0::2]) / (va[1::2] - va[0::2])
    return {
        "va_min_v": float(va.min()),
        "vsd_tail_min_v": float((vdd - vg).min()),
        "vsg1_min_v": float((vg - va).min()),
        "follower_gain_min": float(gain.min()),
    }


def main():
    folder = run_dir()
    (vdd,) = read_numbers(folder / "stim.txt", 1)
    points = read_points(folder / "headroom.txt")
    bad = check_points(points, vdd, temp_c())
    if bad:
        for reason in bad:
            print(f"headroom: {reason}")
        for name in FIGURES:
            emit(name, -1.0)
        sys.exit(1)
    for name, value in figures(points, vdd).items():
        emit(name, value)


if __name__ == "__main__":
    main()
