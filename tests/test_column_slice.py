import os

import pytest

from gulf import column_slice, sim
from gulf.stimulus import Cycle

CASES = os.path.join(os.path.dirname(__file__), "cases", "benches")
NS = 1e-9
VDD = 0.8
HEADER = "* tt vdd=0.8\n.temp 85\n.param vdd=1.0\n"




# --- trim rule --------------------------------------------------------------------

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


# --- the other columns --------------------------------------------------------------

@pytest.mark.parametrize("pattern, gate", [("zeros", "VDD"), ("ones", "0")])
def test_load_bitline_reads_the_pattern(pattern, gate):
    lines = column_slice.load_bitline(pattern)
    # a '0' turns the storage device on, a '1' leaves it off
    assert f"xlstore RXX {gate} 0 0 sg13_lv_nmos w=0.6u l=0.15u m=15" in lines
    assert "xlpre RBLX PRE_B VDD VDD sg13_lv_pmos w=1u l=0.13u m=15" in lines
    # 15 columns of 21 fF
    assert "crblx RBLX 0 315f" in lines
    reads = [line for line in lines if line.startswith("xlread")]
    assert reads == [f"xlread{row} RBLX RWL{row} RXX 0 sg13_lv_nmos w=0.6u l=0.15u m=15" for row in range(16)]
    assert len(lines) == 3 + 16


@pytest.mark.parametrize("pattern", ["zero", "Ones", "", None, "checker"])
def test_load_bitline_with_a_garbled_pattern_fails(pattern):
    with pytest.raises(sim.SimulationError, match="load pattern"):
        column_slice.load_bitline(pattern)


def test_core_loads_vref_from_the_stand_in_bitline():
    lines = column_slice.core()
    assert "xsaload RBLX VREF SAE QX VDD 0 gulf_sa_load" in lines
    assert set(column_slice.load_bitline(column_slice.LOAD_PATTERN)) <= set(lines)
    assert lines[0] == "xref REF_EN TRIM0 TRIM1 TRIM2 VREF VDD 0 gulf_ref"
    assert not any("VTAP" in line or "vshift" in line for line in lines)


def test_core_with_shift_puts_a_source_between_the_tap_and_vref():
    lines = column_slice.core(shift=True)
    assert lines[0] == "xref REF_EN TRIM0 TRIM1 TRIM2 VTAP VDD 0 gulf_ref"
    assert lines[-1] == "vshift VREF VTAP dc 0"
    # the rest as without shift, in the same order, so the mismatch draw is the same
    assert lines[1:-1] == column_slice.core()[1:]


def test_control_loads_leave_the_read_gates_to_the_stand_in():
    lines = column_slice.control_loads()
    # wordlines: 14 fF of access gates and 35 fF of wire on WWL, wire alone on RWL
    assert "cwwl3 WWL3 0 49f" in lines and "crwl3 RWL3 0 35f" in lines
    # 15 x 3.0 fF of write precharge or write driver and 35 fF of wire
    assert "cpre PRE_B 0 80f" in lines and "cwen WEN 0 80f" in lines


@pytest.mark.parametrize("shift", [False, True])
def test_pattern_ics_settle_every_reference_input(shift):
    ics = column_slice.pattern_ics({row: int(row == 15) for row in range(16)}, VDD, 0.61234, shift)
    assert ".ic v(xcol.rbl)=0.8 v(xcol.wbl)=0.8 v(xcol.wblb)=0.8 v(RBLX)=0.8" in ics
    for node in ("VREF", "xcol.xsa.ini", "xsaload.ini", "xcol.xsa.xcn.1", "xsaload.xcn.1"):
        assert f".ic v({node})=0.61234" in ics
    assert (".ic v(VTAP)=0.61234" in ics) is shift


# --- output latch at the start ------------------------------------------------------------

@pytest.mark.parametrize("first, qi, qbi", [(8, 0.0, 0.8), (7, 0.8, 0.0)])
def test_latch_starts_against_the_first_read(first, qi, qbi):
    # row 8 holds 1, row 7 holds 0: the latch starts on the other bit
    pattern = {row: int(row == 8) for row in range(column_slice.ROWS)}
    cycles = [Cycle(enable=False), Cycle(enable=True, write=True, row=3)] + column_slice.read_cycles([first, 3])
    assert column_slice.latch_ics(pattern, cycles, 0.8) == [f".ic v(xcol.xsa.qi)={qi} v(xcol.xsa.qbi)={qbi}"]


def test_latch_without_a_read_has_no_condition():
    pattern = {row: 0 for row in range(column_slice.ROWS)}
    assert column_slice.latch_ics(pattern, [Cycle(enable=False)], 0.8) == []


def test_flops_start_on_the_first_cycle_levels():
    # the first cycle reads row 5 (A = 0101) with EN high, WE low and D0 low
    lines = column_slice.flop_ics(column_slice.read_cycles([5, 10]), 0.8)
    assert len(lines) == 7
    assert ".ic v(xctrl.xfen.m1)=0.8 v(xctrl.enm)=0.0 v(xctrl.xfen.s1)=0.0 v(EN_L)=0.8" in lines
    assert ".ic v(xctrl.xfwe.m1)=0.0 v(xctrl.wem)=0.8 v(xctrl.xfwe.s1)=0.8 v(WE_L)=0.0" in lines
    assert ".ic v(xctrl.xfa0.m1)=0.8 v(xctrl.am0)=0.0 v(xctrl.xfa0.s1)=0.0 v(A_L0)=0.8" in lines
    assert ".ic v(xctrl.xfa1.m1)=0.0 v(xctrl.am1)=0.8 v(xctrl.xfa1.s1)=0.8 v(A_L1)=0.0" in lines
    assert ".ic v(xdff0.m1)=0.0 v(DM0)=0.8 v(xdff0.s1)=0.8 v(D_L0)=0.0" in lines
