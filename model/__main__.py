import argparse
import dataclasses
import math
import sys

from .loop import LoopParams, step_response_ps
from .transfer import bandwidth_mhz, design_gains, peaking_db

RELOCK_CYCLES = 400
NUMBERS = [field for field in dataclasses.fields(LoopParams) if field.type in (float, bool, int)]


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("action", choices=["gains", "figures", "step", "corner"])
    parser.add_argument("path", nargs="?", help="block measurements at a corner, for corner")
    parser.add_argument("--table", help="phase noise by source of the worst jitter case, for corner")
    parser.add_argument("--cycles", type=int, default=50)
    parser.add_argument("--bandwidth", type=float, default=2e6, help="Hz, for gains")
    parser.add_argument("--peaking-max", type=float, default=1.2, help="dB, for gains")
    parser.add_argument("--stage-ps", dest="plain_lsb_ps", type=float, help="the plain LSB")
    for field in NUMBERS:
        option = "--" + field.name.replace("_", "-")
        if field.name == "plain_lsb_ps":
            parser.add_argument(option, dest="plain_lsb_ps", type=float)
        elif field.type is bool:
            parser.add_argument(option, type=int, choices=[0, 1])
        else:
            parser.add_argument(option, type=float)
    return parser.parse_args(argv)


def corner_figures(path, table):
    from .corner import Corner, phase_noise_table, read_corner

    corner = Corner(read_corner(path))
    print(f"fine_khz_per_lsb = {corner.kdco / 1e3:.3f}")
    counts = corner.measured_gains()
    print(f"fine_gain_count_low = {counts.min()}")
    print(f"fine_gain_count_high = {counts.max()}")
    print(f"lock_code = {corner.lock_code:.1f}")

    figures, case, run = corner.jitter()
    print("note: jitter is an estimate; the DCO line is from .noise and the ISF, the rest from "
          f"the model's own run, worst at N.f {case.ratio}")
    print(f"jitter_ps = {figures['total']:.3f}")
    for name, value in figures.items():
        if name != "total":
            print(f"jitter_{name}_ps = {value:.3f}")
    if table:
        names, rows = phase_noise_table(corner, case, run)
        with open(table, "w") as out:
            print(f"# N.f {case.ratio}, kp {case.kp:g}, ki {case.ki:g}, tdc gain error {case.tdc_gain_error:+g}",
                  file=out)
            print(" ".join(names), file=out)
            for row in rows:
                print(" ".join(f"{x:.6g}" for x in row), file=out)

    level, offset, word = corner.spur()
    print(f"spur_dbc = {level:.2f}")
    print(f"spur_offset_khz = {offset / 1e3:.1f}")
    print(f"spur_word = {word}")

    time, drift, parked, bands = corner.relock(RELOCK_CYCLES)
    if math.isinf(time):
        time = RELOCK_CYCLES * 1e9 / corner.f_ref
        print(f"note: the worst relock case had not settled when its run ended at {time:.0f} ns")
    print(f"relock_ns = {time:.0f}")
    print(f"relock_drift_c = {drift:+.0f}")
    print(f"relock_parked_pct = {parked * 100:.0f}")
    print(f"relock_band_steps = {bands}")


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    try:
        if args.action == "corner":
            if not args.path:
                raise ValueError("corner needs the path of the block measurements")
            corner_figures(args.path, args.table)
            return 0

        given = {field.name: getattr(args, field.name) for field in NUMBERS
                 if getattr(args, field.name) is not None}
        for field in NUMBERS:
            if field.type is bool and field.name in given:
                given[field.name] = bool(given[field.name])
        params = LoopParams(**given)
        if args.action == "gains":
            kp, ki, a = design_gains(params.kdco, params.f_ref, args.bandwidth,
                                     args.peaking_max, params.delay, params.fine_pole_ns)
            print(f"kp {kp:.6g}\nki {ki:.6g}\na {a:.6g}")
        elif args.action == "figures":
            print(f"bandwidth_mhz = {bandwidth_mhz(params):.4f}")
            print(f"peaking_db = {peaking_db(params):.3f}")
        else:
            for k, value in enumerate(step_response_ps(params, args.cycles)):
                print(f"model_ps {k} {value:.4f}")
    except (OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
