"""Model parameters from block figures."""

import math

import numpy as np

from derating_model import model

# Unit lengths of scripts/gen_gain_string.py at one width: the string's short unit and R1's long one
STRING_UNIT_LENGTH_UM = 1.33
R1_UNIT_LENGTH_UM = 11.50

# Wake-up band of benches/wake.sp, and the middle of its 100 ns enable edge after 10 us, where the model switches
WAKE_BAND_V = 1.25e-3
ENABLE_MIDDLE_S = 50e-9

NEWTON_STEPS = 50
NEWTON_TOLERANCE = 1e-9


class FitError(ValueError):
    pass


def finite(points, what):
    """{temp: value} as floats, after checking that there are three distinct finite points."""
    if len(points) != 3:
        raise FitError(f"{what} needs three temperatures, not {len(points)}")
    checked = {}
    for temp, value in points.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{what} at {temp:g} C is {value!r}, not a finite number")
        checked[float(temp)] = float(value)
    return checked


def through_three(points, temp_fit, what):
    """(value, tc1, tc2) of the quadratic in temp - temp_fit through three points."""
    points = finite(points, what)
    temps = np.array(list(points)) - temp_fit
    matrix = np.vander(temps, 3, increasing=True)
    if abs(np.linalg.det(matrix)) < 1e-9:
        raise FitError(f"{what} has two points at one temperature")
    return tuple(float(value) for value in np.linalg.solve(matrix, np.array(list(points.values()))))


def newton(residuals, start, what):
    """Solve residuals(x) = 0 in the least-squares sense from start, with a forward-difference Jacobian."""
    x = np.array(start, dtype=float)
    for _ in range(NEWTON_STEPS):
        r = residuals(x)
        jacobian = np.empty((len(r), len(x)))
        for column in range(len(x)):
            step = 1e-7 * max(abs(x[column]), 1e-4)
            shifted = x.copy()
            shifted[column] += step
            jacobian[:, column] = (residuals(shifted) - r) / step
        move = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
        x += move
        if not np.all(np.isfinite(x)):
            raise FitError(f"the {what} fit diverged")
        if np.all(np.abs(move) <= NEWTON_TOLERANCE * np.maximum(np.abs(x), 1.0)):
            return x
    raise FitError(f"the {what} fit did not converge in {NEWTON_STEPS} steps")


def fit_dvbe(points, temp_fit):
    """emission, emission_tc and leakage_share through the pair's dVBE at three temperatures."""
    points = finite(points, "dVBE")
    if min(points.values()) <= 0:
        raise FitError("dVBE must be positive at every temperature")
    base = {**model.FIXED, "temp_fit": temp_fit}

    def residuals(x):
        p = {**base, "emission": x[0], "emission_tc": x[1], "leakage_share": x[2]}
        return np.array([model.dvbe(p, temp) / volts - 1.0 for temp, volts in points.items()])

    emission, emission_tc, leakage_share = newton(residuals, (1.02, 1.7e-4, 0.0), "dVBE")
    return {"emission": emission, "emission_tc": emission_tc, "leakage_share": leakage_share}


def head_shares(string_head_to_body):
    """Head shares of a string unit and of an R1 unit, whose heads are alike and whose bodies scale with length."""
    r1_head_to_body = string_head_to_body * STRING_UNIT_LENGTH_UM / R1_UNIT_LENGTH_UM
    return (string_head_to_body / (1.0 + string_head_to_body), r1_head_to_body / (1.0 + r1_head_to_body))


def fit_ratio(points, code, temp_fit):
    """r1_units and the head shares from tap over R1 at three temperatures."""
    points = finite(points, "the string ratio")
    if min(points.values()) <= 0:
        raise FitError("the string ratio must be positive at every temperature")
    base = {**model.FIXED, "temp_fit": temp_fit}

    def residuals(x):
        string_share, r1_share = head_shares(x[1])
        p = {**base, "r1_units": x[0], "string_head_share": string_share, "r1_head_share": r1_share}
        return np.array([model.ratio(p, temp, code) / value - 1.0 for temp, value in points.items()])

    start_units = (model.FIXED["tap_base_units"] + code) / points[min(points, key=lambda t: abs(t - temp_fit))]
    r1_units, head_to_body = newton(residuals, (start_units, 0.2), "string ratio")
    if head_to_body < 0:
        raise FitError(f"the string ratio fit gives a negative head share ({head_to_body:.4g} of the body)")
    string_share, r1_share = head_shares(head_to_body)
    return {"r1_units": r1_units, "string_head_share": string_share, "r1_head_share": r1_share}


def fit_powerdown(points, temp_fit):
    """powerdown_current and its log-quadratic coefficients through three temperatures."""
    points = finite(points, "the power-down current")
    if min(points.values()) <= 0:
        raise FitError("the power-down current must be positive at every temperature")
    log_value, tc1, tc2 = through_three({temp: math.log(value) for temp, value in points.items()}, temp_fit,
                                        "the power-down current")
    return {"powerdown_current": math.exp(log_value), "powerdown_current_tc1": tc1, "powerdown_current_tc2": tc2}


def supply_sensitivity(low, high):
    """dV/dVdd from (vdd, vtemp) at the two ends of the supply range."""
    (vdd_low, v_low), (vdd_high, v_high) = low, high
    for value in (vdd_low, v_low, vdd_high, v_high):
        if not math.isfinite(value):
            raise FitError(f"a supply point is {value!r}, not a finite number")
    if vdd_high - vdd_low < 0.1:
        raise FitError(f"the supply points {vdd_low:g} and {vdd_high:g} V are too close")
    return (v_high - v_low) / (vdd_high - vdd_low)


def wake_time_constant(wake_us, final_v):
    """The first-order time constant that settles from 0 V into the wake band in wake_us after enable."""
    if not (math.isfinite(wake_us) and math.isfinite(final_v)):
        raise FitError(f"the wake time {wake_us!r} us or its final value {final_v!r} V is not a finite number")
    settle = wake_us * 1e-6 - ENABLE_MIDDLE_S
    if settle <= 0 or final_v <= WAKE_BAND_V:
        raise FitError(f"no time constant gives a wake time of {wake_us:g} us to {final_v:g} V")
    return settle / math.log(final_v / WAKE_BAND_V)


def fit(blocks, temp_fit, vdd_fit, code):
    """Every fitted parameter from the block figures.

    blocks holds by_temp {temp: {dvbe, offset, ratio, buffer, idd}} at the three fit temperatures,
    supply ((vdd, vtemp) low, (vdd, vtemp) high), off {temp: current}, wake_us and wake_temp.
    """
    by_temp = blocks["by_temp"]
    p = {"temp_fit": temp_fit, "vdd_fit": vdd_fit}
    p.update(fit_dvbe({temp: point["dvbe"] for temp, point in by_temp.items()}, temp_fit))
    p.update(fit_ratio({temp: point["ratio"] for temp, point in by_temp.items()}, code, temp_fit))
    for name, key in (("error_amp_offset", "offset"), ("buffer_offset", "buffer"), ("supply_current", "idd")):
        value, tc1, tc2 = through_three({temp: point[key] for temp, point in by_temp.items()}, temp_fit, name)
        p.update({name: value, f"{name}_tc1": tc1, f"{name}_tc2": tc2})
    p.update(fit_powerdown(blocks["off"], temp_fit))
    p["supply_sensitivity"] = supply_sensitivity(*blocks["supply"])

    # Settle to the model's own final value, so that its wake time is the transistors'
    final = model.vtemp(model.parameters({**p, "wake_time_constant": 1.0}), blocks["wake_temp"], vdd_fit, code)
    p["wake_time_constant"] = wake_time_constant(blocks["wake_us"], final)
    return p
