import os
import sys

import numpy as np

WAVE_FILE = "outbuf_wave.txt"
COLUMNS = ("out", "en", "supply", "current")
SKIP_PERIODS = 2
MIN_STEADY_PERIODS = 10
RUNT_SHARE = 0.9
GATE_LATENCY_PERIODS = 3


class WaveError(ValueError):
    pass


def read_wave(path):
    """Read the buffer's ngspice wrdata file.

    Each line holds four (time, value) pairs, in this order: out, en, the
    buffer's supply voltage and the current of its supply source (negative
    while it delivers power).
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror or error}") from None
    except ValueError as error:
        raise WaveError(f"{path}: unreadable line ({error})") from None

    if table.shape[0] < 3 or table.shape[1] != 2 * len(COLUMNS):
        raise WaveError(f"{path}: expected 8 columns and several rows, found {table.shape[1]} x {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: values are not finite")
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise WaveError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")

    # ngspice can write two points at one printed time around a breakpoint, so keep the later one
    keep = np.append(np.diff(time) > 0, True)
    table, time = table[keep], time[keep]

    wave = {"time": time}
    for index, name in enumerate(COLUMNS):
        wave[name] = table[:, 2 * index + 1]
    return wave


def crossings(time, signal, level):
    """Times and directions (+1 rising, -1 falling) at which signal crosses level."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    left = signal[index] - level[index]
    right = signal[index + 1] - level[index + 1]
    share = left / (left - right)
    when = time[index] + share * (time[index + 1] - time[index])
    direction = np.where(above[index + 1], 1, -1)
    return when, direction


def pulses(when, direction):
    """Complete pulses between successive crossings as (start, width, level) rows, level 1 for high."""
    return [(start, stop - start, 1 if rising > 0 else 0)
            for start, stop, rising in zip(when[:-1], when[1:], direction[:-1])]


def edge_times(time, signal, supply, start, stop):
    """20-80% rise and fall times of every edge between start and stop."""
    middle, middle_dir = crossings(time, signal, 0.5 * supply)
    low, low_dir = crossings(time, signal, 0.2 * supply)
    high, high_dir = crossings(time, signal, 0.8 * supply)
    rises, falls = [], []
    for when, rising in zip(middle, middle_dir):
        if not start <= when <= stop:
            continue
        if rising > 0:
            before, after = low[(low < when) & (low_dir > 0)], high[(high > when) & (high_dir > 0)]
            target = rises
        else:
            before, after = high[(high < when) & (high_dir < 0)], low[(low > when) & (low_dir < 0)]
            target = falls
        if len(before) and len(after):
            target.append(after[0] - before[-1])
    return np.array(rises), np.array(falls)


def glitches(time, signal, supply, start):
    """Excursions past 20% or 80% of the supply that turn back without crossing the middle."""
    events = []
    for share in (0.2, 0.5, 0.8):
        when, direction = crossings(time, signal, share * supply)
        events += [(w, share, d) for w, d in zip(when, direction) if w >= start]
    events.sort()
    count = 0
    for (_, share, direction), (_, next_share, next_direction) in zip(events[:-1], events[1:]):
        if share == next_share == 0.2 and direction > 0 > next_direction:
            count += 1
        if share == next_share == 0.8 and direction < 0 < next_direction:
            count += 1
    return count


def measure(wave):
    time, out, en, supply = wave["time"], wave["out"], wave["en"], wave["supply"]
    half = 0.5 * supply

    enable_when, enable_dir = crossings(time, en, half)
    if not np.any(enable_dir < 0):
        raise WaveError("en never falls, so there is no gated part")
    gate_start = enable_when[enable_dir < 0][0]

    when, direction = crossings(time, out, half)
    rises = when[direction > 0]
    steady_rises = rises[rises < gate_start][SKIP_PERIODS:]
    if len(steady_rises) < MIN_STEADY_PERIODS + 1:
        raise WaveError(f"only {max(len(steady_rises) - 1, 0)} steady periods of out before en falls")
    first, last = steady_rises[0], steady_rises[-1]
    periods = len(steady_rises) - 1

    steady = [row for row in pulses(when, direction) if first <= row[0] and row[0] + row[1] <= last]
    high = sum(width for _, width, level in steady if level == 1)
    shortest = min(width for _, width, _ in steady)

    rise, fall = edge_times(time, out, supply, first, last)
    if not len(rise) or not len(fall):
        raise WaveError("no complete 20-80% edge in the steady part")

    threshold = RUNT_SHARE * shortest
    gated = [row for row in pulses(when, direction) if row[0] >= gate_start]
    runts = sum(1 for _, width, _ in gated if width < threshold) + glitches(time, out, supply, gate_start)

    period = (last - first) / periods
    long_lows = [start for start, width, level in pulses(when, direction) if level == 0 and width > period]
    falls, rises_en = enable_when[enable_dir < 0], enable_when[enable_dir > 0]
    missed = 0
    for off in falls:
        on = rises_en[rises_en > off]
        if not len(on) or on[0] + (GATE_LATENCY_PERIODS + 1) * period > time[-1]:
            break
        if not any(off < start < on[0] + GATE_LATENCY_PERIODS * period for start in long_lows):
            missed += 1

    window = (time >= first) & (time <= last)
    power = -wave["supply"][window] * wave["current"][window]
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(time[window]))

    return {
        "edge_ps": 1e12 * max(rise.max(), fall.max()),
        "duty_pct": 100.0 * high / (last - first),
        "runt_pulses": runts,
        "power_mw": 1e3 * energy / (last - first),
        "missed_gates": missed,
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], WAVE_FILE)
    else:
        print("give the wave file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(read_wave(path))
    except WaveError as error:
        print(f"outbuf: {error}", file=sys.stderr)
        return 1
    print(f"edge_ps = {figures['edge_ps']:.1f}")
    print(f"duty_pct = {figures['duty_pct']:.2f}")
    print(f"runt_pulses = {figures['runt_pulses']}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"missed_gates = {figures['missed_gates']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
