"""Figures on synthetic waveforms with known answers."""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from meas.figures import (
    false_flag,
    flag_time,
    flag_width,
    format_figure,
    o_r,
    phase_margin,
    rest_offset,
    rise_time,
    slope_factor,
    thermal_voltage,
    undershoots,
)

VDD = 1.8
T_STEP = 20e-3
K_OVER_Q = 1.380649e-23 / 1.602176634e-19  # V/K


# ---------------------------------------------------------------- waveforms


def pulse(t, rise_at, width, edge=1e-6, vdd=VDD):
    """A trapezoid FLAG pulse: starts rising at rise_at, falls width later."""
    fall = rise_at + width
    return vdd * np.interp(t, [rise_at, rise_at + edge, fall, fall + edge], [0, 1, 1, 0])


def flag_grid(*corners, t_end=80e-3, points=8001):
    """A uniform grid plus the exact corners of the pulses."""
    return np.unique(np.concatenate((np.linspace(0, t_end, points), corners)))


def first_order(t, t_step, tau, rest, change):
    after = np.clip(t - t_step, 0, None)
    return rest + change * (1 - np.exp(-after / tau))


def second_order(t, t_step, zeta, omega, rest, change):
    """Unit-step response of omega^2/(s^2 + 2 zeta omega s + omega^2), scaled."""
    x = np.clip(t - t_step, 0, None)
    wd = omega * math.sqrt(1 - zeta**2)
    phi = math.acos(zeta)
    unit = 1 - np.exp(-zeta * omega * x) * np.sin(wd * x + phi) / math.sqrt(1 - zeta**2)
    return rest + change * unit


def lobes_over(zeta, band):
    """Number of ringing lobes of the second-order step whose height exceeds band."""
    ratio = math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    count, k = 0, 1
    while ratio**k > band:
        count, k = count + 1, k + 1
    return count


# ---------------------------------------------------------------- flag_time


def test_flag_time_known_edge():
    t = flag_grid(25e-3, 25e-3 + 1e-6)
    got = flag_time(t, pulse(t, 25e-3, 0.2e-3), T_STEP, VDD)
    assert got.ok and got.reason == ""
    assert got.value == pytest.approx(5e-3 + 0.5e-6, rel=1e-9)


def test_flag_time_interpolates_between_samples():
    t = np.array([0, 19e-3, 20e-3, 21e-3, 22e-3, 23e-3])
    flag = np.array([0, 0, 0, 0.3, 1.5, 1.8])
    got = flag_time(t, flag, T_STEP, VDD)
    assert got.value == pytest.approx(1e-3 + 0.5e-3, rel=1e-12)


def test_r6_flag_high_before_step_fails():
    """R6: FLAG must be low for 1 ms before the step, else the failing number."""
    t = flag_grid(19.5e-3, 19.7e-3, 25e-3)
    flag = pulse(t, 19.5e-3, 0.2e-3) + pulse(t, 25e-3, 0.2e-3)
    got = flag_time(t, flag, T_STEP, VDD)
    assert not got.ok and got.value == 1.0
    assert "before the step" in got.reason


def test_flag_high_at_the_step_instant_fails():
    t = np.array([0, 19.5e-3, 20e-3, 20.5e-3, 21e-3])
    flag = np.array([0, 0, 1.8, 1.8, 1.8])
    assert flag_time(t, flag, T_STEP, VDD).value == 1.0


def test_flag_high_long_before_the_window_is_fine():
    t = flag_grid(5e-3, 25e-3)
    flag = pulse(t, 5e-3, 1e-3) + pulse(t, 25e-3, 0.2e-3)
    assert flag_time(t, flag, T_STEP, VDD).ok


def test_r6_missing_flag_gives_failing_number_not_nan():
    """R6: a missing flag prints a failing number, never NaN."""
    t = np.linspace(0, 60e-3, 601)
    got = flag_time(t, np.zeros_like(t), T_STEP, VDD)
    assert not got.ok and math.isfinite(got.value) and got.value == 1.0
    assert got.value > 20e-3
    assert "no FLAG rise" in got.reason
    assert flag_time(t, np.zeros_like(t), T_STEP, VDD, missing=7.0).value == 7.0


def test_flag_time_needs_data_around_the_step():
    t = np.linspace(19.5e-3, 40e-3, 100)
    with pytest.raises(ValueError, match="do not cover"):
        flag_time(t, np.zeros_like(t), T_STEP, VDD)
    t = np.linspace(0, 20e-3, 100)
    with pytest.raises(ValueError, match="do not cover"):
        flag_time(t, np.zeros_like(t), T_STEP, VDD)


# ---------------------------------------------------------------- flag_width


def test_flag_width_known_pulse():
    t = flag_grid(25e-3, 25e-3 + 1e-6, 25.2e-3, 25.2e-3 + 1e-6)
    got = flag_width(t, pulse(t, 25e-3, 0.2e-3), VDD, T_STEP)
    assert got.value == pytest.approx(0.2e-3, rel=1e-9) and not got.open


def test_flag_width_takes_the_first_pulse_after_t_from():
    t = flag_grid(10e-3, 25e-3, 30e-3)
    flag = pulse(t, 10e-3, 1e-3) + pulse(t, 25e-3, 0.1e-3) + pulse(t, 30e-3, 2e-3)
    assert flag_width(t, flag, VDD, T_STEP).value == pytest.approx(0.1e-3, rel=1e-6)


def test_flag_width_none_and_open():
    t = np.linspace(0, 60e-3, 601)
    none = flag_width(t, np.zeros_like(t), VDD, T_STEP)
    assert none.value == 0.0 and not none.open
    stuck = flag_width(t, np.where(t >= 30e-3, VDD, 0.0), VDD, T_STEP)
    assert stuck.open and "still high" in stuck.reason
    assert stuck.value == pytest.approx(60e-3 - 29.95e-3, rel=1e-9)


# ---------------------------------------------------------------- false_flag


def test_quiet_flag_is_no_false_flag():
    t = np.linspace(0, 80e-3, 801)
    assert false_flag(t, np.zeros_like(t), VDD) is False


def test_r6_flag_stuck_high_is_a_false_flag():
    """R6: a FLAG stuck high (no rising edge in the window) must count."""
    t = np.linspace(0, 80e-3, 801)
    assert false_flag(t, np.full_like(t, VDD), VDD) is True


def test_one_high_sample_in_the_window_is_a_false_flag():
    t = np.linspace(0, 80e-3, 801)
    flag = np.zeros_like(t)
    flag[500] = 1.0  # t = 50 ms, just above vdd/2
    assert false_flag(t, flag, VDD) is True


def test_flags_outside_the_window_do_not_count():
    t = flag_grid(5e-3, 72e-3)
    flag = pulse(t, 5e-3, 1e-3) + pulse(t, 72e-3, 1e-3)
    assert false_flag(t, flag, VDD) is False


def test_false_flag_needs_the_whole_window():
    t = np.linspace(0, 60e-3, 601)
    with pytest.raises(ValueError, match="do not cover"):
        false_flag(t, np.zeros_like(t), VDD)


# ---------------------------------------------------------------- rise_time


@pytest.mark.parametrize("change", [0.05, -0.05])
def test_rise_time_first_order(change):
    tau = 1e-3
    t = np.linspace(0, T_STEP + 20 * tau, 40001)
    v = first_order(t, T_STEP, tau, 0.9, change)
    got = rise_time(t, v, T_STEP)
    assert got.ok
    assert got.value == pytest.approx(tau * math.log(10), rel=1e-4)
    assert got.peak == pytest.approx(change, rel=1e-6)
    assert got.baseline == pytest.approx(0.9, abs=1e-12)


def test_rise_time_second_order_to_the_overshoot_peak():
    zeta, omega, change = 0.5, 2 * math.pi * 1e3, -0.04
    t = np.linspace(0, T_STEP + 10e-3, 300001)
    v = second_order(t, T_STEP, zeta, omega, 0.8, change)
    got = rise_time(t, v, T_STEP)
    peak = change * (1 + math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)))
    assert got.peak == pytest.approx(peak, rel=1e-6)

    def short_of_90(x):
        return abs(second_order(T_STEP + x, T_STEP, zeta, omega, 0.8, change) - 0.8) - 0.9 * abs(peak)

    t_peak = math.pi / (omega * math.sqrt(1 - zeta**2))
    assert got.value == pytest.approx(brentq(short_of_90, 1e-9, t_peak), rel=1e-4)


def test_rise_time_baseline_is_the_mean_before_the_step():
    t = np.linspace(0, 40e-3, 4001)
    wiggle = 1e-3 * np.sin(2 * math.pi * t / 1e-4)  # whole periods in the window
    v = first_order(t, T_STEP, 1e-3, 0.9, -0.05) + np.where(t < T_STEP, wiggle, 0)
    got = rise_time(t, v, T_STEP)
    assert got.baseline == pytest.approx(0.9, abs=2e-5)


def test_rise_time_of_a_flat_response_fails():
    t = np.linspace(0, 40e-3, 401)
    got = rise_time(t, np.full_like(t, 0.9), T_STEP)
    assert not got.ok and got.value == 1.0 and got.peak == 0.0


# ---------------------------------------------------------------- undershoots


def test_monotone_settling_has_no_undershoot():
    t = np.linspace(0, T_STEP + 30e-3, 20001)
    for change in (0.05, -0.05):
        got = undershoots(t, first_order(t, T_STEP, 1e-3, 0.9, change), T_STEP)
        assert got.count == 0 and got.reason == ""


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7, 0.8, 0.9])
@pytest.mark.parametrize("change", [0.1, -0.1])
def test_second_order_ringing_counts_every_lobe(zeta, change):
    omega = 2 * math.pi * 1e3
    t = np.linspace(0, T_STEP + 40e-3, 60001)
    v = second_order(t, T_STEP, zeta, omega, 0.7, change)
    got = undershoots(t, v, T_STEP)
    assert got.count == lobes_over(zeta, 0.01)
    assert got.reason == ""


def test_known_lobe_counts():
    assert [lobes_over(z, 0.01) for z in (0.3, 0.5, 0.7, 0.8, 0.9)] == [4, 2, 1, 1, 0]


def test_one_undershoot_that_returns_counts_one():
    """Node A falls past its final value by 5% of the change once, then returns."""
    t = np.linspace(0, T_STEP + 30e-3, 30001)
    x = np.clip(t - T_STEP, 0, None)
    change = -0.1
    dip = 0.05 * np.exp(-((x - 2e-3) / 0.5e-3) ** 2)
    v = 0.7 + change * (1 - np.exp(-x / 0.3e-3) + dip * (x > 0))
    assert undershoots(t, v, T_STEP).count == 1


def test_undershoot_open_at_the_end_is_reported():
    """Light damping, the record cut at a lobe: the count stands, the reason says so."""
    t = np.linspace(0, T_STEP + 10.5e-3, 20001)
    v = second_order(t, T_STEP, 0.05, 2 * math.pi * 1e3, 0.7, -0.1)
    got = undershoots(t, v, T_STEP)
    assert got.count >= 15
    assert "not settled" in got.reason


def test_no_change_gives_zero_with_reason():
    t = np.linspace(0, 40e-3, 401)
    got = undershoots(t, np.full_like(t, 0.7), T_STEP)
    assert got.count == 0 and got.reason


# ---------------------------------------------------------------- phase margin


def two_pole(f, a0, f1, f2):
    s = 1j * f
    return a0 / ((1 + s / f1) * (1 + s / f2))


def closed_form_pm(a0, f1, f2):
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1**2 + 1 / f2**2, 1 - a0**2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(fc / f1) + math.atan(fc / f2)), fc


@pytest.mark.parametrize("a0, f1, f2", [
    (1000, 10, 1e5),  # node-A-dominant, PM about 85 degrees
    (1000, 10, 3e4),
    (1e4, 1, 5e3),  # near 45 degrees
    (300, 100, 1e4),  # PM under 40 degrees
])
def test_phase_margin_of_a_two_pole_loop(a0, f1, f2):
    f = np.logspace(-2, 8, 201)  # 20 points a decade
    got = phase_margin(f, two_pole(f, a0, f1, f2))
    pm, fc = closed_form_pm(a0, f1, f2)
    assert got.reason == ""
    assert got.pm_deg == pytest.approx(pm, abs=0.5)
    assert got.fc_hz == pytest.approx(fc, rel=0.01)


def test_phase_is_unwrapped_past_minus_180():
    """A three-pole loop crossing unity with phase below -180 has a negative PM."""
    f = np.logspace(0, 7, 141)
    t_loop = 1e4 / ((1 + 1j * f / 10) * (1 + 1j * f / 1e3) * (1 + 1j * f / 2e3))
    got = phase_margin(f, t_loop)
    assert got.pm_deg < 0 and got.reason == ""


def test_loop_that_never_crosses_unity_fails():
    f = np.logspace(0, 4, 81)
    low = phase_margin(f, two_pole(f, 0.5, 10, 1e3))
    assert low.pm_deg == -1.0 and low.fc_hz == 0.0 and low.reason
    high = phase_margin(f, two_pole(f, 1e6, 1e3, 1e6))
    assert high.pm_deg == -1.0 and "stays at or above 1" in high.reason


def test_wrong_sign_loop_fails():
    f = np.logspace(-2, 8, 201)
    got = phase_margin(f, -two_pole(f, 1000, 10, 1e5))
    assert got.pm_deg == -1.0 and "Re T" in got.reason


def test_phase_margin_refuses_bad_frequencies():
    with pytest.raises(ValueError):
        phase_margin([10, 1, 100], [10, 5, 0.1])
    with pytest.raises(ValueError):
        phase_margin([1, 10], [10, np.nan])


# ---------------------------------------------------------------- device figures


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(K_OVER_Q * 300.15, rel=1e-12)
    assert thermal_voltage(0) == pytest.approx(0.0235384, rel=1e-5)


@pytest.mark.parametrize("n, temp_c", [(1.0, 27), (1.35, 0), (1.5, 70)])
def test_slope_factor_of_an_ideal_diode(n, temp_c):
    i = np.logspace(np.log10(80e-12), np.log10(160e-12), 9)
    v = 0.5 + n * K_OVER_Q * (temp_c + 273.15) * np.log(i / 1e-12)
    assert slope_factor(v, i, temp_c) == pytest.approx(n, rel=1e-9)


def test_slope_factor_refuses_unusable_data():
    with pytest.raises(ValueError):
        slope_factor([0.5], [1e-10], 27)
    with pytest.raises(ValueError):
        slope_factor([0.5, 0.6], [1e-10, -1e-10], 27)
    with pytest.raises(ValueError, match="V_GS"):
        slope_factor([-0.5, -0.6], [1e-10, 2e-10], 27)


def test_o_r_of_known_numbers():
    u_t = K_OVER_Q * 300.15
    expected = 0.025 / (1.3 * u_t * math.log(2))
    assert o_r(-0.025, 1.3, 27, 160e-12, 80e-12) == pytest.approx(expected, rel=1e-12)
    assert o_r(-0.025, 1.3, 27, 160e-12, 80e-12) == pytest.approx(1.07265, abs=1e-4)
    with pytest.raises(ValueError):
        o_r(-0.025, 1.3, 27, 80e-12, 80e-12)


def test_rest_offset():
    assert rest_offset(100e-12, 112.5e-12) == pytest.approx(0.125)
    assert rest_offset(-100e-12, -90e-12) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        rest_offset(0.0, 1e-12)


# ---------------------------------------------------------------- printing


def test_format_figure():
    assert format_figure("flag_ms", 12.3456789) == "flag_ms = 12.3457"
    assert format_figure("iq_ua", 1.5e-12) == "iq_ua = 1.5e-12"
    assert format_figure("false_flags", 0) == "false_flags = 0"
    assert format_figure("pm_deg", -1.0) == "pm_deg = -1"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_format_figure_refuses_non_finite(value):
    with pytest.raises(ValueError):
        format_figure("flag_ms", value)


@pytest.mark.parametrize("name", ["", "flag ms", "a=b", "1st"])
def test_format_figure_refuses_bad_names(name):
    with pytest.raises(ValueError):
        format_figure(name, 1.0)


# ---------------------------------------------------------------- unusable input


@pytest.mark.parametrize("t, y, message", [
    ([0.0], [0.0], "at least 2"),
    ([0, 2e-3, 1e-3, 3e-3], [0, 0, 0, 0], "backwards"),
    ([0, 1e-3, 2e-3], [0, math.nan, 0], "NaN"),
    ([0, 1e-3, 2e-3], [0, 0], "samples"),
])
def test_unusable_waveforms_raise(t, y, message):
    for call in (lambda: flag_time(t, y, 1e-3, VDD, low_before=0),
                 lambda: rise_time(t, y, 1e-3),
                 lambda: undershoots(t, y, 1e-3),
                 lambda: flag_width(t, y, VDD, 0.0),
                 lambda: false_flag(t, y, VDD, 0.0, 1e-3)):
        with pytest.raises(ValueError, match=message):
            call()
