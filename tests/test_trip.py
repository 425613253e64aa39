"""The trip bench's post script (benches/post/trip.py, design review R18) on small synthetic traces:
D's rest level, its value where O1 falls through VDD/2, and the failing -1 where O1 never falls or
is already low at rest."""

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "post"))

import trip  # noqa: E402

VDD = 1.8
T_RAMP = 25e-3
REST = 0.22
RATE = 0.2e3  # V/s, D's rise after T_RISE
T_RISE = 30e-3
TRIP = 0.45  # V, O1 falls (linearly over 0.1 ms around it) when D passes this


def traces(trip_at=TRIP, o1_rest=VDD):
    t = np.linspace(0.0, 50e-3, 5001)
    d = REST + RATE * np.clip(t - T_RISE, 0.0, None)
    d = np.minimum(d, VDD)
    o1 = np.where(t <= T_RAMP, o1_rest, VDD)
    over = (d - trip_at) / (RATE * 0.1e-3)  # O1 ramps from VDD to 0 while D rises by 20 mV past the trip
    o1 = np.where(t > T_RAMP, VDD * np.clip(0.5 - over, 0.0, 1.0), o1)
    return t, d, o1


def test_trip_is_d_where_o1_crosses_half_the_supply():
    t, d, o1 = traces()
    got = trip.channel_trip(t, d, o1, VDD, T_RAMP)
    assert got.reason == ""
    assert got.rest == pytest.approx(REST)
    assert got.trip == pytest.approx(TRIP, abs=1e-6)
    assert got.margin == pytest.approx(TRIP - REST, abs=1e-6)
    assert got.t_cross == pytest.approx(T_RISE + (TRIP - REST) / RATE, abs=1e-8)


def test_o1_that_never_falls_prints_the_failing_value():
    t, d, o1 = traces(trip_at=5.0)
    got = trip.channel_trip(t, d, o1, VDD, T_RAMP)
    assert got.trip == trip.NO_TRIP and got.margin == trip.NO_TRIP
    assert "never fell" in got.reason


def test_o1_low_at_rest_prints_the_failing_value():
    t, d, o1 = traces(o1_rest=0.5)
    got = trip.channel_trip(t, d, o1, VDD, T_RAMP)
    assert got.margin == trip.NO_TRIP and "rest window" in got.reason


def test_a_ramp_before_the_settling_is_refused():
    t, d, o1 = traces()
    with pytest.raises(SystemExit, match="settling"):
        trip.channel_trip(t, d, o1, VDD, 22e-3)
