import dataclasses
import math

import cocotb
import numpy as np

import plant
import harness
from harness import Bench
from model import logic_fixed

# limits in reference cycles
LOCK_CYCLES = 32000
HOLD_CYCLES = 600
FAILURE_CYCLES = 40000
RELOCK_CYCLES = 300
PLAIN_LOCK_CYCLES = 200
CONFIG_CYCLES = 8
LOL_CYCLES = 16
PHASE_STEP_PS = 2500.0
COMPARE_WINDOWS = 256
LMS_FREEZE = 0b100

# standby and word cases start from a fractional word that uses Vernier mode in lock
STANDBY_RATIO = 20.37

SETTLED_PS = 30.0
VERNIER_LIMIT_PS = 60.0
FINE_GAIN_ERROR = 0.05
STEP_WINDOW_PS = (8.5, 11.5)

CASES = [
    "lock_20_1", "lock_20_37", "lock_20_5", "lock_15_99", "lock_15_third", "lock_duty_45", "lock_duty_55",
    "trim_step_15", "trim_step_6_5", "trim_step_15_integer", "trim_step_6_5_integer", "trim_out_of_reach",
    "plain_lsb_200", "plain_lsb_300", "fine_gain_high",
    "ckv_sweep_20_37", "ckv_sweep_20_5", "standby_hot", "standby_cold", "standby_new_word",
    "word_out_of_range", "lol_phase_step",
]


def frac_of(ratio):
    whole = math.floor(ratio)
    return whole, round((ratio - whole) * 65536)


def locked(bench):
    return bench.flag("lock") == 1


def failed(bench):
    return bench.flag("cal_fail") == 1


# shared checks

def first_cycle(values, wanted=1, start=0):
    return next((k for k in range(start, len(values)) if values[k] == wanted), None)


def check_no_flag(bench, name, since=0):
    values = bench.flags[name][since:]
    raised = first_cycle(values)
    return bench.check(f"{name} never raised", bench.has[name] and raised is None,
                       "no such output" if not bench.has[name] else
                       "" if raised is None else f"raised at cycle {since + raised}")


def check_lock_held(bench, since):
    values = bench.flags["lock"]
    dropped = first_cycle(values, 0, since)
    return bench.check("lock never falls once set", dropped is None,
                       "" if dropped is None else f"fell at cycle {dropped} after rising at {since}")


def check_settled(bench, cycles=16):
    windows = [w for w in bench.windows[-cycles:] if not math.isnan(w.residual_ps)]
    if len(windows) < cycles:
        return bench.check("phase settled over the last 16 windows", False, f"only {len(windows)} windows")
    deviation = plant.mean_absolute_deviation([w.residual_ps for w in windows])
    return bench.check("phase settled over the last 16 windows", deviation < SETTLED_PS,
                       f"mean absolute deviation {deviation:.1f} ps")


def check_vernier_windows(bench, since_cycle=0):
    windows = [w for w in bench.windows if w.cycle >= since_cycle and w.mode == "vernier"]
    wide = [w for w in windows if not abs(w.delay_ps) < VERNIER_LIMIT_PS]
    worst = max((abs(w.delay_ps) for w in wide), default=0.0)
    return bench.check(f"every Vernier window under {VERNIER_LIMIT_PS:.0f} ps", not wide,
                       f"{len(windows)} Vernier windows" + (f", {len(wide)} wider, worst {worst:.0f} ps" if wide else ""))


def check_ratio(bench, ratio, cycles=64):
    frequencies = bench.flags["frequency"][-cycles:]
    measured = float(np.mean(frequencies)) / bench.p.reference_hz
    return bench.check(f"DCO at N.f {ratio:.5f}", abs(measured / ratio - 1) < 1e-3,
                       f"static frequency over the last {cycles} cycles is {measured:.5f} times ref")


async def check_bit_exact(bench, windows=COMPARE_WINDOWS):
    """Fine word, filter state, integrator and residue of each window against model/logic_fixed.py.

    The LMS is frozen first, so the registers stand still over the comparison.
    """
    await bench.write_register(harness.CONTROL_ADDRESS, LMS_FREEZE)
    await bench.run(4)
    bench.trace = []
    bench.tracing = True
    await bench.run(windows + 1)
    bench.tracing = False
    if len(bench.trace) < windows:
        return bench.check("fine word bit-exact against the model", False, f"only {len(bench.trace)} windows")

    first = bench.trace[0]
    model = logic_fixed.Loop(
        logic_fixed.Registers(**bench.registers(field.name for field in dataclasses.fields(logic_fixed.Registers))),
        logic_fixed.FilterState(first["filter_state"], first["integrator"], first["fine"], bool(first["clamped"])),
        previous=logic_fixed.ring_position(first["window_lap"], first["window_ph"]))
    differences = []
    for before, row in zip(bench.trace, bench.trace[1:]):
        # a flagged Vernier window leaves no residue, so the next one counts from its own reading
        if row["cycle"] != before["cycle"] + 1:
            model.previous = (logic_fixed.ring_position(row["window_lap"], row["window_ph"]) - row["window_sample"]) \
                % logic_fixed.RING_POSITIONS
        out = model.window(0 if row["residue_negative"] else 1, row["window_lap"], row["window_ph"],
                           row["residue_mode"], row["residue_prediction"])
        got = (row["fine"], row["filter_state"], row["integrator"], row["residue"])
        wanted = (out["fine"], model.filt.state, model.filt.integrator, out["residue"])
        if got != wanted:
            differences.append(f"cycle {row['cycle']}: logic {got}, model {wanted}")
    modes = sorted({row["residue_mode"] for row in bench.trace})
    return bench.check("fine word bit-exact against the model", not differences,
                       f"{len(bench.trace) - 1} windows in modes {modes}, {len(differences)} differ"
                       + (f", first {differences[0]}" if differences else ""))


def check_fine_gain(bench):
    """FINE_GAIN against the plant's DCO cycles gained over 8192 reference cycles for 256 LSB about the fine word."""
    measured = harness.read(bench.dut.registers.fine_gain)
    band = bench.flag("band")
    low = min(max(bench.flag("fine") - 128, 0), 767)
    p = bench.p
    true = (plant.dco_frequency(p.dco, band, low + 256, bench.oscillator.temperature)
            - plant.dco_frequency(p.dco, band, low, bench.oscillator.temperature)) / p.reference_hz * 8192
    error = measured / true - 1 if measured else float("inf")
    return bench.check("fine gain measured to 5%", abs(error) < FINE_GAIN_ERROR,
                       f"FINE_GAIN {measured} against {true:.0f} at band {band}, error {100 * error:+.1f}%")


def check_modulator_hold(bench, int_word, frac_word, since=0):
    """The modulus holds the integer word through band search, and the modulator runs from the close."""
    opened = first_cycle(bench.flags["state"], harness.TRACK_STATE, since)
    if opened is None:
        return bench.check("modulator held in band search only", False, "the loop never closed")
    states = bench.flags["state"]
    # band search lets the codes settle for eight cycles before it counts, while the hold
    # passes its synchroniser and the modulator's own cycle ahead
    searching = [m for cycle, m in bench.moduli if since + 8 <= cycle < opened
                 and states[cycle] == harness.SEARCH_STATE and states[cycle - 8] == harness.SEARCH_STATE]
    closed = [m for cycle, m in bench.moduli if opened <= cycle < opened + 32]
    held = all(m == int_word for m in searching)
    running = frac_word == 0 or any(m != int_word for m in closed)
    return bench.check("modulator held in band search only", held and running,
                       f"{len(searching)} moduli in search, {sorted(set(searching))}; "
                       f"first 32 cycles of the loop {sorted(set(closed))}")


async def cold_start(bench, ratio, mode=1):
    int_word, frac_word = frac_of(ratio) if mode != 0 else (round(ratio), 0)
    await bench.start(int_word, frac_word, mode)
    start = bench.cycle
    rose = await bench.run(LOCK_CYCLES, stop=locked)
    bench.check(f"lock within {LOCK_CYCLES} cycles", rose,
                f"at cycle {bench.cycle - start}" if rose else "never")
    check_fine_gain(bench)
    check_modulator_hold(bench, int_word, frac_word if mode in (1, 3) else 0, since=start + 8)
    return rose


async def lock_case(dut, name, ratio, parameters=None, compare=False, mode=1):
    bench = Bench(dut, name, parameters)
    try:
        if await cold_start(bench, ratio, mode):
            since = bench.cycle
            await bench.run(HOLD_CYCLES)
            check_lock_held(bench, since)
            check_settled(bench)
            check_vernier_windows(bench, since)
            check_ratio(bench, plant.exact_ratio(*frac_of(ratio)) if mode != 0 else round(ratio))
        check_no_flag(bench, "lol")
        check_no_flag(bench, "cal_fail")
        if compare and bench.flag("lock") == 1:
            await check_bit_exact(bench)
    finally:
        bench.finish()
    return bench


# cold start to lock

@cocotb.test()
async def lock_20_1(dut):
    await lock_case(dut, "lock_20_1", 20.1, compare=True)


@cocotb.test()
async def lock_20_37(dut):
    await lock_case(dut, "lock_20_37", 20.37, compare=True)


@cocotb.test()
async def lock_20_5(dut):
    await lock_case(dut, "lock_20_5", 20.5)


@cocotb.test()
async def lock_15_99(dut):
    await lock_case(dut, "lock_15_99", 15.99)


@cocotb.test()
async def lock_15_third(dut):
    await lock_case(dut, "lock_15_third", 15 + 1 / 3)


@cocotb.test()
async def lock_duty_45(dut):
    await lock_case(dut, "lock_duty_45", 20.1, plant.with_changes(plant.default_parameters(), duty=0.45))


@cocotb.test()
async def lock_duty_55(dut):
    await lock_case(dut, "lock_duty_55", 20.1, plant.with_changes(plant.default_parameters(), duty=0.55))


# trim

def untrimmed(step_ps, trim_step_ps=2.5):
    return plant.with_changes(plant.default_parameters(),
                              tdc={"vernier_step_ps": step_ps, "trim_step_ps": trim_step_ps})


async def trim_case(dut, name, step_ps, ratio=20.37, mode=1):
    bench = await lock_case(dut, name, ratio, untrimmed(step_ps), mode=mode)
    trims = [t for t in bench.flags["trim"] if t is not None]
    if not trims:
        bench.check("trim code read", False, "no trim output")
    else:
        step = bench.tdc.vernier_step(trims[-1])
        bench.check("Vernier step in its window after trim",
                    STEP_WINDOW_PS[0] <= step <= STEP_WINDOW_PS[1],
                    f"trim {trims[-1]} gives {step:.2f} ps from {step_ps} ps untrimmed")
    vernier = [w for w in bench.windows[-HOLD_CYCLES:] if w.mode == "vernier"]
    bench.check("Vernier mode on after the trim step", len(vernier) > 0, f"{len(vernier)} Vernier windows in the hold")
    bench.finish()


@cocotb.test()
async def trim_step_15(dut):
    await trim_case(dut, "trim_step_15", 15.0)


@cocotb.test()
async def trim_step_6_5(dut):
    await trim_case(dut, "trim_step_6_5", 6.5)


@cocotb.test()
async def trim_step_15_integer(dut):
    await trim_case(dut, "trim_step_15_integer", 15.0, ratio=20, mode=0)


@cocotb.test()
async def trim_step_6_5_integer(dut):
    await trim_case(dut, "trim_step_6_5_integer", 6.5, ratio=20, mode=0)


@cocotb.test()
async def trim_out_of_reach(dut):
    # eight codes of 1.5 ps cannot bring a 25 ps step down to 11.5 ps
    bench = Bench(dut, "trim_out_of_reach", untrimmed(25.0, trim_step_ps=1.5))
    try:
        await bench.start(*frac_of(20.37))
        reported = await bench.run(FAILURE_CYCLES, stop=failed)
        bench.check(f"calibration failure reported within {FAILURE_CYCLES} cycles", reported,
                    f"at cycle {bench.cycle}" if reported else "no report, or no such output")
        if reported:
            await bench.run(50)
            bench.check("failure stays reported", bench.flag("cal_fail") == 1)
    finally:
        bench.finish()


# plain mode only, with a coarse plain LSB

async def plain_case(dut, name, stage_ps):
    p = plant.default_parameters()
    parameters = plant.with_changes(p, tdc={"fast_stage_ps": stage_ps - p.tdc.vernier_step_ps})
    bench = Bench(dut, name, parameters)
    try:
        int_word, frac_word = frac_of(20.37)
        await bench.start(int_word, frac_word, mode=3)
        await bench.run(LOCK_CYCLES, stop=lambda b: b.flag("state") == harness.TRACK_STATE)
        closed = bench.cycle
        rose = await bench.run(PLAIN_LOCK_CYCLES, stop=locked)
        bench.check(f"lock within {PLAIN_LOCK_CYCLES} cycles of closing", rose,
                    f"closed at cycle {closed}, " + (f"lock after {bench.cycle - closed}" if rose else "no lock"))
        if rose:
            since = bench.cycle
            await bench.run(HOLD_CYCLES)
            check_lock_held(bench, since)
            check_vernier_windows(bench, since)
        check_no_flag(bench, "lol")
    finally:
        bench.finish()


@cocotb.test()
async def plain_lsb_200(dut):
    await plain_case(dut, "plain_lsb_200", 200.0)


@cocotb.test()
async def plain_lsb_300(dut):
    await plain_case(dut, "plain_lsb_300", 300.0)


# fine gain

@cocotb.test()
async def fine_gain_high(dut):
    p = plant.default_parameters()
    parameters = plant.with_changes(p, dco={"fine_range": p.dco.fine_range * 1.05})
    await lock_case(dut, "fine_gain_high", 20.1, parameters)


# ckv about ref

async def sweep(bench, rate_ps=2.0, reach_ps=1330.0):
    """Move ckv from ref_clk out to +reach, back to -reach and home, rate_ps a cycle."""
    path = list(np.arange(0, reach_ps, rate_ps)) + list(np.arange(reach_ps, -reach_ps, -rate_ps)) \
        + list(np.arange(-reach_ps, 0, rate_ps))
    start = bench.cycle
    for skew in path:
        bench.ref_skew_ps = float(skew)
        await bench.run(1)
    return start


def check_predictions(bench, ratio):
    """Each window's residue from the logic against the plant's delay less the true modulator phase.

    The logic reports a window's residue two rising edges after the edge that opened it. A prediction
    taken from the wrong divider cycle is off by the modulus less N.f, at least 0.37 of a DCO period at
    the swept words, so a quarter period is allowed for quantisation and calibration error. Each mode
    is held to its own centre, since an offset between the modes is judged by the Vernier window check.
    """
    period = 1e12 / (ratio * bench.p.reference_hz)
    windows = {w.cycle: w for w in bench.windows}
    errors = {}
    for row in bench.trace:
        window = windows.get(row["cycle"] - 2)
        if window is None or math.isnan(window.residual_ps):
            continue
        errors.setdefault(window.mode, []).append(
            (window.cycle, row["residue"] / 4096 * period - window.residual_ps))
    count = sum(len(values) for values in errors.values())
    if count < 100:
        return bench.check("each window's prediction matches its divider cycle", False, f"only {count} windows")
    limit = period / 4
    wrong = []
    for values in errors.values():
        centre = float(np.median([error for _, error in values]))
        wrong += [(cycle, error - centre) for cycle, error in values if abs(error - centre) > limit]
    wrong.sort()
    return bench.check("each window's prediction matches its divider cycle", not wrong,
                       f"{count} windows, {len(wrong)} off by more than {limit:.0f} ps"
                       + (f", first at cycle {wrong[0][0]} by {wrong[0][1]:.0f} ps" if wrong else ""))


async def sweep_case(dut, name, ratio):
    bench = Bench(dut, name)
    try:
        if await cold_start(bench, ratio):
            await bench.run(200)
            bench.trace = []
            bench.tracing = True
            start = await sweep(bench)
            bench.tracing = False
            check_lock_held(bench, start)
            check_predictions(bench, ratio)
            windows = [w.residual_ps for w in bench.windows if w.cycle >= start and not math.isnan(w.residual_ps)]
            blocks = [plant.mean_absolute_deviation(windows[i:i + 16]) for i in range(0, len(windows) - 15, 16)]
            worst = max(blocks, default=float("inf"))
            bench.check("phase settled in every 16 windows of the sweep", worst < SETTLED_PS,
                        f"worst mean absolute deviation {worst:.1f} ps over {len(blocks)} blocks")
            check_vernier_windows(bench, start)
        check_no_flag(bench, "lol")
    finally:
        bench.finish()


@cocotb.test()
async def ckv_sweep_20_37(dut):
    await sweep_case(dut, "ckv_sweep_20_37", 20.37)


@cocotb.test()
async def ckv_sweep_20_5(dut):
    await sweep_case(dut, "ckv_sweep_20_5", 20.5)


# standby

def held(bench, name, since):
    values = [v for v in bench.flags[name][since:] if v is not None]
    return len(set(values)) <= 1, values


async def sleep(bench, cycles, temperature_step=0.0, word=None):
    bench.dut.standby_req.value = 1
    start = bench.cycle
    await bench.run(8)
    if temperature_step:
        bench.oscillator.set_temperature(bench.oscillator.temperature + temperature_step)
    if word is not None:
        bench.set_word(*word)
    await bench.run(cycles)
    asleep = bench.cycle
    bench.dut.standby_req.value = 0
    return start, asleep


async def standby_case(dut, name, temperature_step):
    bench = Bench(dut, name)
    try:
        if not bench.has["standby_req"]:
            bench.check("standby request input", False, "no standby_req port")
            return
        if await cold_start(bench, STANDBY_RATIO):
            await bench.run(200)
            start, asleep = await sleep(bench, 100, temperature_step)
            for code in ("band", "fine", "trim", "integ_q"):
                steady, values = held(bench, code, start + 8)
                bench.check(f"{code} held in standby", steady, f"took {sorted(set(values))}" if not steady else "")
            for enable in ("en_dco", "en_div", "en_out"):
                values = bench.flags[enable][start + 8:asleep]
                bench.check(f"{enable} low in standby", bench.has[enable] and values and all(v == 0 for v in values),
                            f"values {sorted(set(values), key=str)}")
            woke = bench.cycle
            back = await bench.run(RELOCK_CYCLES, stop=locked)
            bench.check(f"lock again within {RELOCK_CYCLES} cycles of wake", back,
                        f"after {bench.cycle - woke} cycles" if back else "never")
            if back:
                since = bench.cycle
                await bench.run(200)
                check_lock_held(bench, since)
                check_settled(bench)
                check_ratio(bench, plant.exact_ratio(*frac_of(STANDBY_RATIO)))
            check_no_flag(bench, "lol")
    finally:
        bench.finish()


@cocotb.test()
async def standby_hot(dut):
    await standby_case(dut, "standby_hot", 20.0)


@cocotb.test()
async def standby_cold(dut):
    await standby_case(dut, "standby_cold", -20.0)


@cocotb.test()
async def standby_new_word(dut):
    bench = Bench(dut, "standby_new_word")
    new_ratio = 17.3
    try:
        if not bench.has["standby_req"]:
            bench.check("standby request input", False, "no standby_req port")
            return
        if await cold_start(bench, STANDBY_RATIO):
            await bench.run(200)
            old_band = bench.flag("band")
            await sleep(bench, 100, word=frac_of(new_ratio))
            woke = bench.cycle
            back = await bench.run(LOCK_CYCLES, stop=locked)
            bands = [b for b in bench.flags["band"][woke:] if b is not None]
            bench.check("band search after a word written in standby", len(set(bands)) >= 3,
                        f"bands visited after wake {sorted(set(bands))}, from {old_band}")
            final = bench.flag("band")
            settled = first_cycle(bench.flags["band"], final, woke)
            closed = first_cycle(bench.flags["state"], harness.TRACK_STATE, woke)
            bench.check("loop closed only after the band search", closed is not None and closed >= settled,
                        f"loop closed at cycle {closed}, band {final} from cycle {settled}")
            check_modulator_hold(bench, *frac_of(new_ratio), since=woke)
            bench.check(f"lock at the new word within {LOCK_CYCLES} cycles of wake", back,
                        f"after {bench.cycle - woke} cycles" if back else "never")
            if back:
                await bench.run(200)
                check_settled(bench)
                check_ratio(bench, plant.exact_ratio(*frac_of(new_ratio)))
    finally:
        bench.finish()


# register words

@cocotb.test()
async def word_out_of_range(dut):
    bench = Bench(dut, "word_out_of_range")
    ratio = STANDBY_RATIO
    try:
        if await cold_start(bench, ratio):
            await bench.run(200)
            check_no_flag(bench, "cfg_error")
            since = bench.cycle
            for bad in ((14, 64880), (22, 1), (23, 0), (31, 65535)):
                bench.set_word(*bad)
                bench.tracker.ratio = plant.exact_ratio(*frac_of(ratio))
                await bench.run(CONFIG_CYCLES)
                bench.check(f"cfg_error for word {bad[0]} + {bad[1]}/65536", bench.flag("cfg_error") == 1,
                            f"cfg_error {bench.flag('cfg_error')}")
                await bench.run(100)
                check_settled(bench)
            check_ratio(bench, plant.exact_ratio(*frac_of(ratio)))
            check_lock_held(bench, since)
            bench.set_word(*frac_of(ratio))
            await bench.run(CONFIG_CYCLES)
            bench.check("cfg_error clears on a valid word", bench.flag("cfg_error") == 0,
                        f"cfg_error {bench.flag('cfg_error')}")
    finally:
        bench.finish()


# loss of lock

@cocotb.test()
async def lol_phase_step(dut):
    bench = Bench(dut, "lol_phase_step")
    try:
        if await cold_start(bench, 20.1):
            await bench.run(200)
            check_no_flag(bench, "lol")
            bench.ref_skew_ps = PHASE_STEP_PS
            stepped = bench.cycle
            raised = await bench.run(LOL_CYCLES, stop=lambda b: b.flag("lol") == 1)
            bench.check(f"lol within {LOL_CYCLES} cycles of a {PHASE_STEP_PS / 1000:.1f} ns phase step", raised,
                        f"after {bench.cycle - stepped} cycles" if raised else "never")
            if raised:
                since = bench.cycle
                back = await bench.run(LOCK_CYCLES, stop=locked)
                cleared = first_cycle(bench.flags["lol"], 0, since)
                bench.check("lol stays set after relock", back and cleared is None,
                            f"lock again after {bench.cycle - since} cycles" if back else "no lock again")
                bench.set_word(*frac_of(20.2))
                await bench.run(CONFIG_CYCLES)
                bench.check("lol cleared by a new word", bench.flag("lol") == 0, f"lol {bench.flag('lol')}")
    finally:
        bench.finish()
