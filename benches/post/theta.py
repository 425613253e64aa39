"""Figures of the theta bench (benches/theta.sp): each channel's real comparator threshold at rest.

  theta        per channel: I(MCL) / I(MPM) at rest, with I(MPM) = I(MNT) - I(MCL) (Kirchhoff at D),
               from the bench-side replicas (mean of the last 2 ms); the comparator trips when the
               copy rises by this share of itself (project rows theta_mean and theta_sigma, design
               review R11)
  ip_pa        per channel: the copy's current at rest, I(MNT) - I(MCL)
  ith_pa       per channel: MCL's current at rest (the threshold current I_th), per replica
  theta_avg    the mean of theta over the run's 8 channels (row theta_mean: its mean over 10
               mismatch seeds within 0.2 to 0.3)
  theta_var_rel  the sample variance of theta over the run's 8 channels over theta_avg squared
               (row theta_sigma: its mean over 10 seeds, the pooled sigma^2/mean^2, at most 1/25,
               so the mean is at least 5 sigma above zero). signoff judges a statistic on one value
               a sample, so the run pools its own 8 channels; the seeds' shared bias lines cancel in
               theta (unit ratios on one VBN), so the spread within a run is the spread of theta.
  flag_rest_v  the highest FLAG in the window (the column must be at rest)
Before reading, it checks that the deck's replicas have the model, size and junctions of MCL and
of an MNT unit in cells/lecto_comp.spice, and stops (the run fails) if not, naming the difference;
the number of MNT units is counted in the cell.
Usage: python3 benches/post/theta.py   (reads theta.dat in $SIGNOFF_DIR)
"""

import re

import numpy as np

from common import CHANNELS, ROOT, check_replicas, emit, read_wrdata, run_dir

WINDOW = 2e-3  # s at the end of the transient


def main():
    counts = check_replicas("cells/lecto_comp.spice", "benches/theta.sp", {"XMCL": r"XCL\d+", "XMNT1": r"XNT\d+"})
    n_cl, n_nt = counts["XMCL"], counts["XMNT1"]
    cell = (ROOT / "cells/lecto_comp.spice").read_text()
    units = len(re.findall(r"^XMNT\d+\s", cell, flags=re.MULTILINE | re.IGNORECASE))
    if units < 1:
        raise SystemExit("cells/lecto_comp.spice has no MNT unit")
    w = read_wrdata(run_dir() / "theta.dat")
    t = w["time"]
    last = t >= t[-1] - WINDOW
    if last.sum() < 5:
        raise SystemExit("fewer than 5 samples in the last 2 ms of theta.dat")
    thetas = []
    for k in range(CHANNELS):
        i_cl = float(np.mean(w[f"i(vcl{k})"][last])) / n_cl
        i_pm = units * float(np.mean(w[f"i(vnt{k})"][last])) / n_nt - i_cl
        if not i_pm > 0:
            raise SystemExit(f"channel {k}: MNT less MCL is {i_pm:.4g} A, not a positive copy current")
        thetas.append(i_cl / i_pm)
        emit("theta", thetas[-1])
        emit("ip_pa", i_pm * 1e12)
        emit("ith_pa", i_cl * 1e12)
    mean = float(np.mean(thetas))
    if not mean > 0:
        raise SystemExit(f"the channels' mean theta is {mean:.4g}: no threshold to compare a spread with")
    emit("theta_avg", mean)
    emit("theta_var_rel", float(np.var(thetas, ddof=1)) / mean**2)
    emit("flag_rest_v", float(np.max(w["flag"][last])))


if __name__ == "__main__":
    main()
