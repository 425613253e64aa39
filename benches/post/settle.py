"""Figures of the settle bench (benches/settle.sp).

  undershoots   per channel and run: excursions of V_A past its final value by over 1% of the change
                after the 100 pA to 1.3 nA step at 5 ms (row undershoot: at most one), first with no
                wire at A (settle1.dat), then with 20 fF at A (settle2.dat)
  tr_us         per channel and run: T_R of that step, for the record
Usage: python3 benches/post/settle.py   (reads settle1.dat and settle2.dat in $SIGNOFF_DIR)
"""

from common import CHANNELS, emit, read_wrdata, run_dir
from meas.figures import rise_time, undershoots

T_STEP = 5e-3


def main():
    for run, wire in (("settle1.dat", "no wire"), ("settle2.dat", "20 fF of wire")):
        w = read_wrdata(run_dir() / run)
        t = w["time"]
        for k in range(CHANNELS):
            va = w[f"a{k}"]
            count = undershoots(t, va, T_STEP)
            if count.reason:
                raise SystemExit(f"{wire}, channel {k}: the undershoot count is not a clean reading: {count.reason}")
            emit("undershoots", count.count)
            emit("tr_us", rise_time(t, va, T_STEP).value * 1e6)


if __name__ == "__main__":
    main()
