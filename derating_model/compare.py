"""Runs of the compiled model and its comparison with the transistors."""

import math

from derating_model import model
from derating_model.characterise import CODE_BITS, sweep_command
from derating_model.spice import SpiceError, control_block, printed, read_table
from derating_trim.settings import GAIN_V_PER_K


# Enable of benches/wake.sp: low until 10 us, then a 100 ns edge
WAKE_EDGE_S = 100e-9
WAKE_STOP_S = 160e-6

# Duty cycling: en high once a millisecond, over two periods, averaged over the second
DUTY_PERIOD_S = 1e-3
DUTY_EDGE_S = 100e-9

# Largest gap between the Python equations and the compiled model on the same draw
TWIN_MATCH_V = 10e-6
TWIN_SUPPLIES_V = (3.0, 3.3, 3.6)
TWIN_SWEEP_C = (-40.0, 125.0, 13.75)


def agreement_c(model_v, transistor_v):
    """(largest |model - transistors| over the temperatures, as degrees at 5 mV/K, and where it is)."""
    if not transistor_v:
        raise ValueError("no transistor points to compare with")
    worst = None
    for temp, volts in transistor_v.items():
        match = [value for known, value in model_v.items() if abs(known - temp) < 1e-3]
        if not match:
            raise ValueError(f"the model gives no point at {temp:g} C")
        gap = abs(match[0] - volts) / GAIN_V_PER_K
        if not math.isfinite(gap):
            raise ValueError(f"the gap at {temp:g} C is {gap!r}, not a finite number")
        if worst is None or gap > worst[0]:
            worst = (gap, temp)
    return worst


def instance(name, card, vdd, code, en=None):
    """A model instance on its own supply, with pd low, the trim bits at the code and en on its supply or en."""
    bits = " ".join(f"{name}_vdd" if (code >> bit) & 1 else "0" for bit in reversed(range(CODE_BITS)))
    return [f"v{name} {name}_vdd 0 dc {vdd:g}",
            f"n{name} {name}_vdd 0 {en or name + '_vdd'} 0 {bits} {name}_vtemp {card}"]


def deck(title, temp_c, cards, lines, control):
    text = [f"* derating_thermometer model, {title}", *control_block([f"pre_osdi {model.osdi_file()}"]),
            f".temp {temp_c:g}", *cards, *lines, *control_block(control), ".end"]
    return "\n".join(text) + "\n"


def model_sweep(runner, p, vdd, code, sweeps):
    """{temp: vtemp} of the model over the given temperature sweeps."""
    files, control = [], []
    for index, sweep in enumerate(sweeps):
        files.append(f"model_sweep_{index}.txt")
        control += [sweep_command("temp", *sweep), f"wrdata {files[-1]} v(agree_vtemp)"]
    text = deck("sweep against the transistors", 27, [model.model_card("fitted", p)],
                instance("agree", "fitted", vdd, code), control)
    _, log = runner.run("model_sweep", text, files)
    points = {}
    for file in files:
        for row in read_table(runner.workdir / file, ("vtemp",), log):
            points[row["scale"]] = row["vtemp"]
    return points


def model_wake_us(runner, p, temp_c, vdd, code):
    """Wake time of the model by the definition of benches/wake.sp."""
    en = f"ven wake_en 0 dc 0 pwl(0 0 10u 0 {10e-6 + WAKE_EDGE_S:g} {vdd:g})"
    control = [f"tran 0.1u {WAKE_STOP_S:g} 0 50n",
               f"meas tran vfinal find v(wake_vtemp) at={WAKE_STOP_S:g}",
               "let vtemp_error = abs(v(wake_vtemp) - vfinal)",
               "meas tran t_settled when vtemp_error=1.25m cross=last",
               "let model_wake_us = (t_settled - 10u) * 1e6",
               "print model_wake_us"]
    text = deck("wake-up", temp_c, [model.model_card("fitted", p)],
                [en, *instance("wake", "fitted", vdd, code, en="wake_en")], control)
    output, log = runner.run("model_wake", text)
    return printed(output, ("model_wake_us",), log)["model_wake_us"]


def duty_current_ua(runner, p, temp_c, vdd, code, on_time_s):
    """Average supply current of the model with en high for on_time_s once a period, from a transient."""
    if not 2 * DUTY_EDGE_S < on_time_s < DUTY_PERIOD_S / 2:
        raise ValueError(f"an on-time of {on_time_s * 1e6:g} us does not fit a {DUTY_PERIOD_S * 1e3:g} ms period")

    # Time the pulse between the middles of its edges, where the model switches
    width = on_time_s - DUTY_EDGE_S
    en = f"ven duty_en 0 dc 0 pulse(0 {vdd:g} 0 {DUTY_EDGE_S:g} {DUTY_EDGE_S:g} {width:.9g} {DUTY_PERIOD_S:g})"
    control = [f"tran 0.5u {2 * DUTY_PERIOD_S:g} 0 0.5u",
               "let idd = -i(vduty)",
               f"meas tran duty_idd avg idd from={DUTY_PERIOD_S:g} to={2 * DUTY_PERIOD_S:g}",
               "let duty_current_ua = duty_idd * 1e6",
               "print duty_current_ua"]
    text = deck("duty cycling", temp_c, [model.model_card("fitted", p)],
                [en, *instance("duty", "fitted", vdd, code, en="duty_en")], control)
    output, log = runner.run("model_duty", text)
    return printed(output, ("duty_current_ua",), log)["duty_current_ua"]


def twin_gap_v(runner, draws):
    """Largest gap between the Python equations and the compiled model over draws of (parameters, code)."""
    cards, lines, names = [], [], []
    for index, (p, code) in enumerate(draws):
        cards.append(model.model_card(f"draw{index}", p))
        for supply_index, vdd in enumerate(TWIN_SUPPLIES_V):
            name = f"d{index}s{supply_index}"
            lines += instance(name, f"draw{index}", vdd, code)
            names.append((name, p, vdd, code))
    vectors = " ".join(f"v({name}_vtemp)" for name, *_ in names)
    control = [sweep_command("temp", *TWIN_SWEEP_C), f"wrdata model_twin.txt {vectors}"]
    text = deck("against its Python equations", 27, cards, lines, control)
    _, log = runner.run("model_twin", text, ["model_twin.txt"])
    rows = read_table(runner.workdir / "model_twin.txt", tuple(name for name, *_ in names), log)
    if len(rows) < 2:
        raise SpiceError(f"the twin sweep holds {len(rows)} rows; see {log}")
    worst = 0.0
    for row in rows:
        for name, p, vdd, code in names:
            worst = max(worst, abs(row[name] - model.vtemp(p, row["scale"], vdd, code)))
    return worst
