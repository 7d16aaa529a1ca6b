import pytest

from gulf import model, model_sweep

LOG = """model: trimming at 0.8 V, 27 C
trim_code = 4
c_rbl_ff = 50.000
i_read_ua = 20.0000
i_leak_na = 1.00000
t_read_ns = 1.0000
t_leak_ns = 2.0000
k_pre_mv = 5.000
k_kick_mv = 10.000
k_ref_mv = 20.000
sigma_os_mv = 4.000
sigma_n_mv = 3.0000
sigma_i_na = 1000.000
""" + "".join(f"ratio_code{code} = {(2 + code) / 10:.6f}\n" for code in range(8)) + """e_zero_mv = 30.000
e_one_mv = 5.000
t_decide_ns = 0.2500
transistor_high_mv = 320.000
transistor_low_mv = 40.000
window_error_mv = 12.000
"""


def test_parameters_read_back_in_si_units():
    p, code = model_sweep.parameters(LOG, 0.8)
    assert code == 4
    assert p.c_rbl == pytest.approx(50e-15)
    assert p.i_leak == pytest.approx(1e-9)
    assert p.k_ref == pytest.approx(0.02)
    assert p.t_decide == pytest.approx(0.25e-9)
    # the '1' kick of 10 mV counts on the '1' side only, and the 5 mV precharge step raises both levels:
    # W_low = 0.6 * 0.8 - 0.02 - (0.405 + 0.03) = 0.025 V
    assert model.windows(p, 4) == pytest.approx((0.3294, 0.025), abs=1e-9)


def test_missing_parameter_fails():
    with pytest.raises(model_sweep.SweepError):
        model_sweep.parameters(LOG.replace("i_read_ua = 20.0000\n", ""), 0.8)


def test_garbled_value_fails():
    with pytest.raises(model_sweep.SweepError):
        model_sweep.parameters(LOG.replace("t_read_ns = 1.0000", "t_read_ns = 1.0o"), 0.8)


def test_failed_run_is_listed(tmp_path):
    log = model_sweep.run_log(tmp_path, "tt", 0.8)
    log.parent.mkdir(parents=True)
    log.write_text(LOG)
    table = model_sweep.rows(tmp_path)
    done = [row for row in table if not row["failure"]]
    assert len(done) == 8 and [row["code"] for row in done] == list(range(8))
    assert [row["trimmed"] for row in done].count(True) == 1
    assert len([row for row in table if row["failure"]]) == 9
    failures = model_sweep.write(table, tmp_path / "sweep.csv", tmp_path / "sweep.md", "a test")
    assert len(failures) == 9
    assert (tmp_path / "sweep.csv").read_text().count("\n") == 9


def test_transistor_windows_beside_the_trimmed_code_only(tmp_path):
    log = model_sweep.run_log(tmp_path, "tt", 0.8)
    log.parent.mkdir(parents=True)
    log.write_text(LOG)
    done = [row for row in model_sweep.rows(tmp_path) if not row["failure"]]
    assert [row["transistor"] for row in done if row["trimmed"]] == [(320.0, 40.0)]
    assert all(row["transistor"] is None for row in done if not row["trimmed"])
    model_sweep.write(model_sweep.rows(tmp_path), tmp_path / "sweep.csv", tmp_path / "sweep.md", "a test")
    assert "| tt | 0.8 | 4* | 329.4 | 25.0 | " in (tmp_path / "sweep.md").read_text()
    assert "| 320.0, 40.0 |" in (tmp_path / "sweep.md").read_text()


def test_run_without_its_transistor_window_is_listed(tmp_path):
    log = model_sweep.run_log(tmp_path, "tt", 0.8)
    log.parent.mkdir(parents=True)
    log.write_text(LOG.replace("transistor_low_mv = 40.000\n", ""))
    failed = [row for row in model_sweep.rows(tmp_path) if row["corner"] == "tt" and row["vdd"] == 0.8]
    assert len(failed) == 1 and "transistor_low_mv" in failed[0]["failure"]
