"""Leakage-current N-curve figures of one cell: RVNM, RINM, WVNM, WINM."""
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

# Sign convention: I_in > 0 is current that the sweep source pushes into the
# swept node, so it is positive on [A, B] of a read curve and above V_W on a
# write curve that flips the cell.

SWEEP_START = -0.1          # V, below VSS so that crossing A is not decided by gmin
SWEEP_OVERSHOOT = 0.1       # V, above VDD for crossing C
STEP_MAX = 1e-3             # V
STEP_SLACK = 1e-6           # V, ngspice's rounding of the sweep
END_SLACK = 0.5e-3          # V, the last point of the sweep may fall short by rounding
WRITE_OFFSET = 0.05         # V, WINM is taken above V_W + 50 mV

# wrdata files of benches/ncurve.sp, Q and QB sweeps of each curve
SWEEP_FILES = {
    "read": ("read_q.txt", "read_qb.txt"),
    "wport": ("wport_q.txt", "wport_qb.txt"),
    "write": ("write_q.txt", "write_qb.txt"),
}
# lines of an ngspice log that void its run
LOG_FAILURES = re.compile(
    r"\berror\b|too many args|stepping failed|aborted|no such vector|"
    r"no such device|unknown (parameter|device|subckt)|could not find|fatal|"
    r"timestep too small|singular matrix",
    re.IGNORECASE,
)


class CurveError(ValueError):
    """A sweep or its log that gives no figure."""


@dataclass
class Sweep:
    name: str
    v: np.ndarray          # swept node, V
    i_in: np.ndarray       # A, into the swept node
    v_other: np.ndarray    # the other storage node, V


def read_sweep(path):
    """wrdata columns with a header line: v-sweep, swept node, I_in, other node."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing (no sweep written)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise CurveError(f"{path}: empty, {len(lines)} line(s), no sweep")
    header, rows = lines[0], lines[1:]
    if len(header) != 4:
        raise CurveError(f"{path}: header has {len(header)} names, expected 4 "
                         "(v-sweep, swept node, i_in, other node)")
    values = np.empty((len(rows), 4))
    for number, row in enumerate(rows, start=2):
        if len(row) != 4:
            raise CurveError(f"{path}: line {number} has {len(row)} fields, expected 4 (cut off?)")
        try:
            values[number - 2] = [float(field) for field in row]
        except ValueError:
            raise CurveError(f"{path}: line {number} is not numbers: {' '.join(row)!r}") from None
    bad = ~np.isfinite(values).all(axis=1)
    if bad.any():
        raise CurveError(f"{path}: line {np.argmax(bad) + 2} holds a non-number "
                         f"({' '.join(rows[np.argmax(bad)])!r})")
    return Sweep(path, values[:, 1], values[:, 2], values[:, 3])


def check_span(sweep, vdd):
    """Monotonic, steps of at most 1 mV, from -0.1 V to VDD + 0.1 V."""
    step = np.diff(sweep.v)
    if (step <= 0).any():
        k = int(np.argmax(step <= 0))
        raise CurveError(f"{sweep.name}: sweep not monotonic at {sweep.v[k + 1]:.6g} V "
                         f"(after {sweep.v[k]:.6g} V)")
    if step.max() > STEP_MAX + STEP_SLACK:
        raise CurveError(f"{sweep.name}: step of {step.max() * 1e3:.3g} mV, at most 1 mV allowed")
    if sweep.v[0] > SWEEP_START + END_SLACK:
        raise CurveError(f"{sweep.name}: sweep starts at {sweep.v[0]:.4g} V, "
                         f"must start at {SWEEP_START} V")
    if sweep.v[-1] < vdd + SWEEP_OVERSHOOT - END_SLACK:
        raise CurveError(f"{sweep.name}: sweep stops at {sweep.v[-1]:.4g} V, short of "
                         f"VDD + 0.1 = {vdd + SWEEP_OVERSHOOT:.4g} V (truncated)")


def crossings(sweep):
    """Voltages where I_in changes sign, interpolated between the samples."""
    nonzero = np.flatnonzero(sweep.i_in != 0)
    v, i_in = sweep.v[nonzero], sweep.i_in[nonzero]
    k = np.flatnonzero(np.sign(i_in[:-1]) != np.sign(i_in[1:]))
    return v[k] - i_in[k] * (v[k + 1] - v[k]) / (i_in[k + 1] - i_in[k])


def crossings_exactly(sweep, count, curve):
    found = crossings(sweep)
    if len(found) != count:
        where = ", ".join(f"{x * 1e3:.1f}" for x in found) or "none"
        raise CurveError(f"{sweep.name}: {curve} curve has {len(found)} crossing(s) "
                         f"(at {where} mV), expected {count}")
    return found


def rvnm(sweep):
    """V_B - V_A of the read curve, V."""
    v_a, v_b, _ = crossings_exactly(sweep, 3, "read")
    return v_b - v_a


def rinm(sweep):
    """Peak I_in on [A, B] of the read curve, A."""
    v_a, v_b, _ = crossings_exactly(sweep, 3, "read")
    between = (sweep.v >= v_a) & (sweep.v <= v_b)
    if not between.any():
        raise CurveError(f"{sweep.name}: no sample between crossings A and B")
    return sweep.i_in[between].max()


def wvnm(sweep):
    """V_C - V_B of the write-port curve, V."""
    _, v_b, v_c = crossings_exactly(sweep, 3, "write-port")
    return v_c - v_b


def winm(sweep):
    """Least I_in above V_W + 50 mV where the swept node is at or above the other, A.

    A cell that does not flip gives three crossings; its WINM is then the least
    I_in between the first and the last, a negative current: the margin by which
    the cell holds against the write.
    """
    found = crossings(sweep)
    if len(found) == 3:
        held = (sweep.v >= found[0]) & (sweep.v <= found[2])
        return sweep.i_in[held].min()
    (v_w,) = crossings_exactly(sweep, 1, "write")
    taken = (sweep.v >= v_w + WRITE_OFFSET) & (sweep.v >= sweep.v_other)
    if not taken.any():
        raise CurveError(f"{sweep.name}: write curve never has the swept node above "
                         f"both V_W + 50 mV and the other node")
    return sweep.i_in[taken].min()


def worst_case(value_q, value_qb, larger_is_worse=False):
    """The worse of the two storage nodes' figures."""
    return max(value_q, value_qb) if larger_is_worse else min(value_q, value_qb)


def check_log(path):
    """An ngspice log of the run, if there is one, must hold no failure."""
    if not os.path.isfile(path):
        return
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if LOG_FAILURES.search(line):
                raise CurveError(f"{path}: line {number} reports a failed run: {line.strip()!r}")


def supply(sweeps):
    """VDD from $SIGNOFF_VDD, else from the longest sweep's end."""
    if os.environ.get("SIGNOFF_VDD"):
        try:
            return float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise CurveError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None
    return max(sweep.v[-1] for sweep in sweeps) - SWEEP_OVERSHOOT


def figures(folder):
    """rvnm_mv, rinm_ua, wvnm_mv, winm_ua of the six sweeps in folder."""
    check_log(os.path.join(folder, "run.log"))
    sweeps = {curve: [read_sweep(os.path.join(folder, name)) for name in names]
              for curve, names in SWEEP_FILES.items()}
    vdd = supply([s for pair in sweeps.values() for s in pair])
    for pair in sweeps.values():
        for sweep in pair:
            check_span(sweep, vdd)
    read, wport, write = sweeps["read"], sweeps["wport"], sweeps["write"]
    return {
        "rvnm_mv": 1e3 * worst_case(rvnm(read[0]), rvnm(read[1])),
        "rinm_ua": 1e6 * worst_case(rinm(read[0]), rinm(read[1])),
        "wvnm_mv": 1e3 * worst_case(wvnm(wport[0]), wvnm(wport[1]), larger_is_worse=True),
        "winm_ua": 1e6 * worst_case(winm(write[0]), winm(write[1])),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ncurve: no run folder: give one or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except CurveError as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
