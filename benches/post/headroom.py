"""Figures of the headroom bench (benches/headroom.sp): DC points of channel 0 from 80 pA to 10 nA.

  va_min_v            least V_A (design review R4: at least 0.25 V)
  vsd_tail_min_v      least V_SD of the tail MPB, VDD - V_G
  vsg1_min_v          least V_SG1 = V_G - V_A (at least 0.2 V)
  follower_gain_min   least dV_G/dV_A between each level and the point 2% above it (at least 0.97)
Usage: python3 benches/post/headroom.py   (reads headroom.txt and stim.txt in $SIGNOFF_DIR)
"""

import numpy as np

from common import emit, read_numbers, run_dir

LEVELS = 7  # pairs of points


def main():
    folder = run_dir()
    (vdd,) = read_numbers(folder / "stim.txt", 1)
    rows = read_numbers(folder / "headroom.txt", 3 * 2 * LEVELS)
    _, va, vg = np.array(rows).reshape(2 * LEVELS, 3).T
    gain = (vg[1::2] - vg[0::2]) / (va[1::2] - va[0::2])
    emit("va_min_v", float(va.min()))
    emit("vsd_tail_min_v", float((vdd - vg).min()))
    emit("vsg1_min_v", float((vg - va).min()))
    emit("follower_gain_min", float(gain.min()))


if __name__ == "__main__":
    main()
