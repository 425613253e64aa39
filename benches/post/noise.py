"""Figures of the noise bench (benches/noise.sp): the channel's own noise, referred to node A.

For each case the D run gives the transfer |H| = onoise / inoise from a current at A to V(D), the
comparator's decision node, and the output density S_D of all the channel's own sources; the A run
gives their density at A, S_A = inoise^2 (the output noise at A referred back).

  f_hi_khz      per case: the upper -3 dB edge of |H|, the top of the comparator's band
  f_lo_hz       per case: its lower edge (the differentiator's high-pass)
  k_ch          per quiet case (100 pA, 1 nA, 5 nA, 10 nA): S_eq / 2qI, where S_eq = int S_D df / B_H over
                the band (f_lo to f_hi, as every integral below) is the white current density at A
                that gives V(D) the power of all the channel's own noise in the comparator's band
                (MP2, MP1, MPB, bias, and the comparator's own devices referred back through H)
  k_a           per case: the same weighting of S_A alone (the noise that reaches node A), for the record
  k_inj         per inject case (dark; pedestal 100 pA, code 4 300 pA): S_eq / 2qI_inj, where the
                injector's units carry the current and their noise is part of S_D
  d_rms_mv      per case: V(D)'s rms noise from the channel's own sources, 1 Hz to 10 MHz
  source_share  per case: the share of its density that the benches' seeded source (knots nz_step
                apart, Catmull-Rom joins) delivers through the band, int K(f nz_step) |H|^2 df / B_H
  t_step_us     for the record: 1 / (2 pi f_hi) at the widest case of this corner
The constants that benches/quiet.sp and benches/inject.sp use (benches/inc/noise_a.sp) are checked
against these: the benches must inject at least what was measured, through the band, with a step
that keeps most of the band:
  cover_quiet   least source_share (1 + nz_k1 (I / 100 pA)^nz_x) / (1 + k_ch) over the quiet cases (at least 1)
  cover_inject  least source_share nz_kinj / k_inj over the inject cases (at least 1)
  source_share_min  the least source_share over the cases (at least 0.9)
Usage: python3 benches/post/noise.py   (reads noise_d1.dat .. noise_a6.dat in $SIGNOFF_DIR)
"""

import math

import numpy as np

from common import ROOT, emit, read_wrdata, run_dir
from meas.noise import band, read_params, shot, source_share, step_for_band, white_equivalent

QUIET = (100e-12, 1e-9, 5e-9, 10e-9)  # A, photocurrent of cases 1 to 4
INJECT = (100e-12, 300e-12)  # A, injected current of cases 5 and 6 (pedestal; pedestal + code 4)
CONSTANTS = ROOT / "benches" / "inc" / "noise_a.sp"


def case(folder, n, t_step):
    d = read_wrdata(folder / f"noise_d{n}.dat", complex_=False)
    a = read_wrdata(folder / f"noise_a{n}.dat", complex_=False)
    f = d["frequency"]
    if not np.array_equal(f, a["frequency"]):
        raise SystemExit(f"case {n}: the D and A runs have different frequencies")
    h = d["onoise_spectrum"] / d["inoise_spectrum"]
    s_d = d["onoise_spectrum"] ** 2
    s_a = a["inoise_spectrum"] ** 2
    edges = band(f, h)
    within = (edges.f_lo, edges.f_hi)
    s_eq = white_equivalent(f, h, s_out=s_d, within=within)
    s_eq_a = white_equivalent(f, h, s_in=s_a, within=within)
    d_rms = math.sqrt(float(np.sum((s_d[1:] + s_d[:-1]) * np.diff(f)) / 2))
    return edges, s_eq, s_eq_a, d_rms, source_share(f, h, t_step, within)


def emit_case(folder, n, i, t_step, k_name):
    """Print one .noise case's figures (its noise over 2qI of current i under k_name); return its
    upper band edge, that ratio and the seeded source's share."""
    edges, s_eq, s_eq_a, d_rms, share = case(folder, n, t_step)
    k = s_eq / shot(i)
    emit("f_hi_khz", edges.f_hi / 1e3)
    emit("f_lo_hz", edges.f_lo)
    emit(k_name, k)
    emit("k_a", s_eq_a / shot(i))
    emit("d_rms_mv", d_rms * 1e3)
    emit("source_share", share)
    return edges.f_hi, k, share


def main():
    folder = run_dir()
    c = read_params(CONSTANTS, ("nz_step", "nz_k1", "nz_x", "nz_kinj"))
    f_top = 0.0
    shares = []
    cover_quiet, cover_inject = math.inf, math.inf
    for n, i in enumerate(QUIET, start=1):
        f_hi, k, share = emit_case(folder, n, i, c["nz_step"], "k_ch")
        shares.append(share)
        f_top = max(f_top, f_hi)
        k_deck = c["nz_k1"] * (i / 100e-12) ** c["nz_x"]
        cover_quiet = min(cover_quiet, share * (1 + k_deck) / (1 + k))
    for n, i in enumerate(INJECT, start=len(QUIET) + 1):
        f_hi, k, share = emit_case(folder, n, i, c["nz_step"], "k_inj")
        shares.append(share)
        f_top = max(f_top, f_hi)
        cover_inject = min(cover_inject, share * c["nz_kinj"] / k)
    t_step = step_for_band(f_top)
    emit("t_step_us", t_step * 1e6)
    emit("cover_quiet", cover_quiet)
    emit("cover_inject", cover_inject)
    emit("source_share_min", min(shares))


if __name__ == "__main__":
    main()
