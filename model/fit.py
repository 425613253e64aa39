"""The arithmetic of the model's fit: block-bench data in, lecto_channel.va's parameters out.

Pure functions of numpy arrays (volts, amperes, farads, seconds, hertz); the command bench
(model/bench.py) runs the simulations and reads their data. Each function raises ValueError on data
it cannot fit (too few points, a sign that no device gives, NaN) rather than return a guess.
"""

import math

import numpy as np
from scipy.integrate import quad
from scipy.optimize import least_squares

from meas.figures import flag_time, thermal_voltage


def _finite(name, *arrays):
    out = []
    for a in arrays:
        a = np.asarray(a)
        if a.size == 0 or not np.isfinite(a).all():
            raise ValueError(f"{name}: empty data or NaN/inf")
        out.append(a)
    return out


# ---------------------------------------------------------------- devices


def exponential_fit(v_sg, current, temp_c, i_lo, i_hi):
    """MP2 in weak inversion: I = I0 exp(V_SG / (n U_T)), fitted over i_lo <= I <= i_hi.

    Least squares of ln I on V_SG. Returns (n, I0, worst relative error of the fit in that range).
    """
    v_sg, current = _finite("exponential_fit", v_sg, current)
    sel = (current >= i_lo) & (current <= i_hi)
    if sel.sum() < 3:
        raise ValueError(f"exponential_fit: {sel.sum()} points between {i_lo:.3g} and {i_hi:.3g} A")
    slope, intercept = np.polyfit(v_sg[sel], np.log(current[sel]), 1)
    if not slope > 0:
        raise ValueError(f"exponential_fit: ln I falls with V_SG (slope {slope:.4g} /V)")
    n = 1.0 / (slope * thermal_voltage(temp_c))
    fitted = np.exp(intercept + slope * v_sg[sel])
    worst = float(np.max(np.abs(fitted / current[sel] - 1.0)))
    return float(n), float(math.exp(intercept)), worst


def ekv_current(v_sg, n, i0, i_s, temp_c):
    """MP2's law in lecto_channel.va at its rest V_SD: i_s ln^2(1 + sqrt(i0 exp(V_SG/(n U_T)) / i_s))."""
    i_w = i0 * np.exp(np.asarray(v_sg) / (n * thermal_voltage(temp_c)))
    return i_s * np.log1p(np.sqrt(i_w / i_s)) ** 2


def ekv_fit(v_sg, current, temp_c, i_lo, i_hi):
    """MP2 from weak into moderate inversion: n, i0 and i_s of ekv_current over i_lo <= I <= i_hi.

    Least squares on ln I, started from exponential_fit below 3 i_lo. Returns (n, i0, i_s, worst
    relative error of the fit in that range).
    """
    v_sg, current = _finite("ekv_fit", v_sg, current)
    sel = (current >= i_lo) & (current <= i_hi)
    if sel.sum() < 5:
        raise ValueError(f"ekv_fit: {sel.sum()} points between {i_lo:.3g} and {i_hi:.3g} A")
    n0, i00, _ = exponential_fit(v_sg, current, temp_c, i_lo, 3 * i_lo)
    v, y = v_sg[sel], np.log(current[sel])

    def residual(p):
        return np.log(ekv_current(v, p[0], math.exp(p[1]), math.exp(p[2]), temp_c)) - y

    start = [n0, math.log(i00), math.log(100 * i_hi)]
    result = least_squares(residual, start, bounds=([1.0, start[1] - 20, math.log(i_lo)], [3.0, start[1] + 20, math.log(1e4 * i_hi)]),
                           xtol=1e-12, ftol=1e-12)
    n, i0, i_s = float(result.x[0]), float(math.exp(result.x[1])), float(math.exp(result.x[2]))
    worst = float(np.max(np.abs(np.expm1(result.fun))))
    return n, i0, i_s, worst


def local_slope(x, y, at, span):
    """dy/dx at x = at: the slope of a straight line through the points within at +- span."""
    x, y = _finite("local_slope", x, y)
    sel = np.abs(x - at) <= span
    if sel.sum() < 3:
        raise ValueError(f"local_slope: {sel.sum()} points within {span:.3g} of {at:.6g}")
    return float(np.polyfit(x[sel], y[sel], 1)[0])


def interpolate_at(x, y, at):
    """y at x = at by linear interpolation; x must rise and cover at."""
    x, y = _finite("interpolate_at", x, y)
    if not (np.diff(x) > 0).all():
        raise ValueError("interpolate_at: x must rise")
    if not x[0] <= at <= x[-1]:
        raise ValueError(f"interpolate_at: {at:.6g} outside {x[0]:.6g} to {x[-1]:.6g}")
    return float(np.interp(at, x, y))


def ac_capacitance(f, current):
    """C of a capacitor driven by 1 V AC: Im(I) / (2 pi f), averaged over the points given."""
    f, current = _finite("ac_capacitance", f, current)
    return float(np.mean(np.abs(np.imag(current)) / (2 * np.pi * f)))


# ---------------------------------------------------------------- the channel's AC response


def band(f, f_lo, f_hi):
    sel = (f >= f_lo) & (f <= f_hi)
    if sel.sum() < 3:
        raise ValueError(f"fewer than 3 frequencies between {f_lo:.3g} and {f_hi:.3g} Hz")
    return sel


def capacitance_a(f, v_a, v_g, g_m2, g_o2, f_lo, f_hi):
    """Total capacitance at node A from its AC response to 1 A drawn from A (the photocurrent's sense).

    Node A: -1 = (j w C_A + g_o2) v_a + g_m2 v_g, so C_A = Im(-1/v_a - g_m2 v_g/v_a) / w (g_o2 is
    real); the median over f_lo..f_hi, where v_g follows v_a.
    """
    f, v_a, v_g = _finite("capacitance_a", f, v_a, v_g)
    sel = band(f, f_lo, f_hi)
    y = -1.0 / v_a[sel] - g_m2 * v_g[sel] / v_a[sel] - g_o2
    return float(np.median(np.imag(y) / (2 * np.pi * f[sel])))


def p_node(f, v_g, v_p, c, f_hi_lo, f_hi_hi):
    """P's high-pass from G: v_p/v_g = j w c / (g_p + j w (c + c_p)).

    Returns (alpha, c_p, g_p): alpha = c/(c + c_p) from |v_p/v_g| in the plateau f_hi_lo..f_hi_hi,
    and g_p, the diode's conductance, from the median over all frequencies below the plateau where
    the response is under 0.9 alpha.
    """
    f, v_g, v_p = _finite("p_node", f, v_g, v_p)
    h = v_p / v_g
    plateau = band(f, f_hi_lo, f_hi_hi)
    alpha = float(np.median(np.abs(h[plateau])))
    if not 0 < alpha < 1:
        raise ValueError(f"p_node: the plateau of v_p/v_g is {alpha:.4g}, not between 0 and 1")
    c_p = c * (1.0 / alpha - 1.0)
    low = (f < f_hi_lo) & (np.abs(h) < 0.9 * alpha)
    if low.sum() < 2:
        raise ValueError("p_node: no frequencies below the plateau to read P's corner from")
    w = 2 * np.pi * f[low]
    g_p = np.real(1j * w * c / h[low] - 1j * w * (c + c_p))
    return alpha, float(c_p), float(np.median(g_p))


def capacitance_g(f, v_a, v_g, v_p, g_m, g_of, c, f_lo, f_hi):
    """G's own capacitance from the follower's response.

    Node G: g_m (v_a - v_g) - g_of v_g = j w c_g v_g + j w c (v_g - v_p), so
    c_g = Im(g_m v_a/v_g - g_m - g_of - j w c (1 - v_p/v_g)) / w; the median over f_lo..f_hi
    (around the G pole).
    """
    f, v_a, v_g, v_p = _finite("capacitance_g", f, v_a, v_g, v_p)
    sel = band(f, f_lo, f_hi)
    w = 2 * np.pi * f[sel]
    y = g_m * v_a[sel] / v_g[sel] - g_m - g_of - 1j * w * c * (1 - v_p[sel] / v_g[sel])
    return float(np.median(np.imag(y) / w))


# ---------------------------------------------------------------- the comparator


def d_current(v_d, x, theta, i_m, v_d0, v_cl, vdd, ut):
    """The net current into D of lecto_channel.va, with MPM's copy held at (1 + x) i_m (i_m = m_c i_p,
    the copy at rest)."""
    return (i_m * (1 + x) * (1 - np.exp((v_d - vdd) / ut))
            - (1 + theta) * i_m * (1 - np.exp(-v_d / ut))
            + theta * i_m * np.exp((v_d0 - v_d) / v_cl))


def trip_time(x, theta, q_th, v_cl, t_inv, i_m, v_d0, v_sw, vdd, temp_c):
    """Time for the model's EV to rise after the copy steps to (1 + x) i_m and holds there: D rises
    from rest (v_d0) to the trip (v_d0 + v_sw), the integral of c_d dV / I_D(V) with c_d = q_th / v_sw,
    and EV follows t_inv later (the inverters' delay). inf when D never reaches the trip.
    """
    ut = thermal_voltage(temp_c)
    c_d = q_th / v_sw
    grid = np.linspace(v_d0, v_d0 + v_sw, 401)
    if (d_current(grid, x, theta, i_m, v_d0, v_cl, vdd, ut) <= 0).any():
        return math.inf
    value, _ = quad(lambda v: c_d / d_current(v, x, theta, i_m, v_d0, v_cl, vdd, ut), v_d0, v_d0 + v_sw,
                    limit=200)
    return float(value) + t_inv


T_INV_MAX = 200e-6  # s, the largest inverter delay the fit may give


def fit_comparator(xs, times, theta, i_m, v_d0, v_sw, vdd, temp_c):
    """q_th, v_cl and t_inv of the model's comparator from trip times at held copies (1 + x) i_m.

    theta is the threshold measured at rest (the clamp's current over MPM's); the charge need q_th,
    the clamp's fade v_cl and the inverters' delay t_inv are fitted by least squares on ln(trip
    time). Returns (q_th, v_cl, t_inv, worst relative error of the fitted times).
    """
    xs, times = _finite("fit_comparator", xs, times)
    if len(xs) < 3 or len(xs) != len(times):
        raise ValueError(f"fit_comparator: {len(xs)} copies and {len(times)} times, at least 3 each")
    if not (times > 0).all():
        raise ValueError("fit_comparator: every trip time must be positive")
    if not (xs > theta).all():
        raise ValueError(f"fit_comparator: a copy at or under theta = {theta:.4g} cannot trip")
    # Start q_th from the largest copy, where the clamp's share is least.
    k = int(np.argmax(xs))
    q0 = times[k] * i_m * (xs[k] - theta)
    ut = thermal_voltage(temp_c)

    def residual(p):
        q_th, v_cl, t_inv = math.exp(p[0]), math.exp(p[1]), p[2]
        return [math.log(trip_time(x, theta, q_th, v_cl, t_inv, i_m, v_d0, v_sw, vdd, temp_c) / t)
                for x, t in zip(xs, times)]

    start = [math.log(q0), math.log(2 * ut), 0.1 * float(np.min(times))]
    lower = [start[0] - 5, math.log(0.2 * ut), 0.0]
    upper = [start[0] + 5, math.log(v_sw), min(T_INV_MAX, 0.9 * float(np.min(times)))]
    result = least_squares(residual, start, bounds=(lower, upper), xtol=1e-12, ftol=1e-12)
    q_th, v_cl, t_inv = float(math.exp(result.x[0])), float(math.exp(result.x[1])), float(result.x[2])
    worst = float(np.max(np.abs(np.expm1(result.fun))))
    return q_th, v_cl, t_inv, worst


# ---------------------------------------------------------------- the recovery leg


def leg_current(i_cl, k_x, i_kn, w_kn):
    """The leg's pull on P in lecto_channel.va: k_x pos(I_CL - i_kn), pos(u) = (u + sqrt(u^2 + w_kn^2)) / 2."""
    u = np.asarray(i_cl) - i_kn
    return k_x * 0.5 * (u + np.sqrt(u * u + w_kn * w_kn))


LEG_FLOOR = 10e-12  # A, added to the leg's current in the fit's relative residual (small currents count less)


def fit_leg(i_cl, i_x):
    """k_x, i_kn and w_kn of the recovery leg from the clamp's currents I_CL and the leg's pull I_X on P
    (the leg opened, P forced over a span through its rest).

    Least squares on (model - I_X) / (I_X + LEG_FLOOR): each point weighs by its relative error above
    10 pA, so the knee and the rest just above it count as much as the dark end. Returns (k_x, i_kn,
    w_kn, worst error in A over the points).
    """
    i_cl, i_x = _finite("fit_leg", i_cl, i_x)
    if len(i_cl) != len(i_x):
        raise ValueError(f"fit_leg: {len(i_cl)} clamp currents and {len(i_x)} leg currents")
    on, off = i_x > 10 * LEG_FLOOR, i_x < LEG_FLOOR
    if on.sum() < 3 or off.sum() < 1:
        raise ValueError(f"fit_leg: {on.sum()} points with the leg on (over 100 pA) and {off.sum()} with it "
                         "off (under 10 pA): the span must cross the knee")
    # Start from a straight line through the points with the leg on.
    slope, intercept = np.polyfit(i_cl[on], i_x[on], 1)
    if not slope > 0:
        raise ValueError(f"fit_leg: the leg's current falls as the clamp's rises (slope {slope:.4g})")
    scale = float(np.max(i_cl))

    def residual(p):
        model = leg_current(i_cl, p[0], p[1] * scale, p[2] * scale)
        return (model - i_x) / (i_x + LEG_FLOOR)

    start = [slope, -intercept / slope / scale, 0.01]
    result = least_squares(residual, start, bounds=([0.0, 0.0, 1e-6], [1e3, 1.0, 0.5]), xtol=1e-12, ftol=1e-12)
    k_x, i_kn, w_kn = float(result.x[0]), float(result.x[1] * scale), float(result.x[2] * scale)
    worst = float(np.max(np.abs(leg_current(i_cl, k_x, i_kn, w_kn) - i_x)))
    return k_x, i_kn, w_kn, worst


# ---------------------------------------------------------------- step responses and events


def tr_error_pct(tr_model, tr_transistors):
    """|T_R model - T_R transistors| / T_R transistors, in percent."""
    if not tr_transistors > 0 or not math.isfinite(tr_model):
        raise ValueError(f"T_R of the transistors is {tr_transistors}, of the model {tr_model}")
    return 100.0 * abs(tr_model - tr_transistors) / tr_transistors


def event_in_window(t, ev, t_step, t_return, vdd, low_before=1e-3):
    """The model's flag decision for one step: (flagged, time from the step).

    EV must be below vdd/2 for low_before before the step (meas.figures.flag_time); the decision is
    a rise of EV above vdd/2 after the step and before the return edge. Returns (False, 1.0) when
    there is none (1 s, the benches' failing flag time).
    """
    ft = flag_time(t, ev, t_step, vdd, low_before=low_before)
    if ft.ok and ft.value < t_return - t_step:
        return True, ft.value
    return False, 1.0


def rising_edges(t, v, level):
    """Times at which v crosses level upwards, interpolated."""
    t, v = _finite("rising_edges", t, v)
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in k]


def match_events(reference, other, tolerance):
    """Pairs events (channel, time) of two lists within tolerance seconds on the same channel.

    Returns (matched pairs [(ref, other)], reference events unmatched, other events unmatched),
    greedily in time order.
    """
    left = sorted(other, key=lambda e: e[1])
    pairs, missed = [], []
    for ch, t in sorted(reference, key=lambda e: e[1]):
        best = None
        for j, (ch2, t2) in enumerate(left):
            if ch2 == ch and abs(t2 - t) <= tolerance and (best is None or abs(t2 - t) < abs(left[best][1] - t)):
                best = j
        if best is None:
            missed.append((ch, t))
        else:
            pairs.append(((ch, t), left.pop(best)))
    return pairs, missed, left
