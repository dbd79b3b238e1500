"""Model equations, as model/derating_thermometer.va writes them."""

import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "derating_thermometer.va"
OSDI = ROOT / "build" / "model" / "derating_thermometer.osdi"

# Boltzmann constant over electron charge as OpenVAF's constants.vams gives them (NIST 1998)
K_OVER_Q = 1.3806503e-23 / 1.602176462e-19
KELVIN = 273.15

# Parameters that no fit moves: the layout's ratios and the kit's figures
FIXED = {
    "area_ratio": 8.0,
    "tap_base_units": 768.0,
    "leakage_temp": 125.0,
    "leakage_gap": 1.12,
    "leakage_xti": 3.0,
    "head_tc": -950e-6,
    "body_tc1": 170e-6,
    "body_tc2": 0.4e-6,
}

# Parameters that each corner's fit sets
FITTED = (
    "temp_fit", "vdd_fit",
    "emission", "emission_tc", "leakage_share",
    "r1_units", "string_head_share", "r1_head_share",
    "error_amp_offset", "error_amp_offset_tc1", "error_amp_offset_tc2",
    "buffer_offset", "buffer_offset_tc1", "buffer_offset_tc2",
    "supply_sensitivity",
    "supply_current", "supply_current_tc1", "supply_current_tc2",
    "powerdown_current", "powerdown_current_tc1", "powerdown_current_tc2",
    "wake_time_constant",
)


def leakage(p, kelvin):
    """Share of Q2's current lost to the substrate, scaled like a junction's saturation current."""
    hot = p["leakage_temp"] + KELVIN
    return (p["leakage_share"] * (kelvin / hot) ** p["leakage_xti"]
            * math.exp(p["leakage_gap"] / K_OVER_Q * (1.0 / hot - 1.0 / kelvin)))


def dvbe(p, temp_c):
    kelvin = temp_c + KELVIN
    dtemp = kelvin - (p["temp_fit"] + KELVIN)
    emission = p["emission"] * (1.0 + p["emission_tc"] * dtemp)
    return emission * K_OVER_Q * kelvin * (math.log(p["area_ratio"]) - math.log(1.0 - leakage(p, kelvin)))


def ratio(p, temp_c, code):
    dtemp = temp_c - p["temp_fit"]
    head = 1.0 + p["head_tc"] * dtemp
    body = 1.0 + p["body_tc1"] * dtemp + p["body_tc2"] * dtemp ** 2
    string_unit = p["string_head_share"] * head + (1.0 - p["string_head_share"]) * body
    r1_unit = p["r1_head_share"] * head + (1.0 - p["r1_head_share"]) * body
    return (p["tap_base_units"] + code) / p["r1_units"] * string_unit / r1_unit


def quadratic(value, tc1, tc2, dtemp):
    return value + tc1 * dtemp + tc2 * dtemp ** 2


def error_amp_offset(p, temp_c):
    return quadratic(p["error_amp_offset"], p["error_amp_offset_tc1"], p["error_amp_offset_tc2"],
                     temp_c - p["temp_fit"])


def buffer_offset(p, temp_c):
    return quadratic(p["buffer_offset"], p["buffer_offset_tc1"], p["buffer_offset_tc2"], temp_c - p["temp_fit"])


def vtemp(p, temp_c, vdd, code):
    """Settled vtemp of an enabled sensor."""
    return (ratio(p, temp_c, code) * (dvbe(p, temp_c) + error_amp_offset(p, temp_c)) + buffer_offset(p, temp_c)
            + p["supply_sensitivity"] * (vdd - p["vdd_fit"]))


def supply_current(p, temp_c):
    return quadratic(p["supply_current"], p["supply_current_tc1"], p["supply_current_tc2"], temp_c - p["temp_fit"])


def powerdown_current(p, temp_c):
    dtemp = temp_c - p["temp_fit"]
    return p["powerdown_current"] * math.exp(p["powerdown_current_tc1"] * dtemp + p["powerdown_current_tc2"] * dtemp ** 2)


def parameters(fitted):
    """The whole parameter set of one model instance, with every fitted value present."""
    missing = [name for name in FITTED if name not in fitted]
    if missing:
        raise ValueError(f"the fit gives no {', '.join(missing)}")
    unknown = [name for name in fitted if name not in FITTED and name not in FIXED]
    if unknown:
        raise ValueError(f"{', '.join(unknown)} is not a model parameter")
    values = {**FIXED, **fitted}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"model parameter {name} is {value!r}, not a finite number")
    return {name: float(value) for name, value in values.items()}


def model_card(name, p):
    lines = [f".model {name} derating_thermometer"]
    lines += [f"+ {key}={value:.15g}" for key, value in p.items()]
    return "\n".join(lines)


def osdi_file():
    """The compiled model, which must be newer than its source."""
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI} is missing; run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise FileNotFoundError(f"{OSDI} is older than {SOURCE.name}; run make model")
    return OSDI
