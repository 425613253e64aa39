"""Figures of the quiet bench (benches/quiet.sp).

  false_flags   runs (of five) with FLAG above VDD/2 at any sample from 20 ms to 70 ms (row quiet)
  line_min_v    least LINE in that window, per run (how close a run came to a flag)
  noise_unit_rms
                per run: the rms of channel 0's unit noise source (v(nz0)) in that window, referred
                to its knots (design review R10: the seeded noise is there; 0.9 to 1.1); a source
                that never moves stops the script
Usage: python3 benches/post/quiet.py   (reads quiet1.dat .. quiet5.dat and stim.txt in $SIGNOFF_DIR)
"""

from common import emit, read_numbers, read_wrdata, run_dir
from meas.figures import false_flag
from meas.noise import source_rms

RUNS = ("100 pA", "1 nA", "10 nA", "ramp from 100 pA", "ramp from 5 nA")
T0, T1 = 20e-3, 70e-3


def main():
    folder = run_dir()
    (vdd,) = read_numbers(folder / "stim.txt", 1)
    count = 0
    for n, _label in enumerate(RUNS, start=1):
        w = read_wrdata(folder / f"quiet{n}.dat")
        t, flag, line = w["time"], w["flag"], w["line"]
        count += false_flag(t, flag, vdd, T0, T1)
        window = (t >= T0) & (t <= T1)
        emit("line_min_v", float(line[window].min()))
        try:
            rms = source_rms(t, w["nz0"], T0, T1)
        except ValueError as err:
            raise SystemExit(f"quiet{n}.dat: {err}") from None
        emit("noise_unit_rms", rms)
    emit("false_flags", count)


if __name__ == "__main__":
    main()
