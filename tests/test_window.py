import re

import numpy as np
import pytest

from waveforms import slice_cells, table  # noqa: E402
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


def test_state_nets_leave_out_a_net_between_kit_resistors_alone():
    lines = ["vtop TOP 0 dc 1", "xr1 TOP MID 0 rppd w=1u l=5.5u", "xr2 MID TAP 0 rppd w=1u l=5.5u",
             "xs TAP SEL OUT 0 sg13_lv_nmos w=1u l=0.13u", "xr3 OUT IN 0 rhigh w=0.5u l=15u", "cin IN 0 1f"]
    assert column_slice.state_nets(lines, {}) == ["top", "tap", "sel", "out", "in"]


def test_state_nets_keep_ground_global_inside_a_cell():
    cells = column_slice.subcircuits(".subckt flat A VSS\ncw A VSS 1f\nrfloat float 0 1e15\ncf float A 1f\n.ends\n")
    nets = column_slice.state_nets(["xcol SIG 0 flat"], cells)
    assert nets == ["sig", "xcol.float"]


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
    assert "xcol.xsa.ini" in nets and "xsaload.ini" in nets and "rblx" in nets
    assert "vsense" not in nets and "sae_s" not in nets and "rwl8" not in nets and "rrep" not in nets
    assert "vtap" not in nets


def test_branch_nets_with_shift_hold_the_tap():
    nets = column_slice.branch_nets(column_slice.ROOT / "cells" / "gulf_sa.spice", shift=True)
    assert "vtap" in nets and "vref" in nets and "xcol.xsa.ini" in nets and "xsaload.ini" in nets
    assert "vsense" not in nets and "rrep" not in nets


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


def slice_waves(cycles, q_levels, sae=True, moves=True, fall_ns=6.0, sae_low=0.0, closes=5.0, q_ns=3.0,
                falls=None, omit=()):
    """SAE rises 2.0 to 2.2 ns into each read and falls from fall_ns to sae_low in 0.2 ns; RWL falls at closes.

    RBL runs from 0.70 to 0.66 V ('1') or from 0.50 to 0.30 V ('0') between 2.0 and 3.0 ns; INI is kicked from
    0.50 to 0.52 V and VREF from 0.50 to 0.54 V between 2.0 and 2.2 ns. The losing output (OP on a '1', ON on a
    '0', or as falls gives) drops from VDD at 2.0 ns to 0.6 VDD at 3.0 ns, the other from 2.4 to 3.4 ns.
    """
    stop = (stimulus.rise_ns(len(cycles)) + 1) * NS
    knots = {"v(sae)": [(0.0, 0.0)], "v(q)": [(0.0, 0.0)], "v(xcol.rbl)": [(0.0, VDD)], "v(vref)": [(0.0, 0.5)],
             "v(xcol.xsa.ini)": [(0.0, 0.5)], "v(xcol.xsa.op)": [(0.0, VDD)], "v(xcol.xsa.on)": [(0.0, VDD)]}
    for net in column_slice.CONTROL_NETS:
        knots[f"v({net.lower()})"] = [(0.0, 0.0)]
    knots["v(xcol.xsa.tail)"] = [(0.0, VDD)]
    for index, cycle in enumerate(cycles):
        s = stimulus.rise_ns(index) * NS
        one = q_levels[index] > VDD / 2
        if sae:
            knots["v(sae)"] += [(s + 2.0 * NS, knots["v(sae)"][-1][1]), (s + 2.2 * NS, VDD)]
            if fall_ns is not None:
                knots["v(sae)"] += [(s + fall_ns * NS, VDD), (s + (fall_ns + 0.2) * NS, sae_low)]
        if closes is not None:
            knots[f"v(rwl{cycle.row})"] += [(s + 1.0 * NS, 0.0), (s + 1.2 * NS, VDD), (s + closes * NS, VDD),
                                            (s + (closes + 0.2) * NS, 0.0)]
        loser = (falls or {}).get(index, "op" if one else "on")
        other = "on" if loser == "op" else "op"
        if moves:
            knots[f"v(xcol.xsa.{loser})"] += [(s + 2.0 * NS, VDD), (s + 3.0 * NS, 0.6 * VDD), (s + 7 * NS, VDD)]
            knots[f"v(xcol.xsa.{other})"] += [(s + 2.4 * NS, VDD), (s + 3.4 * NS, 0.6 * VDD), (s + 7 * NS, VDD)]
        first, last = (0.70, 0.66) if one else (0.50, 0.30)
        knots["v(xcol.rbl)"] += [(s + 1.0 * NS, VDD), (s + 2.0 * NS, first), (s + 3.0 * NS, last), (s + 8 * NS, VDD)]
        for name, kicked in (("v(xcol.xsa.ini)", 0.52), ("v(vref)", 0.54)):
            knots[name] += [(s + 2.0 * NS, 0.5), (s + 2.2 * NS, kicked), (s + 6.4 * NS, kicked), (s + 7 * NS, 0.5)]
        knots["v(q)"] += [(s + q_ns * NS, knots["v(q)"][-1][1]), (s + (q_ns + 0.2) * NS, q_levels[index])]
        knots["v(xcol.xsa.tail)"] += [(s + 1.0 * NS, VDD), (s + 2.0 * NS, 0.6), (s + 2.4 * NS, 0.0),
                                      (s + 6.4 * NS, VDD)]
    names, data = table(knots, stop)
    keep = [index for index, name in enumerate(names) if name not in omit]
    return [names[index] for index in keep], data[:, keep]


CYCLES = column_slice.read_cycles([8, 7])


def test_branch_points_known_times_and_levels():
    reads = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0]), CYCLES, VDD, STATE)
    assert [read["row"] for read in reads] == [8, 7]
    for index, read in enumerate(reads):
        s = stimulus.rise_ns(index) * NS
        # SAE reaches 2% of VDD at 2.004 ns; the branch leads it by 0.2 ns
        assert read["branch_s"] == pytest.approx(s + 1.804 * NS, abs=1e-15)
        # SAE's 50% point at 2.1 ns
        assert read["sense_s"] == pytest.approx(s + 2.1 * NS, abs=1e-15)
        # SAE falls through a tenth of VDD at 6.18 ns, judged 0.1 ns later
        assert read["decision_s"] == pytest.approx(s + 6.28 * NS, abs=1e-15)
        # TAIL at the branch: 0.8 - 0.804 * 0.2 = 0.6392 V
        assert read["state"]["xcol.xsa.tail"] == pytest.approx(0.6392, abs=1e-9)
        assert read["state"]["vref"] == pytest.approx(0.5, abs=1e-9)
        # VREF at 2.1 ns: halfway up its kick to 0.54 V
        assert read["vref"] == pytest.approx(0.52, abs=1e-9)
        # the replay runs from the branch to 0.1 ns past the judge: 6.38 - 1.804 = 4.576 ns
        times, values = read["replay"][f"RWL{read['row']}"]
        assert times[0] == 0.0 and values[0] == pytest.approx(VDD, abs=1e-9)
        assert times[-1] == pytest.approx(4.576 * NS, abs=1e-15)
    # at 2.1 ns RBL is 0.696 and 0.48 V, INI 0.51 V
    assert reads[0]["rbl"] == pytest.approx(0.696, abs=1e-9) and reads[1]["rbl"] == pytest.approx(0.48, abs=1e-9)
    assert reads[0]["gap_sense"] == pytest.approx(0.186, abs=1e-9)
    assert reads[1]["gap_sense"] == pytest.approx(-0.03, abs=1e-9)
    # the losing output is a tenth down at 2.25 ns: RBL 0.69 and 0.45 V, INI 0.52 V
    assert reads[0]["gap"] == pytest.approx(0.17, abs=1e-9)
    assert reads[1]["gap"] == pytest.approx(-0.07, abs=1e-9)
    assert reads[0]["q"] == pytest.approx(VDD, abs=1e-9) and reads[1]["q"] == pytest.approx(0.0, abs=1e-9)


def test_branch_points_gap_is_the_first_output_to_fall_whichever_side():
    # each read lost by the other output than above; the other one falls 0.4 ns later, at 2.65 ns
    reads = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], falls={0: "on", 1: "op"}), CYCLES, VDD, STATE)
    assert reads[0]["gap"] == pytest.approx(0.17, abs=1e-9)
    assert reads[1]["gap"] == pytest.approx(-0.07, abs=1e-9)


@pytest.mark.parametrize("closes", [3.0, 5.0, 7.0, None])
def test_branch_points_judge_after_sae_falls_whatever_the_wordline(closes):
    found = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], closes=closes), CYCLES, VDD, STATE)
    assert found[0]["decision_s"] == pytest.approx((stimulus.rise_ns(0) + 6.28) * NS, abs=1e-15)


def test_branch_points_judge_an_output_that_settles_as_sae_falls():
    # Q moves from 6.0 to 6.2 ns: at the judge, 6.28 ns, it has arrived; at SAE's 10% fall it would be 90% there
    reads = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], q_ns=6.0), CYCLES, VDD, STATE)
    assert reads[0]["q"] == pytest.approx(VDD, abs=1e-9) and reads[1]["q"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("change, match", [
    ({"sae": False}, "cycle 0: SAE never rose on the read of row 8"),
    ({"moves": False}, "cycle 0: the sense amplifier never moved on the read of row 8"),
    # SAE falls only to 15% of VDD
    ({"sae_low": 0.15 * VDD}, "cycle 0: SAE never fell after the read of row 8")])
def test_branch_points_missing_events_fail(change, match):
    with pytest.raises(sim.SimulationError, match=match):
        column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], **change), CYCLES, VDD, STATE)


def test_branch_points_with_sae_high_to_the_end_fail():
    cycles = CYCLES[:1]
    with pytest.raises(sim.SimulationError, match="cycle 0: SAE never fell after the read of row 8"):
        column_slice.branch_points(slice_waves(cycles, [VDD], fall_ns=None), cycles, VDD, STATE)


@pytest.mark.parametrize("name", ["v(xcol.xsa.ini)", "v(rrep)"])
def test_branch_points_without_a_vector_fail(name):
    with pytest.raises(sim.SimulationError, match=f"vectors not saved: {re.escape(name)}"):
        column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0], omit=(name,)), CYCLES, VDD, STATE)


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


def test_margin_with_the_lower_end_skipped_after_a_right_upper_end():
    # a '1' read right at the upper end, 90 mV: the lower end is not run, and the search steps up
    steps = [(0.090, 0.8), (None, None), (0.150, 0.0), (0.120, 0.0), (0.105, 0.79), (0.1125, 0.8), (0.11625, 0.0)]
    lines = [f"margin_step{step} = " + ("done" if offset is None else f"{offset:.6f} {q:.6e}")
             for step, (offset, q) in enumerate(steps)]
    lines += [f"margin_step{step} = done" for step in range(len(steps), 2 + column_slice.MARGIN_STEPS)]
    text = "\n".join(lines) + "\ngulf_done\n"
    assert column_slice.margin_from_log(text, 1, VDD, "m") == pytest.approx(0.114375, abs=1e-9)
    # read as a '0', the upper end reads wrong, and a skipped lower end is then unreadable
    with pytest.raises(sim.SimulationError, match="unreadable step"):
        column_slice.margin_from_log(text, 0, VDD, "m")


def test_margin_search_runs_the_lower_end_only_after_a_wrong_upper_end():
    control = column_slice.margin_search(4e-9, VDD, 1, 0.1)
    first = control.index("set middlev = 0.13000")
    lower = control.index("set middlev = 0.07000")
    assert control[lower - 1] == "if $wrong > 0" and first < lower
    assert control[control.index("echo margin_step1 = done") - 1] == "else"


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


SA_CELLS = slice_cells()


def branch_read():
    reads = column_slice.branch_points(slice_waves(CYCLES, [VDD, 0.0]), CYCLES, VDD, STATE)
    return reads


def held_nets(deck):
    return set(re.findall(r"(?m)^\.ic v\((\S+?)\)=", deck))


@pytest.mark.parametrize("bit, sign", [(1, "1"), (0, "-1")])
def test_margin_deck_raises_the_reference_for_a_one_and_lowers_it_for_a_zero(bit, sign):
    read = branch_read()[1 - bit]
    deck = column_slice.margin_deck(HEADER, SA_CELLS, 5, VDD, read, bit, 0.1)
    assert f"let applied = {sign} * $middlev" in deck
    assert deck.count("alter voffset dc = $appliedv") == 2 + column_slice.MARGIN_STEPS
    assert "voffset VSENSE VREF dc 0" in deck and "xsed SAE_S RREP SAE VDD 0 gulf_sedelay" in deck
    assert "vreplay_RREP RREP_replay 0 pwl(0.00000n " in deck
    # the bracket: 70 and 130 mV around the estimate; the judge 6.28 - 1.804 = 4.476 ns after the branch
    assert "set middlev = 0.13000" in deck and "set middlev = 0.07000" in deck
    assert "meas tran q_end find v(q) at=4.4760n" in deck
    assert ".ic v(xcol.xsa.tail)=0.639200" in deck
    assert "xctrl" not in deck and "xdec" not in deck
    right = "q_end > 0.7200" if bit else "q_end < 0.0800"
    assert f"if {right}" in deck


def test_replay_source_gives_a_breakpoint_at_every_knot():
    lines = column_slice.replay_source("SAE_S", [0.0, 1.5e-9, 4e-9], [0.8, 0.79, 0.0])
    assert lines == ["vreplay_SAE_S SAE_S_replay 0 pwl(0.00000n 0.80000 1.50000n 0.79000 4.00000n 0.00000)",
                     f"rreplay_SAE_S SAE_S_replay SAE_S {column_slice.REPLAY_OHMS}"]


def test_margin_deck_starts_at_zero_below_a_small_estimate():
    deck = column_slice.margin_deck(HEADER, SA_CELLS, 5, VDD, branch_read()[0], 1, 0.01)
    assert "set middlev = 0.00000" in deck and "set middlev = 0.06000" in deck


# every net either deck could hold, each at its own level
EVERY_NET = sorted(set(column_slice.branch_nets(SA_CELLS)) | set(column_slice.branch_nets(SA_CELLS, shift=True)) |
                   {"vsense"})


@pytest.mark.parametrize("source, free", [("voffset", {"vsense", "xcol.xsa.ini"}),
                                          ("vshift", {"vref", "xcol.xsa.ini", "xsaload.ini"})])
def test_margin_deck_leaves_the_nets_behind_its_source_free(source, free):
    read = dict(branch_read()[1], state={net: 0.1 + 0.001 * index for index, net in enumerate(EVERY_NET)})
    deck = column_slice.margin_deck(HEADER, SA_CELLS, 5, VDD, read, 0, 0.1, source=source)
    assert set(EVERY_NET) - held_nets(deck) == free
    index = EVERY_NET.index("xcol.xsa.dp")
    assert f".ic v(xcol.xsa.dp)={0.1 + 0.001 * index:.6f}" in deck


def test_margin_deck_with_vshift_moves_every_reference():
    deck = column_slice.margin_deck(HEADER, SA_CELLS, 7, VDD, branch_read()[1], 0, 0.1, source="vshift")
    assert deck.count("alter vshift dc = $appliedv") == 2 + column_slice.MARGIN_STEPS
    assert "voffset" not in deck
    assert "vshift VREF VTAP dc 0" in deck
    assert "xref REF_EN TRIM0 TRIM1 TRIM2 VTAP VDD 0 gulf_ref" in deck
    # the tested SA sits on VREF itself, as the other 15 do
    assert " SAE VREF Q VDD 0 gulf_column" in deck and "xsaload RBLX VREF SAE" in deck
    assert "let applied = -1 * $middlev" in deck


def test_margin_deck_with_voffset_moves_the_tested_reference_only():
    deck = column_slice.margin_deck(HEADER, SA_CELLS, 5, VDD, branch_read()[1], 0, 0.1, source="voffset")
    assert "vshift" not in deck and "VTAP" not in deck
    assert "xref REF_EN TRIM0 TRIM1 TRIM2 VREF VDD 0 gulf_ref" in deck
    assert " SAE VSENSE Q VDD 0 gulf_column" in deck


@pytest.mark.parametrize("source", ["vtrim0", "", "vshift "])
def test_margin_deck_with_an_unknown_source_fails(source):
    with pytest.raises(sim.SimulationError, match="margin source"):
        column_slice.margin_deck(HEADER, SA_CELLS, 5, VDD, branch_read()[1], 0, 0.1, source=source)


# --- the window's reads, with the slice and the searches faked ---

def test_window_reads_alter_the_offset_of_the_tested_amplifier(tmp_path, monkeypatch):
    # the '1' read holds to 43.75 mV, the '0' read to 87.5 mV
    zero_steps = [(2 * offset, q) for offset, q in ZERO_STEPS]
    logs = {"window_margin_1": margin_log(ONE_STEPS), "window_margin_0": margin_log(zero_steps)}
    runs, shifts = [], []
    monkeypatch.setattr(column_slice, "reference_levels", lambda header, netlist, vdd, folder, name: [0.5] * 8)
    monkeypatch.setattr(column_slice, "reference_nodesets",
                        lambda folder, name, code: [f".nodeset v(xref.t{code})=0.5"])
    monkeypatch.setattr(column_slice, "branch_nets", lambda netlist, shift=False: shifts.append(shift) or STATE)
    monkeypatch.setattr(sim, "run",
                        lambda text, folder, name: runs.append((name, text)) or logs.get(name, "gulf_done\n"))
    monkeypatch.setattr(sim, "read_table", lambda path: slice_waves(CYCLES, [VDD, 0.0]))
    found = column_slice.read_margins(HEADER, SA_CELLS, VDD, tmp_path, 5, 8, 7, "window")
    assert found["margins"] == {1: pytest.approx(0.04375, abs=1e-9), 0: pytest.approx(0.0875, abs=1e-9)}
    assert shifts == [False]
    assert [name for name, _ in runs] == ["window_slice", "window_margin_1", "window_margin_0"]
    deck = runs[0][1]
    assert "voffset VSENSE VREF dc 0" in deck and "vshift" not in deck and "VTAP" not in deck
    # the slice starts from the reference's operating point at the code read
    assert ".nodeset v(xref.t5)=0.5" in deck
    for name, text in runs[1:]:
        assert "alter voffset dc = $appliedv" in text and "vshift" not in text
    # estimates from the gaps at SAE's 50% point, 186 mV for the '1' and 30 mV for the '0':
    # brackets topped at 216 mV, and at 60 mV where the '0' bracket's foot is held at zero
    assert "set middlev = 0.21600" in runs[1][1] and "set middlev = 0.06000" in runs[2][1]


# --- the search itself, in ngspice, on a stand-in that reads right up to a known offset ---

def searched(tmp_path, margin, bit, estimate, source="voffset"):
    """Run the search's control block on a source that flips where the applied offset passes the margin."""
    flips = f"{margin} - v(vsense, vref)" if bit else f"{margin} + v(vsense, vref)"
    right, wrong = (VDD, 0) if bit else (0, VDD)
    lines = ["* gulf margin search stand-in", "vref vref 0 dc 0.5", f"{source} vsense vref dc 0",
             f"bq q 0 v = {wrong} + {right - wrong} * u({flips})", "rq q 0 1k"]
    text = "\n".join(lines + column_slice.margin_search(2e-9, VDD, bit, estimate, source)) + "\n"
    log = sim.run(text, tmp_path, f"search_{bit}")
    return column_slice.margin_from_log(log, bit, VDD, "search")


@pytest.mark.parametrize("bit", [1, 0])
@pytest.mark.parametrize("margin, estimate, within", [(0.1834, 0.1834, 2e-3), (0.1834, 0.12, 2e-3),
                                                      (0.0412, 0.09, 2e-3), (0.2517, 0.05, 4e-3),
                                                      (0.0123, 0.0, 2e-3)])
def test_search_finds_a_known_margin(tmp_path, bit, margin, estimate, within):
    assert searched(tmp_path, margin, bit, estimate) == pytest.approx(margin, abs=within)


def test_search_alters_the_source_named(tmp_path):
    # the stand-in flips on vshift alone
    assert searched(tmp_path, 0.0731, 0, 0.05, source="vshift") == pytest.approx(0.0731, abs=2e-3)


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
