import numpy as np
import pytest

from waveforms import table  # noqa: E402
from gulf import column_slice, sim, stimulus

NS = 1e-9
VDD = 0.8
HEADER = "* tt vdd=0.8\n.temp 85\n.param vdd=0.8\n"

NETLIST = """* two cells
.subckt inner A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN Y A MID VSS sg13_lv_nmos w=0.15u l=0.13u
XR MID VSS VSS rppd w=1u
+ l=2u b=0
.ends
.subckt outer IN OUT VDD VSS
X1 IN STAGE VDD VSS inner ; first stage
X2 STAGE OUT VDD VSS inner
C1 STAGE VSS 2f
XC OUT VSS cap_cmim w=2u l=2u
.ends
"""


# --- netlist nets --------------------------------------------------------------------

def test_state_nets_follow_the_hierarchy():
    cells = column_slice.subcircuits(NETLIST)
    assert cells["inner"][0] == ["a", "y", "vdd", "vss"]
    nets = column_slice.state_nets(["xtop SIG OUTPUT VDD 0 outer", "cload OUTPUT 0 5f"], cells)
    assert nets == ["sig", "output", "xtop.stage", "xtop.x1.mid", "xtop.x2.mid"]


def test_state_nets_do_not_enter_kit_cells():
    nets = column_slice.state_nets(["xc A 0 cap_cmim w=2u l=2u", "xm A B 0 0 sg13_lv_nmos w=1u l=1u"], {})
    assert nets == ["a", "b"]


def test_state_nets_with_a_port_count_wrong_fail():
    cells = column_slice.subcircuits(NETLIST)
    with pytest.raises(sim.SimulationError, match="gives 3 nodes to outer's 4 ports"):
        column_slice.state_nets(["xtop SIG OUTPUT VDD outer"], cells)


@pytest.mark.parametrize("line, match", [("+ w=1u", "continuation"), ("zbad a b 1", "kind not handled"),
                                         ("xlonely inner", "without nodes")])
def test_garbled_netlists_fail(line, match):
    with pytest.raises(sim.SimulationError, match=match):
        column_slice.state_nets([line], {})


def test_branch_nets_of_the_project_cells():
    nets = column_slice.branch_nets(column_slice.ROOT / "cells" / "gulf_sa.spice")
    assert "xcol.xsa.tail" in nets and "xsaload.op" in nets and "vref" in nets
    assert "vsense" not in nets and "sae_s" not in nets and "rwl8" not in nets


# --- waves ---------------------------------------------------------------------------

def test_thinned_keeps_only_the_corners():
    time = np.linspace(0, 4 * NS, 401)
    wave = np.interp(time, [0, 1 * NS, 2 * NS, 4 * NS], [0.0, 0.0, 0.8, 0.8])
    knots, values = column_slice.thinned(time, wave)
    assert knots == pytest.approx([0, 1 * NS, 2 * NS, 4 * NS], abs=1e-15)
    assert values == pytest.approx([0.0, 0.0, 0.8, 0.8], abs=1e-12)


def test_thinned_follows_a_curve_within_its_tolerance():
    time = np.linspace(0, 2 * NS, 2001)
    wave = 0.8 * (1 - np.exp(-time / (0.3 * NS)))
    knots, values = column_slice.thinned(time, wave, tolerance=1e-3)
    assert 5 < len(knots) < 200
    assert np.max(np.abs(np.interp(time, knots, values) - wave)) <= 1e-3


STATE = ["vref", "xcol.xsa.tail"]


def slice_waves(cycles, q_levels, sae=True, wordline=True, moves=True, closes=5.0, sae_falls=True):
    """SAE rises 2.0 to 2.2 ns into each read and falls 6.0 to 6.2 ns; the read row's wordline falls at 5 ns.

    RBL sits 150 mV above VSENSE for the '1' read and 60 mV below it for the '0' read as OP falls a tenth at 2.5 ns.
    """
    stop = (stimulus.rise_ns(len(cycles)) + 1) * NS
    knots = {"v(sae)": [(0.0, 0.0)], "v(q)": [(0.0, 0.0)], "v(xcol.rbl)": [(0.0, VDD)], "v(vref)": [(0.0, 0.5)],
             "v(vsense)": [(0.0, 0.5)], "v(xcol.xsa.op)": [(0.0, VDD)], "v(xcol.xsa.on)": [(0.0, VDD)]}
    for net in column_slice.CONTROL_NETS:
        knots[f"v({net.lower()})"] = [(0.0, 0.0)]
    knots["v(xcol.xsa.tail)"] = [(0.0, VDD)]
    for index, cycle in enumerate(cycles):
        s = stimulus.rise_ns(index) * NS
        if sae:
            knots["v(sae)"] += [(s + 2.0 * NS, 0.0), (s + 2.2 * NS, VDD)]
            if sae_falls:
                knots["v(sae)"] += [(s + 6.0 * NS, VDD), (s + 6.2 * NS, 0.0)]
        if wordline:
            knots[f"v(rwl{cycle.row})"] += [(s + 1.0 * NS, 0.0), (s + 1.2 * NS, VDD), (s + closes * NS, VDD),
                                            (s + (closes + 0.2) * NS, 0.0)]
        if moves:
            knots["v(xcol.xsa.op)"] += [(s + 2.0 * NS, VDD), (s + 3.0 * NS, 0.6 * VDD), (s + 7 * NS, VDD)]
        gap = 0.15 if q_levels[index] > VDD / 2 else -0.06
        knots["v(xcol.rbl)"] += [(s + 2.0 * NS, 0.5 + gap), (s + 3.0 * NS, 0.5 + gap), (s + 8 * NS, VDD)]
        knots["v(q)"] += [(s + 3.0 * NS, knots["v(q)"][-1][1]), (s + 3.2 * NS, q_levels[index])]
        knots["v(xcol.xsa.tail)"] += [(s + 1.9 * NS, VDD), (s + 2.1 * NS, 0.7), (s + 2.4 * NS, 0.0),
                                      (s + 6.4 * NS, VDD)]
    return table(knots, stop)


CYCLES = column_slice.read_cycles([8, 7])


def test_branch_points_known_times_and_levels():
    reads = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0]), CYCLES, VDD, STATE)
    assert [read["row"] for read in reads] == [8, 7]
    for index, read in enumerate(reads):
        s = stimulus.rise_ns(index) * NS
        # SAE reaches 2% of VDD at 2.004 ns; the branch leads it by 0.2 ns
        assert read["branch_s"] == pytest.approx(s + 1.804 * NS, abs=1e-15)
        # the wordline falls through 90% at 5.02 ns, before SAE does at 6.02 ns
        assert read["decision_s"] == pytest.approx(s + 5.02 * NS, abs=1e-15)
        # TAIL at the branch: 1.804 ns lies on its flat part, VDD
        assert read["state"]["xcol.xsa.tail"] == pytest.approx(VDD, abs=1e-9)
        times, values = read["replay"][f"RWL{read['row']}"]
        assert times[0] == 0.0 and values[0] == pytest.approx(VDD, abs=1e-9)
    # OP falls a tenth of VDD at 2.5 ns, where RBL - VSENSE is +150 and -60 mV
    assert reads[0]["gap"] == pytest.approx(0.15, abs=1e-9)
    assert reads[1]["gap"] == pytest.approx(-0.06, abs=1e-9)
    assert reads[0]["q"] == pytest.approx(VDD, abs=1e-9) and reads[1]["q"] == pytest.approx(0.0, abs=1e-9)


def test_branch_points_judge_at_sae_fall_when_it_comes_first():
    # the wordline falls at 7 ns, after SAE at 6.02 ns
    found = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], closes=7.0), CYCLES, VDD, STATE)
    assert found[0]["decision_s"] == pytest.approx((stimulus.rise_ns(0) + 6.02) * NS, abs=1e-15)


@pytest.mark.parametrize("change, match", [({"sae": False}, "SAE never rose"),
                                           ({"wordline": False, "sae_falls": False}, "neither SAE nor the wordline"),
                                           ({"moves": False}, "never moved")])
def test_branch_points_missing_events_fail(change, match):
    with pytest.raises(sim.SimulationError, match=match):
        column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], **change), CYCLES, VDD, STATE)


def test_branch_points_judge_at_the_wordline_when_sae_stays_high():
    # a slow corner: the slice ends before SAE falls, the wordline falls at 5.02 ns
    found = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], sae_falls=False), CYCLES, VDD, STATE)
    assert found[0]["decision_s"] == pytest.approx((stimulus.rise_ns(0) + 5.02) * NS, abs=1e-15)


def test_branch_points_judge_at_sae_when_the_wordline_stays_high():
    found = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], wordline=False), CYCLES, VDD, STATE)
    assert found[0]["decision_s"] == pytest.approx((stimulus.rise_ns(0) + 6.02) * NS, abs=1e-15)


def test_branch_points_without_a_state_net_fail():
    with pytest.raises(sim.SimulationError, match="vectors not saved: v\\(xsaload.dp\\)"):
        column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0]), CYCLES, VDD, STATE + ["xsaload.dp"])


# --- read and margin -------------------------------------------------------------------

@pytest.mark.parametrize("q, bit, right", [(0.79, 1, True), (0.70, 1, False), (0.01, 1, False),
                                           (0.01, 0, True), (0.10, 0, False), (0.79, 0, False)])
def test_read_right_within_a_tenth_of_the_rail(q, bit, right):
    assert column_slice.read_right(q, bit, VDD) is right


def margin_log(steps):
    lines = [f"margin_step{step} = {offset:.6f} {q:.6e}" for step, (offset, q) in enumerate(steps)]
    lines += [f"margin_step{step} = done" for step in range(len(steps), 2 + column_slice.MARGIN_STEPS)]
    return "Circuit: * gulf read margin\n" + "\n".join(lines) + "\ngulf_done\n"


# a '1' read that holds to 42.5 mV: wrong at 90 and 45 mV, right at 30, 37.5, 41.25 and 42.5 mV
ONE_STEPS = [(0.090, 0.0), (0.030, 0.8), (0.060, 0.0), (0.045, 0.01), (0.0375, 0.79), (0.04125, 0.8), (0.0425, 0.79)]
# the same search for a '0' read: the right output is now the low one
ZERO_STEPS = [(offset, VDD - q) for offset, q in ONE_STEPS]


@pytest.mark.parametrize("bit, steps", [(1, ONE_STEPS), (0, ZERO_STEPS)])
def test_margin_midway_between_closest_steps(bit, steps):
    assert column_slice.margin_from_log(margin_log(steps), bit, VDD, "m") == pytest.approx(0.04375, abs=1e-9)


@pytest.mark.parametrize("bit, steps", [(1, ZERO_STEPS), (0, ONE_STEPS)])
def test_margin_with_the_side_swapped_fails(bit, steps):
    # read as the other bit, right and wrong swap, and right steps lie above wrong ones
    with pytest.raises(sim.SimulationError, match="reads right at"):
        column_slice.margin_from_log(margin_log(steps), bit, VDD, "m")


def test_margin_of_steps_in_either_order():
    shuffled = [ONE_STEPS[index] for index in (1, 0, 6, 3, 5, 2, 4)]
    assert column_slice.margin_from_log(margin_log(shuffled), 1, VDD, "m") == pytest.approx(0.04375, abs=1e-9)


def test_margin_below_every_step_counts_zero_as_right():
    steps = [(offset, 0.0) for offset, _ in ONE_STEPS]
    steps[-1] = (0.004, 0.0)
    assert column_slice.margin_from_log(margin_log(steps), 1, VDD, "m") == pytest.approx(0.002, abs=1e-9)


def test_margin_that_never_reads_wrong_fails():
    with pytest.raises(sim.SimulationError, match="still reads right at 90.0 mV"):
        column_slice.margin_from_log(margin_log([(offset, 0.8) for offset, _ in ONE_STEPS]), 1, VDD, "m")


def test_margin_with_an_undecided_step_counts_it_wrong():
    steps = list(ONE_STEPS)
    steps[6] = (0.0425, 0.4)
    assert column_slice.margin_from_log(margin_log(steps), 1, VDD, "m") == pytest.approx(0.041875, abs=1e-9)


def test_margin_with_a_step_missing_fails():
    with pytest.raises(sim.SimulationError, match="step 4 of the margin search was not measured"):
        column_slice.margin_from_log(margin_log(ONE_STEPS).replace("margin_step4 =", "margin_stepx ="), 1, VDD, "m")


@pytest.mark.parametrize("old, new", [("margin_step3 = 0.045000 1.000000e-02", "margin_step3 = 0.045000"),
                                      ("margin_step3 = 0.045000 1.000000e-02", "margin_step3 = 0.045000 nan"),
                                      ("margin_step3 = 0.045000 1.000000e-02", "margin_step3 = x 0.01"),
                                      ("margin_step1 = 0.030000 8.000000e-01", "margin_step1 = done")])
def test_margin_with_an_unreadable_step_fails(old, new):
    text = margin_log(ONE_STEPS)
    assert old in text
    with pytest.raises(sim.SimulationError, match="unreadable step"):
        column_slice.margin_from_log(text.replace(old, new), 1, VDD, "m")


def branch_read():
    reads = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0]), CYCLES, VDD, STATE)
    return reads


@pytest.mark.parametrize("bit, sign", [(1, "1"), (0, "-1")])
def test_margin_deck_raises_the_reference_for_a_one_and_lowers_it_for_a_zero(bit, sign):
    read = branch_read()[1 - bit]
    deck = column_slice.margin_deck(HEADER, str(column_slice.ROOT / "cells" / "gulf_sa.spice"), 5, VDD, read, bit, 0.1)
    assert f"let applied = {sign} * $middlev" in deck
    assert deck.count("alter voffset dc = $appliedv") == 2 + column_slice.MARGIN_STEPS
    assert "voffset VSENSE VREF dc 0" in deck and "xsed SAE_S SAE VDD 0 gulf_sedelay" in deck
    # the bracket: 70 and 130 mV around the estimate, the judge where the wordline fell, 3.216 ns after the branch
    assert "set middlev = 0.13000" in deck and "set middlev = 0.07000" in deck
    assert "meas tran q_end find v(q) at=3.2160n" in deck
    assert ".ic v(xcol.xsa.tail)=0.800000" in deck
    assert "xctrl" not in deck and "xdec" not in deck
    right = "q_end > 0.7200" if bit else "q_end < 0.0800"
    assert f"if {right}" in deck


def test_margin_deck_starts_at_zero_below_a_small_estimate():
    deck = column_slice.margin_deck(HEADER, str(column_slice.ROOT / "cells" / "gulf_sa.spice"), 5, VDD, branch_read()[0], 1, 0.01)
    assert "set middlev = 0.00000" in deck and "set middlev = 0.06000" in deck


# --- the search itself, in ngspice, on a stand-in that reads right up to a known offset ---

def searched(tmp_path, margin, bit, estimate):
    """Run the search's control block on a source that flips where the applied offset passes the margin."""
    flips = f"{margin} - v(vsense, vref)" if bit else f"{margin} + v(vsense, vref)"
    right, wrong = (VDD, 0) if bit else (0, VDD)
    lines = ["* gulf margin search stand-in", "vref vref 0 dc 0.5", "voffset vsense vref dc 0",
             f"bq q 0 v = {wrong} + {right - wrong} * u({flips})", "rq q 0 1k"]
    text = "\n".join(lines + column_slice.margin_search(2e-9, VDD, bit, estimate)) + "\n"
    log = sim.run(text, tmp_path, f"search_{bit}")
    return column_slice.margin_from_log(log, bit, VDD, "search")


@pytest.mark.parametrize("bit", [1, 0])
@pytest.mark.parametrize("margin, estimate, within", [(0.1834, 0.1834, 1e-3), (0.1834, 0.12, 2e-3),
                                                      (0.0412, 0.09, 1e-3), (0.2517, 0.05, 4e-3),
                                                      (0.0123, 0.0, 1e-3)])
def test_search_finds_a_known_margin(tmp_path, bit, margin, estimate, within):
    assert searched(tmp_path, margin, bit, estimate) == pytest.approx(margin, abs=within)


def test_load_amplifiers_multiply_every_device(tmp_path):
    print("load amplifiers: one gulf_sa with m = 15 on each kit device")
    lines = column_slice.load_amplifiers(column_slice.ROOT / "cells" / "gulf_sa.spice")
    assert lines[0].startswith(".subckt gulf_sa_load inp inn sae q vdd vss")
    assert lines[-1] == ".ends gulf_sa_load"
    body = lines[1:-1]
    assert body and all(line.endswith(" m=15") for line in body)
    assert any("cap_cmim" in line for line in body)


def test_load_amplifiers_without_a_sense_amplifier_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gulf_ref REF_EN TRIM0 TRIM1 TRIM2 VREF VDD VSS\n.ends\n")
    with pytest.raises(sim.SimulationError, match="no gulf_sa"):
        column_slice.load_amplifiers(netlist)


def test_load_amplifiers_refuse_a_device_already_multiplied(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gulf_sa INP INN SAE Q VDD VSS\nXM1 Q INP VSS VSS sg13_lv_nmos w=1u l=0.13u m=2\n.ends\n")
    with pytest.raises(sim.SimulationError, match="cannot multiply"):
        column_slice.load_amplifiers(netlist)
