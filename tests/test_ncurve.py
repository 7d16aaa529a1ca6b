import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from gulf import ncurve

CASES = os.path.join(os.path.dirname(__file__), "cases", "ncurve")
VDD = 0.8
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def sweep_grid(stop=VDD + 0.1, step=1e-3):
    return np.round(np.arange(-0.1, stop + step / 2, step), 9)


def inverter(v, v_m=0.42):
    """The other node: a smooth inverter of the swept one."""
    return VDD / (1 + np.exp((v - v_m) / 0.03))


def curve(points, v=None):
    """Piecewise-linear I_in (A) through (V, uA) points, on the sweep grid."""
    v = sweep_grid() if v is None else v
    knots_v, knots_i = zip(*points)
    return v, 1e-6 * np.interp(v, knots_v, knots_i)


# Knots on the 1 mV grid, so that linear interpolation between samples is exact.
# read curve: A = 62.5 mV, B = 400 mV, C = 750 mV, peak 30 uA at 250 mV
READ = [(-0.1, -20), (0.0, -10), (0.25, 30), (0.45, -10), (0.7, -5), (0.8, 5), (0.9, 8)]
# write-port curve: A = 150 mV, B = 450 mV, C = 775 mV
WPORT = [(-0.1, -90), (0.1, -10), (0.2, 10), (0.3, 25), (0.4, 5), (0.5, -5), (0.7, -3),
         (0.8, 1), (0.9, 5)]
# write curve: V_W = 10 mV, valley 12 uA at 650 mV; at V_W + 50 mV only 10 uA,
# below the valley, but there the swept node is still under the other
WRITE = [(-0.1, -40), (0.0, -2), (0.1, 18), (0.3, 50), (0.5, 20), (0.65, 12), (0.9, 25)]


def write_file(path, v, i_in, v_other=None, header=True):
    v_other = inverter(v) if v_other is None else v_other
    with open(path, "w") as handle:
        if header:
            handle.write(" v-sweep           v(xdut.q)         i_in              v(xdut.qb)\n")
        for row in zip(v, v, i_in, v_other):
            handle.write(" ".join(f"{x: .10e}" for x in row) + "\n")


def sweep_of(points, v=None, v_other=None):
    v, i_in = curve(points, v)
    return ncurve.Sweep("synthetic", v, i_in, inverter(v) if v_other is None else v_other)


def run_folder(folder, curves=None):
    """Six wrdata files in folder; curves maps a file name to its points."""
    curves = curves or {}
    defaults = {"read": READ, "wport": WPORT, "write": WRITE}
    for kind, names in ncurve.SWEEP_FILES.items():
        for name in names:
            write_file(os.path.join(folder, name), *curve(curves.get(name, defaults[kind])))
    return str(folder)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


# --- each curve shape, known crossings and figures ---------------------------

def test_read_curve_crossings():
    assert ncurve.crossings(sweep_of(READ)) == pytest.approx([0.0625, 0.4, 0.75], abs=1e-9)


def test_read_curve_rvnm_is_b_minus_a():
    assert ncurve.rvnm(sweep_of(READ)) == pytest.approx(0.3375, abs=1e-9)


def test_read_curve_rinm_is_peak_on_a_b():
    assert ncurve.rinm(sweep_of(READ)) == pytest.approx(30e-6, rel=1e-6)


def test_swapped_sign_read_curve_gives_no_positive_peak():
    flipped = [(v, -i) for v, i in READ]
    assert ncurve.rinm(sweep_of(flipped)) < 1e-6


def test_write_port_curve_wvnm_is_c_minus_b():
    assert ncurve.wvnm(sweep_of(WPORT)) == pytest.approx(0.325, abs=1e-9)


def test_write_curve_one_crossing():
    assert ncurve.crossings(sweep_of(WRITE)) == pytest.approx([0.01], abs=1e-9)


def test_write_curve_winm_is_valley_where_swept_node_is_above_other():
    assert ncurve.winm(sweep_of(WRITE)) == pytest.approx(12e-6, rel=1e-6)


def test_write_curve_near_end_point_is_left_out():
    write = sweep_of(WRITE)
    near_end = write.i_in[write.v >= 0.01 + 0.05].min()
    assert near_end < 11e-6 < ncurve.winm(write)


def test_write_curve_valley_below_the_trip_point_is_left_out():
    # the other node only falls below the swept one at 750 mV here
    v = sweep_grid()
    late = sweep_of(WRITE, v_other=np.where(v < 0.75, VDD, 0.0))
    assert ncurve.winm(late) == pytest.approx(1e-6 * (12 + 13 * 0.1 / 0.25), rel=1e-9)


def test_write_curve_starts_50_mv_above_its_crossing():
    # the other node low throughout: only the 50 mV offset keeps V_W out
    early = sweep_of(WRITE, v_other=np.zeros_like(sweep_grid()))
    assert ncurve.winm(early) == pytest.approx(10.1e-6, abs=0.15e-6)


# --- worst case over the two nodes -------------------------------------------

def test_worst_case_picks():
    assert ncurve.worst_case(1.0, 2.0) == 1.0
    assert ncurve.worst_case(2.0, 1.0) == 1.0
    assert ncurve.worst_case(1.0, 2.0, larger_is_worse=True) == 2.0
    assert ncurve.worst_case(2.0, 1.0, larger_is_worse=True) == 2.0


UNEQUAL = {
    # RVNM 225 mV, RINM 15 uA: smaller than READ's
    "read": READ, "read_other": [
        (-0.1, -20), (0.0, -10), (0.25, 15), (0.35, -5), (0.7, -5), (0.8, 5), (0.9, 8)],
    # WVNM 400 mV: larger than WPORT's
    "wport": WPORT, "wport_other": [
        (-0.1, -90), (0.1, -10), (0.2, 10), (0.3, 25), (0.35, 5), (0.4, -5), (0.7, -3),
        (0.8, 1), (0.9, 5)],
    # WINM 6 uA: smaller than WRITE's
    "write": WRITE, "write_other": [
        (-0.1, -40), (0.0, -2), (0.1, 18), (0.3, 50), (0.5, 20), (0.65, 6), (0.9, 25)],
}


@pytest.mark.parametrize("order", ["q_worse", "qb_worse"])
def test_worst_case_over_nodes_in_both_orders(tmp_path, order):
    worse = 0 if order == "q_worse" else 1
    curves = {}
    for kind, names in ncurve.SWEEP_FILES.items():
        curves[names[worse]] = UNEQUAL[kind + "_other"]
        curves[names[1 - worse]] = UNEQUAL[kind]
    values = ncurve.figures(run_folder(tmp_path, curves))
    assert values["rvnm_mv"] == pytest.approx(225.0, abs=1e-6)
    assert values["rinm_ua"] == pytest.approx(15.0, rel=1e-6)
    assert values["wvnm_mv"] == pytest.approx(400.0, abs=1e-6)
    assert values["winm_ua"] == pytest.approx(6.0, rel=1e-6)


def test_module_prints_figures(tmp_path):
    folder = run_folder(tmp_path)
    result = subprocess.run([sys.executable, "-m", "gulf.ncurve"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": folder})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["rvnm_mv"]) == pytest.approx(337.5, abs=1e-3)
    assert float(printed["rinm_ua"]) == pytest.approx(30.0, rel=1e-5)
    assert float(printed["wvnm_mv"]) == pytest.approx(325.0, abs=1e-3)
    assert float(printed["winm_ua"]) == pytest.approx(12.0, rel=1e-5)


def test_supply_inferred_from_sweep_end(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    assert ncurve.figures(run_folder(tmp_path))["rvnm_mv"] == pytest.approx(337.5, abs=1e-6)


# --- garbled sweeps must fail, naming the input --------------------------------

def fails(folder, *words):
    with pytest.raises(ncurve.CurveError) as error:
        ncurve.figures(str(folder))
    for word in words:
        assert word in str(error.value)
    return str(error.value)


def test_read_curve_with_one_crossing_fails(tmp_path):
    monostable = [(-0.1, -20), (0.0, -10), (0.25, 30), (0.5, 5), (0.9, 8)]
    fails(run_folder(tmp_path, {"read_qb.txt": monostable}), "read_qb.txt", "1 crossing", "expected 3")


def test_write_curve_that_does_not_flip_gives_a_negative_winm(tmp_path):
    held = [(-0.1, -40), (0.0, -2), (0.1, 18), (0.3, 50), (0.5, -1), (0.65, -5), (0.85, 1),
            (0.9, 5)]
    found = ncurve.figures(str(run_folder(tmp_path, {"write_q.txt": held})))
    assert found["winm_ua"] == pytest.approx(-5, abs=0.01)


def test_write_curve_with_two_crossings_fails(tmp_path):
    odd = [(-0.1, -40), (0.0, -2), (0.1, 18), (0.3, 50), (0.5, -1), (0.65, -5), (0.9, -3)]
    fails(run_folder(tmp_path, {"write_q.txt": odd}), "write_q.txt", "2 crossing", "expected 1")


def test_write_port_curve_with_one_crossing_fails(tmp_path):
    flipped = [(-0.1, -90), (0.1, -10), (0.2, 10), (0.3, 25), (0.9, 5)]
    fails(run_folder(tmp_path, {"wport_q.txt": flipped}), "wport_q.txt", "expected 3")


def test_non_monotonic_sweep_fails(tmp_path):
    folder = run_folder(tmp_path)
    v, i_in = curve(READ)
    v[500], v[501] = v[501], v[500]
    write_file(os.path.join(folder, "read_q.txt"), v, i_in)
    fails(folder, "read_q.txt", "not monotonic")


def test_truncated_sweep_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_file(os.path.join(folder, "write_qb.txt"), *curve(WRITE, sweep_grid(stop=0.6)))
    fails(folder, "write_qb.txt", "truncated")


def test_truncated_sweep_fails_with_supply_inferred(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD")
    folder = run_folder(tmp_path)
    write_file(os.path.join(folder, "write_qb.txt"), *curve(WRITE, sweep_grid(stop=0.6)))
    fails(folder, "write_qb.txt", "truncated")


def test_sweep_starting_at_zero_fails(tmp_path):
    folder = run_folder(tmp_path)
    v = sweep_grid()
    keep = v >= 0
    write_file(os.path.join(folder, "read_q.txt"), v[keep], curve(READ)[1][keep])
    fails(folder, "read_q.txt", "starts at")


def test_coarse_step_fails(tmp_path):
    folder = run_folder(tmp_path)
    write_file(os.path.join(folder, "wport_qb.txt"), *curve(WPORT, sweep_grid(step=2e-3)))
    fails(folder, "wport_qb.txt", "step of 2 mV")


@pytest.mark.parametrize("bad", ["nan", "garbage", "inf"])
def test_non_number_fails(tmp_path, bad):
    folder = run_folder(tmp_path)
    path = os.path.join(folder, "read_q.txt")
    lines = open(path).read().splitlines()
    fields = lines[300].split()
    fields[2] = bad
    lines[300] = " ".join(fields)
    open(path, "w").write("\n".join(lines) + "\n")
    fails(folder, "read_q.txt", "line 301")


def test_missing_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    os.remove(os.path.join(folder, "wport_qb.txt"))
    fails(folder, "wport_qb.txt", "missing")


# --- the files of failed ngspice runs must fail ---------------------------------

def test_failed_run_log_fails():
    fails(os.path.join(CASES, "failed_run"), "run.log", "unknown subckt")


def test_failed_run_without_files_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "failed_run", "run.log"), tmp_path / "kept.log")
    fails(tmp_path, "read_q.txt", "missing")


def test_cut_off_run_fails_on_the_cut_line():
    fails(os.path.join(CASES, "cut_off"), "read_q.txt", "cut off")


def test_cut_off_run_fails_on_the_short_sweep(tmp_path):
    run_folder(tmp_path)
    path = tmp_path / "read_q.txt"
    lines = open(os.path.join(CASES, "cut_off", "read_q.txt")).read().splitlines()[:-1]
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, "read_q.txt", "truncated")


def test_empty_file_of_a_cut_off_run_fails(tmp_path):
    shutil.copytree(os.path.join(CASES, "cut_off"), tmp_path, dirs_exist_ok=True)
    run_folder(tmp_path)
    open(tmp_path / "write_q.txt", "w").close()
    fails(tmp_path, "write_q.txt", "empty")


def test_module_exits_non_zero_on_a_failed_run():
    result = subprocess.run([sys.executable, "-m", "gulf.ncurve", os.path.join(CASES, "failed_run")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "run.log" in result.stderr and result.stdout == ""
