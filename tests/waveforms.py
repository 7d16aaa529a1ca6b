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


def slice_cells():
    """A netlist with what a slice deck copies from signoff's: the SA and the decoder, written once."""
    import tempfile
    from pathlib import Path

    from gulf import column_slice

    global _SLICE_CELLS
    if _SLICE_CELLS is None:
        folder = Path(tempfile.mkdtemp(prefix="gulf_slice_cells_"))
        text = "".join((column_slice.ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("gulf_sa", "gulf_rowdec"))
        (folder / "cells.spice").write_text(text)
        _SLICE_CELLS = str(folder / "cells.spice")
    return _SLICE_CELLS


_SLICE_CELLS = None
