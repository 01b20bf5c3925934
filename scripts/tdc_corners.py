"""Write benches/tdc_corners.txt, the Vernier sweep's figures that the model bench takes, from the tdc
bench's logs of a run.

python3 scripts/tdc_corners.py TDC_FOLDER "RUN NAME" [OUTPUT]

TDC_FOLDER holds one folder a corner with the tdc bench's command.log, as spec/tdc in a folder of
`signoff run` or `signoff sim` leaves it.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURES = ("vernier_step_input_ps", "vernier_zero_stages", "trim_code")
OUTPUT = Path(__file__).resolve().parents[1] / "benches" / "tdc_corners.txt"


def read_figures(log):
    text = log.read_text()
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{log}: {len(found)} values of {name}")
        figures[name] = found[0]
    return figures


def table(folder, run):
    lines = [f"# written by scripts/tdc_corners.py from the tdc bench's logs of {run}; do not edit",
             "corner " + " ".join(FIGURES)]
    for corner in CORNERS:
        figures = read_figures(Path(folder) / corner / "command.log")
        lines.append(" ".join([corner] + [figures[name] for name in FIGURES]))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        text = table(argv[1], argv[2])
    except (OSError, ValueError) as error:
        print(f"tdc_corners: {error}", file=sys.stderr)
        return 1
    Path(argv[3] if len(argv) == 4 else OUTPUT).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
