"""Trim command bench."""

import math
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


def head_scale(environment):
    """The rppd head scale from SIGNOFF_HEAD_SCALE, or None where the run leaves the heads at the kit's value."""
    text = environment.get("SIGNOFF_HEAD_SCALE", "").strip()
    if not text:
        return None
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_HEAD_SCALE is {text!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"SIGNOFF_HEAD_SCALE is {text!r}, not a positive finite number")
    return value


def main():
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        report(f"{', '.join(missing)} not set")
        return 2

    # Name the sample
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    try:
        heads = head_scale(os.environ)
    except ValueError as error:
        report(str(error))
        return 2
    report(f"corner {corner} ({process}), seed {seed}, rppd heads x{heads or s.HEAD_SCALE_NOMINAL:g}")

    # Power up and sweep the mid code only on the nominal chip with the kit's heads, because no row reads
    # the error before trim or the power-up of a mismatch sample or of a head run.
    nominal = seed == "none" and heads is None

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
                     s.NODESETS[process], report=report, transient_wake=nominal,
                     head_scale=heads or s.HEAD_SCALE_NOMINAL)
    try:
        result = trim(chip, report, sweep_before=nominal)
        figures = result.figures()
        if nominal:
            figures["power_up_gap_mv"] = chip.power_up_gap_mv()
    except (SpiceError, NotSettledError) as error:
        report(f"failed: {error}")
        return 1

    # Print figures, which are the only lines on stdout
    report(f"done in {chip.runs} ngspice runs")
    for name, value in figures.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
