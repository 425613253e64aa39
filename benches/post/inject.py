"""Figures of the inject bench (benches/inject.sp): the test-mode code waveform in the dark.

  misses        windows whose latched flag disagrees with the code, over 8 channels x codes 0, 1, 2, 4
                (row injector: none, at each of 10 seeds)
  rest_vd_mv    per channel: D's rest level (mV) at the end of the first window's code-0 part, the
                seed's fingerprint (design review R7). At rest the clamp MCL supplies the comparator's
                rest balance theta_eff I_p = I_MNT,sat - I_MPM, so D = VBC - V_GS,MCL(theta_eff I_p):
                D about n U_T (36 mV) lower means e times more theta_eff; a channel whose offset
                reached zero would rest with D high and FLAG stuck (a miss at every code 0)
  vbi_kick_uv   at each code edge (six a channel): the largest excursion of the core's VBI in 100 us,
                against its level just before (design review R9: under 1% of an LSB, about 360 uV)
  a_kick_mv     at each code edge: the jump of V_A within 0.2 us of the edge (R9: under 2 mV); in
                0.2 us the code's own current (at most 200 pA on about 120 fF) moves V_A by 0.33 mV
  a_dev_mv      per channel: the largest excursion of V_A in 10 us after a code edge, for the record:
                it holds the code current's own ramp and the loop's answer as well as any charge kick
  d_peak_v, o2_peak_v, line_min_v, flag_width_ms
                per channel, in its code-1 window (the weakest code): the peak of V(D), the peak of
                the second inverter's output, the least LINE and the FLAG width (design review R2)
  noise_unit_rms
                the rms of channel 0's unit noise source (v(nz0)) from the first window to the
                end, referred to its knots (design review R10: the seeded noise is there; 0.9 to
                1.1); a source that never moves stops the script
Usage: python3 benches/post/inject.py   (reads inject.dat and stim.txt in $SIGNOFF_DIR)
"""

import numpy as np

from common import CHANNELS, channel_path, emit, read_numbers, read_wrdata, run_dir
from meas.figures import flag_width
from meas.noise import source_rms

T0 = 21e-3  # s, first window
PITCH = 100e-3  # s, four windows a channel
WINDOW = 25e-3  # s
REST = 10e-3  # s at code 0 opening each window
CODES = (0, 1, 2, 4)


def value_at(t, y, when):
    return float(np.interp(when, t, y))


def main():
    folder = run_dir()
    (vdd,) = read_numbers(folder / "stim.txt", 1)
    w = read_wrdata(folder / "inject.dat")
    t, flag = w["time"], w["flag"]
    if t[-1] < T0 + CHANNELS * PITCH - 1e-4:
        raise SystemExit(f"inject.dat ends at {t[-1]:.6g} s, before the last window")
    misses = 0
    for k in range(CHANNELS):
        vbi = w[f"xk{k // 4}.vbi"]
        va = w[f"a{k}"]
        devs_a = []
        for n, code in enumerate(CODES):
            start = T0 + k * PITCH + n * WINDOW
            latch = (t >= start + REST) & (t <= start + WINDOW)
            flagged = bool((flag[latch] > vdd / 2).any())
            misses += flagged != (code != 0)
            if code:
                for edge in (start + REST, start + WINDOW):
                    before_vbi = value_at(t, vbi, edge - 1e-6)
                    near = (t >= edge) & (t <= edge + 100e-6)
                    emit("vbi_kick_uv", float(np.abs(vbi[near] - before_vbi).max()) * 1e6)
                    before_a = value_at(t, va, edge - 1e-6)
                    emit("a_kick_mv", abs(value_at(t, va, edge + 0.2e-6) - before_a) * 1e3)
                    soon = (t >= edge) & (t <= edge + 10e-6)
                    devs_a.append(float(np.abs(va[soon] - before_a).max()))
        v_d = value_at(t, w[f"{channel_path(k)}.xc.d"], T0 + k * PITCH + REST - 0.5e-3)
        emit("rest_vd_mv", v_d * 1e3)
        emit("a_dev_mv", max(devs_a) * 1e3)
        code1 = T0 + k * PITCH + CODES.index(1) * WINDOW
        sel = (t >= code1 + REST) & (t <= code1 + WINDOW)
        emit("d_peak_v", float(w[f"{channel_path(k)}.xc.d"][sel].max()))
        emit("o2_peak_v", float(w[f"{channel_path(k)}.xc.o2"][sel].max()))
        emit("line_min_v", float(w["line"][sel].min()))
        span = (t >= code1 + REST - 1e-4) & (t <= code1 + WINDOW)
        emit("flag_width_ms", flag_width(t[span], flag[span], vdd, code1 + REST).value * 1e3)
    emit("misses", misses)
    try:
        rms = source_rms(t, w["nz0"], T0, T0 + CHANNELS * PITCH)
    except ValueError as err:
        raise SystemExit(f"inject.dat: {err}") from None
    emit("noise_unit_rms", rms)


if __name__ == "__main__":
    main()
