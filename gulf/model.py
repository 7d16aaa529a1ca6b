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

    i_read is the cell's read current averaged over the bitline's swing, i_leak
    the current one unselected cell leaks onto a high RBL. t_read runs from the
    read wordline's rise, and t_leak from the release of precharge, to the
    sense amplifier's decision. k_kick and k_ref are the drops of RBL and VREF
    from their levels before SAE to their levels at the decision. e_zero is how
    far above the '0' level the amplifier places its decision (the offset at
    that input level, and below the input pair's range the floor of that
    range), e_one how far below the '1' level. ratios holds r(code), the
    reference's settled level over VDD for codes 0 to 7. sigma_n is an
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

    def __post_init__(self):
        for field in fields(self):
            if field.name == "ratios":
                continue
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{field.name} is not a finite number: {value!r}")
        for name in ("vdd", "c_rbl", "i_read", "t_read", "t_leak"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive, not {getattr(self, name)}")
        for name in ("i_leak", "sigma_os", "sigma_n", "sigma_i"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, not {getattr(self, name)}")
        if len(self.ratios) != CODES or not all(isinstance(r, (int, float)) and 0 < r < 1 for r in self.ratios):
            raise ModelError(f"ratios must be {CODES} numbers between 0 and 1: {self.ratios!r}")
        if list(self.ratios) != sorted(self.ratios):
            raise ModelError(f"ratios must rise with the code: {self.ratios!r}")


def levels(p, code):
    """RBL after a '0' and after a '1' read, and the reference, each at the decision."""
    if code not in range(CODES):
        raise ModelError(f"no code {code}")
    v_rbl0 = p.vdd - p.i_read * p.t_read / p.c_rbl - p.k_kick
    v_rbl1 = p.vdd - LEAKING_CELLS * p.i_leak * p.t_leak / p.c_rbl - p.k_kick
    v_ref = p.vdd * p.ratios[code] - p.k_ref
    return v_rbl0, v_rbl1, v_ref


def windows(p, code):
    """W_high and W_low: the '1' decision above the reference and the reference above the '0' decision."""
    v_rbl0, v_rbl1, v_ref = levels(p, code)
    return v_rbl1 - p.e_one - v_ref, v_ref - (v_rbl0 + p.e_zero)


def sigma(p):
    """Spread of the decision: sense offset, sense noise and the read current's spread on the '0' level."""
    return math.sqrt(p.sigma_os ** 2 + p.sigma_n ** 2 + (p.t_read * p.sigma_i / p.c_rbl) ** 2)


def bit_failure(p, code):
    """P_bit: half the chance that a '1' reads under the reference, half that a '0' reads over it."""
    w_high, w_low = windows(p, code)
    spread = sigma(p)
    if spread <= 0:
        raise ModelError("the decision has no spread")
    return (phi(-w_high / spread) + phi(-w_low / spread)) / 2


def word_failure(p, code):
    """Chance that a 16-bit word reads wrong."""
    # 1 - (1 - P_bit)^16, kept accurate where P_bit is far below the float step
    return -math.expm1(WORD_BITS * math.log1p(-bit_failure(p, code)))


def agreement(p, code, high, low):
    """Largest difference between the model's windows and a transistor run's, in volts."""
    w_high, w_low = windows(p, code)
    for name, value in (("high", high), ("low", low)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"transistor {name} window is not a finite number: {value!r}")
    return max(abs(w_high - high), abs(w_low - low))
