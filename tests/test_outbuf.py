import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import outbuf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8
PERIOD = 1e-9
GATE = 20e-9


def ramp_wave(crossings, rise, fall, start_level, stop):
    """Piecewise-linear wave from its 50% crossings (time, +1 or -1) with full-swing ramps."""
    time, value = [0.0], [VDD * start_level]
    for when, direction in crossings:
        width = rise if direction > 0 else fall
        time += [when - width / 2, when + width / 2]
        value += [VDD * (direction < 0), VDD * (direction > 0)]
    time.append(stop)
    value.append(value[-1])
    return np.round(time, 15), np.array(value)


def clock_crossings(first, last, high):
    rises = np.arange(first, last, PERIOD)
    return sorted([(t, 1) for t in rises] + [(t + high, -1) for t in rises])


def enable_crossings(windows):
    return [edge for off, on in windows for edge in ((off, -1), (on, 1))]


def write_wave(path, out_edges, rise=100e-12, fall=100e-12, enable=((GATE, GATE + 3e-9),),
               current=-0.5e-3, stop=30e-9, glitch=None):
    out_time, out_value = ramp_wave(out_edges, rise, fall, 0, stop)
    en_time, en_value = ramp_wave(enable_crossings(enable), 80e-12, 80e-12, 1, stop)
    time = np.union1d(np.union1d(out_time, en_time), np.round(np.linspace(0, stop, 3001), 15))
    out = np.interp(time, out_time, out_value)
    if glitch is not None:
        centre, height = glitch
        time = np.union1d(time, [centre - 50e-12, centre, centre + 50e-12])
        out = np.interp(time, out_time, out_value)
        out[time == centre] = height * VDD
    en = np.interp(time, en_time, en_value)
    columns = [time, out, time, en, time, np.full_like(time, VDD), time, np.full_like(time, current)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def gated_clock(high=0.45e-9, extra=()):
    """Clock until one period after en falls, held low for three periods, then running again."""
    edges = clock_crossings(1e-9, GATE + 1e-9, high) + clock_crossings(GATE + 4e-9, 29e-9, high)
    return sorted(edges + list(extra))


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.outbuf", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# known answers

def test_clean_wave_figures(tmp_path):
    path = write_wave(tmp_path / "wave.txt", gated_clock(), rise=100e-12, fall=150e-12)
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["edge_ps"]) == pytest.approx(90.0, abs=0.5)
    assert float(printed["duty_pct"]) == pytest.approx(45.0, abs=0.1)
    assert int(printed["runt_pulses"]) == 0
    assert float(printed["power_mw"]) == pytest.approx(0.9, rel=1e-3)
    assert int(printed["missed_gates"]) == 0


def test_slower_edge_in_both_orders(tmp_path):
    slow_fall = outbuf.measure(outbuf.read_wave(write_wave(tmp_path / "a.txt", gated_clock(), 100e-12, 150e-12)))
    slow_rise = outbuf.measure(outbuf.read_wave(write_wave(tmp_path / "b.txt", gated_clock(), 150e-12, 100e-12)))
    assert slow_fall["edge_ps"] == pytest.approx(90.0, abs=0.5)
    assert slow_rise["edge_ps"] == pytest.approx(90.0, abs=0.5)
    fast = outbuf.measure(outbuf.read_wave(write_wave(tmp_path / "c.txt", gated_clock(), 50e-12, 50e-12)))
    assert fast["edge_ps"] == pytest.approx(30.0, abs=0.5)


def test_duty_is_the_high_share(tmp_path):
    high = outbuf.measure(outbuf.read_wave(write_wave(tmp_path / "a.txt", gated_clock(high=0.55e-9))))
    low = outbuf.measure(outbuf.read_wave(write_wave(tmp_path / "b.txt", gated_clock(high=0.40e-9))))
    assert high["duty_pct"] == pytest.approx(55.0, abs=0.1)
    assert low["duty_pct"] == pytest.approx(40.0, abs=0.1)


# runts

def test_sliver_after_gate_counts(tmp_path):
    sliver = [(GATE + 1.2e-9, 1), (GATE + 1.3e-9, -1)]
    figures = outbuf.measure(outbuf.read_wave(write_wave(tmp_path / "w.txt", gated_clock(extra=sliver))))
    assert figures["runt_pulses"] == 1


def test_notch_in_a_high_pulse_counts(tmp_path):
    # a notch splits the high pulse from 26 ns into three short pulses
    notch = [(26.2e-9, -1), (26.3e-9, 1)]
    figures = outbuf.measure(outbuf.read_wave(write_wave(tmp_path / "w.txt", gated_clock(extra=notch))))
    assert figures["runt_pulses"] == 3


def test_runt_threshold_is_ninety_percent(tmp_path):
    def count(width):
        extra = [(GATE + 1.2e-9, 1), (GATE + 1.2e-9 + width, -1)]
        path = write_wave(tmp_path / f"w{width:.3e}.txt", gated_clock(extra=extra))
        return outbuf.measure(outbuf.read_wave(path))["runt_pulses"]
    # the shortest steady pulse is the 0.45 ns high pulse
    assert count(0.95 * 0.45e-9) == 0
    assert count(0.85 * 0.45e-9) == 1


def test_runt_threshold_follows_the_shorter_level(tmp_path):
    def count(high, width):
        extra = [(GATE + 1.2e-9, 1), (GATE + 1.2e-9 + width, -1)]
        path = write_wave(tmp_path / f"w{high:.2e}{width:.3e}.txt", gated_clock(high=high, extra=extra))
        return outbuf.measure(outbuf.read_wave(path))["runt_pulses"]
    # shortest steady pulse 0.45 ns, high in the first case and low in the second
    assert count(0.45e-9, 0.42e-9) == 0
    assert count(0.55e-9, 0.42e-9) == 0
    assert count(0.45e-9, 0.39e-9) == 1
    assert count(0.55e-9, 0.39e-9) == 1


def test_glitch_short_of_the_middle_counts(tmp_path):
    path = write_wave(tmp_path / "w.txt", gated_clock(), glitch=(GATE + 1.5e-9, 0.4))
    assert outbuf.measure(outbuf.read_wave(path))["runt_pulses"] == 1


def test_clock_through_a_closed_gate_is_missed(tmp_path):
    edges = clock_crossings(1e-9, 29e-9, 0.45e-9)
    figures = outbuf.measure(outbuf.read_wave(write_wave(tmp_path / "w.txt", edges)))
    assert figures["missed_gates"] == 1
    assert figures["runt_pulses"] == 0


# bad input

def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path / "absent.txt")
    assert result.returncode != 0
    with pytest.raises(outbuf.WaveError):
        outbuf.read_wave(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["outbuf_garbled.txt", "outbuf_empty.txt", "outbuf_six_columns.txt",
                                  "outbuf_backwards.txt"])
def test_bad_case_files_fail(name):
    assert (CASES / name).exists()
    result = run_cli(CASES / name)
    assert result.returncode != 0
    assert "outbuf:" in result.stderr


def test_repeated_time_point_is_read(tmp_path):
    path = write_wave(tmp_path / "w.txt", gated_clock())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:500] + [lines[499]] + lines[500:]) + "\n")
    figures = outbuf.measure(outbuf.read_wave(path))
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.1)


def test_no_gate_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", clock_crossings(1e-9, 29e-9, 0.45e-9), enable=())
    with pytest.raises(outbuf.WaveError, match="never falls"):
        outbuf.measure(outbuf.read_wave(path))


def test_too_few_steady_periods_fail(tmp_path):
    edges = clock_crossings(1e-9, 8e-9, 0.45e-9) + clock_crossings(12e-9, 29e-9, 0.45e-9)
    path = write_wave(tmp_path / "w.txt", edges, enable=((8e-9, 11e-9),))
    with pytest.raises(outbuf.WaveError, match="steady periods"):
        outbuf.measure(outbuf.read_wave(path))
