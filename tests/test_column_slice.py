import os

import pytest

from gulf import column_slice, sim, wires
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
    # 15 columns of 21.6 fF, the drawn column's RBL
    assert "crblx RBLX 0 324.0f" in lines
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
    # wordlines: 14 fF of access gates and 15 x 3.3 + 3 fF of wire on WWL, 15 x 4.6 + 3 fF of wire alone on RWL
    assert "cwwl3 WWL3 0 66.5f" in lines and "crwl3 RWL3 0 72.0f" in lines
    # 15 x 3.0 fF of write precharge or write driver, and wire: PRE_B's drawn track stops short,
    # so 15 x 1.3 + 3 + 16 x 1.0 fF; WEN 15 x 2.9 + 3 fF
    assert "cpre PRE_B 0 83.5f" in lines and "cwen WEN 0 91.5f" in lines


@pytest.mark.parametrize("shift", [False, True])
@pytest.mark.parametrize("extracted, ini, cell", [(False, "xcol.xsa.ini", "xcol.xc15.q"),
                                                   (True, "xcol.xsa_ini", "xcol.xc15_q")])
def test_pattern_ics_settle_every_reference_input(shift, extracted, ini, cell):
    ics = column_slice.pattern_ics({row: int(row == 15) for row in range(16)}, VDD, 0.61234, shift, extracted)
    assert ".ic v(xcol.rbl)=0.8 v(xcol.wbl)=0.8 v(xcol.wblb)=0.8 v(RBLX)=0.8" in ics
    for node in ("VREF", ini, "xsaload.ini"):
        assert f".ic v({node})=0.61234" in ics
    assert (".ic v(VTAP)=0.61234" in ics) is shift
    assert any(line.startswith(f".ic v({cell})=0.8 ") for line in ics)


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


# --- wires of the levels ----------------------------------------------------------------------


def test_outside_wire_is_the_hop_and_the_undrawn_track():
    # WWL's drawn 3.3 fF covers the 2.3 fF track: the hop alone; VREF's 0.3 fF leaves 2.0 fF a column
    assert wires.outside_ff("WWL") == 3.0
    assert wires.outside_ff("VREF") == 35.0
    assert wires.across_ff("SAE", 15) == 115.5


def test_outside_wire_of_a_line_within_one_column_fails():
    with pytest.raises(ValueError, match="does not run across"):
        wires.outside_ff("D")


# --- the slice's decoder ----------------------------------------------------------------------

ROWDEC = column_slice.ROOT / "cells" / "gulf_rowdec.spice"


def test_slice_decoder_keeps_the_drivers_of_its_rows():
    lines = column_slice.slice_decoder(ROWDEC, {7, 8})
    drivers = [line.split()[0] for line in lines if line.endswith("gulf_rowdec_driver")]
    assert drivers == ["XWW7", "XRW7", "XWW8", "XRW8", "XREPW", "XREPR"]
    holds = [line for line in lines if "_hold " in line]
    assert len(holds) == 28
    assert "xxrw0_hold RWL0 VDD VSS VSS sg13_lv_nmos w=1.2u l=0.13u" in holds
    # each driver left out leaves 2.6 fF on its enable, low and high predecode inputs
    assert {"cxrw0_en WLR VSS 2.6f", "cxrw0_pl PR0 VSS 2.6f", "cxrw0_ph PH0 VSS 2.6f"} <= set(lines)
    assert sum(line.startswith("cx") for line in lines) == 3 * 28
    assert lines[0].startswith(".subckt gulf_rowdec_slice a_l0 ") and lines[-1] == ".ends gulf_rowdec_slice"


def test_slice_decoder_of_other_rows_differs():
    lines = column_slice.slice_decoder(ROWDEC, {0, 15})
    assert [line.split()[0] for line in lines if line.endswith("gulf_rowdec_driver")][:4] == \
        ["XWW0", "XRW0", "XWW15", "XRW15"]
    assert "xxrw8_hold RWL8 VDD VSS VSS sg13_lv_nmos w=1.2u l=0.13u" in lines


def test_slice_decoder_without_the_decoder_fails():
    with pytest.raises(sim.SimulationError, match="no gulf_rowdec"):
        column_slice.slice_decoder(column_slice.ROOT / "cells" / "gulf_sa.spice", {7, 8})


def test_slice_decoder_of_a_row_out_of_range_fails():
    with pytest.raises(sim.SimulationError, match="drivers kept"):
        column_slice.slice_decoder(ROWDEC, {7, 16})


# --- the reference's operating point as the slice's starting guess --------------------------


def test_reference_nodesets_take_the_inner_nodes_only(tmp_path):
    (tmp_path / "trim_reference_op7.txt").write_text(
        "n.xref.xd0.xna.nsg13_lv_nmos#gp = 9.17e-07\nref_en = 8.0e-01\nvref = 7.35e-01\n"
        "xref.u7 = 6.9713111083e-01\nxref.t7 = 7.35e-01\nvdd#branch = -1.0e-05\n")
    lines = column_slice.reference_nodesets(tmp_path, "trim_reference", 7)
    assert lines == [".nodeset v(xref.u7)=0.697131", ".nodeset v(xref.t7)=0.735000"]


def test_reference_nodesets_leave_out_nets_between_string_units(tmp_path):
    (tmp_path / "trim_reference_op7.txt").write_text(
        "xref.b1 = 6.87e-01\nxref.b11 = 2.0e-01\nxref.l0 = 1.5e-01\nxref.u7 = 7.8e-01\n")
    lines = column_slice.reference_nodesets(tmp_path, "trim_reference", 7)
    assert lines == [".nodeset v(xref.l0)=0.150000", ".nodeset v(xref.u7)=0.780000"]


def test_reference_nodesets_of_a_missing_code_fail(tmp_path):
    with pytest.raises(sim.SimulationError, match="missing"):
        column_slice.reference_nodesets(tmp_path, "trim_reference", 3)


@pytest.mark.parametrize("text, message", [("vref = 0.7\n", "no node"), ("xref.u7 = high\n", "unreadable")])
def test_reference_nodesets_of_a_garbled_file_fail(tmp_path, text, message):
    (tmp_path / "window_reference_op2.txt").write_text(text)
    with pytest.raises(sim.SimulationError, match=message):
        column_slice.reference_nodesets(tmp_path, "window_reference", 2)
