import re

import pytest

from gulf import stimulus
from gulf.stimulus import Cycle


def clock_points(line):
    words = re.search(r"pwl\(([^)]*)\)", line).group(1).split()
    return [(float(time.rstrip("n")), float(volts)) for time, volts in zip(words[::2], words[1::2])]


def test_clock_is_a_pwl_with_both_ends_of_every_edge():
    plan = [Cycle(enable=False)] + [Cycle(enable=True, row=row) for row in range(7)]
    line = stimulus.sources(plan, 0.8)[0]
    assert line.startswith("vclk clk_src 0 pwl(") and "pulse" not in line
    points = clock_points(line)
    half = stimulus.EDGE_NS / 2
    for index in range(len(plan) + 1):
        rise = stimulus.rise_ns(index)
        fall = rise + stimulus.PERIOD_NS / 2
        # the rise of cycle 6 (249.925 ns) is where the PULSE source lost its breakpoint
        for time, volts in ((rise - half, 0.0), (rise + half, 0.8), (fall - half, 0.8), (fall + half, 0.0)):
            assert (pytest.approx(time, abs=1e-9), volts) in [(t, v) for t, v in points]


def test_clock_reaches_past_the_end_of_the_run():
    plan = [Cycle(enable=True, row=row) for row in range(41)]
    points = clock_points(stimulus.sources(plan, 1.0)[0])
    assert points[-1][0] > stimulus.stop_ns(plan)
    assert [time for time, _ in points] == sorted(time for time, _ in points)


def test_clock_levels_follow_the_supply():
    points = clock_points(stimulus.clock(1, 1.0))
    assert max(volts for _, volts in points) == pytest.approx(1.0)
    assert min(volts for _, volts in points) == pytest.approx(0.0)


def test_pulses_known_answer():
    points = clock_points(stimulus.pulses([1.0, 5.0], 2.0, 0.1, 0.8))
    assert points == [(0.0, 0.0), (1.0, 0.0), (1.1, 0.8), (3.1, 0.8), (3.2, 0.0),
                      (5.0, 0.0), (5.1, 0.8), (7.1, 0.8), (7.2, 0.0)]
