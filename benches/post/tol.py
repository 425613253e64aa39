"""Figures of the tolerance bench (benches/tol.sp).

  tr_us          T_R with gmin = abstol = 1e-14, then with 1e-15
  tr_shift_pct   |T_R(1e-15) - T_R(1e-14)| / T_R(1e-14) in percent (row tolerance: at most 2)
Usage: python3 benches/post/tol.py   (reads tol1.dat and tol2.dat in $SIGNOFF_DIR)
"""

from common import emit, read_wrdata, run_dir
from meas.figures import rise_time

T_STEP = 2e-3


def t_r(path):
    w = read_wrdata(path)
    tr = rise_time(w["time"], w["a0"], T_STEP)
    if not tr.ok:
        raise SystemExit(f"{path}: no T_R: {tr.reason}")
    return tr.value


def main():
    folder = run_dir()
    loose, tight = t_r(folder / "tol1.dat"), t_r(folder / "tol2.dat")
    emit("tr_us", loose * 1e6)
    emit("tr_us", tight * 1e6)
    emit("tr_shift_pct", abs(tight - loose) / loose * 100)


if __name__ == "__main__":
    main()
