import os
import sys
from typing import NamedTuple

import numpy as np

from .waveform import crossings

STAGES = 9
POSITIONS = 2 * STAGES
LAPS = 32
WRAP = POSITIONS * LAPS
RESET_PATTERN = (0, 1, 0, 1, 0, 1, 0, 1, 0)

READS_FILE = "tdc_reads.txt"
EDGES_FILE = "tdc_edges.txt"
LAP_COLUMNS = tuple(f"v(lap{k})" for k in (4, 3, 2, 1, 0))
PHASE_COLUMNS = tuple(f"v(ph{i})" for i in range(STAGES - 1, -1, -1))
READ_COLUMNS = ("time",) + LAP_COLUMNS + PHASE_COLUMNS + ("v(sign)",)

# bench timing, on the 0.25 ns grid of the linearized outputs
GRID = 0.25e-9
RESET_START = 1e-9
RESET_END = 4e-9
FIRST_WINDOW = 8e-9
SETTLE = 5e-9
LEAD = 3e-9
PULSE = 1e-9
EDGE = 60e-12
LOGIC_HIGH = 1.8


class Window(NamedTuple):
    start: float
    delay: float
    mode: str
    group: str
    read: float
    realign: bool = False
    trim: int = 4


def on_grid(time):
    return round(np.ceil(time / GRID - 1e-6) * GRID, 15)


VERNIER_DELAYS = (0.0, 2e-12, -2e-12, 5e-12, -5e-12, 10e-12, -10e-12)
VERNIER_REPEATS = 3
SIGNED_DELAYS = (0.2e-9, 0.5e-9, 1e-9, 2e-9, 4e-9, 6e-9, 8e-9, 9e-9)
ODD_DELAYS = (0.3e-9, 0.8e-9, 1.3e-9)
TRIM_DELAY = 0.25e-9
MASH_RATIO = 20.1
MASH_CYCLES = 12
DCO_PERIOD = 1e-9
MASH_RESIDUE = 3e-12
VERNIER_WINDOW = 40e-12


def mash_phases(ratio=MASH_RATIO, cycles=MASH_CYCLES, period=DCO_PERIOD):
    """ckv less ref at each reference edge for a MASH 1-1 divider locked at the given ratio."""
    integer = int(ratio)
    fraction = ratio - integer
    first = second = 0.0
    carry_before = 0
    elapsed = 0
    phases = []
    for cycle in range(cycles):
        phases.append((elapsed - cycle * ratio) * period)
        first += fraction
        carry_first = int(first)
        first -= carry_first
        second += first
        carry_second = int(second)
        second -= carry_second
        elapsed += integer + carry_first + carry_second - carry_before
        carry_before = carry_second
    return phases


def plan():
    """Bench windows as (mode, group, delays, trim); the delay is ckv (or ckv_late) less ref."""
    groups = [("fixed", "bad_start", [2.0e-9] * 4, 4),
              ("fixed", "fixed_short", [1.0e-9] * 4, 4),
              ("fixed", "fixed_long", [4.0e-9] * 4, 4)]
    for delay in ODD_DELAYS:
        groups.append(("signed", f"odd_{delay * 1e9:g}", [delay, -delay] * 2, 4))
    for delay in SIGNED_DELAYS:
        groups.append(("signed", f"range_{delay * 1e9:g}", [delay, -delay] * 2, 4))
    for code in range(8):
        groups.append(("vernier", f"trim_{code}", [TRIM_DELAY], code))
    for delay in VERNIER_DELAYS:
        groups.append(("vernier", f"vernier_{delay * 1e12:+g}", [delay] * VERNIER_REPEATS, 4))
    for cycle, phase in enumerate(mash_phases()):
        delay = phase + MASH_RESIDUE
        if abs(delay) < VERNIER_WINDOW:
            groups.append(("vernier", "mash_vernier", [delay], 4))
        else:
            groups.append(("fixed", "mash_fixed", [delay + 2 * DCO_PERIOD], 4))
    return groups


def schedule(groups=None):
    groups = plan() if groups is None else groups
    windows = []
    start = FIRST_WINDOW
    previous = "fixed"
    for mode, group, delays, trim in groups:
        for delay in delays:
            start += max(-delay, 0.0)
            last = start + max(delay, 0.0)
            read = on_grid(last + SETTLE)
            # a trim window ends on the time-out and leaves the rings apart, like a plain window
            realign = mode == "vernier" and (previous != "vernier" or group.startswith("trim_")
                                             or windows[-1].group.startswith("trim_"))
            windows.append(Window(start, delay, mode, group, read, realign, trim))
            start = read + LEAD
            previous = mode
    return windows


def _pwl(points):
    text = " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in points)
    return f"pwl({text})"


def _pulses(edges, width=PULSE):
    """edges: rising times, or (rising, falling) pairs"""
    points = [(0.0, 0.0)]
    for edge in sorted(edges):
        rise, fall = edge if isinstance(edge, tuple) else (edge, edge + width)
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, LOGIC_HIGH),
                   (fall - EDGE / 2, LOGIC_HIGH), (fall + EDGE / 2, 0.0)]
    return points


def _levels(changes, initial):
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value != level:
            points += [(time - EDGE / 2, level), (time + EDGE / 2, value)]
            level = value
    return points


def stimulus(windows):
    # ref stays high until 1 ns before the read, as a Vernier window ends at the latest when ref falls
    ref = [(w.start, w.read - 1e-9) for w in windows]
    ckv = [w.start + w.delay for w in windows if w.mode != "fixed"]
    ckv_late = [w.start + w.delay for w in windows if w.mode == "fixed"]
    fixed = [(w.start - LEAD / 2, LOGIC_HIGH if w.mode == "fixed" else 0.0) for w in windows]
    vmode = [(w.start - LEAD / 2, LOGIC_HIGH if w.mode == "vernier" else 0.0) for w in windows]
    realign = [(w.start - LEAD + 0.3e-9, w.start - 1.2e-9) for w in windows if w.realign]
    trims = [[(w.start - LEAD / 2, LOGIC_HIGH * ((w.trim >> bit) & 1)) for w in windows]
             for bit in range(3)]
    first = windows[0]
    sources = {
        "ref": _pulses(ref),
        "ckv": _pulses(ckv),
        "ckv_late": _pulses(ckv_late),
        "rst": [(0.0, 0.0), (RESET_START, 0.0), (RESET_START + EDGE, LOGIC_HIGH),
                (RESET_END, LOGIC_HIGH), (RESET_END + EDGE, 0.0)],
        "fixed": _levels(fixed, fixed[0][1]),
        "vmode": _levels(vmode, vmode[0][1]),
        "realign": _pulses(realign),
    }
    for bit in range(3):
        sources[f"trim{bit}"] = _levels(trims[bit], LOGIC_HIGH * ((first.trim >> bit) & 1))
    stop = on_grid(windows[-1].read + 1e-9)
    lines = []
    for name, points in sources.items():
        lines.append(f"v{name}_s {name}_s 0 {_pwl(points)}")
    lines.append(f".tran {GRID * 1e9:g}n {stop * 1e9:.4f}n 0 0.1n")
    return "\n".join(lines) + "\n"


def position(lap, phase):
    """Slow-ring position in stages since reset, modulo WRAP, from the lap count and n0..n8."""
    phase = tuple(int(bit) for bit in phase)
    if len(phase) != STAGES or any(bit not in (0, 1) for bit in phase):
        raise ValueError(f"bad phase word {phase}")
    if not 0 <= int(lap) < LAPS:
        raise ValueError(f"bad lap count {lap}")
    changed = [i for i in range(STAGES) if phase[i] != RESET_PATTERN[i]]
    count = len(changed)
    if phase[0] != RESET_PATTERN[0]:
        if changed != list(range(count)):
            raise ValueError(f"phase word {phase} holds more than one transition")
        step = count
    else:
        if changed != list(range(STAGES - count, STAGES)):
            raise ValueError(f"phase word {phase} holds more than one transition")
        step = (POSITIONS - count) % POSITIONS
    if step == 0:
        return (POSITIONS * int(lap)) % WRAP
    return (POSITIONS * (int(lap) - 1) + step) % WRAP


def count(before, after):
    """Stages moved between two positions; a window never moves the ring backwards."""
    return (after - before) % WRAP


def read_table(path, columns):
    with open(path) as handle:
        names = handle.readline().split()
        values = np.array(handle.read().split(), dtype=float)
    if not names or values.size == 0 or values.size % len(names):
        raise ValueError(f"{path}: no data or ragged rows")
    table = dict(zip(names, values.reshape(-1, len(names)).T))
    missing = [name for name in columns if name not in table]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    if np.any(np.diff(table["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return table


def sample(table, time, vdd):
    """Logic levels of the outputs at one read time, taken at half the supply as the logic does."""
    index = int(np.argmin(np.abs(table["time"] - time)))
    if abs(table["time"][index] - time) > GRID / 4:
        raise ValueError(f"no sample at {time:.4e} s")
    bits = [int(table[name][index] >= vdd / 2) for name in LAP_COLUMNS + PHASE_COLUMNS + ("v(sign)",)]
    lap = int("".join(str(b) for b in bits[:5]), 2)
    phase = tuple(reversed(bits[5:5 + STAGES]))
    return lap, phase, bits[-1]


def readings(table, windows, vdd):
    """Per window: (count in stages, sign), or None when either read is not a valid position."""
    before = sample(table, RESET_END + GRID * 4, vdd)
    results = []
    for window in windows:
        after = sample(table, window.read, vdd)
        try:
            moved = count(position(*before[:2]), position(*after[:2]))
            results.append((moved, after[2]))
        except (TypeError, ValueError):
            results.append(None)
        before = after
    return results


def reset_position_ok(table, vdd):
    read = sample(table, RESET_END + GRID * 4, vdd)
    try:
        return read is not None and position(*read[:2]) == 0
    except ValueError:
        return False


def group_counts(windows, results, group):
    values = [r[0] if r else None for w, r in zip(windows, results) if w.group == group]
    if not values:
        raise ValueError(f"no windows in group {group}")
    return values


def linear_fit(delays, counts):
    """Stage delay (s) and offset (stages) from counts at two or more delays."""
    delays = np.asarray(delays, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if delays.size < 2 or np.ptp(delays) == 0:
        raise ValueError("a fit needs two different delays")
    slope, intercept = np.polyfit(delays, counts, 1)
    if slope <= 0:
        raise ValueError("counts do not rise with the delay")
    return 1.0 / slope, intercept


def mean_valid(values, group):
    if any(v is None for v in values):
        raise ValueError(f"invalid reading in group {group}")
    return float(np.mean(values))


def fixed_figures(windows, results):
    delays = {}
    means = {}
    for group in ("fixed_short", "fixed_long"):
        values = group_counts(windows, results, group)
        means[group] = mean_valid(values, group)
        delays[group] = next(w.delay for w in windows if w.group == group)
    stage, offset = linear_fit([delays["fixed_short"], delays["fixed_long"]],
                               [means["fixed_short"], means["fixed_long"]])
    return {"stage_ps": stage * 1e12, "fixed_offset_ps": offset * stage * 1e12,
            "plain_lsb_ps": 2 * stage * 1e12}


def bad_start_errors(windows, results, stage, offset_stages, reset_ok):
    errors = 0 if reset_ok else 1
    for window, result in zip(windows, results):
        if window.group != "bad_start":
            continue
        expected = window.delay / stage + offset_stages
        if result is None or abs(result[0] - expected) > 2:
            errors += 1
    return errors


def edges_in(edges, name, begin, end, vdd, rising=True):
    found = crossings(edges["time"], edges[name], vdd / 2, rising)
    return found[(found >= begin) & (found < end)]


def window_span(window):
    return window.start - 0.1e-9, window.read


def ring_periods(edges, window, vdd):
    """Slow and fast lap periods, the median over the stages of the last full lap both rings run in one window."""
    begin, end = window_span(window)
    slow_laps, fast_laps = [], []
    for stage in range(STAGES):
        slow = edges_in(edges, f"v(xdut.n{stage})", begin, end, vdd)
        fast = edges_in(edges, f"v(xdut.f{stage})", begin, end, vdd)
        if slow.size >= 2 and fast.size >= 2:
            slow_laps.append(slow[-1] - slow[-2])
            fast_laps.append(fast[-1] - fast[-2])
    if not slow_laps:
        raise ValueError(f"rings ran less than a lap in window {window.group}")
    return float(np.median(slow_laps)), float(np.median(fast_laps))


def trim_figures(edges, windows, vdd):
    steps = {}
    slow_stage = fast_stage = None
    for window in windows:
        if not window.group.startswith("trim_"):
            continue
        slow, fast = ring_periods(edges, window, vdd)
        steps[window.trim] = 2 * (slow - fast) / POSITIONS
        slow_stage, fast_stage = slow / POSITIONS, fast / POSITIONS
    if sorted(steps) != list(range(8)):
        raise ValueError("the trim ramp did not cover the eight codes")
    chosen = min(steps, key=lambda code: abs(steps[code] - 10e-12))
    lsb = (steps[7] - steps[0]) / 7
    return {"vernier_step_ps": steps[chosen] * 1e12, "trim_code": chosen, "trim_lsb_ps": lsb * 1e12,
            "fast_stage_ps": fast_stage * 1e12, "slow_stage_ps": slow_stage * 1e12}


def first_pair_order_error(edges, window, vdd):
    """True when the fast ring's first rising edge in the window leads the slow ring's at that stage."""
    begin, end = window_span(window)
    first = None
    for stage in range(STAGES):
        fast = edges_in(edges, f"v(xdut.f{stage})", begin, end, vdd)
        if fast.size and (first is None or fast[0] < first[1]):
            first = (stage, fast[0])
    if first is None:
        return False
    stage, when = first
    slow = edges_in(edges, f"v(xdut.n{stage})", begin, end, vdd)
    return not (slow.size and slow[0] < when)


def kill_latency(edges, window, vdd):
    """Time from the firing latch to the last ring transition, and the stage it stopped."""
    begin, end = window_span(window)
    fired = []
    for stage in range(STAGES):
        fall = edges_in(edges, f"v(xdut.killb{stage})", begin, end, vdd, rising=False)
        if fall.size:
            fired.append((fall[0], stage))
    if not fired:
        return None
    when, stage = min(fired)
    last = when
    for ring in "nf":
        for node in range(STAGES):
            for rising in (True, False):
                found = edges_in(edges, f"v(xdut.{ring}{node})", begin, end, vdd, rising)
                if found.size:
                    last = max(last, found[-1])
    return last - when, stage


def vernier_figures(edges, windows, results, step, vdd):
    order = 0
    latencies = []
    for window in windows:
        if window.mode != "vernier":
            continue
        order += first_pair_order_error(edges, window, vdd)
        latency = kill_latency(edges, window, vdd)
        if latency is not None and not window.group.startswith("trim_"):
            latencies.append(latency)
    if not latencies:
        raise ValueError("no latch fired in the Vernier windows")
    zero = [r[0] for w, r in zip(windows, results) if w.group == "vernier_+0" and r]
    if not zero:
        raise ValueError("no valid reading at zero delay")
    offset = np.mean(zero) / 2 * step
    means = {}
    for delay in VERNIER_DELAYS:
        group = f"vernier_{delay * 1e12:+g}"
        values = group_counts(windows, results, group)
        if any(v is None for v in values):
            raise ValueError(f"invalid reading in group {group}")
        readings_ps = [(1 if r[1] else -1) * (r[0] / 2 * step - offset)
                       for w, r in zip(windows, results) if w.group == group]
        name = ("p" if delay > 0 else "m" if delay < 0 else "") + f"{abs(delay) * 1e12:g}"
        means[f"vernier_mean_{name}_ps"] = float(np.mean(readings_ps)) * 1e12
    return order, latencies, offset, means


def signed_figures(windows, results, stage):
    """Odd offset, plain range and the offset-corrected means of the signed sweep."""
    signed = {}
    for window, result in zip(windows, results):
        if window.mode != "signed":
            continue
        if result is None:
            signed.setdefault((window.group, window.delay), []).append(None)
            continue
        value = result[0] if result[1] else -result[0]
        signed.setdefault((window.group, window.delay), []).append(value)
    errors = {}
    for sign in (1, -1):
        points = [(abs(d), np.mean(v)) for (g, d), v in signed.items()
                  if g.startswith("odd_") and np.sign(d) == sign and None not in v]
        if len(points) != len(ODD_DELAYS):
            raise ValueError("invalid reading in the odd-offset windows")
        errors[sign] = np.mean([sign * m - d / stage for d, m in points])
    # errors are taken on the magnitude, so the part that flips with the sign is their mean
    odd = (errors[1] + errors[-1]) / 2
    even = (errors[1] - errors[-1]) / 2
    reach = 0.0
    for delay in sorted({abs(d) for (g, d) in signed if g.startswith("range_")}):
        good = True
        for sign in (1, -1):
            values = signed.get((f"range_{delay * 1e9:g}", sign * delay), [None])
            if None in values:
                good = False
                continue
            corrected = np.mean(values) - sign * errors[sign]
            good &= abs(corrected - sign * delay / stage) <= 2
        if not good:
            break
        reach = delay
    return {"odd_offset_ps": odd * stage * 1e12, "even_offset_ps": even * stage * 1e12,
            "plain_range_ns": reach * 1e9}


def shaping_error(windows, results, stage, offset_stages):
    """Largest running sum of reading less delay over fixed windows, restarted after each Vernier window."""
    total = worst = 0.0
    for window, result in zip(windows, results):
        if not window.group.startswith("mash"):
            continue
        if window.mode != "fixed":
            total = 0.0
            continue
        if result is None:
            raise ValueError("invalid reading in the modulator sequence")
        total += (result[0] - offset_stages) * stage - window.delay
        worst = max(worst, abs(total))
    return worst


def measure(table, edges, vdd, windows=None):
    """Figures by name, and the reason for each group of figures that could not be measured."""
    windows = schedule() if windows is None else windows
    results = readings(table, windows, vdd)
    figures = {}
    missing = {}
    figures.update(fixed_figures(windows, results))
    stage = figures["stage_ps"] * 1e-12
    offset = figures["fixed_offset_ps"] * 1e-12 / stage
    figures["bad_start_errors"] = bad_start_errors(windows, results, stage, offset,
                                                   reset_position_ok(table, vdd))

    # each later group stands alone, so one that cannot be measured leaves the others
    try:
        figures["shaping_error_ps"] = shaping_error(windows, results, stage, offset) * 1e12
    except ValueError as error:
        missing["shaping"] = str(error)
    try:
        figures.update(signed_figures(windows, results, stage))
    except ValueError as error:
        missing["signed"] = str(error)
    try:
        figures.update(trim_figures(edges, windows, vdd))
    except ValueError as error:
        missing["trim"] = str(error)
        return figures, missing
    try:
        order, latencies, t_off, means = vernier_figures(edges, windows, results,
                                                         figures["vernier_step_ps"] * 1e-12, vdd)
    except ValueError as error:
        missing["vernier"] = str(error)
        return figures, missing
    fast = figures["fast_stage_ps"] * 1e-12
    figures["order_errors"] = order
    figures["kill_margin_ps"] = min(2 * fast - latency for latency, _ in latencies) * 1e12
    figures["t_off_ps"] = t_off * 1e12
    figures.update(means)
    return figures, missing


INTEGER_FIGURES = ("bad_start_errors", "order_errors", "trim_code")
PRINTED = ("stage_ps", "plain_lsb_ps", "fixed_offset_ps", "bad_start_errors", "shaping_error_ps",
           "odd_offset_ps", "even_offset_ps", "plain_range_ns", "vernier_step_ps", "trim_code",
           "trim_lsb_ps", "fast_stage_ps", "order_errors", "kill_margin_ps", "t_off_ps")


def main(argv):
    if argv[1:2] == ["stimulus"]:
        sys.stdout.write("* generated by python3 -m measure.tdc stimulus > benches/tdc_stimulus.sp\n")
        sys.stdout.write(stimulus(schedule()))
        return 0
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(folder, READS_FILE), READ_COLUMNS)
    edge_columns = ("time",) + tuple(f"v(xdut.{ring}{i})" for ring in ("n", "f", "killb") for i in range(STAGES))
    edges = read_table(os.path.join(folder, EDGES_FILE), edge_columns)
    figures, missing = measure(table, edges, vdd)
    for group, reason in missing.items():
        print(f"tdc post: {group} figures not measured: {reason}", file=sys.stderr)
    names = PRINTED + tuple(sorted(name for name in figures if name.startswith("vernier_mean_")))
    for name in names:
        if name not in figures:
            continue
        value = figures[name]
        text = f"{int(value)}" if name in INTEGER_FIGURES else f"{value:.2f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
