import os
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from gulf import sim

CASES = os.path.join(os.path.dirname(__file__), "cases", "benches")
PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


@pytest.fixture
def kit():
    """ngspice and the kit must be there: a test that cannot run fails."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (PDK / "libs.tech").is_dir(), f"no IHP kit at {PDK}"


needs_pdk = pytest.mark.usefixtures("kit")


def spiceinit(folder):
    """The start-up file that loads the kit's compiled models, as signoff writes it."""
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {PDK / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# --- check_log ------------------------------------------------------------------

def test_finished_log_passes():
    sim.check_log(case("trim_reference.log"), "trim_reference")


def test_figure_names_with_error_in_them_pass():
    sim.check_log("bit_errors = 0\nretention_errors = 0\ngulf_done\n", "macro")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xdut clk en we gulf_macro",
    "  error: measure  gap  (FIND) : out of interval",
    "Fatal error: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 2.04813e-08, timestep = 1.25e-22",
    "tran simulation(s) aborted",
    "Simulation interrupted due to error!",
    "alterparam: no such command",
    "Warning: unable to open file cells.spice",
    "Error: undefined parameter [vdd]",
    "too few parameters for subcircuit type gulf_sa",
    "Could not find a valid modelname for sg13_lv_nmos",
    "Warning: ic on non-existent node xcol.rbl",
    "Error: no such vector v(xcol.rbl)",
    "Note: Transient op started",
])
def test_error_line_voids_a_finished_run(line):
    with pytest.raises(sim.SimulationError) as error:
        sim.check_log(f"Circuit: * gulf macro\n{line}\nvref_code0 = 0.56\ngulf_done\n", "macro")
    assert "macro" in str(error.value) and "ngspice failed" in str(error.value)


def test_operating_point_by_gmin_stepping_passes():
    sim.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ngulf_done\n", "slice")


def test_failed_run_case_fails():
    with pytest.raises(sim.SimulationError, match="macro: ngspice failed"):
        sim.check_log(case("failed_run.log"), "macro")


def test_failed_run_case_names_its_error_line():
    with pytest.raises(sim.SimulationError, match="unknown subckt"):
        sim.check_log(case("failed_run.log"), "macro")


def test_timestep_case_fails_although_it_reached_the_end():
    with pytest.raises(sim.SimulationError, match="(?i)timestep too small"):
        sim.check_log(case("timestep.log"), "macro")


def test_cut_off_case_fails():
    with pytest.raises(sim.SimulationError, match="stopped before the end"):
        sim.check_log(case("cut_off.log"), "macro")


def test_empty_log_fails():
    with pytest.raises(sim.SimulationError, match="stopped before the end"):
        sim.check_log("", "macro")


# --- values ---------------------------------------------------------------------

def test_values_known_log():
    found = sim.values(case("trim_reference.log"))
    assert found["vref_code0"] == pytest.approx(0.567153, abs=1e-9)
    assert found["vref_code7"] == pytest.approx(0.765656, abs=1e-9)
    assert len([name for name in found if name.startswith("vref_code")]) == 8


def test_values_reads_signs_exponents_and_keeps_the_last():
    text = ("idle_current = -3.25e-09\n  Gap_Pre = 1.5E-10\nTEMP = 27.000000 and TNOM = 27.0\n"
            "offset_step0 = -1.2e-03 decision 7.9e-01\nNo. of Data Rows : 275\n"
            "note = failed\nx = 1\nx = 2\n")
    found = sim.values(text)
    assert found["idle_current"] == -3.25e-09
    assert found["gap_pre"] == 1.5e-10
    assert found["offset_step0"] == -1.2e-03
    assert found["temp"] == 27.0
    assert found["x"] == 2.0
    assert "note" not in found and "no" not in found


# --- read_table -----------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_table_known_values(tmp_path):
    path = write(tmp_path / "waves.txt", " time v(CLK) v(Q0)\n0 0 0.8\n1e-9 0.4 0.7\n2e-9 0.8 -1.5e-3\n")
    names, data = sim.read_table(path)
    assert names == ["time", "v(clk)", "v(q0)"]
    assert data.shape == (3, 3)
    assert data[2, 2] == -1.5e-3 and data[1, 0] == 1e-9


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="waves.txt: missing"):
        sim.read_table(tmp_path / "waves.txt")


@pytest.mark.parametrize("text", ["", "\n", " time v(clk)\n", " time v(clk)\n0 0\n"])
def test_table_without_data_fails(tmp_path, text):
    with pytest.raises(sim.SimulationError, match="no data"):
        sim.read_table(write(tmp_path / "waves.txt", text))


def test_table_with_a_word_fails(tmp_path):
    path = write(tmp_path / "waves.txt", " time v(clk)\n0 0\n1e-9 garbage\n2e-9 0.8\n")
    with pytest.raises(sim.SimulationError, match="not a number"):
        sim.read_table(path)


def test_table_narrower_than_its_names_fails(tmp_path):
    path = write(tmp_path / "waves.txt", " time v(clk) v(q0)\n0 0\n1e-9 0.4\n2e-9 0.8\n")
    with pytest.raises(sim.SimulationError, match="has 2 values for 3 names"):
        sim.read_table(path)


def test_table_with_a_short_row_fails(tmp_path):
    path = write(tmp_path / "waves.txt", " time v(clk)\n0 0\n1e-9\n2e-9 0.8\n")
    with pytest.raises(sim.SimulationError):
        sim.read_table(path)


def test_table_with_a_short_row_names_the_width(tmp_path):
    path = write(tmp_path / "waves.txt", " time v(clk)\n0 0\n1e-9\n2e-9 0.8\n")
    with pytest.raises(sim.SimulationError, match="line 3 has 1 values for 2 names"):
        sim.read_table(path)


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf"])
def test_table_with_a_non_finite_value_fails(tmp_path, bad):
    path = write(tmp_path / "waves.txt", f" time v(clk)\n0 0\n1e-9 {bad}\n2e-9 0.8\n")
    with pytest.raises(sim.SimulationError, match="not finite"):
        sim.read_table(path)


def test_table_written_by_numpy_round_trips(tmp_path):
    time = np.linspace(0, 1e-8, 101)
    data = np.column_stack([time, 0.8 * time / time[-1]])
    path = tmp_path / "waves.txt"
    np.savetxt(path, data, header=" time v(ramp)", comments="")
    names, read = sim.read_table(path)
    assert names == ["time", "v(ramp)"]
    assert np.array_equal(read, data)


# --- header_at ------------------------------------------------------------------

HEADER = ("* ss_cold vdd=0.8 sample 7\n"
          ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch\n"
          ".option seed=7 method=gear\n.temp -0\n.param vdd=0.8\n")


def test_header_supply_and_temperature_replaced_mismatch_kept():
    text = sim.header_at(HEADER, vdd=1.0, temp=27)
    assert text.splitlines() == ["* ss_cold vdd=0.8 sample 7",
                                 ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch",
                                 ".option seed=7 method=gear", ".temp 27", ".param vdd=1.0"]


def test_header_left_alone_without_changes():
    assert sim.header_at(HEADER) == HEADER
    assert ".temp -0" in sim.header_at(HEADER, vdd=0.9)
    assert ".param vdd=0.8" in sim.header_at(HEADER, temp=85)


@pytest.mark.parametrize("header, change", [
    (HEADER.replace(".temp -0\n", ""), {"temp": 27}),
    (HEADER + ".temp 85\n", {"temp": 27}),
    (HEADER.replace(".param vdd=0.8\n", ""), {"vdd": 0.8}),
    (HEADER + ".param vdd=1.0\n", {"vdd": 0.8}),
])
def test_header_without_exactly_one_line_fails(header, change):
    with pytest.raises(sim.SimulationError, match="exactly one"):
        sim.header_at(header, **change)


# --- run, on real ngspice -------------------------------------------------------

needs_ngspice = pytest.mark.usefixtures("kit")

DIVIDER = """* divider, 3k over 1k
vin in 0 dc 1.0
rsource in top 1k
r1 top mid 2k
r2 mid 0 1k
.control
op
echo v_mid = $&v(mid)
{extra}
echo gulf_done
.endc
.end
"""


@needs_ngspice
def test_run_divider_known_value(tmp_path):
    text = sim.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert sim.values(text)["v_mid"] == pytest.approx(0.25, abs=1e-6)
    assert (tmp_path / "divider.sp").exists()
    assert "gulf_done" in (tmp_path / "divider.log").read_text()


@needs_ngspice
def test_run_unknown_subcircuit_fails(tmp_path):
    deck = DIVIDER.format(extra="").replace("r2 mid 0 1k", "x2 mid 0 gulf_missing")
    with pytest.raises(sim.SimulationError, match="divider"):
        sim.run(deck, tmp_path, "divider")
    assert "unknown subckt" in (tmp_path / "divider.log").read_text()


@needs_ngspice
def test_run_error_line_with_zero_exit_fails(tmp_path):
    # ngspice keeps going after a missing vector and exits 0
    with pytest.raises(sim.SimulationError, match="ngspice failed"):
        sim.run(DIVIDER.format(extra="let gap = v(nosuch) - v(mid)"), tmp_path, "divider")


@needs_ngspice
def test_run_stopped_before_its_end_fails(tmp_path):
    with pytest.raises(sim.SimulationError, match="stopped before the end"):
        sim.run(DIVIDER.format(extra="quit 0"), tmp_path, "divider")


@needs_ngspice
def test_run_deck_exiting_non_zero_fails(tmp_path):
    # a deck quits 1 when a figure cannot be measured, even after its end marker
    deck = DIVIDER.format(extra="").replace("echo gulf_done", "echo gulf_done\nquit 1")
    with pytest.raises(sim.SimulationError, match="exit code 1"):
        sim.run(deck, tmp_path, "divider")


@needs_pdk
def test_run_fails_a_stalled_deck_and_never_retries_it(monkeypatch, tmp_path):
    # the first gulf_ctrl, 45 minimum inverters in series, stopped at 56.6 ns under the default trtol
    print("running the stalled control deck once, about 10 s")
    calls = []
    real = subprocess.Popen

    def counted(*args, **kwargs):
        calls.append(args[0])
        return real(*args, **kwargs)

    monkeypatch.setattr(sim.subprocess, "Popen", counted)
    spiceinit(tmp_path)
    deck = (Path(CASES) / "stalled_ctrl.sp").read_text().replace("{pdk}", str(PDK))
    with pytest.raises(sim.SimulationError, match="(?i)timestep too small"):
        sim.run(deck, tmp_path, "stalled_ctrl")
    assert len(calls) == 1


@needs_ngspice
def test_run_prints_a_heartbeat_while_ngspice_runs(tmp_path, monkeypatch, capsys):
    # a beat every 0.2 s here, so a run of about a second beats a few times
    monkeypatch.setattr(sim, "HEARTBEAT_S", 0.2)
    text = sim.run(DIVIDER.format(extra="shell sleep 1"), tmp_path, "divider", heartbeat="divider: running")
    beats = [line for line in capsys.readouterr().out.splitlines() if line.startswith("divider: running, ")]
    assert 2 <= len(beats) <= 8 and beats[0] == "divider: running, 0 min so far"
    assert "gulf_done" in text


@needs_ngspice
def test_run_without_heartbeat_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sim, "HEARTBEAT_S", 0.2)
    sim.run(DIVIDER.format(extra="shell sleep 0.6"), tmp_path, "divider")
    assert capsys.readouterr().out == ""


# --- level_includes -----------------------------------------------------------

def test_levels_included_when_the_netlist_lacks_them(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gulf_bitcell WWL RWL WBL WBLB RBL VDD VSS\n.ends\n")
    lines = sim.level_includes(netlist, "gulf_column", "gulf_macro")
    assert [line.split("/")[-1] for line in lines] == ["gulf_column.spice", "gulf_macro.spice"]
    assert all(line.startswith(".include ") for line in lines)


def test_extracted_level_is_not_included_again(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT GULF_COLUMN WWL0 WWL1 VDD VSS\n.ENDS\n")
    lines = sim.level_includes(netlist, "gulf_column", "gulf_macro")
    assert [line.split("/")[-1] for line in lines] == ["gulf_macro.spice"]


def test_level_includes_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sim.level_includes(tmp_path / "nothing.spice", "gulf_column")


# --- column nodes ---------------------------------------------------------------

def test_column_node_of_the_schematic_keeps_the_hierarchy():
    assert sim.column_node("xdut.xcol3", "xc5.q", False) == "xdut.xcol3.xc5.q"


def test_column_node_of_the_extracted_column_is_flat():
    assert sim.column_node("xdut.xcol3", "xc5.q", True) == "xdut.xcol3.xc5_q"
    assert sim.column_node("xcol", "rbl", True) == "xcol.rbl"


def test_column_extracted_reads_the_netlist(tmp_path):
    schematic, extracted = tmp_path / "a.spice", tmp_path / "b.spice"
    schematic.write_text(".subckt gulf_bitcell WWL RWL WBL WBLB RBL VDD VSS\n.ends\n")
    extracted.write_text("* gulf_column, extracted by Magic\n.subckt gulf_column WWL0 VDD VSS\n.ends\n")
    assert sim.column_extracted(schematic) is False
    assert sim.column_extracted(extracted) is True
    assert sim.column_extracted(tmp_path / "missing.spice") is False
