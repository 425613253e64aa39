"""Figures of the core step bench (benches/core_step.sp): the drawn core alone, LINE on a bench pull-up.

Channel k steps from 100 pA to 150 pA at 20 ms + k x 30 ms and returns 22 ms later. Per channel:
  flag_ms        step to LINE below VDD/2, looked for only before the return edge, LINE above VDD/2
                 for 1 ms before the step; the stepped channel's second inverter must have risen above
                 VDD/2 and no other channel's may have; else the failing 1000 ms (row core_flag_50p)
  d_peak_v       peak of the stepped channel's V(D) while the step holds
  line_min_v     least LINE while the step holds
The log names the channel whose inverter pulled LINE.
Usage: python3 benches/post/core_step.py   (reads core_step.dat and stim.txt in $SIGNOFF_DIR)
"""

from common import emit, read_numbers, read_wrdata, run_dir
from meas.figures import flag_time

CHANNELS = 4
T_FIRST = 20e-3  # s, first step
T_PITCH = 30e-3  # s, between channels' steps
T_HOLD = 22e-3  # s, each step holds this long
MISSING_MS = 1000.0


def main():
    folder = run_dir()
    (vdd,) = read_numbers(folder / "stim.txt", 1)
    w = read_wrdata(folder / "core_step.dat")
    t = w["time"]
    low = vdd - w["line"]  # rises when LINE is pulled low
    for k in range(CHANNELS):
        tk = T_FIRST + k * T_PITCH
        hold = (t >= tk) & (t < tk + T_HOLD)
        window = t < tk + T_HOLD
        ft = flag_time(t[window], low[window], tk, vdd)
        pulled = [j for j in range(CHANNELS) if (w[f"xcore.xch{j}.xc.o2"][hold] > vdd / 2).any()]
        value = ft.value * 1e3
        if ft.ok and pulled != [k]:
            print(f"channel {k}: LINE pulled by channels {pulled}, not by channel {k} alone")
            value = MISSING_MS
        elif ft.ok:
            print(f"channel {k}: LINE pulled by channel {k} after {value:.4g} ms")
        else:
            print(f"channel {k}: {ft.reason}")
            value = MISSING_MS
        emit("flag_ms", value)
        emit("d_peak_v", float(w[f"xcore.xch{k}.xc.d"][hold].max()))
        emit("line_min_v", float(w["line"][hold].min()))


if __name__ == "__main__":
    main()
