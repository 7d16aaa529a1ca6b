"""Edge times and levels from sampled waveforms."""
import numpy as np


class WaveError(ValueError):
    """A waveform that does not hold the event asked for."""


def level_at(time, wave, at):
    """The wave's value at one instant, by linear interpolation."""
    if at < time[0] or at > time[-1]:
        raise WaveError(f"time {at:.3e} s lies outside the run ({time[0]:.3e} to {time[-1]:.3e} s)")
    return float(np.interp(at, time, wave))


def crossing(time, wave, threshold, rising, start, stop=None):
    """First time after start (and before stop) that the wave crosses threshold in one direction; None if never."""
    stop = time[-1] if stop is None else stop
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) and inside[0] > 0:
        inside = np.concatenate(([inside[0] - 1], inside))
    if len(inside) < 2:
        return None
    values = wave[inside] - threshold
    if rising:
        hits = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        hits = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
    for hit in hits:
        first = inside[hit]
        t0, t1 = time[first], time[first + 1]
        v0, v1 = wave[first] - threshold, wave[first + 1] - threshold
        when = float(t0 + (t1 - t0) * (-v0) / (v1 - v0)) if v1 != v0 else float(t1)
        if start <= when <= stop:
            return when
    return None
