import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure.loop import step_mismatch_pct
from model import blocks, calibration, corner, logic_fixed, loop, noise, relock, transfer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KDCO = 85e3
F_REF = 50e6


def type2(crossover, zero, **extra):
    """Loop whose continuous equivalent is L(s) = wp (1 + wz / s) / s."""
    kp = 2 * math.pi * crossover / KDCO
    return loop.LoopParams(kdco=KDCO, kp=kp, ki=kp * 2 * math.pi * zero / F_REF, **extra)


def type2_bandwidth(crossover, zero):
    wn = 2 * math.pi * math.sqrt(crossover * zero)
    zeta = 0.5 * math.sqrt(crossover / zero)
    b = 1 + 2 * zeta ** 2
    return wn * math.sqrt(b + math.sqrt(b ** 2 + 1)) / (2 * math.pi)


def type2_peaking_db(crossover, zero):
    c = crossover / zero
    x = (math.sqrt(1 + 2 * c) - 1) / c
    return 10 * math.log10((1 + c * x) / ((1 - x) ** 2 + c * x))


@pytest.fixture(scope="module")
def designed():
    kp, ki, a = transfer.design_gains(KDCO, delay=1.5, fine_pole_ns=7.0)
    return loop.LoopParams(kdco=KDCO, kp=kp, ki=ki, a=a, delay=1.5, fine_pole_ns=7.0)


@pytest.fixture(scope="module")
def logic_loop():
    constants = calibration.logic_constants(F_REF)
    return loop.LoopParams(kdco=KDCO, kp=constants.proportional_hz / KDCO, ki=constants.integral_hz / KDCO,
                           a=constants.pole, fine_pole_ns=calibration.DESIGN_POLE_NS,
                           delay=calibration.LOGIC_DELAY + calibration.DESIGN_LAG_NS * 1e-9 * F_REF)


# z-domain against closed forms

@pytest.mark.parametrize("crossover, zero", [(0.1e6, 0.025e6), (0.1e6, 0.05e6), (0.05e6, 0.025e6)])
def test_bandwidth_matches_type2(crossover, zero):
    params = type2(crossover, zero, a=1.0)
    assert transfer.bandwidth_hz(params) == pytest.approx(type2_bandwidth(crossover, zero), rel=0.03)


@pytest.mark.parametrize("crossover, zero", [(0.1e6, 0.025e6), (0.1e6, 0.05e6)])
def test_peaking_matches_type2(crossover, zero):
    params = type2(crossover, zero, a=1.0)
    assert transfer.peaking_db(params) == pytest.approx(type2_peaking_db(crossover, zero), abs=0.05)


def test_unstable_loop_is_refused():
    with pytest.raises(ValueError, match="unstable"):
        transfer.bandwidth_hz(loop.LoopParams(kp=3000.0))


def test_dco_taps_without_pole_split_the_period():
    params = loop.LoopParams(kdco=KDCO, delay=1.3)
    taps = transfer.dco_taps(params)
    assert taps == pytest.approx([0.0, 0.7 * KDCO / F_REF, 0.3 * KDCO / F_REF])


def test_dco_taps_with_pole_sum_to_the_gain_and_lag():
    quick = transfer.dco_taps(loop.LoopParams(kdco=KDCO, delay=1.5))
    slow = transfer.dco_taps(loop.LoopParams(kdco=KDCO, delay=1.5, fine_pole_ns=7.0))
    assert np.sum(slow) == pytest.approx(KDCO / F_REF, rel=1e-6)
    assert slow[1] < quick[1] and len(slow) > len(quick)
    # the phase lost to the pole is the gain times tau
    lost = np.sum(np.cumsum(quick) - np.cumsum(np.pad(slow, (0, 0))[: len(quick)]))
    lost += np.sum(KDCO / F_REF - np.cumsum(slow)[len(quick):])
    assert lost == pytest.approx(KDCO * 7e-9, rel=1e-3)


# time model against the z-domain

@pytest.mark.parametrize("delay, pole", [(0.5, 0.0), (1.5, 0.0), (1.5, 7.0), (1.8, 12.0)])
def test_time_model_equals_transfer_function(designed, delay, pole):
    linear = replace(designed, quantise=False, modulator=False, delay=delay, fine_pole_ns=pole)
    expected = transfer.transfer_step_ps(linear, 80)
    assert loop.step_response_ps(linear, 80) == pytest.approx(expected, abs=1e-6)


def test_frequency_response_from_time_model(designed):
    linear = replace(designed, quantise=False, modulator=False)
    cycles = 3000
    settled = 1 - loop.step_response_ps(linear, cycles) / linear.initial_error_ps
    impulse = np.diff(settled, prepend=0.0)
    frequency = np.array([0.3e6, 1e6, 2e6, 4e6])
    z_inverse = np.exp(-2j * np.pi * np.outer(frequency, np.arange(cycles)) / F_REF)
    from_time = np.abs(z_inverse @ impulse)
    from_z = np.abs(transfer.response(transfer.closed_loop(linear), frequency, F_REF))
    assert from_time == pytest.approx(from_z, rel=1e-3)
    assert from_time[2] == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_time_model_matches_sampled_continuous_loop():
    crossover, zero = 0.1e6, 0.025e6
    params = type2(crossover, zero, a=1.0, quantise=False, modulator=False)
    error = loop.step_response_ps(params, 1000)
    wn = 2 * math.pi * math.sqrt(crossover * zero)
    t = np.arange(1000) / F_REF
    continuous = params.initial_error_ps * np.exp(-wn * t) * (1 - wn * t)
    assert np.max(np.abs(error - continuous)) < 0.02 * params.initial_error_ps


def edge_by_edge(p, cycles):
    """Same loop with the DCO integrated edge by edge and each word switched at its own time."""
    moduli = loop.mash11(p.int_word, p.frac_word, cycles)
    pred = loop.prediction(p.int_word, p.frac_word, cycles)
    f_lock = p.exact_ratio * p.f_ref
    switches = [(-1.0, p.fine_init)]
    ckv = p.initial_error_ps * 1e-12
    position, integral, smooth = 0.0, p.fine_init, p.fine_init
    errors = []
    for k in range(cycles):
        edge = k / p.f_ref
        errors.append((ckv - edge) * 1e12 - pred[k] * p.t_dco_ps)

        window = (ckv - edge) * 1e12 + p.fixed_offset_ps
        if p.quantise:
            count = math.floor(position + window / p.plain_lsb_ps) - math.floor(position)
        else:
            count = window / p.plain_lsb_ps
        position += window / p.plain_lsb_ps
        residue = (count * p.plain_lsb_ps - p.fixed_offset_ps) / p.t_dco_ps - pred[k]
        if p.quantise:
            residue = math.floor(residue * 4096 + 0.5) / 4096
        smooth += p.a * (p.kp * residue + integral - smooth)
        integral += p.ki * residue
        word = math.floor(smooth + 0.5) if p.quantise else smooth
        switches.append((edge + p.delay / p.f_ref, word))

        remaining, t = float(moduli[k]), ckv
        while True:
            word = [w for at, w in switches if at <= t][-1]
            frequency = f_lock + p.kdco * (word - p.fine_init)
            later = [at for at, _ in switches if at > t]
            if not later or (later[0] - t) * frequency >= remaining:
                ckv = t + remaining / frequency
                break
            remaining -= (later[0] - t) * frequency
            t = later[0]
    return np.array(errors)


@pytest.mark.parametrize("delay", [0.3, 1.0, 1.5])
def test_reference_rate_matches_edge_by_edge(delay):
    linear = loop.LoopParams(kdco=KDCO, delay=delay, quantise=False)
    model = loop.step_response_ps(linear, 60)
    assert np.max(np.abs(model - edge_by_edge(linear, 60))) < 1.5
    assert np.sqrt(np.mean(model[:40] ** 2)) > 50


# gains

def test_design_hits_bandwidth_and_peaking(designed):
    assert transfer.bandwidth_mhz(designed) == pytest.approx(2.0, abs=0.01)
    assert 0.5 < transfer.peaking_db(designed) <= 1.2
    assert designed.a == pytest.approx(1 - math.exp(-2 * math.pi * 8e6 / F_REF))


def test_factor_of_two_in_gain_is_detected(designed):
    for scale in (0.5, 2.0):
        wrong = replace(designed, kp=designed.kp * scale, ki=designed.ki * scale)
        assert not 1.6 <= transfer.bandwidth_mhz(wrong) <= 2.4
        assert step_mismatch_pct(loop.step_response_ps(designed, 40),
                                 loop.step_response_ps(wrong, 40)) > 20


def test_window_count_spans_one_period_more_than_the_window():
    # 4097 periods of a ckv at exactly f_ref read 4097 edges, times N
    assert calibration.window_cycles(20 * F_REF, 20, 4096, 0.5, F_REF) == 4097 * 20
    assert calibration.window_cycles(20 * F_REF * 0.999, 20, 4096, 0.0, F_REF) == 4092 * 20


def test_fine_gain_count_is_off_by_two_edges_at_most():
    true = 85e3
    f_low = 1e9 - 256 * true
    counts = calibration.count_differences(f_low, f_low + 512 * true, 20, 4096, F_REF)
    exact = 512 * true * 4097 / F_REF
    # each count is an edge short or over
    assert min(counts) > exact - 40 and max(counts) < exact + 40
    assert max(counts) - min(counts) == 40
    assert all(count % 20 == 0 for count in counts)


def test_loaded_gains_follow_the_inverse_of_the_count():
    count = round(KDCO / F_REF * 2 ** 21)
    kp, ki, a = calibration.loaded_gains(count, F_REF)
    kp2, ki2, a2 = calibration.loaded_gains(count // 2, F_REF)
    assert kp2 / kp == pytest.approx(2.0, rel=0.07) and ki2 / ki == pytest.approx(2.0, rel=0.07)
    assert a == a2 == pytest.approx(0.625)
    kp0, ki0 = calibration.logic_constants(F_REF).dimensionless()
    assert kp0 == pytest.approx(kp * KDCO / F_REF, rel=0.04)
    assert ki0 == pytest.approx(ki * KDCO / F_REF, rel=0.04)
    with pytest.raises(ValueError):
        calibration.loaded_gains(0, F_REF)


def test_loop_registers_are_the_logic_reset_values():
    text = (ROOT / "logic" / "reset_defaults.svh").read_text()
    proportional, integral = calibration.loop_registers(F_REF)
    assert f"LOOP_PROPORTIONAL = 24'd{proportional};" in text
    assert f"LOOP_INTEGRAL = 24'd{integral};" in text


def test_corner_loads_the_gain_about_its_lock_code():
    values = corner.read_corner(CASES / "model_corner.txt")
    codes = np.array([256, 384, 512, 640, 768])
    values["fine_codes"] = list(codes)
    values["fine_hz"] = list(984.56e6 + 120e3 * (codes - 512) - 60 * (codes - 512) ** 2)
    case = corner.Corner(values)
    assert case.lock_code == pytest.approx(700, abs=2)
    local = 120e3 - 120 * (case.lock_code - 512)
    counts = case.measured_gains()
    gains = counts * F_REF / (256 * 8193)
    assert np.all(np.abs(gains / local - 1) < 0.02)
    # the secant from 256 to 768 reads the slope at mid code, 23% over
    assert 120e3 / local > 1.2


def test_worst_bandwidth_is_farthest_in_either_order(designed):
    narrow = replace(designed, kp=designed.kp * 0.8, ki=designed.ki * 0.8)
    wide = replace(designed, kp=designed.kp * 1.1, ki=designed.ki * 1.1)
    for cases in ([narrow, designed, wide], [wide, designed, narrow]):
        bandwidth, peaking = calibration.worst_bandwidth_peaking(cases)
        assert bandwidth == pytest.approx(transfer.bandwidth_mhz(narrow))
        assert peaking == pytest.approx(max(transfer.peaking_db(c) for c in cases))


# modulator and tdc

def test_mash_mean_ratio_and_phase():
    params = loop.LoopParams(ratio=20.1)
    moduli = loop.mash11(params.int_word, params.frac_word, 2 ** 17)
    assert moduli.min() >= 19 and moduli.max() <= 22
    assert moduli.sum() == 20 * 2 ** 17 + params.frac_word * 2 + 1
    phase = loop.prediction(params.int_word, params.frac_word, 5000)
    direct = np.concatenate([[0], np.cumsum(moduli[:4999] - params.exact_ratio)])
    assert phase == pytest.approx(direct, abs=1e-9)
    assert np.max(np.abs(phase)) < 1


def test_plain_error_is_first_order_shaped():
    tdc = loop.Tdc(loop.LoopParams(plain_lsb_ps=75.0))
    rng = np.random.default_rng(1)
    errors = [tdc.plain(w)[1]["plain"] for w in rng.uniform(1000, 3000, 2000)]
    assert np.all(np.abs(np.cumsum(errors)) < 75.0)
    assert np.std(errors) > 20


def test_realignment_loses_the_residue_once():
    params = loop.LoopParams(plain_lsb_ps=100.0, stages_per_lsb=1)
    tdc = loop.Tdc(params)
    tdc.plain(2050.0)
    tdc.vernier(5.0)
    # half an LSB is lost at the realignment, and one count goes missing once it would have carried
    parts = [tdc.plain(window)[1] for window in (2000.0, 2060.0, 2000.0)]
    assert [part["realign"] for part in parts] == pytest.approx([0.0, -100.0, 0.0])
    # the shadow ring runs 20.5 to 81.1 LSB, so its shaped errors add up to 0.5 - 0.1 LSB
    assert sum(part["plain"] for part in parts) == pytest.approx(40.0)


def test_realignment_credit_centres_the_lost_residue():
    rng = np.random.default_rng(3)
    means = {}
    for credit in (0.0, 0.5):
        tdc = loop.Tdc(loop.LoopParams(plain_lsb_ps=100.0, stages_per_lsb=1, realign_credit=credit))
        lost = []
        for window in rng.uniform(1000, 3000, 4000):
            tdc.vernier(5.0)
            lost.append(tdc.plain(window)[1]["realign"])
        means[credit] = np.mean(lost)
    assert means[0.0] == pytest.approx(-50.0, abs=3)
    assert means[0.5] == pytest.approx(0.0, abs=3)


def test_fixed_point_loop_refuses_a_credit_the_logic_lacks(logic_loop):
    with pytest.raises(ValueError, match="credit"):
        loop.Loop(replace(logic_loop, realign_credit=0.5, fixed_point=True))


def test_fixed_point_vernier_window_removes_the_kill_reach_and_start_delay(logic_loop):
    # a catch-up at pair 7: the ring runs 7 + 10 stages, and decode takes off the ten and 4.375 for t_v
    params = replace(logic_loop, ratio=20.1, vernier=True, fixed_point=True, vernier_step_ps=10.0)
    fixed = loop.FixedLogic(params)
    residue = fixed.window(7, logic_fixed.MODE_VERNIER, 0.0, closed=False)
    assert residue * params.t_dco_ps == pytest.approx(26.25, abs=0.5)
    # pair 2 reads below the zero, with no sign to turn it round
    assert fixed.window(2, logic_fixed.MODE_VERNIER, 0.0, closed=False) * params.t_dco_ps == pytest.approx(-23.75, abs=0.5)


def test_fixed_point_flagged_vernier_window_leaves_the_filter(logic_loop):
    params = replace(logic_loop, ratio=20.1, vernier=True, fixed_point=True, vernier_step_ps=10.0)
    fixed = loop.FixedLogic(params)
    before = fixed.filt
    fixed.window(0, logic_fixed.MODE_VERNIER, 0.0)
    fixed.window(10, logic_fixed.MODE_VERNIER, 0.0)
    assert fixed.filt == before
    fixed.window(5, logic_fixed.MODE_VERNIER, 0.0)
    assert fixed.filt != before


def test_vernier_residue_carries_and_offset_keeps_its_sign():
    params = loop.LoopParams(vernier_step_ps=10.0, odd_vernier_ps=3.0)
    tdc = loop.Tdc(params)
    # 6 ps read as 9 ps, 0.9 step ahead of t_v (4.375), so five windows carry 26.375 pairs
    counts = [tdc.vernier(6.0)[0] for _ in range(5)]
    assert sum(counts) == 26 and set(counts) == {5, 6}
    count, errors = tdc.vernier(-4.0)
    assert errors["odd"] == 3.0
    assert (count - loop.VERNIER_LEAD) * 10.0 == pytest.approx(-4.0 + errors["odd"] + errors["vernier"])
    assert count < 5


def test_inl_enters_the_count():
    flat = loop.Tdc(loop.LoopParams(plain_lsb_ps=100.0))
    bent = loop.Tdc(loop.LoopParams(plain_lsb_ps=100.0, inl_lsb=(0.0, 0.6, 0.0, -0.6)))
    diffs = [bent.plain(130.0)[0] - flat.plain(130.0)[0] for _ in range(40)]
    assert max(diffs) == 1 and min(diffs) == -1


def test_vernier_windows_in_fractional_lock():
    params = loop.LoopParams(kdco=KDCO, delay=1.5, vernier=True, initial_error_ps=0.0)
    run = loop.simulate(params, 3000)
    share = np.mean(run["vernier"][500:])
    assert 0.02 < share < 0.2
    assert np.std(run["error_ps"][500:]) < 15


def test_fine_word_integer_and_clamped(designed):
    run = loop.simulate(replace(designed, frequency_error_hz=-20e6, fine_init=1000), 100)
    assert np.all(run["fine"] == np.round(run["fine"]))
    assert run["fine"].max() == loop.FINE_MAX


# noise and spurs

def test_white_tdc_source_against_noise_bandwidth(designed):
    sigma = 10.0
    cycles = 2 ** 16
    rng = np.random.default_rng(3)
    run = {f"source_{name}": np.zeros(cycles) for name in loop.SOURCES}
    run["source_vernier"] = rng.normal(0, sigma, cycles)
    figures = noise.jitter_by_source(designed, run, None, settle=0, band=(1.0, F_REF / 2))
    impulse = transfer.filter_sequence(transfer.closed_loop(designed), np.eye(1, 4000)[0])
    expected = sigma * math.sqrt(np.sum(impulse ** 2))
    assert figures["vernier"] == pytest.approx(expected, rel=0.05)
    assert figures["total"] == pytest.approx(expected, rel=0.05)
    assert figures["plain"] == 0.0


def test_dco_noise_against_closed_form():
    dco = noise.DcoNoise(-100.0)
    f_out = 1e9
    frequency = np.geomspace(1e4, 25e6, 20001)
    rms = noise.band_rms(frequency, dco.time_psd(frequency, f_out))
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * f_out)
    assert rms == pytest.approx(expected, rel=1e-3)
    assert dco.l_dbc(1e5) == pytest.approx(-80.0)
    flicker = noise.DcoNoise(-100.0, flicker_corner_hz=1e6)
    assert flicker.l_dbc(1e6) == pytest.approx(-100.0)
    assert flicker.l_dbc(1e5) == pytest.approx(-100 + 20 + 10 * math.log10(11 / 2))


def test_dco_noise_table_follows_its_points_and_end_slopes():
    table = ((1e4, -40.0), (1e5, -65.0), (1e6, -90.0), (1e7, -110.0))
    dco = noise.DcoNoise(-90.0, table=table)
    assert dco.l_dbc([1e4, 3.16227766e5, 1e7]) == pytest.approx([-40.0, -77.5, -110.0])
    assert dco.l_dbc(1e8) == pytest.approx(-130.0)
    assert dco.l_dbc(1e3) == pytest.approx(-15.0)
    plain = noise.DcoNoise(-90.0)
    square = noise.DcoNoise(-90.0, table=((1e4, -50.0), (1e6, -90.0)))
    assert square.l_dbc([2e4, 5e6, 2e7]) == pytest.approx(plain.l_dbc([2e4, 5e6, 2e7]))


def test_dco_noise_is_high_passed_by_the_loop(designed):
    run = {f"source_{name}": np.zeros(2 ** 14) for name in loop.SOURCES}
    free = noise.DcoNoise(-90.0)
    figures = noise.jitter_by_source(designed, run, free, settle=0)
    frequency = np.geomspace(1e4, 25e6, 20001)
    open_loop = noise.band_rms(frequency, free.time_psd(frequency, designed.f_out)) * 1e12
    assert 0.05 * open_loop < figures["dco"] < 0.5 * open_loop


def test_pure_tone_spur_level():
    f_out = 1e9
    k = np.arange(2 ** 15)
    for offset, level in ((1.2345e6, -40.0), (0.3e6, -55.0)):
        amplitude = 2 * 10 ** (level / 20) / (2 * math.pi * f_out) * 1e12
        error = amplitude * np.sin(2 * math.pi * offset * k / F_REF)
        found, where = noise.spur_dbc(error, F_REF, f_out)
        assert found == pytest.approx(level, abs=0.1)
        assert where == pytest.approx(offset, abs=F_REF / len(k))


def test_spur_takes_the_larger_tone_in_either_order_and_skips_low_offsets():
    f_out = 1e9
    k = np.arange(2 ** 15)
    scale = 2 / (2 * math.pi * f_out) * 1e12
    for low, high in ((0.5e6, 3e6), (3e6, 0.5e6)):
        error = (scale * 10 ** (-50 / 20) * np.sin(2 * math.pi * low * k / F_REF)
                 + scale * 10 ** (-40 / 20) * np.sin(2 * math.pi * high * k / F_REF)
                 + scale * np.sin(2 * math.pi * 50e3 * k / F_REF))
        found, where = noise.spur_dbc(error, F_REF, f_out)
        assert found == pytest.approx(-40.0, abs=0.1)
        assert where == pytest.approx(high, abs=F_REF / len(k))


# relock

def test_relock_time_from_the_sixteen_cycle_mean():
    error = np.concatenate([np.full(40, 100.0), np.zeros(60)])
    # the mean of the next 16 falls under 30 ps once fewer than 5 of them are at 100 ps
    assert relock.relock_time_ns(error, F_REF) == pytest.approx((40 - 4) * 20.0)
    assert relock.relock_time_ns(error, F_REF, offset_cycles=1) == pytest.approx(37 * 20.0)
    assert relock.relock_time_ns(np.full(100, 40.0), F_REF) == math.inf
    assert relock.relock_time_ns(-error, F_REF) == pytest.approx(36 * 20.0)


def test_wake_preload_removes_the_drift(designed):
    gain = KDCO
    params = replace(designed, vernier=True, ratio=20.1)
    wake = relock.Wake(drift_hz=-10e6, start_error_ps=300.0, band_step_hz=21e6,
                       measured_band_step_codes=21e6 / gain, measured_kdco=gain, parked=0.5)
    error, fine, bands = relock.run_wake(params, wake, 300)
    assert bands == 0
    assert np.mean(fine[-100:]) - 512 == pytest.approx(10e6 / KDCO, abs=3)
    assert np.mean(np.abs(error[-16:])) < 30

    # a faster DCO with the word parked low needs the band below
    parked_low = replace(wake, drift_hz=10e6, parked=0.1)
    error, fine, bands = relock.run_wake(params, parked_low, 300)
    assert bands == -1
    assert np.mean(fine[-100:]) == pytest.approx(102 - 10e6 / KDCO + 21e6 / KDCO, abs=3)
    assert np.mean(np.abs(error[-16:])) < 30


def test_wake_holds_the_loop_open_until_the_preload(designed):
    params = replace(designed, ratio=20.1, plain_lsb_ps=10.0)
    wake = relock.Wake(drift_hz=5e6, start_error_ps=100.0, band_step_hz=21e6,
                       measured_band_step_codes=21e6 / KDCO, measured_kdco=KDCO, parked=0.5)
    error, fine, bands = relock.run_wake(params, wake, 40)
    assert set(fine[:relock.PRELOAD_WINDOW]) == {512}
    assert fine[relock.PRELOAD_WINDOW] == pytest.approx(512 - 5e6 / KDCO, abs=4)
    # the drift runs on while the loop is open, OPEN_CYCLES before the first window too
    slope = 5e6 / F_REF * params.t_dco_ps
    assert error[0] == pytest.approx(100.0 - relock.OPEN_CYCLES * slope, abs=1)
    assert error[relock.PRELOAD_WINDOW] - error[0] == pytest.approx(-relock.PRELOAD_WINDOW * slope, rel=0.05)


def test_fixed_point_signed_window_reads_a_ckv_before_ckv_late(logic_loop):
    params = replace(logic_loop, ratio=20.1, fixed_point=True, initial_error_ps=-2500.0, modulator=False)
    model = loop.Loop(params)
    residue, count, vernier, _ = model.measure(0.0)
    assert count < 0 and not vernier
    assert residue * params.t_dco_ps == pytest.approx(-2500.0, abs=params.plain_lsb_ps)


# block measurements

def synthetic_edges(start_ns=1.3, f0=1.0, df=0.02, tau=6.0, lag=0.3, step_ns=60.0):
    edges, t, phase = [], 1.0 + start_ns - 1.0, 0.0
    dt = 0.001
    while len(edges) < 140:
        settle = max(t - step_ns - lag, 0.0)
        f = f0 + (df * (1 - math.exp(-settle / tau)) if t > step_ns + lag else 0.0)
        phase += f * dt
        t += dt
        if phase >= 1.0:
            phase -= 1.0
            edges.append(t * 1e-9)
    return [1.3e-9] + edges


def test_fine_step_recovers_pole_lag_and_start():
    start, tau, lag, before, after = blocks.fine_step(synthetic_edges(), 1.03, 60.0)
    assert start == pytest.approx(270.0, abs=1)
    assert tau == pytest.approx(6.0, rel=0.05)
    assert lag == pytest.approx(0.3, abs=0.15)
    assert before == pytest.approx(1.0e9, rel=1e-3)
    assert after - before == pytest.approx(0.02e9, rel=0.02)


def test_fine_step_refuses_garbled_and_flat_input(tmp_path):
    with pytest.raises(ValueError):
        blocks.read_edges(CASES / "model_edges_garbled.txt")
    flat = [1e-9 * (1.3 + k) for k in range(140)]
    with pytest.raises(ValueError, match="does not move"):
        blocks.fine_step(flat, 1.03, 60.0)
    assert subprocess.run([sys.executable, "-m", "model.blocks", "step", str(tmp_path / "none.txt"),
                           "1", "60"], cwd=ROOT, capture_output=True).returncode != 0


# corner files and command line

def test_corner_file_is_read():
    values = corner.read_corner(CASES / "model_corner.txt")
    assert values["ratio"] == [20.1] and len(values["inl_lsb"]) == 18
    case = corner.Corner(values)
    assert case.kdco == pytest.approx(84.1e3, rel=0.01)
    assert 1.6 < case.bandwidth_peaking()[0] < 2.4


@pytest.mark.parametrize("name", ["model_corner_missing.txt", "model_corner_garbled.txt"])
def test_bad_corner_file_fails(name):
    with pytest.raises(ValueError):
        corner.read_corner(CASES / name)
    result = run_cli("corner", str(CASES / name))
    assert result.returncode != 0 and "model:" in result.stderr


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_gains_and_step():
    result = run_cli("gains", "--kdco", "85e3", "--delay", "1.5")
    assert result.returncode == 0, result.stderr
    gains = dict(line.split() for line in result.stdout.splitlines())
    assert set(gains) == {"kp", "ki", "a"}
    result = run_cli("step", "--kp", gains["kp"], "--ki", gains["ki"], "--a", gains["a"],
                     "--delay", "1.5", "--stage-ps", "80", "--cycles", "40")
    lines = result.stdout.splitlines()
    assert len(lines) == 40 and lines[0] == "model_ps 0 200.0000"


def test_cli_fails_on_unstable_or_bad_input():
    assert run_cli("figures", "--kp", "3000").returncode != 0
    assert run_cli("figures", "--kp", "fast").returncode != 0
    assert run_cli("corner").returncode != 0


# the logic's own arithmetic

def test_fixed_point_loop_follows_the_float_loop(logic_loop):
    params = replace(logic_loop, ratio=20.1, vernier=True, initial_error_ps=300.0)
    floating = loop.simulate(params, 400)["error_ps"]
    fixed = loop.simulate(replace(params, fixed_point=True), 400)["error_ps"]
    assert np.sqrt(np.mean((fixed[:60] - floating[:60]) ** 2)) < 10
    assert np.std(fixed[200:]) < 15


def test_fixed_point_fine_words_match_the_logic_transcription(logic_loop):
    from model import logic_fixed
    params = replace(logic_loop, ratio=20.1, vernier=True, fixed_point=True, initial_error_ps=300.0,
                     frequency_error_hz=2e6)
    run = loop.simulate(params, 600)
    registers = loop.FixedLogic(params).registers
    logic = logic_fixed.Loop(registers)
    logic.filt = loop.FixedLogic(params).filt
    position = 100
    logic.window(1, *logic_fixed.tdc_pattern(position), logic_fixed.MODE_FIXED, 0)
    words = []
    for count, vernier, predicted in zip(run["count"], run["vernier"], run["prediction"]):
        position += abs(int(count)) + (logic_fixed.KILL_STAGES if vernier else 0)
        mode = logic_fixed.MODE_VERNIER if vernier else logic_fixed.MODE_FIXED
        result = logic.window(int(count >= 0), *logic_fixed.tdc_pattern(position), mode,
                              round(predicted * 2 ** 17))
        words.append(result["fine"])
    assert words == list(run["fine"].astype(int))
    assert np.any(run["vernier"]) and len(set(words)) > 5


def test_logic_constants_meet_the_target_with_the_fixed_pole(logic_loop):
    from model import logic_fixed
    assert logic_loop.a == logic_fixed.POLE
    assert transfer.bandwidth_mhz(logic_loop) == pytest.approx(2.0, abs=0.01)
    assert transfer.peaking_db(logic_loop) <= 1.2
    with pytest.raises(ValueError, match="pole"):
        loop.Loop(replace(logic_loop, a=0.6, fixed_point=True))


# one corner end to end, on fewer words

@pytest.fixture(scope="module")
def synthetic_corner():
    return corner.Corner(corner.read_corner(CASES / "model_corner.txt"))


def test_corner_jitter_spur_and_relock(synthetic_corner, tmp_path):
    figures, case, run = synthetic_corner.jitter(words=(20.1,))
    parts = [value for name, value in figures.items() if name != "total"]
    assert figures["total"] == pytest.approx(math.sqrt(sum(v ** 2 for v in parts)))
    assert 2 < figures["dco"] < 30 and figures["plain"] > 0.1
    assert case.fixed_point and case.vernier

    level, offset, word = synthetic_corner.spur(words=(20.5, 20.01))
    assert -120 < level < 0 and offset >= 100e3 and word in (20.5, 20.01)

    time, drift, parked, bands = synthetic_corner.relock(cycles=300)
    assert 0 < time < 6000 and abs(drift) == 20 and parked in relock.PARKED

    names, rows = corner.phase_noise_table(synthetic_corner, case, run)
    assert names[0] == "offset_hz" and names[-1] == "total" and "dco" in names
    table = tmp_path / "phase_noise.txt"
    table.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.6g}" for x in row) for row in rows))
    picture = tmp_path / "phase_noise.png"
    result = subprocess.run([sys.executable, "scripts/plot_phase_noise.py", str(table), str(picture), "test"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert picture.stat().st_size > 1000


def test_plot_refuses_a_garbled_table(tmp_path):
    table = tmp_path / "phase_noise.txt"
    table.write_text("offset_hz dco total\n1e4 -90 -90\n2e4 -9O -91\n3e4 -92 -92\n")
    result = subprocess.run([sys.executable, "scripts/plot_phase_noise.py", str(table),
                             str(tmp_path / "out.png"), "test"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "not a number" in result.stderr
