import os
import sys

import numpy as np

from .waveform import crossings

DATA_FILE = "divider.dat"
BITS = ("v(mod4)", "v(mod3)", "v(mod2)", "v(mod1)", "v(mod0)")
COLUMNS = ("time", "v(clk)", "v(en)") + BITS + ("v(out)", "v(out_late)", "i(vdut)")
REACH_FILE = "divider_reach.dat"
REACH_BITS = tuple(bit.replace("v(", "v(reach_") for bit in BITS)
REACH_COLUMNS = ("time", "v(reach_clk)", "v(reach_en)") + REACH_BITS + ("v(reach_out)",)
# the moduli that band search and the modulator use
REACH_MODULI = range(14, 25)

# a pulse or stop edge can follow en falling by this many clk periods at most
STOP_LATENCY_PERIODS = 3
POWER_PERIODS = 4
# the logic changes mod this long after out rises
MOD_CHANGE_WINDOW = (0.3e-9, 2e-9)
POWER_CLOCK_HZ = 1.1e9


def read_table(path, columns=COLUMNS):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.array(handle.read().split(), dtype=float)
    if not names or rows.size == 0 or rows.size % len(names) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: no data, ragged rows or values that are not finite")
    table = dict(zip(names, rows.reshape(-1, len(names)).T))
    missing = [name for name in columns if name not in table]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    if np.any(np.diff(table["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return table


def pulses(time, value, level):
    """Complete pulses as (start, width, high), one for each pair of opposite crossings."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    edges = np.concatenate([rises, falls])
    kinds = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]
    return [(edges[i], edges[i + 1] - edges[i], bool(kinds[i])) for i in range(edges.size - 1)]


def runt_threshold(steady_min, rule, clock_period):
    """Shortest width a pulse may have before it counts as a runt.

    The divider output is held to its shortest steady pulse less half a clock period.
    On clk_out the steady pulse is itself only half a period long, so there the limit
    is 90% of the shortest steady pulse.
    """
    if rule == "divider":
        return steady_min - clock_period / 2
    if rule == "clock":
        return 0.9 * steady_min
    raise ValueError(f"unknown runt rule {rule!r}")


def count_runts(widths, steady_mins, rule, clock_periods):
    widths = np.asarray(widths, float)
    steady_mins = np.asarray(steady_mins, float)
    clock_periods = np.broadcast_to(np.asarray(clock_periods, float), widths.shape)
    if widths.shape != steady_mins.shape:
        raise ValueError("one steady reference is needed for every pulse")
    if np.any(~np.isfinite(steady_mins)) or np.any(steady_mins <= 0):
        raise ValueError("a pulse has no steady reference")
    limits = np.array([runt_threshold(s, rule, p) for s, p in zip(steady_mins, clock_periods)])
    return int(np.sum(widths < limits))


def sample_word(time, bits, at, vdd):
    """Binary word on the mod pins at each time in at, MSB first; a level between 20% and 80% of vdd fails."""
    word = np.zeros(len(at), int)
    for bit in bits:
        level = np.interp(at, time, bit)
        if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise ValueError("mod pin not at a logic level when out rose")
        word = 2 * word + (level > vdd / 2)
    return word


def count_in(edges, start, stop):
    return np.searchsorted(edges, stop, side="left") - np.searchsorted(edges, start, side="left")


def local_period(clk_rises, at):
    index = np.clip(np.searchsorted(clk_rises, at), 1, clk_rises.size - 1)
    return clk_rises[index] - clk_rises[index - 1]


def late_delays(out_rises, late_rises, clk_rises):
    """out to out_late delay less two clk periods, and the number of out edges whose
    out_late edge is missing or not between the second and third clk edge after out."""
    delays, errors = [], 0
    for edge in out_rises:
        index = np.searchsorted(clk_rises, edge, side="right")
        if index < 1 or index + 2 >= clk_rises.size:
            continue
        launch, second, third = clk_rises[index - 1], clk_rises[index + 1], clk_rises[index + 2]
        late = late_rises[(late_rises > second) & (late_rises < third)]
        if late.size != 1:
            errors += 1
            continue
        delays.append(late[0] - edge - (second - launch))
    return np.array(delays), errors


def steady_minimum(out_pulses, marks, modulus, judged):
    """Shortest high and low pulse for each modulus, over periods that follow a period at the same modulus."""
    steady = {}
    for (start, width, high), mark in zip(out_pulses, marks):
        if 1 <= mark < judged.size and judged[mark] and judged[mark - 1] and modulus[mark] == modulus[mark - 1]:
            key = (int(modulus[mark]), high)
            steady[key] = min(steady.get(key, np.inf), width)
    return steady


def average_power(time, current, vdd, start, stop):
    window = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(window) < 10:
        raise ValueError("power window too short")
    t, i = time[window], current[window]
    return -vdd * np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0])


def measure(table, vdd):
    time = table["time"]
    half = vdd / 2
    clk_rises = crossings(time, table["v(clk)"], half)
    out_rises = crossings(time, table["v(out)"], half)
    late_rises = crossings(time, table["v(out_late)"], half)
    en_falls = crossings(time, table["v(en)"], half, rising=False)
    en_rises = crossings(time, table["v(en)"], half, rising=True)
    if clk_rises.size < 100 or out_rises.size < 10:
        raise ValueError("too few clk or out edges")

    # en low intervals, the last one may stay open
    lows = []
    for fall in en_falls:
        later = en_rises[en_rises > fall]
        lows.append((fall, later[0] if later.size else time[-1]))

    # the stimulus must keep the timing that the logic promises
    for bit in BITS:
        changes = np.sort(np.concatenate([crossings(time, table[bit], half, rising=True),
                                          crossings(time, table[bit], half, rising=False)]))
        changes = changes[changes > out_rises[0]]
        since = changes - out_rises[np.searchsorted(out_rises, changes) - 1]
        if np.any((since < MOD_CHANGE_WINDOW[0]) | (since > MOD_CHANGE_WINDOW[1])):
            raise ValueError(f"{bit} changed outside {MOD_CHANGE_WINDOW} s after out rose")

    # the modulus that each out edge loads
    modulus = sample_word(time, [table[bit] for bit in BITS], out_rises, vdd)
    counts = count_in(clk_rises, out_rises[:-1], out_rises[1:])
    # a period is judged unless it ends after en fell plus the stop latency and starts before the restart
    settle = [fall + STOP_LATENCY_PERIODS * local_period(clk_rises, fall) for fall, stop in lows]
    judged = np.array([not any(a < stop and b > limit for limit, (fall, stop) in zip(settle, lows))
                       for a, b in zip(out_rises[:-1], out_rises[1:])], bool)
    modulus_errors = int(np.sum(counts[judged] != modulus[:-1][judged]))

    # every restart must be followed by judged periods
    for fall, stop in lows:
        after = out_rises[out_rises > stop]
        if stop < time[-1] and after.size < 4:
            raise ValueError("divider did not restart after en rose")

    # pulses belong to the period of the last out edge at or before them
    out_pulses = pulses(time, table["v(out)"], half)
    marks = np.searchsorted(out_rises, [pulse[0] for pulse in out_pulses], side="right") - 1
    steady = steady_minimum(out_pulses, marks, modulus, judged)

    widths, references, clock_periods = [], [], []
    stray = 0
    for (start, width, high), mark in zip(out_pulses, marks):
        if mark < 0:
            continue
        # no high pulse may start once a stop has settled
        if high and any(limit < start < stop for limit, (fall, stop) in zip(settle, lows)):
            stray += 1
            continue
        widths.append(width)
        references.append(steady.get((int(modulus[mark]), high), np.nan))
        clock_periods.append(local_period(clk_rises, start))
    runts = count_runts(widths, references, "divider", clock_periods) + stray

    delays, late_errors = late_delays(out_rises, late_rises, clk_rises)
    if delays.size == 0:
        raise ValueError("no out_late edges")

    # power over the last whole periods at 1.1 GHz
    if out_rises.size < POWER_PERIODS + 1:
        raise ValueError("too few periods for the power window")
    start, stop = out_rises[-POWER_PERIODS - 1], out_rises[-1]
    if lows and start < lows[-1][1]:
        raise ValueError("power window overlaps a stop")
    clock = 1 / np.median(np.diff(clk_rises[(clk_rises > start) & (clk_rises < stop)]))
    if abs(clock / POWER_CLOCK_HZ - 1) > 0.01:
        raise ValueError(f"power window clocked at {clock / 1e9:.3f} GHz")
    power = average_power(time, table["i(vdut)"], vdd, start, stop)

    return {
        "modulus_errors": modulus_errors,
        "runt_pulses": runts,
        "periods_checked": int(np.sum(judged)),
        "late_delay_ps": float(np.mean(delays) * 1e12),
        "late_errors": late_errors,
        "power_mw": float(power * 1e3),
    }


def measure_reach(table, vdd):
    """Periods that differ from their modulus while the dco clocks the divider, and the clock frequency."""
    time = table["time"]
    half = vdd / 2
    clk_rises = crossings(time, table["v(reach_clk)"], half)
    out_rises = crossings(time, table["v(reach_out)"], half)
    enable = table["v(reach_en)"]
    en_rises = crossings(time, enable, half, rising=True)
    if enable[0] > half:
        start = time[0]
    elif en_rises.size:
        start = en_rises[0]
    else:
        raise ValueError("the divider clocked by the dco was never enabled")
    en_falls = crossings(time, enable, half, rising=False)
    en_falls = en_falls[en_falls > start]
    stop = en_falls[0] if en_falls.size else time[-1]

    edges = out_rises[(out_rises > start) & (out_rises < stop)]
    if edges.size < len(REACH_MODULI) + 1:
        raise ValueError(f"only {edges.size} divider periods from the dco")
    modulus = sample_word(time, [table[bit] for bit in REACH_BITS], edges, vdd)
    missing = sorted(set(REACH_MODULI) - set(modulus[:-1].tolist()))
    if missing:
        raise ValueError(f"moduli {missing} were not run from the dco")
    counts = count_in(clk_rises, edges[:-1], edges[1:])
    inside = clk_rises[(clk_rises > edges[0]) & (clk_rises < edges[-1])]
    return {
        "reach_errors": int(np.sum(counts != modulus[:-1])),
        "reach_periods": int(counts.size),
        "reach_ghz": float(1 / np.median(np.diff(inside)) / 1e9),
    }


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = measure(read_table(os.path.join(folder, DATA_FILE)), vdd)
    reach = measure_reach(read_table(os.path.join(folder, REACH_FILE), REACH_COLUMNS), vdd)

    # the row holds the divider to its modulus wherever band search can drive it
    print(f"modulus_errors = {figures['modulus_errors'] + reach['reach_errors']}")
    print(f"reach_errors = {reach['reach_errors']}")
    print(f"reach_periods = {reach['reach_periods']}")
    print(f"reach_ghz = {reach['reach_ghz']:.3f}")
    print(f"runt_pulses = {figures['runt_pulses']}")
    print(f"periods_checked = {figures['periods_checked']}")
    print(f"late_errors = {figures['late_errors']}")
    print(f"late_delay_ps = {figures['late_delay_ps']:.1f}")
    print(f"power_mw = {figures['power_mw']:.3f}")


if __name__ == "__main__":
    sys.exit(main())
