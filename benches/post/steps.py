"""Figures of the step, weak and ratio benches and of the curve benches (benches/inc/steps_body.sp).

Each channel k steps from i0_k to i0_k + is_k at t_k = 20 ms + k x 25 ms, holds 20 ms and returns at
t_k + 20 ms. Per channel it prints:
  flag_ms        step to FLAG above VDD/2, counted only if FLAG was low for 1 ms before, rose before
                 the return edge, and the stepped channel's own D rose above D_TRIP and its second
                 inverter above VDD/2 while no other channel's did (design review R13); otherwise the
                 failing 1000 ms (rows flag_50p and flag_20p)
  o_r            peak excursion of V_A / (n U_T ln(I_F/I_S)), n of MP2 from the block bench in the same
                 deck (row o_r in the ratio bench, design review R12)
  tr_ms, va_peak_mv, d_peak_v, o2_peak_v, line_min_v, flag_width_ms (design review R2)
and once per run n_mp2, the n that O_R used: the block device XN2's V_SG at I_S (the millisecond
before 20 ms) and at I_F (the millisecond before 40 ms), V_SG against ln I, at channel 0's currents.
An n outside 1 to 2 is refused: every o_r prints the failing 0 and the log says why. XN2 must have
the model, size and junctions of XMP2 in cells/lecto_cmdiff.spice, or the run stops.
With --curve (the datasheet's curve benches, whose channels sit at other currents) it prints no O_R
(n is channel 0's alone) but each channel's i0_pa and step_pa beside its figures, and
least_step_pa: the least step whose flag counted with every larger step's flag counted too (the
failing 1e6 if the largest step's flag did not count).
The log names, for each step, the channels whose second inverter pulled LINE.
Usage: python3 benches/post/steps.py [--curve]   (reads steps.dat and stim.txt in $SIGNOFF_DIR)
"""

import sys


import numpy as np

from common import CHANNELS, channel_path, check_replicas, emit, read_numbers, read_wrdata, run_dir, temp_c
from meas.figures import channel_flag_time, flag_width, o_r, rise_time, slope_factor

T_FIRST = 20e-3  # s, first step
T_PITCH = 25e-3  # s, between channels' steps
T_HOLD = 20e-3  # s, the step lasts this long; the flag counts only before the return edge
SETTLED = 1e-3  # s, averaging window for a settled level
# D must rise above this to count as crossing its trip: over D's rest level and under the starved
# inverter's least trip. Measured (trip bench, extracted core of commit 62314ba, ff_hot, 10 seeds):
# D rests at 0.165 to 0.182 V and the trip is 0.428 to 0.457 V; the DC sweep of MNI against MPS puts
# the trip at 0.44 (ff_hot) to 0.57 V (ss_cold).
D_TRIP = 0.35  # V
N_RANGE = (1.0, 2.0)  # a weak-inversion slope factor of MP2 outside this is a broken bench
O_R_REFUSED = 0.0
NO_LEAST_STEP = 1e6  # pA, printed when not even the largest step of a curve flagged


def mean_between(t, y, ta, tb):
    sel = (t >= ta) & (t <= tb)
    if not sel.any():
        raise SystemExit(f"no samples between {ta:.6g} s and {tb:.6g} s")
    return float(np.mean(y[sel]))


def block_n(t, w, vdd, i0, istep, temp):
    """n of MP2 from the block device XN2: V_SG at i0 before 20 ms and at i0 + istep before 40 ms
    (channel 0's currents)."""
    vsg = vdd - w["n2g"]
    v_s = mean_between(t, vsg, T_FIRST - SETTLED, T_FIRST)
    v_f = mean_between(t, vsg, T_FIRST + T_HOLD - SETTLED, T_FIRST + T_HOLD)
    return slope_factor([v_s, v_f], [i0, i0 + istep], temp)


def main():
    check_replicas("cells/lecto_cmdiff.spice", "benches/inc/steps_body.sp", {"XMP2": "XN2"})
    folder = run_dir()
    stim = read_numbers(folder / "stim.txt", 1 + 2 * CHANNELS)
    vdd = stim[0]
    i0 = stim[1::2]  # each channel's pedestal
    istep = stim[2::2]  # and its step
    curve = "--curve" in sys.argv[1:]
    temp = temp_c()
    w = read_wrdata(folder / "steps.dat")
    t = w["time"]
    flag = w["flag"]
    line = w["line"]
    d_all = [w[f"{channel_path(k)}.xc.d"] for k in range(CHANNELS)]
    o2_all = [w[f"{channel_path(k)}.xc.o2"] for k in range(CHANNELS)]
    n = block_n(t, w, vdd, i0[0], istep[0], temp)
    n_ok = N_RANGE[0] <= n <= N_RANGE[1]
    emit("n_mp2", n)
    flagged = []
    if not n_ok and not curve:
        print(f"# O_R refused: n of MP2 from the block bench is {n:.4g}, outside {N_RANGE[0]:g} to "
              f"{N_RANGE[1]:g}; every o_r prints {O_R_REFUSED:g}")
    for k in range(CHANNELS):
        tk = T_FIRST + k * T_PITCH
        t_return = tk + T_HOLD
        path = channel_path(k)
        va = w[f"a{k}"]
        ft = channel_flag_time(t, flag, d_all, o2_all, k, tk, t_return, vdd, D_TRIP)
        if curve:
            emit("i0_pa", i0[k] * 1e12)
            emit("step_pa", istep[k] * 1e12)
        emit("flag_ms", ft.value * 1e3)
        flagged.append(ft.ok)
        pulled = ", ".join(str(j) for j in ft.pulled_by) or "none"
        verdict = "flag counted" if ft.ok else f"flag not counted: {ft.reason}"
        print(f"# channel {k} stepped: LINE pulled by channel(s) {pulled}; {verdict}")
        # V_A from 2 ms before the step while it holds: T_R and the peak excursion.
        hold = (t >= tk - 2e-3) & (t < t_return)
        tr = rise_time(t[hold], va[hold], tk)
        if not curve:
            emit("o_r", o_r(tr.peak, n, temp, i0[k] + istep[k], i0[k]) if n_ok else O_R_REFUSED)
        emit("tr_ms", tr.value * 1e3)
        emit("va_peak_mv", tr.peak * 1e3)
        span = (t >= tk) & (t < t_return)
        emit("d_peak_v", float(w[f"{path}.xc.d"][span].max()))
        emit("o2_peak_v", float(w[f"{path}.xc.o2"][span].max()))
        emit("line_min_v", float(line[span].min()))
        window = (t >= tk - 1e-3) & (t < tk + T_PITCH - 0.1e-3)
        fw = flag_width(t[window], flag[window], vdd, tk)
        emit("flag_width_ms", fw.value * 1e3)
    if curve:
        emit("least_step_pa", least_flagged(istep, flagged) * 1e12)


def least_flagged(steps, flagged):
    """The least step whose flag counted while every larger step's flag counted too (A)."""
    order = sorted(range(len(steps)), key=lambda k: steps[k], reverse=True)
    least = NO_LEAST_STEP * 1e-12
    for k in order:
        if not flagged[k]:
            break
        least = steps[k]
    return least


if __name__ == "__main__":
    main()
