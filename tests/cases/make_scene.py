"""Writes tests/cases/scene_10s.csv: a seeded 10 s illumination scene for LECTO's eight channels.

The scene is the model's long sequence (`make model`, model/scene.py): each channel's photocurrent as
a piecewise-linear curve between 100 pA and 10 nA. Each channel's background is a chain of
segments of 0.15 to 0.6 s, each one of
  static  the level held;
  step    the level jumps (1 us edge) by a contrast of 1.1 to 3, brighter or darker, then holds;
  ramp    the level moves linearly by at most a doubling (or halving) per second, the slow change
          that the specification's quiet row says raises no flag.
Over the backgrounds two bright bars cross the column, a moving edge: the first at 0.3 s from
channel 0 to 7 (15 ms between channels, contrast 2.5, 60 ms wide), the second at 5.5 s from channel
7 to 0 (25 ms between channels, contrast 1.6, 80 ms wide). A background step that would leave
100 pA to 10 nA is folded back into it (reflected in log), a ramp that would is turned round, and a
bar over a bright background stops at 10 nA.

Run: python3 tests/cases/make_scene.py   (rewrites scene_10s.csv; the same seed gives the same file)
"""

import math
from pathlib import Path

import numpy as np

SEED = 20261221
DURATION = 10.0  # s
CHANNELS = 8
I_MIN, I_MAX = 100e-12, 10e-9  # A
EDGE = 1e-6  # s, the edge of every step
SEGMENT = (0.15, 0.6)  # s, a background segment's length
CONTRAST = (1.1, 3.0)  # a step's ratio
RAMP_MAX = math.log(2.0)  # ln of the largest change per second of a ramp
# The moving edges: (start s, channel order, s between channels, contrast, width s).
BARS = [(0.30, list(range(CHANNELS)), 0.015, 2.5, 0.060),
        (5.50, list(reversed(range(CHANNELS))), 0.025, 1.6, 0.080)]
PATH = Path(__file__).resolve().parent / "scene_10s.csv"


def fold(level):
    """A level folded back into I_MIN..I_MAX (reflected in log)."""
    lo, hi = math.log(I_MIN), math.log(I_MAX)
    x = math.log(level)
    while not lo <= x <= hi:
        x = 2 * lo - x if x < lo else 2 * hi - x
    return math.exp(x)


def background(rng):
    """One channel's background: knots [(t, i)] and the segments [(kind, t0, t1)]."""
    level = math.exp(rng.uniform(math.log(150e-12), math.log(3e-9)))
    knots = [(0.0, level)]
    segments = []
    t = 0.0
    while t < DURATION:
        length = min(rng.uniform(*SEGMENT), DURATION - t)
        kind = rng.choice(["static", "step", "ramp"], p=[0.35, 0.35, 0.30])
        end = t + length
        if kind == "step" and t > 0.0:
            ratio = rng.uniform(*CONTRAST)
            if rng.random() < 0.4:
                ratio = 1.0 / ratio
            level = fold(level * ratio)
            knots.append((t + EDGE, level))
        elif kind == "ramp":
            rate = rng.uniform(-RAMP_MAX, RAMP_MAX)
            target = level * math.exp(rate * length)
            if not I_MIN <= target <= I_MAX:
                target = level * math.exp(-rate * length)
            level = target
        else:
            kind = "static"
        knots.append((end, level))
        segments.append((kind, t, end))
        t = end
    return knots, segments


def bar_factor(channel, t):
    """The moving edges' factor on a channel at time t (1 outside the bars, 1 us edges)."""
    factor = 1.0
    for start, order, pitch, contrast, width in BARS:
        t_on = start + order.index(channel) * pitch
        share = np.interp(t, [t_on, t_on + EDGE, t_on + width, t_on + width + EDGE], [0.0, 1.0, 1.0, 0.0])
        factor *= 1.0 + (contrast - 1.0) * share
    return factor


def scene(seed=SEED):
    """{channel: [(t, i)]} of the whole scene, and {channel: segments} of the backgrounds."""
    rng = np.random.default_rng(seed)
    out, kinds = {}, {}
    for k in range(CHANNELS):
        knots, segments = background(rng)
        bar_times = []
        for start, order, pitch, _, width in BARS:
            t_on = start + order.index(k) * pitch
            bar_times += [t_on, t_on + EDGE, t_on + width, t_on + width + EDGE]
        times = sorted(set([t for t, _ in knots] + bar_times))
        kt, ki = zip(*knots)
        curve = []
        for t in times:
            i = min(max(float(np.interp(t, kt, ki)) * bar_factor(k, t), I_MIN), I_MAX)
            curve.append((t, i))
        out[k], kinds[k] = curve, segments
    return out, kinds


def text(seed=SEED):
    curves, _ = scene(seed)
    lines = [
        f"# scene_10s.csv, written by tests/cases/make_scene.py (seed {seed}): LECTO's eight photocurrents over "
        f"{DURATION:g} s, steps, ramps and static stretches from 100 pA to 10 nA, with two moving bright edges",
        "# columns: channel, time in s, photocurrent in A; each channel's knots in time order, linear between knots",
        "channel,t_s,i_a",
    ]
    for k in range(CHANNELS):
        lines += [f"{k},{t:.9g},{i:.6g}" for t, i in curves[k]]
    return "\n".join(lines) + "\n"


def main():
    PATH.write_text(text())
    print(f"wrote {PATH}")


if __name__ == "__main__":
    main()
