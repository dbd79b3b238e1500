"""Trim command bench."""

import os
import sys
from pathlib import Path

from derating_trim import settings as s
from derating_trim.ngspice import SpiceChip, SpiceError
from derating_trim.procedure import NotSettledError, trim

ROOT = Path(__file__).resolve().parent.parent
REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def report(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def main():
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        report(f"{', '.join(missing)} not set")
        return 2

    # Name the sample
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    report(f"corner {corner} ({process}), seed {seed}")

    # Pick the nodeset made at this process and the trim point
    if process not in s.NODESETS:
        report(f"no nodeset for process {process}")
        return 2
    nodeset = ROOT / s.NODESETS[process]
    if not nodeset.is_file():
        report(f"{nodeset} is missing; run make nodesets")
        return 2

    # Trim the sample
    chip = SpiceChip(ROOT, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                     s.NODESETS[process], report=report)
    try:
        result = trim(chip, report)
    except (SpiceError, NotSettledError) as error:
        report(f"failed: {error}")
        return 1

    # Print figures, which are the only lines on stdout
    report(f"done in {chip.runs} ngspice runs")
    for name, value in result.figures().items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
