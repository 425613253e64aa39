"""Figures of the P-node bench (benches/pnode.sp).

  x_50p        peak I(MPP) / I_p - 1 for a 50 pA step on 100 pA (design review R1: at least 0.3)
  ip_pa        I_p, MPP's standing current before the step
  q_min_fc     least charge packet drawn from P after which FLAG rises within 5 ms, every larger one
               flagging too (design review R2); the failing 1000 fC if none or not monotone
It first checks that the bench's replica of MPP's diode has the devices of cells/lecto_comp.spice.
Usage: python3 benches/post/pnode.py   (reads pnode.dat and stim.txt in $SIGNOFF_DIR)
"""

import numpy as np

from common import check_replicas, emit, read_numbers, read_wrdata, run_dir

T_STEP = 10e-3
PACKETS_FC = (5, 10, 15, 20, 30, 40, 60, 80, 120, 160)
T_PACKET0, PACKET_PITCH, FLAG_WITHIN = 20e-3, 10e-3, 5e-3
NONE_FC = 1000.0


def main():
    check_replicas("cells/lecto_comp.spice", "benches/pnode.sp", {"XMPP": "XMPPR", "XMPPC": "XMPPCR"})
    folder = run_dir()
    (vdd,) = read_numbers(folder / "stim.txt", 1)
    w = read_wrdata(folder / "pnode.dat")
    t, impp, flag = w["time"], w["impp"], w["flag"]
    before = (t > T_STEP - 1e-3) & (t < T_STEP)
    i_p = float(np.mean(impp[before]))
    after = (t > T_STEP) & (t < T_STEP + 8e-3)
    emit("ip_pa", i_p * 1e12)
    emit("x_50p", float(impp[after].max()) / i_p - 1)
    flagged = []
    for n, _q in enumerate(PACKETS_FC):
        start = T_PACKET0 + n * PACKET_PITCH
        sel = (t >= start) & (t <= start + FLAG_WITHIN)
        flagged.append(bool((flag[sel] > vdd / 2).any()))
    q_min = NONE_FC
    for n in range(len(PACKETS_FC)):
        if all(flagged[n:]):
            q_min = float(PACKETS_FC[n])
            break
    emit("q_min_fc", q_min)


if __name__ == "__main__":
    main()
