from typing import NamedTuple

import numpy as np

# bench timing at tt; outputs are read on a 0.25 ns grid
GRID = 0.25e-9
RESET_START = 0.5e-9
RESET_END = 2.5e-9
FIRST_WINDOW = 5e-9
# a plain window is read SETTLE after its later edge: at ss_hot the stop lands 1.4 ns after that edge and
# the lap counter's carry ripples up to 2.6 ns after the ring's last edge, so slow corners stretch it too
SETTLE = 4e-9
VERNIER_SETTLE = 5e-9
LEAD = 1.5e-9
# The sampler and the catchers clear up to 6.9 ns after ref at tt when the catch-up comes late, and a
# window that opens before that is missed or, after a change of mode, misread; so whatever follows a
# Vernier window waits VERNIER_LEAD after its read.
VERNIER_LEAD = 3e-9
REF_TAIL = 1e-9
MODE_LEAD = 0.75e-9
PULSE = 1e-9
EDGE = 60e-12

# a Vernier window ends with its kills cleared 5.4 ns after ref at tt and 6.9 ns at ss_hot behind t_v;
# plain windows have time to spare
SLOW_SCALE = 1.25

# plain deck
FIXED_SHORT = 1e-9
FIXED_LONG = 4e-9
BAD_START = 2e-9
ODD_DELAYS = (0.3e-9, 0.8e-9, 1.3e-9)
RANGE_DELAYS = (0.2e-9, 1e-9, 4e-9, 8e-9, 9e-9)
PLAIN_REPEATS = 2

# Vernier sweep: the window that the logic opens Vernier windows in, with inputs beyond it out to three
# times the loop's phase error (12 ps rms at ss_hot), and one back-to-back pair after the sweep
VERNIER_WINDOW = 25e-12
PHASE_SPREAD = 12e-12
SWEEP_POINTS = 9
SWEEP_REPEATS = 4
SWEEP_DELAYS = tuple(float(d) for d in np.round(np.linspace(-VERNIER_WINDOW, VERNIER_WINDOW, SWEEP_POINTS), 15))
OUTSIDE_DELAYS = tuple(round(sign * (VERNIER_WINDOW + k * PHASE_SPREAD), 15) for k in (1.5, 3) for sign in (-1, 1))
PAIR_DELAY = 3e-12

# modulator-order deck
MASH_RATIO = 20.1
MASH_CYCLES = 12
MASH_FIRST = 4
DCO_PERIOD = 1e-9
MASH_RESIDUE = 3e-12
LATE_PERIODS = 2

# time steps: fine inside each window and coarse between them, where only the clears, reads and
# realignment move. At tt the rings start 1.6 ns after ref in a Vernier window, and the race ends with
# its kills 3.1 ns after the later edge inside the window and 4.2 ns beyond it, where the catch-up takes
# a lap; a plain run ends 1.3 ns after its later edge
VERNIER_STEP = 5e-12
PLAIN_STEP = 40e-12
FINE_LEAD = 0.1e-9
# the pacers' frequency times the step they allow, and the time their envelope takes to switch
PACER_SPEED = 0.37
PACER_EDGE = 0.1e-12
VERNIER_FINE = 3.4e-9
OUTSIDE_FINE = 4.5e-9
PLAIN_FINE = 1.6e-9

# trim deck
TRIM_CODES = 8
TRIM_RESET_CODE = 4
# a reset of 0.7 ns left the rings at ss_hot in another state at go, and moved the step by 1.6%
TRIM_RESET = (0.2e-9, 1.2e-9)
GO_DELAY = 0.5e-9
TRIM_SETTLE = 0.5e-9
TRIM_RUN = 4.8e-9
TRIM_TAIL = 0.5e-9
TRIM_SEGMENT = TRIM_RESET[1] + GO_DELAY + TRIM_RUN + TRIM_TAIL


class Window(NamedTuple):
    start: float
    delay: float
    mode: str
    group: str
    read: float
    realign: bool = False
    trim: int = TRIM_RESET_CODE


def on_grid(time):
    return round(np.ceil(time / GRID - 1e-6) * GRID, 15)


def group_name(prefix, delay, unit=1e-12):
    return f"{prefix}_{delay / unit:+g}"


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


def plain_plan():
    """Windows as (mode, group, delays); the delay is ckv (or ckv_late) less ref."""
    groups = [("fixed", "bad_start", [BAD_START]),
              ("fixed", "fixed_short", [FIXED_SHORT] * PLAIN_REPEATS),
              ("fixed", "fixed_long", [FIXED_LONG] * PLAIN_REPEATS)]
    for delay in ODD_DELAYS:
        groups.append(("signed", group_name("odd", delay, 1e-9), [delay, -delay] * PLAIN_REPEATS))
    for delay in RANGE_DELAYS:
        groups.append(("signed", group_name("range", delay, 1e-9), [delay, -delay] * PLAIN_REPEATS))
    return groups


def sweep_plan():
    groups = [("vernier", group_name("sweep", delay), [delay] * SWEEP_REPEATS) for delay in SWEEP_DELAYS]
    groups.append(("vernier", "pair", [PAIR_DELAY] * 2))
    # decode follows a flagged window with a plain one, after which the rings are realigned
    for delay in OUTSIDE_DELAYS:
        groups += [("vernier", group_name("outside", delay), [delay]),
                   ("fixed", "after_outside", [LATE_PERIODS * DCO_PERIOD])]
    return groups


def order_plan():
    groups = []
    # from the fourth cycle the sequence holds six plain windows, a realigned Vernier window and a plain one
    for phase in mash_phases()[MASH_FIRST:]:
        delay = phase + MASH_RESIDUE
        if abs(delay) < VERNIER_WINDOW:
            groups.append(("vernier", "mash_vernier", [delay]))
        else:
            groups.append(("fixed", "mash_fixed", [delay + LATE_PERIODS * DCO_PERIOD]))
    return groups


PLANS = {"plain": plain_plan, "sweep": sweep_plan, "order": order_plan}


def time_scale(process, temperature):
    return SLOW_SCALE if process == "ss" or temperature > 85 else 1.0


def schedule(groups, scale=1.0):
    windows = []
    read = None
    previous = "fixed"
    for mode, group, delays in groups:
        for delay in delays:
            vernier = mode == "vernier"
            if read is None:
                start = FIRST_WINDOW
            elif previous == "vernier":
                start = read + scale * VERNIER_LEAD
            else:
                start = read + LEAD
            start += max(-delay, 0.0)
            read = on_grid(start + max(delay, 0.0) + scale * (VERNIER_SETTLE if vernier else SETTLE))
            # a Vernier window after a plain one starts from realigned rings
            realign = vernier and previous != "vernier"
            windows.append(Window(start, delay, mode, group, read, realign))
            previous = mode
    return windows


def plan_windows(name, scale=1.0, trim=TRIM_RESET_CODE):
    if name not in PLANS:
        raise ValueError(f"no window plan {name}")
    windows = schedule(PLANS[name](), scale)
    return [window._replace(trim=trim) for window in windows]


def _pwl(points, digits=4):
    return "pwl(" + " ".join(f"{t * 1e9:.{digits}f}n {v:.4g}" for t, v in points) + ")"


def _pulses(edges, high):
    """edges: (rising, falling) pairs"""
    points = [(0.0, 0.0)]
    for rise, fall in sorted(edges):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high),
                   (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)]
    return points


def _levels(changes, initial):
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value != level:
            points += [(time - EDGE / 2, level), (time + EDGE / 2, value)]
            level = value
    return points


def fine_spans(windows, scale=1.0, plain_step=PLAIN_STEP):
    """(begin, end, step) of the stretch of each window that the rings run in."""
    spans = []
    for window in windows:
        vernier = window.mode == "vernier"
        begin = window.start + min(window.delay, 0.0) - FINE_LEAD
        tail = PLAIN_FINE if not vernier else VERNIER_FINE if abs(window.delay) <= VERNIER_WINDOW + 1e-15 else OUTSIDE_FINE
        end = window.start + max(window.delay, 0.0) + scale * tail
        spans.append((begin, min(end, window.read), VERNIER_STEP if vernier else plain_step))
    return spans


def pacer(spans):
    """Sources that hold the simulator to each span's step. Three capacitors, charged to 1 V with sines of
    0.1 V in three phases added inside the spans, bound the step through their truncation error to just below
    the span's step; with two phases the bound swung by 12% over a period and a fifth of the steps were
    rejected. A square wave that sets a time point every step does not do: each such time point drops
    the integration to first order, and moved Vernier counts; pwl corners cut the step after each to a tenth.
    The envelope switches at once: while it rose over 50 ps the steps grew past half the sine's period, the
    truncation error could no longer see the sine, and 20 ps steps followed inside a span."""
    lines = []
    for step in sorted({span[2] for span in spans}):
        name = f"{step * 1e12:g}"
        points = [(0.0, 0.0)]
        for begin, end, _ in sorted(span for span in spans if span[2] == step):
            points += [(begin - PACER_EDGE, 0.0), (begin, 1.0), (end, 1.0), (end + PACER_EDGE, 0.0)]
        omega = 2 * np.pi * PACER_SPEED / step
        lines.append(f"vpace{name} pace{name} 0 {_pwl(points, 6)}")
        for phase in range(3):
            lines += [f"bpace{name}_{phase} pace{name}_{phase} 0 v = 1 + 0.1 * v(pace{name})"
                      f" * sin({omega:.6e} * time + {phase * 2 * np.pi / 3:.6f})",
                      f"cpace{name}_{phase} pace{name}_{phase} 0 1p"]
    return lines


def plain_step(name):
    """The modulator's sequence keeps the Vernier step in its plain windows too: at 40 ps their counts moved
    by a stage and the following Vernier window's kill margin by 13 ps. The plain deck has no pacer: its rings
    already held the step under 40 ps, and pacing its idle stretches saved 4% of its points."""
    return VERNIER_STEP if name == "order" else PLAIN_STEP


def stimulus(windows, vdd, scale=1.0, plain=PLAIN_STEP):
    """Sources of the window decks and their .tran stop time (s); each source feeds a bench driver."""
    # a Vernier window ends at the latest when ref falls; realignment follows the read
    ref = [(w.start, w.read - REF_TAIL) for w in windows]
    ckv = [(w.start + w.delay, w.start + w.delay + PULSE) for w in windows if w.mode != "fixed"]
    late = [(w.start + w.delay, w.start + w.delay + PULSE) for w in windows if w.mode == "fixed"]
    fixed = [(w.start - MODE_LEAD, vdd * (w.mode == "fixed")) for w in windows]
    vmode = [(w.start - MODE_LEAD, vdd * (w.mode == "vernier")) for w in windows]
    realign = [(w.start - LEAD + 0.2e-9, w.start - 0.3e-9) for w in windows if w.realign]
    sources = {
        "ref": _pulses(ref, vdd),
        "ckv": _pulses(ckv, vdd),
        "ckv_late": _pulses(late, vdd),
        "rst": _pulses([(RESET_START, RESET_END)], vdd),
        "fixed": _levels(fixed, fixed[0][1]),
        "vmode": _levels(vmode, vmode[0][1]),
        "realign": _pulses(realign, vdd),
    }
    for bit in range(3):
        sources[f"trim{bit}"] = [(0.0, vdd * ((windows[0].trim >> bit) & 1))]
    lines = [f"v{name}_s {name}_s 0 {_pwl(points)}" for name, points in sources.items()]
    if plain is not None:
        lines += pacer(fine_spans(windows, scale, plain))
    stop = on_grid(windows[-1].read + 1e-9)
    return "\n".join(lines) + "\n", stop


def trim_stimulus(vdd, codes=tuple(range(TRIM_CODES))):
    """Each trim code in a segment of its own: the rings are reset, then both start together and run free.
    Restarting them keeps the rings' relative phase, which pulls one on the other through the sampler's
    loads, on the same course at every code."""
    resets, runs, changes = [], [], [[] for _ in range(3)]
    for index, code in enumerate(codes):
        origin = index * TRIM_SEGMENT
        go = origin + TRIM_RESET[1] + GO_DELAY
        resets.append((origin + TRIM_RESET[0], origin + TRIM_RESET[1]))
        runs.append((go, go + TRIM_RUN))
        for bit in range(3):
            changes[bit].append((origin + TRIM_RESET[0] / 2, vdd * ((code >> bit) & 1)))
    lines = [f"vrst_s rst_s 0 {_pwl(_pulses(resets, vdd))}", f"vgo_s go_s 0 {_pwl(_pulses(runs, vdd))}"]
    for bit in range(3):
        lines.append(f"vtrim{bit}_s trim{bit}_s 0 {_pwl(_levels(changes[bit], 0.0))}")
    return "\n".join(lines) + "\n", len(codes) * TRIM_SEGMENT


def trim_segments(codes=tuple(range(TRIM_CODES))):
    """(code, begin, end) of the part of each segment in which the rings run at that code."""
    go = TRIM_RESET[1] + GO_DELAY
    return [(code, index * TRIM_SEGMENT + go + TRIM_SETTLE, index * TRIM_SEGMENT + go + TRIM_RUN)
            for index, code in enumerate(codes)]
