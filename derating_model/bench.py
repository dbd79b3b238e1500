"""Model command bench."""

import os
import sys
import time

from derating_model import characterise, compare, fit, model, trim_yield
from derating_model.characterise import CODE, Corner
from derating_model.fit import FitError
from derating_model.spice import Runner, SpiceError

REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_PROCESS")
TEMP_FIT_C = 27.0

# Time that the host ADC is given to take one sample once vtemp has settled, an assumed figure
ADC_SAMPLE_S = 5e-6

# Largest gap between the wake time of the model and that of the transistors
WAKE_MATCH_US = 0.5

# Draws whose Python trim is rerun on the compiled model
TWIN_DRAWS = 3


def report(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def corner_from(environment):
    try:
        temp, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP {environment['SIGNOFF_TEMP']!r} or SIGNOFF_VDD"
                         f" {environment['SIGNOFF_VDD']!r} is not a number") from None
    return Corner(environment.get("SIGNOFF_CORNER", "unnamed"), environment["SIGNOFF_PROCESS"], temp, vdd,
                  environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])


def run(environment):
    start = time.monotonic()
    corner = corner_from(environment)
    model.osdi_file()
    runner = Runner(environment["SIGNOFF_DIR"], report)
    report(f"corner {corner.name} ({corner.process}, {corner.vdd_v:g} V, {corner.temp_c:g} C)")

    # Characterise the blocks and fit the model
    figures = characterise.characterise(runner, corner, report)
    p = model.parameters(fit.fit(characterise.block_figures(figures, corner), TEMP_FIT_C, corner.vdd_v, CODE))
    report("fitted " + ", ".join(f"{name} {p[name]:.6g}" for name in model.FITTED))

    # Compare with the transistors at code 32 and the corner's supply
    transistors = {temp: row["vtemp"] for temp, row in figures.by_temp.items()}
    sweeps = characterise.temperature_sweeps(corner.temp_c)
    agreement, worst_temp = compare.agreement_c(compare.model_sweep(runner, p, corner.vdd_v, CODE, sweeps),
                                                transistors)
    report(f"largest gap {agreement:.4f} C at {worst_temp:g} C over {len(transistors)} temperatures")

    # Check the wake-up and duty-cycle the model
    model_wake = compare.model_wake_us(runner, p, corner.temp_c, corner.vdd_v, CODE)
    report(f"wake-up {figures.wake_us:.2f} us on transistors, {model_wake:.2f} us on the model")
    if abs(model_wake - figures.wake_us) > WAKE_MATCH_US:
        raise FitError(f"the model wakes in {model_wake:.2f} us against {figures.wake_us:.2f} us")
    on_time = figures.wake_us * 1e-6 + ADC_SAMPLE_S
    duty = compare.duty_current_ua(runner, p, corner.temp_c, corner.vdd_v, CODE, on_time)

    # Trim every draw in Python, then rerun a few on the compiled model
    report(f"trim of {trim_yield.DRAWS} draws, seed {trim_yield.SEED}")
    nominal = trim_yield.trimmed(p)
    drawn = trim_yield.draws(p)
    results = [trim_yield.trimmed(draw) for draw in drawn]
    twins = [(p, nominal.code)] + [(draw, result.code) for draw, result in zip(drawn[:TWIN_DRAWS], results)]
    twin_gap = compare.twin_gap_v(runner, twins)
    report(f"Python against the compiled model on {len(twins)} draws: {twin_gap * 1e6:.3f} uV")
    if twin_gap > compare.TWIN_MATCH_V:
        raise FitError(f"the Python equations miss the compiled model by {twin_gap * 1e6:.2f} uV")
    trim_yield_pct = trim_yield.yield_pct(trim_yield.passes(result) for result in results)

    report(f"done in {runner.runs} ngspice runs, {time.monotonic() - start:.0f} s")
    return {
        "agreement_c": agreement,
        "duty_current_ua": duty,
        "trim_yield_pct": trim_yield_pct,
        "wake_us": figures.wake_us,
        "model_wake_us": model_wake,
        "code_nominal": nominal.code,
        "error_after_nominal_c": nominal.error_after_c,
        "twin_gap_uv": twin_gap * 1e6,
    }


def main():
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        report(f"{', '.join(missing)} not set")
        return 2
    try:
        figures = run(os.environ)
    except (SpiceError, FitError, ValueError, FileNotFoundError) as error:
        report(f"failed: {error}")
        return 1

    # Print figures, which are the only lines on stdout
    for name, value in figures.items():
        print(f"{name} = {value:.7g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
