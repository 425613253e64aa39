"""Figures of the supply-step bench (benches/supply.sp, design review R14).

VDD rises by dv_j in 10 us at t_j = 20 ms + j x 25 ms and falls back slowly. For each rise it prints
step_mv and flagged: 1 when FLAG passed half the supply between t_j and t_j + 15 ms, or when FLAG
was not low throughout the millisecond before t_j (the step can't be judged, so it counts against
the design); 0 otherwise. Then vdd_step_max_mv: the largest rise that raised no flag with every
smaller rise raising none (0 when the smallest did). The log gives each channel's peak of D in
each window.
Usage: python3 benches/post/supply.py   (reads supply.dat and stim.txt in $SIGNOFF_DIR)
"""

import numpy as np

from common import CHANNELS, channel_path, emit, read_numbers, read_wrdata, run_dir

T_FIRST = 20e-3  # s, first rise
T_PITCH = 25e-3  # s, between rises
T_JUDGE = 15e-3  # s, a flag counts from the rise to this long after it
LOW_BEFORE = 1e-3  # s, FLAG must be low this long before a rise for the rise to be judged
STEPS_MV = (10, 20, 30, 50, 70, 100, 120, 150)  # the deck's rises, in order


def step_flagged(t, flag, vdd_t, t_step):
    """(flagged, note): FLAG above half the supply within T_JUDGE of the rise, or not low before it."""
    before = (t >= t_step - LOW_BEFORE) & (t < t_step)
    after = (t >= t_step) & (t < t_step + T_JUDGE)
    if not before.any() or not after.any():
        raise SystemExit(f"supply.dat does not cover the rise at {t_step * 1e3:g} ms")
    if (flag[before] > vdd_t[before] / 2).any():
        return True, "FLAG was not low before the rise: counted as flagged"
    if (flag[after] > vdd_t[after] / 2).any():
        first = t[after][np.argmax(flag[after] > vdd_t[after] / 2)]
        return True, f"FLAG rose {(first - t_step) * 1e3:.3f} ms after the rise"
    return False, "no flag"


def largest_quiet_step(steps_mv, flagged):
    """The largest rise with no flag, every smaller rise quiet too; 0 if the first flagged."""
    best = 0.0
    for dv, hit in zip(steps_mv, flagged):
        if hit:
            break
        best = dv
    return float(best)


def main():
    folder = run_dir()
    (vdd,) = read_numbers(folder / "stim.txt", 1)
    w = read_wrdata(folder / "supply.dat")
    t = w["time"]
    flag = w["flag"]
    vdd_t = w["vdd"]
    rise = float(vdd_t[t >= T_FIRST + 1e-3][0] - vdd)
    if abs(rise - STEPS_MV[0] * 1e-3) > 1e-3:
        raise SystemExit(f"the first rise is {rise * 1e3:.2f} mV, not {STEPS_MV[0]} mV: deck and post disagree")
    hits = []
    for j, dv in enumerate(STEPS_MV):
        tj = T_FIRST + j * T_PITCH
        hit, note = step_flagged(t, flag, vdd_t, tj)
        hits.append(hit)
        span = (t >= tj) & (t < tj + T_JUDGE)
        peaks = ", ".join(f"{float(w[f'{channel_path(k)}.xc.d'][span].max()):.3f}" for k in range(CHANNELS))
        print(f"# rise of {dv} mV at {tj * 1e3:g} ms: {note}; D peaks (V, channels 0 to 7): {peaks}")
        emit("step_mv", dv)
        emit("flagged", 1 if hit else 0)
    emit("vdd_step_max_mv", largest_quiet_step(STEPS_MV, hits))


if __name__ == "__main__":
    main()
