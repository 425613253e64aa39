"""Noise figures of LECTO: the comparator's band, equivalent densities at node A, seeded sources.

Densities are one-sided (A^2/Hz for currents, V^2/Hz for voltages), frequencies in Hz, times in
seconds. Spectra come from ngspice's .noise: onoise_spectrum (V/sqrt(Hz) at the output node) and
inoise_spectrum (the same referred to the input source, A/sqrt(Hz) for a current source), so the
transfer from the input current to the output node is |H| = onoise / inoise.

Equivalent white density at A. A white current density S at node A gives the output power
S * B_H at the comparator's node, with the noise bandwidth B_H = integral |H|^2 df. So the white
density at A that gives the output power P of the channel's own sources is S_eq = P / B_H; the
same weighting of a density S_A(f) at A gives S_eq = integral S_A |H|^2 df / B_H.

The benches' seeded source (benches/inc/noise_a.sp) joins Gaussian knots of variance sigma^2, T
apart, with a Catmull-Rom cubic: it is the knots through the Catmull-Rom kernel (four knots wide),
whose transform over T is G(x) = sinc^2(x) (3 sinc^2(x) - 2 sinc(2x)) at x = f T. Its mean
two-sided density is sigma^2 T K(f T) with K = G^2 and K(0) = 1, so the one-sided density near DC
is 2 sigma^2 T: sigma = sqrt(S / (2 T)). K is 0.88 at f = 1 / (4 T). Its mean power is 57/70 of
sigma^2 (1 at a knot, less between), so an rms read off the curve is referred to the knots by
dividing by sqrt(57/70). A held source (trrandom) would have sinc^2(f T) in place of K, but each
held step costs the simulator about four time points.

No function returns NaN: data that cannot give a figure raise ValueError.
"""

import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

CHARGE = 1.602176634e-19  # C, exact in the SI


class Band(NamedTuple):
    f_peak: float  # Hz, where |H| is largest
    f_lo: float  # Hz, lower -3 dB edge (the first point of the data if |H| never falls that far)
    f_hi: float  # Hz, upper -3 dB edge


def _spectrum(f, *ys):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 3:
        raise ValueError("a spectrum needs at least three frequencies")
    if not (np.diff(f) > 0).all() or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    out = []
    for y in ys:
        y = np.asarray(y, dtype=float)
        if y.shape != f.shape:
            raise ValueError(f"spectrum has {y.shape} points, frequency {f.shape}")
        if not np.isfinite(y).all():
            raise ValueError("spectrum holds NaN or inf")
        out.append(y)
    return f, out


def _edge(fa, ha, fb, hb, level):
    """Frequency between two points where |H| crosses level, interpolated in log-log."""
    la, lb = math.log(ha), math.log(hb)
    x = (math.log(level) - la) / (lb - la)
    return float(math.exp(math.log(fa) + x * (math.log(fb) - math.log(fa))))


def band(f, h):
    """Peak and -3 dB edges of a band-pass magnitude |H(f)|.

    The upper edge must lie inside the data (ValueError otherwise): a band with no top cannot set
    a step. The lower edge is the first frequency of the data when |H| stays above the level.
    """
    f, (h,) = _spectrum(f, np.abs(h))
    if (h <= 0).any():
        raise ValueError("|H| must be positive at every frequency")
    k = int(np.argmax(h))
    level = h[k] / math.sqrt(2)
    above = h[k:] < level
    if not above.any():
        raise ValueError(f"|H| does not fall 3 dB below its peak by {f[-1]:.4g} Hz")
    j = k + int(np.argmax(above))
    f_hi = _edge(f[j - 1], h[j - 1], f[j], h[j], level)
    below = np.nonzero(h[:k] < level)[0]
    if len(below):
        i = int(below[-1])
        f_lo = _edge(f[i], h[i], f[i + 1], h[i + 1], level)
    else:
        f_lo = float(f[0])
    return Band(float(f[k]), f_lo, f_hi)


def _integral(f, y, within=None):
    """Trapezoidal integral of y over f, over the whole data or over within = (lo, hi), whose ends
    are interpolated (log-spaced points are fine: the .noise grid is dense)."""
    if within is not None:
        lo, hi = within
        if not f[0] <= lo < hi <= f[-1]:
            raise ValueError(f"the range {lo:.4g} to {hi:.4g} Hz is not inside the data "
                             f"{f[0]:.4g} to {f[-1]:.4g} Hz")
        inside = (f > lo) & (f < hi)
        f, y = (np.concatenate(([lo], f[inside], [hi])),
                np.concatenate(([np.interp(lo, f, y)], y[inside], [np.interp(hi, f, y)])))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(f)) / 2)


def noise_bandwidth(f, h, within=None):
    """B_H = integral |H|^2 df over the data, or over within = (lo, hi) (units of |H|^2 Hz)."""
    f, (h,) = _spectrum(f, np.abs(h))
    return _integral(f, h**2, within)


def white_equivalent(f, h, s_out=None, s_in=None, within=None):
    """Equivalent white density at the input, weighted by the band |H|.

    Give s_out, the output density (|H|^2 units times the input's): S_eq = int s_out / B_H.
    Or give s_in, a density at the input: S_eq = int s_in |H|^2 / B_H.
    Integrals run over the data, or over within = (lo, hi), e.g. a band's -3 dB edges.
    """
    if (s_out is None) == (s_in is None):
        raise ValueError("give exactly one of s_out and s_in")
    f, (h, s) = _spectrum(f, np.abs(h), s_out if s_in is None else s_in)
    if (s < 0).any():
        raise ValueError("a density cannot be negative")
    b = _integral(f, h**2, within)
    if not b > 0:
        raise ValueError("the band has no noise bandwidth")
    top = _integral(f, s, within) if s_in is None else _integral(f, s * h**2, within)
    return top / b


def shot(i):
    """One-sided shot-noise density 2 q I (A^2/Hz) of a current I (A)."""
    if i < 0:
        raise ValueError(f"a current for shot noise must not be negative, got {i}")
    return 2 * CHARGE * i


def step_for_band(f_hi):
    """The time 1 / (2 pi f_hi) of a band reaching f_hi, for the record beside the knot spacing."""
    if not f_hi > 0:
        raise ValueError(f"the band's top edge must be positive, got {f_hi}")
    return 1 / (2 * math.pi * f_hi)


def kernel_power(x):
    """K(x) = G(x)^2, G(x) = sinc^2(x) (3 sinc^2(x) - 2 sinc(2x)) at x = f T: the seeded source's
    density over its DC value (the Catmull-Rom kernel's transform)."""
    x = np.asarray(x, dtype=float)
    s = np.sinc(x)
    return (s * s * (3 * s * s - 2 * np.sinc(2 * x))) ** 2


def source_share(f, h, t_step, within=None):
    """Share of a white density that the seeded source (knots t_step apart, sized by sigma_for)
    delivers through the band |H|: int K(f T) |H|^2 df / int |H|^2 df (at most 1), over the data or
    over within = (lo, hi)."""
    if not t_step > 0:
        raise ValueError(f"the knot spacing must be positive, got {t_step}")
    f, (h,) = _spectrum(f, np.abs(h))
    b = _integral(f, h**2, within)
    if not b > 0:
        raise ValueError("the band has no noise bandwidth")
    return _integral(f, kernel_power(f * t_step) * h**2, within) / b


def sigma_for(density, t_step):
    """Standard deviation of the seeded source's knots for the one-sided density S: sqrt(S / (2 T))."""
    if density < 0 or not t_step > 0:
        raise ValueError(f"need a density of at least 0 and a positive step, got {density}, {t_step}")
    return math.sqrt(density / (2 * t_step))


# Mean power of the Catmull-Rom curve for unit knots: the mean over an interval of the sum of its four
# weights squared.
JOIN_POWER = 57 / 70


def source_rms(t, v, t0, t1):
    """The rms of the seeded source's knots from its curve between t0 and t1: the time-weighted
    rms of the curve over sqrt(57/70). A source that never moves raises ValueError: a silent noise
    source must not pass as a quiet run."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or not np.isfinite(v).all():
        raise ValueError("time and values must be finite arrays of one length")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"the window {t0:.6g} to {t1:.6g} s is not inside the data")
    inside = (t >= t0) & (t <= t1)
    ts, w = t[inside], v[inside]
    if len(w) < 3 or np.ptp(w) == 0:
        raise ValueError(f"the source holds {w[0]:.4g} from {t0:.6g} to {t1:.6g} s: no noise")
    power = float(np.sum((w[1:] ** 2 + w[:-1] ** 2) * np.diff(ts)) / 2 / (ts[-1] - ts[0]))
    return math.sqrt(power / JOIN_POWER)


# ---------------------------------------------------------------- the benches' constants

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
           "t": 1e12}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_number(text):
    """A SPICE number with an optional scale suffix ('20u', '1.5meg', '3e-12')."""
    m = _NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"{text!r} is not a plain SPICE number")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def read_params(path, names):
    """The values of plain '.param name=number' lines in a SPICE file, for the given names.

    Every name must be defined once with a plain number (an expression raises ValueError).
    """
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for item in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]):
            key = item[0].lower()
            if key in names:
                if key in found:
                    raise ValueError(f"{path}: {key} is defined twice")
                found[key] = spice_number(item[1])
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{path}: no plain .param for {', '.join(missing)}")
    return found
