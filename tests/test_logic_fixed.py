import shutil
import subprocess
from pathlib import Path

import pytest

from model import logic_fixed as lf

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


# gain codes

def test_gain_codes_known_values():
    assert lf.gain_code(52.0) == (11 << 5) | 26
    assert lf.gain_value((11 << 5) | 26) == 52.0
    assert lf.gain_code(1.8) == (6 << 5) | 29
    assert lf.gain_value((6 << 5) | 29) == pytest.approx(1.8125)


def test_gain_code_rounds_up_into_the_next_exponent():
    # 63 is 31.5 * 2: the mantissa rounds to 32, which is 16 at the next exponent
    assert lf.gain_code(63.0) == (12 << 5) | 16
    assert lf.gain_value(lf.gain_code(63.0)) == 64.0


def test_gain_code_error_within_a_mantissa_step():
    for value in (0.05, 0.3, 1.0, 7.7, 52.3, 130.0, 700.0):
        assert abs(lf.gain_value(lf.gain_code(value)) / value - 1) <= 1 / 32


def test_gain_code_refuses_bad_input():
    with pytest.raises(ValueError):
        lf.gain_code(-1.0)
    with pytest.raises(ValueError):
        lf.gain_value(512)


# decode

def test_ring_position_round_trip():
    assert lf.ring_position(0, lf.RESET_PATTERN) == 0
    for position in range(lf.RING_POSITIONS):
        lap, ph = lf.tdc_pattern(position)
        assert lf.ring_position(lap, ph) == position


def test_ring_position_known_patterns():
    # one stage past the reset pattern, and nine (every node toggled once)
    assert lf.ring_position(1, 0b010101011) == 1
    assert lf.ring_position(1, 0b101010101) == 9
    # a stage past n0's rise belongs to the lap before it
    assert lf.ring_position(2, 0b010101011) == 19


def test_ring_position_refuses_garbled_input():
    with pytest.raises(ValueError):
        lf.ring_position(32, lf.RESET_PATTERN)
    with pytest.raises(ValueError):
        lf.ring_position(0, 512)


def test_window_count_wraps_forward():
    assert lf.window_count(16, 5) == 11
    assert lf.window_count(5, 570) == 11
    assert lf.window_count(570, 5) == 565


def test_residue_known_values_and_sign():
    # 26 stages of 5269 / 2^16 periods against a fixed offset of 8398 / 2^12
    assert lf.residue(26, False, 5269, 0, 8398) == (26 * 5269 * 2 - 8398 * 32 + 16) >> 5
    assert lf.residue(10, False, 100, 0, 0) == 63
    assert lf.residue(10, True, 100, 0, 0) == -62
    # the prediction is subtracted, not added
    assert lf.residue(0, False, 100, 3200, 0) == -100


def test_vernier_zero_adds_the_kill_reach_and_start_delay():
    # a 10 ps step at 20.1 (667 / 2^16 period) over ten stages and t_v (14.375) is 143.75 ps, 599 / 2^12
    assert lf.vernier_zero(0, 667) == 599
    assert lf.vernier_zero(107, 667) == 706
    assert lf.vernier_zero(-107, 667) == 492
    assert lf.vernier_zero(32000, 49151) == 2 ** 15 - 1
    registers = lf.Registers(0, 0, 5000, 667, 30, 40, 107)
    assert registers.offset(lf.MODE_VERNIER) == 706
    assert registers.offset(lf.MODE_FIXED) == 30
    assert registers.offset(lf.MODE_SIGNED) == 40


def test_only_signed_plain_windows_take_the_sign():
    assert lf.negative_window(0, lf.MODE_SIGNED) and lf.negative_window(0, lf.MODE_ZERO)
    assert not lf.negative_window(0, lf.MODE_VERNIER) and not lf.negative_window(0, lf.MODE_FIXED)
    assert not lf.negative_window(1, lf.MODE_SIGNED)


def test_vernier_flags_at_the_first_pair_and_past_a_lap():
    assert [lf.flagged(count) for count in (9, 10, 11, 12, 19, 20, 30)] == [True, True, True, False, False, True, True]


def test_negative_vernier_window_reads_below_its_zero():
    # about -15 ps with t_v of 4.4 steps catches up at pair 2, 12 stages against a zero of 14.375;
    # tb_tdc_decode reads the same window
    registers = lf.Registers(proportional=372, integral=208, gain_plain=5269, gain_vernier=659,
                             offset_fixed=8398, offset_plain=165, offset_vernier=-8)
    loop = lf.Loop(registers, previous=lf.ring_position(*lf.tdc_pattern(100)))
    out = loop.window(0, *lf.tdc_pattern(112), lf.MODE_VERNIER, 0)
    assert out["count"] == 12 and not out["flagged"]
    assert out["residue"] == (12 * 659 * 2 - 584 * 32 + 16) >> 5 == -90
    # the same count with the sign high reads the same
    loop = lf.Loop(registers, previous=lf.ring_position(*lf.tdc_pattern(100)))
    assert loop.window(1, *lf.tdc_pattern(112), lf.MODE_VERNIER, 0)["residue"] == -90


def test_flagged_window_leaves_the_filter():
    registers = lf.Registers(proportional=372, integral=208, gain_plain=5269, gain_vernier=659,
                             offset_fixed=8398, offset_plain=165, offset_vernier=0)
    loop = lf.Loop(registers, previous=lf.ring_position(*lf.tdc_pattern(100)))
    before = loop.filt
    for position in (110, 130):
        out = loop.window(1, *lf.tdc_pattern(position), lf.MODE_VERNIER, 0)
        assert out["flagged"] and out["residue"] is None and loop.filt == before
    # the next window counts from the flagged one's position
    out = loop.window(1, *lf.tdc_pattern(144), lf.MODE_VERNIER, 0)
    assert out["count"] == 14 and not out["flagged"] and loop.filt != before


def test_residue_saturates():
    assert lf.residue(575, False, 65535, 0, 0) == lf.RESIDUE_MAX
    assert lf.residue(575, True, 65535, 0, 0) == lf.RESIDUE_MIN


# filter

def test_filter_proportional_step():
    start = lf.FilterState()
    out = lf.filter_step(start, 10, False, 1 << 16, 0, 0, 0)
    assert out.fine == 522 and out.integrator == start.integrator and not out.clamped
    out = lf.filter_step(start, 10, True, 1 << 16, 0, 0, 0)
    assert out.fine == 502


def test_filter_pole_pulls_the_state_to_the_integrator():
    start = lf.FilterState(state=500 << 10, integrator=508 << 10)
    out = lf.filter_step(start, 0, False, 0, 0, 0, 0)
    assert out.state == (500 << 10) + ((8 << 10) * 20 * 2 >> 6)
    assert out.fine == 505


def test_filter_rounds_half_up():
    start = lf.FilterState(state=(511 << 10) + 511, integrator=(511 << 10) + 511)
    assert lf.filter_step(start, 1, False, 64, 0, 0, 0).fine == 512
    assert lf.filter_step(start, 0, False, 0, 0, 0, 0).fine == 511


def test_filter_clamps_and_holds_the_integrator():
    start = lf.FilterState()
    high = lf.filter_step(start, 500, False, 5000 << 6, 100, 0, 0)
    assert high.clamped and high.fine == lf.FINE_MAX and high.integrator == start.integrator
    low = lf.filter_step(start, 500, True, 5000 << 6, 100, 0, 0)
    assert low.clamped and low.fine == 0 and low.integrator == start.integrator


def test_combined_gain_and_bias_scale():
    # a * kp of 52 (m 26, e 11) times 5269 / 2^16 periods per count, in 2^-16 lsb
    assert lf.combine((11 << 5) | 26, 5269) == (26 * 5269 << 11) >> 10
    assert lf.combine((11 << 5) | 26, 5269, 1) == (26 * 5269 << 12) >> 10
    assert lf.scale_bias((11 << 5) | 26, 1 << 17) == 52 << 16
    assert lf.scale_bias((11 << 5) | 26, -(1 << 17)) == -(52 << 16)
    assert lf.scale_bias((6 << 5) | 29, 1 << 17) == 29 << 12


def test_zero_window_reads_a_residue_and_leaves_the_filter():
    registers = lf.Registers(proportional=372, integral=208, gain_plain=5269, gain_vernier=659,
                             offset_fixed=8398, offset_plain=165, offset_vernier=165)
    loop = lf.Loop(registers, previous=lf.ring_position(*lf.tdc_pattern(100)))
    before = loop.filt
    out = loop.window(1, *lf.tdc_pattern(103), lf.MODE_ZERO, 0)
    assert out["count"] == 3
    assert out["residue"] == lf.residue(3, False, 5269, 0, 165) != 0
    assert loop.filt == before
    # the next window counts from the zero window's position, and a signed one moves the filter
    out = loop.window(1, *lf.tdc_pattern(106), lf.MODE_SIGNED, 0)
    assert out["count"] == 3 and loop.filt != before


# modulator

@pytest.mark.parametrize("word,fraction", [(20, 6554), (15, 0), (22, 65535), (17, 32768)])
def test_mash11_mean_range_and_centre(word, fraction):
    edges = 1 << 18
    moduli, predictions = lf.mash11(word, fraction, edges + 4)
    excess = sum(m - word for m in moduli[4:])
    assert abs(excess - 2 * (2 * fraction + 1)) <= 1
    assert min(moduli[4:]) >= word - 1 and max(moduli[4:]) <= word + 2
    assert all(-(1 << 17) < p < (1 << 17) for p in predictions[4:])


def test_mash11_hold():
    moduli, predictions = lf.mash11(18, 12345, 50, hold=True)
    assert set(moduli) == {18} and set(predictions) == {0}


# the logic itself, against this transcription

def _icarus(tb, sources, *args, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to compare the logic with its transcription")
    image = tmp_path / f"{tb}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "logic"), "-I", str(ROOT / "tests" / "logic"),
                    "-s", tb, "-o", str(image), *map(str, sources)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image), *args], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_mash11_matches_the_logic(tmp_path):
    dump = tmp_path / "mash.txt"
    _icarus("tb_mash11", [ROOT / "logic" / "mash11.sv", ROOT / "tests" / "logic" / "tb_mash11.sv"],
            f"+dump={dump}", tmp_path=tmp_path)
    rows = [tuple(map(int, line.split())) for line in dump.read_text().splitlines()]
    moduli, predictions = lf.mash11(20, 24248, len(rows), held=2)
    assert len(rows) == 4000
    assert rows == list(zip(moduli, predictions))


def test_integer_calibration_matches_the_logic(tmp_path):
    dump = tmp_path / "calibration.txt"
    _icarus("tb_mash11", [ROOT / "logic" / "mash11.sv", ROOT / "tests" / "logic" / "tb_mash11.sv"],
            f"+calibration_dump={dump}", tmp_path=tmp_path)
    rows = [tuple(map(int, line.split())) for line in dump.read_text().splitlines()]
    requests = [10 <= k < 2000 for k in range(3000)]
    moduli, predictions = lf.mash11_integer(20, requests)
    assert len(rows) == 3000
    assert rows == list(zip(moduli, predictions))


def test_integer_calibration_ends_at_zero():
    requests = [k < 1500 for k in range(4000)]
    moduli, predictions = lf.mash11_integer(20, requests)
    end = max(k for k, p in enumerate(predictions) if p != 0) + 1
    assert 1500 <= end < 4000 and set(moduli[end:]) == {20} and set(predictions[end:]) == {0}
    # the whole window adds its fraction, and it ends with the last prediction within 1/64 period
    assert abs(predictions[end - 1]) < lf.CALIBRATION_EXIT + (2 * lf.CALIBRATION_FRACTION + 1)
    assert any(m != 20 for m in moduli[:end])


def test_fine_words_match_the_logic(tmp_path):
    record = tmp_path / "loop.rec"
    sources = sorted((ROOT / "logic").glob("*.sv")) + [ROOT / "tests" / "logic" / "watgro_preset.sv",
                                                         ROOT / "tests" / "logic" / "tb_watgro_logic.sv"]
    output = _icarus("tb_watgro_logic", sources, f"+record={record}", tmp_path=tmp_path)
    assert "tb_watgro_logic: 8 passed, 0 failed" in output
    rows = lf.read_record(record)
    assert len(rows) >= 200
    t_dco = 20000.0 / (20 + (2 * 6554 + 1) / 131072)
    registers = lf.Registers(proportional=372, integral=208,
                             gain_plain=int(80.0 / t_dco * 65536 + 0.5), gain_vernier=659,
                             offset_fixed=int((2 * t_dco + 50.0) / t_dco * 4096 + 0.5),
                             offset_plain=165, offset_vernier=0)
    assert lf.replay(rows, registers) == []
    # a wrong gain must show
    registers.proportional += 1
    assert lf.replay(rows, registers) != []


def test_read_record_refuses_garbled_and_empty(tmp_path):
    with pytest.raises(ValueError):
        lf.read_record(CASES / "fixed_record_garbled.txt")
    with pytest.raises(ValueError):
        lf.read_record(CASES / "fixed_record_empty.txt")
    with pytest.raises(FileNotFoundError):
        lf.read_record(tmp_path / "missing.txt")
