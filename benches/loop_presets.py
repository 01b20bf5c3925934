import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.calibration import logic_constants  # noqa: E402
from model.logic_fixed import GAIN_BITS, OFFSET_BITS, STATE_BITS, gain_code, gain_value  # noqa: E402


def presets(kdco, t_dco_ps, stage_ps, fixed_offset_ps, fine, f_ref=50e6):
    """Registers of tests/logic/watgro_preset.sv as the logic's own calibration loads them.

    The loop gains are the logic's constants over the fine gain measured at the
    corner, as band search divides them; the TDC gain and offset are the
    corner's measured ones.
    """
    constants = logic_constants(f_ref)
    proportional = gain_code(constants.pole * constants.proportional_hz / kdco)
    integral = gain_code(constants.integral_hz / kdco)
    pole = gain_code(constants.pole)
    registers = {
        "FINE": int(fine),
        "INTEGRATOR": int(fine) << (16 - STATE_BITS),
        "PROPORTIONAL": proportional,
        "INTEGRAL": integral,
        "POLE": pole,
        "GAIN_PLAIN": round(stage_ps / t_dco_ps * 2 ** GAIN_BITS),
        "OFFSET_FIXED": round(fixed_offset_ps / t_dco_ps * 2 ** OFFSET_BITS),
    }
    loaded = {"a": gain_value(pole), "ki": gain_value(integral)}
    loaded["kp"] = gain_value(proportional) / loaded["a"]
    return registers, loaded


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/loop_presets.py")
    for name in ("kdco", "t-dco-ps", "stage-ps", "fixed-offset-ps", "fine"):
        parser.add_argument("--" + name, type=float, required=True)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        registers, loaded = presets(args.kdco, args.t_dco_ps, args.stage_ps, args.fixed_offset_ps,
                                    args.fine)
    except ValueError as error:
        print(f"loop_presets: {error}", file=sys.stderr)
        return 1
    for name, value in registers.items():
        print(f"{name} {value}")
    for name, value in loaded.items():
        print(f"{name} {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
