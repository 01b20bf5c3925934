import math
import os
import re
import sys

import numpy as np

SETUP_FILE = "dco_noise_setup.txt"
WAVE_FILE = "dco_noise_wave.txt"
POINTS_FILE = "dco_noise_points.txt"
CAPACITANCE_FILE = "dco_noise_capacitance.txt"
RING_NOISE = "dco_noise_ring_{point}_{node}.txt"
STARVE_NOISE = "dco_noise_starve_{node}.txt"

RING_NODES = 3
REFERENCE_CYCLES = 20
SETTLE_CYCLES = 2.0
MAX_PHASE_GAP = 0.2
STARVE_SETTLE = 35e-9
OFFSETS = (1e4, 1e5, 1e6, 1e7)
FIT_OFFSET = 1e6
GRID = 2048
MAX_HARMONIC = 8

# device names inside the constant-gm reference, whose share the reference filter acts on
REFERENCE_DEVICE = re.compile(r"\.xbias\.")
DEVICE = re.compile(r"^onoise\.(.+?)(\.1overf)?$")
SUBPART = re.compile(r"\.(id|igb|igd|igs|igate|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal|shot)$")


class DataError(ValueError):
    pass


def read_setup(path):
    """Bench settings: scalars, kicks (node, centre) and starve injections (node, on, off, current)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    setup = {"kick": [], "inject": []}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise DataError(f"{path}:{number}: unreadable line {line!r}") from None
        if not numbers or not all(math.isfinite(value) for value in numbers):
            raise DataError(f"{path}:{number}: unreadable line {line!r}")
        key = words[0]
        if key == "kick" and len(numbers) == 2:
            setup["kick"].append((int(numbers[0]), numbers[1]))
        elif key == "inject" and len(numbers) == 4:
            setup["inject"].append((int(numbers[0]), *numbers[1:]))
        elif key not in ("kick", "inject") and len(numbers) == 1:
            setup[key] = numbers[0]
        else:
            raise DataError(f"{path}:{number}: unreadable line {line!r}")

    for key in ("vdd", "charge", "first_kick"):
        if key not in setup:
            raise DataError(f"{path}: no {key}")
    if len(setup["kick"]) < 10:
        raise DataError(f"{path}: {len(setup['kick'])} kicks, at least 10 needed")
    if sorted({node for node, _ in setup["kick"]}) != list(range(RING_NODES)):
        raise DataError(f"{path}: kicks do not reach every ring node")
    return setup


def read_columns(path, count=None, finite=True):
    """A wrdata table written with wr_singlescale and wr_vecnames: names, then one column a vector."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise DataError(f"{path}: {len(header)} names for {data.shape[1] if data.size else 0} columns")
    if count is not None and len(header) != count:
        raise DataError(f"{path}: {len(header)} columns, expected {count}")
    if not np.all(np.isfinite(data if finite else data[:, 0])):
        raise DataError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: the first column does not rise")
    return header, data


def crossings(time, value, level, rising=True):
    """Crossing times of level, each from a cubic through the four samples around it."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    result = np.empty(len(index))
    for n, i in enumerate(index):
        low, high = max(i - 1, 0), min(i + 3, len(time))
        t, v = time[low:high], value[low:high]
        t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
        guess = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if len(t) == 4:
            scale = t1 - t0
            poly = np.polyfit((t - t0) / scale, v - level, 3)
            roots = np.roots(poly)
            roots = roots[np.abs(roots.imag) < 1e-9].real
            roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
            if len(roots) == 1:
                guess = t0 + roots[0] * scale
        result[n] = guess
    return result


def line_fit(edges):
    """Period and phase of a train of edges by least squares on their count."""
    if len(edges) < 3:
        raise DataError(f"{len(edges)} edges, too few for a period")
    count = np.arange(len(edges))
    period, start = np.polyfit(count, edges, 1)
    return period, start


def edge_trains(time, nodes, level):
    """Rising and falling crossings of every ring node, keyed (node, rising)."""
    trains = {}
    for node, value in enumerate(nodes):
        for rising in (True, False):
            trains[node, rising] = crossings(time, value, level, rising)
    return trains


def reference(trains, start, stop):
    """Period over a quiet window, and each train's first edge in it."""
    edges = trains[0, True]
    window = edges[(edges >= start) & (edges <= stop)]
    period, _ = line_fit(window)
    anchors = {}
    for key, train in trains.items():
        inside = train[(train >= start) & (train <= stop)]
        if len(inside) < 3:
            raise DataError(f"node {key[0]} has {len(inside)} edges in the quiet window")
        count = np.round((inside - inside[0]) / period)
        anchors[key] = np.mean(inside - count * period)
    return period, anchors


def residuals(trains, period, anchors):
    """Each edge's delay against the quiet oscillation, as (time, delay) over all trains."""
    times, delays = [], []
    for key, train in trains.items():
        count = np.round((train - anchors[key]) / period)
        times.append(train)
        delays.append(train - anchors[key] - count * period)
    order = np.argsort(np.concatenate(times))
    return np.concatenate(times)[order], np.concatenate(delays)[order]


def kick_responses(setup, time, nodes):
    """Phase of each kick on its own node (0 at that node's rising crossing) and the delay it caused."""
    level = setup["vdd"] / 2
    trains = edge_trains(time, nodes, level)
    first = setup["first_kick"]
    centres = np.array([centre for _, centre in setup["kick"]])
    if np.any(np.diff(centres) <= 0) or centres[0] < first - 1e-15:
        raise DataError("kicks are not in time order")
    quiet_start = setup.get("settle", time[0])
    period, anchors = reference(trains, quiet_start, first - 0.02 * (first - quiet_start))
    if centres[-1] + 3 * period > time[-1]:
        raise DataError("the waveform ends before the last kick has settled")
    if np.min(np.diff(centres)) < (SETTLE_CYCLES + 1.5) * period:
        raise DataError("kicks are too close for the ring to settle between them")
    edge_time, delay = residuals(trains, period, anchors)
    guard = 0.02 * period

    # the quiet edges on either side of a kick share one slope, so a slow drift of the
    # frequency does not enter the step
    bounds = [quiet_start] + list(centres) + [centres[-1] + 3 * period + guard]
    windows = []
    for k in range(len(centres) + 1):
        low = bounds[k] if k == 0 else bounds[k] + SETTLE_CYCLES * period
        high = bounds[k + 1] - guard
        inside = (edge_time >= low) & (edge_time <= high)
        if np.count_nonzero(inside) < 3:
            raise DataError(f"no quiet edges after kick {k - 1}")
        windows.append(inside)
    shifts = np.empty(len(centres))
    before = np.empty(len(centres))
    for k, centre in enumerate(centres):
        first, second = windows[k], windows[k + 1]
        x = np.concatenate((edge_time[first], edge_time[second])) - centre
        side = np.concatenate((np.zeros(np.count_nonzero(first)), np.ones(np.count_nonzero(second))))
        design = np.column_stack((1 - side, side, x / period))
        solution, *_ = np.linalg.lstsq(design, np.concatenate((delay[first], delay[second])), rcond=None)
        before[k] = solution[0]
        shifts[k] = solution[1] - solution[0]

    phases = np.empty(len(centres))
    for k, (node, centre) in enumerate(setup["kick"]):
        phases[k] = ((centre - anchors[node, True] - before[k]) / period) % 1.0

    # the Fourier fit of the ISF is meaningless where the kicks leave part of the cycle bare
    ordered = np.sort(phases)
    gap = max(np.max(np.diff(ordered), initial=0.0), ordered[0] + 1 - ordered[-1])
    if gap > MAX_PHASE_GAP:
        raise DataError(f"the kicks leave {gap:.2f} of a cycle without a sample")
    return period, anchors, phases, shifts


def isf(phases, shifts, period, charge):
    """Phase per unit charge (rad/C) at each kick; a later edge is a negative phase."""
    return -2 * math.pi * shifts / period / charge


def fourier_basis(x, order):
    x = 2 * math.pi * np.atleast_1d(np.asarray(x, dtype=float))
    columns = [np.ones_like(x)]
    for n in range(1, order + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(columns)


def periodic(phases, values, at):
    """A periodic function through samples at uneven phases, by a least-squares Fourier series.

    Linear interpolation between about 45 kicks flattens the peaks and reads Gamma_rms a few
    percent low, so a series of one harmonic for every six samples (at most eight) is fitted."""
    phases = np.asarray(phases, dtype=float)
    order = max(1, min(MAX_HARMONIC, len(phases) // 6))
    coefficients, *_ = np.linalg.lstsq(fourier_basis(phases, order), np.asarray(values, dtype=float), rcond=None)
    result = fourier_basis(at, order) @ coefficients
    return result if np.ndim(at) else float(result[0])


def gamma_statistics(phases, values):
    """Mean and rms of a sampled periodic function."""
    grid = (np.arange(GRID) + 0.5) / GRID
    curve = periodic(phases, values, grid)
    return float(np.mean(curve)), float(math.sqrt(np.mean(curve ** 2)))


def starve_sensitivity(setup, time, nodes, starve, period, settle=STARVE_SETTLE):
    """Frequency (Hz/A) and voltage (V/A) change per ampere into each starve node, against the
    quiet window before the first step."""
    level = setup["vdd"] / 2
    edges = crossings(time, nodes[0], level, True)
    injections = sorted(setup["inject"], key=lambda item: item[1])
    if len(injections) != 2 or [item[0] for item in injections] != [0, 1]:
        raise DataError("expected one step on each starve node")
    first_on = injections[0][1]
    start = first_on - REFERENCE_CYCLES * period
    quiet = edges[(edges >= start) & (edges <= first_on)]
    base_period, _ = line_fit(quiet)
    base = 1 / base_period
    gains, resistances = [], []
    for node, on, off, current in injections:
        if current == 0:
            raise DataError("a starve step of zero current")
        inside = edges[(edges >= on + settle) & (edges <= off)]
        stepped, _ = line_fit(inside)
        gains.append((1 / stepped - base) / current)
        window = (time >= on + settle) & (time <= off)
        before = (time >= start) & (time <= first_on)
        step = time_average(time, starve[node], window) - time_average(time, starve[node], before)
        resistances.append(step / current)
    return base, gains, resistances


def time_average(time, value, mask):
    if np.count_nonzero(mask) < 2:
        raise DataError("no samples in a starve window")
    t, v = time[mask], value[mask]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def read_noise(path):
    """Per-device noise densities (A/sqrt(Hz) through a 1 ohm sense) from a noise1 wrdata table.

    The kit gives some cold devices a negative thermal noise, which ngspice prints as nan in
    that device's own part (.id) while leaving its total finite, so only totals and 1/f parts
    must be finite."""
    header, data = read_columns(path, finite=False)
    if header[0] != "frequency":
        raise DataError(f"{path}: the first column is {header[0]}, not frequency")
    frequency = data[:, 0]
    if np.any(frequency <= 0):
        raise DataError(f"{path}: frequencies must be positive")
    total, flicker = {}, {}
    for name, column in zip(header[1:], data[:, 1:].T):
        match = DEVICE.match(name)
        if not match or SUBPART.search(name):
            continue
        device = match.group(1)
        if match.group(2):
            flicker[device] = column
        else:
            total[device] = column
    if not total:
        raise DataError(f"{path}: no per-device noise")
    used = list(total.values()) + list(flicker.values())
    if not all(np.all(np.isfinite(column)) for column in used):
        raise DataError(f"{path}: a device's noise is not finite")
    if any(np.any(column < 0) for column in used):
        raise DataError(f"{path}: negative noise density")
    for device in total:
        flicker.setdefault(device, np.zeros_like(frequency))
    return frequency, total, flicker


def log_interp(frequency, density, at):
    """Log-log interpolation of a density, zero where it is zero."""
    positive = np.maximum(density, 1e-40)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(positive)))


def ring_terms(points, offsets, parts=None):
    """White coefficient and flicker densities (rad^2/s^2/Hz) of the ring's own devices.

    points holds, for every sample m of one period and every ring node k, the ISF value h[m][k]
    (rad/C) at that node's phase and the node's noise tables. Each device is its own source;
    its white part is weighted by the rms over the cycle of h times its density, its flicker
    part by the mean of h times its density. Each device's sum is added to parts, if given."""
    count = len(points)
    white = 0.0
    flicker = np.zeros(len(offsets))
    keys = {}
    for m, point in enumerate(points):
        for k, (h, (frequency, total, onef)) in enumerate(zip(point["isf"], point["noise"])):
            top = np.argmax(frequency)
            for device in total:
                entry = keys.setdefault((device, k), {"white": np.zeros(count), "onef_top": np.zeros(count),
                                                      "onef": np.zeros((count, len(offsets))),
                                                      "isf": np.zeros(count)})
                white_density = max(total[device][top] ** 2 - onef[device][top] ** 2, 0.0)
                entry["white"][m] = math.sqrt(white_density)
                entry["onef_top"][m] = onef[device][top]
                entry["onef"][m] = log_interp(frequency, onef[device], offsets)
                entry["isf"][m] = h
    for (device, _), entry in keys.items():
        h = entry["isf"]
        own_white = np.mean((h * entry["white"]) ** 2)
        own_white += np.mean((h * entry["onef_top"]) ** 2) - np.mean(h * entry["onef_top"]) ** 2
        own_flicker = np.mean(h[:, None] * entry["onef"], axis=0) ** 2
        white += own_white
        flicker += own_flicker
        if parts is not None:
            parts[device] = parts.get(device, 0) + (own_white + own_flicker) / (2 * math.pi * offsets) ** 2
    return white, flicker


def starve_terms(tables, gains, offsets, parts=None):
    """White and flicker frequency-noise densities (Hz^2/Hz) from the starve nodes, and the reference's part.
    Each device's phase-noise density is added to parts, if given."""
    white = np.zeros(len(offsets))
    flicker = np.zeros(len(offsets))
    reference_part = np.zeros(len(offsets))
    for (frequency, total, onef), gain in zip(tables, gains):
        for device in total:
            density = log_interp(frequency, total[device], offsets) ** 2
            onef_density = log_interp(frequency, onef[device], offsets) ** 2
            onef_density = np.minimum(onef_density, density)
            white += gain ** 2 * (density - onef_density)
            flicker += gain ** 2 * onef_density
            if REFERENCE_DEVICE.search(device):
                reference_part += gain ** 2 * density
            if parts is not None:
                parts[device] = parts.get(device, 0) + gain ** 2 * density / offsets ** 2
    return white, flicker, reference_part


def phase_noise(ring_white, ring_flicker, starve_white, starve_flicker, offsets):
    """Single-sideband L(f) in dBc/Hz from the ring's and the starve nodes' parts."""
    offsets = np.asarray(offsets)
    ring = (ring_white + ring_flicker) / (2 * math.pi * offsets) ** 2
    starve = (starve_white + starve_flicker) / offsets ** 2
    return 10 * np.log10((ring + starve) / 2), ring, starve


def dbc(phase_density):
    return 10 * math.log10(phase_density / 2)


def points_for(setup, time, nodes, starve, period, anchors, count):
    """Times and node voltages at count even steps across one quiet period."""
    start = anchors[0, True]
    quiet = setup.get("settle", time[0])
    while start < quiet:
        start += period
    times = start + period * np.arange(count) / count
    columns = [np.interp(times, time, value) for value in list(nodes) + list(starve)]
    return times, np.array(columns).T


def load_wave(folder, setup):
    header, data = read_columns(os.path.join(folder, WAVE_FILE), 1 + RING_NODES + 2)
    time = data[:, 0]
    return time, data[:, 1:1 + RING_NODES].T, data[:, 1 + RING_NODES:].T


def write_points(folder, count):
    setup = read_setup(os.path.join(folder, SETUP_FILE))
    time, nodes, starve = load_wave(folder, setup)
    period, anchors, _, _ = kick_responses(setup, time, nodes)
    times, values = points_for(setup, time, nodes, starve, period, anchors, count)
    with open(os.path.join(folder, POINTS_FILE), "w") as handle:
        for when, row in zip(times, values):
            handle.write(f"{when:.9e} " + " ".join(f"{value:.6f}" for value in row) + "\n")
    return times, values


def read_points(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 1 + RING_NODES + 2 or len(data) < 4 or not np.all(np.isfinite(data)):
        raise DataError(f"{path}: expected rows of time, {RING_NODES} ring and 2 starve voltages")
    return data[:, 0]


def read_capacitance(path, count):
    try:
        with open(path) as handle:
            values = [float(line.split("=")[1]) for line in handle if line.strip()]
    except (OSError, IndexError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if len(values) != count or not all(math.isfinite(value) and value > 0 for value in values):
        raise DataError(f"{path}: expected {count} positive node capacitances")
    return float(np.mean(values))


def figures(folder, parts=None):
    setup = read_setup(os.path.join(folder, SETUP_FILE))
    time, nodes, starve = load_wave(folder, setup)
    period, anchors, phases, shifts = kick_responses(setup, time, nodes)
    h_samples = isf(phases, shifts, period, setup["charge"])
    frequency, gains, resistances = starve_sensitivity(setup, time, nodes, starve, period)
    times = read_points(os.path.join(folder, POINTS_FILE))

    offsets = np.array(sorted(set(OFFSETS) | {FIT_OFFSET}))
    points = []
    for m, when in enumerate(times):
        node_isf, node_noise = [], []
        for k in range(RING_NODES):
            phase = ((when - anchors[k, True]) / period) % 1.0
            node_isf.append(float(periodic(phases, h_samples, phase)))
            node_noise.append(read_noise(os.path.join(folder, RING_NOISE.format(point=m, node=k))))
        points.append({"isf": node_isf, "noise": node_noise})
    ring_white, ring_flicker = ring_terms(points, offsets, parts)

    tables = [read_noise(os.path.join(folder, STARVE_NOISE.format(node=k))) for k in range(2)]
    starve_white, starve_flicker, reference_part = starve_terms(tables, gains, offsets, parts)
    pstarve_density = sum(log_interp(tables[0][0], column, FIT_OFFSET) ** 2 for column in tables[0][1].values())

    level, ring, starve_part = phase_noise(ring_white, ring_flicker, starve_white, starve_flicker, offsets)
    at = int(np.nonzero(offsets == FIT_OFFSET)[0][0])
    total = ring[at] + starve_part[at]
    white = ring_white / (2 * math.pi * FIT_OFFSET) ** 2 + starve_white[at] / FIT_OFFSET ** 2
    flicker = ring_flicker[at] / (2 * math.pi * FIT_OFFSET) ** 2 + starve_flicker[at] / FIT_OFFSET ** 2

    capacitance = read_capacitance(os.path.join(folder, CAPACITANCE_FILE), RING_NODES * len(times))
    charge_swing = capacitance * setup["vdd"]
    gamma_dc, gamma_rms = gamma_statistics(phases, h_samples * charge_swing)

    if parts is not None:
        for device in parts:
            parts[device] = float(parts[device][at])
    results = {"f0_ghz": frequency / 1e9}
    for offset, value in zip(offsets, level):
        if offset in OFFSETS:
            results[f"l{label(offset)}_dbc"] = value
    results.update({
        "white_dbc": dbc(white),
        "flicker_dbc": dbc(flicker),
        "flicker_corner_khz": FIT_OFFSET * flicker / white / 1e3,
        "bias_pct": 100 * starve_part[at] / total,
        "reference_pct": 100 * reference_part[at] / FIT_OFFSET ** 2 / total,
        "pstarve_nv": abs(resistances[0]) * math.sqrt(pstarve_density) * 1e9,
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "node_ff": capacitance * 1e15,
        "kicks": len(phases),
    })
    return results


def label(offset):
    for unit, scale in (("mhz", 1e6), ("khz", 1e3)):
        if offset >= scale:
            return f"{offset / scale:g}{unit}"
    return f"{offset:g}hz"


def largest_parts(parts, count):
    """The devices with the largest shares of S_phi at 1 MHz, as (device, L alone in dBc/Hz, share in %)."""
    total = sum(parts.values())
    if total <= 0:
        raise DataError("no phase noise to share out")
    ranked = sorted(parts.items(), key=lambda item: item[1], reverse=True)[:count]
    return [(device, dbc(value), 100 * value / total) for device, value in ranked]


def main(argv):
    if len(argv) < 2 or argv[1] not in ("points", "figures", "parts"):
        print("usage: python3 -m measure.dco_noise points|figures|parts [folder] [count]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if argv[1] == "points":
            count = int(argv[3]) if len(argv) > 3 else 24
            write_points(folder, count)
            return 0
        if argv[1] == "parts":
            parts = {}
            figures(folder, parts)
            count = int(argv[3]) if len(argv) > 3 else 12
            for device, level, share in largest_parts(parts, count):
                print(f"{device:60s} {level:8.2f} dBc/Hz {share:6.2f} %")
            return 0
        results = figures(folder)
    except DataError as error:
        print(f"dco_noise: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if name != "kicks" else f"{name} = {value:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
