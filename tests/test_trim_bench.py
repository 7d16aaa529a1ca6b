import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(ROOT, "benches", "trim_bench.py"))
trim_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_bench)

CASES = """PASS all pass                             trim 3 fail 0, expected trim 3 fail 0, 54 cycles
FAIL codes 2 to 7                         trim 5 fail 0, expected trim 4 fail 0, 54 cycles, wrong result
FAIL codes 3 to 7                         trim 6 fail 0, expected trim 5 fail 0, 54 cycles, wrong result
failures = 2
tb/gulf_trim_tb.sv:112: $finish called at 47742000 (1ps)
"""
RESET = """reset, before the first rise en 0 we 0 a 0 d 0000 trim xxx done 0 fail 0, 3 unknown
32 checks of 27 output bits
reset_unknowns = 69
"""


def test_known_output_gives_its_numbers():
    assert trim_bench.figure(CASES, "failures") == 2
    assert trim_bench.figure(RESET, "reset_unknowns") == 69


def test_zero_is_read_as_zero():
    assert trim_bench.figure("PASS all pass\nfailures = 0\n", "failures") == 0


def test_other_figure_is_not_taken():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figure(RESET, "failures")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figure(CASES.replace("failures = 2", "failures_left = 2"), "failures")


def test_missing_line_raises():
    cut = CASES.replace("failures = 2\n", "")
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figure(cut, "failures")


@pytest.mark.parametrize("line", ["failures = 2x", "failures = ", "failures = -1", "failures = 2.0",
                                  "failures=2", "failures = x"])
def test_garbled_number_raises(line):
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figure(CASES.replace("failures = 2", line), "failures")


def test_duplicated_line_raises():
    with pytest.raises(trim_bench.BenchError):
        trim_bench.figure(CASES + "failures = 0\n", "failures")


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(trim_bench.BenchError):
        trim_bench.main()
