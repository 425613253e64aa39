"""Figures of the step, weak and ratio benches (benches/inc/steps_body.sp).

Each channel k steps from i0 to i0 + istep at t_k = 20 ms + k x 22 ms and back at t_k + 8 ms.
Per channel it prints:
  flag_ms        step to FLAG above VDD/2; FLAG must be low for 1 ms before; a missing flag
                 prints the failing 1000 ms (rows flag_50p and flag_20p)
  o_r            peak excursion of V_A / (n U_T ln(I_F/I_S)), n of MP2 from this run: V_SG2 = VDD - V_G
                 settled at i0 and at i0 + istep (row o_r in the ratio bench)
  n_mp2, tr_ms, va_peak_mv, d_peak_v, o2_peak_v, line_min_v, flag_width_ms (design review R2)
Usage: python3 benches/post/steps.py   (reads steps.dat and stim.txt in $SIGNOFF_DIR)
"""

import numpy as np

from common import CHANNELS, channel_path, emit, read_numbers, read_wrdata, run_dir, temp_c
from meas.figures import flag_time, flag_width, o_r, rise_time, slope_factor

T_FIRST = 20e-3  # s, first step
T_PITCH = 22e-3  # s, between channels' steps
T_HOLD = 8e-3  # s, the step lasts this long
SETTLED = 1e-3  # s, averaging window for a settled level


def mean_between(t, y, ta, tb):
    sel = (t >= ta) & (t <= tb)
    if not sel.any():
        raise SystemExit(f"no samples between {ta:.6g} s and {tb:.6g} s")
    return float(np.mean(y[sel]))


def main():
    folder = run_dir()
    i0, istep, vdd = read_numbers(folder / "stim.txt", 3)
    temp = temp_c()
    w = read_wrdata(folder / "steps.dat")
    t = w["time"]
    flag = w["flag"]
    line = w["line"]
    for k in range(CHANNELS):
        tk = T_FIRST + k * T_PITCH
        window = t < tk + T_PITCH - 0.1e-3
        path = channel_path(k)
        va = w[f"a{k}"]
        vsg2 = vdd - w[f"{path}.xd.g"]
        d = w[f"{path}.xc.d"]
        o2 = w[f"{path}.xc.o2"]
        ft = flag_time(t[window], flag[window], tk, vdd)
        emit("flag_ms", ft.value * 1e3)
        # V_A from 2 ms before the step while it holds: T_R and the peak excursion.
        hold = (t >= tk - 2e-3) & (t < tk + T_HOLD)
        tr = rise_time(t[hold], va[hold], tk)
        n = slope_factor(
            [mean_between(t, vsg2, tk - SETTLED, tk), mean_between(t, vsg2, tk + T_HOLD - SETTLED, tk + T_HOLD)],
            [i0, i0 + istep],
            temp,
        )
        emit("o_r", o_r(tr.peak, n, temp, i0 + istep, i0))
        emit("n_mp2", n)
        emit("tr_ms", tr.value * 1e3)
        emit("va_peak_mv", tr.peak * 1e3)
        span = (t >= tk) & window
        emit("d_peak_v", float(d[span].max()))
        emit("o2_peak_v", float(o2[span].max()))
        emit("line_min_v", float(line[span].min()))
        fw = flag_width(t[window], flag[window], vdd, tk)
        emit("flag_width_ms", fw.value * 1e3)


if __name__ == "__main__":
    main()
