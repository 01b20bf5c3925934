import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import band_search
from model.logic_fixed import FINE_GAIN_WINDOW, LOCAL_SPAN, LOCAL_WINDOW

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6

# the testbench's dco
TOP_HZ = 1.38e9
BAND_RATIO = 0.04
FINE_SPAN = 0.12
MID_ROOT = math.sqrt(712 / 1224)

# scales that put N.f 20.1 near codes 700 and 300
LOCK_700_HZ = 1.3224e9
LOCK_300_HZ = 1.2511e9


def concave(top_hz=TOP_HZ):
    def frequency(band, code):
        return top_hz * (1 - BAND_RATIO) ** band * (1 + FINE_SPAN * (math.sqrt((code + 200) / 1224) - MID_ROOT))
    return frequency


def slope_counts(top_hz, band, code):
    """Local slope of the concave dco, as the count difference over the local span."""
    hz = top_hz * (1 - BAND_RATIO) ** band * FINE_SPAN / (2 * 1224 * math.sqrt((code + 200) / 1224))
    return hz * LOCAL_SPAN * (LOCAL_WINDOW + 1) / F_REF


def lock_code(top_hz, band, ratio):
    root = (band_search.exact_ratio(ratio) * F_REF / (top_hz * (1 - BAND_RATIO) ** band) - 1) / FINE_SPAN + MID_ROOT
    return root * root * 1224 - 200


# the logic in icarus

COUNT = re.compile(r"^count band (\d+) fine (\d+) window (\d+) cycles (\d+)$", re.M)
LOADED = re.compile(r"^loaded band (\d+) fine (\d+) fine_gain (-?\d+) proportional (-?\d+) integral (-?\d+) "
                    r"band_step (-?\d+) local_low (\d+) out_of_range ([01]) gain_out_of_range ([01])$", re.M)

RUNS = {
    "15_0": (15.0, TOP_HZ),
    "16_3": (16.3, TOP_HZ),
    "20_1": (20.1, TOP_HZ),
    "22_0": (22.0, TOP_HZ),
    "lock_300": (20.1, LOCK_300_HZ),
}

_simulated = {}


def simulate(name, tmp_path_factory):
    if name in _simulated:
        return _simulated[name]
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run tb_band_search")
    ratio, top_hz = RUNS[name]
    int_word, frac_word = band_search.word_of(ratio)
    folder = tmp_path_factory.mktemp(f"band_search_{name}")
    image = folder / "tb_band_search.vvp"
    parameters = [f"-Ptb_band_search.INT_WORD={int_word}", f"-Ptb_band_search.FRAC_WORD={frac_word}",
                  f"-Ptb_band_search.TOP_HZ={top_hz!r}"]
    sources = sorted((ROOT / "logic").glob("*.sv")) + [ROOT / "tests" / "logic" / "tb_band_search.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "logic"), "-I", str(ROOT / "tests" / "logic"),
                            "-s", "tb_band_search", *parameters, "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr

    counts = [tuple(map(int, fields)) for fields in COUNT.findall(output)]
    loaded = LOADED.search(output)
    assert counts and loaded, f"tb_band_search printed no counts or no loaded values:\n{output}"
    names = ("band", "fine", "fine_gain", "proportional", "integral", "band_step", "local_low",
             "out_of_range", "gain_out_of_range")
    _simulated[name] = (ratio, top_hz, counts, dict(zip(names, map(int, loaded.groups()))))
    return _simulated[name]


def replay(counts):
    """A count function that hands back the logic's counts in order, each for the point it was read at."""
    remaining = list(counts)

    def count(band, code, window, role="search"):
        assert remaining, f"the model asks for band {band} code {code} window {window} after the logic's last count"
        printed = remaining.pop(0)
        assert printed[:3] == (band, code, window), \
            f"the model asks for band {band} code {code} window {window}, the logic read {printed[:3]}"
        return printed[3]

    return count, remaining


@pytest.mark.parametrize("name", RUNS)
def test_model_loads_what_the_logic_loads(name, tmp_path_factory):
    ratio, _, counts, loaded = simulate(name, tmp_path_factory)
    count, remaining = replay(counts)
    outcome = band_search.search(ratio, count)
    assert remaining == []

    assert outcome.flag == ""
    assert loaded["out_of_range"] == 0 and loaded["gain_out_of_range"] == 0
    assert outcome.band == loaded["band"]
    assert outcome.fine == loaded["fine"]
    assert outcome.difference == loaded["fine_gain"]
    assert outcome.proportional == loaded["proportional"]
    assert outcome.integral == loaded["integral"]
    assert (-1 if outcome.band_step is None else outcome.band_step) == loaded["band_step"]
    assert outcome.local_low == loaded["local_low"]


@pytest.mark.parametrize("name", RUNS)
def test_logic_counts_within_an_edge_of_the_model(name, tmp_path_factory):
    ratio, top_hz, counts, _ = simulate(name, tmp_path_factory)
    int_word = band_search.word_of(ratio)[0]
    reference = band_search.counter(concave(top_hz), int_word)
    for band, code, window, cycles in counts:
        assert cycles % int_word == 0
        assert abs(cycles - reference(band, code, window)) <= int_word, (band, code, window, cycles)


# the search on a concave dco

@pytest.mark.parametrize("top_hz, near", [(LOCK_300_HZ, 300), (LOCK_700_HZ, 700)])
def test_loaded_gain_follows_the_local_slope(top_hz, near):
    frequency = concave(top_hz)
    for phases in band_search.GAIN_PHASES:
        count = band_search.counter(frequency, 20, phases)
        outcome = band_search.search(20.1, count)
        assert outcome.flag == ""
        lock = lock_code(top_hz, outcome.band, 20.1)
        assert abs(lock - near) < 20
        expected = slope_counts(top_hz, outcome.band, lock)

        # the secant of codes 256 and 768 misses the local slope by a tenth or more
        secant = count(outcome.band, 768, FINE_GAIN_WINDOW) - count(outcome.band, 256, FINE_GAIN_WINDOW)
        assert abs(secant / expected - 1) >= 0.10
        assert abs(outcome.difference / expected - 1) <= 0.02
        assert abs(outcome.fine - lock) <= 10


def test_flat_fine_word_is_out_of_gain_range():
    def flat(band, code):
        return TOP_HZ * (1 - BAND_RATIO) ** band

    outcome = band_search.search(20.1, band_search.counter(flat, 20))
    assert outcome.flag == "fine gain out of range"
    assert outcome.proportional is None and outcome.fine is None


def test_fine_word_flat_about_the_lock_is_out_of_gain_range():
    # the secant still sees a gain, and puts the first word far enough up that the local pair sees none
    steep = concave()

    def clipped(band, code):
        return steep(band, min(code, 520))

    ratio = round(clipped(8, 515) / F_REF, 4)
    outcome = band_search.search(ratio, band_search.counter(clipped, int(ratio)))
    assert outcome.flag == "fine gain out of range"
    assert outcome.local_low is not None and outcome.local_low > 520
    assert outcome.proportional is None


def test_word_above_every_band_is_out_of_range():
    outcome = band_search.search(31.5, band_search.counter(concave(), 31))
    assert outcome.band == 0
    assert outcome.flag == "out of range"
    assert outcome.fine is None


# measured points

def test_missing_points_file_fails(tmp_path, capsys):
    missing = tmp_path / "absent.txt"
    with pytest.raises(band_search.Unmeasured):
        band_search.search(20.1, band_search.counter(band_search.lookup(band_search.read_points(missing)), 20))
    assert band_search.main(["figures", str(missing), "20.1", "--steps", str(tmp_path)]) == 1
    assert "unmeasured" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["8 512 16", "8 x 16 1.0e9", "8 512 16 1.0e9 3", "64 512 16 1.0e9",
                                  "8 1024 16 1.0e9", "8 512 16 -1.0e9", "8 512 16 nan", "8 512 0 1.0e9"])
def test_garbled_points_file_fails(tmp_path, capsys, line):
    points = tmp_path / "points.txt"
    points.write_text(f"# band code periods hz\n8 256 16 0.99e9\n{line}\n")
    with pytest.raises(ValueError, match=r"points\.txt:3:"):
        band_search.read_points(points)
    assert band_search.main(["plan", str(points), "20.1"]) == 1
    assert "not a point" in capsys.readouterr().err


def test_plan_asks_again_for_a_point_measured_over_too_few_periods():
    frequency = concave()
    points = {}
    for _ in range(20):
        needed, found = band_search.plan(points, [20.1])
        if not needed:
            break
        for (band, code), periods in needed.items():
            points[band, code] = (frequency(band, code), periods)
    assert found and not found[0][1][0].flag
    outcome = found[0][1][0]
    low = outcome.local_low
    assert points[outcome.band, low][1] == 16 and points[outcome.band, low + LOCAL_SPAN][1] == 16
    assert points[outcome.band, 256][1] >= 8 and points[32, 512][1] == 4

    # the local pair over four periods only is measured again
    points[outcome.band, low] = (points[outcome.band, low][0], 4)
    needed, _ = band_search.plan(points, [20.1])
    assert needed == {(outcome.band, low): 16}


def test_period_bound_from_the_points_measured():
    points = {(40, 512): (0.8e9, 4), (20, 512): (1.0e9, 4)}
    assert band_search.period_bound(points, 30, 512) == pytest.approx(1.02 / 0.8e9)
    assert band_search.period_bound(points, 20, 256) == pytest.approx(1.15 / 1.0e9)
    assert band_search.period_bound(points, 50, 512) == pytest.approx(1 / 0.35e9)
    assert band_search.period_bound({}, 30, 256) == pytest.approx(1 / 0.35e9)
