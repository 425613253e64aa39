"""The datasheet's curve benches: the least flagged step (benches/post/steps.py --curve, design
review R15) and the supply-step judgement (benches/post/supply.py, design review R14), on small
synthetic inputs."""

import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches" / "post"))

import steps  # noqa: E402
import supply  # noqa: E402

STEPS = [20e-12, 25e-12, 30e-12, 35e-12, 40e-12, 45e-12, 50e-12, 75e-12]


def test_least_step_is_the_smallest_of_the_flagged_run_from_the_top():
    flagged = [False, False, False, False, False, True, True, True]
    assert steps.least_flagged(STEPS, flagged) == pytest.approx(45e-12)


def test_a_flagged_step_below_a_missed_one_does_not_count():
    flagged = [False, True, False, False, False, True, True, True]
    assert steps.least_flagged(STEPS, flagged) == pytest.approx(45e-12)


def test_no_flag_at_all_prints_the_failing_value():
    assert steps.least_flagged(STEPS, [False] * 8) == pytest.approx(steps.NO_LEAST_STEP * 1e-12)


def test_steps_in_any_order():
    order = [7, 0, 5, 2, 6, 1, 4, 3]
    flagged = [STEPS[k] >= 35e-12 for k in order]
    assert steps.least_flagged([STEPS[k] for k in order], flagged) == pytest.approx(35e-12)


def test_largest_quiet_supply_step():
    dv = supply.STEPS_MV
    assert supply.largest_quiet_step(dv, [False] * len(dv)) == dv[-1]
    assert supply.largest_quiet_step(dv, [False, False, False, True] + [True] * (len(dv) - 4)) == dv[2]
    assert supply.largest_quiet_step(dv, [True] + [False] * (len(dv) - 1)) == 0
    # a flag at a small rise ends the count even if larger rises were quiet
    assert supply.largest_quiet_step(dv, [False, True] + [False] * (len(dv) - 2)) == dv[0]


def _trace(flag_from=None, flag_to=None, vdd=1.8):
    t = np.linspace(0, 40e-3, 4001)
    flag = np.zeros_like(t)
    if flag_from is not None:
        flag[(t >= flag_from) & (t < flag_to)] = vdd
    return t, flag, np.full_like(t, vdd)


def test_supply_step_quiet():
    t, flag, vdd = _trace()
    hit, note = supply.step_flagged(t, flag, vdd, 20e-3)
    assert not hit and note == "no flag"


def test_supply_step_flag_after_the_rise():
    t, flag, vdd = _trace(20.5e-3, 21.5e-3)
    hit, note = supply.step_flagged(t, flag, vdd, 20e-3)
    assert hit and "after the rise" in note


def test_supply_step_flag_high_before_the_rise_counts_against_the_design():
    t, flag, vdd = _trace(19.5e-3, 19.8e-3)
    hit, note = supply.step_flagged(t, flag, vdd, 20e-3)
    assert hit and "not low before" in note


def test_supply_step_flag_after_the_window_is_not_counted():
    t, flag, vdd = _trace(36e-3, 37e-3)
    hit, _ = supply.step_flagged(t, flag, vdd, 20e-3)
    assert not hit
