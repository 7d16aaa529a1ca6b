"""Gulf read-error model"""
import math
from dataclasses import dataclass, fields

import numpy as np

WORD_BITS = 16
LEAKING_CELLS = 15
CODES = 8


class ModelError(ValueError):
    """A parameter set the model cannot use."""


def phi(x):
    """Standard normal distribution function."""
    return 0.5 * math.erfc(-x / math.sqrt(2))


@dataclass(frozen=True)
class Parameters:
    """Block figures at one corner and supply, in SI units.

    Levels are taken at sense time, SAE's 50% point. i_read is the cell's read
    current averaged over the bitline's swing up to sense time, i_leak the
    current one unselected cell leaks onto a high RBL. t_read runs from the
    read wordline's 50% point, and t_leak from the release of precharge, to
    SAE's 50% point. k_pre is how far RBL sits above VDD at sense time with no
    cell reading, from the precharge's release and the wordline's edge. k_ref
    is how far VREF sits below its settled level at sense time, where the
    amplifiers' inputs have followed their falling bitlines. k_kick is the
    amplifier's own kick on a '1' read, RBL's drop less INI's, from sense time
    to the decision. e_one is how far below the kicked '1' level the amplifier
    places its decision (its offset there). e_zero is how far above the '0'
    level at sense time it places the '0' decision: the '0' bitline keeps
    falling while the amplifier decides, so e_zero is negative where that fall
    sets the decision, over the decision time t_decide, and positive where the
    bitline ends below the input pair's range. ratios holds r(code), the
    reference's settled level over VDD for codes 0 to 7. sigma_n is an
    estimate from .noise, since ngspice's devices are silent in a transient.
    """

    vdd: float
    c_rbl: float
    i_read: float
    i_leak: float
    t_read: float
    t_leak: float
    k_pre: float
    k_kick: float
    k_ref: float
    sigma_os: float
    sigma_n: float
    sigma_i: float
    e_zero: float
    e_one: float
    ratios: tuple
    t_decide: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            if field.name == "ratios":
                continue
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} is not a finite number: {value!r}")
        for name in ("vdd", "c_rbl", "i_read", "t_read", "t_leak"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("i_leak", "sigma_os", "sigma_n", "sigma_i", "t_decide"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")
        if not isinstance(self.ratios, (tuple, list)) or len(self.ratios) != CODES or \
                not all(isinstance(r, (int, float)) and 0 < r < 1 for r in self.ratios):
            raise ModelError(f"ratios must be {CODES} numbers between 0 and 1: {self.ratios!r}")
        if list(self.ratios) != sorted(self.ratios):
            raise ModelError(f"ratios must rise with the code: {self.ratios!r}")


def levels(p, code):
    """V_rbl0, V_rbl1 and V_ref at sense time."""
    if code not in range(CODES):
        raise ModelError(f"no code {code}")
    v_rbl0 = p.vdd + p.k_pre - p.i_read * p.t_read / p.c_rbl
    v_rbl1 = p.vdd + p.k_pre - LEAKING_CELLS * p.i_leak * p.t_leak / p.c_rbl
    v_ref = p.vdd * p.ratios[code] - p.k_ref
    return v_rbl0, v_rbl1, v_ref


def decision_levels(p, code):
    """Where the amplifier decides a '0' and a '1', as reference levels at sense time."""
    v_rbl0, v_rbl1, _ = levels(p, code)
    return v_rbl0 + p.e_zero, v_rbl1 - p.k_kick - p.e_one


def read_current(law, rbl, rwl):
    """I(V_RBL, V_RWL) from the read port's DC law, bilinear between its levels.

    law is (RBL levels, RWL levels, currents), currents[j][i] at RWL level j and RBL level i. Outside
    the levels the nearest level is taken.
    """
    rbl_levels, rwl_levels, currents = law
    rows = [np.interp(rbl, rbl_levels, row) for row in currents]
    return float(np.interp(rwl, rwl_levels, rows))


def check_law(law, capacitance):
    """The read port's law and RBL's capacitance, as arrays; garbled figures raise."""
    rbl_levels, rwl_levels, currents = (np.asarray(part, dtype=float) for part in law)
    levels, farads = (np.asarray(part, dtype=float) for part in capacitance)
    for name, axis in (("RBL levels", rbl_levels), ("RWL levels", rwl_levels), ("capacitance levels", levels)):
        if axis.ndim != 1 or len(axis) < 2 or not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
            raise ModelError(f"{name} must be two or more rising numbers: {axis!r}")
    if currents.shape != (len(rwl_levels), len(rbl_levels)) or not np.all(np.isfinite(currents)):
        raise ModelError(f"read currents must be finite, one row of {len(rbl_levels)} a RWL level, "
                         f"not of shape {currents.shape}")
    if farads.shape != levels.shape or not np.all(np.isfinite(farads)) or not np.all(farads > 0):
        raise ModelError(f"capacitance must be a positive number at each of its levels: {farads!r}")
    return (rbl_levels, rwl_levels, currents), (levels, farads)


def bitline(times, idle, rwl, law, capacitance, step=1e-12):
    """The '0' read's RBL at the times given, from C(V) dV/dt = C(V) dV_idle/dt - I(V, V_RWL).

    idle is RBL in the same cycle with no cell reading, which carries the precharge's release and
    the wordline's coupling, and rwl the read wordline; both are (times, volts) knots. law is the
    read port's DC current (see read_current) and capacitance RBL's (levels, farads). The bitline
    starts on idle at the first time and is stepped by the midpoint rule.
    """
    law, (levels, farads) = check_law(law, capacitance)
    times = np.asarray(times, dtype=float)
    idle_times, idle_volts = (np.asarray(part, dtype=float) for part in idle)
    rwl_times, rwl_volts = (np.asarray(part, dtype=float) for part in rwl)
    for name, knots in (("idle", idle_times), ("rwl", rwl_times)):
        if len(knots) < 2 or not np.all(np.diff(knots) > 0) or knots[0] > times[0] or knots[-1] < times[-1]:
            raise ModelError(f"{name} knots must rise in time and span {times[0]:.4e} to {times[-1]:.4e} s")
    if len(times) < 2 or not np.all(np.diff(times) >= 0) or not step > 0:
        raise ModelError("bitline times must rise, with a positive step")

    def slope(time, volts):
        charge = np.interp(volts, levels, farads)
        idle_slope = (np.interp(time + step / 2, idle_times, idle_volts)
                      - np.interp(time - step / 2, idle_times, idle_volts)) / step
        return idle_slope - read_current(law, volts, np.interp(time, rwl_times, rwl_volts)) / charge

    count = max(int(np.ceil((times[-1] - times[0]) / step)), 1)
    grid = np.linspace(times[0], times[-1], count + 1)
    volts = np.empty_like(grid)
    volts[0] = np.interp(times[0], idle_times, idle_volts)
    width = grid[1] - grid[0]
    for index in range(count):
        half = volts[index] + slope(grid[index], volts[index]) * width / 2
        volts[index + 1] = volts[index] + slope(grid[index] + width / 2, half) * width
    return np.interp(times, grid, volts)


def windows(p, code):
    """W_high and W_low: the '1' decision above the reference and the reference above the '0' decision."""
    v_zero, v_one = decision_levels(p, code)
    _, _, v_ref = levels(p, code)
    return v_one - v_ref, v_ref - v_zero


def sigma(p, bit=0):
    """Spread of one side's decision: sense offset and noise, and on the '0' side the read current's spread."""
    spread = p.sigma_os ** 2 + p.sigma_n ** 2
    if bit == 0:
        # the '0' level at the decision moves with the current over the whole fall
        spread += ((p.t_read + p.t_decide) * p.sigma_i / p.c_rbl) ** 2
    elif bit != 1:
        raise ModelError(f"no bit {bit!r}")
    return math.sqrt(spread)


def bit_failure(p, code):
    """P_bit: half the chance that a '1' reads under the reference, half that a '0' reads over it."""
    w_high, w_low = windows(p, code)
    spread_one, spread_zero = sigma(p, 1), sigma(p, 0)
    if spread_one <= 0 or spread_zero <= 0:
        raise ModelError("the decision has no spread")
    return (phi(-w_high / spread_one) + phi(-w_low / spread_zero)) / 2


def word_failure(p, code):
    """Chance that a 16-bit word reads wrong."""
    # 1 - (1 - P_bit)^16, kept accurate where P_bit is far below the float step
    return -math.expm1(WORD_BITS * math.log1p(-bit_failure(p, code)))


def agreement(p, code, high, low):
    """Largest difference between the model's windows and a transistor run's, in volts."""
    w_high, w_low = windows(p, code)
    for name, value in (("high", high), ("low", low)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"transistor {name} window is not a finite number: {value!r}")
    return max(abs(w_high - high), abs(w_low - low))
