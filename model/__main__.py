import argparse
import dataclasses
import sys

from .loop import LoopParams, bandwidth_mhz, design_gains, peaking_db, step_response_ps


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("action", choices=["gains", "figures", "step"])
    parser.add_argument("--cycles", type=int, default=50)
    parser.add_argument("--bandwidth", type=float, default=2e6, help="Hz, for gains")
    parser.add_argument("--peaking-max", type=float, default=1.2, help="dB, for gains")
    for field in dataclasses.fields(LoopParams):
        option = "--" + field.name.replace("_", "-")
        if field.type is bool:
            parser.add_argument(option, type=int, choices=[0, 1])
        else:
            parser.add_argument(option, type=float)
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(sys.argv[1:] if argv is None else argv)
    given = {field.name: getattr(args, field.name) for field in dataclasses.fields(LoopParams)
             if getattr(args, field.name) is not None}
    for name in ("quantise", "modulator"):
        if name in given:
            given[name] = bool(given[name])
    params = LoopParams(**given)

    try:
        if args.action == "gains":
            kp, ki, a = design_gains(params.kdco, params.f_ref, args.bandwidth,
                                     args.peaking_max, params.delay)
            print(f"kp {kp:.6g}\nki {ki:.6g}\na {a:.6g}")
        elif args.action == "figures":
            print(f"bandwidth_mhz = {bandwidth_mhz(params):.4f}")
            print(f"peaking_db = {peaking_db(params):.3f}")
        else:
            for k, value in enumerate(step_response_ps(params, args.cycles)):
                print(f"model_ps {k} {value:.4f}")
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
