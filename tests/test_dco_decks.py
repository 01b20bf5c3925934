import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def deck(tmp_path, call):
    script = tmp_path / "deck.tcl"
    script.write_text(f"""set root {{{ROOT}}}
set dir {{{tmp_path}}}
set vdd {VDD}
set bench test
source [file join $root benches loop_decks.tcl]
puts [{call}]
""")
    env = dict(os.environ, SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice")
    result = subprocess.run(["tclsh", str(script)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def pwl_level(text, name, time_ns):
    """Level of a band source's PWL at time_ns, from the points on either side."""
    points = re.search(rf"^v{name} {name}_drive 0 pwl\(([^)]*)\)", text, re.M).group(1).split()
    times = [float(value.rstrip("n")) for value in points[0::2]]
    levels = [float(value) for value in points[1::2]]
    before = max(k for k, t in enumerate(times) if t <= time_ns)
    return levels[before]


def test_sweep_steps_each_band_in_its_own_segment(tmp_path):
    text = deck(tmp_path, "dco_deck {{0 512} {8 512} {63 512}} 2.6 sweep")
    # 20 ns to settle, then 2 ns + 5 periods of 2.6 ns for each band
    assert re.search(r"^tran 20p 65.0n 0 20p$", text, re.M)
    for index, band in enumerate([0, 8, 63]):
        middle = 20 + 15 * index + 7.5
        for bit, name in enumerate(["band0", "band1", "band2", "band3", "band4", "band5"]):
            assert pwl_level(text, name, middle) == pytest.approx(VDD * ((band >> bit) & 1))
    windows = re.findall(r"^meas tran late when v\(dco_out\)=0.9 rise=5 from=(\S+)n to=(\S+)n$", text, re.M)
    assert [(float(a), float(b)) for a, b in windows] == [(22.0, 35.0), (37.0, 50.0), (52.0, 65.0)]
    assert text.count("print dco_period") == 3


def test_settled_points_stop_after_their_last_period(tmp_path):
    text = deck(tmp_path, "dco_deck {{13 256} {14 768}} 1.0")
    runs = re.findall(r"^tran 20p (\S+)n 0 20p$", text, re.M)
    assert [float(stop) for stop in runs] == [57.0, 57.0]
    assert text.count("rise=17 td=40n") == 2
    assert text.count("destroy all") == 2
    # the second point's codes: band 14 and fine 768
    second = text.split("destroy all")[1]
    assert "alter vband1 dc = 1.8" in second and "alter vband0 dc = 0.0" in second
    assert "alter vfine9 dc = 1.8" in second and "alter vfine8 dc = 1.8" in second
