"""The step bench's flag window (design review R13) on synthetic waveforms from tests/cases/.

The cases are written by tests/cases/make_cases.py: two channels, channel 0 stepped at 20 ms and
returned at 40 ms. A flag counts only before the return edge and only when it is the stepped
channel's own D and second inverter that raised it.
"""

import pytest

from meas.figures import channel_flag_time
from meas.wave import read_wrdata


def run(cases_dir, make_cases, name, channel=0, **kw):
    w = read_wrdata(cases_dir / name)
    return channel_flag_time(w["time"], w["flag"], [w["d0"], w["d1"]], [w["o2_0"], w["o2_1"]], channel,
                             make_cases.T_STEP, make_cases.CF_RETURN, make_cases.VDD,
                             make_cases.CF_D_TRIP, **kw)


def test_good_flag_counts(cases_dir, make_cases):
    got = run(cases_dir, make_cases, "flag_good.txt")
    edge = (make_cases.CF_CAUSE + make_cases.CF_EDGE + make_cases.CF_FLAG_DELAY
            + make_cases.CF_EDGE / 2 - make_cases.T_STEP)
    assert got.ok and got.reason == ""
    assert got.value == pytest.approx(edge, rel=1e-6)
    assert got.pulled_by == (0,)


def test_r13_flag_after_the_return_edge_fails(cases_dir, make_cases):
    got = run(cases_dir, make_cases, "flag_after_return.txt")
    assert not got.ok and got.value == 1.0
    assert "return edge" in got.reason
    assert got.pulled_by == ()


def test_r13_flag_after_the_return_edge_counted_with_a_longer_window(cases_dir, make_cases):
    """The same data pass when the window is wrongly stretched past the return: the window matters."""
    w = read_wrdata(cases_dir / "flag_after_return.txt")
    got = channel_flag_time(w["time"], w["flag"], [w["d0"], w["d1"]], [w["o2_0"], w["o2_1"]], 0,
                            make_cases.T_STEP, make_cases.CF_END, make_cases.VDD, make_cases.CF_D_TRIP)
    assert got.ok


def test_r13_flag_raised_by_another_channel_fails(cases_dir, make_cases):
    got = run(cases_dir, make_cases, "flag_other_channel.txt")
    assert not got.ok and got.value == 1.0
    assert "channel 0's D" in got.reason
    assert got.pulled_by == (1,)


def test_r13_the_other_channel_does_flag_its_own_step(cases_dir, make_cases):
    got = run(cases_dir, make_cases, "flag_other_channel.txt", channel=1)
    assert got.ok and got.pulled_by == (1,)


def test_own_o2_with_another_o2_high_fails(cases_dir, make_cases):
    """Both channels' inverters high: the flag is not the stepped channel's alone."""
    w = read_wrdata(cases_dir / "flag_good.txt")
    got = channel_flag_time(w["time"], w["flag"], [w["d0"], w["d0"]], [w["o2_0"], w["o2_0"]], 0,
                            make_cases.T_STEP, make_cases.CF_RETURN, make_cases.VDD, make_cases.CF_D_TRIP)
    assert not got.ok and "channel 1's second inverter" in got.reason
    assert got.pulled_by == (0, 1)


def test_own_o2_without_d_crossing_fails(cases_dir, make_cases):
    w = read_wrdata(cases_dir / "flag_good.txt")
    got = channel_flag_time(w["time"], w["flag"], [w["d1"], w["d1"]], [w["o2_0"], w["o2_1"]], 0,
                            make_cases.T_STEP, make_cases.CF_RETURN, make_cases.VDD, make_cases.CF_D_TRIP)
    assert not got.ok and "D stayed under" in got.reason


def test_flag_high_before_the_step_fails(cases_dir, make_cases):
    w = read_wrdata(cases_dir / "flag_good.txt")
    t = w["time"]
    flag = w["flag"].copy()
    flag[(t > make_cases.T_STEP - 0.5e-3) & (t < make_cases.T_STEP)] = make_cases.VDD
    got = channel_flag_time(t, flag, [w["d0"], w["d1"]], [w["o2_0"], w["o2_1"]], 0,
                            make_cases.T_STEP, make_cases.CF_RETURN, make_cases.VDD, make_cases.CF_D_TRIP)
    assert not got.ok and "before the step" in got.reason


def test_window_must_be_covered(cases_dir, make_cases):
    w = read_wrdata(cases_dir / "flag_good.txt")
    with pytest.raises(ValueError, match="do not cover"):
        channel_flag_time(w["time"], w["flag"], [w["d0"], w["d1"]], [w["o2_0"], w["o2_1"]], 0,
                          make_cases.T_STEP, make_cases.CF_END + 1e-3, make_cases.VDD, make_cases.CF_D_TRIP)
