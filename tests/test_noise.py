"""Noise figures (meas/noise.py) on synthetic spectra and seeded Gaussian curves with known answers."""

import math

import numpy as np
import pytest
from scipy import signal

from meas.noise import (
    CHARGE,
    band,
    kernel_power,
    noise_bandwidth,
    read_params,
    shot,
    sigma_for,
    source_rms,
    source_share,
    spice_number,
    step_for_band,
    white_equivalent,
)

F = np.logspace(0, 7, 1401)  # Hz, 200 points a decade as the checks need
F_LO, F_HI = 150.0, 4.5e3  # Hz, the band-pass's two poles


def bandpass(f, gain=1e9):
    """|H| of gain * (jf/F_LO) / ((1 + jf/F_LO) (1 + jf/F_HI)): a differentiator into a low-pass."""
    s = 1j * f
    return np.abs(gain * (s / F_LO) / ((1 + s / F_LO) * (1 + s / F_HI)))


def test_band_edges_are_3db_below_the_peak():
    h = bandpass(F)
    b = band(F, h)
    peak = h.max()
    for edge in (b.f_lo, b.f_hi):
        assert bandpass(np.array([edge]))[0] == pytest.approx(peak / math.sqrt(2), rel=2e-3)
    assert b.f_lo < b.f_peak < b.f_hi
    # Poles 30 times apart: the edges sit within 10% of the poles (the peak is a little under gain).
    assert b.f_lo == pytest.approx(F_LO, rel=0.1)
    assert b.f_hi == pytest.approx(F_HI, rel=0.1)


def test_band_without_a_top_edge_raises():
    with pytest.raises(ValueError, match="does not fall"):
        band(F, F / F[0])


def test_band_refuses_nan_and_a_zero():
    h = bandpass(F)
    h[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        band(F, h)
    h = bandpass(F)
    h[10] = 0.0
    with pytest.raises(ValueError, match="positive"):
        band(F, h)


def test_white_equivalent_of_a_white_input_is_itself():
    h = bandpass(F)
    s = 3.2e-29
    assert white_equivalent(F, h, s_in=np.full_like(F, s)) == pytest.approx(s, rel=1e-12)
    assert white_equivalent(F, h, s_out=s * h**2) == pytest.approx(s, rel=1e-12)


def test_white_equivalent_weights_by_the_band():
    # A density at the input that is 10 times higher outside the band hardly moves the result;
    # the same rise inside the band does.
    h = bandpass(F)
    s = 1e-28
    outside = np.where((F < 10) | (F > 1e6), 10 * s, s)
    inside = np.where((F > 300) & (F < 2e3), 10 * s, s)
    assert white_equivalent(F, h, s_in=outside) < 1.3 * s
    assert white_equivalent(F, h, s_in=inside) > 3 * s


def test_white_equivalent_within_a_range():
    # A density that is white inside the range and zero outside gives itself within the range.
    h = bandpass(F)
    s = 1e-28
    b = band(F, h)
    inside = np.where((F >= b.f_lo) & (F <= b.f_hi), s, 0.0)
    assert white_equivalent(F, h, s_in=inside, within=(b.f_lo * 1.01, b.f_hi / 1.01)) == pytest.approx(s)
    with pytest.raises(ValueError, match="not inside"):
        white_equivalent(F, h, s_in=inside, within=(0.1, 1e3))


def test_white_equivalent_needs_one_density():
    h = bandpass(F)
    with pytest.raises(ValueError, match="exactly one"):
        white_equivalent(F, h)
    with pytest.raises(ValueError, match="exactly one"):
        white_equivalent(F, h, s_in=np.ones_like(F), s_out=np.ones_like(F))
    with pytest.raises(ValueError, match="negative"):
        white_equivalent(F, h, s_in=-np.ones_like(F))


def test_noise_bandwidth_of_a_one_pole_low_pass():
    # |H|^2 = 1 / (1 + (f/fc)^2) from 0 to infinity integrates to pi fc / 2.
    fc = 1e3
    f = np.linspace(1e-3, 1e7, 2_000_001)
    h = 1 / np.sqrt(1 + (f / fc) ** 2)
    expected = fc * (math.atan(f[-1] / fc) - math.atan(f[0] / fc))
    assert noise_bandwidth(f, h) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(math.pi * fc / 2, rel=1e-3)


def test_shot_noise():
    assert shot(100e-12) == pytest.approx(2 * CHARGE * 100e-12)
    assert shot(0.0) == 0.0
    with pytest.raises(ValueError):
        shot(-1e-12)


def test_step_for_band():
    assert step_for_band(5e3) == pytest.approx(1 / (2 * math.pi * 5e3))
    with pytest.raises(ValueError):
        step_for_band(0.0)


def catmull_rom(knots, per):
    """The benches' seeded curve (benches/inc/noise_a.sp): knots joined by a Catmull-Rom cubic, per
    samples a knot interval (between the second and the last but one knot)."""
    f = np.arange(per) / per
    w = 0.5 * np.array([-f**3 + 2 * f**2 - f, 3 * f**3 - 5 * f**2 + 2, -3 * f**3 + 4 * f**2 + f, f**3 - f**2])
    n = len(knots) - 3
    stack = np.stack([knots[j : j + n] for j in range(4)])  # knots k-1, k, k+1, k+2 of interval k
    return np.einsum("jk,jf->kf", stack, w).ravel()


def test_kernel_power():
    assert kernel_power(0.0) == pytest.approx(1.0)
    assert kernel_power(1.0) == pytest.approx(0.0, abs=1e-12)
    s = np.sinc(0.25)
    assert kernel_power(0.25) == pytest.approx((s * s * (3 * s * s - 2 * np.sinc(0.5))) ** 2)
    x = np.linspace(0, 0.9, 91)
    assert np.all(np.diff(kernel_power(x)) < 0)
    # the transform of the kernel itself, summed numerically
    u = np.linspace(-2, 2, 40001)
    a = np.abs(u)
    k = np.where(a <= 1, 1.5 * a**3 - 2.5 * a**2 + 1, np.where(a < 2, -0.5 * a**3 + 2.5 * a**2 - 4 * a + 2, 0.0))
    for x in (0.1, 0.25, 0.4):
        g = np.sum(k * np.cos(2 * np.pi * x * u)) * (u[1] - u[0])
        assert kernel_power(x) == pytest.approx(g * g, rel=1e-4)


def test_seeded_curve_has_the_density_it_was_sized_for():
    # Gaussian knots T apart with sigma = sqrt(S / (2 T)), joined as the benches join them: the
    # one-sided density is S near DC and S K(1/4) at f = 1 / (4 T). Welch's method on 2^17 knots
    # sampled 8 times each, fixed seed.
    s = 2 * CHARGE * 100e-12 * 9
    t_step = 60e-6
    sig = sigma_for(s, t_step)
    assert sig == pytest.approx(math.sqrt(s / (2 * t_step)))
    rng = np.random.default_rng(12345)
    curve = catmull_rom(rng.normal(0.0, sig, 2**17), 8)
    f, p = signal.welch(curve, fs=8 / t_step, nperseg=2**14)
    low = (f > 0) & (f < 0.05 / t_step)
    assert np.mean(p[low]) == pytest.approx(s, rel=0.05)
    near = (f > 0.24 / t_step) & (f < 0.26 / t_step)
    assert np.mean(p[near]) == pytest.approx(s * float(kernel_power(0.25)), rel=0.05)


def test_source_share():
    # A band far below 1 / T loses nothing; the share falls as the knots part; over the band's own
    # -3 dB edges a spacing of 1 / (2 pi f_hi) keeps more than 90%, over all frequencies less.
    h = bandpass(F)
    assert source_share(F, h, 1e-9) == pytest.approx(1.0, abs=1e-6)
    shares = [source_share(F, h, t) for t in (10e-6, 25e-6, 40e-6, 200e-6)]
    assert all(a > b for a, b in zip(shares, shares[1:]))
    b = band(F, h)
    t_step = 1 / (2 * math.pi * b.f_hi)
    inside = source_share(F, h, t_step, within=(b.f_lo, b.f_hi))
    assert 0.9 < inside < 1.0
    assert source_share(F, h, t_step) < inside
    with pytest.raises(ValueError):
        source_share(F, h, 0.0)


def test_sigma_for_refuses_bad_input():
    with pytest.raises(ValueError):
        sigma_for(-1.0, 1e-6)
    with pytest.raises(ValueError):
        sigma_for(1.0, 0.0)


def test_spice_numbers():
    assert spice_number("20u") == pytest.approx(20e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("3e-12") == pytest.approx(3e-12)
    assert spice_number("80pA") == pytest.approx(80e-12)
    assert spice_number("8") == 8.0
    with pytest.raises(ValueError):
        spice_number("{nz_step/nz_div}")


def test_read_params_from_a_constants_file(cases_dir):
    c = read_params(cases_dir / "noise_params.sp", ("nz_step", "nz_k1", "nz_x", "nz_q"))
    assert c == pytest.approx({"nz_step": 20e-6, "nz_k1": 8.0, "nz_x": 0.6, "nz_q": 1.602176634e-19})


def test_read_params_refuses_missing_names_and_expressions(cases_dir):
    with pytest.raises(ValueError, match="nz_kinj"):
        read_params(cases_dir / "noise_params.sp", ("nz_step", "nz_kinj"))
    with pytest.raises(ValueError, match="plain SPICE number"):
        read_params(cases_dir / "noise_params.sp", ("nz_t",))


def test_source_rms_refers_the_curve_to_its_knots():
    # Unit Gaussian knots 60 us apart, the curve sampled 8 times a knot as the simulator does (at
    # most the spacing): the rms read off the curve, over sqrt(57/70), is the knots' rms.
    rng = np.random.default_rng(7)
    knots = rng.normal(0.0, 1.0, 2001)
    curve = catmull_rom(knots, 8)
    t = np.arange(len(curve)) * 7.5e-6
    assert source_rms(t, curve, 1e-3, 119e-3) == pytest.approx(1.0, rel=0.05)


def test_source_rms_refuses_a_silent_source():
    t = np.linspace(0, 0.07, 1000)
    with pytest.raises(ValueError, match="no noise"):
        source_rms(t, np.zeros_like(t), 0.02, 0.07)
    with pytest.raises(ValueError, match="not inside"):
        source_rms(t, np.zeros_like(t), 0.02, 0.08)
