import math
from dataclasses import dataclass, replace

import numpy as np

from .logic_fixed import WIDE_WINDOWS
from .loop import FINE_MAX, MEAN_CYCLES, Loop, prediction

DISCARDED = 4
# the slope, scale and sum of the preload take three cycles, the write a fourth and the sequencer's
# close a fifth, so five windows after the samples go unfiltered and the preload takes the sixth's place
PRELOAD_WINDOW = DISCARDED + 5
# ref edges from the request's fall to the divider's release, and on to the first sample's window
RELEASE_CYCLES = 6
OPEN_CYCLES = 3
WAKE_CYCLES = RELEASE_CYCLES + OPEN_CYCLES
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

    The DCO runs before the divider is released on a ref edge, and the drift
    runs on for OPEN_CYCLES before the first window, which also sees where
    the DCO stood at the release. The loop stays open until the preload
    takes the place of window PRELOAD_WINDOW, and the next WIDE_WINDOWS
    windows are filtered with the bandwidth doubled. Returns the residual
    error of every cycle from the first window, the fine words and the band
    step taken (+1 to a faster band).
    """
    p = replace(params, fine_init=round(wake.parked * FINE_MAX),
                initial_error_ps=wake.start_error_ps, frequency_error_hz=wake.drift_hz)
    pred = prediction(p.int_word, p.frac_word, cycles) if p.modulator else np.zeros(cycles)
    loop = Loop(p)
    for _ in range(OPEN_CYCLES):
        loop.advance()
    error, fine = np.empty(cycles), np.empty(cycles)
    samples = []
    bands = 0

    for k in range(cycles):
        error[k] = loop.error_ps()
        residue, _, _, _ = loop.measure(pred[k])
        if k < DISCARDED:
            samples.append(residue)
        elif k == PRELOAD_WINDOW:
            bands = preload(loop, samples, wake)
        elif k > PRELOAD_WINDOW:
            loop.judge_lock(residue)
            doubled = k <= PRELOAD_WINDOW + WIDE_WINDOWS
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
