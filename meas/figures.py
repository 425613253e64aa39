"""Figures of merit that the LECTO benches compute from their waveforms.

Every time is in seconds, every voltage in volts, every current in amperes;
benches convert for printing. Waveforms are numpy-compatible sequences of
samples with a time base that never decreases.

No function returns NaN. Where a figure cannot be found in usable data, it
returns the failing value given in its docstring, with the reason. Where the
data itself is unusable (too short, time going backwards, NaN or inf,
lengths that differ, a window the data does not cover) it raises ValueError.
"""

import math
import re
from typing import NamedTuple

import numpy as np

BOLTZMANN = 1.380649e-23  # J/K, exact in the SI
CHARGE = 1.602176634e-19  # C, exact in the SI
ZERO_CELSIUS = 273.15  # K

# Share of a record used for a mean level: the baseline before a step, the
# final value at the end.
LEVEL_WINDOW = 0.05


class FlagTime(NamedTuple):
    value: float  # s from the step to the FLAG edge, or the failing value
    ok: bool
    reason: str  # empty when ok


class ChannelFlag(NamedTuple):
    value: float  # s from the step to the FLAG edge, or the failing value
    ok: bool
    reason: str  # empty when ok
    pulled_by: tuple  # channels whose o2 rose above vdd/2 between the step and the return edge


class FlagWidth(NamedTuple):
    value: float  # s
    open: bool  # True when FLAG is still high at the end of the data
    reason: str


class RiseTime(NamedTuple):
    value: float  # s, T_R, or the failing value
    peak: float  # V, peak excursion from the baseline, sign kept
    baseline: float  # V
    ok: bool
    reason: str


class Undershoots(NamedTuple):
    count: int
    reason: str  # empty when the count is a clean reading


class PhaseMargin(NamedTuple):
    pm_deg: float  # degrees, or -1.0 when there is no unity crossing
    fc_hz: float  # unity-gain frequency, or 0.0 when there is none
    reason: str


# ---------------------------------------------------------------- flags


def flag_time(t, flag, t_step, vdd, low_before=1e-3, missing=1.0):
    """Time from a photocurrent step to the FLAG edge.

    Definition: the time from t_step to the first crossing of vdd/2 by FLAG
    after t_step (linear interpolation between the sample before and the
    first sample with FLAG > vdd/2). Before that, FLAG must be below vdd/2 at
    every sample in [t_step - low_before, t_step] (and at both ends of that
    window, interpolated).

    Returns FlagTime(value, ok, reason). The failing value `missing`
    (default 1.0 s, far over a 20 ms limit) comes back with ok False when
    FLAG was high in the window before the step, or when it never rises by
    the end of the data.

    Raises ValueError when the data do not cover the window before the step
    or end before the step.
    """
    t, (flag,) = _trace(t, flag)
    _check_positive("vdd", vdd)
    _check_finite("missing", missing)
    if low_before < 0:
        raise ValueError(f"low_before must be at least 0, got {low_before}")
    if t[0] > t_step - low_before or t[-1] <= t_step:
        raise ValueError(
            f"data {t[0]:.6g} to {t[-1]:.6g} s do not cover "
            f"[{t_step - low_before:.6g} s, after {t_step:.6g} s]")
    level = vdd / 2
    wt, wf = _segment(t, flag, t_step - low_before, t_step)
    high = wf >= level
    if high.any():
        k = int(np.argmax(high))
        return FlagTime(float(missing), False,
                        f"FLAG at {wf[k]:.4g} V (not below vdd/2) at t = {wt[k]:.6g} s, "
                        f"within {low_before:.3g} s before the step")
    at, af = _segment(t, flag, t_step, t[-1])
    above = af > level
    if not above.any():
        return FlagTime(float(missing), False,
                        f"no FLAG rise above vdd/2 from {t_step:.6g} s to the end "
                        f"of the data at {t[-1]:.6g} s")
    k = int(np.argmax(above))  # k >= 1: the first point is below the level
    edge = _crossing(at[k - 1], af[k - 1], at[k], af[k], level)
    return FlagTime(float(edge - t_step), True, "")


def channel_flag_time(t, flag, d, o2, channel, t_step, t_return, vdd, d_trip,
                      low_before=1e-3, lag=0.1e-3, missing=1.0):
    """Time from a step in one channel to the FLAG edge that this channel raised.

    d and o2 are sequences of waveforms, one per channel of the column:
    each channel's comparator node D and its second inverter's output, on
    the time base t. `channel` is the index of the stepped channel.

    Definition (design review R13): FLAG must be below vdd/2 at every
    sample in [t_step - low_before, t_step]. t_f is the first crossing of
    vdd/2 by FLAG in (t_step, t_return), interpolated: a FLAG that rises
    only at or after the return edge does not count. The flag counts only
    if, within [t_step, t_f + lag] (lag allows for sampling; in the circuit
    o2 leads FLAG by the pull-down, the line and the Schmitt trigger), the
    stepped channel's D rose above d_trip and its o2 above vdd/2, and no
    other channel's o2 was above vdd/2 at any sample of
    [t_step - low_before, t_f + lag]. The value is t_f - t_step.

    pulled_by lists every channel whose o2 was above vdd/2 at some sample
    of [t_step, t_return], whatever the verdict: the channels that pulled
    LINE in that step.

    Returns ChannelFlag(value, ok, reason, pulled_by); otherwise the failing
    value `missing` (default 1.0 s) with ok False and the reason.
    Raises ValueError when the data do not cover [t_step - low_before,
    t_return], or the waveforms do not match the time base.
    """
    t, (flag,) = _trace(t, flag)
    d = [_trace(t, y)[1][0] for y in d]
    o2 = [_trace(t, y)[1][0] for y in o2]
    if len(d) != len(o2) or not 0 <= channel < len(d):
        raise ValueError(f"{len(d)} D and {len(o2)} o2 waveforms for channel {channel}")
    _check_positive("vdd", vdd)
    _check_finite("missing", missing)
    if not t_step < t_return:
        raise ValueError(f"the return edge {t_return:.6g} s is not after the step {t_step:.6g} s")
    if t[0] > t_step - low_before or t[-1] < t_return:
        raise ValueError(
            f"data {t[0]:.6g} to {t[-1]:.6g} s do not cover "
            f"[{t_step - low_before:.6g} s, {t_return:.6g} s]")
    level = vdd / 2
    pulled_by = tuple(k for k, y in enumerate(o2)
                      if (_segment(t, y, t_step, t_return)[1] > level).any())

    def fail(reason):
        return ChannelFlag(float(missing), False, reason, pulled_by)

    wt, wf = _segment(t, flag, t_step - low_before, t_step)
    high = wf >= level
    if high.any():
        k = int(np.argmax(high))
        return fail(f"FLAG at {wf[k]:.4g} V (not below vdd/2) at t = {wt[k]:.6g} s, "
                    f"within {low_before:.3g} s before the step")
    at, af = _segment(t, flag, t_step, t_return)
    above = af > level
    if not above.any():
        return fail(f"no FLAG rise above vdd/2 from the step at {t_step:.6g} s to the "
                    f"return edge at {t_return:.6g} s")
    k = int(np.argmax(above))
    t_f = _crossing(at[k - 1], af[k - 1], at[k], af[k], level)
    t_end = min(t_f + lag, t[-1])
    if not (_segment(t, d[channel], t_step, t_end)[1] > d_trip).any():
        return fail(f"FLAG rose at {t_f:.6g} s, but channel {channel}'s D stayed under "
                    f"{d_trip:.4g} V from the step to then")
    if not (_segment(t, o2[channel], t_step, t_end)[1] > level).any():
        return fail(f"FLAG rose at {t_f:.6g} s, but channel {channel}'s second inverter "
                    f"stayed under vdd/2 from the step to then")
    for j, y in enumerate(o2):
        if j != channel and (_segment(t, y, t_step - low_before, t_end)[1] > level).any():
            return fail(f"FLAG rose at {t_f:.6g} s with channel {j}'s second inverter above "
                        f"vdd/2: the flag is not channel {channel}'s alone")
    return ChannelFlag(float(t_f - t_step), True, "", pulled_by)


def own_flag_time(t, d, o2, t_step, t_end, vdd, d_trip, low_before=1e-3, missing=1.0):
    """Time from a step to one channel's own second inverter rising, where every channel steps at once.

    LINE and FLAG are shared, so a step of every channel at once is judged channel by channel on its
    own comparator (design review R19). Definition: o2 must be below vdd/2 at every sample in
    [t_step - low_before, t_step]; t_f is the first crossing of vdd/2 by o2 in (t_step, t_end],
    interpolated. It counts only if the channel's D rose above d_trip within [t_step, t_f]. The value
    is t_f - t_step.

    Returns FlagTime(value, ok, reason); otherwise the failing value `missing` (default 1.0 s) with
    ok False and the reason. Raises ValueError when the data do not cover [t_step - low_before, t_end]
    or the waveforms do not match the time base.
    """
    t, (d, o2) = _trace(t, d, o2)
    _check_positive("vdd", vdd)
    _check_finite("missing", missing)
    if not t_step < t_end:
        raise ValueError(f"the window's end {t_end:.6g} s is not after the step {t_step:.6g} s")
    if t[0] > t_step - low_before or t[-1] < t_end:
        raise ValueError(
            f"data {t[0]:.6g} to {t[-1]:.6g} s do not cover "
            f"[{t_step - low_before:.6g} s, {t_end:.6g} s]")
    level = vdd / 2
    wt, wo = _segment(t, o2, t_step - low_before, t_step)
    high = wo >= level
    if high.any():
        k = int(np.argmax(high))
        return FlagTime(float(missing), False,
                        f"O2 at {wo[k]:.4g} V (not below vdd/2) at t = {wt[k]:.6g} s, "
                        f"within {low_before:.3g} s before the step")
    at, ao = _segment(t, o2, t_step, t_end)
    above = ao > level
    if not above.any():
        return FlagTime(float(missing), False,
                        f"O2 never above vdd/2 from the step at {t_step:.6g} s to {t_end:.6g} s")
    k = int(np.argmax(above))
    t_f = _crossing(at[k - 1], ao[k - 1], at[k], ao[k], level)
    if not (_segment(t, d, t_step, t_f)[1] > d_trip).any():
        return FlagTime(float(missing), False,
                        f"O2 rose at {t_f:.6g} s, but D stayed under {d_trip:.4g} V from the step to then")
    return FlagTime(float(t_f - t_step), True, "")


def flag_width(t, flag, vdd, t_from):
    """Width of the first FLAG pulse after t_from.

    Definition: the duration of the first interval at or after t_from in
    which FLAG > vdd/2, its edges interpolated at vdd/2. A pulse already high
    at t_from counts from t_from.

    Returns FlagWidth(value, open, reason): value 0.0 when FLAG never rises
    after t_from; when FLAG is still high at the end of the data, the width
    runs to the end of the data and open is True.
    """
    t, (flag,) = _trace(t, flag)
    _check_positive("vdd", vdd)
    if not t[0] <= t_from < t[-1]:
        raise ValueError(f"t_from = {t_from:.6g} s is outside the data {t[0]:.6g} to {t[-1]:.6g} s")
    st, sf = _segment(t, flag, t_from, t[-1])
    pulses = _intervals_above(st, sf, vdd / 2)
    if not pulses:
        return FlagWidth(0.0, False, f"FLAG never above vdd/2 after {t_from:.6g} s")
    start, end, still_high = pulses[0]
    reason = "FLAG still high at the end of the data" if still_high else ""
    return FlagWidth(float(end - start), still_high, reason)


def false_flag(t, flag, vdd, t0=20e-3, t1=70e-3):
    """True if FLAG is high at any moment of the quiet window.

    Definition: True when any sample with t0 <= t <= t1 (and the values
    interpolated at t0 and t1) has FLAG > vdd/2. A FLAG stuck high counts,
    not only rising edges.

    Raises ValueError when the data do not cover [t0, t1].
    """
    t, (flag,) = _trace(t, flag)
    _check_positive("vdd", vdd)
    if not t0 < t1:
        raise ValueError(f"the quiet window needs t0 < t1, got {t0} and {t1}")
    if t[0] > t0 or t[-1] < t1:
        raise ValueError(
            f"data {t[0]:.6g} to {t[-1]:.6g} s do not cover the quiet window "
            f"{t0:.6g} to {t1:.6g} s")
    _, wf = _segment(t, flag, t0, t1)
    return bool((wf > vdd / 2).any())


# ---------------------------------------------------------------- step response


def rise_time(t, v, t_step, missing=1.0):
    """T_R: time from the step to the output reaching 90% of its peak excursion.

    Definition (the specification's T_R, read at node A):
      baseline  = time-mean of v over the last 5% of the time before t_step
                  (the last sample before t_step when that span holds fewer
                  than two samples);
      excursion = v - baseline;
      peak      = the excursion of largest magnitude after t_step, sign kept
                  (node A falls on a brighter step, so its peak is negative);
      T_R       = the first time after t_step at which the excursion, in the
                  peak's direction, reaches 0.9*|peak|, interpolated, minus
                  t_step.

    Returns RiseTime(value, peak, baseline, ok, reason). When v does not move
    after the step (peak 0), value is the failing value `missing` (1.0 s)
    with ok False.
    """
    t, (v,) = _trace(t, v)
    _check_finite("missing", missing)
    baseline = _baseline(t, v, t_step)
    st, sv = _after(t, v, t_step)
    excursion = sv - baseline
    k_peak = int(np.argmax(np.abs(excursion)))
    peak = float(excursion[k_peak])
    if peak == 0.0:
        return RiseTime(float(missing), 0.0, baseline, False, "no excursion after the step")
    along = math.copysign(1.0, peak) * excursion
    target = 0.9 * abs(peak)
    k = int(np.argmax(along >= target))
    if k == 0:
        return RiseTime(0.0, peak, baseline, True, "")
    reach = _crossing(st[k - 1], along[k - 1], st[k], along[k], target)
    return RiseTime(float(reach - t_step), peak, baseline, True, "")


def undershoots(t, v, t_step, band=0.01):
    """Count the excursions past the final value after a step.

    Definition:
      final    = time-mean of v over the last 5% of the record;
      baseline = as in rise_time; change = final - baseline;
      after the first time v reaches the final value (moving in the
      direction of the change), count each contiguous interval in which
      |v - final| > band*|change|, on either side: ringing counts every
      lobe. A monotone first-order settling gives 0; one undershoot that
      returns gives 1.

    Returns Undershoots(count, reason). When v never reaches the final value
    after the step, or does not change, the count is 0 and the reason says
    so; when the record ends outside the band, the count stands and the
    reason says the record has not settled.
    """
    t, (v,) = _trace(t, v)
    if not 0 < band < 1:
        raise ValueError(f"band must be between 0 and 1, got {band}")
    baseline = _baseline(t, v, t_step)
    final = _window_mean(t, v, t[-1] - LEVEL_WINDOW * (t[-1] - t[0]), t[-1])
    change = final - baseline
    if change == 0.0:
        return Undershoots(0, "no change between the baseline and the final value")
    st, sv = _after(t, v, t_step)
    past = math.copysign(1.0, change) * (sv - final) >= 0
    if not past.any():
        return Undershoots(0, "v never reaches its final value after the step")
    k = int(np.argmax(past))
    lobes = _intervals_above(st[k:], np.abs(sv[k:] - final), band * abs(change))
    if lobes and lobes[-1][2]:
        return Undershoots(len(lobes), "the record ends outside the band: not settled")
    return Undershoots(len(lobes), "")


# ---------------------------------------------------------------- device and loop


def thermal_voltage(temp_c):
    """U_T = k*T/q in volts at temp_c degrees Celsius (T = temp_c + 273.15 K)."""
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def o_r(peak_excursion, n, temp_c, i_f, i_s):
    """O_R: the peak excursion over the ideal logarithmic step.

    Definition: O_R = |peak| / (n * U_T * ln(i_f / i_s)), U_T = k*T/q at
    temp_c, n the slope factor of MP2 from the same run (slope_factor).
    """
    for name, value in (("peak_excursion", peak_excursion), ("n", n),
                        ("i_f", i_f), ("i_s", i_s)):
        _check_finite(name, value)
    _check_positive("n", n)
    _check_positive("i_s", i_s)
    if not i_f > i_s:
        raise ValueError(f"O_R needs i_f > i_s, got i_f = {i_f:.6g} A and i_s = {i_s:.6g} A")
    return abs(peak_excursion) / (n * thermal_voltage(temp_c) * math.log(i_f / i_s))


def slope_factor(v, i, temp_c):
    """Slope factor n of a diode-connected device in weak inversion.

    Definition: n = (least-squares slope of V_SG on ln I) / U_T, U_T at
    temp_c. v is V_SG (rising with I), i the diode current, both positive.
    """
    v = _samples("v", v, min_len=2)
    i = _samples("i", i, min_len=2)
    if len(v) != len(i):
        raise ValueError(f"v and i differ in length: {len(v)} and {len(i)}")
    if not (i > 0).all():
        raise ValueError("every diode current must be positive")
    ln_i = np.log(i)
    if np.ptp(ln_i) == 0:
        raise ValueError("the currents are all equal: no slope to fit")
    slope = np.polyfit(ln_i, v, 1)[0]
    if not slope > 0:
        raise ValueError(f"V_SG falls with I (slope {slope:.4g} V): pass V_SG, not V_GS")
    return float(slope / thermal_voltage(temp_c))


def phase_margin(f, t_loop):
    """Phase margin of a loop from its complex loop gain T(f).

    Definition: T > 0 at low frequency for negative feedback (the bench
    computes T, e.g. by Tian's or Middlebrook's method). The unity-gain
    frequency fc is the first crossing of |T| = 1 from above, interpolated
    linearly in log f against log |T|. PM = 180 + phase of T at fc, in
    degrees, the phase unwrapped from the lowest frequency (where it must
    lie within +-90 degrees, i.e. Re T > 0) and interpolated in log f.

    Returns PhaseMargin(pm_deg, fc_hz, reason). The failing value is
    pm_deg = -1.0 with fc_hz = 0.0 when |T| does not cross 1 from above within
    the data, or when Re T <= 0 at the lowest frequency (sign convention or
    positive feedback).
    """
    f = _samples("f", f, min_len=2)
    t_loop = np.asarray(t_loop, dtype=complex)
    if t_loop.shape != f.shape:
        raise ValueError(f"f and t_loop differ in shape: {f.shape} and {t_loop.shape}")
    if not np.isfinite(t_loop).all():
        raise ValueError("t_loop holds NaN or inf")
    if not (f > 0).all() or not (np.diff(f) > 0).all():
        raise ValueError("frequencies must be positive and strictly increasing")
    if not t_loop[0].real > 0:
        return PhaseMargin(-1.0, 0.0,
                           f"Re T <= 0 at the lowest frequency (phase "
                           f"{math.degrees(np.angle(t_loop[0])):.1f} deg): not a negative "
                           "feedback loop gain in this sign convention")
    mag = np.abs(t_loop)
    if mag[0] < 1:
        return PhaseMargin(-1.0, 0.0, f"|T| = {mag[0]:.4g} < 1 at the lowest frequency")
    below = mag < 1
    if not below.any():
        return PhaseMargin(-1.0, 0.0, f"|T| stays at or above 1 up to {f[-1]:.4g} Hz")
    k = int(np.argmax(below))
    x0, x1 = math.log(f[k - 1]), math.log(f[k])
    y0, y1 = math.log(mag[k - 1]), math.log(mag[k])
    x_c = x0 + (0.0 - y0) * (x1 - x0) / (y1 - y0)
    phase = np.degrees(np.unwrap(np.angle(t_loop)))
    phase_c = phase[k - 1] + (x_c - x0) * (phase[k] - phase[k - 1]) / (x1 - x0)
    return PhaseMargin(float(180.0 + phase_c), float(math.exp(x_c)), "")


def rest_offset(i_mirror, i_sink):
    """Rest balance of the comparator as a fraction.

    Definition: i_sink / i_mirror - 1 (for LECTO: MNT's sink against MPM's
    copy of I_p at rest; 0.125 is the design threshold theta).
    """
    _check_finite("i_mirror", i_mirror)
    _check_finite("i_sink", i_sink)
    if i_mirror == 0:
        raise ValueError("i_mirror is zero")
    return float(i_sink / i_mirror - 1.0)


# ---------------------------------------------------------------- printing


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def format_figure(name, value):
    """The line a bench prints for a figure: 'name = value'.

    The value is written with 6 significant digits ('%.6g'); NaN and inf are
    refused (ValueError), as is a name that is not one word.
    """
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise ValueError(f"figure name {name!r} must be one word of letters, digits and _")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"figure {name} is {number}: a figure must be a finite number")
    return f"{name} = {number:.6g}"


# ---------------------------------------------------------------- helpers


def _samples(name, values, min_len):
    """A 1-D finite float array of at least min_len samples."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if len(array) < min_len:
        raise ValueError(f"{name} has {len(array)} samples, at least {min_len} needed")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _trace(t, *ys):
    """Check a time base and waveforms on it; return them as arrays."""
    t = _samples("t", t, min_len=2)
    if (np.diff(t) < 0).any():
        raise ValueError("time goes backwards")
    if not t[-1] > t[0]:
        raise ValueError("the time base spans no time")
    arrays = []
    for y in ys:
        y = _samples("waveform", y, min_len=2)
        if len(y) != len(t):
            raise ValueError(f"waveform has {len(y)} samples, time {len(t)}")
        arrays.append(y)
    return t, arrays


def _check_finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")


def _check_positive(name, value):
    if not value > 0:
        raise ValueError(f"{name} must be positive, got {value}")


def _crossing(t0, y0, t1, y1, level):
    """Time at which the straight line from (t0, y0) to (t1, y1) meets level."""
    if y1 == y0 or t1 == t0:
        return float(t1)
    return float(t0 + (level - y0) * (t1 - t0) / (y1 - y0))


def _segment(t, y, ta, tb):
    """Samples within [ta, tb] with values interpolated at both ends."""
    inside = (t > ta) & (t < tb)
    st = np.concatenate(([ta], t[inside], [tb]))
    sy = np.concatenate(([np.interp(ta, t, y)], y[inside], [np.interp(tb, t, y)]))
    return st, sy


def _after(t, y, t_step):
    """Samples after t_step, led by the value interpolated at t_step."""
    if not t[-1] > t_step:
        raise ValueError(f"no data after the step at {t_step:.6g} s")
    return _segment(t, y, t_step, t[-1])


def _intervals_above(t, y, level):
    """[(start, end, open)] of each run with y > level, edges interpolated.

    A run high at the first sample starts there; a run high at the last
    sample ends there and is open.
    """
    above = y > level
    runs = []
    k = 0
    n = len(y)
    while k < n:
        if not above[k]:
            k += 1
            continue
        start = t[0] if k == 0 else _crossing(t[k - 1], y[k - 1], t[k], y[k], level)
        j = k
        while j + 1 < n and above[j + 1]:
            j += 1
        if j == n - 1:
            runs.append((float(start), float(t[-1]), True))
        else:
            runs.append((float(start), _crossing(t[j], y[j], t[j + 1], y[j + 1], level), False))
        k = j + 1
    return runs


def _window_mean(t, y, ta, tb):
    """Time-mean of the samples in [ta, tb] (trapezoids over their own span)."""
    inside = (t >= ta) & (t <= tb)
    wt, wy = t[inside], y[inside]
    if len(wt) == 0:
        raise ValueError(f"no samples between {ta:.6g} and {tb:.6g} s")
    span = wt[-1] - wt[0]
    if span == 0:
        return float(wy.mean())
    return float(np.sum((wy[1:] + wy[:-1]) * np.diff(wt)) / (2 * span))


def _baseline(t, v, t_step):
    """Mean level before the step (see rise_time)."""
    before = t < t_step
    if not before.any():
        raise ValueError(f"no data before the step at {t_step:.6g} s")
    ta = t_step - LEVEL_WINDOW * (t_step - t[0])
    window = before & (t >= ta)
    if window.sum() < 2:
        return float(v[before][-1])
    return _window_mean(t[window], v[window], ta, t_step)
