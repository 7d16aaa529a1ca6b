import pytest

from waveforms import table  # noqa: E402
from gulf import column_slice, sim, stimulus
from gulf.stimulus import Cycle

NS = 1e-9
VDD = 0.8
HEADER = "* tt vdd=0.8\n.temp 85\n.param vdd=1.0\n"
PATTERN = {row: int(row == 15) for row in range(column_slice.ROWS)}
CYCLES = [Cycle(enable=False)] + column_slice.read_cycles([15, 0])
SETTLED = [0.24, 0.30, 0.36, 0.42, 0.48, 0.54, 0.60, 0.66]

# The '1' read: OP falls from VDD at 3.3 ns to 0 at 3.7 ns into the cycle, so it is a tenth of VDD down at
# 3.34 ns. RBL is kicked from 0.81 V at 3.1 ns to 0.76 V at 3.4 ns (0.77 V at 3.34 ns), the reference from
# 0.48 V at 3.1 ns to 0.52 V at 3.5 ns (0.504 V at 3.34 ns).
# The '0' read: ON falls from 3.5 to 3.9 ns (decided at 3.54 ns). RBL falls from VDD at 2 ns to 0 at 4 ns
# (0.184 V at 3.54 ns); the reference reaches 0.52 V at 3.5 ns and stays there.
ONE = {"falls": "on", "at_ns": 3.34, "rbl": 0.77, "reference": 0.504}
ZERO = {"falls": "op", "at_ns": 3.54, "rbl": 0.184, "reference": 0.52}


def decision_table(cycles=CYCLES, sae=True, falls=None, cells=None, early_dip=False, omit=()):
    """The trim slice's saved waves: SAE rises from 2.9 to 3.1 ns into each read's cycle."""
    stop = (stimulus.rise_ns(len(cycles) - 1) + column_slice.SETTLE_NS) * NS
    waves_ = {"v(clk)": [(0.0, 0.0)], "v(sae)": [(0.0, 0.0)], "v(xcol.rbl)": [(0.0, VDD)],
              "v(vref)": [(0.0, 0.48)], "v(xcol.xsa.op)": [(0.0, VDD)], "v(xcol.xsa.on)": [(0.0, VDD)]}
    reads = [index for index, cycle in enumerate(cycles) if cycle.enable and not cycle.write]
    for number, index in enumerate(reads):
        s = stimulus.rise_ns(index) * NS
        one = cycles[index].row == 15
        if sae:
            waves_["v(sae)"] += [(s + 2.9 * NS, 0.0), (s + 3.1 * NS, VDD), (s + 20 * NS, VDD), (s + 20.2 * NS, 0.0)]
        if one:
            waves_["v(xcol.rbl)"] += [(s + 3.1 * NS, 0.81), (s + 3.4 * NS, 0.76), (s + 20 * NS, 0.76),
                                      (s + 21 * NS, VDD)]
        else:
            waves_["v(xcol.rbl)"] += [(s + 2 * NS, VDD), (s + 4 * NS, 0.0), (s + 20 * NS, 0.0), (s + 21 * NS, VDD)]
        waves_["v(vref)"] += [(s + 3.1 * NS, 0.48), (s + 3.5 * NS, 0.52), (s + 20 * NS, 0.52), (s + 21 * NS, 0.48)]
        loser = (falls or {}).get(number, "on" if one else "op")
        other = "op" if loser == "on" else "on"
        start = 3.3 if one else 3.5
        waves_[f"v(xcol.xsa.{loser})"] += [(s + start * NS, VDD), (s + (start + 0.4) * NS, 0.0),
                                           (s + 20 * NS, 0.0), (s + 20.2 * NS, VDD)]
        # the winning output dips by 5% of VDD and comes back
        waves_[f"v(xcol.xsa.{other})"] += [(s + start * NS, VDD), (s + (start + 0.2) * NS, 0.95 * VDD),
                                           (s + (start + 0.6) * NS, VDD)]
        if early_dip:
            waves_[f"v(xcol.xsa.{other})"] = sorted(waves_[f"v(xcol.xsa.{other})"] + [
                (s + 1.0 * NS, VDD), (s + 1.2 * NS, 0.3 * VDD), (s + 1.4 * NS, VDD)])
    for row in range(column_slice.ROWS):
        held = (cells or {}).get(row, PATTERN[row] * VDD)
        waves_[f"v(xcol.xc{row}.q)"] = [(0.0, held)]
    names, data = table(waves_, stop)
    keep = [index for index, name in enumerate(names) if name not in omit]
    return [names[index] for index in keep], data[:, keep]


def check(found):
    assert [read["row"] for read in found] == [15, 0]
    for read, want, index in zip(found, (ONE, ZERO), (1, 2)):
        assert read["decided_s"] == pytest.approx((stimulus.rise_ns(index) + want["at_ns"]) * NS, abs=1e-15)
        assert read["rbl"] == pytest.approx(want["rbl"], abs=1e-9)
        assert read["reference"] == pytest.approx(want["reference"], abs=1e-9)


# --- levels_at_decision ---------------------------------------------------------------

def test_levels_at_the_decision_known_values():
    check(column_slice.levels_at_decision(decision_table(), CYCLES, VDD, PATTERN))


def test_decision_is_the_first_output_to_fall_whichever_side():
    # each read decided by the other output than above: the times and levels stay the same
    check(column_slice.levels_at_decision(decision_table(falls={0: "op", 1: "on"}), CYCLES, VDD, PATTERN))


def test_an_output_dip_before_sae_is_no_decision():
    check(column_slice.levels_at_decision(decision_table(early_dip=True), CYCLES, VDD, PATTERN))


def test_decision_is_later_than_the_sae_rise():
    found = column_slice.levels_at_decision(decision_table(), CYCLES, VDD, PATTERN)
    for read, index in zip(found, (1, 2)):
        assert read["decided_s"] > (stimulus.rise_ns(index) + 3.0) * NS


def test_levels_without_a_decision_fail():
    names, data = decision_table()
    for side in ("v(xcol.xsa.op)", "v(xcol.xsa.on)"):
        data[:, names.index(side)] = VDD
    with pytest.raises(sim.SimulationError, match="cycle 1: the sense amplifier never decided on the read of row 15"):
        column_slice.levels_at_decision((names, data), CYCLES, VDD, PATTERN)


def test_levels_without_sae_rise_fail():
    with pytest.raises(sim.SimulationError, match="cycle 1: SAE never rose on the read of row 15"):
        column_slice.levels_at_decision(decision_table(sae=False), CYCLES, VDD, PATTERN)


@pytest.mark.parametrize("side", ["op", "on"])
def test_levels_without_an_output_saved_fail(side):
    with pytest.raises(sim.SimulationError, match=f"vectors not saved: v\\(xcol.xsa.{side}\\)"):
        column_slice.levels_at_decision(decision_table(omit=(f"v(xcol.xsa.{side})",)), CYCLES, VDD, PATTERN)


@pytest.mark.parametrize("row, held", [(3, 0.45 * VDD), (15, 0.1 * VDD)])
def test_levels_with_a_cell_off_its_bit_fail(row, held):
    with pytest.raises(sim.SimulationError, match=f"cell of row {row} holds"):
        column_slice.levels_at_decision(decision_table(cells={row: held}), CYCLES, VDD, PATTERN)


# --- trim --------------------------------------------------------------------------------

def zero_margin_log(margin):
    """A search of the '0' read that reads right up to the margin and wrong above it."""
    steps = [(margin + 0.03, VDD), (margin - 0.03, 0.0), (margin + 0.001, VDD), (margin - 0.001, 0.0)]
    lines = [f"margin_step{step} = {offset:.6f} {q:.6e}" for step, (offset, q) in enumerate(steps)]
    lines += [f"margin_step{step} = done" for step in range(len(steps), 2 + column_slice.MARGIN_STEPS)]
    return "\n".join(lines) + "\ngulf_done\n"


def fake_trim(tmp_path, monkeypatch, reads_table, margin=0.39, zero_q=0.0, log=None):
    runs, margins = [], []
    branches = [{"row": 15, "q": VDD, "gap": 0.2}, {"row": 0, "q": zero_q, "gap": -0.45}]
    monkeypatch.setattr(column_slice, "reference_levels", lambda header, netlist, vdd, folder, name: SETTLED)
    monkeypatch.setattr(column_slice, "branch_nets", lambda netlist: ["xcol.xsa.dp"])
    monkeypatch.setattr(column_slice, "branch_points", lambda table, cycles, vdd, state: branches)
    monkeypatch.setattr(column_slice, "margin_deck", lambda header, netlist, code, vdd, read, bit, estimate:
                        margins.append((code, read["row"], bit, estimate)) or "* margin deck\n")

    def run(text, folder, name):
        runs.append((name, text))
        return (log or zero_margin_log(margin)) if name == "trim_margin_0" else "gulf_done\n"

    monkeypatch.setattr(sim, "run", run)
    monkeypatch.setattr(sim, "read_table", lambda path: reads_table)
    return column_slice.trim(HEADER, str(column_slice.ROOT / "cells" / "gulf_sa.spice"), tmp_path), runs, margins


def shifted_table(one_reference, zero_reference, one_rbl, zero_rbl):
    """The trim slice's waves with each read's levels at its decision set by hand (cycles 0 and 1 read)."""
    cycles = column_slice.read_cycles([15, 0])
    names, data = decision_table(cycles)
    time = data[:, 0]
    for index, (reference, rbl) in enumerate(((one_reference, one_rbl), (zero_reference, zero_rbl))):
        s = stimulus.rise_ns(index) * NS
        inside = (time >= s) & (time < s + 30 * NS)
        data[inside, names.index("v(vref)")] = reference
        data[inside, names.index("v(xcol.rbl)")] = rbl
    return names, data


def test_trim_takes_the_one_level_by_its_kick_and_the_zero_edge_by_its_margin(tmp_path, monkeypatch):
    # the reference 45 mV over the top code's 0.66 V on the '1' read, so the '1' level 0.70 V counts as
    # 0.655 V; the '0' read holds to 0.39 V below the top code, so its edge is 0.27 V: codes 1 to 6 pass
    trimmed, runs, margins = fake_trim(tmp_path, monkeypatch, shifted_table(0.705, 0.70, 0.70, 0.05))
    assert trimmed["kick_one"] == pytest.approx(0.045, abs=1e-9)
    assert trimmed["zero_edge"] == pytest.approx(0.27, abs=1e-9)
    assert trimmed["v_zero"] == pytest.approx(0.05, abs=1e-9)
    assert trimmed["v_one"] == pytest.approx(0.70, abs=1e-9)
    assert trimmed["vref_codes"] == SETTLED
    assert trimmed["passing"] == [1, 2, 3, 4, 5, 6]
    assert trimmed["code"] == 3
    assert margins == [(column_slice.CODES - 1, 0, 0, pytest.approx(0.45))]
    assert [name for name, _ in runs] == ["trim_slice", "trim_margin_0"]
    deck = runs[0][1]
    assert ".temp 27" in deck and ".param vdd=0.8" in deck
    assert "vtrim0 trim0_src 0 dc 0.8" in deck and "vtrim2 trim2_src 0 dc 0.8" in deck
    assert "v(xcol.xsa.op)" in deck and "v(xcol.xsa.on)" in deck and "v(xcol.xsa.dp)" in deck
    assert f"voffset {column_slice.REFERENCE_INPUT} VREF dc 0" in deck


def test_trim_with_half_the_zero_margin_takes_a_higher_code(tmp_path, monkeypatch):
    # edge at 0.465 V: codes 4 to 6 pass
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, shifted_table(0.705, 0.70, 0.70, 0.05), margin=0.195)
    assert trimmed["passing"] == [4, 5, 6]
    assert trimmed["code"] == 5


def test_trim_with_the_kick_of_the_other_sign_passes_the_top_code(tmp_path, monkeypatch):
    # the reference 45 mV under the top code: the '1' level counts as 0.745 V
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, shifted_table(0.615, 0.70, 0.70, 0.05))
    assert trimmed["kick_one"] == pytest.approx(-0.045, abs=1e-9)
    assert trimmed["passing"] == [1, 2, 3, 4, 5, 6, 7]
    assert trimmed["code"] == 4


def test_trim_with_no_code_between_the_edges_gives_no_code(tmp_path, monkeypatch):
    trimmed, _, _ = fake_trim(tmp_path, monkeypatch, shifted_table(0.705, 0.70, 0.70, 0.05), margin=0.001)
    assert trimmed["passing"] == []
    assert trimmed["code"] is None


def test_trim_with_the_zero_read_wrong_at_the_top_code_gives_no_code(tmp_path, monkeypatch):
    trimmed, runs, margins = fake_trim(tmp_path, monkeypatch, shifted_table(0.705, 0.70, 0.70, 0.05), zero_q=0.5)
    assert trimmed["code"] is None
    assert margins == [] and [name for name, _ in runs] == ["trim_slice"]


def test_trim_with_a_garbled_margin_search_fails(tmp_path, monkeypatch):
    log = zero_margin_log(0.39).replace("margin_step2 = ", "margin_step2 = x")
    with pytest.raises(sim.SimulationError, match="trim_margin_0: unreadable step"):
        fake_trim(tmp_path, monkeypatch, shifted_table(0.705, 0.70, 0.70, 0.05), log=log)


def test_trim_without_the_outputs_saved_fails(tmp_path, monkeypatch):
    names, data = shifted_table(0.705, 0.70, 0.70, 0.05)
    keep = [index for index, name in enumerate(names) if name != "v(xcol.xsa.on)"]
    with pytest.raises(sim.SimulationError, match="vectors not saved"):
        fake_trim(tmp_path, monkeypatch, ([names[index] for index in keep], data[:, keep]))
