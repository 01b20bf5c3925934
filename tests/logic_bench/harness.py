import json
import math
import os
from dataclasses import asdict, dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import plant

CONTROL_ADDRESS = 0
SEARCH_STATE = 1
TRACK_STATE = 3

# outputs of the logic read once a reference cycle
FLAGS = ("lock", "lol", "cfg_error", "cal_fail", "en_dco", "en_div", "en_out", "tdc_rst")


def read(handle):
    """Integer value of a signal, None while any bit is unknown."""
    value = handle.value
    if not value.is_resolvable:
        return None
    return value.integer


@dataclass
class WindowRecord:
    cycle: int
    ref_ps: float
    mode: str
    delay_ps: float
    residual_ps: float
    stages: int
    sign: int
    lap: int
    ph: int
    saturated: bool
    lock: int
    fine: int
    band: int
    trim: int


class Bench:
    """The logic in Icarus, closed around the plant's DCO, divider and TDC.

    Time runs in ps of simulation. One loop serves every case: it steps from one plant event to
    the next (ref edges, ckv edges, the TDC's outputs, and a read-back after each ref edge).
    """

    def __init__(self, dut, case, parameters=None, seed=1, trim_reset=4):
        self.dut = dut
        self.case = case
        self.p = parameters or plant.default_parameters()
        self.oscillator = plant.Oscillator(self.p, seed=seed)
        self.tdc = plant.Tdc(self.p.tdc, trim_reset=trim_reset)
        self.period = self.p.reference_period_ps
        self.now = 0
        self.cycle = 0
        self.checks = []
        self.windows = []
        self.unknown = 0
        self.ref_skew_ps = 0.0

        self.ref_rises = []
        self.ckv_rises = []      # (time, ckv_late time, excess against N.f, period), all ps
        self.ckv_fall = None
        self.loaded = None
        self.tracker = plant.PhaseTracker(20.0)
        self.window_mode = "fixed"
        self.codes = {}
        self.tracing = False
        self.trace = []
        self.finished = False
        self.flags = {name: [] for name in FLAGS + ("band", "fine", "trim", "integ_q", "state", "frequency")}
        self.moduli = []
        self.queue = []
        self._cycle_done = False

        self.has = {name: hasattr(dut, name) for name in (
            "lock", "lol", "cfg_error", "cal_fail", "trim", "en_dco", "en_div", "en_out",
            "int_word", "frac_word", "mode", "standby_req", "reg_write", "integ_q", "tdc_rst")}

    # stimulus

    def set_word(self, int_word, frac_word, mode=1):
        if self.has["int_word"]:
            self.dut.int_word.value = int_word
            self.dut.frac_word.value = frac_word
        if self.has["mode"]:
            self.dut.mode.value = mode
        self.tracker.ratio = plant.exact_ratio(int_word, frac_word) if mode in (1, 3) else int_word

    def check(self, name, passed, detail=""):
        self.checks.append({"check": name, "passed": bool(passed), "detail": detail})
        cocotb.log.info("%s %s: %s %s", self.case, "pass" if passed else "FAIL", name, detail)
        return passed

    async def start(self, int_word, frac_word, mode=1, reset_cycles=4):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.ckv.value = 0
        dut.rst_n.value = 0
        dut.sign.value = 1
        dut.lap.value = self.tdc.lap
        dut.ph.value = self.tdc.ph
        if self.has["standby_req"]:
            dut.standby_req.value = 0
        if self.has["reg_write"]:
            dut.reg_write.value = 0
            dut.reg_address.value = 0
            dut.reg_data.value = 0
        self.set_word(int_word, frac_word, mode)
        await Timer(1, units="ps")
        self.now = 1
        if not self.has["en_dco"]:
            self.oscillator.start(self.now)
        self._apply_codes()
        if not self.has["en_div"]:
            self.oscillator.release_divider(self.now, self._div_mod())
        await self.run(reset_cycles)
        dut.rst_n.value = 1

    def _div_mod(self):
        value = read(self.dut.div_mod)
        if value is None:
            self.unknown += 1
            return self.loaded or 20
        return value

    def _apply_codes(self):
        dut = self.dut
        band, fine = read(dut.band), read(dut.fine)
        if band is None or fine is None:
            self.unknown += 1
            return
        if (band, fine) != (self.oscillator.band, self.oscillator.fine):
            self.oscillator.advance(self.now)
            self.oscillator.set_code(band, fine)
        if self.has["en_dco"]:
            enable = read(dut.en_dco)
            if enable == 1 and not self.oscillator.running:
                self.oscillator.start(self.now)
            elif enable == 0 and self.oscillator.running:
                self.oscillator.stop(self.now)
        if self.has["en_div"]:
            enable = read(dut.en_div)
            if enable == 1 and not self.oscillator.divider_running and self.oscillator.running:
                self.oscillator.release_divider(self.now, self._div_mod())
            elif enable == 0 and self.oscillator.divider_running:
                self.oscillator.divider_running = False
                self.oscillator.next_edge_phase = None
        self.codes = {"band": band, "fine": fine}

    # events

    async def run(self, cycles, stop=None):
        """Run whole reference cycles; stop(bench) may end the run early after any cycle."""
        end_cycle = self.cycle + cycles
        while self.cycle < end_cycle:
            await self._next_event()
            if stop is not None and self._cycle_done and stop(self):
                return True
        return False

    def _ref_events(self):
        rise = self.cycle * self.period
        fall = rise + self.p.duty * self.period
        return [(rise, "ref_rise"), (rise + 500, "after_rise"), (fall - 500, "tdc"),
                (fall, "ref_fall"), (fall + 500, "after_fall")]

    async def _next_event(self):
        self._cycle_done = False
        if not self.queue:
            self.queue = self._ref_events()
        candidates = [self.queue[0]]
        edge = self.oscillator.next_edge_time()
        if edge is not None:
            candidates.append((edge, "ckv_rise"))
        if self.ckv_fall is not None:
            candidates.append((self.ckv_fall, "ckv_fall"))
        when, name = min(candidates)
        when = max(round(when), self.now)
        if when > self.now:
            await Timer(when - self.now, units="ps")
            self.now = when
        if name == self.queue[0][1]:
            self.queue.pop(0)
        getattr(self, "_on_" + name)()

    def _on_ref_rise(self):
        self.dut.ref_clk.value = 1
        self.ref_rises.append(self.now)

    def _on_after_rise(self):
        self._apply_codes()
        if self.tracing:
            self._trace()

    def _on_ref_fall(self):
        self.dut.ref_clk.value = 0

    def _on_after_fall(self):
        self._apply_codes()
        dut = self.dut
        vmode, fixed, realign = read(dut.vmode), read(dut.fixed), read(dut.realign)
        if None in (vmode, fixed, realign):
            self.unknown += 1
            vmode, fixed, realign = 0, 1, 0
        self.window_mode = "fixed" if fixed else "vernier" if vmode else "signed"
        # the realign pulse runs from this falling edge to the next rising edge
        if realign == 1:
            self.tdc.realign()
        self._watch()
        self.cycle += 1
        self._cycle_done = True

    def _watch(self):
        for name in FLAGS:
            if self.has[name]:
                value = read(getattr(self.dut, name))
                if value is None:
                    self.unknown += 1
                self.flags[name].append(value)
            else:
                self.flags[name].append(None)
        self.flags["band"].append(self.codes.get("band"))
        self.flags["fine"].append(self.codes.get("fine"))
        self.flags["trim"].append(read(self.dut.trim) if self.has["trim"] else None)
        self.flags["integ_q"].append(read(self.dut.integ_q) if self.has["integ_q"] else None)
        self.flags["state"].append(self._state())
        self.flags["frequency"].append(self.oscillator.target)

    def _state(self):
        """Sequencer state from CONTROL bits 7:4, read through the register port."""
        if not self.has["reg_write"] or read(self.dut.reg_address) != CONTROL_ADDRESS:
            return None
        value = read(self.dut.reg_read_data)
        return None if value is None else (value >> 4) & 15

    def flag(self, name):
        """Last value of a watched output, None where the logic has no such output."""
        values = self.flags[name]
        return values[-1] if values else None

    def _on_ckv_rise(self):
        modulus = self._div_mod()
        self.oscillator.advance(self.now)
        period = self.oscillator.period_ps()
        if self.loaded is not None:
            self.tracker.add(self.loaded, period)
        self.oscillator.edge(self.now, modulus)
        self.loaded = modulus
        self.moduli.append((self.cycle, modulus))
        self.dut.ckv.value = 1
        late = self.now + 2 * period + self.p.late_delay_ps
        self.ckv_rises.append((self.now, late, self.tracker.excess_ps, period))
        del self.ckv_rises[:-8]
        self.ckv_fall = self.now + (modulus // 2) * period

    def _on_ckv_fall(self):
        self.dut.ckv.value = 0
        self.ckv_fall = None

    def _on_tdc(self):
        dut = self.dut
        tdc_rst = read(dut.tdc_rst)
        if tdc_rst != 0:
            if tdc_rst is None:
                self.unknown += 1
            self.tdc.reset()
            self._drive_tdc()
            return
        trim = read(dut.trim) if self.has["trim"] else self.tdc.trim_reset
        if trim is None:
            self.unknown += 1
            trim = self.tdc.trim_reset
        # the tdc's reference edge may be skewed from the logic's ref_clk to move ckv about ref_clk
        ref = self.ref_rises[-1] + self.ref_skew_ps
        armed = ref - (1 - self.p.duty) * self.period + 1000
        paired = next((entry for entry in self.ckv_rises if armed <= entry[0] <= self.now), None)
        delay = None if paired is None else paired[0] - ref
        late = next((entry[1] for entry in self.ckv_rises if entry[1] >= ref), None)
        fixed_stop = None if late is None else late - ref
        if self.window_mode == "fixed" and fixed_stop is None:
            fixed_stop = self.p.tdc.range_ps + 1
        window = self.tdc.measure(self.window_mode, delay, fixed_stop, trim)
        self._drive_tdc()

        residual = float("nan") if paired is None else delay - paired[2]
        lock = read(dut.lock) if self.has["lock"] else 0
        self.windows.append(WindowRecord(
            self.cycle, ref, window.mode, window.delay_ps, residual, window.stages, window.sign,
            window.lap, window.ph, window.saturated, lock if lock is not None else -1,
            self.codes.get("fine", -1), self.codes.get("band", -1), trim))

    def _drive_tdc(self):
        self.dut.sign.value = self.tdc.sign
        self.dut.lap.value = self.tdc.lap
        self.dut.ph.value = self.tdc.ph

    # window path of the logic, for the comparison with the model's arithmetic

    def _trace(self):
        """Record the window that the filter has just taken, as the logic's own record does."""
        dut = self.dut
        if read(dut.residue_valid) != 1:
            return
        names = ("residue_mode", "window_lap", "window_ph", "window_sample", "residue_negative", "fine",
                 "filter_state", "integrator", "clamped")
        row = {name: read(getattr(dut, name)) for name in names}
        row["residue_prediction"] = dut.residue_prediction.value.signed_integer
        row["residue"] = dut.residue.value.signed_integer
        row["cycle"] = self.cycle
        self.trace.append(row)

    def registers(self, names):
        """Calibration registers of the given names, read from the register block; offsets are signed."""
        regs = self.dut.registers
        return {name: getattr(regs, name).value.signed_integer if name.startswith("offset")
                else read(getattr(regs, name)) for name in names}

    async def write_register(self, address, data):
        """One write through the register port, driven from a rising edge of ref."""
        dut = self.dut
        dut.reg_address.value = address
        dut.reg_data.value = data
        dut.reg_write.value = 1
        await self.run(1)
        dut.reg_write.value = 0
        dut.reg_address.value = CONTROL_ADDRESS

    # results

    def finish(self):
        """Close the case: an unknown value read from the logic at any event is a failure."""
        if not self.finished:
            self.finished = True
            self.check("no unknown output while running", self.unknown == 0, f"{self.unknown} unknown reads")
            outside = sorted({m for _, m in self.moduli if not 8 <= m <= 31})
            self.check("divider moduli within 8 to 31", not outside, f"moduli {outside}" if outside else "")
        self.save(results_folder())

    def save(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        with open(folder / f"{self.case}.json", "w") as handle:
            json.dump({"case": self.case, "checks": self.checks,
                       "unknown_reads": self.unknown}, handle, indent=1)
        with open(folder / f"{self.case}.windows", "w") as handle:
            names = list(WindowRecord.__dataclass_fields__)
            handle.write(" ".join(names) + "\n")
            for record in self.windows:
                row = asdict(record)
                handle.write(" ".join(_text(row[name]) for name in names) + "\n")
        with open(folder / f"{self.case}.moduli", "w") as handle:
            handle.write("cycle modulus\n")
            handle.writelines(f"{cycle} {modulus}\n" for cycle, modulus in self.moduli)
        with open(folder / f"{self.case}.cycles", "w") as handle:
            names = list(self.flags)
            handle.write("cycle " + " ".join(names) + "\n")
            for k in range(len(self.flags["band"])):
                handle.write(f"{k} " + " ".join(_text(self.flags[name][k]) for name in names) + "\n")


def _text(value):
    if value is None:
        return "-"
    if isinstance(value, float):
        return "nan" if math.isnan(value) else f"{value:.1f}"
    if isinstance(value, bool):
        return str(int(value))
    return str(value)


def results_folder():
    return os.environ.get("LOGIC_RESULTS", "logic_results")
