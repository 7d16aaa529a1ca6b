import os

import numpy as np
import pytest

from waveforms import table  # noqa: E402
from gulf import column_slice, sim, stimulus, waves
from gulf.stimulus import Cycle

CASES = os.path.join(os.path.dirname(__file__), "cases", "benches")
NS = 1e-9
VDD = 0.8
HEADER = "* tt vdd=0.8\n.temp 85\n.param vdd=1.0\n"




def sense_at(index):
    """SAE ramps 0 to VDD from 2.9 to 3.1 ns into the cycle: 10 % of VDD at 2.92 ns, half at 3.0 ns."""
    return (stimulus.rise_ns(index) + 2.92) * NS


def slice_table(cycles, pattern, reads, sae=True, cells=None, stop_ns=None):
    """The slice's saved waves: reads gives each read's RBL, VREF (at the SAE rise) and latched Q in order."""
    stop_ns = stimulus.rise_ns(len(cycles) - 1) + column_slice.SETTLE_NS if stop_ns is None else stop_ns
    stop = stop_ns * NS
    sae_knots, rbl, vref, q = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.6)], [(0.0, 0.0)]
    level = 0.0
    for index, read in zip([i for i, c in enumerate(cycles) if c.enable and not c.write], reads):
        s, sense = stimulus.rise_ns(index) * NS, sense_at(index)
        if sae:
            # high until 1 ns into the next cycle, so each read's window holds a falling edge before its rise
            sae_knots += [(s + 2.9 * NS, 0.0), (s + 3.1 * NS, VDD), (s + 41 * NS, VDD), (s + 41.2 * NS, 0.0)]
        rbl += [(s + 1 * NS, VDD), (sense, read["rbl"]), (s + 5 * NS, 0.8 * read["rbl"]),
                (s + 20 * NS, 0.8 * read["rbl"]), (s + 21 * NS, VDD)]
        vref += [(s + 1 * NS, 0.6), (sense, read["vref"]), (s + 5 * NS, 0.6)]
        q += [(s + 3.5 * NS, level), (s + 3.6 * NS, VDD * read["q"])]
        level = VDD * read["q"]
    waves_ = {"v(clk)": [(0.0, 0.0)], "v(sae)": sae_knots, "v(vref)": vref, "v(xcol.rbl)": rbl, "v(q)": q}
    for row in range(column_slice.ROWS):
        held = (cells or {}).get(row, pattern[row] * VDD)
        waves_[f"v(xcol.xc{row}.q)"] = [(0.0, held)]
        waves_[f"v(xcol.xc{row}.qb)"] = [(0.0, VDD - held)]
    return table(waves_, stop)


PATTERN = {row: int(row == 15) for row in range(column_slice.ROWS)}
CYCLES = [Cycle(enable=False)] + column_slice.read_cycles([15, 0])
READS = [{"rbl": 0.7312, "vref": 0.6034, "q": True}, {"rbl": 0.4127, "vref": 0.5961, "q": False}]


# --- levels_at_sense ------------------------------------------------------------

def test_levels_at_the_sae_rise_known_values():
    found = column_slice.levels_at_sense(slice_table(CYCLES, PATTERN, READS), CYCLES, VDD, PATTERN)
    assert [read["row"] for read in found] == [15, 0]
    for read, want, index in zip(found, READS, (1, 2)):
        assert read["sense_s"] == pytest.approx(sense_at(index), abs=1e-15)
        assert read["rbl"] == pytest.approx(want["rbl"], abs=1e-9)
        assert read["vref"] == pytest.approx(want["vref"], abs=1e-9)
        assert read["q"] is want["q"]


def test_levels_skip_writes_and_standby():
    cycles = [Cycle(enable=False), Cycle(enable=True, write=True, row=15, data=1)] + column_slice.read_cycles([15])
    found = column_slice.levels_at_sense(slice_table(cycles, PATTERN, READS[:1]), cycles, VDD, PATTERN)
    assert len(found) == 1
    assert found[0]["sense_s"] == pytest.approx(sense_at(2), abs=1e-15)
    assert found[0]["rbl"] == pytest.approx(READS[0]["rbl"], abs=1e-9)


def test_levels_without_sae_rise_fail():
    with pytest.raises(sim.SimulationError, match="cycle 1: SAE never rose on the read of row 15"):
        column_slice.levels_at_sense(slice_table(CYCLES, PATTERN, READS, sae=False), CYCLES, VDD, PATTERN)


@pytest.mark.parametrize("row, held", [(4, 0.45 * VDD), (15, 0.1 * VDD), (9, 0.25 * VDD)])
def test_levels_with_a_cell_off_its_bit_fail(row, held):
    table_ = slice_table(CYCLES, PATTERN, READS, cells={row: held})
    with pytest.raises(sim.SimulationError, match=f"cell of row {row} holds"):
        column_slice.levels_at_sense(table_, CYCLES, VDD, PATTERN)


def test_levels_with_a_cell_within_a_fifth_of_vdd_pass():
    table_ = slice_table(CYCLES, PATTERN, READS, cells={4: 0.15 * VDD, 15: 0.85 * VDD})
    assert len(column_slice.levels_at_sense(table_, CYCLES, VDD, PATTERN)) == 2


def test_levels_of_a_run_cut_before_the_latch_fail():
    # the last read's output is read 13 ns after its clock edge; here the run stops at 10 ns
    table_ = slice_table(CYCLES, PATTERN, READS, stop_ns=stimulus.rise_ns(2) + 10)
    with pytest.raises(waves.WaveError, match="outside the run"):
        column_slice.levels_at_sense(table_, CYCLES, VDD, PATTERN)


def test_levels_of_a_table_without_sae_fail():
    names, data = slice_table(CYCLES, PATTERN, READS)
    keep = [index for index, name in enumerate(names) if name != "v(sae)"]
    with pytest.raises(sim.SimulationError):
        column_slice.levels_at_sense(([names[i] for i in keep], data[:, keep]), CYCLES, VDD, PATTERN)


# --- trim rule --------------------------------------------------------------------

def test_passing_codes_strictly_between_levels():
    vref = [0.40, 0.42, 0.44, 0.46, 0.48, 0.50, 0.52, 0.54]
    assert column_slice.passing_codes(0.42, 0.50, vref) == [2, 3, 4]
    assert column_slice.passing_codes(0.419, 0.501, vref) == [1, 2, 3, 4, 5]
    assert column_slice.passing_codes(0.0, 0.8, vref) == list(range(8))


def test_passing_codes_with_levels_swapped_is_empty():
    assert column_slice.passing_codes(0.50, 0.42, [0.40, 0.42, 0.44, 0.46, 0.48, 0.50, 0.52, 0.54]) == []


@pytest.mark.parametrize("passing, code", [
    ([2, 3, 4, 5], 3), ([1, 2, 3], 2), ([0, 1], 0), ([6, 7], 6), (list(range(8)), 3), ([3, 4, 5, 6, 7], 5)])
def test_code_is_the_floor_of_the_midpoint(passing, code):
    assert column_slice.choose_code(passing) == code


@pytest.mark.parametrize("passing", [[], [4], [1, 2, 4], [0, 2], [2, 3, 5, 6]])
def test_code_none_for_one_code_or_a_gap(passing):
    assert column_slice.choose_code(passing) is None


def test_trim_moves_the_settled_codes_by_the_transient_shift(tmp_path, monkeypatch):
    settled = [0.40, 0.43, 0.46, 0.49, 0.52, 0.55, 0.58, 0.61]
    cycles = column_slice.read_cycles([15, 0])
    # VREF at SAE is 0.505 and 0.495 V: 20 mV under the mid code's settled 0.52 V
    reads = [{"rbl": 0.57, "vref": 0.505, "q": True}, {"rbl": 0.42, "vref": 0.495, "q": False}]
    runs = []
    monkeypatch.setattr(column_slice, "reference_levels", lambda header, netlist, vdd, folder, name: settled)
    monkeypatch.setattr(sim, "run", lambda text, folder, name: runs.append((name, text)) or "gulf_done\n")
    monkeypatch.setattr(sim, "read_table", lambda path: slice_table(cycles, PATTERN, reads))
    trimmed = column_slice.trim(HEADER, "cells.spice", tmp_path)
    assert trimmed["vref_codes"] == pytest.approx([level - 0.02 for level in settled], abs=1e-9)
    assert trimmed["v_zero"] == pytest.approx(0.42, abs=1e-9)
    assert trimmed["v_one"] == pytest.approx(0.57, abs=1e-9)
    # 0.44 0.47 0.50 0.53 0.56 V pass
    assert trimmed["passing"] == [2, 3, 4, 5, 6]
    assert trimmed["code"] == 4
    name, deck = runs[-1]
    assert name == "trim_slice"
    assert ".temp 27" in deck and ".param vdd=0.8" in deck
    # the transient runs at the mid code, 4: TRIM2 high
    assert "vtrim0 trim0_src 0 dc 0.0" in deck and "vtrim2 trim2_src 0 dc 0.8" in deck


# --- reference_levels and sense_offset, from their logs ----------------------------

def test_reference_levels_from_a_log(tmp_path, monkeypatch):
    decks = []
    log = open(os.path.join(CASES, "trim_reference.log")).read()
    monkeypatch.setattr(sim, "run", lambda text, folder, name: decks.append(text) or log)
    levels = column_slice.reference_levels(HEADER, "cells.spice", VDD, tmp_path, "trim_reference")
    assert levels[0] == pytest.approx(0.567153, abs=1e-9)
    assert levels[4] == pytest.approx(0.680584, abs=1e-9)
    assert levels[7] == pytest.approx(0.765656, abs=1e-9)
    # code 6 sets TRIM1 and TRIM2 before its op
    control = decks[0].split(".control")[1].splitlines()
    at = control.index("echo vref_code6 = $&v(vref)")
    assert control[at - 4:at] == ["alter vtrim0 dc = 0.0", "alter vtrim1 dc = 0.8", "alter vtrim2 dc = 0.8", "op"]


def test_reference_levels_with_a_code_missing_fail(tmp_path, monkeypatch):
    log = open(os.path.join(CASES, "trim_reference.log")).read().replace("vref_code5 = 0.708941\n", "")
    monkeypatch.setattr(sim, "run", lambda text, folder, name: log)
    with pytest.raises(sim.SimulationError, match=r"no VREF for codes \[5\]"):
        column_slice.reference_levels(HEADER, "cells.spice", VDD, tmp_path, "trim_reference")


def offset_log(steps):
    lines = [f"offset_step{step} = {gap:.6e} decision {decided:.6e}" for step, (gap, decided) in enumerate(steps)]
    return "Circuit: * gulf sense offset in situ\n" + "\n".join(lines) + "\ngulf_done\n"


# a search for an offset of -5.25 mV: ones at gaps 0, -3 and -4.5 mV, zeros at -24, -12 and -6 mV
STEPS = [(0.0, 0.79), (-0.024, 0.01), (-0.012, 0.02), (-0.006, 0.0), (-0.003, 0.8), (-0.0045, 0.78)]


def sense_offset(tmp_path, monkeypatch, text):
    monkeypatch.setattr(sim, "run", lambda deck, folder, name: text)
    return column_slice.sense_offset(HEADER, "cells.spice", PATTERN, 3, VDD, 0.65, tmp_path, "offset")


def test_sense_offset_is_midway_between_closest_decisions(tmp_path, monkeypatch):
    assert sense_offset(tmp_path, monkeypatch, offset_log(STEPS)) == pytest.approx(-0.00525, abs=1e-12)


def test_sense_offset_of_a_positive_search(tmp_path, monkeypatch):
    flipped = [(-gap, VDD - decided) for gap, decided in STEPS]
    assert sense_offset(tmp_path, monkeypatch, offset_log(flipped)) == pytest.approx(0.00525, abs=1e-12)


@pytest.mark.parametrize("decided", [0.79, 0.01])
def test_sense_offset_with_decisions_all_one_way_fails(tmp_path, monkeypatch, decided):
    text = offset_log([(gap, decided) for gap, _ in STEPS])
    with pytest.raises(sim.SimulationError, match="decisions all one way"):
        sense_offset(tmp_path, monkeypatch, text)


def test_sense_offset_with_a_step_missing_fails(tmp_path, monkeypatch):
    text = offset_log(STEPS).replace("offset_step3 = ", "offset_stepx = ")
    with pytest.raises(sim.SimulationError, match="step 3 of the offset search was not measured"):
        sense_offset(tmp_path, monkeypatch, text)


def test_sense_offset_with_a_step_twice_fails(tmp_path, monkeypatch):
    text = offset_log(STEPS + [(0.001, 0.8)]).replace("offset_step6 = ", "offset_step2 = ")
    with pytest.raises(sim.SimulationError, match="step 2 "):
        sense_offset(tmp_path, monkeypatch, text)


@pytest.mark.parametrize("line", ["offset_step4 = -3.0e-03 decision", "offset_step4 = -3.0e-03 decision nan_v",
                                  "offset_step4 = gap decision 0.8"])
def test_sense_offset_with_an_unreadable_step_fails(tmp_path, monkeypatch, line):
    text = offset_log(STEPS).replace("offset_step4 = -3.000000e-03 decision 8.000000e-01", line)
    with pytest.raises(sim.SimulationError, match="unreadable step"):
        sense_offset(tmp_path, monkeypatch, text)
