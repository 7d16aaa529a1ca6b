import sys
from pathlib import Path

import numpy as np
import pytest

from gulf import column_slice, sim, stimulus
from gulf.stimulus import Cycle
from test_window import slice_waves

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import strobe  # noqa: E402

NS = 1e-9
VDD = 0.8
CYCLES = column_slice.read_cycles([15, 0]) + [Cycle(enable=False)]


def strobe_table(flips=None, omit=()):
    """The read of row 15, then row 0, then an idle cycle, with CLK rising at each cycle's start.

    Q settles 3.0 to 3.2 ns into each read; flips puts Q on the other rail from 20 ns into that read,
    after the benches' judgement, until 5 ns past the next CLK rise.
    """
    names, data = slice_waves(CYCLES, [VDD, 0.0, 0.0])
    time = data[:, 0]
    edges = [(0.0, 0.0)]
    for index in range(len(CYCLES) + 1):
        s = stimulus.rise_ns(index) * NS
        edges += [(s - 0.1 * NS, 0.0), (s + 0.1 * NS, VDD), (s + 19 * NS, VDD), (s + 19.2 * NS, 0.0)]
    clock = np.interp(time, *zip(*edges))
    q = data[:, names.index("v(q)")]
    for index in flips or ():
        s = stimulus.rise_ns(index) * NS
        inside = (time > s + 20 * NS) & (time < s + 45 * NS)
        q[inside] = VDD - q[inside]
    names, data = names + ["v(clk)"], np.column_stack([data, clock])
    keep = [index for index, name in enumerate(names) if name not in omit]
    return [names[index] for index in keep], data[:, keep]


def test_verdicts_known_answer():
    found = strobe.verdicts(strobe_table(), CYCLES, VDD)
    assert [read["row"] for read in found] == [15, 0]
    assert all(read["bench"] and read["fsm"] for read in found)
    # INI is 0.51 V at SAE's 50% point (2.1 ns) and 0.52 V where the first output is a tenth down (2.25 ns)
    assert [read["move"] for read in found] == pytest.approx([0.01, 0.01], abs=1e-9)


@pytest.mark.parametrize("flipped", [0, 1])
def test_a_read_that_changes_after_the_judgement_disagrees(flipped):
    found = strobe.verdicts(strobe_table(flips=[flipped]), CYCLES, VDD)
    assert [read["bench"] for read in found] == [True, True]
    assert [read["fsm"] for read in found] == [index != flipped for index in range(2)]


@pytest.mark.parametrize("name", ["v(clk)", "v(xcol.xsa.ini)"])
def test_verdicts_without_a_wave_fail(name):
    with pytest.raises(sim.SimulationError, match="vectors not saved"):
        strobe.verdicts(strobe_table(omit=(name,)), CYCLES, VDD)
