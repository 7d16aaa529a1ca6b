import copy
import dataclasses
import importlib.util
import json
import math
import os

import numpy as np
import pytest

from waveforms import slice_cells, table  # noqa: E402
from gulf import model, sim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NS = 1e-9

# 20 uA for 1 ns on 50 fF takes 0.4 V off RBL by sense time, and 0.25 ns more of it 0.1 V by the '0'
# decision; code 4 of r(k) = (2 + k)/10 is 0.48 V at 0.8 V
KNOWN = dict(vdd=0.8, c_rbl=50e-15, i_read=20e-6, i_leak=1e-9, t_read=1e-9, t_leak=2e-9, k_pre=0.0, k_kick=0.01,
             k_ref=0.02, sigma_os=0.004, sigma_n=0.003, sigma_i=1e-6, e_zero=-0.1, e_one=0.005,
             ratios=tuple((2 + code) / 10 for code in range(8)), t_decide=0.25e-9)


def parameters(**changes):
    return model.Parameters(**{**KNOWN, **changes})


def load_bench():
    spec = importlib.util.spec_from_file_location("bench_model", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# --- equations ------------------------------------------------------------------

def test_levels_at_sense_time_known_answer():
    v_rbl0, v_rbl1, v_ref = model.levels(parameters(), 4)
    # no kick on any level at sense time
    assert v_rbl0 == pytest.approx(0.4, abs=1e-9)
    assert v_rbl1 == pytest.approx(0.7994, abs=1e-9)
    assert v_ref == pytest.approx(0.46, abs=1e-9)


def test_decision_levels_kick_only_on_the_one_read():
    v_zero, v_one = model.decision_levels(parameters(), 4)
    assert v_zero == pytest.approx(0.3, abs=1e-9)
    assert v_one == pytest.approx(0.7844, abs=1e-9)
    # a larger '1' kick moves the '1' decision only
    v_zero_kicked, v_one_kicked = model.decision_levels(parameters(k_kick=0.05), 4)
    assert v_zero_kicked == pytest.approx(0.3, abs=1e-9)
    assert v_one_kicked == pytest.approx(0.7444, abs=1e-9)


def test_windows_known_answer_and_sides():
    w_high, w_low = model.windows(parameters(), 4)
    assert w_high == pytest.approx(0.3244, abs=1e-9)
    assert w_low == pytest.approx(0.16, abs=1e-9)


def test_precharge_step_raises_both_bitlines_alike():
    v_rbl0, v_rbl1, v_ref = model.levels(parameters(k_pre=0.012), 4)
    assert v_rbl0 == pytest.approx(0.412, abs=1e-9)
    assert v_rbl1 == pytest.approx(0.8114, abs=1e-9)
    assert v_ref == pytest.approx(0.46, abs=1e-9)
    # the windows widen on the '1' side and narrow on the '0' side by the step
    assert model.windows(parameters(k_pre=0.012), 4) == pytest.approx((0.3364, 0.148), abs=1e-9)


def test_lower_zero_decision_widens_the_low_window():
    assert model.windows(parameters(e_zero=-0.2), 4)[1] == pytest.approx(0.26, abs=1e-9)


def test_sigma_known_answer_each_side():
    # '1': offset and noise only, 4 and 3 mV
    assert model.sigma(parameters(), 1) == pytest.approx(0.005, rel=1e-9)
    # '0': 1.25 ns of a 1 uA spread on 50 fF is 25 mV beside them
    assert model.sigma(parameters(), 0) == pytest.approx(math.sqrt(0.005 ** 2 + 0.025 ** 2), rel=1e-9)
    assert model.sigma(parameters()) == model.sigma(parameters(), 0)


def test_sigma_of_no_such_bit_fails():
    with pytest.raises(model.ModelError):
        model.sigma(parameters(), 2)


def test_failure_known_answer():
    # W_low 160 mV over 25.5 mV; W_high 324 mV over 5 mV adds nothing
    assert model.bit_failure(parameters(), 4) == pytest.approx(8.700705e-11, rel=1e-4)
    assert model.word_failure(parameters(), 4) == pytest.approx(1.392113e-09, rel=1e-4)


def test_wide_windows_give_no_failures():
    # windows like the transistors' at tt, 0.8 V, with a 30 mV '0' spread
    p = parameters(e_zero=-0.06, k_kick=0.0, e_one=0.0, k_ref=0.0, ratios=tuple((12 + k) / 20 * 0.96 for k in range(8)))
    w_high, w_low = model.windows(p, 3)
    assert w_high > 0.2 and w_low > 0.2
    assert model.bit_failure(p, 3) < 1e-15


def test_failure_follows_the_narrow_side_either_way():
    # no read-current spread, so both sides share one sigma and a narrow side counts the same either way
    narrow_low = parameters(sigma_i=0.0, e_zero=-0.02)
    narrow_high = parameters(sigma_i=0.0, e_zero=-0.1, e_one=0.2894)
    assert model.windows(narrow_low, 4) == pytest.approx((0.3244, 0.08), abs=1e-9)
    assert model.windows(narrow_high, 4) == pytest.approx((0.04, 0.16), abs=1e-9)
    assert model.bit_failure(narrow_low, 4) == pytest.approx(model.phi(-0.08 / 0.005) / 2, rel=1e-6)
    assert model.bit_failure(narrow_high, 4) == pytest.approx(model.phi(-0.04 / 0.005) / 2, rel=1e-6)


def test_read_current_spread_counts_on_the_zero_side_only():
    # the same 40 mV window on either side: the '0' side also carries 25 mV of read-current spread
    narrow_low = parameters(e_zero=0.02)
    narrow_high = parameters(e_one=0.2894, e_zero=-0.3)
    assert model.windows(narrow_low, 4)[1] == pytest.approx(0.04, abs=1e-9)
    assert model.windows(narrow_high, 4)[0] == pytest.approx(0.04, abs=1e-9)
    zero_side = model.phi(-0.04 / math.sqrt(0.005 ** 2 + 0.025 ** 2)) / 2
    assert model.bit_failure(narrow_low, 4) == pytest.approx(zero_side, rel=1e-6)
    assert model.bit_failure(narrow_high, 4) == pytest.approx(model.phi(-0.04 / 0.005) / 2, rel=1e-4)


def test_higher_code_moves_the_windows_apart():
    w_high, w_low = model.windows(parameters(), 5)
    assert w_high == pytest.approx(0.2444, abs=1e-9)
    assert w_low == pytest.approx(0.24, abs=1e-9)


def test_leakage_scales_with_fifteen_cells():
    _, v_rbl1, _ = model.levels(parameters(i_leak=1e-6), 4)
    assert v_rbl1 == pytest.approx(0.8 - 0.6, abs=1e-9)


@pytest.mark.parametrize("high, low, expected", [(0.3344, 0.165, 0.010), (0.3294, 0.180, 0.020)])
def test_agreement_takes_the_larger_side_in_both_orders(high, low, expected):
    assert model.agreement(parameters(), 4, high, low) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name, value", [("c_rbl", float("nan")), ("i_read", "20u"), ("t_read", 0.0),
                                         ("c_rbl", -1e-15), ("sigma_os", -0.001), ("vdd", None),
                                         ("t_decide", -1e-9), ("e_zero", True)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(model.ModelError):
        parameters(**{name: value})


def test_missing_parameter_fails():
    known = dict(KNOWN)
    del known["i_leak"]
    with pytest.raises(TypeError):
        model.Parameters(**known)


@pytest.mark.parametrize("ratios", [(0.2, 0.3), tuple((9 - code) / 10 for code in range(8)),
                                    (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.2), "0.2 0.3"])
def test_reference_codes_must_be_eight_rising_fractions(ratios):
    with pytest.raises(model.ModelError):
        parameters(ratios=ratios)


def test_no_such_code_fails():
    with pytest.raises(model.ModelError):
        model.windows(parameters(), 8)


def test_garbled_transistor_window_fails():
    with pytest.raises(model.ModelError):
        model.agreement(parameters(), 4, float("nan"), 0.04)


# --- the '0' bitline from the read port's law ---------------------------------------

LEVELS = [0.0, 0.4, 0.9]
GATES = [0.0, 0.8]
FLAT = ([0.0, 2 * NS], [0.8, 0.8])
WORDLINE_UP = ([0.0, 2 * NS], [0.8, 0.8])


def law(on_amps, off_amps=0.0, slope=0.0):
    """A read port law: off_amps with the wordline low, on_amps plus slope * V_RBL with it high."""
    return (LEVELS, GATES, [[off_amps] * 3, [on_amps + slope * level for level in LEVELS]])


def capacitance(farads=50e-15):
    return ([0.0, 0.9], [farads, farads])


def test_read_current_bilinear_known_answer():
    # halfway up the wordline and at 0.2 V: half of 20 uA + 5 uA/V * 0.2 V
    assert model.read_current(law(20e-6, slope=5e-6), 0.2, 0.4) == pytest.approx(10.5e-6, rel=1e-9)
    # outside the levels the nearest is taken
    assert model.read_current(law(20e-6, slope=5e-6), 1.2, 0.9) == pytest.approx(24.5e-6, rel=1e-9)


def test_bitline_falls_linearly_with_a_current_that_holds():
    # 20 uA on 50 fF: 0.4 V a nanosecond
    volts = model.bitline([0.0, 0.5 * NS, 1.0 * NS], FLAT, WORDLINE_UP, law(20e-6), capacitance())
    assert volts == pytest.approx([0.8, 0.6, 0.4], abs=1e-6)


def test_bitline_decays_with_a_current_that_follows_it():
    # I = 20 uA/V * V on 50 fF: a time constant of 2.5 ns
    volts = model.bitline([0.0, 1.0 * NS, 2.0 * NS], FLAT, WORDLINE_UP, law(0.0, slope=20e-6), capacitance())
    assert volts == pytest.approx([0.8, 0.8 * math.exp(-0.4), 0.8 * math.exp(-0.8)], rel=1e-5)


def test_bitline_waits_for_its_wordline_and_follows_the_idle_wave():
    # the wordline rises at 1 ns; before it the bitline follows the idle wave's 10 mV rise
    wordline = ([0.0, 1.0 * NS, 1.001 * NS, 2 * NS], [0.0, 0.0, 0.8, 0.8])
    idle = ([0.0, 1.0 * NS, 2 * NS], [0.8, 0.81, 0.81])
    volts = model.bitline([0.0, 1.0 * NS, 1.5 * NS], idle, wordline, law(20e-6), capacitance())
    assert volts == pytest.approx([0.8, 0.81, 0.61], abs=1e-3)


def test_bitline_twice_the_capacitance_falls_half_as_far():
    volts = model.bitline([0.0, 1.0 * NS], FLAT, WORDLINE_UP, law(20e-6), capacitance(100e-15))
    assert volts[-1] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("garble", ["shape", "capacitance", "span", "nan", "levels"])
def test_bitline_garbled_figures_fail(garble):
    port, farads, idle, times = law(20e-6), capacitance(), FLAT, [0.0, 1.0 * NS]
    if garble == "shape":
        port = (LEVELS, GATES, [[0.0] * 2, [1e-6] * 2])
    elif garble == "capacitance":
        farads = ([0.0, 0.9], [50e-15, -1e-15])
    elif garble == "span":
        times = [0.0, 3.0 * NS]
    elif garble == "nan":
        port = (LEVELS, GATES, [[0.0] * 3, [1e-6, float("nan"), 1e-6]])
    else:
        port = ([0.4, 0.0, 0.9], GATES, port[2])
    with pytest.raises(model.ModelError):
        model.bitline(times, idle, WORDLINE_UP, port, farads)


# --- parameters from the bench's deck figures -----------------------------------------

# the figures of a model bench run at tt, 0.8 V, code 3
FIGURES = os.path.join(ROOT, "tests", "cases", "model", "figures_tt_0v8.json")
# each block figure moved, where it sits among the read port's figures, and by how much
MOVES = {"c_rbl": ("capacitance", "farads", 1.5), "i_read": ("current", "amps", 1.5), "i_leak": (None, "i_leak", 1000.0)}


def moved(figures, name):
    """The figures with one read-port figure scaled."""
    group, key, factor = MOVES[name]
    changed = copy.deepcopy(figures)
    port = changed["read_port"] if group is None else changed["read_port"][group]
    port[key] = np.multiply(port[key], factor).tolist()
    return changed


@pytest.mark.parametrize("name", sorted(MOVES))
def test_windows_move_with_the_read_port_figures(name):
    bench = load_bench()
    with open(FIGURES) as handle:
        figures = json.load(handle)
    code = figures["code"]
    base = bench.derive(figures)
    after = bench.derive(moved(figures, name))

    # the amplifier's, the reference's and the timing's parameters stay where their decks put them; the
    # '1' decision's kick and offset only in sum, since the leakage's share is taken out of the kick
    for kept in ("e_zero", "k_ref", "t_read", "t_leak", "ratios"):
        assert getattr(after, kept) == pytest.approx(getattr(base, kept), abs=1e-12), kept
    assert after.k_kick + after.e_one == pytest.approx(base.k_kick + base.e_one, abs=1e-12)

    # each window moves with its bitline's level at sense time
    (zero, one, _), (zero_after, one_after, _) = model.levels(base, code), model.levels(after, code)
    (high, low), (high_after, low_after) = model.windows(base, code), model.windows(after, code)
    assert low_after - low == pytest.approx(zero - zero_after, abs=1e-9)
    assert high_after - high == pytest.approx(one_after - one, abs=1e-9)

    # and the levels move as C_RBL, the read current and the leakage say
    swing = (base.vdd - zero, base.vdd - zero_after)
    if name == "c_rbl":
        # a third less for a current that holds, a little less than that where it falls with RBL
        assert 0.6 < swing[1] / swing[0] < 0.9
    elif name == "i_read":
        assert 1.1 < swing[1] / swing[0] < 1.5
    else:
        droop = model.LEAKING_CELLS * 999 * base.i_leak * base.t_leak / base.c_rbl
        assert droop > 1e-3
        assert one - one_after == pytest.approx(droop, rel=1e-3)


# --- bench measurements ---------------------------------------------------------------

def column_read(slope=0.5e9, kick=0.0, ini=0.5, level=0.45, vdd=0.8, decided_ns=1.3):
    """A column's read at no offset: SAE through VDD/2 at 1 ns, RBL at the level there falling at the slope
    (V/s), INI held, and both inputs kicked down alike from 1.1 ns; the first output falls at decided_ns."""
    ramp = [(t * NS, level - slope * (t - 1.0) * NS) for t in (0.0, 1.0, 3.0)]
    # ramp before 1 ns is held at the level, so start it there
    ramp[0] = (0.0, level)
    return table({"v(sae)": [(0.9 * NS, 0.0), (1.1 * NS, vdd)],
                  "v(xcol.rbl)": ramp if kick == 0 else
                  [(0.0, level), (1.0 * NS, level), (1.1 * NS, level - slope * 0.1 * NS),
                   (1.2 * NS, level - slope * 0.2 * NS - kick), (3.0 * NS, level - slope * 2.0 * NS - kick)],
                  "v(xcol.xsa.ini)": [(1.1 * NS, ini), (1.2 * NS, ini - kick)],
                  "v(xcol.xsa.op)": [(1.0 * NS, vdd), (decided_ns * NS - 0.1 * NS, vdd), (decided_ns * NS + 0.1 * NS, 0.0)],
                  "v(xcol.xsa.on)": [(1.0 * NS, vdd)], "v(vref)": [(0.0, ini)]}, 3 * NS)


def test_decision_waves_known_instants():
    bench = load_bench()
    found = bench.decision_waves(column_read(), 0.8)
    assert found["sense"] == pytest.approx(1.0 * NS, abs=1e-13)
    # 0.9 of VDD is reached a tenth of the way down the 0.2 ns fall
    assert found["decided"] == pytest.approx(1.22 * NS, abs=1e-13)


def test_decision_waves_missing_input_fails():
    bench = load_bench()
    names, data = column_read()
    keep = [index for index, name in enumerate(names) if name != "v(xcol.xsa.ini)"]
    with pytest.raises(sim.SimulationError):
        bench.decision_waves(([names[index] for index in keep], data[:, keep]), 0.8)


def test_decision_waves_without_sense_fails():
    bench = load_bench()
    names, data = column_read()
    data[:, names.index("v(sae)")] = 0.0
    with pytest.raises(sim.SimulationError):
        bench.decision_waves((names, data), 0.8)


@pytest.mark.parametrize("edge, expected_ns", [(0.25, 0.4), (0.35, 0.2)])
def test_decision_time_on_a_known_curve(edge, expected_ns):
    bench = load_bench()
    # 0.45 V at sense time, falling 0.5 V/ns: 0.25 V is reached 0.4 ns later, 0.35 V 0.2 ns later
    found = bench.decision_waves(column_read(), 0.8)
    assert bench.decision_time(found, edge) == pytest.approx(expected_ns * NS, abs=1e-13)


def test_decision_time_takes_out_the_kick_both_inputs_share():
    bench = load_bench()
    # 40 mV kicked off both RBL and INI after sense time: the edge is still met at 0.4 ns
    found = bench.decision_waves(column_read(kick=0.04), 0.8)
    assert bench.decision_time(found, 0.25) == pytest.approx(0.4 * NS, abs=1e-13)


def test_decision_time_of_a_kick_on_rbl_alone():
    bench = load_bench()
    # the same kick on RBL only brings the edge 40 mV, 0.08 ns, sooner
    names, data = column_read(kick=0.04)
    data[:, names.index("v(xcol.xsa.ini)")] = 0.5
    found = bench.decision_waves((names, data), 0.8)
    assert bench.decision_time(found, 0.25) == pytest.approx(0.32 * NS, abs=1e-13)


@pytest.mark.parametrize("edge", [0.47, -0.6])
def test_decision_time_edge_out_of_reach_fails(edge):
    bench = load_bench()
    # above RBL at sense time (a swapped edge), or below where RBL ever falls
    found = bench.decision_waves(column_read(), 0.8)
    with pytest.raises(sim.SimulationError):
        bench.decision_time(found, edge)


@pytest.mark.parametrize("edge, expected_ns", [(0.25, 0.4), (0.45, 0.0), (0.47, 0.0)])
def test_zero_decision_time_none_where_the_edge_lies_above_the_bitline(edge, expected_ns):
    bench = load_bench()
    # RBL is 0.45 V at sense time: an edge at or above it is not reached by the fall
    found = bench.decision_waves(column_read(), 0.8)
    assert bench.zero_decision_time(found, edge) == pytest.approx(expected_ns * NS, abs=1e-13)


@pytest.mark.parametrize("rbl_drop, ini_drop, expected", [(0.04, 0.03, 0.01), (0.03, 0.04, -0.01)])
def test_differential_kick_both_orders(rbl_drop, ini_drop, expected):
    bench = load_bench()
    time = np.array([0.0, 1.0, 1.2, 2.0]) * NS
    found = {"time": time, "sense": 1.0 * NS, "decided": 1.2 * NS,
             "rbl": np.array([0.8, 0.8, 0.8 - rbl_drop, 0.8 - rbl_drop]),
             "ini": np.array([0.5, 0.5, 0.5 - ini_drop, 0.5 - ini_drop])}
    assert bench.differential_kick(found) == pytest.approx(expected, abs=1e-12)


def test_replayed_knots_start_at_the_window():
    bench = load_bench()
    wave = table({"v(sae)": [(1.0 * NS, 0.0), (1.1 * NS, 0.8), (3.0 * NS, 0.8), (3.1 * NS, 0.0)]}, 5 * NS)
    knots = bench.replayed(wave, ["SAE"], 0.5 * NS, 4.0 * NS)
    times, values = knots["SAE"]
    assert times[0] == pytest.approx(0.0) and times[-1] == pytest.approx(3.5 * NS)
    assert np.interp(0.55 * NS, times, values) == pytest.approx(0.4, abs=1e-3)
    assert np.interp(2.55 * NS, times, values) == pytest.approx(0.4, abs=1e-3)


def test_derived_windows_are_the_amplifier_margins_at_the_bench_figures():
    bench = load_bench()
    with open(FIGURES) as handle:
        figures = json.load(handle)
    # the amplifier decks were driven to the model's own levels, so its windows are their margins
    w_high, w_low = model.windows(bench.derive(figures), figures["code"])
    assert w_high == pytest.approx(figures["amplifier"]["one"]["margin"], abs=1e-9)
    assert w_low == pytest.approx(figures["amplifier"]["zero"]["margin"], abs=1e-9)


@pytest.mark.parametrize("garble", ["margin", "law", "missing"])
def test_derive_from_garbled_figures_fails(garble):
    bench = load_bench()
    with open(FIGURES) as handle:
        figures = json.load(handle)
    if garble == "margin":
        figures["amplifier"]["zero"]["margin"] = float("nan")
    elif garble == "law":
        figures["read_port"]["current"]["amps"] = figures["read_port"]["current"]["amps"][1:]
    else:
        del figures["timing"]["t_read"]
    with pytest.raises((model.ModelError, KeyError)):
        bench.derive(figures)


def law_log(vdd, farads=51e-15, leak=1.4e-11):
    bench = load_bench()
    lines = [f"i_leak = {leak}"] + [f"c_rbl{index} = {farads + index * 1e-16}" for index in range(len(bench.rbl_levels(vdd)))]
    return "\n".join(lines) + "\n"


def law_table(vdd, levels=None):
    """A swept read port: 10 uA/V of RBL times RWL over VDD, flowing out of RBL into the source."""
    bench = load_bench()
    levels = bench.rbl_levels(vdd) if levels is None else levels
    rows = [(rbl, -10e-6 * rbl * rwl / vdd) for rwl in bench.rwl_levels(vdd) for rbl in levels]
    return ["v-sweep", "i(vrbl)"], np.array(rows)


def test_read_port_known_answer():
    bench = load_bench()
    port = bench.read_port(law_log(0.8), law_table(0.8), 0.8)
    assert port["i_leak"] == pytest.approx(1.4e-11)
    assert port["capacitance"]["rbl"] == pytest.approx([0.05 * index for index in range(18)])
    assert port["capacitance"]["farads"][2] == pytest.approx(51.2e-15)
    # 10 uA/V at 0.6 V with the wordline at half VDD, with its sign turned
    amps = port["current"]["amps"]
    assert len(amps) == 21 and len(amps[0]) == 18
    assert amps[10][12] == pytest.approx(3e-6, rel=1e-9)
    law = (port["current"]["rbl"], port["current"]["rwl"], amps)
    assert model.read_current(law, 0.6, 0.4) == pytest.approx(3e-6, rel=1e-9)


@pytest.mark.parametrize("garble", ["capacitance", "negative", "points", "levels"])
def test_read_port_garbled_fails(garble):
    bench = load_bench()
    text, table_ = law_log(0.8), law_table(0.8)
    if garble == "capacitance":
        text = text.replace("c_rbl3 =", "c_rbl_three =")
    elif garble == "negative":
        text = text.replace("c_rbl3 = ", "c_rbl3 = -")
    elif garble == "points":
        table_ = (table_[0], table_[1][:-1])
    else:
        table_ = law_table(0.8, [0.04 * index for index in range(18)])
    with pytest.raises(sim.SimulationError):
        bench.read_port(text, table_, 0.8)


def timing_waves(zero_rises=True):
    """Two reads: row 8 from 10 ns, row 7 from 50 ns; precharge released 1.1 ns, the wordline 2.1 ns and
    SAE 3.1 ns after each clock, SAE falling 9.1 ns after it; VREF 0.58 V, then 0.57 V."""
    waves_ = {"v(sae)": [], "v(vref)": [(0.0, 0.58), (30 * NS, 0.58), (31 * NS, 0.57)], "v(pre_b)": [],
              "v(rwl8)": [(0.0, 0.0)], "v(rwl7)": [(0.0, 0.0)]}
    for clock, row in ((10.0, 8), (50.0, 7)):
        waves_["v(pre_b)"] += [(clock * NS, 0.0), ((clock + 1.0) * NS, 0.0), ((clock + 1.2) * NS, 0.8),
                               ((clock + 15) * NS, 0.8), ((clock + 15.2) * NS, 0.0)]
        waves_["v(sae)"] += [(clock * NS, 0.0), ((clock + 3.0) * NS, 0.0), ((clock + 3.2) * NS, 0.8),
                             ((clock + 9.0) * NS, 0.8), ((clock + 9.2) * NS, 0.0)]
        if row == 8 or zero_rises:
            waves_[f"v(rwl{row})"] += [((clock + 2.0) * NS, 0.0), ((clock + 2.2) * NS, 0.8),
                                       ((clock + 9.0) * NS, 0.8), ((clock + 9.2) * NS, 0.0)]
    return table(waves_, 90 * NS)


def test_read_timing_known_instants():
    bench = load_bench()
    cycles = [bench.column_slice.Cycle(enable=True, row=8), bench.column_slice.Cycle(enable=True, row=7)]
    found = bench.read_timing(timing_waves(), cycles, 0.8)
    one, zero = found[1], found[0]
    assert one["release"] == pytest.approx(11.1 * NS, abs=1e-13)
    assert one["wordline"] == pytest.approx(12.1 * NS, abs=1e-13)
    assert one["sense"] == pytest.approx(13.1 * NS, abs=1e-13)
    # SAE through 2% of VDD, less 0.2 ns; through 10% on its way down, plus 0.1 ns
    assert one["branch"] == pytest.approx((13.004 - 0.2) * NS, abs=1e-13)
    assert one["decision"] == pytest.approx((19.18 + 0.1) * NS, abs=1e-13)
    assert zero["sense"] == pytest.approx(53.1 * NS, abs=1e-13)
    assert zero["wordline"] == pytest.approx(52.1 * NS, abs=1e-13)
    assert (one["vref"], zero["vref"]) == pytest.approx((0.58, 0.57), abs=1e-12)


def test_read_timing_without_a_wordline_edge_fails():
    bench = load_bench()
    cycles = [bench.column_slice.Cycle(enable=True, row=8), bench.column_slice.Cycle(enable=True, row=7)]
    with pytest.raises(sim.SimulationError, match="RWL7"):
        bench.read_timing(timing_waves(zero_rises=False), cycles, 0.8)


def test_read_timing_missing_wave_fails():
    bench = load_bench()
    names, data = timing_waves()
    keep = [index for index, name in enumerate(names) if name != "v(vref)"]
    cycles = [bench.column_slice.Cycle(enable=True, row=8), bench.column_slice.Cycle(enable=True, row=7)]
    with pytest.raises(sim.SimulationError):
        bench.read_timing(([names[index] for index in keep], data[:, keep]), cycles, 0.8)


def test_timing_deck_holds_rbl_at_vdd():
    bench = load_bench()
    cycles = bench.column_slice.read_cycles([8, 7])
    deck = bench.timing_deck("* header", slice_cells(), cycles, 3, 0.8, 0.58, [])
    assert "vhold xcol.rbl 0 dc 0.8" in deck
    assert "wrdata model_timing.txt v(sae) v(vref) v(pre_b) v(rwl8) v(rwl7)" in deck


def test_idle_deck_holds_every_cell_at_one_with_sae_low(tmp_path):
    bench = load_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gulf_sa INP INN SAE Q VDD VSS\n.ends\n")
    deck = bench.idle_deck("* header", str(netlist), 0.8, 0.58, {"PRE_B": ([0.0, 1e-9], [0.0, 0.8])}, 64e-9)
    words = next(line for line in deck.splitlines() if line.startswith("xcol ")).split()
    assert words[17:33] == ["0"] * 7 + ["RWL7", "RWL8"] + ["0"] * 7
    assert words[33:38] == ["PRE_B", "0", "0", "0", "VREFC"]
    assert all(f".ic v(xcol.xc{row}.q)=0.8 v(xcol.xc{row}.qb)=0.0" in deck for row in range(16))
    assert "vreplay_PRE_B PRE_B_replay 0 pwl(0.00000n 0.00000 1.00000n 0.80000)" in deck


@pytest.mark.parametrize("bit", [0, 1])
def test_amplifier_deck_reads_no_cell(tmp_path, bit):
    bench = load_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gulf_sa INP INN SAE Q VDD VSS\n.ends\n")
    law = ([0.0, 0.4, 0.8], [0.0, 1e-5, 2e-5]) if bit == 0 else None
    knots = {"SAE": ([0.0, 1e-9], [0.0, 0.8]), "VREF": ([0.0, 1e-9], [0.58, 0.58])}
    deck = bench.amplifier_deck("* header", str(netlist), 0.8, bit, 0.4628, law, knots, 6e-9, 0.27)
    words = next(line for line in deck.splitlines() if line.startswith("xcol ")).split()
    assert words[1:33] == ["0"] * 32
    assert words[33:39] == ["VDD", "0", "0", "SAE", "VSENSE", "Q"]
    assert ".ic v(xcol.rbl)=0.46280 v(xcol.wbl)=0.8 v(xcol.wblb)=0.8" in deck
    assert f".ic v(xcol.xsa.qi)={(1 - bit) * 0.8} v(xcol.xsa.qbi)={bit * 0.8}" in deck
    reads = [line for line in deck.splitlines() if line.startswith("bread")]
    if bit == 0:
        assert reads == ["bread xcol.rbl 0 i = pwl(v(xcol.rbl), 0.0000, 0.00000e+00, 0.4000, 1.00000e-05, "
                         "0.8000, 2.00000e-05)"]
    else:
        assert reads == []
    # the search resolves to a millivolt, four times finer than the slice's
    assert "if width > 0.00100" in deck
    assert "wrdata model_amplifier_%d.txt" % bit in deck


def test_offset_deck_puts_each_input_on_the_column_capacitance():
    bench = load_bench()
    deck = bench.offset_deck(".lib /kit/cornerMOSlv.lib mos_tt", "cells.spice", 0.8, 0.58, 5.6, 30e-15)
    for copy in range(bench.COPIES):
        assert f"xsa{copy} INP{copy} BASE SAE Q{copy} VDD 0 gulf_sa" in deck
        assert f"vdiff{copy} DIFF{copy} BASE dc 0" in deck
        assert f"rinp{copy} DIFF{copy} INP{copy} 100000" in deck
        assert f"cinp{copy} INP{copy} 0 3.0000e-14" in deck
    # both ends of the reach, then 7 halvings of 240 mV to 1.875 mV
    assert bench.OFFSET_HALVINGS == 7
    assert deck.count("tran 0.01n 5.600n 0 0.05n") == 9
    assert deck.count("let applied = -0.12000") == bench.COPIES
    assert deck.count("let applied = 0.12000") == bench.COPIES
    assert deck.count("let applied = ($low3 + $high3) / 2") == 7
    assert "if q8_3 > 0.4000\nset high3 = $applied3\nelse\nset low3 = $applied3\nend" in deck
    assert "meas tran q0_15 find v(Q15) at=5.5000e-09" in deck


def search_values(flips, vdd=0.8):
    """What the offset deck prints for copies that read 1 above their flip points."""
    bench = load_bench()
    values = {}
    for copy, flip in enumerate(flips):
        low, high = -bench.OFFSET_REACH, bench.OFFSET_REACH
        for step in range(2 + bench.OFFSET_HALVINGS):
            applied = {0: low, 1: high}.get(step, (low + high) / 2)
            q = vdd if applied > flip else 0.0
            values[f"offset{step}_{copy}"], values[f"q{step}_{copy}"] = applied, q
            if step >= 2:
                low, high = (low, applied) if q > vdd / 2 else (applied, high)
    return values


def test_copy_offsets_known_answer_both_signs():
    bench = load_bench()
    flips = [0.0051, -0.0129] + [0.0011] * (bench.COPIES - 2)
    offsets = bench.copy_offsets(search_values(flips), 0.8)
    # brackets of 1.875 mV: 3.75 to 5.625 mV and -13.125 to -11.25 mV
    assert offsets[0] == pytest.approx(0.0046875, abs=1e-9)
    assert offsets[1] == pytest.approx(-0.0121875, abs=1e-9)
    assert all(abs(offset - flip) < 0.001 for offset, flip in zip(offsets, flips))


def test_copy_offsets_missing_step_fails():
    bench = load_bench()
    values = search_values([0.0] * bench.COPIES)
    del values["q3_5"]
    with pytest.raises(sim.SimulationError, match="q3_5 was not measured"):
        bench.copy_offsets(values, 0.8)


def test_copy_offsets_garbled_step_fails():
    bench = load_bench()
    values = search_values([0.0] * bench.COPIES)
    values["offset4_2"] = float("nan")
    with pytest.raises(sim.SimulationError, match="not a number"):
        bench.copy_offsets(values, 0.8)


def test_copy_offsets_outside_the_reach_fails():
    bench = load_bench()
    for flip in (0.13, -0.13):
        with pytest.raises(sim.SimulationError, match="does not flip"):
            bench.copy_offsets(search_values([flip] + [0.0] * (bench.COPIES - 1)), 0.8)


def test_copy_offsets_a_one_below_a_zero_fails():
    bench = load_bench()
    values = search_values([0.0] * bench.COPIES)
    values["q5_7"] = 0.8 - values["q5_7"]
    with pytest.raises(sim.SimulationError, match="copy 7"):
        bench.copy_offsets(values, 0.8)


def test_copy_offsets_unhalved_bracket_fails():
    bench = load_bench()
    values = search_values([0.0] * bench.COPIES)
    for step in range(2, 2 + bench.OFFSET_HALVINGS):
        values[f"offset{step}_0"] = 0.1
        values[f"q{step}_0"] = 0.8
    with pytest.raises(sim.SimulationError, match="not halved"):
        bench.copy_offsets(values, 0.8)


def test_parameters_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        parameters().vdd = 1.0
