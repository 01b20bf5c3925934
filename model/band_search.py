import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import blocks
from .calibration import LOGIC_DELAY, loaded_codes, loaded_gains, window_cycles, worst_bandwidth_peaking
from .logic_fixed import FINE_GAIN_WINDOW, FINE_MAX, LOCAL_SPAN, LOCAL_WINDOW, SEARCH_WINDOW
from .loop import LoopParams

F_REF = 50e6
MID_CODE = 512
GAIN_CODES = (256, 768)
# lsb either side of the lock code in the fine word's step response
STEP_CODES = 48
STEP_NS = 60.0
ENABLE_NS = 1.03
TDC_GAIN_ERROR = 0.03
# the gain pair's counts at the same phase, and one edge apart either way
GAIN_PHASES = ((0.5, 0.5), (0.0, 0.999), (0.999, 0.0))


# periods that a point is measured over, by the window whose count it gives; the local pair's
# difference is 3% of the frequency and sets the loop gain
PERIODS = {SEARCH_WINDOW: 4, FINE_GAIN_WINDOW: 8, LOCAL_WINDOW: 16}
# no band runs slower than 0.35 GHz at mid code, and no fine code 15% below its band's mid code
SLOWEST_HZ = 0.35e9
FINE_SPREAD = 1.15


class Unmeasured(Exception):
    """Band search needs the DCO at a point that has no measurement yet, or none over enough periods."""

    def __init__(self, band, code, periods=max(PERIODS.values())):
        super().__init__(f"band {band} code {code}")
        self.point = (band, code)
        self.periods = periods


@dataclass(frozen=True)
class Outcome:
    """What band search loads, or the flag it raises."""
    band: int
    flag: str = ""
    fine: int = None
    difference: int = None
    proportional: int = None
    integral: int = None
    band_step: int = None
    local_low: int = None


def word_of(ratio):
    """Integer and fractional words of N.f, the fraction in 2^-16."""
    int_word = int(math.floor(ratio))
    return int_word, int(round((ratio - int_word) * 2 ** 16))


def counter(frequency, int_word, gain_phases=(0.5, 0.5), f_ref=F_REF):
    """Counts of a DCO given as frequency(band, code) in Hz, the loop's gain pair at its own phases."""
    def count(band, code, window, role="search"):
        phase = {"low": gain_phases[0], "high": gain_phases[1]}.get(role, 0.5)
        return window_cycles(frequency(band, code), int_word, window, phase, f_ref)
    return count


def centred(code):
    """Lower end of the local span about a fine word, inside the fine range."""
    return min(max(code - LOCAL_SPAN // 2, 0), FINE_MAX - LOCAL_SPAN)


def search(ratio, count):
    """Band search as the logic runs it, on counts given as count(band, code, window, role).

    Each count is the DCO cycles that the logic reads from one window, ckv
    edges times N; role is "low" or "high" for the pair that sets the loop's
    gain and "search" for the rest.
    """
    int_word, frac_word = word_of(ratio)
    ratio_word = (int_word << 16) | frac_word
    target = ratio_word << 8

    # successive approximation: keep a band bit while the band runs at or above N.f
    band, kept = 32, 0
    for bit in range(5, -1, -1):
        fast = count(band, MID_CODE, SEARCH_WINDOW) << 16 >= target
        if fast:
            kept = band
        band = band if fast else kept
        if bit:
            band |= 1 << (bit - 1)

    # the band found or the next slower one, whichever is nearer N.f at mid code
    near = count(band, MID_CODE, SEARCH_WINDOW)
    following = 0
    if band != 63:
        following = count(band + 1, MID_CODE, SEARCH_WINDOW)
        if abs((near << 16) - target) > abs((following << 16) - target):
            band += 1

    # secant from codes 256 and 768 for the band step and the first fine word
    low = count(band, GAIN_CODES[0], FINE_GAIN_WINDOW)
    high = count(band, GAIN_CODES[1], FINE_GAIN_WINDOW)
    difference = high - low
    if high <= low or not 512 <= difference <= 65535:
        return Outcome(band, "fine gain out of range")
    band_step = None
    if following:
        band_step = min((max(near - following, 0) << 13) // difference, 1023)
    offset = ratio_word - (low << 4)
    quotient = (abs(offset) << 5) // difference
    if quotient > (GAIN_CODES[0] if offset < 0 else FINE_MAX - GAIN_CODES[0]):
        return Outcome(band, "out of range", band_step=band_step)
    first = GAIN_CODES[0] - quotient if offset < 0 else GAIN_CODES[0] + quotient

    # the gain over the local span about the first fine word, which the loop gains follow
    local_low = centred(first)
    low = count(band, local_low, LOCAL_WINDOW, "low")
    high = count(band, local_low + LOCAL_SPAN, LOCAL_WINDOW, "high")
    difference = high - low
    if high <= low or not 512 <= difference <= 65535:
        return Outcome(band, "fine gain out of range", band_step=band_step, local_low=local_low)
    proportional, integral = loaded_codes(difference, f_ref=F_REF)
    offset = ratio_word - (low << 3)
    quotient = (abs(offset) << 5) // difference
    if quotient > (local_low if offset < 0 else FINE_MAX - local_low):
        return Outcome(band, "out of range", None, difference, proportional, integral, band_step, local_low)
    fine = local_low - quotient if offset < 0 else local_low + quotient
    return Outcome(band, "", fine, difference, proportional, integral, band_step, local_low)


# measured points, one "band code periods hz" line each; a later line of a point replaces it

def read_points(path, with_periods=False):
    points = {}
    if not Path(path).exists():
        return points
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                band, code, periods, hz = int(fields[0]), int(fields[1]), int(fields[2]), float(fields[3])
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: not a point in '{line.strip()}'") from None
            if len(fields) != 4 or not 0 <= band <= 63 or not 0 <= code <= FINE_MAX or periods < 1 or not hz > 0:
                raise ValueError(f"{path}:{number}: not a point in '{line.strip()}'")
            points[band, code] = (hz, periods) if with_periods else hz
    return points


def lookup(points):
    def frequency(band, code):
        if (band, code) not in points:
            raise Unmeasured(band, code)
        return points[band, code]
    return frequency


def measured_counter(points, int_word, gain_phases):
    """Counts from measured points, each over at least the periods that its window needs."""
    def frequency(band, code):
        return points[band, code][0]

    count = counter(frequency, int_word, gain_phases)

    def measured(band, code, window, role="search"):
        periods = PERIODS[window]
        if (band, code) not in points or points[band, code][1] < periods:
            raise Unmeasured(band, code, periods)
        return count(band, code, window, role)
    return measured


def period_bound(points, band, code):
    """Longest DCO period, in s, that a point can have, from the points measured so far."""
    if code != MID_CODE and (band, MID_CODE) in points:
        return FINE_SPREAD / points[band, MID_CODE][0]
    slower = [points[b, MID_CODE][0] for b in range(band + 1, 64) if (b, MID_CODE) in points]
    if code == MID_CODE and slower:
        return 1.02 / max(slower)
    return 1 / SLOWEST_HZ


def lock_code(points, band, ratio, f_ref=F_REF):
    """Fine code at which the band runs at N.f, from the band's measured points."""
    codes = sorted(code for b, code in points if b == band)
    if len(codes) < 3:
        raise ValueError(f"band {band} has {len(codes)} measured codes, and three are needed")
    hz = np.array([points[band, code] for code in codes])
    if np.any(np.diff(hz) <= 0):
        raise ValueError(f"the frequency does not rise with the fine code in band {band}")
    fit = np.polyfit(codes, hz, 2)
    roots = np.roots(fit - np.array([0, 0, exact_ratio(ratio) * f_ref]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0 <= r.real <= FINE_MAX]
    if not real:
        raise ValueError(f"band {band} does not reach N.f {ratio} inside the fine range")
    return min(real, key=lambda r: abs(r - MID_CODE))


def exact_ratio(ratio):
    int_word, frac_word = word_of(ratio)
    return int_word + (2 * frac_word + 1) / 2 ** 17


def step_span(code):
    low = min(max(int(round(code)) - STEP_CODES, 0), FINE_MAX - 2 * STEP_CODES)
    return low, low + 2 * STEP_CODES


def plan(points, words):
    """Points still to measure with their periods, or each word's outcome.

    points maps (band, code) to (hz, periods).
    """
    needed, found = {}, []
    for ratio in words:
        try:
            outcomes = [search(ratio, measured_counter(points, word_of(ratio)[0], phases))
                        for phases in GAIN_PHASES]
        except Unmeasured as missing:
            needed[missing.point] = max(needed.get(missing.point, 0), missing.periods)
            continue
        found.append((ratio, outcomes))
    return needed, found


def loop_cases(ratio, outcomes, step, f_ref=F_REF):
    """Loops with the gains band search loads, on the DCO's own response at the lock code."""
    start, pole, lag, before, after = step["fit"]
    kdco = (after - before) / (step["high"] - step["low"])
    base = LoopParams(f_ref=f_ref, ratio=ratio, kdco=kdco, delay=LOGIC_DELAY + lag * 1e-9 * f_ref,
                      fine_pole_ns=pole, kp=1.0, ki=1.0)
    cases = []
    for outcome in outcomes:
        kp, ki, a = loaded_gains(outcome.difference, f_ref)
        for error in (-TDC_GAIN_ERROR, TDC_GAIN_ERROR):
            cases.append(replace(base, kp=kp, ki=ki, a=a, tdc_gain_error=error))
    return kdco, cases


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.band_search")
    parser.add_argument("action", choices=["plan", "figures"])
    parser.add_argument("points", help="measured DCO points, band code hz a line")
    parser.add_argument("words", nargs="+", type=float, help="N.f")
    parser.add_argument("--steps", help="folder of step_WORD_edges.txt, for figures")
    args = parser.parse_args(argv)
    try:
        measured = read_points(args.points, with_periods=True)
        points = {point: hz for point, (hz, _) in measured.items()}
        needed, found = plan(measured, args.words)
        if args.action == "plan":
            for (band, code), periods in needed.items():
                bound_ps = period_bound(measured, band, code) * 1e12
                print(f"need {band} {code} {periods} {bound_ps:.0f}")
            if needed:
                return 0
            for ratio, outcomes in found:
                outcome = outcomes[0]
                if outcome.flag:
                    print(f"word {ratio} band {outcome.band} flag {outcome.flag.replace(' ', '_')}")
                    continue
                low, high = step_span(lock_code(points, outcome.band, ratio))
                print(f"word {ratio} band {outcome.band} fine {outcome.fine} step {low} {high}")
            return 0

        if needed:
            raise ValueError(f"{len(needed)} points are still unmeasured")
        if not args.steps:
            raise ValueError("figures needs --steps")
        every, reached = [], 0
        for ratio, outcomes in found:
            outcome = outcomes[0]
            if outcome.flag:
                print(f"note: N.f {ratio} is not reached: band search ends in band {outcome.band} "
                      f"with its flag '{outcome.flag}', so the loop does not close there")
                continue
            code = lock_code(points, outcome.band, ratio)
            low, high = step_span(code)
            edges = blocks.read_edges(Path(args.steps) / f"step_{ratio}_edges.txt")
            step = {"low": low, "high": high, "fit": blocks.fine_step(edges, ENABLE_NS, STEP_NS + 0.03)}
            kdco, cases = loop_cases(ratio, outcomes, step)
            bandwidth, peaking = worst_bandwidth_peaking(cases)
            name = f"{ratio:g}".replace(".", "_")
            print(f"band_{name} = {outcome.band}")
            print(f"fine_{name} = {outcome.fine}")
            print(f"lock_code_{name} = {code:.1f}")
            print(f"fine_gain_count_{name} = {outcome.difference}")
            print(f"proportional_code_{name} = {outcome.proportional}")
            print(f"integral_code_{name} = {outcome.integral}")
            print(f"local_khz_per_lsb_{name} = {kdco / 1e3:.2f}")
            print(f"fine_lag_ns_{name} = {step['fit'][2]:.3f}")
            print(f"fine_pole_ns_{name} = {step['fit'][1]:.3f}")
            print(f"bandwidth_mhz_{name} = {bandwidth:.4f}")
            print(f"peaking_db_{name} = {peaking:.3f}")
            every.extend(cases)
            reached += 1
        if not reached:
            raise ValueError("no word is reached")
        bandwidth, peaking = worst_bandwidth_peaking(every)
        print(f"bandwidth_mhz = {bandwidth:.4f}")
        print(f"peaking_db = {peaking:.3f}")
    except (OSError, ValueError) as error:
        print(f"model.band_search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
