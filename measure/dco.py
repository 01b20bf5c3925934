import math
import os
import re
import sys

import numpy as np

BANDS_FILE = "dco_bands.txt"
POINTS_FILE = "dco_points.txt"
BAND_COUNT = 64
USED_LOW_HZ = 0.75e9
USED_HIGH_HZ = 1.1e9
PLAUSIBLE_HZ = (1e8, 1e10)
GAIN_CODES = (256, 768)
POWER_TARGET_HZ = 1.1e9
POWER_TOLERANCE = 0.02
POINT_NAMES = ("gain_band", "power_band", "power_code", "fine256_hz", "fine512_hz", "fine768_hz",
               "temp_c", "step512_hz", "step_temp_c", "power_hz", "power_w", "bias_power_w", "failures")

# ngspice names a vector by its plot (const.fine256_hz) when it is not in the current plot
LINE = re.compile(r"^\s*(?:[A-Za-z_][A-Za-z0-9_]*\.)?([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DataError(ValueError):
    pass


def read_values(path):
    """Read ngspice print output: one 'name = value' a line, each name possibly repeated."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise DataError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: {match.group(1)} is not finite")
        values.setdefault(match.group(1), []).append(value)
    return values


def read_bands(path):
    """Frequencies of every band at fine 0 and fine 1023, indexed by band code."""
    values = read_values(path)
    for name in ("band", "fine0_hz", "fine1023_hz"):
        if len(values.get(name, ())) != BAND_COUNT:
            raise DataError(f"{path}: expected {BAND_COUNT} values of {name}, found {len(values.get(name, ()))}")
    if list(values["band"]) != list(range(BAND_COUNT)):
        raise DataError(f"{path}: band codes are not 0 to {BAND_COUNT - 1} in order")
    low = np.array(values["fine0_hz"])
    high = np.array(values["fine1023_hz"])
    if np.any(low <= 0) or np.any(high <= 0):
        raise DataError(f"{path}: a band did not oscillate or its period was not measured")
    both = np.concatenate([low, high])
    if np.any(both < PLAUSIBLE_HZ[0]) or np.any(both > PLAUSIBLE_HZ[1]):
        raise DataError(f"{path}: a frequency lies outside 0.1 to 10 GHz")
    return low, high


def read_points(path):
    values = read_values(path)
    points = {}
    for name in POINT_NAMES:
        found = values.get(name, ())
        if len(found) != 1:
            raise DataError(f"{path}: expected one value of {name}, found {len(found)}")
        points[name] = found[0]
    if points["failures"] != 0:
        raise DataError(f"{path}: {points['failures']:g} measurements failed in the deck")
    return points


def adjacent_pairs(low, high):
    """(lower-frequency band, higher-frequency band) for each pair of adjacent codes."""
    centre = (low + high) / 2
    pairs = []
    for code in range(len(low) - 1):
        if centre[code + 1] < centre[code]:
            pairs.append((code + 1, code))
        else:
            pairs.append((code, code + 1))
    return pairs


def overlap_pct(low, high, used_low=USED_LOW_HZ, used_high=USED_HIGH_HZ):
    """Least overlap of adjacent bands whose joint range reaches into used_low to used_high."""
    overlaps = []
    for lower, upper in adjacent_pairs(low, high):
        if max(high[lower], high[upper]) < used_low or min(low[lower], low[upper]) > used_high:
            continue
        overlaps.append(100 * (high[lower] / low[upper] - 1))
    if not overlaps:
        raise DataError("no pair of bands reaches into the used range")
    return min(overlaps)


def band_step_max_pct(low):
    """Largest frequency ratio of adjacent band codes at fine 0, less 1."""
    steps = [100 * (max(a, b) / min(a, b) - 1) for a, b in zip(low[:-1], low[1:])]
    return max(steps)


def fine_range_pct(low, high):
    return float(np.min(100 * (high / low - 1)))


def fine_khz_per_lsb(low_code_hz, high_code_hz, codes=GAIN_CODES):
    return (high_code_hz - low_code_hz) / (codes[1] - codes[0]) / 1e3


def tc_ppm_per_c(base_hz, base_temp, step_hz, step_temp):
    if step_temp == base_temp:
        raise DataError("the temperature step is zero")
    return 1e6 * (step_hz / base_hz - 1) / (step_temp - base_temp)


def nearest_band(low, high, target):
    return int(np.argmin(np.abs((low + high) / 2 - target)))


def figures(low, high, points):
    expected = nearest_band(low, high, 1e9)
    if int(points["gain_band"]) != expected:
        raise DataError(f"fine gain taken at band {points['gain_band']:g}, but band {expected} is nearest 1 GHz")
    if abs(points["power_hz"] / POWER_TARGET_HZ - 1) > POWER_TOLERANCE:
        raise DataError(f"power taken at {points['power_hz'] / 1e9:.4f} GHz, not near 1.1 GHz")
    if points["power_w"] <= 0:
        raise DataError("the dco power was not measured")
    return {
        "fmin_ghz": float(np.min(low)) / 1e9,
        "fmax_ghz": float(np.max(high)) / 1e9,
        "overlap_pct": overlap_pct(low, high),
        "band_step_max_pct": band_step_max_pct(low),
        "fine_range_pct": fine_range_pct(low, high),
        "fine_khz_per_lsb": fine_khz_per_lsb(points["fine256_hz"], points["fine768_hz"]),
        "tc_ppm_per_c": tc_ppm_per_c(points["fine512_hz"], points["temp_c"],
                                     points["step512_hz"], points["step_temp_c"]),
        "power_mw": points["power_w"] * 1e3,
    }


def main(argv):
    if len(argv) > 1:
        folder = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        folder = os.environ["SIGNOFF_DIR"]
    else:
        print("give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        low, high = read_bands(os.path.join(folder, BANDS_FILE))
        points = read_points(os.path.join(folder, POINTS_FILE))
        results = figures(low, high, points)
    except DataError as error:
        print(f"dco: {error}", file=sys.stderr)
        return 1

    print(f"fine gain at band {points['gain_band']:g}, power at band {points['power_band']:g} "
          f"fine {points['power_code']:g} ({points['power_hz'] / 1e9:.4f} GHz), "
          f"bias supply {points['bias_power_w'] * 1e3:.3f} mW")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
