"""The model's fit arithmetic, its measures, its netlist handling, the scene, and the Verilog-A model.

Synthetic data with known answers: the fit functions of model/fit.py must give back the parameters
that made the data. The Verilog-A model is compiled with OpenVAF and run in ngspice (both must be on
PATH: a missing tool fails these tests, it does not skip them).
"""

import importlib.util
import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.optimize import fsolve

from conftest import CASES, ROOT

import sys

sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import scene  # noqa: E402
from core_netlist import NETS, Core, cell_units  # noqa: E402
from meas.figures import rise_time, thermal_voltage  # noqa: E402

TEMP = 27.0
UT = thermal_voltage(TEMP)


@pytest.fixture(scope="module")
def make_scene():
    spec = importlib.util.spec_from_file_location("make_scene", CASES / "make_scene.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------- device fits


def test_exponential_fit_gives_back_n_and_i0():
    v = np.linspace(0.40, 0.75, 200)
    i = 2e-17 * np.exp(v / (1.31 * UT))
    n, i0, worst = fit.exponential_fit(v, i, TEMP, 80e-12, 10e-9)
    assert n == pytest.approx(1.31, rel=1e-6)
    assert i0 == pytest.approx(2e-17, rel=1e-5)
    assert worst < 1e-6


def test_ekv_fit_gives_back_n_i0_and_the_specific_current():
    v = np.linspace(0.40, 0.75, 300)
    i = fit.ekv_current(v, 1.28, 1.3e-17, 26e-9, TEMP)
    n, i0, i_s, worst = fit.ekv_fit(v, i, TEMP, 80e-12, 10e-9)
    assert n == pytest.approx(1.28, rel=1e-4)
    assert i0 == pytest.approx(1.3e-17, rel=1e-3)
    assert i_s == pytest.approx(26e-9, rel=1e-3)
    assert worst < 1e-4


def test_ekv_current_is_the_exponential_in_weak_inversion():
    v = np.array([0.45, 0.50])
    weak = 1.3e-17 * np.exp(v / (1.28 * UT))
    assert fit.ekv_current(v, 1.28, 1.3e-17, 1.0, TEMP) == pytest.approx(weak, rel=1e-3)


def test_local_slope_and_interpolation():
    x = np.linspace(0, 1, 101)
    y = 3 * x + 0.2 * (x - 0.5) ** 3
    assert fit.local_slope(x, y, 0.5, 0.05) == pytest.approx(3.0, rel=1e-3)
    assert fit.interpolate_at(x, y, 0.25) == pytest.approx(3 * 0.25 + 0.2 * (-0.25) ** 3, abs=1e-4)
    with pytest.raises(ValueError):
        fit.interpolate_at(x, y, 2.0)


def test_ac_capacitance():
    f = np.array([1e3, 5e3, 1e4])
    current = 1j * 2 * np.pi * f * 3.2e-12
    assert fit.ac_capacitance(f, current) == pytest.approx(3.2e-12)


# ---------------------------------------------------------------- the channel's AC response


def small_signal(f, c_a, g_m2, g_o2, g_m, g_of, c_g, c, c_p, g_p):
    """v_a, v_g, v_p of the model's equations with 1 A drawn from A."""
    out = []
    for w in 2 * np.pi * f:
        m = np.array([
            [1j * w * c_a + g_o2, g_m2, 0],
            [-g_m, g_m + g_of + 1j * w * (c_g + c), -1j * w * c],
            [0, -1j * w * c, g_p + 1j * w * (c + c_p)],
        ])
        out.append(np.linalg.solve(m, np.array([-1, 0, 0], dtype=complex)))
    out = np.array(out)
    return out[:, 0], out[:, 1], out[:, 2]


def test_ac_fits_give_back_the_capacitances():
    f = np.logspace(1, 7, 121)
    truth = dict(c_a=84e-15, g_m2=3e-9, g_o2=1.6e-11, g_m=1.8e-6, g_of=3.5e-8, c_g=55e-15, c=3.2e-12,
                 c_p=350e-15, g_p=2.4e-9)
    va, vg, vp = small_signal(f, **truth)
    c_a = fit.capacitance_a(f, va, vg, truth["g_m2"], truth["g_o2"], 1e3, 30e3)
    assert c_a == pytest.approx(truth["c_a"], rel=1e-6)
    alpha, c_p, g_p = fit.p_node(f, vg, vp, truth["c"], 2e3, 50e3)
    assert alpha == pytest.approx(truth["c"] / (truth["c"] + truth["c_p"]), rel=1e-3)
    assert c_p == pytest.approx(truth["c_p"], rel=1e-2)
    assert g_p == pytest.approx(truth["g_p"], rel=2e-2)
    c_g = fit.capacitance_g(f, va, vg, vp, truth["g_m"], truth["g_of"], truth["c"], 200e3, 2e6)
    assert c_g == pytest.approx(truth["c_g"], rel=1e-6)


def test_p_node_refuses_a_plateau_above_one():
    f = np.logspace(2, 6, 41)
    with pytest.raises(ValueError):
        fit.p_node(f, np.ones_like(f, dtype=complex), 1.2 * np.ones_like(f, dtype=complex), 3e-12, 2e3, 50e3)


# ---------------------------------------------------------------- the comparator


def test_trip_time_is_charge_over_excess_without_the_clamp():
    # with a clamp that fades within microvolts, D integrates I_m (x - theta) from rest to the trip
    t = fit.trip_time(0.6, 0.25, 4e-15, 1e-6, 20e-6, 80e-12, 0.24, 0.2, 1.8, TEMP)
    assert t == pytest.approx(20e-6 + 4e-15 / (80e-12 * 0.35), rel=1e-3)


def test_trip_time_under_threshold_never_trips():
    assert fit.trip_time(0.2, 0.25, 4e-15, 0.05, 0.0, 80e-12, 0.24, 0.2, 1.8, TEMP) == math.inf


def test_fit_comparator_gives_back_the_charge_the_clamp_and_the_delay():
    xs = np.array([0.28, 0.32, 0.5, 0.8, 1.2])
    args = (0.236, 82e-12, 0.235, 0.233, 1.8, TEMP)
    times = [fit.trip_time(x, 0.236, 2.6e-15, 0.023, 18e-6, 82e-12, 0.235, 0.233, 1.8, TEMP) for x in xs]
    q_th, v_cl, t_inv, worst = fit.fit_comparator(xs, times, *args)
    assert q_th == pytest.approx(2.6e-15, rel=1e-3)
    assert v_cl == pytest.approx(0.023, rel=1e-3)
    assert t_inv == pytest.approx(18e-6, rel=1e-3)
    assert worst < 1e-5


def test_fit_comparator_refuses_a_copy_under_threshold():
    with pytest.raises(ValueError):
        fit.fit_comparator([0.2, 0.5, 0.8], [1e-3, 1e-4, 5e-5], 0.236, 82e-12, 0.235, 0.233, 1.8, TEMP)


# ---------------------------------------------------------------- the recovery leg


def test_leg_current_is_a_rounded_rectifier():
    # far above the knee: k_x times the excess; far below it: almost nothing; at the knee: k_x w_kn / 2
    assert fit.leg_current(200e-12, 12.0, 33e-12, 1e-12) == pytest.approx(12.0 * 167e-12, rel=1e-4)
    assert fit.leg_current(5e-12, 12.0, 33e-12, 1e-12) < 12.0 * 1e-14
    assert fit.leg_current(33e-12, 12.0, 33e-12, 1e-12) == pytest.approx(6e-12)


def test_fit_leg_gives_back_the_gain_the_knee_and_its_rounding():
    i_cl = np.concatenate((np.linspace(2e-12, 30e-12, 8), np.linspace(34e-12, 200e-12, 60)))
    i_x = fit.leg_current(i_cl, 11.9, 33.3e-12, 1.2e-12)
    k_x, i_kn, w_kn, worst = fit.fit_leg(i_cl, i_x)
    assert k_x == pytest.approx(11.9, rel=1e-4)
    assert i_kn == pytest.approx(33.3e-12, rel=1e-4)
    assert w_kn == pytest.approx(1.2e-12, rel=1e-2)
    assert worst < 1e-14


def test_fit_leg_refuses_a_span_that_does_not_cross_the_knee():
    i_cl = np.linspace(40e-12, 200e-12, 20)
    with pytest.raises(ValueError):
        fit.fit_leg(i_cl, fit.leg_current(i_cl, 11.9, 33.3e-12, 1.2e-12))


# ---------------------------------------------------------------- T_R, errors, events


def test_rise_time_of_a_first_order_step_as_the_bench_windows_it():
    # the bench's window: from 2 ms before the step to the return edge, 20 ms after it
    tau, t_step = 17e-6, 20e-3
    t = np.concatenate((np.linspace(0, t_step, 2001), t_step + np.linspace(1e-8, 20e-3, 200001)))
    v = 0.92 - 0.024 * (1 - np.exp(-np.clip(t - t_step, 0, None) / tau))
    hold = (t >= t_step - 2e-3) & (t < t_step + 20e-3)
    tr = rise_time(t[hold], v[hold], t_step)
    assert tr.value == pytest.approx(tau * math.log(10), rel=1e-3)
    assert tr.peak == pytest.approx(-0.024, rel=1e-6)


def test_rise_time_of_the_model_equation_for_a_doubled_current():
    # node A alone: c_a dV/dt = I_ped exp(-a dV / (n U_T)) - 2 I_ped; T_R against its closed form
    c_a, a_f, n = 84e-15, 0.98, 1.3
    k = a_f / (n * UT)

    def rhs(_, y):
        return [(100e-12 * np.exp(-k * y[0]) - 200e-12) / c_a]

    sol = solve_ivp(rhs, [0, 1e-3], [0.0], max_step=2e-7, rtol=1e-10, atol=1e-12)
    t = np.concatenate(([-1e-3], sol.t))
    v = np.concatenate(([0.0], sol.y[0]))
    tr = rise_time(t, v, 0.0)
    # u = exp(-k V) follows the logistic du/dt = (k I / c_a) u (2 - u), u(0) = 1: u = 2 / (1 + e^{-s}),
    # s = 2 k I t / c_a; 90% of the final -ln2/k is u = 2^0.9, so s = -ln(2^0.1 - 1)
    t90 = -c_a / (2 * 100e-12 * k) * math.log(2 ** 0.1 - 1)
    assert tr.value == pytest.approx(t90, rel=2e-3)


def test_tr_error_pct():
    assert fit.tr_error_pct(44.0, 40.0) == pytest.approx(10.0)
    assert fit.tr_error_pct(36.0, 40.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        fit.tr_error_pct(40.0, 0.0)


def test_event_in_window():
    t = np.linspace(0, 60e-3, 60001)
    ev = np.where((t > 20.3e-3) & (t < 21.5e-3), 1.8, 0.0)
    flagged, when = fit.event_in_window(t, ev, 20e-3, 40e-3, 1.8)
    assert flagged and when == pytest.approx(0.3e-3, abs=2e-6)
    late = np.where(t > 41e-3, 1.8, 0.0)
    assert fit.event_in_window(t, late, 20e-3, 40e-3, 1.8) == (False, 1.0)
    high_before = np.where(t > 19.5e-3, 1.8, 0.0)
    assert fit.event_in_window(t, high_before, 20e-3, 40e-3, 1.8) == (False, 1.0)


def test_rising_edges_and_matching():
    t = np.linspace(0, 1, 1001)
    v = np.where(((t > 0.2004) & (t < 0.3004)) | (t > 0.7004), 1.0, 0.0)
    edges = fit.rising_edges(t, v, 0.5)
    assert edges == pytest.approx([0.2005, 0.7005], abs=1e-9)
    pairs, missed, extra = fit.match_events([(0, 0.2), (1, 0.5)], [(0, 0.2012), (2, 0.5)], 2e-3)
    assert pairs == [((0, 0.2), (0, 0.2012))]
    assert missed == [(1, 0.5)] and extra == [(2, 0.5)]


# ---------------------------------------------------------------- the core's netlist


@pytest.fixture(scope="module")
def schematic_core():
    return Core(bench.schematic_netlist())


def test_channel0_devices_are_found_in_the_schematic(schematic_core):
    found = schematic_core.channel0()
    assert set(found) == {"mp2", "mp1", "mpb", "mppc", "mnp", "mnx", "mcl", "mpc", "mim"}
    assert found["mp2"][5].lower() == "sky130_fd_pr__pfet_01v8"
    assert found["mp1"][5].lower() == "sky130_fd_pr__pfet_01v8_lvt"
    # the comparator's groups of units: P's floor, the leg's pull-down on P, the copy's two cascodes
    # (as many as the cell holds: read from cells/lecto_comp.spice, at least one each)
    counts = [len(found[k]) for k in ("mnp", "mnx", "mpc")]
    assert counts == [cell_units("MNP"), cell_units("MNX"), cell_units("MPC")] and min(counts) >= 1
    assert {d[2].lower() for d in found["mnx"]} == {NETS["h"].lower()}
    assert found["mcl"][2].lower() == NETS["vbc"].lower()


def test_probe_brings_out_nets_and_moves_a_terminal(schematic_core):
    ch = schematic_core.channel0()
    lines = schematic_core.probe("core_probe", expose=[NETS["p"]], breaks=[(ch["mppc"], NETS["p"], "brk")])
    head = lines[0].split()
    assert head[:2] == [".subckt", "core_probe"] and head[-2:] == [NETS["p"], "brk"]
    moved = [line for line in lines if line.split()[0] == ch["mppc"][0]]
    assert len(moved) == 1 and "brk" in moved[0].split()[1:4:2] and moved[0].split()[2] == ch["mppc"][2]
    # the original device list is not changed
    assert NETS["p"].lower() in {ch["mppc"][1].lower(), ch["mppc"][3].lower()}


def test_probe_moves_a_group_of_units_onto_one_port(schematic_core):
    ch = schematic_core.channel0()
    lines = schematic_core.probe("core_probe", breaks=[(ch["mnp"], NETS["p"], "brk_mnp")])
    head = lines[0].split()
    assert head.count("brk_mnp") == 1 and head[-1] == "brk_mnp"
    names = {d[0] for d in ch["mnp"]}
    moved = [line.split() for line in lines if line.split()[0] in names]
    assert len(ch["mnp"]) > 1
    assert len(moved) == len(ch["mnp"]) and all(words[1] == "brk_mnp" for words in moved)


def test_device_line_keeps_model_and_sizes(schematic_core):
    mp2 = schematic_core.channel0()["mp2"]
    line = Core.device_line(mp2, "XB2", ["d", "g", "s", "b"]).split()
    assert line[:6] == ["XB2", "d", "g", "s", "b", mp2[5]]
    assert line[6:] == mp2[6:]


# ---------------------------------------------------------------- the scene


def test_scene_file_is_its_generators_output(make_scene):
    text = (CASES / "scene_10s.csv").read_text()
    assert text.splitlines()[0].startswith(
        f"# scene_10s.csv, written by tests/cases/make_scene.py (seed {make_scene.SEED})")
    assert text == make_scene.text(make_scene.SEED)
    assert make_scene.text(make_scene.SEED + 1) != text


def test_scene_length_channels_and_range():
    curves = scene.read_scene(CASES / "scene_10s.csv")
    assert sorted(curves) == list(range(8))
    for times, currents in curves.values():
        assert times[0] == 0.0 and times[-1] == pytest.approx(10.0)
        assert min(currents) >= 100e-12 * (1 - 1e-6) and max(currents) <= 10e-9 * (1 + 1e-6)


def test_scene_has_steps_ramps_and_static_stretches(make_scene):
    curves = scene.read_scene(CASES / "scene_10s.csv")
    steps = ramps = static = 0
    for times, currents in curves.values():
        for t0, t1, i0, i1 in zip(times, times[1:], currents, currents[1:]):
            change = abs(math.log(i1 / i0))
            if t1 - t0 <= 1.01e-6 and change > math.log(1.05):
                steps += 1
            elif t1 - t0 >= 0.25 and change == 0:
                static += 1
            elif t1 - t0 > 1e-3 and change > 0:
                ramps += 1
                # a ramp is linear and slow: it moves by at most its lower level a second (a doubling
                # over a second from its lower end, as the quiet bench's ramps rise by I0 a second)
                assert abs(i1 - i0) / (t1 - t0) <= min(i0, i1) * (1 + 1e-6)
    assert steps >= 30 and ramps >= 20 and static >= 30
    _, kinds = make_scene.scene()
    assert {k for segs in kinds.values() for k, _, _ in segs} == {"static", "step", "ramp"}


def test_scene_moving_edge_crosses_the_column_in_the_first_second():
    curves = scene.read_scene(CASES / "scene_10s.csv")
    for k in range(8):
        times, currents = curves[k]
        t_on = 0.30 + 0.015 * k
        before = np.interp(t_on, times, currents)
        after = np.interp(t_on + 2e-6, times, currents)
        assert after > 1.2 * before or after == pytest.approx(10e-9)


def test_scene_reader_refuses_a_bad_file(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("channel,t_s,i_a\n0,0,1e-10\n0,x,1e-10\n")
    with pytest.raises(SystemExit):
        scene.read_scene(bad)


# ---------------------------------------------------------------- the Verilog-A model

PARAMS = {  # plausible values near a tt fit, rounded: test inputs, not a result
    "i0": 1.3e-17, "n2": 1.28, "i_s": 26e-9, "r_o2": 6.2e10, "i_ro2": 100e-12, "c_a": 35e-15, "g_m": 1.8e-6,
    "a_f": 0.98, "i_cmax": 100e-9, "v_sg1": 0.354, "v_sdb": 0.523, "c_g": 55e-15, "c": 6.2e-12, "c_p": 350e-15,
    "i_p": 83e-12, "n_p": 1.32, "v_sgp": 0.611, "i_fl": 45.6e-12, "k_x": 12.0, "i_kn": 33.3e-12, "w_kn": 1.2e-12,
    "m_c": 2.01, "theta": 0.218, "q_th": 5e-15, "v_d0": 0.215, "v_sw": 0.3, "v_cl": 0.025, "t_inv": 30e-6,
}
T_FALL = 20e-3  # s, the darkening of the model test's third channel
FORBIDDEN = ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "above", "idt")


def va_text():
    return (ROOT / "model" / "lecto_channel.va").read_text()


def test_va_is_continuous_time_only():
    code = "\n".join(line.split("//")[0] for line in va_text().splitlines())
    for word in FORBIDDEN:
        assert not re.search(rf"\b{word}\s*\(", code), f"{word}() in lecto_channel.va"
    assert "@" not in code, "an event control (@) in lecto_channel.va"
    assert "ddt(" in code


def test_model_card_and_va_declare_the_same_parameters():
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", va_text()))
    written = set(re.findall(r"(\w+)=", bench.model_card(PARAMS)))
    assert written == declared - {"v_w"}, "model_card writes every fitted parameter of the model"


def dc_solution(p, i_ph, vdd=1.8):
    """V_A and V_G of the model's equations at rest."""
    n1 = p["i_cmax"] / (p["g_m"] * UT)
    g_of = p["g_m"] * (1 / p["a_f"] - 1)

    def equations(x):
        va, vg = x
        iw = p["i0"] * math.exp((vdd - vg) / (p["n2"] * UT))
        i2 = p["i_s"] * math.log1p(math.sqrt(iw / p["i_s"])) ** 2 * math.exp((vdd - va) / (p["r_o2"] * p["i_ro2"]))
        i1 = p["i_cmax"] * math.exp((vg - va - p["v_sg1"]) / (n1 * UT))
        ib = p["i_cmax"] + g_of * (vdd - vg - p["v_sdb"])
        return [(i2 - i_ph) / i_ph, (i1 - ib) / p["i_cmax"]]

    va, vg = fsolve(equations, [0.9, 1.27], xtol=1e-12)
    return va, vg


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is needed on PATH for the model's tests"
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "lecto_channel.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lecto_channel.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    steps = bench.pwl(100e-12, [(900e-12, 20e-3)])
    weak = bench.pwl(100e-12, [(10e-12, 20e-3)])
    # a darkening from 10 nA to 100 pA at 20 ms, then a 50 pA step 1 ms later (design review R16)
    dark = f"PWL(0 10n {T_FALL:g} 10n {T_FALL + 1e-6:g} 100p {T_FALL + 1e-3:g} 100p {T_FALL + 1e-3 + 1e-6:g} 150p)"
    deck = f"""model test
{bench.model_card(PARAMS)}
.temp {TEMP:g}
VDD vdd 0 1.8
N0 a0 ev0 vdd 0 lecto_ch
N1 a1 ev1 vdd 0 lecto_ch
N2 a2 ev2 vdd 0 lecto_ch
C0 a0 0 50f
C1 a1 0 50f
C2 a2 0 50f
I0 a0 0 {steps}
I1 a1 0 {weak}
I2 a2 0 {dark}
{bench.OPTIONS}
.control
pre_osdi {osdi}
set num_threads=1
op
let va = v(a0)
echo "va $&va" > op.txt
tran 10u 45m 0 10u
set wr_singlescale
set wr_vecnames
wrdata tran.dat v(a0) v(ev0) v(ev1) v(ev2)
.endc
.end
"""
    (folder / "test.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and "error" not in (result.stdout + result.stderr).lower(), result.stdout[-2000:]
    return folder


def test_model_rest_level_is_its_equations(model_run):
    va = bench.read_values(model_run / "op.txt", ["va"])["va"]
    expected, _ = dc_solution(PARAMS, 100e-12)
    assert va == pytest.approx(expected, abs=1e-4)


def test_model_flags_a_tenfold_step_and_not_a_tenth(model_run):
    from meas.wave import read_wrdata

    w = read_wrdata(model_run / "tran.dat")
    flagged, when = fit.event_in_window(w["time"], w["v(ev0)"], 20e-3, 40e-3, 1.8)
    assert flagged and when < 1e-3
    assert fit.event_in_window(w["time"], w["v(ev1)"], 20e-3, 40e-3, 1.8) == (False, 1.0)
    # V_A settles at the model's own DC level for 1 nA
    t = w["time"]
    late = (t > 38e-3) & (t < 40e-3)
    expected, _ = dc_solution(PARAMS, 1e-9)
    assert float(np.mean(w["v(a0)"][late])) == pytest.approx(expected, abs=5e-4)


def test_model_recovers_from_a_darkening_without_a_flag(model_run):
    # the recovery leg pulls P back after a fall from 10 nA to 100 pA: no flag from the fall, and a
    # 50 pA step 1 ms later is flagged within the step bench's 20 ms (design review R16 and R17)
    from meas.wave import read_wrdata

    w = read_wrdata(model_run / "tran.dat")
    t, ev = w["time"], w["v(ev2)"]
    assert float(np.max(ev[(t > 5e-3) & (t < T_FALL + 1e-3)])) < 0.9
    flagged, when = fit.event_in_window(t, ev, T_FALL + 1e-3, T_FALL + 21e-3, 1.8, low_before=0.9e-3)
    assert flagged and when < 20e-3


def test_scene_events_are_put_down_to_the_last_step_before_them():
    # channel 0: a rise at 0.1 s, a fall at 0.3 s, a slow ramp after it; channel 1: static
    curves = {0: ([0.0, 0.1, 0.1 + 1e-6, 0.3, 0.3 + 1e-6, 0.5, 0.9], [1e-10, 1e-10, 2e-10, 2e-10, 1.2e-10, 1.2e-10, 2.4e-10]),
              1: ([0.0, 1.0], [1e-10, 1e-10])}
    assert scene.steps_of(*curves[0]) == [(0.1, pytest.approx(2.0)), (0.3, pytest.approx(0.6))]
    found = scene.causes([(0, 0.1002), (0, 0.3005), (0, 0.8), (1, 0.5)], curves)
    assert [(k, kind) for k, _, kind, _ in found] == [(0, "brightening"), (0, "darkening"), (0, "darkening"),
                                                       (1, "none")]
    assert found[1][3] == pytest.approx(0.3)
