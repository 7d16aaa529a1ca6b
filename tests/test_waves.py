import numpy as np
import pytest

from gulf import waves

NS = 1e-9
# samples 1 ns apart; a pulse 0 -> 0.8 V from 2 to 4 ns, high to 10 ns, 0.8 -> 0 V from 10 to 12 ns,
# and a second, lower pulse 0 -> 0.4 V from 15 to 16 ns
TIME = np.arange(0, 21) * NS
PULSE = np.interp(TIME, np.array([0, 2, 4, 10, 12, 15, 16, 20]) * NS, [0, 0, 0.8, 0.8, 0, 0, 0.4, 0.4])


def test_rising_crossing_interpolated_between_samples():
    # 0.2 V lies a quarter up the 2-4 ns ramp, half-way between the samples at 2 and 3 ns
    assert waves.crossing(TIME, PULSE, 0.2, True, 0) == pytest.approx(2.5 * NS, abs=1e-15)
    assert waves.crossing(TIME, PULSE, 0.4, True, 0) == pytest.approx(3.0 * NS, abs=1e-15)
    assert waves.crossing(TIME, PULSE, 0.7, True, 0) == pytest.approx(3.75 * NS, abs=1e-15)


def test_falling_crossing_is_the_falling_edge():
    assert waves.crossing(TIME, PULSE, 0.2, False, 0) == pytest.approx(11.5 * NS, abs=1e-15)
    assert waves.crossing(TIME, PULSE, 0.7, False, 0) == pytest.approx(10.25 * NS, abs=1e-15)


def test_first_crossing_after_start():
    assert waves.crossing(TIME, PULSE, 0.2, True, 5 * NS) == pytest.approx(15.5 * NS, abs=1e-15)
    assert waves.crossing(TIME, PULSE, 0.2, False, 12 * NS) is None


def test_no_crossing_before_stop():
    assert waves.crossing(TIME, PULSE, 0.2, False, 0, stop=11 * NS) is None
    assert waves.crossing(TIME, PULSE, 0.2, False, 0, stop=12 * NS) == pytest.approx(11.5 * NS, abs=1e-15)


def test_threshold_never_reached():
    assert waves.crossing(TIME, PULSE, 0.9, True, 0) is None
    assert waves.crossing(TIME, PULSE, -0.1, False, 0) is None


def test_wave_reaching_threshold_on_a_sample():
    assert waves.crossing(TIME, PULSE, 0.8, True, 0) == pytest.approx(4 * NS, abs=1e-15)


def test_fewer_than_two_samples_inside():
    assert waves.crossing(TIME, PULSE, 0.2, True, 2.2 * NS, 2.8 * NS) is None
    assert waves.crossing(TIME, PULSE, 0.2, True, 30 * NS) is None


def test_crossing_just_after_start_between_samples():
    # the 0.2 V crossing is at 2.5 ns, after start, but its sample pair straddles start
    assert waves.crossing(TIME, PULSE, 0.2, True, 2.2 * NS) == pytest.approx(2.5 * NS, abs=1e-15)


def test_level_interpolated():
    assert waves.level_at(TIME, PULSE, 2.25 * NS) == pytest.approx(0.1, abs=1e-12)
    assert waves.level_at(TIME, PULSE, 11.5 * NS) == pytest.approx(0.2, abs=1e-12)
    assert waves.level_at(TIME, PULSE, 0) == 0.0
    assert waves.level_at(TIME, PULSE, 20 * NS) == pytest.approx(0.4, abs=1e-12)


@pytest.mark.parametrize("at", [-1e-12, 20 * NS + 1e-12])
def test_level_outside_the_run_fails(at):
    with pytest.raises(waves.WaveError, match="outside the run"):
        waves.level_at(TIME, PULSE, at)
