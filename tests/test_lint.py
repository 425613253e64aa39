"""Lint of cells/*.spice (review finding R7) and of planted bad netlists."""

from pathlib import Path

import pytest

from meas.lint import lint_file, lint_netlist

CELLS = Path(__file__).resolve().parent.parent / "cells"

GOOD = """\
* a good cell
.subckt good a g vdd vss
* MP2: wide and long for r_o
XMP2 a g vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit of a matched pair, one instance each
XMN1 a a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 nf=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMN2 g a vss vss sky130_fd_pr__nfet_01v8 W = 0.42 L = 20 nf=1 ad = 0.1218 as = 0.1218
+ pd = 1.42 ps = 1.42
* poly resistor and MIM need no junction areas
XR1 vdd a vss sky130_fd_pr__res_high_po W=0.35 L=10
XC1 a g sky130_fd_pr__cap_mim_m3_1 W=30 L=30
* a comment with m=4 and mult=2 is not a device
.ends good
"""


def test_cells_folder_has_netlists():
    spice = sorted(CELLS.glob("*.spice"))
    assert spice, f"no cells/*.spice to lint in {CELLS}: a lint with nothing to read is not a pass"


def test_cells_pass_the_lint():
    problems = [p for path in sorted(CELLS.glob("*.spice")) for p in lint_file(path)]
    assert not problems, "\n".join(problems)


def test_good_netlist_passes():
    assert lint_netlist(GOOD) == []


def test_device_without_junction_areas_is_refused():
    text = GOOD.replace("AD=0.1218 AS=0.1218 PD=1.42 PS=1.42", "")
    problems = lint_netlist(text)
    assert len(problems) == 1
    assert "XMN1" in problems[0] and "ad, as, pd, ps" in problems[0]


def test_continuation_line_missing_is_refused():
    text = GOOD.replace("+ pd = 1.42 ps = 1.42\n", "")
    problems = lint_netlist(text)
    assert len(problems) == 1 and "XMN2" in problems[0] and "pd, ps" in problems[0]


def test_commented_out_junction_areas_do_not_count():
    text = GOOD.replace("+ ad=0.58 as=0.58 pd=4.58 ps=4.58", "* ad=0.58 as=0.58 pd=4.58 ps=4.58")
    problems = lint_netlist(text)
    assert len(problems) == 1 and "XMP2" in problems[0]
    inline = "XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1 $ ad=1 as=1 pd=1 ps=1\n"
    assert lint_netlist(inline)


def test_zero_junction_area_is_refused():
    text = GOOD.replace("ad=0.58", "ad=0")
    assert any("ad = 0" in p for p in lint_netlist(text))


@pytest.mark.parametrize("planted", [
    "XMN3 a a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=20 ad=1 as=1 pd=1 ps=1 m=4",
    "XMN3 a a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=20 ad=1 as=1 pd=1 ps=1 M = 4",
    "XMN3 a a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=20 ad=1 as=1 pd=1 ps=1\n+ mult=2",
    "XC2 a g sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2",
    "XR2 vdd a vss sky130_fd_pr__res_high_po W=0.35 L=10 MULT=3",
])
def test_multiplier_is_refused(planted):
    text = GOOD.replace(".ends good", planted + "\n.ends good")
    problems = lint_netlist(text)
    assert len(problems) == 1 and "m= or mult=" in problems[0]


def test_other_mos_models_and_m_instances_are_checked():
    text = "M1 d g s b sky130_fd_pr__pfet_01v8_lvt W=2 L=1\n"
    assert any("M1" in p and "lacks" in p for p in lint_netlist(text))
    text = "XM1 d g s b sky130_fd_pr__special_nfet_latch W=2 L=1\n"
    assert lint_netlist(text)


def test_problem_names_its_line():
    text = "* header\n\nXM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1\n"
    assert lint_netlist(text)[0].startswith("line 3:")


def test_params_named_like_m_are_not_multipliers():
    text = ".param mw=2 lm=4\nXM1 d g s b sky130_fd_pr__nfet_01v8 W={mw} L={lm} ad=1 as=1 pd=1 ps=1\n"
    assert lint_netlist(text) == []


def test_lint_file_names_the_file(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("XM1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1 m=2\n")
    problems = lint_file(path)
    assert len(problems) == 2 and all(p.startswith("bad.spice: line 1:") for p in problems)
