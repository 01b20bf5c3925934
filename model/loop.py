import functools
import math
from dataclasses import dataclass

import numpy as np

FRACTION_BITS = 16
FINE_MAX = 1023
INTEGRAL_MAX = FINE_MAX + 63 / 64
RESIDUE_STEPS = 2 ** 12


@dataclass
class LoopParams:
    f_ref: float = 50e6               # Hz
    ratio: float = 20.1               # N.f, rounded to the 16-bit fraction
    kdco: float = 85e3                # Hz per fine LSB
    t_dco_ps: float = None            # ps, None for 1 / (N.f f_ref)
    stage_ps: float = 80.0            # slow-ring stage delay, one count of the plain decode
    kp: float = None                  # fine LSB per DCO period of residue, None for design_gains
    ki: float = None                  # fine LSB per DCO period per cycle, None for design_gains
    a: float = 1 - math.exp(-2 * math.pi * 8e6 / 50e6)
    delay: float = 0.5                # reference periods from the window's ref edge to its fine word
    tdc_gain_error: float = 0.0       # decode gain over true gain, less 1
    tdc_offset_error_ps: float = 0.0  # decode's fixed offset less the true one
    fixed_offset_ps: float = None     # ckv_late after ckv, ps, None for 2 t_dco + 100 ps
    initial_error_ps: float = 200.0   # ckv late at the first window
    frequency_error_hz: float = 0.0   # DCO at the preset word less N.f f_ref
    fine_init: float = 512.0          # preset fine word
    quantise: bool = True             # TDC count and integer fine word
    modulator: bool = True            # MASH 1-1 dither on the divider

    def __post_init__(self):
        if self.kp is None or self.ki is None:
            kp, ki, _ = design_gains(self.kdco, self.f_ref, delay=self.delay)
            self.kp = kp if self.kp is None else self.kp
            self.ki = ki if self.ki is None else self.ki
        if self.t_dco_ps is None:
            self.t_dco_ps = 1e12 / (self.exact_ratio * self.f_ref)
        if self.fixed_offset_ps is None:
            self.fixed_offset_ps = 2 * self.t_dco_ps + 100.0

    @property
    def int_word(self):
        return int(math.floor(self.ratio))

    @property
    def frac_word(self):
        return int(round((self.ratio - self.int_word) * 2 ** FRACTION_BITS))

    @property
    def exact_ratio(self):
        # the dither bit adds half a fraction LSB to the mean ratio
        return self.int_word + (2 * self.frac_word + 1) / 2 ** (FRACTION_BITS + 1)

    @property
    def dco_gain(self):
        """DCO periods gained per reference period for one fine LSB."""
        return self.kdco / self.f_ref


# modulator

def mash11(int_word, frac_word, cycles):
    """Moduli of a MASH 1-1 with a 16-bit fraction and a constant dither LSB."""
    size = 2 ** (FRACTION_BITS + 1)
    step = 2 * frac_word + 1
    first = second = 0
    carry_before = 0
    moduli = np.empty(cycles, dtype=np.int64)
    for k in range(cycles):
        first += step
        carry_first, first = divmod(first, size)
        second += first
        carry_second, second = divmod(second, size)
        moduli[k] = int_word + carry_first + carry_second - carry_before
        carry_before = carry_second
    return moduli


def prediction(int_word, frac_word, cycles):
    """Phase of each ckv edge against an ideal divider of exactly N.f, DCO periods."""
    size = 2 ** (FRACTION_BITS + 1)
    moduli = mash11(int_word, frac_word, cycles)
    excess = moduli * size - (int_word * size + 2 * frac_word + 1)
    units = np.concatenate([[0], np.cumsum(excess[:-1])])
    return units / size


# time model

def simulate(params, cycles):
    """Run the loop at the reference rate from its preset state.

    Returns a dict of arrays, one value per reference cycle k:
    error_ps (ckv edge after ref edge, less the prediction), prediction
    (DCO periods), count (TDC stages), residue (decoded, DCO periods) and
    fine (fine word set from window k).
    """
    p = params
    t_dco = p.t_dco_ps
    if p.modulator:
        pred = prediction(p.int_word, p.frac_word, cycles)
    else:
        pred = np.zeros(cycles)

    error = np.empty(cycles)
    count = np.empty(cycles)
    residue = np.empty(cycles)
    fine = np.empty(cycles)

    start = p.initial_error_ps / t_dco
    dco_phase = 0.0
    position = 0.0
    integral = smooth = p.fine_init
    whole, part = divmod(p.delay, 1.0)
    whole = int(whole)
    words = [p.fine_init] * (whole + 1)
    decode_gain = 1 + p.tdc_gain_error
    decode_offset = p.fixed_offset_ps + p.tdc_offset_error_ps

    for k in range(cycles):
        phase_error = start - dco_phase
        error[k] = phase_error * t_dco

        # tdc in fixed order
        window = (phase_error + pred[k]) * t_dco + p.fixed_offset_ps
        if window <= 0:
            raise ValueError(f"cycle {k}: ckv_late before ref, outside the fixed mode's range")
        if p.quantise:
            # the ring holds its place between windows, so the count error is first-order shaped
            count[k] = math.floor(position + window / p.stage_ps) - math.floor(position)
        else:
            count[k] = window / p.stage_ps
        position += window / p.stage_ps

        # decode and prediction subtract
        residue[k] = (count[k] * p.stage_ps - decode_offset) * decode_gain / t_dco - pred[k]
        if p.quantise:
            residue[k] = math.floor(residue[k] * RESIDUE_STEPS + 0.5) / RESIDUE_STEPS

        # pi filter with one pole, integral path one cycle late as in the logic
        smooth += p.a * (p.kp * residue[k] + integral - smooth)
        smooth = min(max(smooth, 0.0), FINE_MAX)
        integral = min(max(integral + p.ki * residue[k], 0.0), INTEGRAL_MAX)
        word = math.floor(smooth + 0.5) if p.quantise else smooth
        fine[k] = min(word, FINE_MAX)
        words.append(fine[k])

        # dco, each word from its delay after the window's ref edge
        before, after = words[-2 - whole], words[-1 - whole]
        offset = p.frequency_error_hz + p.kdco * (part * before + (1 - part) * after - p.fine_init)
        dco_phase += offset / p.f_ref

    return {"error_ps": error, "prediction": pred, "count": count,
            "residue": residue, "fine": fine}


def step_response_ps(params, cycles=50):
    """Residual phase error after the starting phase step, ps per reference cycle."""
    return simulate(params, cycles)["error_ps"]


# z-domain model, polynomials in 1/z

def open_loop(params):
    p = params
    whole, part = divmod(p.delay, 1.0)
    dco = np.concatenate([np.zeros(int(whole) + 1), [1 - part, part]])
    gain = (1 + p.tdc_gain_error) * p.dco_gain * p.a
    numerator = gain * np.convolve([p.kp, p.ki - p.kp], dco)
    denominator = np.convolve(np.convolve([1.0, -(1 - p.a)], [1.0, -1.0]), [1.0, -1.0])
    return numerator, denominator


def closed_loop(params):
    """Reference phase to DCO phase, H = L / (1 + L), as (numerator, denominator)."""
    numerator, denominator = open_loop(params)
    size = max(len(numerator), len(denominator))
    numerator = np.pad(numerator, (0, size - len(numerator)))
    denominator = np.pad(denominator, (0, size - len(denominator)))
    return numerator, denominator + numerator


def error_transfer(params):
    """Reference phase to residual phase error, 1 - H = 1 / (1 + L)."""
    numerator, denominator = closed_loop(params)
    return denominator - numerator, denominator


def is_stable(params):
    _, denominator = closed_loop(params)
    return bool(np.all(np.abs(np.roots(denominator)) < 1))


def response(transfer, frequency, f_ref):
    numerator, denominator = transfer
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    return np.polyval(numerator[::-1], z_inverse) / np.polyval(denominator[::-1], z_inverse)


def filter_sequence(transfer, signal):
    """Run a signal through numerator(1/z) / denominator(1/z) from a zero state."""
    numerator, denominator = (np.asarray(x, dtype=float) for x in transfer)
    numerator = numerator / denominator[0]
    denominator = denominator / denominator[0]
    output = np.zeros(len(signal))
    for k in range(len(signal)):
        total = sum(numerator[i] * signal[k - i] for i in range(min(k + 1, len(numerator))))
        total -= sum(denominator[i] * output[k - i] for i in range(1, min(k + 1, len(denominator))))
        output[k] = total
    return output


def transfer_step_ps(params, cycles=50):
    """Phase-step response of the linear loop from 1 / (1 + L), ps per cycle."""
    step = np.full(cycles, params.initial_error_ps)
    return filter_sequence(error_transfer(params), step)


def _grid(f_ref, points=1500):
    return np.geomspace(f_ref * 1e-5, f_ref / 2, points)


def peaking_db(params):
    if not is_stable(params):
        raise ValueError("closed loop is unstable")
    transfer = closed_loop(params)
    frequency = _grid(params.f_ref)
    magnitude = np.abs(response(transfer, frequency, params.f_ref))
    top = int(np.argmax(magnitude))
    low, high = frequency[max(top - 1, 0)], frequency[min(top + 1, len(frequency) - 1)]
    fine = np.linspace(low, high, 401)
    return float(20 * np.log10(np.max(np.abs(response(transfer, fine, params.f_ref)))))


def bandwidth_hz(params):
    """-3 dB frequency of the closed loop, the last crossing below Nyquist."""
    if not is_stable(params):
        raise ValueError("closed loop is unstable")
    transfer = closed_loop(params)
    level = 1 / math.sqrt(2)
    frequency = _grid(params.f_ref)
    above = np.abs(response(transfer, frequency, params.f_ref)) >= level
    if not above[0] or above[-1]:
        raise ValueError("closed loop has no -3 dB point below half the reference")
    crossing = int(np.flatnonzero(above)[-1])
    fine = np.linspace(frequency[crossing], frequency[crossing + 1], 401)
    magnitude = np.abs(response(transfer, fine, params.f_ref))
    last = int(np.flatnonzero(magnitude >= level)[-1])
    share = (magnitude[last] - level) / (magnitude[last] - magnitude[last + 1])
    return float(fine[last] + share * (fine[last + 1] - fine[last]))


def bandwidth_mhz(params):
    return bandwidth_hz(params) / 1e6


# gains for a target bandwidth

def _loop_for(kdco, f_ref, zero, a, delay, kp):
    return LoopParams(f_ref=f_ref, kdco=kdco, kp=kp, ki=kp * 2 * math.pi * zero / f_ref,
                      a=a, delay=delay)


@functools.lru_cache(maxsize=64)
def design_gains(kdco, f_ref=50e6, bandwidth=2e6, peaking_max=1.2, delay=0.5):
    """kp, ki and a that give the bandwidth with no more than the peaking.

    The pole sits at four times the bandwidth. The integral zero starts at a
    quarter of the bandwidth and is lowered until the peaking fits, and kp is
    found by bisection for each zero.
    """
    a = 1 - math.exp(-2 * math.pi * 4 * bandwidth / f_ref)
    zero = bandwidth / 4
    for _ in range(40):
        low = 0.05 * 2 * math.pi * bandwidth / kdco
        high = 4.0 * 2 * math.pi * bandwidth / kdco
        for _ in range(30):
            kp = math.sqrt(low * high)
            try:
                wide = bandwidth_hz(_loop_for(kdco, f_ref, zero, a, delay, kp)) > bandwidth
            except ValueError:
                wide = True
            if wide:
                high = kp
            else:
                low = kp
        params = _loop_for(kdco, f_ref, zero, a, delay, low)
        if peaking_db(params) <= peaking_max:
            return params.kp, params.ki, params.a
        zero *= 0.9
    raise ValueError(f"no zero gives {peaking_max} dB peaking at {bandwidth / 1e6} MHz")
