from dataclasses import dataclass, field

# formats; every quantity is an integer in the logic's own format, and >> is a floor shift as in the logic
PREDICTION_BITS = 17          # prediction, 2^-17 DCO period, signed 20 bits
RESIDUE_BITS = 12             # residue, 2^-12 DCO period, signed 18 bits
GAIN_BITS = 16                # TDC gains, 2^-16 DCO period per count
OFFSET_BITS = 12              # offsets, 2^-12 DCO period
STATE_BITS = 10               # filter state and integrator, 2^-10 fine LSB
TERM_BITS = 16                # combined gains and window terms, 2^-16 fine LSB
FINE_MAX = 1023
STATE_MAX = (FINE_MAX << STATE_BITS) + (1 << STATE_BITS) - 1
RESIDUE_MAX = (1 << 17) - 1
RESIDUE_MIN = -(1 << 17)
LAP_STAGES = 18
RING_POSITIONS = LAP_STAGES * 32
KILL_STAGES = 10             # a Vernier window stops this many stages past the catch-up pair
LEAD_SIXTEENTHS = 70         # t_v, 4.375 stages, that the fast ring starts after ckv
LAP_PAIRS = 9                # catch-up pairs a lap
FIRST_PAIR = 1               # what a catch-up at the first pair reads
RESET_PATTERN = 0b010101010

# band search
SEARCH_WINDOW = 256
FINE_GAIN_WINDOW = 4096
LOCAL_WINDOW = 8192
LOCAL_SPAN = 256
GAIN_FRACTION = 19

# middle 80% of the fine range, where the filter re-centres by a band step
RECENTRE_LOW = 102 << STATE_BITS
RECENTRE_HIGH = 921 << STATE_BITS

# windows of doubled bandwidth after a wake
WIDE_WINDOWS = 100

MODE_SIGNED, MODE_VERNIER, MODE_FIXED = 0, 1, 2
MODE_ZERO = 3                 # a signed window near zero, read before Vernier windows are trusted

# the filter's pole, 20 / 32, about four times the bandwidth
POLE_NUMERATOR = 20
POLE = POLE_NUMERATOR / 32


# gain codes

def gain_value(code):
    """Value of a 9-bit gain code {e[3:0], m[4:0]}: m * 2^(e - 10)."""
    if not 0 <= code < 512:
        raise ValueError(f"gain code {code} is not 9 bits")
    return (code & 31) * 2.0 ** ((code >> 5) - 10)


def normalise(quotient, fraction):
    """Gain code of quotient * 2^-fraction, as band search rounds it (gain_code.svh)."""
    if quotient < 0:
        raise ValueError("a gain is never negative")
    if quotient == 0:
        return 0
    top = quotient.bit_length() - 1
    exponent = top - 4 - fraction + 10
    if exponent < 0:
        shift = fraction - 10
        rounded = (quotient + (1 << (shift - 1))) >> shift
        return min(rounded, 31)
    shift = top - 4
    rounded = (quotient + (1 << (shift - 1))) >> shift if shift > 0 else quotient
    if rounded == 32:
        rounded = 16
        exponent += 1
    if exponent > 15:
        return 511
    return (exponent << 5) | rounded


def gain_code(value):
    """Nearest gain code to a value, rounded as the logic rounds its own gains."""
    if value < 0:
        raise ValueError("a gain is never negative")
    return normalise(int(value * 2 ** 40), 40)


def _fields(code, extra=0):
    return code & 31, (code >> 5) + extra


# decode

def _stage(pattern):
    wave = pattern ^ RESET_PATTERN
    ones = bin(wave).count("1")
    if wave == 0:
        return 0
    return ones if wave & 1 else LAP_STAGES - ones


def ring_position(lap, ph):
    """Counted ring's position, 0 to 575, from the lap counter and the 9-bit phase pattern."""
    if not 0 <= lap < 32 or not 0 <= ph < 512:
        raise ValueError(f"lap {lap} or phase pattern {ph} out of range")
    stage = _stage(ph)
    lap_base = lap if stage == 0 else (lap - 1) % 32
    return (LAP_STAGES * lap_base + stage) % 1024


def tdc_pattern(position):
    """Lap counter and phase pattern of a ring position (the inverse of ring_position)."""
    position %= RING_POSITIONS
    lap, stage = divmod(position, LAP_STAGES)
    if stage:
        lap += 1
    if stage <= 9:
        wave = (1 << stage) - 1
    else:
        wave = 0x1FF ^ ((1 << (stage - 9)) - 1)
    return lap % 32, wave ^ RESET_PATTERN


def window_count(position, previous):
    """Forward count of the counted ring over one window."""
    difference = position - previous
    return difference + RING_POSITIONS if difference < 0 else difference % 1024


def vernier_zero(offset, gain):
    """Offset of a Vernier window: the kill reach and t_v at the Vernier gain plus OFFSET_VERNIER, 2^-12 period."""
    return min(((gain * (16 * KILL_STAGES + LEAD_SIXTEENTHS) + 128) >> 8) + offset, 2 ** 15 - 1)


def flagged(count):
    """A Vernier count that caught up at the first pair or not within a lap."""
    return not KILL_STAGES + FIRST_PAIR < count <= KILL_STAGES + LAP_PAIRS


def negative_window(sign, mode):
    """Only a signed plain window takes the arbiter's sign."""
    return mode in (MODE_SIGNED, MODE_ZERO) and not sign


def bias(prediction, offset, negative):
    """Prediction and offset of a window, 2^-17 DCO period."""
    return prediction - (offset << 5) if negative else prediction + (offset << 5)


def residue(count, negative, gain, prediction, offset):
    """Residue of a window in 2^-12 DCO period, rounded and saturated as the logic does."""
    measured = (count * gain) << 1
    error = (-measured if negative else measured) - bias(prediction, offset, negative)
    value = (error + 16) >> 5
    return max(RESIDUE_MIN, min(RESIDUE_MAX, value))


# filter

def combine(code, tdc_gain, extra=0):
    """Combined gain in 2^-16 fine LSB per count, saturating at 24 bits."""
    mantissa, exponent = _fields(code, extra)
    product = (mantissa * tdc_gain) << exponent
    return min(product >> 10, (1 << 24) - 1)


def scale_bias(code, value, extra=0):
    """Gain times a bias in 2^-17 DCO period, in 2^-16 fine LSB."""
    mantissa, exponent = _fields(code, extra)
    product = value * mantissa
    return product << (exponent - 11) if exponent >= 11 else product >> (11 - exponent)


@dataclass
class Registers:
    """The calibration registers that the window path reads."""
    proportional: int
    integral: int
    gain_plain: int
    gain_vernier: int
    offset_fixed: int
    offset_plain: int
    offset_vernier: int
    band_step: int = 0

    def gain(self, mode):
        return self.gain_vernier if mode == MODE_VERNIER else self.gain_plain

    def offset(self, mode):
        if mode == MODE_VERNIER:
            return vernier_zero(self.offset_vernier, self.gain_vernier)
        return self.offset_fixed if mode == MODE_FIXED else self.offset_plain


@dataclass
class FilterState:
    state: int = 512 << STATE_BITS       # S, 2^-10 fine LSB
    integrator: int = 512 << STATE_BITS  # I, 2^-10 fine LSB
    fine: int = 512
    clamped: bool = False

    @property
    def integ_q(self):
        return self.integrator >> 4


def pole_term(state, integrator):
    """The filter's pole, fixed at 5/8, in 2^-16 fine LSB."""
    return (integrator - state) * POLE_NUMERATOR * 2


def filter_step(filt, count, negative, p, q, bp, bi, recentre=0):
    """One window of the PI filter with its pole.

    p and q are the combined gains, bp and bi the scaled bias of the window's
    sign, all in 2^-16 LSB as the logic registered them a cycle before. The
    pole's product and the window's terms are floored once, together, to the
    state's 2^-10 LSB. recentre is the band step correction in 2^-10 LSB
    (positive for a step to a slower band). Returns the new FilterState.
    """
    sign = -1 if negative else 1
    s_raw = filt.state + recentre + ((pole_term(filt.state, filt.integrator) + sign * count * p - bp) >> 6)
    i_raw = filt.integrator + recentre + ((sign * count * q - bi) >> 6)
    low, high = s_raw < 0, s_raw > STATE_MAX
    if low:
        return FilterState(0, filt.integrator, 0, True)
    if high:
        return FilterState(STATE_MAX, filt.integrator, FINE_MAX, True)
    fine = min((s_raw + 512) >> STATE_BITS, FINE_MAX)
    integrator = max(0, min(i_raw, (1 << 20) - 1))
    return FilterState(s_raw, integrator, fine, False)


# modulator

class _Mash11:
    """Registers of the MASH 1-1 for a fraction in 2^-17, held at the phase centre."""

    size = 1 << 17

    def __init__(self, fraction, centre):
        self.fraction = fraction
        self.centre = centre
        self.hold()

    def hold(self):
        self.acc1 = self.acc2 = 0
        self.carry1 = self.carry1_prev = self.carry2 = self.carry2_prev = 0
        self.offset_ahead = 0
        self.phase = self.centre

    def step(self, int_word):
        """One ckv edge: the modulus and the prediction that the registers then hold."""
        # the second stage adds the first stage's register, and the first carry waits a cycle
        sum1 = self.acc1 + self.fraction
        sum2 = self.acc2 + self.acc1
        offset_next = self.carry1_prev + self.carry2 - self.carry2_prev
        div_mod = int_word + self.offset_ahead
        prediction = self.phase + self.offset_ahead * self.size
        self.phase = prediction - self.fraction
        self.acc1, self.acc2 = sum1 % self.size, sum2 % self.size
        self.carry1_prev, self.carry2_prev = self.carry1, self.carry2
        self.carry1, self.carry2 = sum1 // self.size, sum2 // self.size
        self.offset_ahead = offset_next
        return div_mod, _wrap(prediction, 20)


def mash11(int_word, frac_word, edges, hold=False, held=1):
    """Moduli and predictions of the modulator, one pair per ckv edge.

    The modulator starts from its hold, as the logic does when band search
    or a close command releases it (held edges in hold first), or from reset
    with held=0. Element j is what the registers hold after edge j: div_mod[j]
    is the modulus of the divider cycle that starts at edge j + 1,
    prediction[j] the phase of edge j + 2 in 2^-17 DCO period.
    """
    modulator = _Mash11(0 if hold else 2 * frac_word + 1, 2 * (2 * frac_word + 1))
    moduli, predictions = [], []
    for edge in range(edges):
        if hold or edge < held:
            modulator.hold()
            div_mod, prediction = int_word, 0
        else:
            div_mod, prediction = modulator.step(int_word)
        moduli.append(div_mod)
        predictions.append(prediction)
    return moduli, predictions


CALIBRATION_FRACTION = 256   # integer mode's calibration window runs at N + 1/256
CALIBRATION_EXIT = 2048      # the window ends at an edge with |phase| under 1/64 period


def mash11_integer(int_word, requests):
    """Moduli and predictions in integer mode, one pair per ckv edge, from the hold.

    requests[j] is the calibration request at edge j. While it is high the
    modulator runs at N + CALIBRATION_FRACTION / 2^16; once it falls, it runs
    on to an edge with no modulus offset in flight and its phase within
    CALIBRATION_EXIT of zero, and holds from that edge.
    """
    fraction = 2 * CALIBRATION_FRACTION + 1
    modulator = _Mash11(fraction, 2 * fraction)
    calibrating = False
    moduli, predictions = [], []
    for request in requests:
        leaving = (calibrating and not request and modulator.offset_ahead == 0
                   and abs(_wrap(modulator.phase, 20)) < CALIBRATION_EXIT)
        running = request or (calibrating and not leaving)
        if running:
            div_mod, prediction = modulator.step(int_word)
        else:
            modulator.hold()
            div_mod, prediction = int_word, 0
        calibrating = running
        moduli.append(div_mod)
        predictions.append(prediction)
    return moduli, predictions


def _wrap(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


# one window after another

@dataclass
class Loop:
    """Decode and filter of the closed loop, one call a window.

    A window is given by what the TDC reports (sign, lap, ph), its mode and its
    prediction. The first window after a TDC reset only sets the previous
    position. The combined gains and the scaled bias are taken from the
    registers as they stood for that window, which is what the logic's
    one-cycle-ahead registers hold when the registers are steady. A flagged
    Vernier window gives no residue and leaves the filter.
    """
    registers: Registers
    filt: FilterState = field(default_factory=FilterState)
    previous: int = None
    wide: bool = False

    def window(self, sign, lap, ph, mode, prediction):
        position = ring_position(lap, ph)
        if self.previous is None:
            self.previous = position
            return None
        count = window_count(position, self.previous)
        self.previous = position
        if mode == MODE_VERNIER and flagged(count):
            return {"count": count, "residue": None, "fine": self.filt.fine,
                    "integrator": self.filt.integ_q, "clamped": self.filt.clamped, "flagged": True}
        negative = negative_window(sign, mode)
        regs = self.registers
        gain = regs.gain(mode)
        offset = regs.offset(mode)
        # a window that measures the fixed offset only is skipped by the filter
        if mode != MODE_ZERO:
            extra_p, extra_i = (1, 2) if self.wide else (0, 0)
            p = combine(regs.proportional, gain, extra_p)
            q = combine(regs.integral, gain, extra_i)
            value = bias(prediction, offset, negative)
            bp = scale_bias(regs.proportional, value, extra_p)
            bi = scale_bias(regs.integral, value, extra_i)
            self.filt = filter_step(self.filt, count, negative, p, q, bp, bi)
        return {
            "count": count,
            "residue": residue(count, negative, gain, prediction, offset),
            "fine": self.filt.fine,
            "integrator": self.filt.integ_q,
            "clamped": self.filt.clamped,
            "flagged": False,
        }


# records of the logic

RECORD_COLUMNS = ("window", "ref", "mode", "lap", "ph", "sample", "prediction", "residue",
                  "fine", "integrator", "mismatches", "saturated", "clamped", "time_ps", "negative")


def read_record(path):
    """Rows of a record that watgro_logic writes with +record=FILE, as dicts of integers."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or tuple(lines[0].split()) != RECORD_COLUMNS:
        raise ValueError(f"{path}: not a logic record (header {lines[0] if lines else 'missing'})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(RECORD_COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(RECORD_COLUMNS)} expected")
        try:
            rows.append({name: int(float(value)) for name, value in zip(RECORD_COLUMNS, fields)})
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable field in {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: no windows")
    return rows


def replay(rows, registers, filt=None):
    """Run a record's windows through Loop and list the windows whose count, residue, fine word or
    integrator differ from the logic's. The first row's window starts from its own count, and so does
    a row after a gap in the window numbers, where the logic recorded no residue (a flagged Vernier
    window); filt is the filter state before the first row (the reset or preset state by default)."""
    loop = Loop(registers, filt or FilterState())
    differences = []
    last = None
    for row in rows:
        if last is None or row["window"] != last + 1:
            loop.previous = (ring_position(row["lap"], row["ph"]) - row["sample"]) % RING_POSITIONS
        last = row["window"]
        out = loop.window(not row["negative"], row["lap"], row["ph"], row["mode"], row["prediction"])
        logic = (row["sample"], row["residue"], row["fine"], row["integrator"])
        model = (out["count"], out["residue"], out["fine"], out["integrator"])
        if logic != model:
            differences.append((row["window"], logic, model))
    return differences
