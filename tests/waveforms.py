"""Piecewise-linear test waves for the bench measurement tests."""
import numpy as np

NS = 1e-9


def table(knots_by_name, stop):
    """Named piecewise-linear waves, sampled every 0.5 ns and at every knot, so that interpolation is exact."""
    knots = {0.0, stop}
    for points in knots_by_name.values():
        knots |= {time for time, _ in points}
    time = np.unique(np.concatenate([np.arange(0, stop, 0.5 * NS), sorted(knots)]))
    time = time[time <= stop]
    columns = [time] + [np.interp(time, *zip(*points)) for points in knots_by_name.values()]
    return ["time"] + list(knots_by_name), np.column_stack(columns)
