import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "trim_flow")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim_flow  # noqa: E402


def figures(case):
    print(f"trim_flow parser: case {case}")
    return trim_flow.read_figures(os.path.join(CASES, case))


def test_clean_run():
    result = figures("clean")
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(5.49896, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(0.187545, abs=1e-7)


def test_negative_slack_stays_negative():
    result = figures("negative")
    assert result["route_violations"] == 3
    assert result["setup_slack_ns"] == pytest.approx(-0.3125, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(-0.045, abs=1e-6)


@pytest.mark.parametrize("case", ["slow_worse", "fast_worse"])
def test_worst_corner_in_either_order(case):
    result = figures(case)
    assert result["setup_slack_ns"] == pytest.approx(2.0, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.1, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("missing_file", "6_report.json"),
    ("missing_metric", "no finish__timing__hold__ws__fast"),
    ("garbled_value", "not a number"),
    ("garbled_count", "not a number"),
    ("truncated", "not JSON"),
    ("unconstrained", "no path was timed"),
])
def test_bad_metrics_raise(case, message):
    with pytest.raises(trim_flow.FlowError, match=message):
        figures(case)


def test_failed_flow_exits_nonzero(tmp_path):
    print("trim_flow bench: flow with a missing FLOW_HOME")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim_flow.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "_ns =" not in result.stdout
    assert "route_violations =" not in result.stdout
