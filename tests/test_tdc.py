import os
import subprocess
import sys

import numpy as np
import pytest

from measure import tdc

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8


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
    times = [tdc.RESET_END + tdc.GRID * 4] + [w.read for w in windows]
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
    groups = [("fixed", "fixed_short", [1e-9] * 2, 4), ("fixed", "fixed_long", [4e-9] * 2, 4)]
    windows = tdc.schedule(groups)
    stage = 75e-12
    offset = -4 / 3
    steps = [0]
    for window in windows:
        steps.append(steps[-1] + int(round(window.delay / stage + offset)))
    table = reads_table(steps, windows)
    results = tdc.readings(table, windows, VDD)
    assert [r[0] for r in results] == [12, 12, 52, 52]
    figures = tdc.fixed_figures(windows, results)
    assert figures["stage_ps"] == pytest.approx(75, abs=0.5)
    assert figures["fixed_offset_ps"] == pytest.approx(-100, abs=2)
    assert figures["plain_lsb_ps"] == pytest.approx(150, abs=1)


def test_fit_catches_factor_of_two_and_swapped_delays():
    stage, offset = tdc.linear_fit([1e-9, 4e-9], [13.3, 53.3])
    assert stage == pytest.approx(75e-12, rel=0.01)
    stage_double, _ = tdc.linear_fit([1e-9, 4e-9], [26.6, 106.6])
    assert stage_double == pytest.approx(37.5e-12, rel=0.01)
    with pytest.raises(ValueError):
        tdc.linear_fit([4e-9, 1e-9], [13.3, 53.3])
    with pytest.raises(ValueError):
        tdc.linear_fit([1e-9, 1e-9], [13.3, 53.3])


def test_bad_start_counts_misreads():
    windows = tdc.schedule([("fixed", "bad_start", [2e-9] * 3, 4)])
    results = [(27, 1), (80, 1), None]
    assert tdc.bad_start_errors(windows, results, 75e-12, -0.5, True) == 2
    assert tdc.bad_start_errors(windows, results[:1], 75e-12, -0.5, False) == 1


def test_signed_sign_and_offsets():
    stage = 75e-12
    odd = 1.0
    groups = [("signed", f"odd_{d * 1e9:g}", [d, -d], 4) for d in tdc.ODD_DELAYS]
    groups += [("signed", f"range_{d * 1e9:g}", [d, -d], 4) for d in (0.2e-9, 1e-9, 9e-9)]
    windows = tdc.schedule(groups)
    results = []
    for window in windows:
        counts = abs(window.delay) / stage + odd
        if window.group == "range_9":
            counts += 5
        results.append((int(round(counts)), int(window.delay > 0)))
    figures = tdc.signed_figures(windows, results, stage)
    assert figures["odd_offset_ps"] == pytest.approx(75, abs=20)
    assert figures["plain_range_ns"] == pytest.approx(1.0)

    swapped = [(r[0], 1 - r[1]) for r in results]
    assert tdc.signed_figures(windows, swapped, stage)["plain_range_ns"] == 0


def edges_table(times, traces):
    table = {"time": np.asarray(times)}
    for ring in ("n", "f", "killb"):
        for stage in range(tdc.STAGES):
            table[f"v(xdut.{ring}{stage})"] = np.zeros(len(times)) + (VDD if ring == "killb" else 0)
    table.update({name: np.asarray(values, dtype=float) for name, values in traces.items()})
    return table


def step_trace(times, rise, fall=None):
    trace = (np.asarray(times) >= rise).astype(float) * VDD
    if fall is not None:
        trace[np.asarray(times) >= fall] = 0
    return trace


def test_order_error_in_both_orders():
    window = tdc.Window(1e-9, 0.0, "vernier", "vernier_+0", 3e-9)
    times = np.arange(0, 3e-9, 1e-12)
    slow_first = edges_table(times, {"v(xdut.n2)": step_trace(times, 1.20e-9),
                                     "v(xdut.f2)": step_trace(times, 1.25e-9)})
    fast_first = edges_table(times, {"v(xdut.n2)": step_trace(times, 1.25e-9),
                                     "v(xdut.f2)": step_trace(times, 1.20e-9)})
    assert not tdc.first_pair_order_error(slow_first, window, VDD)
    assert tdc.first_pair_order_error(fast_first, window, VDD)


def test_kill_latency_takes_the_last_transition():
    window = tdc.Window(1e-9, 0.0, "vernier", "vernier_+0", 4e-9)
    times = np.arange(0, 4e-9, 1e-12)
    table = edges_table(times, {"v(xdut.killb5)": VDD - step_trace(times, 2.0e-9),
                                "v(xdut.n3)": step_trace(times, 1.9e-9),
                                "v(xdut.f4)": step_trace(times, 1.5e-9, 2.06e-9),
                                "v(xdut.n4)": step_trace(times, 1.5e-9, 2.02e-9)})
    latency, stage = tdc.kill_latency(table, window, VDD)
    assert stage == 5
    assert latency == pytest.approx(60e-12, abs=2e-12)


def test_trim_picks_step_nearest_ten_in_any_order():
    times = np.arange(0, 80e-9, 1e-12)
    traces = {"v(xdut.n0)": np.zeros(times.size), "v(xdut.f0)": np.zeros(times.size)}
    windows = []
    steps = [6, 7, 8, 9.4, 10.8, 12, 13, 14]
    for code in (3, 0, 7, 1, 6, 2, 5, 4):
        start = 1e-9 + len(windows) * 9e-9
        windows.append(tdc.Window(start, 0.25e-9, "vernier", f"trim_{code}", start + 8e-9, False, code))
        fast = 1.2e-9
        slow = fast + 9 * steps[code] * 1e-12
        for name, period in (("v(xdut.n0)", slow), ("v(xdut.f0)", fast)):
            for lap in range(4):
                edge = start + 0.2e-9 + lap * period
                traces[name] += step_trace(times, edge, edge + period / 2)
    figures = tdc.trim_figures(edges_table(times, traces), windows, VDD)
    assert figures["trim_code"] == 3
    assert figures["vernier_step_ps"] == pytest.approx(9.4, abs=0.1)
    assert figures["trim_lsb_ps"] == pytest.approx(8 / 7, abs=0.05)
    assert figures["fast_stage_ps"] == pytest.approx(1200 / 18, abs=0.5)


def test_mash_phase_stays_bounded_and_repeats():
    phases = tdc.mash_phases(20.1, 30)
    assert max(abs(p) for p in phases) < 2e-9
    assert phases[0] == 0
    assert phases[10] == pytest.approx(0, abs=1e-15)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(ValueError):
        tdc.read_table(os.path.join(CASES, "tdc_garbled_reads.txt"), tdc.READ_COLUMNS)
    with pytest.raises(ValueError):
        tdc.read_table(os.path.join(CASES, "tdc_missing_column_reads.txt"), tdc.READ_COLUMNS)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, "-m", "measure.tdc"], env=environment, capture_output=True,
                          cwd=os.path.dirname(CASES) + "/..")
    assert done.returncode != 0
    assert b" = " not in done.stdout
