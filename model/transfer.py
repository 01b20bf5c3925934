import functools
import math

import numpy as np
from scipy import signal


def dco_taps(params, tolerance=1e-9, longest=200):
    """DCO phase gained per cycle for a fine word change, as taps q[m] in 1/z.

    A word set from window k reaches the DCO `delay` reference periods after
    that window's ref edge and moves the frequency with the fine word's own
    pole tau, f(t) = kdco (1 - exp(-(t - t0) / tau)). With
    g(t) = t - tau (1 - exp(-t / tau)) for t > 0, the phase gained from edge m
    to edge m + 1 after a unit step is s[m] = kdco (g((m + 1) T - t0) - g(m T - t0)),
    and q[m] = s[m] - s[m - 1]. The DCO phase then follows
    phi[k + 1] = phi[k] + sum_m q[m] v[k - m], in DCO periods.
    """
    period = 1 / params.f_ref
    start = params.delay * period
    tau = params.fine_pole_ns * 1e-9

    def g(t):
        t = np.maximum(np.asarray(t, dtype=float), 0.0)
        if tau <= 0:
            return t
        return t - tau * (1 - np.exp(-t / tau))

    m = np.arange(longest + 1)
    gained = params.kdco * (g((m + 1) * period - start) - g(m * period - start))
    taps = np.diff(gained, prepend=0.0)
    settled = np.flatnonzero(np.abs(taps) > tolerance * params.kdco * period)
    return taps[: settled[-1] + 1]


# z-domain model, polynomials in 1/z

def open_loop(params):
    """Open-loop gain L(z) as (numerator, denominator) in 1/z.

    L(z) = (1 + e_tdc) a (kp + ki z^-1 / (1 - z^-1)) / (1 - (1 - a) z^-1)
           * z^-1 Q(z) / (1 - z^-1)
    with e_tdc the decode's gain error, a the filter pole, kp and ki in fine
    LSB per DCO period of residue, and Q(z) the DCO taps in DCO periods per
    LSB. The integral path acts one cycle after the proportional path, as in
    the logic.
    """
    p = params
    dco = np.concatenate([[0.0], dco_taps(p)])
    gain = (1 + p.tdc_gain_error) * p.a
    numerator = gain * np.convolve([p.kp, p.ki - p.kp], dco)
    denominator = np.convolve(np.convolve([1.0, -(1 - p.a)], [1.0, -1.0]), [1.0, -1.0])
    return numerator, denominator


def _padded(numerator, denominator):
    size = max(len(numerator), len(denominator))
    return np.pad(numerator, (0, size - len(numerator))), np.pad(denominator, (0, size - len(denominator)))


def closed_loop(params):
    """Reference phase to DCO phase, H = L / (1 + L)."""
    numerator, denominator = _padded(*open_loop(params))
    return numerator, denominator + numerator


def error_transfer(params):
    """Reference phase to residual phase error, 1 - H = 1 / (1 + L)."""
    numerator, denominator = closed_loop(params)
    return denominator - numerator, denominator


def fine_transfer(params):
    """Fine word error (LSB) to DCO phase (DCO periods), z^-1 Q / (1 - z^-1) / (1 + L)."""
    dco = np.concatenate([[0.0], dco_taps(params)])
    numerator, denominator = _padded(*open_loop(params))
    _, accumulator = _padded(dco, [1.0, -1.0])
    return np.convolve(dco, denominator), np.convolve(accumulator, denominator + numerator)


def is_stable(params):
    _, denominator = closed_loop(params)
    return bool(np.all(np.abs(np.roots(np.trim_zeros(denominator, "b"))) < 1))


def response(transfer, frequency, f_ref):
    numerator, denominator = transfer
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    return np.polyval(numerator[::-1], z_inverse) / np.polyval(denominator[::-1], z_inverse)


def filter_sequence(transfer, sequence):
    """Run a sequence through numerator(1/z) / denominator(1/z) from a zero state."""
    numerator, denominator = (np.asarray(x, dtype=float) for x in transfer)
    return signal.lfilter(numerator, denominator, np.asarray(sequence, dtype=float))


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

@functools.lru_cache(maxsize=64)
def design_gains(kdco, f_ref=50e6, bandwidth=2e6, peaking_max=1.2, delay=0.5, fine_pole_ns=0.0,
                 pole=None):
    """kp, ki and a that give the bandwidth with no more than the peaking.

    The pole sits at four times the bandwidth unless `pole` gives a. The
    integral zero starts at a quarter of the bandwidth and is lowered until
    the peaking fits, and kp is found by bisection for each zero.
    """
    from .loop import LoopParams

    def loop_for(zero, kp):
        return LoopParams(f_ref=f_ref, kdco=kdco, kp=kp, ki=kp * 2 * math.pi * zero / f_ref,
                          a=a, delay=delay, fine_pole_ns=fine_pole_ns)

    a = 1 - math.exp(-2 * math.pi * 4 * bandwidth / f_ref) if pole is None else pole
    zero = bandwidth / 4
    for _ in range(40):
        low = 0.05 * 2 * math.pi * bandwidth / kdco
        high = 4.0 * 2 * math.pi * bandwidth / kdco
        for _ in range(30):
            kp = math.sqrt(low * high)
            try:
                wide = bandwidth_hz(loop_for(zero, kp)) > bandwidth
            except ValueError:
                wide = True
            if wide:
                high = kp
            else:
                low = kp
        params = loop_for(zero, low)
        if peaking_db(params) <= peaking_max:
            return params.kp, params.ki, params.a
        zero *= 0.9
    raise ValueError(f"no zero gives {peaking_max} dB peaking at {bandwidth / 1e6} MHz")
