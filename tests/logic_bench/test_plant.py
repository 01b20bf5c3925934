import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plant

CASES = Path(__file__).resolve().parents[1] / "cases"


def quiet(parameters):
    return plant.with_changes(parameters, dco={"jitter_ps": 0.0, "fine_pole_ns": 0.0})


def test_position_code_known_answers():
    assert plant.encode_position(0) == (0, 0b010101010)
    assert plant.encode_position(1) == (1, 0b010101011)
    assert plant.encode_position(9) == (1, 0b101010101)
    assert plant.encode_position(10) == (1, 0b101010100)
    assert plant.encode_position(18) == (1, 0b010101010)
    assert plant.encode_position(19) == (2, 0b010101011)


def test_position_code_round_trip():
    for position in range(18 * 32):
        assert plant.decode_position(*plant.encode_position(position)) == position


def test_dco_band_and_fine_direction():
    p = plant.default_parameters().dco
    assert plant.dco_frequency(p, 0, 512) == pytest.approx(p.band0_center_hz)
    assert plant.dco_frequency(p, 1, 512) < plant.dco_frequency(p, 0, 512)
    ratio = plant.dco_frequency(p, 20, 1023) / plant.dco_frequency(p, 20, 0)
    assert ratio == pytest.approx((1 + p.fine_range * 511 / 1023) / (1 - p.fine_range * 512 / 1023))
    hot = plant.dco_frequency(p, 20, 512, temperature=47.0) / plant.dco_frequency(p, 20, 512)
    assert hot == pytest.approx(1 + 20 * p.temperature_coefficient)


def test_divider_edges_a_modulus_apart():
    parameters = quiet(plant.default_parameters())
    oscillator = plant.Oscillator(parameters)
    oscillator.start(0.0)
    oscillator.release_divider(1000.0, 20)
    first = oscillator.next_edge_time()
    # the modulus loaded at an edge sets the period to the next one
    oscillator.edge(first, 17)
    second = oscillator.next_edge_time()
    assert second - first == pytest.approx(17 * 1e12 / oscillator.frequency, rel=1e-9)
    oscillator.edge(second, 23)
    assert oscillator.next_edge_time() - second == pytest.approx(23 * 1e12 / oscillator.frequency, rel=1e-9)


def test_fine_pole_delays_a_step():
    parameters = plant.with_changes(plant.default_parameters(), dco={"jitter_ps": 0.0, "fine_pole_ns": 7.0})
    oscillator = plant.Oscillator(parameters)
    oscillator.start(0.0)
    oscillator.release_divider(0.0, 20)
    slow = oscillator.target
    oscillator.advance(5000.0)
    oscillator.set_code(32, 1000)
    fast = oscillator.target
    edge = oscillator.next_edge_time()
    needed = oscillator.next_edge_phase - oscillator.phase
    assert fast > slow
    # later than at the new frequency at once, earlier than at the old one
    assert 5000.0 + needed / fast * 1e12 < edge < 5000.0 + needed / slow * 1e12


def test_plain_count_carries_its_remainder():
    tdc = plant.Tdc(plant.default_parameters().tdc, trim_reset=4)
    stage = tdc.slow_stage(4)
    counts = [tdc.measure("fixed", None, 1000.0, 4).stages for _ in range(10)]
    assert set(counts) <= {math.floor(1000.0 / stage), math.ceil(1000.0 / stage)}
    assert sum(counts) == math.floor(10 * 1000.0 / stage)


def test_signed_plain_count_has_the_arbiter_sign():
    p = plant.with_changes(plant.default_parameters(), tdc={"odd_offset_ps": 0.0}).tdc
    early, late = plant.Tdc(p, trim_reset=4), plant.Tdc(p, trim_reset=4)
    ahead = early.measure("signed", -2000.0, None, 4)
    behind = late.measure("signed", 2000.0, None, 4)
    assert (ahead.sign, behind.sign) == (0, 1)
    assert ahead.stages == behind.stages == math.floor((2000.0 + p.t_off_ps) / early.slow_stage(4))


def test_vernier_count_and_trim():
    p = plant.default_parameters().tdc
    tdc = plant.Tdc(p, trim_reset=4)
    assert tdc.vernier_step(6) == pytest.approx(p.vernier_step_ps + 2 * p.trim_step_ps)
    window = tdc.measure("vernier", 40.0, None, 4)
    assert window.stages == math.floor(40.0 / p.vernier_step_ps + p.tv_steps) + p.kill_stages == 18
    # a larger step takes fewer pairs for the same input
    tdc.realign()
    assert tdc.measure("vernier", 40.0, None, 7).stages == 16


@pytest.mark.parametrize("delay, stages", [(0.0, 14), (-15.0, 12), (15.0, 15), (-50.0, 10), (60.0, 20)])
def test_vernier_counts_from_ref_for_both_signs(delay, stages):
    # t_v of 4.4 steps of 10 ps: ckv 50 ps early catches up at the first pair and 60 ps late past a lap
    p = plant.default_parameters().tdc
    assert p.tv_steps == 4.4 and p.vernier_step_ps == 10.0
    window = plant.Tdc(p, trim_reset=4).measure("vernier", delay, None, 4)
    assert window.stages == stages and window.sign == 0


def test_vernier_carries_its_remainder_and_never_counts_back():
    p = plant.default_parameters().tdc
    tdc = plant.Tdc(p, trim_reset=4)
    counts = [tdc.measure("vernier", 2.5, None, 4).stages - p.kill_stages for _ in range(10)]
    assert sum(counts) == 46 and set(counts) == {4, 5}
    # ckv far ahead of ref: the gated fast ring starts with the slow one, and the remainder is lost
    assert tdc.measure("vernier", -200.0, None, 4).stages == p.kill_stages
    assert tdc.measure("vernier", 0.0, None, 4).stages == 14


def test_saturation_at_range():
    tdc = plant.Tdc(plant.default_parameters().tdc, trim_reset=4)
    window = tdc.measure("signed", None, None, 4)
    assert window.saturated
    assert window.stages == math.floor(tdc.p.range_ps / tdc.slow_stage(4))


def test_mean_absolute_deviation():
    assert plant.mean_absolute_deviation([1.0, 3.0, 1.0, 3.0]) == pytest.approx(1.0)
    assert plant.mean_absolute_deviation([10.0, 10.0]) == 0.0
    with pytest.raises(ValueError):
        plant.mean_absolute_deviation([])
    with pytest.raises(ValueError):
        plant.mean_absolute_deviation([1.0, float("nan")])


def test_case_file_loads():
    parameters = plant.load_parameters(CASES / "logic_plant_tt.toml")
    assert parameters.reference_period_ps == pytest.approx(20000.0)
    assert parameters.tdc.kill_stages == 10


@pytest.mark.parametrize("text, message", [
    ("[reference]\nfrequency_hz = 50e6\nduty = 0.5\n", "no \\[dco\\]"),
    ("[reference]\nfrequency_hz = 50e6\nduty = 0.5\n[dco]\nspeed = 1\n[divider]\nlate_delay_ps = 60\n[tdc]\n",
     "unknown keys"),
])
def test_bad_case_files_fail(tmp_path, text, message):
    path = tmp_path / "plant.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        plant.load_parameters(path)


def test_garbled_case_file_fails(tmp_path):
    path = tmp_path / "plant.toml"
    path.write_text("[dco\nband0 = \n")
    with pytest.raises(Exception):
        plant.load_parameters(path)


def test_phase_tracker_in_time():
    tracker = plant.PhaseTracker(20.25)
    for modulus in (20, 21, 20, 20):
        tracker.add(modulus, 1000.0)
    assert tracker.excess_ps == pytest.approx(0.0)
    tracker.add(21, 500.0)
    assert tracker.excess_ps == pytest.approx(375.0)
