import math
from dataclasses import dataclass, replace

import numpy as np

from . import logic_fixed
from .transfer import bandwidth_mhz, design_gains, peaking_db

TARGET_MHZ = 2.0

# the logic sets the fine word 1.5 reference periods after the window's ref edge
LOGIC_DELAY = 1.5
# the logic's gain constants are designed once, for the fine word's lag and pole measured at tt
DESIGN_KDCO = 70.6e3
DESIGN_LAG_NS = 1.88
DESIGN_POLE_NS = 8.52


@dataclass(frozen=True)
class GainFormat:
    """How band search measures the fine gain and how the PI gains are held."""
    window_cycles: int = 4096         # reference cycles a count of ckv edges lasts
    low_code: int = 256
    high_code: int = 768
    mantissa_bits: int = 5            # gain = m 2^e with 2^(bits - 1) <= m < 2^bits
    phases: int = 16                  # start phases tried for each count


def quantise_mantissa(value, bits):
    """Nearest m 2^e to a positive value, with a mantissa of the given bits."""
    if value <= 0:
        raise ValueError("a loop gain must be positive")
    exponent = math.floor(math.log2(value)) - (bits - 1)
    mantissa = round(value / 2 ** exponent)
    if mantissa == 2 ** bits:
        mantissa, exponent = 2 ** (bits - 1), exponent + 1
    return mantissa * 2.0 ** exponent


def measured_fine_gains(f_low, f_high, modulus, f_ref, form=GainFormat()):
    """Every fine gain that band search can read, Hz per LSB, over the counts' start phases.

    Each count is the number of ckv edges in a window, floor(W f / (N f_ref) + phase),
    so each can be one edge short or over whatever the window.
    """
    scale = modulus * f_ref / form.window_cycles
    phases = np.arange(form.phases) / form.phases
    low = np.floor(f_low / scale + phases)
    high = np.floor(f_high / scale + phases)
    difference = np.unique(high[:, None] - low[None, :])
    return difference * scale / (form.high_code - form.low_code)


@dataclass(frozen=True)
class GainConstants:
    """Gains times the fine gain, which the logic divides by its own measured gain."""
    proportional_hz: float
    integral_hz: float
    pole: float

    @classmethod
    def design(cls, kdco=85e3, delay=0.5, fine_pole_ns=0.0, f_ref=50e6, peaking_max=1.2, pole=None):
        kp, ki, a = design_gains(kdco, f_ref, TARGET_MHZ * 1e6, peaking_max, delay, fine_pole_ns, pole)
        return cls(kp * kdco, ki * kdco, a)

    def dimensionless(self, f_ref=50e6):
        """KP0 and KI0, kp and ki times the DCO periods gained per reference period per LSB."""
        return self.proportional_hz / f_ref, self.integral_hz / f_ref


def loaded_gains(constants, measured_kdco, form=GainFormat()):
    """kp, ki and pole as the logic loads them from a measured fine gain.

    The logic holds a kp in one register, so kp is what that register gives
    over the fixed pole.
    """
    a = constants.pole
    proportional = quantise_mantissa(constants.pole * constants.proportional_hz / measured_kdco,
                                     form.mantissa_bits)
    integral = quantise_mantissa(constants.integral_hz / measured_kdco, form.mantissa_bits)
    return proportional / a, integral, a


def calibration_cases(params, constants, f_low, f_high, modulus, gain_errors=(0.0,),
                      form=GainFormat()):
    """One loop for each fine gain that band search can read and each TDC gain residue."""
    cases = []
    for measured in measured_fine_gains(f_low, f_high, modulus, params.f_ref, form):
        kp, ki, a = loaded_gains(constants, measured, form)
        for error in gain_errors:
            cases.append(replace(params, kp=kp, ki=ki, a=a, tdc_gain_error=error))
    return cases


def worst_bandwidth_peaking(cases):
    """Bandwidth farthest from the target, in MHz, and the largest peaking, in dB."""
    bandwidths = [bandwidth_mhz(case) for case in cases]
    peakings = [peaking_db(case) for case in cases]
    worst = max(bandwidths, key=lambda value: abs(value / TARGET_MHZ - 1))
    return worst, max(peakings)


def logic_constants(f_ref=50e6):
    """The gain constants the logic holds, designed for the typical corner's fine word."""
    return GainConstants.design(DESIGN_KDCO, LOGIC_DELAY + DESIGN_LAG_NS * 1e-9 * f_ref,
                                DESIGN_POLE_NS, f_ref, pole=logic_fixed.POLE)
