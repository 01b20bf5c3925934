import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.logic_fixed import GAIN_BITS, OFFSET_BITS, POLE, STATE_BITS, gain_code, gain_value  # noqa: E402


def loop_constants(path=ROOT / "logic" / "reset_defaults.svh"):
    """a * kp and ki times the DCO gain, as the logic holds them (2^-24)."""
    text = path.read_text()
    constants = {}
    for name in ("LOOP_PROPORTIONAL", "LOOP_INTEGRAL"):
        found = re.search(rf"\b{name}\s*=\s*\d+'d(\d+)\s*;", text)
        if not found:
            raise ValueError(f"{path} has no {name}")
        constants[name] = int(found.group(1)) / 2 ** 24
    return constants["LOOP_PROPORTIONAL"], constants["LOOP_INTEGRAL"]


def presets(kdco, t_dco_ps, stage_ps, fixed_offset_ps, fine, f_ref=50e6):
    """Registers of tests/logic/watgro_preset.sv as the logic's own calibration loads them.

    Band search divides the logic's loop constants by the fine gain it
    measures, here the gain measured at the corner; the TDC gain and offset
    are the corner's measured ones.
    """
    proportional_constant, integral_constant = loop_constants()
    dco_gain = kdco / f_ref
    proportional = gain_code(proportional_constant / dco_gain)
    integral = gain_code(integral_constant / dco_gain)
    registers = {
        "FINE": int(fine),
        "INTEGRATOR": int(fine) << (16 - STATE_BITS),
        "PROPORTIONAL": proportional,
        "INTEGRAL": integral,
        "GAIN_PLAIN": round(stage_ps / t_dco_ps * 2 ** GAIN_BITS),
        "OFFSET_FIXED": round(fixed_offset_ps / t_dco_ps * 2 ** OFFSET_BITS),
    }
    loaded = {"a": POLE, "ki": gain_value(integral), "kp": gain_value(proportional) / POLE}
    return registers, loaded


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/loop_presets.py")
    for name in ("kdco", "t-dco-ps", "stage-ps", "fixed-offset-ps", "fine"):
        parser.add_argument("--" + name, type=float, required=True)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        registers, loaded = presets(args.kdco, args.t_dco_ps, args.stage_ps, args.fixed_offset_ps,
                                    args.fine)
    except (OSError, ValueError) as error:
        print(f"loop_presets: {error}", file=sys.stderr)
        return 1
    for name, value in registers.items():
        print(f"{name} {value}")
    for name, value in loaded.items():
        print(f"{name} {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
