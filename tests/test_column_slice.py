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


# --- reference_levels, from its log ------------------------------------------------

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
