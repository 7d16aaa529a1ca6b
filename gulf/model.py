"""Gulf read-error model"""
import math
from dataclasses import dataclass, fields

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
    SAE's 50% point. k_ref is how far VREF sits below its settled level at sense
    time, where the amplifiers' inputs have followed their falling bitlines. k_kick is the amplifier's own
    kick on a '1' read, RBL's drop less INI's, from sense time to the decision.
    e_one is how far below the kicked '1' level the amplifier places its
    decision (its offset there). e_zero is how far above the '0' level at
    sense time it places the '0' decision: the '0' bitline keeps falling while
    the amplifier decides, so e_zero is the fall over the decision time t_decide
    (negative), and the '0' read's own kick is inside it. ratios holds r(code),
    the reference's settled level over VDD for codes 0 to 7. sigma_n is an
    estimate from .noise, since ngspice's devices are silent in a transient.
    """

    vdd: float
    c_rbl: float
    i_read: float
    i_leak: float
    t_read: float
    t_leak: float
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
    v_rbl0 = p.vdd - p.i_read * p.t_read / p.c_rbl
    v_rbl1 = p.vdd - LEAKING_CELLS * p.i_leak * p.t_leak / p.c_rbl
    v_ref = p.vdd * p.ratios[code] - p.k_ref
    return v_rbl0, v_rbl1, v_ref


def decision_levels(p, code):
    """Where the amplifier decides a '0' and a '1', as reference levels at sense time."""
    v_rbl0, v_rbl1, _ = levels(p, code)
    return v_rbl0 + p.e_zero, v_rbl1 - p.k_kick - p.e_one


def zero_shift(c_rbl, i_decide, t_decide):
    """e_zero: the '0' bitline's fall over the decision time."""
    if not c_rbl > 0 or not i_decide >= 0 or not t_decide >= 0:
        raise ModelError(f"fall over the decision time needs c_rbl > 0, i_decide >= 0 and t_decide >= 0, "
                         f"not {c_rbl!r}, {i_decide!r}, {t_decide!r}")
    return -i_decide * t_decide / c_rbl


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
