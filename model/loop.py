import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from . import logic_fixed
from .transfer import design_gains, dco_taps

FRACTION_BITS = 16
FINE_MAX = 1023
INTEGRAL_MAX = FINE_MAX + 63 / 64
RESIDUE_STEPS = 2 ** 12
MEAN_CYCLES = 16
LOCK_CYCLES = 64
LOCK_WINDOW_PS = 50.0
VERNIER_LEAD = logic_fixed.LEAD_SIXTEENTHS / 16   # t_v in Vernier steps, as decode takes it off


@dataclass
class LoopParams:
    f_ref: float = 50e6               # Hz
    ratio: float = 20.1               # N.f, rounded to the 16-bit fraction
    kdco: float = 85e3                # Hz per fine LSB, the DCO's own slope at the locked code
    t_dco_ps: float = None            # ps, None for 1 / (N.f f_ref)
    plain_lsb_ps: float = 150.0       # one count of the plain decode, a slow-ring stage
    kp: float = None                  # fine LSB per DCO period of residue, None for design_gains
    ki: float = None                  # fine LSB per DCO period per cycle, None for design_gains
    a: float = 1 - math.exp(-2 * math.pi * 8e6 / 50e6)
    delay: float = 0.5                # reference periods from the window's ref edge to its fine word
    fine_pole_ns: float = 0.0         # time constant of the DCO's response to a fine word step
    tdc_gain_error: float = 0.0       # decode gain over true gain, less 1, both modes
    tdc_offset_error_ps: float = 0.0  # decode's fixed offset less the true one
    fixed_offset_ps: float = None     # ckv_late after ckv, ps, None for 2 t_dco + 100 ps
    initial_error_ps: float = 200.0   # ckv late at the first window
    frequency_error_hz: float = 0.0   # DCO at the preset word less N.f f_ref
    fine_init: float = 512.0          # preset fine word and integrator
    quantise: bool = True             # TDC counts, residue steps and an integer fine word
    modulator: bool = True            # MASH 1-1 dither on the divider
    vernier: bool = False             # mode select; False keeps every window plain
    vernier_step_ps: float = 10.0
    vernier_window_ps: float = 25.0   # Vernier only while the expected delay is inside this
    odd_plain_ps: float = 0.0         # odd offset left after decode, plain windows, times the sign
    odd_vernier_ps: float = 0.0       # offset left after decode, Vernier windows, whatever the delay
    stages_per_lsb: int = 1           # realignment keeps the counted ring's whole stages only
    realign_credit: float = 0.0       # LSB that decode adds to the first plain count after a realignment
    inl_lsb: tuple = field(default=())  # plain INL by ring position, LSB, one value per LSB of a lap
    fixed_point: bool = False         # decode and filter in the logic's own integer arithmetic

    def __post_init__(self):
        if self.kp is None or self.ki is None:
            kp, ki, _ = design_gains(self.kdco, self.f_ref, delay=self.delay,
                                     fine_pole_ns=self.fine_pole_ns)
            self.kp = kp if self.kp is None else self.kp
            self.ki = ki if self.ki is None else self.ki
        if self.t_dco_ps is None:
            self.t_dco_ps = 1e12 / (self.exact_ratio * self.f_ref)
        if self.fixed_offset_ps is None:
            self.fixed_offset_ps = 2 * self.t_dco_ps + 100.0
        self.inl_lsb = tuple(float(x) for x in self.inl_lsb)

    @property
    def int_word(self):
        return int(math.floor(self.ratio))

    @property
    def frac_word(self):
        return int(round((self.ratio - self.int_word) * 2 ** FRACTION_BITS))

    @property
    def exact_ratio(self):
        # the dither bit adds half a fraction LSB to the mean ratio
        return self.int_word + (2 * self.frac_word + 1) / 2 ** (FRACTION_BITS + 1)

    @property
    def f_out(self):
        return self.exact_ratio * self.f_ref

    @property
    def dco_gain(self):
        """DCO periods gained per reference period for one fine LSB."""
        return self.kdco / self.f_ref


# modulator

def mash11(int_word, frac_word, cycles):
    """Moduli of a MASH 1-1 with a 16-bit fraction and a constant dither LSB."""
    size = 2 ** (FRACTION_BITS + 1)
    step = 2 * frac_word + 1
    first = second = 0
    carry_before = 0
    moduli = np.empty(cycles, dtype=np.int64)
    for k in range(cycles):
        first += step
        carry_first, first = divmod(first, size)
        second += first
        carry_second, second = divmod(second, size)
        moduli[k] = int_word + carry_first + carry_second - carry_before
        carry_before = carry_second
    return moduli


def prediction(int_word, frac_word, cycles):
    """Phase of each ckv edge against an ideal divider of exactly N.f, DCO periods."""
    size = 2 ** (FRACTION_BITS + 1)
    moduli = mash11(int_word, frac_word, cycles)
    excess = moduli * size - (int_word * size + 2 * frac_word + 1)
    units = np.concatenate([[0], np.cumsum(excess[:-1])])
    return units / size


# time model

class Tdc:
    """Counted ring, Vernier catch-up and their decode errors, in ps."""

    def __init__(self, params):
        self.p = params
        self.position = 0.0        # counted ring, plain LSB
        self.shadow = 0.0          # the same ring never realigned
        self.carry = 0.0           # Vernier catch-up residue, steps
        self.last_vernier = False

    def _inl(self, position):
        table = self.p.inl_lsb
        if not table:
            return 0.0
        size = len(table)
        where = position % size
        low = int(where)
        share = where - low
        return table[low] * (1 - share) + table[(low + 1) % size] * share

    def plain(self, window_ps):
        """Signed count of a plain window and its errors: quantisation, INL, realignment, odd offset.

        The odd offset lengthens the window by its own sign before the count.
        """
        p = self.p
        sign = 1 if window_ps >= 0 else -1
        span = (abs(window_ps) + p.odd_plain_ps) / p.plain_lsb_ps
        if not p.quantise:
            return sign * span, {}

        realigned = self.last_vernier and p.stages_per_lsb
        if realigned:
            self.position = math.floor(self.position * p.stages_per_lsb) / p.stages_per_lsb
        self.last_vernier = False
        before, after = self.position, self.position + span
        count = math.floor(after + self._inl(after)) - math.floor(before + self._inl(before))
        ideal = math.floor(after) - math.floor(before)
        shadow = math.floor(self.shadow + span) - math.floor(self.shadow)
        self.position, self.shadow = after, self.shadow + span

        lsb = p.plain_lsb_ps
        credit = p.realign_credit if realigned else 0.0
        errors = {"plain": sign * (shadow - span) * lsb,
                  "realign": sign * (ideal - shadow + credit) * lsb,
                  "inl": sign * (count - ideal) * lsb,
                  "odd": sign * p.odd_plain_ps,
                  "credit": credit}
        return sign * count, errors

    def vernier(self, delay_ps):
        """Catch-up pairs of a Vernier window and their errors.

        ref starts the slow ring and ckv, t_v later, the fast ring, so the pairs run from
        t_v ahead of the delay and never below zero; the residue carries between Vernier
        windows, and a count of VERNIER_LEAD steps reads zero.
        """
        p = self.p
        steps = (delay_ps + p.odd_vernier_ps) / p.vernier_step_ps + VERNIER_LEAD
        if not p.quantise:
            return steps, {}
        if not self.last_vernier:
            self.carry = 0.0
        self.last_vernier = True
        count = math.floor(self.carry + steps) - math.floor(self.carry)
        self.carry += steps
        if count < 0:
            count = 0
            self.carry = float(math.floor(self.carry))
        errors = {"vernier": (count - steps) * p.vernier_step_ps, "odd": p.odd_vernier_ps}
        return count, errors


class FixedLogic:
    """Decode and filter through the logic's integer arithmetic (model.logic_fixed).

    The logic's pole is fixed, so the loop's `a` must be logic_fixed.POLE.
    """

    def __init__(self, params):
        p = params
        if p.a != logic_fixed.POLE:
            raise ValueError(f"the logic's pole is {logic_fixed.POLE}, not {p.a}")
        if p.realign_credit:
            raise ValueError(f"the logic adds no realignment credit, not {p.realign_credit} stage")
        scale = (1 + p.tdc_gain_error) / p.t_dco_ps
        offset = (p.fixed_offset_ps + p.tdc_offset_error_ps) * scale
        self.registers = logic_fixed.Registers(
            proportional=logic_fixed.gain_code(p.a * p.kp), integral=logic_fixed.gain_code(p.ki),
            gain_plain=round(p.plain_lsb_ps * scale * 2 ** logic_fixed.GAIN_BITS),
            gain_vernier=round(p.vernier_step_ps * scale * 2 ** logic_fixed.GAIN_BITS),
            offset_fixed=round(offset * 2 ** logic_fixed.OFFSET_BITS), offset_plain=0, offset_vernier=0)
        self.preset(p.fine_init)

    def preset(self, word):
        state = round(word * 2 ** logic_fixed.STATE_BITS)
        self.filt = logic_fixed.FilterState(state, state, min(max(round(word), 0), FINE_MAX))

    def window(self, count, mode, prediction, credit=0.0, wide=False, closed=True):
        """Residue in DCO periods; with closed, the filter takes the window too."""
        regs = self.registers
        vernier = mode == logic_fixed.MODE_VERNIER
        negative = count < 0 and not vernier
        # a Vernier window's ring runs on through the kill reach, which decode takes off again
        magnitude = abs(count) + (logic_fixed.KILL_STAGES if vernier else 0)
        if vernier and logic_fixed.flagged(magnitude):
            closed = False
        gain = regs.gain(mode)
        offset = regs.offset(mode)
        units = round(prediction * 2 ** logic_fixed.PREDICTION_BITS)
        residue = logic_fixed.residue(magnitude, negative, gain, units, offset) / 2 ** logic_fixed.RESIDUE_BITS
        if closed:
            extra_p, extra_i = (1, 2) if wide else (0, 0)
            p = logic_fixed.combine(regs.proportional, gain, extra_p)
            q = logic_fixed.combine(regs.integral, gain, extra_i)
            value = logic_fixed.bias(units, offset, negative)
            bp = logic_fixed.scale_bias(regs.proportional, value, extra_p)
            bi = logic_fixed.scale_bias(regs.integral, value, extra_i)
            self.filt = logic_fixed.filter_step(self.filt, magnitude, negative, p, q, bp, bi)
        return residue

    @property
    def smooth(self):
        return self.filt.state / 2 ** logic_fixed.STATE_BITS

    @property
    def integral(self):
        return self.filt.integrator / 2 ** logic_fixed.STATE_BITS


SOURCES = ("plain", "vernier", "inl", "realign", "odd", "modulator", "fine")


class Loop:
    """The loop at the reference rate: divider and TDC, decode, PI filter with pole, DCO."""

    def __init__(self, params):
        p = self.p = params
        self.taps = list(dco_taps(p))
        self.words = [0.0] * len(self.taps)   # recent word deviations, newest first
        self.tdc = Tdc(p)
        self.fixed = FixedLogic(p) if p.fixed_point and p.quantise else None
        self.dco_phase = 0.0                  # DCO periods gained over N.f since the first window
        self.start = p.initial_error_ps / p.t_dco_ps
        self.integral = self.smooth = float(p.fine_init)
        self.fine = float(p.fine_init)
        self.offset_hz = p.frequency_error_hz
        self.recent = deque(maxlen=MEAN_CYCLES)
        self.locked = False
        self.quiet = 0
        self.clamped = False
        self.window = None

    def error_ps(self):
        return (self.start - self.dco_phase) * self.p.t_dco_ps

    def measure(self, predicted):
        """TDC window for this cycle's residual error; returns the decoded residue and its parts."""
        p = self.p
        error = self.error_ps()
        delay = error + predicted * p.t_dco_ps
        mean = self.mean_residue() * p.t_dco_ps
        vernier = (p.vernier and self.locked
                   and abs(predicted * p.t_dco_ps + mean) < p.vernier_window_ps)
        if vernier:
            count, errors = self.tdc.vernier(delay)
            measured = (count - VERNIER_LEAD) * p.vernier_step_ps
            mode = logic_fixed.MODE_VERNIER
        else:
            # a fixed window runs from ref to ckv_late, and a ckv that comes before it needs a signed one
            fixed = delay + p.fixed_offset_ps >= 0
            offset = p.fixed_offset_ps if fixed else 0.0
            count, errors = self.tdc.plain(delay + offset)
            measured = count * p.plain_lsb_ps - offset
            mode = logic_fixed.MODE_FIXED if fixed else logic_fixed.MODE_SIGNED
        credit = errors.pop("credit", 0.0)
        measured += credit * p.plain_lsb_ps

        # decode scales by its gain and removes its offset and the prediction
        decoded = (measured - p.tdc_offset_error_ps) * (1 + p.tdc_gain_error)
        errors["modulator"] = decoded - measured
        if self.fixed:
            self.window = (count, mode, predicted, credit)
            residue = self.fixed.window(count, mode, predicted, credit, closed=False)
        else:
            residue = decoded / p.t_dco_ps - predicted
            if p.quantise:
                residue = math.floor(residue * RESIDUE_STEPS + 0.5) / RESIDUE_STEPS
        return residue, count, vernier, errors

    def mean_residue(self):
        return sum(self.recent) / len(self.recent) if self.recent else 0.0

    def judge_lock(self, residue):
        self.recent.append(residue)
        mean = abs(self.mean_residue()) * self.p.t_dco_ps
        self.quiet = self.quiet + 1 if mean < LOCK_WINDOW_PS else 0
        if self.quiet >= LOCK_CYCLES:
            self.locked = True

    def filter(self, residue, proportional=1.0, integral=1.0):
        """PI filter with one pole; the integral path acts a cycle late and holds while clamped.

        Returns the fine word's rounding, in LSB.
        """
        p = self.p
        if self.fixed:
            count, mode, predicted, credit = self.window
            self.fixed.window(count, mode, predicted, credit, wide=proportional != 1.0)
            self.fine = self.fixed.filt.fine
            self.smooth, self.integral = self.fixed.smooth, self.fixed.integral
            return self.fine - self.smooth
        smooth = self.smooth + p.a * (proportional * p.kp * residue + self.integral - self.smooth)
        self.smooth = min(max(smooth, 0.0), FINE_MAX)
        if not self.clamped:
            self.integral = min(max(self.integral + integral * p.ki * residue, 0.0), INTEGRAL_MAX)
        word = math.floor(self.smooth + 0.5) if p.quantise else self.smooth
        self.fine = min(max(word, 0), FINE_MAX)
        self.clamped = smooth != self.smooth
        return self.fine - self.smooth

    def preset_word(self, word):
        """Filter state and integrator set to a word, as a register write does."""
        if self.fixed:
            self.fixed.preset(word)
            self.fine = self.fixed.filt.fine
            self.smooth, self.integral = self.fixed.smooth, self.fixed.integral
            return
        self.integral = self.smooth = word
        self.fine = min(max(math.floor(word + 0.5), 0), FINE_MAX)

    def advance(self):
        """DCO over one reference period with the words in flight."""
        p = self.p
        self.words.insert(0, self.fine - p.fine_init)
        self.words.pop()
        gained = sum(t * w for t, w in zip(self.taps, self.words))
        self.dco_phase += gained + self.offset_hz / p.f_ref


def simulate(params, cycles, sources=False):
    """Run the loop from its preset state.

    Returns arrays with one value per reference cycle k: error_ps (ckv edge
    after ref edge, less the prediction), prediction (DCO periods), count,
    residue (decoded, DCO periods), fine (word set from window k) and
    vernier (mode of window k). With sources, each error source of the
    decode in ps (and the fine word's rounding in LSB) as source_NAME.
    """
    p = params
    if p.modulator:
        pred = prediction(p.int_word, p.frac_word, cycles)
    else:
        pred = np.zeros(cycles)
    loop = Loop(p)
    names = ("error_ps", "count", "residue", "fine", "vernier")
    out = {name: np.empty(cycles) for name in names}
    parts = {name: np.zeros(cycles) for name in SOURCES}

    for k in range(cycles):
        out["error_ps"][k] = loop.error_ps()
        residue, count, vernier, errors = loop.measure(pred[k])
        loop.judge_lock(residue)
        rounding = loop.filter(residue)
        loop.advance()
        out["count"][k], out["residue"][k] = count, residue
        out["fine"][k], out["vernier"][k] = loop.fine, vernier
        if sources:
            for name, value in errors.items():
                parts[name][k] = value
            parts["fine"][k] = rounding

    out["prediction"] = pred
    if sources:
        out.update({f"source_{name}": value for name, value in parts.items()})
    return out


def step_response_ps(params, cycles=50):
    """Residual phase error after the starting phase step, ps per reference cycle."""
    return simulate(params, cycles)["error_ps"]
