import os
import re
import sys

import numpy as np

from . import tdc_windows as plan
from .waveform import crossings

STAGES = 9
POSITIONS = 2 * STAGES
LAPS = 32
WRAP = POSITIONS * LAPS
RESET_PATTERN = (0, 1, 0, 1, 0, 1, 0, 1, 0)

# mutex j kills the cell KILL_REACH stages on, in both rings
KILL_REACH = 10
# the rings start together at the earliest, so a catch-up at the first stage pair reads one stage
FIRST_PAIR = 1
SWEEP_MIN_DELAYS = 9
SWEEP_MIN_REPEATS = 4

LAP_COLUMNS = tuple(f"lap{k}" for k in (4, 3, 2, 1, 0))
PHASE_COLUMNS = tuple(f"ph{i}" for i in range(STAGES - 1, -1, -1))
READ_COLUMNS = ("time",) + LAP_COLUMNS + PHASE_COLUMNS + ("sign",)
SLOW = tuple(f"xdut.n{i}" for i in range(STAGES))
FAST = tuple(f"xdut.f{i}" for i in range(STAGES))
KILLS = tuple(f"xdut.killb{i}" for i in range(STAGES))
RUN_GATES = {"slow": ("xdut.xcore.sr", "xdut.xcore.srb"), "fast": ("xdut.xcore.fr", "xdut.xcore.frb")}
RINGS = {"slow": SLOW, "fast": FAST}
VERNIER_EDGE_COLUMNS = ("time",) + SLOW + FAST + KILLS + tuple(
    f"{gate}{i}" for pair in RUN_GATES.values() for gate in pair for i in range(STAGES))
PLAIN_EDGE_COLUMNS = ("time",) + SLOW
SLOW_TAPS = ("n0", "n4")
FAST_TAPS = ("f0", "f4")
TRIM_EDGE_COLUMNS = ("time",) + SLOW_TAPS + FAST_TAPS

# the LMS steps the trim while the Vernier step is outside this window
TRIM_WINDOW = (8.5e-12, 11.5e-12)
TRIM_RESET_CODE = 4
KILLED_NODE_LIMIT = 0.1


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


def bare(name):
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_table(path, columns):
    """Columns of a wrdata file by their bare node names."""
    with open(path) as handle:
        names = [bare(name) for name in handle.readline().split()]
        try:
            values = np.array(handle.read().split(), dtype=float)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if not names or values.size == 0 or values.size % len(names):
        raise ValueError(f"{path}: no data or ragged rows")
    table = dict(zip(names, values.reshape(-1, len(names)).T))
    missing = [name for name in columns if name not in table]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    if np.any(np.diff(table["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    if not all(np.all(np.isfinite(table[name])) for name in columns):
        raise ValueError(f"{path}: values that are not numbers")
    return table


def read_log_value(path, name):
    with open(path) as handle:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", handle.read())
    if not found:
        raise ValueError(f"{path}: no {name}")
    return float(found[-1])


def sample(table, time, vdd):
    """Logic levels of the outputs at one read time, taken at half the supply as the logic does."""
    index = int(np.argmin(np.abs(table["time"] - time)))
    if abs(table["time"][index] - time) > plan.GRID / 4:
        raise ValueError(f"no sample at {time:.4e} s")
    bits = [int(table[name][index] >= vdd / 2) for name in LAP_COLUMNS + PHASE_COLUMNS + ("sign",)]
    lap = int("".join(str(b) for b in bits[:5]), 2)
    phase = tuple(reversed(bits[5:5 + STAGES]))
    return lap, phase, bits[-1]


def reset_read(table, vdd):
    return sample(table, plan.RESET_END + plan.GRID * 4, vdd)


def readings(table, windows, vdd):
    """Per window: (count in stages, sign), or None when either read is not a valid position."""
    before = reset_read(table, vdd)
    results = []
    for window in windows:
        after = sample(table, window.read, vdd)
        try:
            moved = count(position(*before[:2]), position(*after[:2]))
            results.append((moved, after[2]))
        except ValueError:
            results.append(None)
        before = after
    return results


def reset_position_ok(table, vdd):
    try:
        return position(*reset_read(table, vdd)[:2]) == 0
    except ValueError:
        return False


def group_values(windows, results, group):
    values = [result for window, result in zip(windows, results) if window.group == group]
    if not values:
        raise ValueError(f"no windows in group {group}")
    if any(value is None for value in values):
        raise ValueError(f"invalid reading in group {group}")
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


FIT_REACH = 4e-9


def fixed_figures(windows, results):
    """Stage delay and the fixed-mode offset from one fit over the fixed windows and the signed ones up to
    FIT_REACH, with an offset of its own for fixed mode and for each sign."""
    rows, counts = [], []
    for window, result in zip(windows, results):
        fixed = window.group in ("fixed_short", "fixed_long")
        signed = window.group.startswith(("odd_", "range_")) and abs(window.delay) <= FIT_REACH
        if not (fixed or signed):
            continue
        if result is None:
            raise ValueError(f"invalid reading in group {window.group}")
        sign = 1 if fixed or result[1] else -1
        rows.append([window.delay, fixed, signed and window.delay > 0, signed and window.delay < 0])
        counts.append(sign * result[0])
    rows = np.array(rows, dtype=float)
    if not rows.size or not rows[:, 1].any() or np.ptp(rows[rows[:, 1] == 1, 0]) == 0:
        raise ValueError("the fixed windows need two different delays")
    used = rows[:, rows.any(axis=0)]
    solution = np.linalg.lstsq(used, np.array(counts), rcond=None)[0]
    if solution[0] <= 0:
        raise ValueError("counts do not rise with the delay")
    stage = 1.0 / solution[0]
    return {"stage_ps": stage * 1e12, "fixed_offset_ps": solution[1] * stage * 1e12, "plain_lsb_ps": 2 * stage * 1e12}


def bad_start_errors(windows, results, stage, offset_stages, reset_ok):
    errors = 0 if reset_ok else 1
    for window, result in zip(windows, results):
        if window.group != "bad_start":
            continue
        expected = window.delay / stage + offset_stages
        if result is None or abs(result[0] - expected) > 2:
            errors += 1
    return errors


def signed_means(windows, results, prefix):
    """Mean signed count by delay over the windows of the groups that start with prefix."""
    found = {}
    for window, result in zip(windows, results):
        if window.group.startswith(prefix):
            found.setdefault(window.delay, []).append(result)
    means = {}
    for delay, values in found.items():
        if None in values:
            raise ValueError(f"invalid reading at {delay * 1e9:+g} ns")
        means[delay] = float(np.mean([value[0] if value[1] else -value[0] for value in values]))
    return means


def signed_figures(windows, results, stage):
    """Odd offset and plain range from the offset-corrected means of the signed windows."""
    odd_means = signed_means(windows, results, "odd_")
    errors = {}
    for sign in (1, -1):
        points = [(abs(delay), mean) for delay, mean in odd_means.items() if np.sign(delay) == sign]
        if len(points) != len(plan.ODD_DELAYS):
            raise ValueError("the odd-offset windows are incomplete")
        errors[sign] = np.mean([sign * mean - delay / stage for delay, mean in points])
    # errors are taken on the magnitude, so the part that flips with the sign is their mean
    odd = (errors[1] + errors[-1]) / 2
    even = (errors[1] - errors[-1]) / 2

    range_means = signed_means(windows, results, "range_")
    reach = 0.0
    for delay in sorted({abs(d) for d in range_means}):
        good = True
        for sign in (1, -1):
            if sign * delay not in range_means:
                raise ValueError(f"no window at {sign * delay * 1e9:+g} ns")
            corrected = range_means[sign * delay] - sign * errors[sign]
            good &= abs(corrected - sign * delay / stage) <= 2
        if not good:
            break
        reach = delay
    return {"odd_offset_ps": odd * stage * 1e12, "even_offset_ps": even * stage * 1e12,
            "plain_range_ns": reach * 1e9}


def ring_transitions(edges, names, begin, end, vdd):
    """(time, position) of every transition of a ring between begin and end, position 0 to 17."""
    found = []
    for stage, name in enumerate(names):
        for rising in (True, False):
            times = crossings(edges["time"], edges[name], vdd / 2, rising)
            times = times[(times >= begin) & (times < end)]
            # from the reset pattern the edge that leaves stage i is rising for even i on the first lap
            first_lap = (rising == (RESET_PATTERN[stage] == 0))
            found += [(time, stage if first_lap else stage + STAGES) for time in times]
    return sorted(found)


def inl_figures(edges, windows, vdd):
    """INL of the plain count by ring position, from the slow ring's transitions in the long windows."""
    delays = [[] for _ in range(POSITIONS)]
    for window in windows:
        if abs(window.delay) < 1e-9:
            continue
        begin = window.start + min(window.delay, 0.0)
        transitions = ring_transitions(edges, SLOW, begin, window.read, vdd)
        # the first stage of a window also carries the enable's own delay, and a stopping ring may
        # end in a node that turns back, so the run is taken up to the transition before that
        run = []
        for (before, position_before), (after, position_after) in zip(transitions[1:], transitions[2:]):
            if position_after != (position_before + 1) % POSITIONS:
                run = run[:-1]
                break
            run.append((position_after, after - before))
        for position, delay in run:
            delays[position].append(delay)
    if any(len(found) < 3 for found in delays):
        raise ValueError("too few transitions for the INL by position")
    mean = np.array([np.mean(found) for found in delays])
    inl = np.cumsum(mean - mean.mean())
    inl -= inl.mean()
    figures = {f"inl_position_{k}_ps": value * 1e12 for k, value in enumerate(inl)}
    figures["inl_ps"] = float(np.max(np.abs(inl))) * 1e12
    return figures


def check_fine(edges, windows, vdd, scale=1.0, both=SLOW, falling=(), plain_step=plan.PLAIN_STEP):
    """Fails when the deck took a step longer than a window's fine step inside it, or when a ring node (or
    a kill, as it falls) crosses half the supply inside a window but outside the fine steps, since such a
    crossing was timed on the coarse steps."""
    watched = [(name, rising) for name in both for rising in (True, False)] + [(name, False) for name in falling]
    times = edges["time"]
    for window, (begin, end, step) in zip(windows, plan.fine_spans(windows, scale, plain_step)):
        inside = times[(times >= begin) & (times <= end)]
        if inside.size < 2 or inside[0] - begin > step or end - inside[-1] > step or np.diff(inside).max() > step * 1.001:
            raise ValueError(f"the time steps of a {window.group} window at {begin * 1e9:.3f} ns exceed {step * 1e12:g} ps")
        low, high = window_span(window)
        for name, rising in watched:
            crossed = edges_in(edges, name, low, high, vdd, rising)
            outside = crossed[(crossed < begin) | (crossed > end)]
            if outside.size:
                raise ValueError(f"{name} moved at {outside[0] * 1e9:.3f} ns, outside the fine steps of a "
                                 f"{window.group} window")


def plain_figures(table, edges, vdd, windows=None):
    windows = plan.plan_windows("plain") if windows is None else windows
    results = readings(table, windows, vdd)
    figures = fixed_figures(windows, results)
    stage = figures["stage_ps"] * 1e-12
    offset = figures["fixed_offset_ps"] * 1e-12 / stage
    figures["bad_start_errors"] = bad_start_errors(windows, results, stage, offset, reset_position_ok(table, vdd))
    figures.update(signed_figures(windows, results, stage))
    figures.update(inl_figures(edges, [w for w in windows if w.group.startswith("range_")], vdd))
    return figures


def edges_in(edges, name, begin, end, vdd, rising=True):
    found = crossings(edges["time"], edges[name], vdd / 2, rising)
    return found[(found >= begin) & (found < end)]


def window_span(window):
    return window.start + min(window.delay, 0.0) - 0.1e-9, window.read


def transitions_in(edges, name, begin, end, vdd):
    both = np.concatenate([edges_in(edges, name, begin, end, vdd, rising) for rising in (True, False)])
    return np.sort(both)


def first_pair_order_error(edges, window, vdd):
    """True when the fast ring's first transition in the window leads the slow ring's at that stage;
    the sampler compares the rings' transitions of either sign."""
    begin, end = window_span(window)
    first = None
    for stage in range(STAGES):
        fast = transitions_in(edges, FAST[stage], begin, end, vdd)
        if fast.size and (first is None or fast[0] < first[1]):
            first = (stage, fast[0])
    if first is None:
        return False
    stage, when = first
    slow = transitions_in(edges, SLOW[stage], begin, end, vdd)
    return not (slow.size and slow[0] < when)


def value_at(edges, name, time):
    return float(np.interp(time, edges["time"], edges[name]))


def cut_time(edges, gate, begin, end, off_level, rising):
    """First time from begin at which the run device's gate is beyond its off level, or None."""
    if (value_at(edges, gate, begin) >= off_level) == rising:
        return begin
    found = crossings(edges["time"], edges[gate], off_level, rising)
    found = found[(found >= begin) & (found < end)]
    return float(found[0]) if found.size else None


def moved_time(edges, node, begin, end, limit, vdd):
    """First time after begin at which the node has moved by more than limit from its level at begin toward
    the other rail, or None. The level is taken within the rails, and a kick away from the other rail, which
    the input's own edge couples onto a held node, is no move."""
    times = edges["time"]
    inside = (times > begin) & (times < end)
    level = float(np.clip(value_at(edges, node, begin), 0.0, vdd))
    toward = (level - edges[node]) if level > vdd / 2 else (edges[node] - level)
    away = np.nonzero(inside & (toward > limit))[0]
    return float(times[away[0]]) if away.size else None


def signed_transitions(edges, name, begin, end, vdd):
    """(time, rising) of every crossing of half the supply, in time order."""
    found = [(time, rising) for rising in (True, False) for time in edges_in(edges, name, begin, end, vdd, rising)]
    return sorted(found)


def settled_time(edges, node, after, end, vdd):
    """First time after a crossing at which the node is back within 10% of a rail."""
    times = edges["time"]
    inside = (times > after) & (times < end)
    near = np.minimum(np.abs(edges[node]), np.abs(vdd - edges[node])) < KILLED_NODE_LIMIT * vdd
    found = np.nonzero(inside & near)[0]
    return float(times[found[0]]) if found.size else end


def kill_margins(edges, window, vdd, vth_n, vth_p, reach=KILL_REACH):
    """Margin of each kill in the window and ring: the time from the firing fast edge until the killed
    cell's input would switch it, less the time until the run device for that transition is off."""
    begin, end = window_span(window)
    margins = []
    for killed in range(STAGES):
        falls = edges_in(edges, KILLS[killed], begin, end, vdd, rising=False)
        if not falls.size:
            continue
        # the kill holds its cells until it is cleared
        releases = edges_in(edges, KILLS[killed], falls[0], end, vdd)
        held_until = releases[0] if releases.size else end
        pair = (killed - reach) % STAGES
        edges_before = transitions_in(edges, FAST[pair], begin, falls[0], vdd)
        # a kill that no fast edge fired is timed from its own fall
        spurious = not edges_before.size
        fired = falls[0] if spurious else edges_before[-1]
        for ring, names in RINGS.items():
            source, node = names[(killed - 1) % STAGES], names[killed]
            switches = signed_transitions(edges, source, fired - 1e-12, end, vdd)
            watch_from = fired
            # a kill a lap or more on lets the killed cell pass its first-lap edge, and holds the next one
            if reach >= STAGES and switches and not spurious:
                passed = edges_in(edges, node, switches[0][0], end, vdd, not switches[0][1])
                if passed.size:
                    watch_from = settled_time(edges, node, passed[0], end, vdd)
                switches = switches[1:]
            if not switches:
                continue
            switch, rising = switches[0]
            footer, header = RUN_GATES[ring]
            if rising:
                cut = cut_time(edges, f"{footer}{killed}", fired, end, vth_n, False)
            else:
                # an input that falls turns the cell's output up through its header
                cut = cut_time(edges, f"{header}{killed}", fired, end, vdd - abs(vth_p), True)
            margin = switch - (end if cut is None else cut)
            watch_from = max(watch_from, fired if cut is None else cut)
            moved = moved_time(edges, node, watch_from, held_until, KILLED_NODE_LIMIT * vdd, vdd)
            if moved is not None:
                margin = -abs(min(margin, moved - watch_from))
            margins.append((margin, window.group, ring, killed, spurious))
    return margins


def shaping_error(windows, results):
    """Largest running sum of the fitted plain residue over the modulator's plain windows, restarted
    after each Vernier window; first-order shaping keeps it within about one stage."""
    chosen = [(w, r) for w, r in zip(windows, results) if w.group == "mash_fixed"]
    if len(chosen) < 3:
        raise ValueError("too few plain windows in the modulator sequence")
    if any(result is None for _, result in chosen):
        raise ValueError("invalid reading in the modulator sequence")
    stage, offset = linear_fit([w.delay for w, _ in chosen], [r[0] for _, r in chosen])
    total = worst = 0.0
    for window, result in zip(windows, results):
        if window.group == "mash_vernier":
            total = 0.0
        elif window.group == "mash_fixed":
            total += (result[0] - offset) * stage - window.delay
            worst = max(worst, abs(total))
    return worst, stage


def kill_figures(edges, windows, vdd, vth_n, vth_p):
    """Order errors and the least kill margin over the Vernier windows."""
    order = missed = 0
    margins = []
    for window in windows:
        if window.mode != "vernier":
            continue
        order += first_pair_order_error(edges, window, vdd)
        found = kill_margins(edges, window, vdd, vth_n, vth_p)
        missed += not found
        margins += found
    if not margins:
        raise ValueError("no kill fired in the Vernier windows")
    return {"order_errors": order, "kill_margin_ps": min(margins)[0] * 1e12, "kills": len(margins),
            "spurious_kills": sum(margin[-1] for margin in margins), "missed_catches": missed}


def vernier_stages(result):
    """A Vernier window's reading as the logic decodes it: the stages that the slow ring moved, less the
    kill's constant stages; the sign plays no part."""
    return result[0] - KILL_REACH


def flagged(result):
    """A window that caught up at the first stage pair or not within a lap, which decode flags."""
    stages = vernier_stages(result)
    return stages <= FIRST_PAIR or stages > STAGES


def linearity(means):
    """Fit of the mean reading (stages) against the delay (s), given as {delay: mean}: the largest distance
    of a mean from the fitted line in steps of that line, the input-referred step (s) and the reading at
    zero input (stages)."""
    if len(means) < SWEEP_MIN_DELAYS:
        raise ValueError(f"the sweep needs {SWEEP_MIN_DELAYS} delays, not {len(means)}")
    delays = np.array(sorted(means), dtype=float)
    values = np.array([means[delay] for delay in sorted(means)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a mean reading that is not a number")
    slope, intercept = np.polyfit(delays, values, 1)
    if slope <= 0:
        raise ValueError("Vernier readings do not rise with the delay")
    # a distance in stages is a distance in steps of the fitted line
    worst = float(np.max(np.abs(values - (intercept + slope * delays))))
    return worst, 1.0 / slope, float(intercept)


def sweep_means(windows, results):
    """Mean reading at each delay of the sweep; every delay needs SWEEP_MIN_REPEATS valid windows in a row."""
    found = {}
    for window, result in zip(windows, results):
        if window.group.startswith("sweep_"):
            found.setdefault(window.delay, []).append(result)
    means = {}
    for delay, values in found.items():
        if None in values:
            raise ValueError(f"invalid reading at {delay * 1e12:+g} ps")
        if len(values) < SWEEP_MIN_REPEATS:
            raise ValueError(f"{len(values)} windows at {delay * 1e12:+g} ps")
        means[delay] = float(np.mean([vernier_stages(value) for value in values]))
    return means


def sweep_figures(table, edges, vdd, vth_n, vth_p, windows=None, trim=None):
    windows = plan.plan_windows("sweep") if windows is None else windows
    results = readings(table, windows, vdd)
    figures = kill_figures(edges, windows, vdd, vth_n, vth_p)
    inl, step, zero = linearity(sweep_means(windows, results))
    figures.update({"vernier_inl_steps": inl, "vernier_step_input_ps": step * 1e12,
                    "vernier_zero_stages": zero, "vernier_tv_ps": zero * step * 1e12})
    vernier = [(window, result) for window, result in zip(windows, results) if window.mode == "vernier"]
    figures["vernier_flagged"] = sum(result is None or flagged(result) for _, result in vernier)
    figures["vernier_flagged_inside"] = sum(result is None or flagged(result) for window, result in vernier
                                            if abs(window.delay) <= plan.VERNIER_WINDOW + 1e-15)
    group_values(windows, results, "pair")
    for delay in plan.SWEEP_DELAYS:
        name = ("p" if delay > 0 else "m" if delay < 0 else "") + f"{abs(delay) * 1e12:g}"
        figures[f"vernier_mean_{name}"] = float(np.mean([vernier_stages(r) for w, r in zip(windows, results)
                                                         if w.group == plan.group_name("sweep", delay)]))
    return figures


def order_figures(table, edges, vdd, vth_n, vth_p, windows=None):
    windows = plan.plan_windows("order") if windows is None else windows
    results = readings(table, windows, vdd)
    figures = kill_figures(edges, windows, vdd, vth_n, vth_p)
    group_values(windows, results, "mash_vernier")
    worst, stage = shaping_error(windows, results)
    figures["shaping_error_ps"] = worst * 1e12
    figures["mash_stage_ps"] = stage * 1e12
    return figures


def ring_period(edges, names, begin, end, vdd):
    """Mean lap period over the given nodes and both edges, each from its first to its last crossing."""
    periods = []
    for name in names:
        for rising in (True, False):
            times = edges_in(edges, name, begin, end, vdd, rising)
            if times.size >= 2:
                periods.append((times[-1] - times[0]) / (times.size - 1))
    if not periods:
        raise ValueError(f"ring nodes {', '.join(names)} ran less than a lap")
    return float(np.mean(periods))


def trim_steps(edges, vdd, segments=None):
    """Vernier step, slow and fast stage by trim code, from the free-running ring periods."""
    segments = plan.trim_segments() if segments is None else segments
    steps = {}
    for code, begin, end in segments:
        try:
            slow = ring_period(edges, SLOW_TAPS, begin, end, vdd)
            fast = ring_period(edges, FAST_TAPS, begin, end, vdd)
        except ValueError as error:
            raise ValueError(f"{error} at trim code {code}") from None
        if code in steps or not 0 <= code < plan.TRIM_CODES:
            raise ValueError(f"trim code {code} out of range or run twice")
        steps[code] = ((slow - fast) / POSITIONS, slow / POSITIONS, fast / POSITIONS)
    return steps


class MissingCodes(ValueError):
    def __init__(self, message, codes):
        super().__init__(message)
        self.codes = codes


def lms_code(steps, start=TRIM_RESET_CODE, window=TRIM_WINDOW):
    """The code the LMS settles on: from its reset code it steps toward the middle of the window while
    the step is outside it, and stops at the end of the range. A walk that needs a code that was not run
    raises MissingCodes with that code and the one beyond it."""
    low, high = window
    middle = (low + high) / 2
    code = start
    if code not in steps:
        raise MissingCodes(f"no step at the reset code {code}", [code - 1, code, code + 1])
    visited = set()
    while not low <= steps[code] <= high and code not in visited:
        visited.add(code)
        neighbours = [c for c in (code - 1, code + 1) if 0 <= c < plan.TRIM_CODES]
        missing = [c for c in neighbours if c not in steps]
        if missing:
            beyond = [2 * c - code for c in missing if 0 <= 2 * c - code < plan.TRIM_CODES and 2 * c - code not in steps]
            raise MissingCodes(f"the walk from code {code} needs code {missing[0]}", sorted(missing + beyond))
        best = min(neighbours, key=lambda c: abs(steps[c] - middle))
        if abs(steps[best] - middle) >= abs(steps[code] - middle):
            break
        code = best
    return code


def trim_figures(edges, vdd, segments=None):
    found = trim_steps(edges, vdd, segments)
    return step_figures(found)


def step_figures(found):
    if len(found) < 2:
        raise ValueError("a trim ramp needs two codes")
    steps = {code: value[0] for code, value in found.items()}
    code = lms_code(steps)
    figures = {"vernier_step_ps": steps[code] * 1e12, "trim_code": code,
               "trim_lsb_ps": (steps[max(steps)] - steps[min(steps)]) / (max(steps) - min(steps)) * 1e12,
               "slow_stage_ps": found[code][1] * 1e12, "fast_stage_ps": found[code][2] * 1e12}
    for trim in sorted(steps):
        figures[f"step_code_{trim}_ps"] = steps[trim] * 1e12
    return figures


CODES_LINE = re.compile(r"(?m)^\* trim codes((?: [0-7])+)$")


def trim_codes(folder):
    """The codes that a trim deck ran, from the line its stimulus opens with."""
    with open(os.path.join(folder, "tdc_stimulus.sp")) as handle:
        found = CODES_LINE.search(handle.read())
    if not found:
        raise ValueError(f"{folder}: the stimulus names no trim codes")
    return [int(code) for code in found.group(1).split()]


def trim_folders_steps(folders, vdd):
    found = {}
    for folder in folders:
        codes = trim_codes(folder)
        steps = trim_steps(read_table(os.path.join(folder, "tdc_edges.txt"), TRIM_EDGE_COLUMNS), vdd,
                           plan.trim_segments(codes))
        if set(steps) & set(found):
            raise ValueError(f"{folder}: a trim code run twice")
        found.update(steps)
    return found


def codes_needed(folders, vdd):
    """Codes that the LMS walk still needs beyond those the folders ran; none when it ends."""
    try:
        lms_code({code: value[0] for code, value in trim_folders_steps(folders, vdd).items()})
    except MissingCodes as missing:
        return missing.codes
    return []


def thresholds(folder):
    log = os.path.join(folder, "tdc_threshold.log")
    return read_log_value(log, "vth_n"), read_log_value(log, "vth_p")


WINDOW_FIGURES = {"sweep": sweep_figures, "order": order_figures}


def measure_plan(name, folder, vdd, scale=1.0, more=()):
    edges_path, reads_path = os.path.join(folder, "tdc_edges.txt"), os.path.join(folder, "tdc_reads.txt")
    if name == "trim":
        return step_figures(trim_folders_steps([folder, *more], vdd))
    if more:
        raise ValueError(f"plan {name} runs in one folder")
    if name == "threshold":
        vth_n, vth_p = thresholds(folder)
        return {"run_vth_n_v": vth_n, "run_vth_p_v": abs(vth_p)}
    if name == "plain":
        windows = plan.plan_windows("plain", scale)
        return plain_figures(read_table(reads_path, READ_COLUMNS), read_table(edges_path, PLAIN_EDGE_COLUMNS),
                             vdd, windows)
    if name in WINDOW_FIGURES:
        vth_n, vth_p = thresholds(os.path.join(folder, os.pardir, "threshold"))
        windows = plan.plan_windows(name, scale)
        edges = read_table(edges_path, VERNIER_EDGE_COLUMNS)
        check_fine(edges, windows, vdd, scale, SLOW + FAST, KILLS, plan.plain_step(name))
        return WINDOW_FIGURES[name](read_table(reads_path, READ_COLUMNS), edges, vdd, vth_n, vth_p, windows)
    raise ValueError(f"no window plan {name}")


# a mismatch sample runs the reset code and its neighbours first, and more only where the walk needs them
SAMPLE_CODES = (TRIM_RESET_CODE - 1, TRIM_RESET_CODE, TRIM_RESET_CODE + 1)


def stimulus(name, vdd, scale=1.0, codes=tuple(range(plan.TRIM_CODES)), trim=TRIM_RESET_CODE):
    if name == "trim":
        text, stop = plan.trim_stimulus(vdd, codes)
        text = "* trim codes " + " ".join(str(code) for code in codes) + "\n" + text
    elif name in plan.PLANS:
        paced = None if name == "plain" else plan.plain_step(name)
        text, stop = plan.stimulus(plan.plan_windows(name, scale, trim), vdd, scale, paced)
    else:
        raise ValueError(f"no window plan {name}")
    # the rings have no unique operating point, so the run starts from the reset pulse instead of one
    return text + f".tran {plan.GRID * 1e9:g}n {stop * 1e9:.4f}n 0 {{max_step}} uic\n"


INTEGER_FIGURES = ("bad_start_errors", "order_errors", "trim_code", "kills", "spurious_kills", "missed_catches",
                   "vernier_flagged", "vernier_flagged_inside")


def main(argv):
    try:
        scale = plan.time_scale(os.environ.get("SIGNOFF_PROCESS", "tt"), float(os.environ.get("SIGNOFF_TEMP", 27)))
        if len(argv) in (4, 5) and argv[1] == "stimulus":
            if argv[2] == "trim":
                codes = [int(code) for code in argv[4].split(",")] if len(argv) == 5 else range(plan.TRIM_CODES)
                sys.stdout.write(stimulus("trim", float(argv[3]), scale, tuple(codes)))
                return 0
            trim = int(argv[4]) if len(argv) == 5 else TRIM_RESET_CODE
            if not 0 <= trim < plan.TRIM_CODES:
                raise ValueError(f"no trim code {trim}")
            sys.stdout.write(stimulus(argv[2], float(argv[3]), scale, trim=trim))
            return 0
        if len(argv) >= 2 and argv[1] == "trim_codes":
            codes = codes_needed(argv[2:], float(os.environ["SIGNOFF_VDD"])) if len(argv) > 2 else SAMPLE_CODES
            print(",".join(str(code) for code in codes))
            return 0
        if len(argv) < 3 or (len(argv) > 3 and argv[1] != "trim"):
            raise ValueError("usage: python3 -m measure.tdc PLAN FOLDER | trim FOLDER... | trim_codes [FOLDER...]"
                             " | stimulus trim VDD [CODES] | stimulus PLAN VDD [TRIM]")
        figures = measure_plan(argv[1], argv[2], float(os.environ["SIGNOFF_VDD"]), scale, argv[3:])
    except (ValueError, KeyError, OSError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {int(value)}" if name in INTEGER_FIGURES else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
