"""Figures of the trip bench (benches/trip.sp, design review R18).

Every channel rests at 100 pA; from t_ramp a bench current source pushes a slow ramp into each
channel's D, which rises until the current-starved inverter's output O1 falls. Per channel, in
channel order, it prints:
  rest_v     D's mean over REST_SPAN before t_ramp (O1 must stay above VDD/2 there)
  trip_v     D at the first instant O1 falls through VDD/2 after t_ramp (interpolated)
  margin_v   trip_v - rest_v (row trip_margin, at least 0.15 V)
A channel whose O1 never falls by the end of the ramp, or is not above VDD/2 throughout the rest
window, prints the failing NO_TRIP for trip_v and margin_v, with the reason in the log.
Usage: python3 benches/post/trip.py   (reads trip.dat and stim.txt in $SIGNOFF_DIR)
"""

from typing import NamedTuple

import numpy as np

from common import CHANNELS, channel_path, emit, read_numbers, read_wrdata, run_dir
from steps import mean_between

SETTLE = 20e-3  # s, the least settling at 100 pA before the rest window
REST_SPAN = 5e-3  # s, D's rest level is its mean over this span before the ramp
NO_TRIP = -1.0  # V, the failing trip_v and margin_v


class Trip(NamedTuple):
    rest: float  # V
    trip: float  # V, or NO_TRIP
    margin: float  # V, or NO_TRIP
    reason: str  # empty when the trip was found
    t_cross: float  # s, when O1 fell through VDD/2, or 0 when it did not


def channel_trip(t, d, o1, vdd, t_ramp):
    """D's rest level, its value where O1 first falls through vdd/2 after t_ramp, and the margin."""
    if t_ramp - REST_SPAN < SETTLE:
        raise SystemExit(f"the ramp starts at {t_ramp * 1e3:g} ms: the rest window needs "
                         f"{SETTLE * 1e3:g} ms of settling and {REST_SPAN * 1e3:g} ms of rest before it")
    rest = mean_between(t, d, t_ramp - REST_SPAN, t_ramp)
    level = vdd / 2
    window = (t >= t_ramp - REST_SPAN) & (t <= t_ramp)
    if (o1[window] <= level).any():
        low = float(o1[window].min())
        return Trip(rest, NO_TRIP, NO_TRIP,
                    f"O1 down to {low:.4g} V in the rest window: D rests at or over the trip", 0.0)
    after = np.flatnonzero(t > t_ramp)
    below = after[o1[after] < level]
    if not below.size:
        return Trip(rest, NO_TRIP, NO_TRIP,
                    f"O1 never fell through VDD/2 by {t[-1] * 1e3:.4g} ms "
                    f"(D reached {float(d[after].max()):.4g} V)", 0.0)
    k = int(below[0])  # o1[k - 1] >= level > o1[k], with k - 1 at or before t_ramp at worst
    t_cross = t[k - 1] + (level - o1[k - 1]) * (t[k] - t[k - 1]) / (o1[k] - o1[k - 1])
    trip = float(np.interp(t_cross, t, d))
    return Trip(rest, trip, trip - rest, "", float(t_cross))


def main():
    folder = run_dir()
    vdd, t_ramp, t_end, i_ramp = read_numbers(folder / "stim.txt", 4)
    w = read_wrdata(folder / "trip.dat")
    t = w["time"]
    if t[-1] < t_end * (1 - 1e-6):
        raise SystemExit(f"trip.dat ends at {t[-1] * 1e3:.4g} ms, before the ramp's end at "
                         f"{t_end * 1e3:.4g} ms")
    for k in range(CHANNELS):
        path = channel_path(k)
        got = channel_trip(t, w[f"{path}.xc.d"], w[f"{path}.xc.o1"], vdd, t_ramp)
        ramp = i_ramp * (got.t_cross - t_ramp) / (t_end - t_ramp)
        note = got.reason or (f"O1 fell at {got.t_cross * 1e3:.3f} ms with D at {got.trip:.4f} V, "
                              f"{ramp * 1e12:.0f} pA into D")
        print(f"# channel {k}: D rests at {got.rest:.4f} V; {note}")
        emit("rest_v", got.rest)
        emit("trip_v", got.trip)
        emit("margin_v", got.margin)


if __name__ == "__main__":
    main()
