import math
from dataclasses import dataclass

import numpy as np

from .logic_fixed import GAIN_FRACTION, POLE, gain_value, normalise
from .transfer import bandwidth_mhz, design_gains, peaking_db

TARGET_MHZ = 2.0

# the logic sets the fine word 2.5 reference periods after the window's ref edge
LOGIC_DELAY = 2.5
# the logic's gain constants are designed once, for the fine word's lag and pole measured at tt
DESIGN_KDCO = 70.6e3
DESIGN_LAG_NS = 1.88
DESIGN_POLE_NS = 8.52

# count phases tried for each window
PHASES = 16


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


def logic_constants(f_ref=50e6):
    """The gain constants the logic holds, designed for the typical corner's fine word."""
    return GainConstants.design(DESIGN_KDCO, LOGIC_DELAY + DESIGN_LAG_NS * 1e-9 * f_ref,
                                DESIGN_POLE_NS, f_ref, pole=POLE)


def loop_registers(f_ref=50e6):
    """LOOP_PROPORTIONAL and LOOP_INTEGRAL: a kp and ki times the DCO gain, in 2^-24."""
    kp0, ki0 = logic_constants(f_ref).dimensionless(f_ref)
    return round(POLE * kp0 * 2 ** 24), round(ki0 * 2 ** 24)


def window_cycles(f_hz, int_word, window, phase, f_ref=50e6):
    """DCO cycles that band search reads: ckv edges over the window and one period more, times N."""
    return math.floor((window + 1) * f_hz / (int_word * f_ref) + phase) * int_word


def count_differences(f_low, f_high, int_word, window, f_ref=50e6, phases=PHASES):
    """Every difference of two counts that band search can read, over the counts' start phases."""
    shares = np.arange(phases) / phases
    low = {window_cycles(f_low, int_word, window, share, f_ref) for share in shares}
    high = {window_cycles(f_high, int_word, window, share, f_ref) for share in shares}
    return sorted({b - a for a in low for b in high})


def loaded_codes(difference, f_ref=50e6):
    """Proportional and integral gain codes that band search loads for a fine gain count."""
    if difference <= 0:
        raise ValueError("a fine gain count must be positive")
    proportional, integral = loop_registers(f_ref)
    return (normalise((proportional << 16) // difference, GAIN_FRACTION),
            normalise((integral << 16) // difference, GAIN_FRACTION))


def loaded_gains(difference, f_ref=50e6):
    """kp, ki and the pole of the loop that the loaded codes give."""
    proportional, integral = loaded_codes(difference, f_ref)
    return gain_value(proportional) / POLE, gain_value(integral), POLE


def worst_bandwidth_peaking(cases):
    """Bandwidth farthest from the target, in MHz, and the largest peaking, in dB."""
    bandwidths = [bandwidth_mhz(case) for case in cases]
    peakings = [peaking_db(case) for case in cases]
    worst = max(bandwidths, key=lambda value: abs(value / TARGET_MHZ - 1))
    return worst, max(peakings)
