import dataclasses
import importlib.util
import math
import os

import numpy as np
import pytest

from waveforms import table  # noqa: E402
from gulf import model, sim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NS = 1e-9

# 20 uA for 1 ns on 50 fF takes 0.4 V off RBL; code 4 of r(k) = (2 + k)/10 is 0.48 V at 0.8 V
KNOWN = dict(vdd=0.8, c_rbl=50e-15, i_read=20e-6, i_leak=1e-9, t_read=1e-9, t_leak=2e-9, k_kick=0.01,
             k_ref=0.02, sigma_os=0.004, sigma_n=0.003, sigma_i=1e-6, e_zero=0.03, e_one=0.005,
             ratios=tuple((2 + code) / 10 for code in range(8)))


def parameters(**changes):
    return model.Parameters(**{**KNOWN, **changes})


def load_bench():
    spec = importlib.util.spec_from_file_location("bench_model", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# --- equations ------------------------------------------------------------------

def test_levels_known_answer():
    v_rbl0, v_rbl1, v_ref = model.levels(parameters(), 4)
    assert v_rbl0 == pytest.approx(0.39, abs=1e-9)
    assert v_rbl1 == pytest.approx(0.7894, abs=1e-9)
    assert v_ref == pytest.approx(0.46, abs=1e-9)


def test_windows_known_answer_and_sides():
    w_high, w_low = model.windows(parameters(), 4)
    assert w_high == pytest.approx(0.3244, abs=1e-9)
    assert w_low == pytest.approx(0.04, abs=1e-9)


def test_sigma_known_answer():
    # 1 ns of a 1 uA spread on 50 fF is 20 mV, beside 4 and 3 mV
    assert model.sigma(parameters()) == pytest.approx(0.0206155, rel=1e-5)


def test_failure_known_answer():
    assert model.bit_failure(parameters(), 4) == pytest.approx(0.0130863, rel=1e-4)
    assert model.word_failure(parameters(), 4) == pytest.approx(0.1900334, rel=1e-4)


def test_failure_follows_the_narrow_side_either_way():
    narrow_low = model.bit_failure(parameters(), 4)
    # the same narrow window on the '1' side: the '0' side is now wide
    narrow_high = model.bit_failure(parameters(e_one=0.2894, e_zero=-0.2544), 4)
    assert model.windows(parameters(e_one=0.2894, e_zero=-0.2544), 4) == pytest.approx((0.04, 0.3244), abs=1e-9)
    assert narrow_high == pytest.approx(narrow_low, rel=1e-6)


def test_higher_code_moves_the_windows_apart():
    w_high, w_low = model.windows(parameters(), 5)
    assert w_high == pytest.approx(0.2444, abs=1e-9)
    assert w_low == pytest.approx(0.12, abs=1e-9)


def test_leakage_scales_with_fifteen_cells():
    _, v_rbl1, _ = model.levels(parameters(i_leak=1e-6), 4)
    assert v_rbl1 == pytest.approx(0.8 - 0.6 - 0.01, abs=1e-9)


@pytest.mark.parametrize("high, low, expected", [(0.3344, 0.045, 0.010), (0.3294, 0.060, 0.020)])
def test_agreement_takes_the_larger_side_in_both_orders(high, low, expected):
    assert model.agreement(parameters(), 4, high, low) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name, value", [("c_rbl", float("nan")), ("i_read", "20u"), ("t_read", 0.0),
                                         ("c_rbl", -1e-15), ("sigma_os", -0.001), ("vdd", None)])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(model.ModelError):
        parameters(**{name: value})


def test_missing_parameter_fails():
    known = dict(KNOWN)
    del known["i_leak"]
    with pytest.raises(TypeError):
        model.Parameters(**known)


@pytest.mark.parametrize("ratios", [(0.2, 0.3), tuple((9 - code) / 10 for code in range(8)),
                                    (0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.2)])
def test_reference_codes_must_be_eight_rising_fractions(ratios):
    with pytest.raises(model.ModelError):
        parameters(ratios=ratios)


def test_no_such_code_fails():
    with pytest.raises(model.ModelError):
        model.windows(parameters(), 8)


def test_garbled_transistor_window_fails():
    with pytest.raises(model.ModelError):
        model.agreement(parameters(), 4, float("nan"), 0.04)


# --- bench measurements ---------------------------------------------------------------

def staircase(flip_at, bit, low=0.3, high=0.5, step=0.01, period=4 * NS, vdd=0.8, unresolved=False):
    """SAE cycles with the reference stepping down; the amplifier decides the bit only on one side of flip_at.

    On the other side it decides the other bit, or, unresolved, neither (both outputs stay high).
    """
    sae, inn, op, on = [], [], [], []
    count = int(round((high - low) / step)) + 1
    for index in range(count):
        start = index * period
        reference = high - index * step
        right = reference > flip_at if bit == 0 else reference < flip_at
        # OP low is a '1', ON low a '0'; wrong here means the other output fell
        falls_op = right if bit else not right
        if unresolved and not right:
            op += [(start + 1.5 * NS, vdd), (start + 3.5 * NS, vdd)]
            on += [(start + 1.5 * NS, vdd), (start + 3.5 * NS, vdd)]
            sae += [(start + 1 * NS, 0), (start + 1.1 * NS, vdd), (start + 3 * NS, vdd), (start + 3.1 * NS, 0)]
            inn += [(start + 0.05 * NS, reference), (start + period - 0.01 * NS, reference)]
            continue
        sae += [(start + 1 * NS, 0), (start + 1.1 * NS, vdd), (start + 3 * NS, vdd), (start + 3.1 * NS, 0)]
        inn += [(start + 0.05 * NS, reference), (start + period - 0.01 * NS, reference)]
        op += [(start + 1.5 * NS, vdd), (start + 2 * NS, 0 if falls_op else vdd), (start + 3.2 * NS, 0 if falls_op else vdd),
               (start + 3.5 * NS, vdd)]
        on += [(start + 1.5 * NS, vdd), (start + 2 * NS, vdd if falls_op else 0), (start + 3.2 * NS, vdd if falls_op else 0),
               (start + 3.5 * NS, vdd)]
    return table({"v(sae)": sae, "v(inn)": inn, "v(xsa.op)": op, "v(xsa.on)": on}, count * period)


@pytest.mark.parametrize("bit, flip_at, expected", [(0, 0.412, 0.415), (1, 0.412, 0.415), (0, 0.367, 0.365), (1, 0.367, 0.365)])
def test_decision_level_known_answer(bit, flip_at, expected):
    bench = load_bench()
    assert bench.decision_level(staircase(flip_at, bit), 0.8, bit) == pytest.approx(expected, abs=1e-6)


def alternating(bit, first, last):
    """A '1' staircase (or the inverse for a '0') whose decision alternates between two references."""
    names, data = staircase(0.412, bit)
    references = 0.5 - 0.01 * np.arange(21)
    swapped = [index for index, level in enumerate(references) if first >= level >= last][1::2]
    op, on = names.index("v(xsa.op)"), names.index("v(xsa.on)")
    for index in swapped:
        inside = (data[:, 0] >= index * 4 * NS) & (data[:, 0] < (index + 1) * 4 * NS)
        data[inside, op], data[inside, on] = data[inside, on].copy(), data[inside, op].copy()
    return names, data


@pytest.mark.parametrize("bit", [0, 1])
def test_decision_level_takes_the_middle_of_an_alternating_band(bit):
    bench = load_bench()
    # 0.42 and 0.40 V decide the other way: the band runs from 0.43 to 0.39 V
    assert bench.decision_level(alternating(bit, 0.431, 0.399), 0.8, bit) == pytest.approx(0.41, abs=1e-6)


def test_decision_level_alternating_too_long_fails():
    bench = load_bench()
    with pytest.raises(sim.SimulationError):
        bench.decision_level(alternating(1, 0.481, 0.339), 0.8, 1)


def test_decision_level_without_a_change_fails():
    bench = load_bench()
    with pytest.raises(sim.SimulationError):
        bench.decision_level(staircase(0.1, 0), 0.8, 0)


def test_decision_level_below_the_input_range():
    bench = load_bench()
    assert bench.decision_level(staircase(0.412, 0, unresolved=True), 0.8, 0) == pytest.approx(0.415, abs=1e-6)


def test_decision_level_of_the_wrong_bit_fails():
    bench = load_bench()
    with pytest.raises(sim.SimulationError):
        bench.decision_level(staircase(0.412, 0, unresolved=True), 0.8, 1)


def test_decision_level_missing_output_fails():
    bench = load_bench()
    names, data = staircase(0.412, 0)
    with pytest.raises(sim.SimulationError):
        bench.decision_level((names[:-1], data[:, :-1]), 0.8, 0)


def offsets_values(flips, steps, vdd=0.8):
    return {f"q{index}_{copy}": (vdd if step > flip else 0.0)
            for copy, flip in enumerate(flips) for index, step in enumerate(steps)}


def test_copy_offsets_known_answer_both_signs():
    bench = load_bench()
    steps = np.arange(-0.04, 0.0401, 0.002)
    flips = [0.0051, -0.0129] + [0.0011] * (bench.COPIES - 2)
    offsets = bench.copy_offsets(offsets_values(flips, steps), steps, 0.8)
    assert offsets[0] == pytest.approx(0.005, abs=1e-9)
    assert offsets[1] == pytest.approx(-0.013, abs=1e-9)


def test_copy_offsets_missing_step_fails():
    bench = load_bench()
    steps = np.arange(-0.04, 0.0401, 0.002)
    values = offsets_values([0.0] * bench.COPIES, steps)
    del values["q3_5"]
    with pytest.raises(sim.SimulationError):
        bench.copy_offsets(values, steps, 0.8)


def test_copy_offsets_outside_the_span_fails():
    bench = load_bench()
    steps = np.arange(-0.04, 0.0401, 0.002)
    with pytest.raises(sim.SimulationError):
        bench.copy_offsets(offsets_values([0.05] + [0.0] * (bench.COPIES - 1), steps), steps, 0.8)


def test_settle_read_constant_current():
    bench = load_bench()
    volts = np.arange(0, 0.8001, 0.005)
    sweep = (["v-sweep", "iread"], np.column_stack([volts, np.full_like(volts, 20e-6)]))
    level, current = bench.settle_read(sweep, 0.8, 50e-15, 1e-9)
    assert level == pytest.approx(0.4, abs=1e-6)
    assert current == pytest.approx(20e-6, rel=1e-6)


def test_settle_read_current_that_falls_with_the_bitline():
    bench = load_bench()
    # I = 50 uA/V x V: V(t) = 0.8 exp(-t / 1 ns) on 50 fF
    volts = np.arange(0, 0.8001, 0.001)
    sweep = (["v-sweep", "iread"], np.column_stack([volts, 50e-6 * volts]))
    level, current = bench.settle_read(sweep, 0.8, 50e-15, 1e-9)
    assert level == pytest.approx(0.8 * math.exp(-1), rel=5e-3)
    assert current == pytest.approx(50e-15 * (0.8 - 0.8 * math.exp(-1)) / 1e-9, rel=5e-3)


def test_settle_read_without_current_fails():
    bench = load_bench()
    with pytest.raises(sim.SimulationError):
        bench.settle_read((["v-sweep", "other"], np.zeros((5, 2))), 0.8, 50e-15, 1e-9)


def test_parameters_are_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        parameters().vdd = 1.0
