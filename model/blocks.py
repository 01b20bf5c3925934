import sys

import numpy as np
from scipy import optimize

SETTLED_NS = 20.0


def read_edges(path):
    with open(path) as lines:
        try:
            edges = np.array([float(line) for line in lines if line.strip()])
        except ValueError:
            raise ValueError(f"{path}: an edge time is not a number") from None
    if len(edges) < 20 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{path}: fewer than 20 edges, or edges out of order")
    return edges


def fine_step(edges, enable_ns, step_ns):
    """Start delay from the enable and the fine word's response to a step.

    Each period gives the mean frequency over that period, placed at its
    middle; after the step it is fitted with f0 + df (1 - exp(-(t - t0 - lag) / tau)).
    Returns the start delay in ps, tau and the lag in ns, and the settled
    frequencies before and after the step in Hz.
    """
    times = np.asarray(edges, dtype=float) * 1e9
    start_delay_ps = (times[0] - enable_ns) * 1e3
    middle = (times[1:] + times[:-1]) / 2
    frequency = 1 / np.diff(times)

    before = (middle > SETTLED_NS) & (middle < step_ns - 1)
    after = middle > step_ns
    if np.count_nonzero(before) < 5 or np.count_nonzero(after) < 20:
        raise ValueError("too few periods before or after the step")
    f0 = np.mean(frequency[before])
    df = np.mean(frequency[after][-10:]) - f0
    if abs(df) < 1e-4 * f0:
        raise ValueError("the fine word step does not move the frequency")

    def response(t, tau, lag):
        return f0 + df * (1 - np.exp(-np.maximum(t - step_ns - lag, 0) / tau))

    try:
        (tau, lag), _ = optimize.curve_fit(response, middle[after], frequency[after],
                                           p0=(5.0, 0.1), bounds=([0.01, 0.0], [100.0, 5.0]))
    except (RuntimeError, ValueError) as error:
        raise ValueError(f"no fit of the fine word's step response: {error}") from None
    return start_delay_ps, tau, lag, f0 * 1e9, (f0 + df) * 1e9


def main(argv):
    if len(argv) != 4 or argv[0] != "step":
        print("usage: python3 -m model.blocks step EDGES ENABLE_NS STEP_NS", file=sys.stderr)
        return 2
    try:
        start, tau, lag, _, _ = fine_step(read_edges(argv[1]), float(argv[2]), float(argv[3]))
    except (OSError, ValueError) as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 1
    print(f"start_delay_ps = {start:.1f}")
    print(f"fine_pole_ns = {tau:.3f}")
    print(f"fine_lag_ns = {lag:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
