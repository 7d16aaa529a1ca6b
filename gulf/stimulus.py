"""Cycle-by-cycle pin waveforms for the macro and column benches."""
from dataclasses import dataclass

PERIOD_NS = 40.0
START_NS = 10.0
EDGE_NS = 0.15
PIN_OHMS = 500
CLOCK_OHMS = 200
BITS = 16
# step limit of the macro benches; the edges and the solver's error control set the steps
STEP_LIMIT_NS = 2


@dataclass(frozen=True)
class Cycle:
    """One clock cycle's inputs: an access of one row, or standby."""

    enable: bool
    write: bool = False
    row: int = 0
    data: int = 0
    trim: int = None


def checkerboard(row):
    """The checkerboard word of a row: alternate bits, shifted on odd rows."""
    return 0x5555 if row % 2 else 0xAAAA


def rise_ns(index):
    """CLK rise of a cycle."""
    return START_NS + index * PERIOD_NS


def pwl(levels, vdd):
    """A PWL of 0/1 levels that change at CLK fall before each cycle, with real edges."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            change = rise_ns(index) - PERIOD_NS / 2
            points.append((change, levels[index - 1] * vdd))
            points.append((change + EDGE_NS, levels[index] * vdd))
    words = " ".join(f"{time:.3f}n {volts:.4f}" for time, volts in points)
    return f"pwl({words})"


def pulses(starts, high_ns, edge_ns, vdd):
    """A PWL of pulses from 0 to vdd, with a point at both ends of every edge.

    ngspice's PULSE source rounds its period count at some edges (the CLK rise
    of cycle 6 at 249.925 ns) and then sets no breakpoint at the edge's end. Its
    first step after the edge then spans the whole edge, Newton fails on it, and
    the macro run stopped. A PWL gives every corner as a breakpoint.
    """
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + edge_ns, vdd), (start + edge_ns + high_ns, vdd),
                   (start + 2 * edge_ns + high_ns, 0.0)]
    return "pwl(" + " ".join(f"{time:.4f}n {volts:.4f}" for time, volts in points) + ")"


def clock(count, vdd):
    """CLK for count cycles and the next rise."""
    starts = [rise_ns(index) - EDGE_NS / 2 for index in range(count + 1)]
    return pulses(starts, PERIOD_NS / 2 - EDGE_NS, EDGE_NS, vdd)


def pins(cycles):
    """The level of every input pin in every cycle."""
    levels = {"en": [int(c.enable) for c in cycles], "we": [int(c.write) for c in cycles]}
    for bit in range(4):
        levels[f"a{bit}"] = [(c.row >> bit) & 1 for c in cycles]
    for bit in range(BITS):
        levels[f"d{bit}"] = [(c.data >> bit) & 1 for c in cycles]
    return levels


def sources(cycles, vdd, names=None):
    """Sources for CLK and the pins, each through a real source impedance."""
    levels = pins(cycles)
    lines = [f"vclk clk_src 0 {clock(len(cycles), vdd)}", f"rclk clk_src CLK {CLOCK_OHMS}"]
    for name in names or levels:
        lines.append(f"v{name} {name}_src 0 {pwl(levels[name], vdd)}")
        lines.append(f"r{name} {name}_src {name.upper()} {PIN_OHMS}")
    return lines


def stop_ns(cycles):
    """End of the last cycle."""
    return rise_ns(len(cycles))
