import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import divider

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
T = 1 / 1.1e9
EDGE = 20e-12
OUT_DELAY = 0.40e-9
LATE_DELAY = 0.45e-9
CURRENT = 0.5e-3


def wave(grid, transitions, initial):
    times, values, level = [0.0], [initial], initial
    for time, value in sorted(transitions):
        times += [time, time + EDGE]
        values += [level, value]
        level = value
    times.append(grid[-1] + 1)
    values.append(level)
    return np.interp(grid, times, values)


def edges_from(periods, first=10):
    edges = [first]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


def synth(edges, moduli, en_low=(), slivers=(), late_shift=0):
    """out rises OUT_DELAY after clk edge edges[k], and mod holds moduli[k] at that edge."""
    count = edges[-1] + 6
    grid = np.arange(0, count * T, 5e-12)
    clk = [(n * T, VDD) for n in range(count)] + [(n * T + T / 2, 0.0) for n in range(count)]
    out = [(e * T + OUT_DELAY, VDD) for e in edges] + [((e + 1) * T + OUT_DELAY, 0.0) for e in edges]
    out += [(start, VDD) for start, width in slivers] + [(start + width, 0.0) for start, width in slivers]
    shifts = np.broadcast_to(late_shift, len(edges))
    late = [((e + 2 + d) * T + LATE_DELAY, VDD) for e, d in zip(edges, shifts)]
    late += [((e + 3 + d) * T + LATE_DELAY, 0.0) for e, d in zip(edges, shifts)]
    en = [(a * T + 0.3 * T, 0.0) for a, b in en_low] + [(b * T + 0.3 * T, VDD) for a, b in en_low]
    table = {"time": grid, "v(clk)": wave(grid, clk, 0.0), "v(en)": wave(grid, en, VDD),
             "v(out)": wave(grid, out, 0.0), "v(out_late)": wave(grid, late, 0.0),
             "i(vdut)": np.full(grid.size, -CURRENT)}
    for bit, name in enumerate(divider.BITS[::-1]):
        level = [VDD * ((m >> bit) & 1) for m in moduli]
        changes = [(edges[k - 1] * T + OUT_DELAY + 0.5e-9, level[k]) for k in range(1, len(edges))]
        table[name] = wave(grid, changes, level[0])
    return table


def steady_run():
    moduli = [8] * 3 + [13] * 3 + [9] * 3 + [17] * 2 + [24] * 2 + [13, 8, 24, 9, 17] + [20] * 10
    return edges_from(moduli[:-1]), moduli


def test_clean_run_has_known_figures():
    edges, moduli = steady_run()
    figures = divider.measure(synth(edges, moduli), VDD)
    assert figures["modulus_errors"] == 0
    assert figures["runt_pulses"] == 0
    assert figures["late_errors"] == 0
    assert figures["periods_checked"] == len(moduli) - 1
    assert figures["late_delay_ps"] == pytest.approx((LATE_DELAY - OUT_DELAY) * 1e12, abs=1)
    assert figures["power_mw"] == pytest.approx(VDD * CURRENT * 1e3, rel=1e-3)


@pytest.mark.parametrize("wrong", [lambda m: 2 * m, lambda m: m + 1, lambda m: m - 1])
def test_wrong_period_is_counted(wrong):
    edges, moduli = steady_run()
    periods = list(np.diff(edges))
    periods[7] = wrong(moduli[7])
    figures = divider.measure(synth(edges_from(periods), moduli), VDD)
    assert figures["modulus_errors"] == 1


def test_modulus_comes_from_the_edge_that_starts_the_period():
    # mod applied one period late, as if loaded on the falling edge
    edges, moduli = steady_run()
    periods = [moduli[0]] + moduli[:-2]
    changes = sum(moduli[k - 1] != moduli[k] for k in range(1, len(moduli) - 1))
    figures = divider.measure(synth(edges_from(periods), moduli), VDD)
    assert figures["modulus_errors"] == changes


def test_sliver_on_out_is_a_runt():
    edges, moduli = steady_run()
    start = (edges[11] + 4) * T
    figures = divider.measure(synth(edges, moduli, slivers=[(start, 100e-12)]), VDD)
    assert figures["runt_pulses"] >= 1


def test_stop_and_restart():
    moduli = [12] * 6 + [23] * 3 + [20] * 10
    before = edges_from([12] * 5)
    edges = before + edges_from(moduli[6:-1], first=before[-1] + 60)
    en_low = [(edges[5] + 5, edges[6] - 10)]
    figures = divider.measure(synth(edges, moduli, en_low=en_low), VDD)
    assert figures["modulus_errors"] == 0
    assert figures["runt_pulses"] == 0
    assert figures["periods_checked"] == len(moduli) - 2

    # first period after the restart one clk short
    wrong = edges[:7] + [e - 1 for e in edges[7:]]
    figures = divider.measure(synth(wrong, moduli, en_low=en_low), VDD)
    assert figures["modulus_errors"] == 1

    # a pulse while stopped
    stray = [((edges[5] + 20) * T, T)]
    figures = divider.measure(synth(edges, moduli, en_low=en_low, slivers=stray), VDD)
    assert figures["runt_pulses"] == 1


def test_divider_rule_threshold():
    period = 0.8e-9
    assert divider.runt_threshold(0.8e-9, "divider", period) == pytest.approx(0.4e-9)
    for widths in ([0.45e-9, 0.35e-9], [0.35e-9, 0.45e-9]):
        assert divider.count_runts(widths, [0.8e-9, 0.8e-9], "divider", period) == 1


def test_clock_rule_catches_a_sliver_at_1_1_ghz():
    period = 1 / 1.1e9
    steady = period / 2
    widths = [steady, 100e-12, 0.95 * steady]
    assert divider.count_runts(widths, [steady] * 3, "clock", period) == 1
    # the divider rule cannot fire on a half-period pulse
    assert divider.count_runts(widths, [steady] * 3, "divider", period) == 0
    assert divider.count_runts([0.85 * steady], [steady], "clock", period) == 1


def test_unknown_rule_and_missing_reference_fail():
    with pytest.raises(ValueError):
        divider.runt_threshold(1e-9, "output", 1e-9)
    with pytest.raises(ValueError):
        divider.count_runts([1e-9], [np.nan], "divider", 1e-9)


def test_steady_minimum_in_both_orders():
    judged = np.ones(4, bool)
    modulus = np.array([9, 9, 9, 9, 9])
    for highs in ([0.80e-9, 0.78e-9], [0.78e-9, 0.80e-9]):
        pulses = [(0.0, 1e-9, True), (1.0, 7e-9, False), (2.0, highs[0], True), (3.0, 7.2e-9, False),
                  (4.0, highs[1], True), (5.0, 7.1e-9, False)]
        steady = divider.steady_minimum(pulses, [0, 0, 1, 1, 2, 2], modulus, judged)
        assert steady[(9, True)] == pytest.approx(0.78e-9)
        assert steady[(9, False)] == pytest.approx(7.1e-9)


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.8, 1.8, 0.0])
    assert divider.crossings(time, value, 0.9) == pytest.approx([1.5])
    assert divider.crossings(time, value, 0.9, rising=False) == pytest.approx([3.5])


def test_late_edge_one_period_off_is_an_error():
    edges, moduli = steady_run()
    for shift in (1, -1):
        shifts = [0] * len(edges)
        shifts[8] = shift
        figures = divider.measure(synth(edges, moduli, late_shift=shifts), VDD)
        assert figures["late_errors"] == 1
    with pytest.raises(ValueError):
        divider.measure(synth(edges, moduli, late_shift=1), VDD)


def test_mod_between_levels_fails():
    edges, moduli = steady_run()
    table = synth(edges, moduli)
    table["v(mod2)"] = np.full(table["time"].size, VDD / 2)
    with pytest.raises(ValueError):
        divider.measure(table, VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        divider.read_table(tmp_path / "none.dat")
    with pytest.raises(ValueError):
        divider.read_table(ROOT / "tests" / "cases" / "divider_garbled.dat")
    partial = tmp_path / "partial.dat"
    partial.write_text(" time v(clk)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(ValueError):
        divider.read_table(partial)


def test_script_exits_nonzero_without_data(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "measure.divider"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_mod_changed_too_soon_fails():
    edges, moduli = steady_run()
    table = synth(edges, moduli)
    late = synth(edges, moduli)
    shift = np.searchsorted(table["time"], 0.3e-9)
    table["v(mod0)"] = np.concatenate([late["v(mod0)"][shift:], np.full(shift, late["v(mod0)"][-1])])
    with pytest.raises(ValueError):
        divider.measure(table, VDD)


def reach_table(periods, moduli, en_low=()):
    table = synth(edges_from(periods), moduli, en_low=en_low)
    reach = {"time": table["time"], "v(reach_clk)": table["v(clk)"], "v(reach_en)": table["v(en)"],
             "v(reach_out)": table["v(out)"]}
    for bit, name in zip(divider.BITS, divider.REACH_BITS):
        reach[name] = table[bit]
    return reach


def reach_run():
    moduli = [m for m in divider.REACH_MODULI for _ in range(2)] + [19, 24, 14]
    return moduli[:-1], moduli


def test_reach_clean_run():
    periods, moduli = reach_run()
    figures = divider.measure_reach(reach_table(periods, moduli), VDD)
    assert figures["reach_errors"] == 0
    assert figures["reach_periods"] == len(moduli) - 1
    assert figures["reach_ghz"] == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("index", [0, 21])
def test_reach_wrong_period_is_counted(index):
    periods, moduli = reach_run()
    periods = list(periods)
    periods[index] += 1
    assert divider.measure_reach(reach_table(periods, moduli), VDD)["reach_errors"] == 1


def test_reach_missing_modulus_or_no_enable_fails():
    periods, moduli = reach_run()
    short = [m for m in moduli if m != 17]
    with pytest.raises(ValueError):
        divider.measure_reach(reach_table(short[:-1], short), VDD)
    table = reach_table(periods, moduli)
    table["v(reach_en)"] = np.zeros(table["time"].size)
    with pytest.raises(ValueError):
        divider.measure_reach(table, VDD)


# the stimulus's own order: each modulus once, in steps of -2 to +3, and the period that en cuts
REACH_ORDER = [14, 17, 15, 18, 16, 19, 22, 20, 23, 21, 24, 24]


def test_reach_each_modulus_once():
    moduli = REACH_ORDER
    figures = divider.measure_reach(reach_table(moduli[:-1], moduli), VDD)
    assert figures["reach_errors"] == 0
    assert figures["reach_periods"] == len(REACH_ORDER) - 1

    periods = list(moduli[:-1])
    periods[6] -= 1
    figures = divider.measure_reach(reach_table(periods, moduli), VDD)
    assert figures["reach_errors"] == 1


def test_reach_cut_short_fails():
    moduli = REACH_ORDER[:-2]
    with pytest.raises(ValueError):
        divider.measure_reach(reach_table(moduli[:-1], moduli), VDD)


def test_power_from_the_last_periods():
    edges, moduli = steady_run()
    table = synth(edges, moduli)
    # the current doubles inside the fifth period from the end, which a window of four periods leaves out
    change = (edges[-6] + 1) * T
    table["i(vdut)"] = np.where(table["time"] < change, -CURRENT, -2 * CURRENT)
    figures = divider.measure(table, VDD)
    assert figures["power_mw"] == pytest.approx(VDD * 2 * CURRENT * 1e3, rel=1e-3)
