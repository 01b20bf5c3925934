import os
import re
import subprocess
import sys

import numpy as np
import pytest

from measure import tdc
from measure import tdc_windows as plan

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8
VTH_N = 0.45
VTH_P = -0.45


def pattern(steps):
    """n0..n8 after the given number of transitions from the reset pattern."""
    phase = list(tdc.RESET_PATTERN)
    for step in range(steps % tdc.POSITIONS):
        phase[step % tdc.STAGES] ^= 1
    return tuple(phase)


def laps(steps):
    return ((steps + tdc.POSITIONS - 1) // tdc.POSITIONS) % tdc.LAPS


def reads_table(positions, windows, signs=None):
    """Output levels held from each read time, with the reset read first."""
    times = [plan.RESET_END + plan.GRID * 4] + [w.read for w in windows]
    signs = signs or [1] * len(windows)
    rows = []
    for time, steps, sign in zip(times, positions, [1] + list(signs)):
        lap = laps(steps)
        bits = [(lap >> k) & 1 for k in (4, 3, 2, 1, 0)]
        bits += list(reversed(pattern(steps)))
        bits.append(sign)
        rows.append([time] + [VDD * b for b in bits])
    return dict(zip(tdc.READ_COLUMNS, np.array(rows).T))


def test_position_known_answers():
    assert tdc.position(0, tdc.RESET_PATTERN) == 0
    assert tdc.position(1, pattern(1)) == 1
    assert tdc.position(1, pattern(9)) == 9
    assert tdc.position(1, pattern(10)) == 10
    assert tdc.position(1, pattern(18)) == 18
    assert tdc.position(2, pattern(19)) == 19
    assert tdc.position(3, pattern(53)) == 53


def test_position_needs_lap_and_phase_together():
    # n0 has risen once more than the counter says: one lap short
    assert tdc.position(1, pattern(19)) == 1
    assert tdc.position(2, pattern(19)) != tdc.position(1, pattern(19))


def test_count_wraps_forward():
    before = tdc.position(laps(556), pattern(556))
    after = tdc.position(laps(579), pattern(579))
    assert (before, after) == (556, 3)
    assert tdc.count(before, after) == 23
    assert tdc.count(after, before) == tdc.WRAP - 23


def test_multiple_transitions_rejected():
    with pytest.raises(ValueError):
        tdc.position(0, (1, 1, 1, 1, 0, 1, 0, 1, 0))
    with pytest.raises(ValueError):
        tdc.position(0, (0, 1, 0, 0, 0, 1, 0, 1, 0))
    with pytest.raises(ValueError):
        tdc.position(0, (0, 1, 0))
    with pytest.raises(ValueError):
        tdc.position(40, tdc.RESET_PATTERN)


def test_readings_and_stage_fit():
    groups = [("fixed", "fixed_short", [1e-9] * 2), ("fixed", "fixed_long", [4e-9] * 2)]
    windows = plan.schedule(groups)
    stage = 75e-12
    offset = -4 / 3
    steps = [0]
    for window in windows:
        steps.append(steps[-1] + int(round(window.delay / stage + offset)))
    results = tdc.readings(reads_table(steps, windows), windows, VDD)
    assert [r[0] for r in results] == [12, 12, 52, 52]
    figures = tdc.fixed_figures(windows, results)
    assert figures["stage_ps"] == pytest.approx(75, abs=0.5)
    assert figures["fixed_offset_ps"] == pytest.approx(-100, abs=2)
    assert figures["plain_lsb_ps"] == pytest.approx(150, abs=1)


def test_stage_fit_takes_the_signed_windows_with_their_own_offsets():
    stage = 95e-12
    groups = [("fixed", "fixed_short", [1e-9] * 2), ("fixed", "fixed_long", [4e-9] * 2)]
    groups += [("signed", plan.group_name("range", d, 1e-9), [d, -d]) for d in (0.2e-9, 1e-9, 4e-9, 9e-9)]
    windows = plan.schedule(groups)
    offsets = {"fixed": -0.6, 1: 0.5, -1: 0.9}
    results = []
    for window in windows:
        sign = 1 if window.delay > 0 else -1
        offset = offsets["fixed"] if window.mode == "fixed" else offsets[sign]
        results.append((abs(window.delay) / stage + offset, int(sign > 0)))
    # the 9 ns windows lie beyond the fit's reach, so a wrapped count there leaves the fit alone
    results[-1] = (3.0, 0)
    figures = tdc.fixed_figures(windows, results)
    assert figures["stage_ps"] == pytest.approx(95, abs=0.01)
    assert figures["fixed_offset_ps"] == pytest.approx(-0.6 * 95, abs=0.1)
    swapped = [(count, 1 - sign) if window.mode == "signed" else (count, sign)
               for window, (count, sign) in zip(windows, results)]
    with pytest.raises(ValueError):
        tdc.fixed_figures(windows, swapped)


def test_fit_catches_factor_of_two_and_swapped_delays():
    stage, _ = tdc.linear_fit([1e-9, 4e-9], [13.3, 53.3])
    assert stage == pytest.approx(75e-12, rel=0.01)
    stage_double, _ = tdc.linear_fit([1e-9, 4e-9], [26.6, 106.6])
    assert stage_double == pytest.approx(37.5e-12, rel=0.01)
    with pytest.raises(ValueError):
        tdc.linear_fit([4e-9, 1e-9], [13.3, 53.3])
    with pytest.raises(ValueError):
        tdc.linear_fit([1e-9, 1e-9], [13.3, 53.3])


def test_bad_start_counts_misreads():
    windows = plan.schedule([("fixed", "bad_start", [2e-9] * 3)])
    results = [(27, 1), (80, 1), None]
    assert tdc.bad_start_errors(windows, results, 75e-12, -0.5, True) == 2
    assert tdc.bad_start_errors(windows, results[:1], 75e-12, -0.5, False) == 1


def signed_windows(range_delays):
    groups = [("signed", plan.group_name("odd", d, 1e-9), [d, -d] * 2) for d in plan.ODD_DELAYS]
    groups += [("signed", plan.group_name("range", d, 1e-9), [d, -d] * 2) for d in range_delays]
    return plan.schedule(groups)


def test_signed_offsets_and_range():
    stage = 75e-12
    windows = signed_windows((0.2e-9, 1e-9, 9e-9))
    results = []
    for window in windows:
        counts = abs(window.delay) / stage + 1.0 + 0.4 * (window.delay > 0)
        if abs(window.delay) == 9e-9:
            counts += 5
        results.append((int(round(counts)), int(window.delay > 0)))
    figures = tdc.signed_figures(windows, results, stage)
    assert figures["odd_offset_ps"] == pytest.approx(90, abs=20)
    assert figures["even_offset_ps"] == pytest.approx(30, abs=20)
    assert figures["plain_range_ns"] == pytest.approx(1.0)

    swapped = [(r[0], 1 - r[1]) for r in results]
    assert tdc.signed_figures(windows, swapped, stage)["plain_range_ns"] == 0


def test_range_uses_the_mean_over_repeated_windows():
    # shaped counts alternate around the delay, so single windows miss by up to a stage and the mean does not
    stage = 100e-12
    windows = signed_windows((4e-9, 8e-9))
    results = []
    flip = {}
    for window in windows:
        flip[window.delay] = 1 - flip.get(window.delay, 0)
        ideal = abs(window.delay) / stage
        counts = ideal + (2 if flip[window.delay] else -2) if window.group.startswith("range") else ideal
        results.append((int(round(counts)), int(window.delay > 0)))
    assert tdc.signed_figures(windows, results, stage)["plain_range_ns"] == pytest.approx(8.0)


def test_signed_figures_fail_on_an_invalid_reading():
    windows = signed_windows((1e-9,))
    results = [(10, int(w.delay > 0)) for w in windows]
    results[-1] = None
    with pytest.raises(ValueError):
        tdc.signed_figures(windows, results, 100e-12)


def ring_table(times, transitions, names=tdc.SLOW):
    """Ring node voltages from (time, stage) transitions, each toggling its node with a 10 ps ramp."""
    table = {"time": times}
    for stage, name in enumerate(names):
        level = np.full(times.size, VDD * tdc.RESET_PATTERN[stage])
        for when in sorted(t for t, s in transitions if s == stage):
            ramp = np.clip((times - when) / 10e-12 + 0.5, 0, 1)
            start = level[np.searchsorted(times, when - 10e-12)]
            level = np.where(times >= when - 5e-12, start + (VDD - 2 * start) * ramp, level)
        table[name] = level
    return table


def test_inl_by_position_finds_the_slow_stage():
    stage = 80e-12
    times = np.arange(0, 30e-9, 1e-12)
    windows = [plan.Window(2e-9, 4e-9, "signed", "range_+4", 12e-9), plan.Window(18e-9, -4e-9, "signed", "range_-4", 28e-9)]
    transitions = []
    for window in windows:
        begin = window.start + min(window.delay, 0.0)
        when = begin
        step = len(transitions)
        while when < begin + 4e-9:
            position = step % tdc.POSITIONS
            # position 5 is 20 ps slower than the others
            when += stage + (20e-12 if position == 5 else 0.0)
            transitions.append((when, position % tdc.STAGES))
            step += 1
    figures = tdc.inl_figures(ring_table(times, transitions), windows, VDD)
    inl = [figures[f"inl_position_{k}_ps"] for k in range(tdc.POSITIONS)]
    assert max(np.abs(inl)) == pytest.approx(figures["inl_ps"])
    assert 9 < figures["inl_ps"] < 12
    jumps = np.diff(inl)
    assert np.argmax(jumps) + 1 == 5
    assert jumps[4] == pytest.approx(20 - 20 / 18, abs=1)


def edges_table(times, traces):
    table = {"time": np.asarray(times)}
    for name in tdc.VERNIER_EDGE_COLUMNS[1:]:
        held_high = name.startswith("xdut.killb") or name.startswith("xdut.xcore.") and name[11:].startswith(("sr", "fr"))
        table[name] = np.zeros(len(times)) + (VDD if held_high else 0)
    for stage in range(tdc.STAGES):
        # run gates idle at run: footer on, header on
        for ring in ("s", "f"):
            table[f"xdut.xcore.{ring}r{stage}"] = np.full(len(times), VDD)
            table[f"xdut.xcore.{ring}rb{stage}"] = np.zeros(len(times))
    table.update({name: np.asarray(values, dtype=float) for name, values in traces.items()})
    return table


def step_trace(times, rise, fall=None, low=0.0, high=VDD):
    trace = np.where(np.asarray(times) >= rise, high, low).astype(float)
    if fall is not None:
        trace[np.asarray(times) >= fall] = low
    return trace


def ramp_trace(times, begin, end, low=0.0, high=VDD):
    return low + (high - low) * np.clip((np.asarray(times) - begin) / (end - begin), 0, 1)


def test_order_error_in_both_orders():
    window = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3e-9)
    times = np.arange(0, 3e-9, 1e-12)
    slow_first = edges_table(times, {"xdut.n2": step_trace(times, 1.20e-9), "xdut.f2": step_trace(times, 1.25e-9)})
    fast_first = edges_table(times, {"xdut.n2": step_trace(times, 1.25e-9), "xdut.f2": step_trace(times, 1.20e-9)})
    assert not tdc.first_pair_order_error(slow_first, window, VDD)
    assert tdc.first_pair_order_error(fast_first, window, VDD)


def kill_traces(times, offset, fired, slow_switch, fast_switch, cut):
    """A kill of cell 5 fired by f4, a lap ahead: n4 and f4 pass once (n5 and f5 follow), then fall on the
    next lap at the given times, while the headers of cell 5 are cut by a ramp that is off at cut."""
    killed, pair = 5, (5 - tdc.KILL_REACH) % tdc.STAGES
    assert pair == 4
    off_level = VDD - abs(VTH_P)
    ramp_begin = offset + cut - 50e-12 * off_level / VDD
    return {
        "xdut.f4": step_trace(times, offset + fired, offset + fast_switch),
        "xdut.n4": step_trace(times, offset + fired + 8e-12, offset + slow_switch),
        "xdut.f5": VDD - step_trace(times, offset + fired + 60e-12),
        "xdut.n5": VDD - step_trace(times, offset + fired + 68e-12),
        f"xdut.killb{killed}": VDD - step_trace(times, offset + fired + 100e-12),
        f"xdut.xcore.srb{killed}": ramp_trace(times, ramp_begin, ramp_begin + 50e-12),
        f"xdut.xcore.frb{killed}": ramp_trace(times, ramp_begin, ramp_begin + 50e-12),
    }


def test_kill_margin_known_answer_and_least_ring():
    times = np.arange(0, 4e-9, 1e-12)
    window = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3.5e-9)
    edges = edges_table(times, kill_traces(times, 1e-9, 0.2e-9, 0.65e-9, 0.60e-9, 0.45e-9))
    margins = tdc.kill_margins(edges, window, VDD, VTH_N, VTH_P)
    found = {ring: margin for margin, _, ring, *_ in margins}
    assert found["slow"] == pytest.approx(200e-12, abs=3e-12)
    assert found["fast"] == pytest.approx(150e-12, abs=3e-12)
    assert {killed for _, _, _, killed, _ in margins} == {5}
    assert not any(spurious for *_, spurious in margins)


def test_kill_margin_least_over_windows_in_both_orders():
    times = np.arange(0, 8e-9, 1e-12)
    first = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3.5e-9)
    second = plan.Window(4.5e-9, 0.0, "vernier", "vernier_+0", 7e-9)
    for wide_first in (True, False):
        switches = (0.75e-9, 0.49e-9) if wide_first else (0.49e-9, 0.75e-9)
        early = kill_traces(times, first.start, 0.2e-9, switches[0], switches[0], 0.45e-9)
        late = kill_traces(times, second.start, 0.2e-9, switches[1], switches[1], 0.45e-9)
        traces = {name: np.where(times >= second.start - 0.1e-9, late[name], early[name]) for name in early}
        figures = tdc.kill_figures(edges_table(times, traces), [first, second], VDD, VTH_N, VTH_P)
        assert figures["kill_margin_ps"] == pytest.approx(40, abs=3)
        assert figures["kills"] == 4


def test_kill_too_late_is_negative():
    times = np.arange(0, 4e-9, 1e-12)
    window = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3.5e-9)
    edges = edges_table(times, kill_traces(times, 1e-9, 0.2e-9, 0.40e-9, 0.40e-9, 0.45e-9))
    assert tdc.kill_figures(edges, [window], VDD, VTH_N, VTH_P)["kill_margin_ps"] == pytest.approx(-50, abs=3)


def test_killed_node_that_moves_counts_negative():
    times = np.arange(0, 4e-9, 1e-12)
    window = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3.5e-9)
    traces = kill_traces(times, 1e-9, 0.2e-9, 0.65e-9, 0.65e-9, 0.45e-9)
    # n5 creeps up by 0.3 V after its header is cut
    traces["xdut.n5"] = np.where(times < 1.5e-9, traces["xdut.n5"], ramp_trace(times, 1.8e-9, 2.2e-9, 0.0, 0.3))
    margins = tdc.kill_margins(edges_table(times, traces), window, VDD, VTH_N, VTH_P)
    assert min(margins)[0] < 0
    assert {ring for margin, _, ring, *_ in margins if margin < 0} == {"slow"}


def test_kick_away_from_the_other_rail_is_not_a_move():
    times = np.arange(0, 4e-9, 1e-12)
    window = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3.5e-9)
    traces = kill_traces(times, 1e-9, 0.2e-9, 0.65e-9, 0.65e-9, 0.45e-9)
    traces["xdut.n5"] = np.where(times < 1.5e-9, traces["xdut.n5"], ramp_trace(times, 1.6e-9, 1.7e-9, 0.0, -0.3))
    margins = tdc.kill_margins(edges_table(times, traces), window, VDD, VTH_N, VTH_P)
    assert min(margins)[0] == pytest.approx(200e-12, abs=3e-12)


def test_first_lap_passage_of_the_killed_cell_is_not_a_move():
    times = np.arange(0, 4e-9, 1e-12)
    window = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3.5e-9)
    traces = kill_traces(times, 1e-9, 0.2e-9, 0.65e-9, 0.65e-9, 0.45e-9)
    margins = tdc.kill_margins(edges_table(times, traces), window, VDD, VTH_N, VTH_P)
    assert min(margins)[0] == pytest.approx(200e-12, abs=3e-12)


def test_kill_without_its_fast_edge_is_timed_from_its_fall():
    times = np.arange(0, 4e-9, 1e-12)
    window = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3.5e-9)
    traces = kill_traces(times, 1e-9, 0.2e-9, 0.65e-9, 0.60e-9, 0.45e-9)
    # no fast edge at all: the kill is timed from its fall, and the fast ring has nothing to switch
    del traces["xdut.f4"]
    figures = tdc.kill_figures(edges_table(times, traces), [window], VDD, VTH_N, VTH_P)
    assert figures["spurious_kills"] == 1
    assert figures["kill_margin_ps"] == pytest.approx(200, abs=3)


def test_no_kill_cannot_be_measured():
    times = np.arange(0, 4e-9, 1e-12)
    window = plan.Window(1e-9, 0.0, "vernier", "vernier_+0", 3.5e-9)
    with pytest.raises(ValueError):
        tdc.kill_figures(edges_table(times, {}), [window], VDD, VTH_N, VTH_P)


def shaping_results(windows, stage, shaped):
    """Plain counts quantised with the residue carried into the next window, or dropped."""
    results = []
    residue = 0.0
    for window in windows:
        if window.mode == "vernier":
            results.append((2, 1))
            residue = 0.0
            continue
        exact = window.delay / stage + 3 + (residue if shaped else 0.0)
        results.append((int(np.floor(exact)), 1))
        residue = exact - np.floor(exact)
    return results


def test_shaping_error_known_answer():
    # fractions of 0.9 and 0.1 stage in runs of four: dropped residues pile up over each run
    stage = 100e-12
    fractions = [0.9] * 4 + [0.1] * 4 + [0.9] * 4
    delays = [(20 + k + fraction) * stage for k, fraction in enumerate(fractions)]
    windows = plan.schedule([("fixed", "mash_fixed", delays)])
    shaped, found_stage = tdc.shaping_error(windows, shaping_results(windows, stage, True))
    assert found_stage == pytest.approx(stage, rel=0.05)
    assert shaped < 0.7 * stage
    unshaped, _ = tdc.shaping_error(windows, shaping_results(windows, stage, False))
    assert unshaped > 1.2 * stage
    order = plan.plan_windows("order")
    assert tdc.shaping_error(order, shaping_results(order, stage, True))[0] <= stage


def test_shaping_error_restarts_at_vernier_windows():
    stage = 100e-12
    groups = [("fixed", "mash_fixed", [2.05e-9, 2.15e-9, 2.25e-9]), ("vernier", "mash_vernier", [3e-12]),
              ("fixed", "mash_fixed", [2.05e-9, 2.15e-9, 2.25e-9])]
    windows = plan.schedule(groups)
    # every plain window reads 0.5 stage high, a constant the fit cannot take for a slope
    results = []
    for window in windows:
        results.append((2, 1) if window.mode == "vernier" else (int(round(window.delay / stage + 0.5 + 3)), 1))
    worst, _ = tdc.shaping_error(windows, results)
    assert worst < 1.6 * stage


def test_shaping_error_fails_on_an_invalid_reading():
    windows = plan.schedule(plan.order_plan())
    results = shaping_results(windows, 100e-12, True)
    results[3] = None
    with pytest.raises(ValueError):
        tdc.shaping_error(windows, results)


def free_ring_table(steps_ps, fast_stage=75e-12):
    segments = plan.trim_segments()
    times = np.arange(0, segments[-1][2] + 1e-9, 1e-12)
    traces = {name: np.zeros(times.size) for name in tdc.TRIM_EDGE_COLUMNS[1:]}
    for code, begin, end in segments:
        for name, stage in (("n0", fast_stage + steps_ps[code] * 1e-12), ("f0", fast_stage),
                            ("n4", fast_stage + steps_ps[code] * 1e-12), ("f4", fast_stage)):
            period = tdc.POSITIONS * stage
            edge = begin + 0.1e-9 + (4 * stage if name.endswith("4") else 0.0)
            while edge + period / 2 < end:
                inside = (times >= edge) & (times < edge + period / 2)
                traces[name][inside] = VDD
                edge += period
    return dict(traces, time=times)


def test_trim_steps_from_free_running_periods():
    steps = [6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0]
    figures = tdc.trim_figures(free_ring_table(steps), VDD)
    for code, step in enumerate(steps):
        assert figures[f"step_code_{code}_ps"] == pytest.approx(step, abs=0.2)
    assert figures["trim_code"] == 4
    assert figures["vernier_step_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["trim_lsb_ps"] == pytest.approx(1.0, abs=0.05)
    assert figures["fast_stage_ps"] == pytest.approx(75, abs=0.5)
    assert figures["slow_stage_ps"] == pytest.approx(85, abs=0.5)


def test_trim_step_sign_follows_the_rings():
    # a fast ring slower than the slow one gives a negative step, never its magnitude
    figures = tdc.trim_figures(free_ring_table([-4.0] * 8), VDD)
    assert figures["vernier_step_ps"] == pytest.approx(-4.0, abs=0.2)


def test_lms_code_steps_toward_the_window_either_way():
    rising = {code: (6.0 + code) * 1e-12 for code in range(8)}
    falling = {code: (13.0 - code) * 1e-12 for code in range(8)}
    assert tdc.lms_code(rising) == 4
    assert tdc.lms_code({c: v - 3e-12 for c, v in rising.items()}) == 6
    assert tdc.lms_code({c: v + 4e-12 for c, v in rising.items()}) == 1
    assert tdc.lms_code({c: v - 3e-12 for c, v in falling.items()}) == 1
    assert tdc.lms_code({c: v + 9e-12 for c, v in rising.items()}) == 0
    assert tdc.lms_code({c: v - 10e-12 for c, v in rising.items()}) == 7



def test_trim_fails_when_a_ring_stops():
    table = free_ring_table([10.0] * 8)
    segment = plan.trim_segments()[5]
    table["f0"][table["time"] >= segment[1]] = 0.0
    table["f4"][table["time"] >= segment[1]] = 0.0
    with pytest.raises(ValueError):
        tdc.trim_figures(table, VDD)


def test_mash_phase_stays_bounded_and_repeats():
    phases = plan.mash_phases(20.1, 30)
    assert max(abs(p) for p in phases) < 2e-9
    assert phases[0] == 0
    assert phases[10] == pytest.approx(0, abs=1e-15)


def test_plans_hold_their_groups():
    sweep = plan.plan_windows("sweep", trim=3)
    delays = [w.delay for w in sweep if w.group.startswith("sweep_")]
    assert min(delays) == -plan.VERNIER_WINDOW and max(delays) == plan.VERNIER_WINDOW
    assert len(set(delays)) >= tdc.SWEEP_MIN_DELAYS
    for delay in set(delays):
        group = [k for k, w in enumerate(sweep) if w.delay == delay and w.group.startswith("sweep_")]
        assert len(group) >= tdc.SWEEP_MIN_REPEATS and group == list(range(group[0], group[-1] + 1))
    outside = [w.delay for w in sweep if w.group.startswith("outside_")]
    assert max(outside) == pytest.approx(plan.VERNIER_WINDOW + 3 * plan.PHASE_SPREAD)
    assert min(outside) == pytest.approx(-plan.VERNIER_WINDOW - 3 * plan.PHASE_SPREAD)
    assert [w.delay for w in sweep if w.group == "pair"] == [plan.PAIR_DELAY] * 2
    # each window beyond the window is followed by a plain one, and the Vernier window after it is realigned
    for k, window in enumerate(sweep):
        if window.group.startswith("outside_"):
            assert sweep[k + 1].mode == "fixed" and (k + 2 == len(sweep) or sweep[k + 2].realign)
    assert [w.realign for w in sweep] == [k == 0 or sweep[k - 1].mode == "fixed" for k in range(len(sweep))]
    assert [w.group for w in sweep[36:38]] == ["pair", "pair"]
    assert {w.trim for w in sweep} == {3}
    assert {w.trim for w in plan.plan_windows("order")} == {plan.TRIM_RESET_CODE}
    order = plan.plan_windows("order")
    assert [w.mode for w in order] == ["fixed"] * 6 + ["vernier", "fixed"]
    assert order[6].realign
    plain = plan.schedule(plan.plain_plan())
    assert max(abs(w.delay) for w in plain) == pytest.approx(9e-9)
    for window, following in zip(plain, plain[1:]):
        assert following.start + min(following.delay, 0) > window.read


def test_vernier_windows_follow_each_other_once_the_kills_clear():
    for name in ("sweep",):
        for scale in (1.0, plan.SLOW_SCALE):
            windows = plan.plan_windows(name, scale)
            assert windows[0].start == plan.FIRST_WINDOW + max(-windows[0].delay, 0.0)
            for window, following in zip(windows, windows[1:]):
                lead = following.start + min(following.delay, 0.0) - window.read
                assert lead == pytest.approx(scale * plan.VERNIER_LEAD if window.mode == "vernier" else plan.LEAD)
                assert following.start + min(following.delay, 0.0) - (window.read - plan.REF_TAIL) > 2e-9 - 1e-15
    for scale in (1.0, plan.SLOW_SCALE):
        order = plan.plan_windows("order", scale)
        for window, following in zip(order, order[1:]):
            lead = plan.LEAD if window.mode != "vernier" else scale * plan.VERNIER_LEAD
            assert following.start + min(following.delay, 0.0) - window.read == pytest.approx(lead)
        assert any(w.mode == "vernier" for w in order[:-1])


def test_each_plain_window_is_read_its_settle_after_the_later_edge():
    for name in ("plain", "sweep", "order"):
        for scale in (1.0, plan.SLOW_SCALE):
            for window in plan.plan_windows(name, scale):
                if window.mode != "vernier":
                    later = window.start + max(window.delay, 0.0)
                    assert -1e-15 < window.read - later - scale * plan.SETTLE < plan.GRID
    with pytest.raises(ValueError):
        plan.plan_windows("nothing")


def test_trim_segments_follow_the_run_pulses():
    text, stop = plan.trim_stimulus(VDD)
    go = [line for line in text.splitlines() if line.startswith("vgo_s")][0]
    points = [float(value[:-1]) * 1e-9 + plan.EDGE / 2 for value in go[go.index("(") + 1:-1].split()[0::2]]
    rises, falls = points[1::4], points[3::4]
    segments = plan.trim_segments()
    assert len(rises) == len(falls) == len(segments) == plan.TRIM_CODES
    assert stop == pytest.approx(plan.TRIM_CODES * plan.TRIM_SEGMENT)
    for (code, begin, end), rise, fall in zip(segments, rises, falls):
        assert begin == pytest.approx(rise + plan.TRIM_SETTLE)
        assert end == pytest.approx(fall)
        assert end - begin == pytest.approx(plan.TRIM_RUN - plan.TRIM_SETTLE)
        # the rings run free from the end of their reset, and stop before the next segment's reset
        assert rise == pytest.approx(code * plan.TRIM_SEGMENT + plan.TRIM_RESET[1] + plan.GO_DELAY)
        assert fall < (code + 1) * plan.TRIM_SEGMENT + plan.TRIM_RESET[0]


def test_slow_corners_stretch_the_windows():
    assert plan.time_scale("tt", 27) == 1.0
    assert plan.time_scale("ff", -40) == 1.0
    assert plan.time_scale("ss", 125) == plan.time_scale("ss", -40) == plan.time_scale("tt", 125) == plan.SLOW_SCALE
    vernier_only = [group for group in plan.sweep_plan() if group[0] == "vernier"]
    windows = plan.schedule(vernier_only)
    slow = plan.schedule(vernier_only, plan.SLOW_SCALE)
    assert slow[-1].read - slow[0].start == pytest.approx(plan.SLOW_SCALE * (windows[-1].read - windows[0].start), rel=0.02)
    plain = plan.schedule(plan.plain_plan())
    slow = plan.schedule(plan.plain_plan(), plan.SLOW_SCALE)
    assert [(w.delay, w.mode) for w in slow] == [(w.delay, w.mode) for w in plain]
    assert slow[-1].read > plain[-1].read


def test_stimulus_covers_every_window():
    for name in ("trim", "plain", "sweep", "order"):
        text = tdc.stimulus(name, VDD)
        assert text.rstrip().splitlines()[-1].startswith(".tran ")
    windows = plan.schedule(plan.sweep_plan())
    text, stop = plan.stimulus(windows, VDD)
    assert stop > windows[-1].read
    # ten sources, and for the Vernier and the plain windows a pacer each of an envelope and three
    # sources with their capacitors
    assert text.count("\n") == 24
    assert plan.stimulus(windows, VDD, 1.0, None)[0].count("\n") == 10
    with pytest.raises(ValueError):
        tdc.stimulus("nothing", VDD)
    trims = [line for line in tdc.stimulus("sweep", VDD, trim=5).splitlines() if line.startswith("vtrim")]
    assert [line.split(None, 3)[-1] for line in trims] == [f"pwl(0.0000n {VDD:g})", "pwl(0.0000n 0)", f"pwl(0.0000n {VDD:g})"]


def run_measure(*arguments, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "measure.tdc", *arguments], env=environment,
                          capture_output=True, cwd=ROOT)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(ValueError):
        tdc.read_table(os.path.join(CASES, "tdc_garbled_reads.txt"), tdc.READ_COLUMNS)
    with pytest.raises(ValueError):
        tdc.read_table(os.path.join(CASES, "tdc_missing_column_reads.txt"), tdc.READ_COLUMNS)
    with pytest.raises(ValueError):
        tdc.read_table(os.path.join(CASES, "tdc_text_in_edges.txt"), tdc.TRIM_EDGE_COLUMNS)
    for name in ("trim", "threshold", "plain", "sweep", "order"):
        done = run_measure(name, str(tmp_path), folder=tmp_path)
        assert done.returncode != 0
        assert b" = " not in done.stdout
    assert run_measure("stimulus", "nothing", "1.8", folder=tmp_path).returncode != 0
    assert run_measure(folder=tmp_path).returncode != 0


def test_a_group_that_cannot_be_measured_fails(tmp_path):
    # every column is there, but the run ends before the plan's later windows
    columns = sorted(set(tdc.READ_COLUMNS[1:] + tdc.VERNIER_EDGE_COLUMNS[1:]))
    times = np.arange(0, 12e-9, plan.GRID)
    rows = np.column_stack([times] + [np.where(np.arange(times.size) % 2, VDD, 0.0)] * len(columns))
    (tmp_path / "threshold").mkdir()
    with open(tmp_path / "threshold" / "tdc_threshold.log", "w") as log:
        log.write("vth_n = 5.7e-01\nvth_p = 5.6e-01\n")
    assert run_measure("threshold", str(tmp_path / "threshold"), folder=tmp_path).stdout == b"run_vth_n_v = 0.570\nrun_vth_p_v = 0.560\n"
    for name in ("plain", "sweep", "order"):
        (tmp_path / name).mkdir()
        for table in ("tdc_reads.txt", "tdc_edges.txt"):
            np.savetxt(tmp_path / name / table, rows, header=" ".join(["time"] + columns), comments="")
        done = run_measure(name, str(tmp_path / name), folder=tmp_path)
        assert done.returncode != 0
        assert b"no sample at" in done.stderr or b"exceed" in done.stderr
        assert b" = " not in done.stdout


def test_fine_spans_cover_each_race_and_leave_the_idle_coarse():
    for scale in (1.0, plan.SLOW_SCALE):
        windows = plan.plan_windows("order", scale)
        spans = plan.fine_spans(windows, scale, plan.PLAIN_STEP)
        for window, (begin, end, step) in zip(windows, spans):
            earlier = window.start + min(window.delay, 0.0)
            later = window.start + max(window.delay, 0.0)
            assert begin == pytest.approx(earlier - plan.FINE_LEAD)
            if window.mode == "vernier":
                assert (end - later, step) == (pytest.approx(scale * plan.VERNIER_FINE), plan.VERNIER_STEP)
            else:
                assert (end - later, step) == (pytest.approx(scale * plan.PLAIN_FINE), plan.PLAIN_STEP)
            assert end < window.read - 1e-9
        for (_, end, _), (begin, _, _) in zip(spans, spans[1:]):
            assert begin - end > 1e-9
    assert plan.VERNIER_STEP == 5e-12
    assert plan.plain_step("order") == plan.VERNIER_STEP and plan.plain_step("plain") == plan.PLAIN_STEP
    order = plan.plan_windows("order")
    assert {span[2] for span in plan.fine_spans(order, 1.0, plan.plain_step("order"))} == {5e-12}
    assert "vpace40" not in tdc.stimulus("order", VDD) and "pace" not in tdc.stimulus("plain", VDD)


def pwl_points(line):
    values = line[line.index("(") + 1:line.rindex(")")].split()
    return [(float(t[:-1]) * 1e-9, float(v)) for t, v in zip(values[0::2], values[1::2])]


def test_pacer_paces_inside_the_spans_only():
    spans = [(2e-9, 3e-9, 5e-12), (6e-9, 7e-9, 40e-12), (8e-9, 9e-9, 5e-12)]
    lines = plan.pacer(spans)
    assert len(lines) == 14
    waves = [re.search(r"sin\((\S+) \* time \+ (\S+)\)", line) for line in lines if line.startswith("bpace")]
    # 0.37 / 5 ps is 74 GHz and 0.37 / 40 ps 9.25 GHz, in radians a second, each in three phases
    assert [float(wave.group(1)) for wave in waves] == \
        [pytest.approx(2 * np.pi * 74e9, rel=1e-6)] * 3 + [pytest.approx(2 * np.pi * 9.25e9, rel=1e-6)] * 3
    assert [float(wave.group(2)) for wave in waves[:3]] == [0, pytest.approx(2 * np.pi / 3, abs=1e-6), pytest.approx(4 * np.pi / 3, abs=1e-6)]
    envelopes = {line.split()[0]: pwl_points(line) for line in lines if line.startswith("vpace")}
    five, forty = envelopes["vpace5"], envelopes["vpace40"]
    for begin, end, step in spans:
        envelope = five if step == 5e-12 else forty
        level = lambda time: np.interp(time, *zip(*envelope))
        assert [level(begin), level(end), level((begin + end) / 2)] == [pytest.approx(1)] * 3
        assert [level(begin - plan.PACER_EDGE), level(end + plan.PACER_EDGE)] == [pytest.approx(0, abs=1e-9)] * 2
    assert np.interp(5e-9, *zip(*five)) == 0 and np.interp(2.5e-9, *zip(*forty)) == 0


def edge_table(transitions, stop=50e-9):
    """Every Vernier column low, with n3 rising at each of the given times and falling 50 ps later."""
    times = np.arange(0, stop, 1e-12)
    table = {name: np.zeros(times.size) for name in tdc.VERNIER_EDGE_COLUMNS[1:]}
    for time in transitions:
        table["xdut.n3"][(times >= time) & (times < time + 50e-12)] = VDD
    return dict(table, time=times)


def test_a_ring_edge_outside_the_fine_steps_fails():
    windows = plan.plan_windows("sweep")[:3]
    begin, end, _ = plan.fine_spans(windows)[1]
    tdc.check_fine(edge_table([begin + 0.2e-9, end - 0.1e-9]), windows, VDD, 1.0, tdc.SLOW + tdc.FAST)
    with pytest.raises(ValueError, match="outside the fine steps"):
        tdc.check_fine(edge_table([end + 0.2e-9]), windows, VDD, 1.0, tdc.SLOW + tdc.FAST)
    # a kill that falls late fails too, while its rise at the clear is expected on the coarse steps
    table = edge_table([])
    table["xdut.killb2"][:] = VDD
    table["xdut.killb2"][(table["time"] > begin + 0.5e-9) & (table["time"] < end + 1e-9)] = 0.0
    tdc.check_fine(table, windows, VDD, 1.0, tdc.SLOW, tdc.KILLS)
    table["xdut.killb2"][:] = VDD
    table["xdut.killb2"][(table["time"] > end + 0.2e-9) & (table["time"] < end + 1e-9)] = 0.0
    with pytest.raises(ValueError, match="killb2"):
        tdc.check_fine(table, windows, VDD, 1.0, tdc.SLOW, tdc.KILLS)


def test_trim_segments_of_a_short_ramp_keep_their_codes():
    segments = plan.trim_segments((3, 4, 5))
    assert [code for code, _, _ in segments] == [3, 4, 5]
    full = plan.trim_segments()
    for index, (code, begin, end) in enumerate(segments):
        assert begin == pytest.approx(full[index][1]) and end == pytest.approx(full[index][2])
    text, stop = plan.trim_stimulus(VDD, (3, 4, 5))
    assert stop == pytest.approx(3 * plan.TRIM_SEGMENT)
    bits = {bit: pwl_points([line for line in text.splitlines() if line.startswith(f"vtrim{bit}_s")][0]) for bit in range(3)}
    for index, code in enumerate((3, 4, 5)):
        middle = index * plan.TRIM_SEGMENT + plan.TRIM_SEGMENT / 2
        level = [np.interp(middle, *zip(*bits[bit])) > VDD / 2 for bit in range(3)]
        assert sum(on << bit for bit, on in enumerate(level)) == code


def test_lms_walk_asks_for_the_codes_it_lacks():
    rising = {code: (6.0 + code) * 1e-12 for code in range(8)}
    near = {code: rising[code] for code in (3, 4, 5)}
    assert tdc.lms_code(near) == 4
    low = {code: value - 3e-12 for code, value in near.items()}
    with pytest.raises(tdc.MissingCodes) as missing:
        tdc.lms_code(low)
    assert missing.value.codes == [6, 7]
    high = {code: value + 3e-12 for code, value in near.items()}
    with pytest.raises(tdc.MissingCodes) as missing:
        tdc.lms_code(high)
    assert missing.value.codes == [1, 2]
    # with the codes it asked for, the walk ends where the whole ramp's walk does
    whole = {code: value - 3e-12 for code, value in rising.items()}
    assert tdc.lms_code({code: whole[code] for code in (3, 4, 5, 6, 7)}) == tdc.lms_code(whole) == 6
    with pytest.raises(tdc.MissingCodes):
        tdc.lms_code({3: 9e-12, 5: 11e-12})


def test_a_sample_runs_the_codes_its_walk_needs(tmp_path):
    for name, codes, steps in (("first", (3, 4, 5), [6, 7, 8, 7.5, 7.9, 8.3, 9.4, 10.5]), ("more", (6, 7), None)):
        folder = tmp_path / name
        folder.mkdir()
        steps = steps or [6, 7, 8, 7.5, 7.9, 8.3, 9.4, 10.5]
        table = free_ring_table([steps[c] for c in codes] + [10.0] * (8 - len(codes)))
        columns = tdc.TRIM_EDGE_COLUMNS
        np.savetxt(folder / "tdc_edges.txt", np.column_stack([table[c] for c in columns]),
                   header=" ".join(columns), comments="")
        (folder / "tdc_stimulus.sp").write_text(tdc.stimulus("trim", VDD, 1.0, codes))
    first, more = str(tmp_path / "first"), str(tmp_path / "more")
    assert tdc.codes_needed([first], VDD) == [6, 7]
    assert tdc.codes_needed([first, more], VDD) == []
    figures = tdc.measure_plan("trim", first, VDD, 1.0, [more])
    assert figures["trim_code"] == 6
    assert figures["vernier_step_ps"] == pytest.approx(9.4, abs=0.2)
    assert sorted(name for name in figures if name.startswith("step_code_")) == [f"step_code_{c}_ps" for c in range(3, 8)]
    with pytest.raises(ValueError):
        tdc.measure_plan("trim", first, VDD, 1.0, [first])
    (tmp_path / "more" / "tdc_stimulus.sp").write_text("* trim codes six\n")
    with pytest.raises(ValueError, match="names no trim codes"):
        tdc.codes_needed([first, more], VDD)
def sweep_line(step=10e-12, zero=14.0):
    return {k * 5e-12: zero + k * 5e-12 / step for k in range(-5, 6)}


def test_linearity_of_a_straight_sweep():
    inl, step, zero = tdc.linearity(sweep_line())
    assert inl == pytest.approx(0, abs=1e-9)
    assert step == pytest.approx(10e-12, rel=1e-6)
    assert zero == pytest.approx(14.0)
    assert tdc.linearity(sweep_line(step=5e-12))[1] == pytest.approx(5e-12, rel=1e-6)


def test_one_bent_point_gives_its_known_distance():
    # the fit takes a share 1/n of a bend at the middle delay, so the distance left is 10/11 of it
    for step in (10e-12, 5e-12):
        means = sweep_line(step)
        means[0.0] += 0.3
        assert tdc.linearity(means)[0] == pytest.approx(0.3 * 10 / 11, rel=1e-6)


def test_unequal_bends_in_both_orders():
    delays = sorted(sweep_line())
    for small, large in ((2, 8), (8, 2)):
        means = sweep_line()
        means[delays[small]] += 0.2
        means[delays[large]] -= 0.6
        design = np.column_stack([np.ones(len(delays)), delays])
        values = np.array([means[d] for d in delays])
        fitted = design @ np.linalg.solve(design.T @ design, design.T @ values)
        assert tdc.linearity(means)[0] == pytest.approx(abs(values - fitted)[large], rel=1e-6)
        assert tdc.linearity(means)[0] > 0.45
        assert tdc.linearity({d: 2 * m for d, m in means.items()})[0] == pytest.approx(
            2 * tdc.linearity(means)[0])


def test_linearity_fails_on_a_short_falling_or_garbled_sweep():
    means = sweep_line()
    with pytest.raises(ValueError):
        tdc.linearity({d: m for d, m in list(means.items())[:tdc.SWEEP_MIN_DELAYS - 1]})
    with pytest.raises(ValueError):
        tdc.linearity({d: -m for d, m in means.items()})
    with pytest.raises(ValueError):
        tdc.linearity({**means, 1e-12: float("nan")})


def sweep_results(windows, step=5e-12, zero=14.0):
    return [(int(round(tdc.KILL_REACH + zero + w.delay / step)), 0) for w in windows]


def test_sweep_means_ignore_the_sign_and_need_every_window():
    windows = plan.plan_windows("sweep")
    results = sweep_results(windows)
    means = tdc.sweep_means(windows, results)
    assert sorted(means) == sorted(plan.SWEEP_DELAYS)
    assert means[plan.SWEEP_DELAYS[0]] == pytest.approx(14.0 - 5)
    assert means[plan.SWEEP_DELAYS[-1]] == pytest.approx(14.0 + 5)
    signed = [(count, 1 - k % 2) for k, (count, _) in enumerate(results)]
    assert tdc.sweep_means(windows, signed) == means
    broken = list(results)
    broken[5] = None
    with pytest.raises(ValueError):
        tdc.sweep_means(windows, broken)
    short = [w for k, w in enumerate(windows) if k != 0]
    with pytest.raises(ValueError):
        tdc.sweep_means(short, results[1:])


def test_flags_at_the_first_pair_and_past_a_lap():
    # the first pair reads one stage
    assert [tdc.flagged((tdc.KILL_REACH + stages, 0)) for stages in (-10, 0, 1, 2, 9, 10, 18)] == \
        [True, True, True, False, False, True, True]
