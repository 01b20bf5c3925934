import math
from dataclasses import dataclass, replace

import numpy as np

from .loop import FINE_MAX, MEAN_CYCLES, Loop, prediction

DISCARDED = 4
# request synchroniser, DCO start, divider release, settle, and the window that only sets the position
WAKE_CYCLES = 7
WIDE_NS = 500.0
PARKED = (0.1, 0.9)
LIMIT_PS = 30.0


@dataclass(frozen=True)
class Wake:
    """What the DCO does while asleep and how the logic wakes it."""
    drift_hz: float                   # DCO frequency after the drift less before, at the held codes
    start_error_ps: float             # ckv late at the first window, set by where the DCO stood at release
    band_step_hz: float               # one band step, Hz
    measured_band_step_codes: float   # the same step as band search measured it, fine LSB
    measured_kdco: float              # fine gain as the logic holds it, Hz per LSB
    parked: float = 0.5               # held fine word as a share of its range


def relock_time_ns(error_ps, f_ref, limit_ps=LIMIT_PS, offset_cycles=0):
    """Time from wake until the mean |error| over the next 16 cycles stays under the limit."""
    error = np.abs(np.asarray(error_ps, dtype=float))
    if len(error) < MEAN_CYCLES:
        raise ValueError("relock run shorter than one mean")
    means = np.convolve(error, np.ones(MEAN_CYCLES) / MEAN_CYCLES, mode="valid")
    above = np.flatnonzero(means >= limit_ps)
    if len(above) and above[-1] == len(means) - 1:
        return math.inf
    first = 0 if not len(above) else above[-1] + 1
    return (first + offset_cycles) * 1e9 / f_ref


def run_wake(params, wake, cycles=200):
    """The standby controller's wake: four discarded samples, preload, doubled bandwidth.

    The DCO runs before the divider is released on a ref edge, so the first
    window sees the drift and where the DCO stood at the release. The window
    after the fourth sample is not filtered while the preload is written.
    Returns the residual error of every cycle from the first window, the
    fine words and the band step taken (+1 to a faster band).
    """
    p = replace(params, fine_init=round(wake.parked * FINE_MAX),
                initial_error_ps=wake.start_error_ps, frequency_error_hz=wake.drift_hz)
    pred = prediction(p.int_word, p.frac_word, cycles) if p.modulator else np.zeros(cycles)
    loop = Loop(p)
    error, fine = np.empty(cycles), np.empty(cycles)
    samples = []
    wide = int(round(WIDE_NS * 1e-9 * p.f_ref))
    bands = 0

    for k in range(cycles):
        error[k] = loop.error_ps()
        residue, _, _, _ = loop.measure(pred[k])
        if k < DISCARDED:
            samples.append(residue)
        elif k == DISCARDED:
            bands = preload(loop, samples, wake)
        else:
            loop.judge_lock(residue)
            doubled = k <= DISCARDED + wide
            loop.filter(residue, *((2.0, 4.0) if doubled else (1.0, 1.0)))
        loop.advance()
        fine[k] = loop.fine
    return error, fine, bands


def preload(loop, samples, wake):
    """Frequency from the phase slope of the discarded samples into the integrator, and a band step."""
    first, second, third, fourth = samples
    slope = (third + fourth - first - second) / 4
    target = loop.integral + slope * loop.p.f_ref / wake.measured_kdco
    step = 0
    if target > 0.9 * FINE_MAX:
        step = 1
    elif target < 0.1 * FINE_MAX:
        step = -1
    target -= step * wake.measured_band_step_codes
    loop.offset_hz += step * wake.band_step_hz
    loop.preset_word(min(max(target, 0.0), FINE_MAX))
    return step
