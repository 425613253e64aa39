"""Figures of the seeds benches (design review R19: mismatch at the cold corners).

Every channel of the column steps at once, so each is judged by its own comparator (LINE and FLAG are
shared): its flag is its own second inverter's output O2 rising above VDD/2, with its own D above
D_TRIP (benches/post/steps.py) by then (meas.figures.own_flag_time).

step (benches/seeds_step.sp: 100 pA, every channel +50 pA at 25 ms, held to 50 ms):
  flag_ms         per channel: the step to its own O2 above VDD/2; the failing 1000 ms if O2 was high
                  in the 1 ms before the step or never rose, or if D had not risen (row flag_50p_seeds)
  d_peak_v        per channel: the peak of D from the step to the end
  column_flag_ms  the step to FLAG above VDD/2 (the first channel's flag; 1000 ms if none or if FLAG
                  was high in the 1 ms before), for the record
code1 (benches/seeds_code1.sp: dark, PED from 1 ms, code 0 from 21 ms, code 1 on every channel's C0
line from 31 ms to 46 ms):
  misses          the channels that missed: O2 above VDD/2 at any sample of the code-0 window (21 to
                  31 ms), or no flag of their own in the code-1 window (row code1_seeds)
  d_peak_v        per channel: the peak of D in the code-1 window
  flag_ms         per channel: code 1's edge to its own O2 above VDD/2 (1000 ms where none counted)
  rest_vd_mv      per channel: D's level 0.5 ms before code 1 (its rest offset's fingerprint)
Both print noise_unit_rms, the rms of channel 0's unit noise source (v(nz0)) over the judged span,
referred to its knots (the seeded noise is there: 0.9 to 1.1); a source that never moves stops the
script. The log names each channel's verdict.
Usage: python3 benches/post/seeds.py step|code1   (reads seeds_step.dat or seeds_code1.dat and
stim.txt in $SIGNOFF_DIR)
"""

import sys

import numpy as np

from common import CHANNELS, channel_path, emit, read_numbers, read_wrdata, run_dir
from meas.figures import flag_time, own_flag_time
from meas.noise import source_rms
from steps import D_TRIP

MISSING = 1.0  # s, the failing flag time (1000 ms)
LOW_BEFORE = 1e-3  # s, O2 must be low this long before the step
# seeds_step.sp
STEP_AT, STEP_END = 25e-3, 50e-3  # s
# seeds_code1.sp
CODE0_AT, CODE1_AT, CODE1_END = 21e-3, 31e-3, 46e-3  # s


def waves(name):
    """The run's data: (vdd, the wrdata columns, each channel's D and O2)."""
    folder = run_dir()
    (vdd,) = read_numbers(folder / "stim.txt", 1)
    w = read_wrdata(folder / name)
    d = [w[f"{channel_path(k)}.xc.d"] for k in range(CHANNELS)]
    o2 = [w[f"{channel_path(k)}.xc.o2"] for k in range(CHANNELS)]
    return vdd, w, d, o2


def judge_step(t, d, o2, vdd, t_step=STEP_AT, t_end=STEP_END):
    """[FlagTime] of each channel for a step of every channel at once at t_step."""
    return [own_flag_time(t, d[k], o2[k], t_step, t_end, vdd, D_TRIP, LOW_BEFORE, MISSING)
            for k in range(len(d))]


def judge_code1(t, d, o2, vdd, t_code0=CODE0_AT, t_code1=CODE1_AT, t_end=CODE1_END):
    """[(missed, reason, FlagTime)] of each channel: a flag of its own at code 0 (t_code0 to t_code1)
    or none in the code-1 window (t_code1 to t_end) is a miss."""
    verdicts = []
    for k in range(len(d)):
        sel = (t >= t_code0) & (t <= t_code1)
        if not sel.any():
            raise ValueError(f"no samples in the code-0 window {t_code0:.6g} to {t_code1:.6g} s")
        high0 = float(o2[k][sel].max())
        ft = own_flag_time(t, d[k], o2[k], t_code1, t_end, vdd, D_TRIP, LOW_BEFORE, MISSING)
        if high0 > vdd / 2:
            verdicts.append((True, f"O2 rose to {high0:.4g} V at code 0", ft))
        elif not ft.ok:
            verdicts.append((True, f"code 1 not flagged: {ft.reason}", ft))
        else:
            verdicts.append((False, "", ft))
    return verdicts


def noise_rms(t, w, t0, t1):
    try:
        return source_rms(t, w["nz0"], t0, t1)
    except ValueError as err:
        raise SystemExit(f"noise source nz0: {err}") from None


def step():
    vdd, w, d, o2 = waves("seeds_step.dat")
    t = w["time"]
    if t[-1] < STEP_END - 1e-6:
        raise SystemExit(f"seeds_step.dat ends at {t[-1]:.6g} s, before {STEP_END:.6g} s")
    after = t >= STEP_AT
    for k, ft in enumerate(judge_step(t, d, o2, vdd)):
        emit("flag_ms", ft.value * 1e3)
        emit("d_peak_v", float(d[k][after].max()))
        print(f"# channel {k}: " + ("flag counted" if ft.ok else f"flag not counted: {ft.reason}"))
    emit("column_flag_ms", flag_time(t, w["flag"], STEP_AT, vdd, LOW_BEFORE, MISSING).value * 1e3)
    emit("noise_unit_rms", noise_rms(t, w, STEP_AT - 5e-3, STEP_END))


def code1():
    vdd, w, d, o2 = waves("seeds_code1.dat")
    t = w["time"]
    if t[-1] < CODE1_END - 1e-6:
        raise SystemExit(f"seeds_code1.dat ends at {t[-1]:.6g} s, before {CODE1_END:.6g} s")
    window = (t >= CODE1_AT) & (t <= CODE1_END)
    misses = 0
    for k, (missed, reason, ft) in enumerate(judge_code1(t, d, o2, vdd)):
        misses += missed
        emit("d_peak_v", float(d[k][window].max()))
        emit("flag_ms", ft.value * 1e3)
        emit("rest_vd_mv", float(np.interp(CODE1_AT - 0.5e-3, t, d[k])) * 1e3)
        print(f"# channel {k}: " + (f"miss: {reason}" if missed else "code 0 quiet, code 1 flagged"))
    emit("misses", misses)
    emit("noise_unit_rms", noise_rms(t, w, CODE0_AT, CODE1_END))


def main():
    modes = {"step": step, "code1": code1}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        raise SystemExit("usage: python3 benches/post/seeds.py step|code1")
    modes[sys.argv[1]]()


if __name__ == "__main__":
    main()
