import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure.loop import step_mismatch_pct
from model import loop

ROOT = Path(__file__).resolve().parents[1]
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
    kp, ki, a = loop.design_gains(KDCO)
    return loop.LoopParams(kdco=KDCO, kp=kp, ki=ki, a=a)


# z-domain against closed forms

@pytest.mark.parametrize("crossover, zero", [(0.1e6, 0.025e6), (0.1e6, 0.05e6), (0.05e6, 0.025e6)])
def test_bandwidth_matches_type2(crossover, zero):
    params = type2(crossover, zero, a=1.0)
    assert loop.bandwidth_hz(params) == pytest.approx(type2_bandwidth(crossover, zero), rel=0.03)


@pytest.mark.parametrize("crossover, zero", [(0.1e6, 0.025e6), (0.1e6, 0.05e6)])
def test_peaking_matches_type2(crossover, zero):
    params = type2(crossover, zero, a=1.0)
    assert loop.peaking_db(params) == pytest.approx(type2_peaking_db(crossover, zero), abs=0.05)


def test_damping_of_one_peaks_near_one_and_a_quarter_db():
    assert type2_peaking_db(4, 1) == pytest.approx(1.249, abs=0.001)


def test_unstable_loop_is_refused():
    params = loop.LoopParams(kp=3000.0)
    with pytest.raises(ValueError, match="unstable"):
        loop.bandwidth_hz(params)


# time model against the z-domain

@pytest.mark.parametrize("delay", [0.5, 0.3, 1.5])
def test_time_model_equals_transfer_function(designed, delay):
    linear = replace(designed, quantise=False, modulator=False, delay=delay)
    expected = loop.transfer_step_ps(linear, 60)
    assert loop.step_response_ps(linear, 60) == pytest.approx(expected, abs=1e-6)


def test_frequency_response_from_time_model(designed):
    linear = replace(designed, quantise=False, modulator=False)
    cycles = 3000
    settled = 1 - loop.step_response_ps(linear, cycles) / linear.initial_error_ps
    impulse = np.diff(settled, prepend=0.0)
    frequency = np.array([0.3e6, 1e6, 2e6, 4e6])
    z_inverse = np.exp(-2j * np.pi * np.outer(frequency, np.arange(cycles)) / F_REF)
    from_time = np.abs(z_inverse @ impulse)
    from_z = np.abs(loop.response(loop.closed_loop(linear), frequency, F_REF))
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


def test_first_step_follows_loop_delay(designed):
    linear = replace(designed, quantise=False, modulator=False, delay=0.3)
    run = loop.simulate(linear, 2)
    moved = (run["fine"][0] - linear.fine_init) * linear.dco_gain * (1 - linear.delay)
    assert run["error_ps"][1] == pytest.approx(run["error_ps"][0] - moved * linear.t_dco_ps)
    assert run["fine"][0] > linear.fine_init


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
            count = math.floor(position + window / p.stage_ps) - math.floor(position)
        else:
            count = window / p.stage_ps
        position += window / p.stage_ps
        residue = (count * p.stage_ps - p.fixed_offset_ps) / p.t_dco_ps - pred[k]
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


@pytest.mark.parametrize("delay", [0.3, 0.5, 1.0, 1.5])
def test_reference_rate_matches_edge_by_edge(delay):
    linear = loop.LoopParams(kdco=KDCO, delay=delay, quantise=False)
    model = loop.step_response_ps(linear, 60)
    assert np.max(np.abs(model - edge_by_edge(linear, 60))) < 1.5
    assert np.sqrt(np.mean(model[:40] ** 2)) > 50

    # a count that flips on a sub-ps difference moves later cycles by a few ps
    quantised = replace(linear, quantise=True)
    model = loop.step_response_ps(quantised, 40)
    assert np.max(np.abs(model - edge_by_edge(quantised, 40))) < 10.0


# gains

@pytest.mark.parametrize("delay", [0.5, 1.5])
def test_design_hits_bandwidth_and_peaking(delay):
    kp, ki, a = loop.design_gains(KDCO, delay=delay)
    params = loop.LoopParams(kdco=KDCO, kp=kp, ki=ki, a=a, delay=delay)
    assert loop.bandwidth_mhz(params) == pytest.approx(2.0, abs=0.01)
    assert 0.5 < loop.peaking_db(params) <= 1.2
    assert a == pytest.approx(1 - math.exp(-2 * math.pi * 8e6 / F_REF))


def test_design_scales_with_dco_gain(designed):
    kp, ki, _ = loop.design_gains(KDCO / 2)
    assert kp == pytest.approx(2 * designed.kp, rel=0.01)
    assert ki == pytest.approx(2 * designed.ki, rel=0.01)


def test_factor_of_two_in_gain_is_detected(designed):
    for scale in (0.5, 2.0):
        wrong = replace(designed, kp=designed.kp * scale, ki=designed.ki * scale)
        assert not 1.6 <= loop.bandwidth_mhz(wrong) <= 2.4
        assert step_mismatch_pct(loop.step_response_ps(designed, 40),
                                 loop.step_response_ps(wrong, 40)) > 20


# modulator, tdc and fine word

def test_mash_mean_ratio_and_phase():
    params = loop.LoopParams(ratio=20.1)
    moduli = loop.mash11(params.int_word, params.frac_word, 2 ** 17)
    assert moduli.min() >= 19 and moduli.max() <= 22
    assert moduli.sum() == 20 * 2 ** 17 + params.frac_word * 2 + 1
    phase = loop.prediction(params.int_word, params.frac_word, 5000)
    direct = np.concatenate([[0], np.cumsum(moduli[:4999] - params.exact_ratio)])
    assert phase == pytest.approx(direct, abs=1e-9)
    assert np.max(np.abs(phase)) < 1


def test_prediction_is_subtracted():
    base = loop.LoopParams(quantise=False)
    plain = loop.step_response_ps(replace(base, modulator=False), 200)
    assert loop.step_response_ps(base, 200) == pytest.approx(plain, abs=1e-6)
    skewed = loop.step_response_ps(replace(base, tdc_gain_error=0.03), 200)
    assert np.max(np.abs(skewed - plain)) > 0.5


def test_tdc_error_is_first_order_shaped(designed):
    run = loop.simulate(designed, 300)
    window = (run["error_ps"] / designed.t_dco_ps + run["prediction"]) * designed.t_dco_ps \
        + designed.fixed_offset_ps
    drift = np.cumsum(run["count"] - window / designed.stage_ps)
    assert np.all(np.abs(drift) < 1)
    assert np.max(np.abs(run["count"] - window / designed.stage_ps)) > 0.3


def test_settles_with_quantisation(designed):
    error = loop.step_response_ps(designed, 200)
    assert error[0] == pytest.approx(200.0)
    tail = error[-16:]
    assert np.mean(np.abs(tail - tail.mean())) < 10
    assert np.abs(error[-50:]).max() < 30


def test_fine_word_integer_and_clamped(designed):
    run = loop.simulate(replace(designed, frequency_error_hz=-20e6, fine_init=1000), 100)
    assert np.all(run["fine"] == np.round(run["fine"]))
    assert run["fine"].max() == loop.FINE_MAX


def test_window_outside_fixed_range_fails(designed):
    with pytest.raises(ValueError, match="fixed mode"):
        loop.simulate(replace(designed, initial_error_ps=-5000), 10)


# command line

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_gains_and_step():
    result = run_cli("gains", "--kdco", "85e3")
    assert result.returncode == 0, result.stderr
    gains = dict(line.split() for line in result.stdout.splitlines())
    assert set(gains) == {"kp", "ki", "a"}
    result = run_cli("step", "--kp", gains["kp"], "--ki", gains["ki"], "--a", gains["a"],
                     "--cycles", "40")
    lines = result.stdout.splitlines()
    assert len(lines) == 40 and lines[0] == "model_ps 0 200.0000"


def test_cli_fails_on_unstable_or_bad_input():
    assert run_cli("figures", "--kp", "3000").returncode != 0
    assert run_cli("figures", "--kp", "fast").returncode != 0
