import math
import tomllib
from dataclasses import dataclass, field, fields, replace
from pathlib import Path

import numpy as np

STAGES_PER_LAP = 18
LAPS = 32
RESET_PATTERN = 0b010101010


@dataclass
class DcoParameters:
    band0_center_hz: float = 1.4345e9
    band_coefficient: float = 0.02081
    band_bit_errors: list = field(default_factory=lambda: [0.0] * 6)
    fine_range: float = 0.0947
    fine_curvature: float = 0.0
    temperature_coefficient: float = 275e-6
    fine_pole_ns: float = 7.47
    jitter_ps: float = 0.0
    start_delay_ns: float = 0.516


@dataclass
class TdcParameters:
    fast_stage_ps: float = 71.6
    vernier_step_ps: float = 10.0
    trim_step_ps: float = 2.5
    t_off_ps: float = 25.0
    tv_steps: float = 4.4
    kill_stages: int = 10
    odd_offset_ps: float = 0.0
    range_ps: float = 9000.0


@dataclass
class PlantParameters:
    reference_hz: float = 50e6
    duty: float = 0.5
    late_delay_ps: float = 60.0
    dco: DcoParameters = field(default_factory=DcoParameters)
    tdc: TdcParameters = field(default_factory=TdcParameters)

    @property
    def reference_period_ps(self):
        return 1e12 / self.reference_hz


def _fill(kind, table, where):
    names = {f.name for f in fields(kind)}
    unknown = set(table) - names
    if unknown:
        raise ValueError(f"{where}: unknown keys {sorted(unknown)}")
    return kind(**table)


def load_parameters(path):
    """Plant parameters from a case file; a missing section or an unknown key is an error."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    for section in ("reference", "dco", "divider", "tdc"):
        if section not in table:
            raise ValueError(f"{path}: no [{section}] section")
    reference = table["reference"]
    parameters = PlantParameters(
        reference_hz=float(reference["frequency_hz"]),
        duty=float(reference["duty"]),
        late_delay_ps=float(table["divider"]["late_delay_ps"]),
        dco=_fill(DcoParameters, table["dco"], f"{path} [dco]"),
        tdc=_fill(TdcParameters, table["tdc"], f"{path} [tdc]"),
    )
    if len(parameters.dco.band_bit_errors) != 6:
        raise ValueError(f"{path}: band_bit_errors needs one value for each of the 6 band bits")
    return parameters


def with_changes(parameters, dco=None, tdc=None, **top):
    """A copy of the parameters with some fields changed."""
    return replace(parameters,
                   dco=replace(parameters.dco, **(dco or {})),
                   tdc=replace(parameters.tdc, **(tdc or {})),
                   **top)


# dco

def dco_frequency(p, band, fine, temperature=27.0):
    """Static frequency in Hz of band 0 to 63 (higher is slower) and fine code 0 to 1023."""
    load = sum(((band >> i) & 1) * (1 << i) * (1 + p.band_bit_errors[i]) for i in range(6))
    x = (fine - 512) / 1023
    fine_factor = 1 + p.fine_range * x * (1 + p.fine_curvature * x)
    drift = 1 + p.temperature_coefficient * (temperature - 27.0)
    return p.band0_center_hz / (1 + p.band_coefficient * load) * fine_factor * drift


class Oscillator:
    """DCO and divider: the DCO phase in periods, and the ckv edge that the divider's count sets.

    The fine word acts through the starve node's pole, so the frequency relaxes to each new
    static value with that time constant.
    """

    def __init__(self, parameters, seed=1):
        self.p = parameters
        self.random = np.random.default_rng(seed)
        self.temperature = 27.0
        self.band = 32
        self.fine = 512
        self.running = False
        self.divider_running = False
        self.start_time = 0.0
        self.time = 0.0
        self.phase = 0.0
        self.frequency = self.target = dco_frequency(self.p.dco, self.band, self.fine)
        self.next_edge_phase = None
        self.modulus = None

    def set_code(self, band, fine):
        self.band, self.fine = band, fine
        self.target = dco_frequency(self.p.dco, band, fine, self.temperature)

    def set_temperature(self, temperature):
        self.temperature = temperature
        self.target = dco_frequency(self.p.dco, self.band, self.fine, temperature)

    def _tau(self):
        return self.p.dco.fine_pole_ns * 1e3

    def _phase_after(self, dt):
        """Phase gained in dt ps from now, in periods."""
        tau = self._tau()
        gained = self.target * dt
        if tau > 0:
            gained += (self.frequency - self.target) * tau * (1 - math.exp(-dt / tau))
        return gained * 1e-12

    def advance(self, time):
        if time < self.time:
            raise ValueError(f"oscillator moved back from {self.time} to {time} ps")
        if self.running and time > self.start_time:
            begin = max(self.time, self.start_time)
            dt = time - begin
            self.phase += self._phase_after(dt)
            tau = self._tau()
            if tau > 0:
                self.frequency = self.target + (self.frequency - self.target) * math.exp(-dt / tau)
            else:
                self.frequency = self.target
        self.time = time

    def start(self, time):
        """Enable the DCO; it oscillates after its start-up delay."""
        self.advance(time)
        if not self.running:
            self.running = True
            self.start_time = time + self.p.dco.start_delay_ns * 1e3
            self.frequency = self.target

    def stop(self, time):
        self.advance(time)
        self.running = False
        self.divider_running = False
        self.next_edge_phase = None

    def release_divider(self, time, modulus):
        """The divider counts from the next DCO edge; its first output edge is a modulus later."""
        self.advance(time)
        self.divider_running = True
        self.modulus = modulus
        self.next_edge_phase = math.floor(self.phase) + 1 + modulus

    def period_ps(self):
        return 1e12 / self.frequency

    def next_edge_time(self):
        """Time in ps of the divider's next rising edge, None while it is stopped."""
        if not (self.running and self.divider_running) or self.next_edge_phase is None:
            return None
        begin = max(self.time, self.start_time)
        needed = self.next_edge_phase - self.phase
        if needed <= 0:
            return begin
        dt = needed / self.target * 1e12
        for _ in range(20):
            error = self._phase_after(dt) - needed
            tau = self._tau()
            rate = (self.target + (self.frequency - self.target) * (math.exp(-dt / tau) if tau > 0 else 0)) * 1e-12
            step = error / rate
            dt -= step
            if abs(step) < 1e-6:
                break
        return begin + max(dt, 0.0)

    def edge(self, time, modulus):
        """The divider's rising edge at this time: it loads the next modulus."""
        self.advance(time)
        jitter = self.p.dco.jitter_ps * math.sqrt(max(self.modulus, 1)) * self.frequency * 1e-12
        if jitter > 0:
            self.phase += self.random.normal(0.0, jitter)
        self.modulus = modulus
        self.next_edge_phase += modulus


# tdc

def encode_position(position):
    """Lap counter and phase pattern (lap, ph) of the counted ring after `position` stages."""
    position %= STAGES_PER_LAP * LAPS
    stage = position % STAGES_PER_LAP
    lap = (position // STAGES_PER_LAP + (1 if stage else 0)) % LAPS
    if stage == 0:
        wave = 0
    elif stage <= 9:
        wave = (1 << stage) - 1
    else:
        wave = (0x1FF << (stage - 9)) & 0x1FF
    return lap, wave ^ RESET_PATTERN


def decode_position(lap, ph):
    """Inverse of encode_position, modulo a lap count of 32."""
    wave = ph ^ RESET_PATTERN
    ones = bin(wave).count("1")
    stage = 0 if wave == 0 else ones if wave & 1 else STAGES_PER_LAP - ones
    base = lap if stage == 0 else lap - 1
    return (STAGES_PER_LAP * base + stage) % (STAGES_PER_LAP * LAPS)


@dataclass
class Window:
    mode: str
    delay_ps: float     # ckv edge less ref edge
    sign: int
    stages: int
    saturated: bool
    lap: int
    ph: int


class Tdc:
    """Two gated rings that keep their state between windows; the slow ring is counted.

    Plain modes count slow-ring stages from the leading to the stopping edge, so the count's
    quantisation error is carried to the next window. In Vernier mode ref starts the slow ring
    and ckv, tv_steps Vernier steps later, the fast ring, whose enable waits for the slow
    ring's, so the fast ring leads by the delay plus t_v and never by less than nothing. It
    catches up by one Vernier step a stage pair, and both rings stop kill_stages past the
    catch-up. The arbiter takes no decision in a Vernier window and reports 0.
    """

    def __init__(self, parameters, trim_reset):
        self.p = parameters
        self.trim_reset = trim_reset
        self.reset()

    def reset(self):
        self.position = 0.0
        self.carry = 0.0
        self.lap, self.ph = encode_position(0)
        self.sign = 1

    def vernier_step(self, trim):
        return self.p.vernier_step_ps + self.p.trim_step_ps * (trim - self.trim_reset)

    def slow_stage(self, trim):
        return self.p.fast_stage_ps + self.vernier_step(trim)

    def realign(self):
        # both rings take the slow ring's stage pattern, so the part stage is lost
        self.position = math.floor(self.position)
        self.carry = 0.0

    def measure(self, mode, delay_ps, fixed_stop_ps, trim):
        """One window. delay_ps is the ckv edge less the ref edge (None: no ckv edge in reach);
        fixed_stop_ps is ckv_late less ref for the fixed plain mode."""
        p = self.p
        stage = self.slow_stage(trim)
        saturated = False
        sign = 1 if delay_ps is None or delay_ps >= 0 else 0

        if mode == "vernier" and delay_ps is not None:
            step = self.vernier_step(trim)
            lead = delay_ps + p.tv_steps * step
            sign = 0
            if step <= 0:
                pairs = 0
            else:
                pairs = max(0, math.floor(self.carry + lead / step))
                self.carry = self.carry + lead / step - pairs if pairs > 0 else 0.0
            stages = pairs + p.kill_stages
            self.position = math.floor(self.position) + stages
        else:
            if mode == "fixed":
                span = fixed_stop_ps
            elif delay_ps is None:
                span = None
            else:
                span = abs(delay_ps) + p.t_off_ps + (p.odd_offset_ps if delay_ps >= 0 else -p.odd_offset_ps)
            if span is None or span > p.range_ps:
                span = p.range_ps
                saturated = True
            span = max(span, 0.0)
            before = self.position
            self.position += span / stage
            stages = math.floor(self.position) - math.floor(before)
            self.carry = 0.0

        self.sign = sign
        self.lap, self.ph = encode_position(math.floor(self.position))
        return Window(mode, delay_ps if delay_ps is not None else float("nan"), sign, stages,
                      saturated, self.lap, self.ph)


# modulator phase of the plant

class PhaseTracker:
    """Time of each ckv edge against an ideal divider of N.f, from the moduli the divider ran.

    Each divider cycle adds its modulus less N.f in DCO periods of that cycle, so a DCO whose
    frequency moves does not turn the accumulated excess into a false phase error.
    """

    def __init__(self, ratio):
        self.ratio = ratio
        self.excess_ps = 0.0

    def add(self, modulus, period_ps):
        self.excess_ps += (modulus - self.ratio) * period_ps


def exact_ratio(int_word, frac_word):
    """Mean division ratio of the MASH 1-1 with its dither LSB."""
    return int_word + (2 * frac_word + 1) / 2 ** 17


def mean_absolute_deviation(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(np.mean(np.abs(values - values.mean())))


def default_parameters():
    return load_parameters(Path(__file__).resolve().parents[1] / "cases" / "logic_plant_tt.toml")
