import os
import shutil

import numpy as np
import pytest

from gulf import plots

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")
VALUES = os.path.join(CASES, "values.csv")
SWEEP = os.path.join(CASES, "model_sweep.csv")


def case(name):
    return os.path.join(CASES, name)


def write_macro_run(root, access, stopped=()):
    """A run folder with values.csv at 0.8 V and one macro log per corner and supply."""
    spec = os.path.join(root, "spec")
    os.makedirs(spec)
    with open(os.path.join(spec, "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for corner in plots.CORNERS:
            handle.write(f"t_access,{corner} vdd=0.8,{access[(corner, '0.8')]},ns,schematic\n")
    for corner in plots.CORNERS:
        for supply in plots.SUPPLIES:
            folder = os.path.join(spec, "macro", f"{corner}_vdd_{supply}")
            os.makedirs(folder)
            with open(os.path.join(folder, "command.log"), "w") as handle:
                handle.write(f"macro: 41 cycles at {supply} V\n")
                if (corner, supply) in stopped:
                    handle.write("macro: macro: ngspice failed: Timestep too small\n")
                elif (corner, supply) in access:
                    handle.write(f"bit_errors = 0\nt_access_ns = {access[(corner, supply)]}\n")


ACCESS = {(corner, supply): round(1.0 + index + (0.5 if supply == "1.0" else 0), 4)
          for index, corner in enumerate(plots.CORNERS) for supply in plots.SUPPLIES}


# values.csv

def test_single_value_read_back():
    values = plots.read_values(VALUES)
    assert plots.single(values, "t_access", "tt vdd=0.8") == 4.25
    assert plots.single(values, "t_access", "ss_cold vdd=0.8") == 6.5


def test_three_sigma_is_the_lower_value_low_first():
    values = plots.read_values(VALUES)
    assert plots.three_sigma(values, "window_high", "tt temp=85 vdd=0.8") == (280.0, 3)


def test_three_sigma_is_the_lower_value_high_first():
    values = plots.read_values(VALUES)
    assert plots.three_sigma(values, "window_low", "tt temp=85 vdd=0.8") == (140.0, 3)


def test_three_sigma_with_one_value_fails():
    values = plots.read_values(VALUES)
    with pytest.raises(plots.PlotError, match="has 1 values, expected 2"):
        plots.three_sigma(values, "window_low", "tt temp=85 vdd=1.0")


def test_mean_row_is_not_a_three_sigma_row():
    values = plots.read_values(VALUES)
    with pytest.raises(plots.PlotError, match="no 3sigma row"):
        plots.three_sigma(values, "winm_typical", "tt vdd=0.8")


def test_missing_row_fails():
    values = plots.read_values(VALUES)
    with pytest.raises(plots.PlotError, match="no row t_access at 'ff_hot vdd=0.8'"):
        plots.single(values, "t_access", "ff_hot vdd=0.8")
    with pytest.raises(plots.PlotError, match="no 3sigma row window_high"):
        plots.three_sigma(values, "window_high", "ff_hot temp=85 vdd=0.8")


def test_missing_values_file_fails():
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(case("no_such_values.csv"))


def test_garbled_value_fails():
    with pytest.raises(plots.PlotError, match=r"line 2: not a number: '4\.2\.5'"):
        plots.read_values(case("values_garbled.csv"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,netlist\nt_access,tt vdd=0.8,4.25,schematic\n")
    with pytest.raises(plots.PlotError, match="no column unit"):
        plots.read_values(str(path))


# window samples

def test_spread_of_the_samples_matches():
    plots.check_spread(CASES + "/window", "tt_temp_85_vdd_0.8", "high_mv", 280.0, 3)
    plots.check_spread(CASES + "/window", "tt_temp_85_vdd_0.8", "low_mv", 140.0, 3)


def test_spread_of_the_samples_catches_the_upper_value():
    with pytest.raises(plots.PlotError, match="mean - 3 sigma of high_mv is 280.000"):
        plots.check_spread(CASES + "/window", "tt_temp_85_vdd_0.8", "high_mv", 340.0, 3)


def test_spread_of_the_samples_uses_the_sample_deviation():
    population = 310.0 - 3 * np.std([300.0, 310.0, 320.0])
    with pytest.raises(plots.PlotError):
        plots.check_spread(CASES + "/window", "tt_temp_85_vdd_0.8", "high_mv", population, 3)


def test_spread_with_a_missing_sample_fails():
    with pytest.raises(plots.PlotError, match="3 runs .* values.csv counts 4"):
        plots.check_spread(CASES + "/window", "tt_temp_85_vdd_0.8", "high_mv", 280.0, 4)


def test_spread_with_a_garbled_log_fails(tmp_path):
    shutil.copytree(CASES + "/window", tmp_path / "window")
    log = tmp_path / "window" / "tt_temp_85_vdd_0.8_sample_2" / "command.log"
    log.write_text("high_mv = 3l0.0\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.check_spread(str(tmp_path / "window"), "tt_temp_85_vdd_0.8", "high_mv", 280.0, 3)


# macro logs

def test_access_read_back(tmp_path):
    write_macro_run(str(tmp_path), ACCESS)
    figures = plots.access_figures(str(tmp_path))
    assert figures == ACCESS
    assert figures[("ss_cold", "0.8")] == 2.0 and figures[("ss_cold", "1.0")] == 2.5


def test_access_of_a_stopped_run_is_none(tmp_path):
    write_macro_run(str(tmp_path), ACCESS, stopped={("fs_hot", "1.0")})
    figures = plots.access_figures(str(tmp_path))
    assert figures[("fs_hot", "1.0")] is None
    assert figures[("fs_hot", "0.8")] == ACCESS[("fs_hot", "0.8")]


def test_access_log_without_figure_or_stop_fails(tmp_path):
    write_macro_run(str(tmp_path), ACCESS)
    log = tmp_path / "spec" / "macro" / "tt_vdd_1.0" / "command.log"
    log.write_text("macro: 41 cycles at 1.0 V\nbit_errors = 0\n")
    with pytest.raises(plots.PlotError, match="no line t_access_ns"):
        plots.access_figures(str(tmp_path))


def test_access_log_that_disagrees_with_values_fails(tmp_path):
    write_macro_run(str(tmp_path), ACCESS)
    log = tmp_path / "spec" / "macro" / "sf_cold_vdd_0.8" / "command.log"
    log.write_text("t_access_ns = 8.0\n")
    with pytest.raises(plots.PlotError, match="values.csv gives 4.0"):
        plots.access_figures(str(tmp_path))


def test_access_without_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="values.csv: missing"):
        plots.access_figures(str(tmp_path))


# model sweep table

def test_sweep_read_back():
    table = plots.read_sweep_table(SWEEP)
    assert sorted(table) == [("ss_cold", 0.8), ("tt", 0.8), ("tt", 1.0)]
    assert table[("tt", 0.8)][3] == 2.5e-22
    assert table[("ss_cold", 0.8)][0] == 0.02
    assert table[("tt", 1.0)][4] == 0.0


def test_zero_is_drawn_at_the_floor():
    assert list(plots.floored_log10([0.0, 1e-3, 1e-40])) == pytest.approx([-30.0, -3.0, -30.0])


def test_missing_sweep_fails():
    with pytest.raises(plots.PlotError, match="no_such_sweep.csv: missing"):
        plots.read_sweep_table(case("no_such_sweep.csv"))


def test_garbled_sweep_fails():
    with pytest.raises(plots.PlotError, match="line 23, p_bit: not a number: '1e-1six'"):
        plots.read_sweep_table(case("model_sweep_garbled.csv"))


def test_sweep_missing_column_fails(tmp_path):
    path = tmp_path / "model_sweep.csv"
    with open(SWEEP) as handle:
        path.write_text(handle.read().replace(",p_bit,", ",p_one,"))
    with pytest.raises(plots.PlotError, match="no column p_bit"):
        plots.read_sweep_table(str(path))


def test_sweep_missing_code_fails(tmp_path):
    path = tmp_path / "model_sweep.csv"
    with open(SWEEP) as handle:
        lines = handle.readlines()
    path.write_text("".join(line for line in lines if not line.startswith("tt,1.0,6,")))
    with pytest.raises(plots.PlotError, match=r"tt at 1.0 V has no line for code\(s\) \[6\]"):
        plots.read_sweep_table(str(path))


def test_bit_failure_plot_is_written(tmp_path):
    plots.plot_bit_failure(SWEEP, str(tmp_path), "test sweep")
    size = os.path.getsize(tmp_path / "bit_failure.png")
    assert 0 < size < 80_000
