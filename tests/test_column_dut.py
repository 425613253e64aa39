"""The column benches' device under test is lecto_column's body, one level up.

benches/inc/column_dut.sp instantiates the two cores, the pull-up and the Schmitt trigger itself (so that
signoff can rename the probes of the drawn core's inner nets); this holds those four instances equal to
the ones in cells/lecto_column.spice, with the column's ports mapped to the deck's nets.
"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def joined_lines(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def column_body():
    lines = joined_lines(ROOT / "cells" / "lecto_column.spice")
    head = next(i for i, w in enumerate(lines) if w[0].lower() == ".subckt")
    ports = lines[head][2:]
    body = []
    for words in lines[head + 1 :]:
        if words[0].lower() == ".ends":
            break
        body.append(words)
    return ports, body


def test_column_dut_is_the_column_body():
    ports, body = column_body()
    deck_nets = ("a0 a1 a2 a3 a4 a5 a6 a7 ped c0_0 c1_0 c2_0 c0_1 c1_1 c2_1 c0_2 c1_2 c2_2 c0_3 c1_3 c2_3 "
                 "c0_4 c1_4 c2_4 c0_5 c1_5 c2_5 c0_6 c1_6 c2_6 c0_7 c1_7 c2_7 iref0 iref1 line flag vdd 0").split()
    assert len(ports) == len(deck_nets)
    mapping = {p.upper(): n for p, n in zip(ports, deck_nets)}
    expected = sorted(
        " ".join([w[0].upper()] + [mapping[n.upper()] for n in w[1:-1]] + [w[-1].lower()]) for w in body
    )
    dut = [w for w in joined_lines(ROOT / "benches" / "inc" / "column_dut.sp") if w[0][0] in "xX"]
    got = sorted(" ".join([w[0].upper()] + [n.lower() for n in w[1:-1]] + [w[-1].lower()]) for w in dut)
    assert got == expected
