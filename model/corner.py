import math
from dataclasses import replace

import numpy as np

from .band_search import centred
from .calibration import (LOGIC_DELAY, count_differences, loaded_gains, logic_constants,
                          worst_bandwidth_peaking)
from .logic_fixed import LOCAL_SPAN, LOCAL_WINDOW
from .loop import FINE_MAX, LoopParams, simulate
from .noise import DcoNoise, jitter_by_source, output_psd_by_source, spur_dbc
from .relock import PARKED, WAKE_CYCLES, Wake, relock_time_ns, run_wake

# Decode adds nothing to the first plain count after a realignment. Half a stage was tried and
# raised the worst spur from -43 to -29 dBc at tt, since the lost part stage follows the word's pattern.
REALIGN_CREDIT = 0.0

LMS_GAIN_ERROR = 0.03
LMS_ODD_RESIDUE_PS = 5.0
DRIFT_C = 20.0
# the divider's release finds the running DCO anywhere in its period
START_SHARES = (0.05, 0.5, 0.95)

JITTER_WORDS = (15.61, 20.12, 20.1, 20.0)
SPUR_WORDS = (15.004, 15.01, 15.5, 15.996, 20.004, 20.01, 20.49, 20.5, 20.51, 20.996,
              21.99, 21.996, 22.0)
SETTLE = 3000
RECORD = 2 ** 15
SPUR_RECORD = 2 ** 14

REQUIRED = {
    "f_ref_hz": 1, "ratio": 1, "fine_codes": 3, "fine_hz": 3, "band_step_hz": 1,
    "fine_pole_ns": 1, "temperature_ppm": 1, "plain_lsb_ps": 1,
    "vernier_step_ps": 1, "inl_lsb": 1, "odd_plain_ps": 1, "odd_vernier_ps": 1,
    "dco_l1mhz_dbc": 1, "dco_flicker_corner_hz": 1,
}


def read_corner(path):
    """Block measurements at one corner, one `name value ...` line each."""
    values = {}
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                values[fields[0]] = [float(x) for x in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(x) for x in values[fields[0]]):
                raise ValueError(f"{path}:{number}: value out of range in '{line.strip()}'")
    for name, count in REQUIRED.items():
        if len(values.get(name, [])) < count:
            raise ValueError(f"{path}: {name} is missing or short")
    if len(values["fine_codes"]) != len(values["fine_hz"]):
        raise ValueError(f"{path}: fine_codes and fine_hz differ in length")
    return values


class Corner:
    """The loop at one corner, from its block measurements."""

    def __init__(self, values):
        self.values = values
        self.f_ref = values["f_ref_hz"][0]
        self.ratio = values["ratio"][0]
        codes = np.array(values["fine_codes"])
        frequency = np.array(values["fine_hz"])
        if np.any(np.diff(frequency) <= 0) or np.any(np.diff(codes) <= 0):
            raise ValueError("the DCO's frequency does not rise with the fine code")
        self.fit = np.polyfit(codes, frequency, min(2, len(codes) - 1))
        target = self.ratio * self.f_ref
        roots = np.roots(self.fit - np.array([0] * (len(self.fit) - 1) + [target]))
        real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0 <= r.real <= FINE_MAX]
        if not real:
            raise ValueError("the measured band does not reach the target inside the fine range")
        self.lock_code = min(real, key=lambda r: abs(r - 512))
        self.kdco = float(np.polyval(np.polyder(self.fit), self.lock_code))
        # band search measures the gain over the local span about the lock code
        low = centred(int(round(self.lock_code)))
        self.gain_codes = (low, low + LOCAL_SPAN)
        self.window = LOCAL_WINDOW
        self.constants = logic_constants(self.f_ref)
        table = ()
        if "dco_l_offsets_hz" in values:
            offsets, levels = values["dco_l_offsets_hz"], values.get("dco_l_dbc", [])
            if len(offsets) != len(levels) or len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
                raise ValueError("dco_l_offsets_hz and dco_l_dbc do not make a table")
            table = tuple(zip(offsets, levels))
        self.dco = DcoNoise(values["dco_l1mhz_dbc"][0], values["dco_flicker_corner_hz"][0], table)

    def params(self, ratio=None, **changes):
        """The loop at a word, with the fine gain scaled to its frequency."""
        ratio = self.ratio if ratio is None else ratio
        v = self.values
        delay = LOGIC_DELAY + v.get("fine_lag_ns", [0.0])[0] * 1e-9 * self.f_ref
        base = LoopParams(
            f_ref=self.f_ref, ratio=ratio, kdco=self.kdco * ratio / self.ratio,
            plain_lsb_ps=v["plain_lsb_ps"][0], delay=delay,
            fine_pole_ns=v["fine_pole_ns"][0], stages_per_lsb=1, fixed_point=True,
            realign_credit=REALIGN_CREDIT,
            kp=1.0, ki=1.0, a=self.constants.pole, vernier=True,
            vernier_step_ps=v["vernier_step_ps"][0], inl_lsb=tuple(v["inl_lsb"]),
            odd_plain_ps=_residue(v["odd_plain_ps"][0]), odd_vernier_ps=_residue(v["odd_vernier_ps"][0]),
            fine_init=self.lock_code, initial_error_ps=0.0)
        return replace(base, **changes)

    def measured_gains(self, ratio=None):
        """Fine gain counts that band search can read, the DCO scaled to the word."""
        ratio = self.ratio if ratio is None else ratio
        scale = ratio / self.ratio
        low, high = (float(np.polyval(self.fit, code)) * scale for code in self.gain_codes)
        return np.array(count_differences(low, high, math.floor(ratio), self.window, self.f_ref))

    def cases(self, ratio=None, gain_errors=(-LMS_GAIN_ERROR, LMS_GAIN_ERROR), extremes=True):
        """Loops with the gains the logic loads, over the calibration's error."""
        ratio = self.ratio if ratio is None else ratio
        measured = self.measured_gains(ratio)
        if extremes:
            measured = np.array([measured.min(), measured.max()])
        cases = []
        for gain in measured:
            kp, ki, a = loaded_gains(int(gain), self.f_ref)
            for error in gain_errors:
                cases.append((gain, self.params(ratio, kp=kp, ki=ki, a=a, tdc_gain_error=error)))
        return cases

    def bandwidth_peaking(self):
        cases = [case for _, case in self.cases(extremes=False)]
        return worst_bandwidth_peaking(cases)

    def jitter(self, words=JITTER_WORDS):
        """Worst integrated jitter over words and calibration cases, by source."""
        worst = None
        for word in words:
            for _, case in self.cases(word):
                run = simulate(case, SETTLE + RECORD, sources=True)
                figures = jitter_by_source(case, run, self.dco, settle=SETTLE)
                if worst is None or figures["total"] > worst[0]["total"]:
                    worst = (figures, case, run)
        return worst

    def spur(self, words=SPUR_WORDS):
        worst = None
        for word in words:
            for _, case in self.cases(word):
                run = simulate(case, SETTLE + SPUR_RECORD)
                level, offset = spur_dbc(run["error_ps"][SETTLE:], self.f_ref, case.f_out)
                if worst is None or level > worst[0]:
                    worst = (level, offset, word)
        return worst

    def relock(self, cycles=400):
        """Worst relock time over drift sign, parked word, start phase and calibration cases."""
        v = self.values
        band_step = v["band_step_hz"][0]
        drift = v["temperature_ppm"][0] * 1e-6 * DRIFT_C * self.ratio * self.f_ref
        worst = None
        for _, case in self.cases(gain_errors=(0.0,)):
            held = self.constants.integral_hz / case.ki
            for sign in (1, -1):
                for parked in PARKED:
                    for start in START_SHARES:
                        wake = Wake(drift_hz=sign * drift, start_error_ps=start * case.t_dco_ps,
                                    band_step_hz=band_step, measured_band_step_codes=band_step / held,
                                    measured_kdco=held, parked=parked)
                        error, _, bands = run_wake(case, wake, cycles)
                        time = relock_time_ns(error, self.f_ref, offset_cycles=WAKE_CYCLES)
                        if worst is None or time > worst[0]:
                            worst = (time, sign * DRIFT_C, parked, bands)
        return worst


def _residue(odd_ps):
    """Odd offset left after the LMS, at most the residue it is held to, with the offset's sign."""
    return math.copysign(min(abs(odd_ps), LMS_ODD_RESIDUE_PS), odd_ps)


def phase_noise_table(corner, case, run, settle=SETTLE):
    """Rows of offset and L(f) by source in dBc/Hz, for the plot."""
    frequency, psds = output_psd_by_source(case, run, corner.dco, settle)
    names = list(psds)
    total = sum(psds.values())
    rows = []
    to_dbc = (2 * math.pi * case.f_out * 1e-12) ** 2 / 2
    for i, f in enumerate(frequency):
        if f <= 0:
            continue
        levels = [10 * math.log10(max(psds[name][i] * to_dbc, 1e-30)) for name in names]
        rows.append([f] + levels + [10 * math.log10(max(total[i] * to_dbc, 1e-30))])
    return ["offset_hz"] + names + ["total"], rows
