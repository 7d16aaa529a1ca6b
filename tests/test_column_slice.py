import os

import pytest

from gulf import column_slice, sim

CASES = os.path.join(os.path.dirname(__file__), "cases", "benches")
NS = 1e-9
VDD = 0.8
HEADER = "* tt vdd=0.8\n.temp 85\n.param vdd=1.0\n"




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
