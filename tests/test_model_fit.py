"""Model fit, comparison and yield."""

import math
import shutil
import stat
import sys
from pathlib import Path

import pytest

# Import the packages from the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from derating_model import characterise, compare, fit, model, trim_yield  # noqa: E402
from derating_model.spice import Runner, SpiceError, printed, read_table  # noqa: E402
from derating_trim.procedure import TrimResult  # noqa: E402

TEMPS = (-40.0, 27.0, 125.0)
CODE = 32


def known_parameters():
    """A parameter set near the typical corner's fit, with every fitted value nonzero and of either sign."""
    string_share, r1_share = fit.head_shares(0.21)
    return model.parameters({
        "temp_fit": 27.0, "vdd_fit": 3.0,
        "emission": 1.0236, "emission_tc": 1.66e-4, "leakage_share": 5.8e-3,
        "r1_units": 29.54, "string_head_share": string_share, "r1_head_share": r1_share,
        "error_amp_offset": 20e-6, "error_amp_offset_tc1": 1.8e-7, "error_amp_offset_tc2": -1.1e-9,
        "buffer_offset": -140e-6, "buffer_offset_tc1": 7.4e-7, "buffer_offset_tc2": 3.3e-9,
        "supply_sensitivity": -1.5e-4,
        "supply_current": 34.4e-6, "supply_current_tc1": 1.1e-7, "supply_current_tc2": -2.5e-12,
        "powerdown_current": 16e-9, "powerdown_current_tc1": 6.7e-3, "powerdown_current_tc2": 6e-5,
        "wake_time_constant": 4.8e-6,
    })


def synthetic_blocks(p, wake_temp=-40.0):
    """Block figures that the model with parameters p would give."""
    by_temp = {temp: {"dvbe": model.dvbe(p, temp), "ratio": model.ratio(p, temp, CODE),
                      "offset": model.error_amp_offset(p, temp), "buffer": model.buffer_offset(p, temp),
                      "idd": model.supply_current(p, temp)} for temp in TEMPS}
    supply = tuple((vdd, model.vtemp(p, wake_temp, vdd, CODE)) for vdd in (3.0, 3.6))
    final = model.vtemp(p, wake_temp, p["vdd_fit"], CODE)
    wake_us = (p["wake_time_constant"] * math.log(final / fit.WAKE_BAND_V) + fit.ENABLE_MIDDLE_S) * 1e6
    return {"by_temp": by_temp, "supply": supply, "off": {temp: model.powerdown_current(p, temp) for temp in TEMPS},
            "wake_us": wake_us, "wake_temp": wake_temp}


# Fit

def test_synthetic_set_gives_its_parameters_back():
    p = known_parameters()
    print("fitting a synthetic set of", len(model.FITTED), "parameters")
    fitted = fit.fit(synthetic_blocks(p), 27.0, 3.0, CODE)
    for name in model.FITTED:
        assert fitted[name] == pytest.approx(p[name], rel=1e-4, abs=1e-15), name


@pytest.mark.parametrize("name", ["error_amp_offset", "buffer_offset_tc1", "supply_sensitivity", "leakage_share",
                                  "emission_tc", "powerdown_current_tc1"])
@pytest.mark.parametrize("factor", [2.0, -1.0])
def test_fit_follows_a_doubled_or_flipped_parameter(name, factor):
    p = known_parameters()
    changed = {**p, name: p[name] * factor}
    fitted = fit.fit(synthetic_blocks(changed), 27.0, 3.0, CODE)
    assert fitted[name] == pytest.approx(changed[name], rel=1e-4)
    assert fitted[name] != pytest.approx(p[name], rel=0.1)


def test_fit_follows_doubled_heads():
    string_share, r1_share = fit.head_shares(0.42)
    changed = {**known_parameters(), "string_head_share": string_share, "r1_head_share": r1_share}
    fitted = fit.fit(synthetic_blocks(changed), 27.0, 3.0, CODE)
    assert fitted["string_head_share"] == pytest.approx(string_share, rel=1e-4)
    assert fitted["r1_head_share"] == pytest.approx(r1_share, rel=1e-4)


def test_wake_time_constant_has_a_known_answer():
    # Two time constants from 0 V to a final value of e^2 wake bands, after the edge's middle
    final = fit.WAKE_BAND_V * math.exp(2.0)
    wake_us = (2 * 5e-6 + fit.ENABLE_MIDDLE_S) * 1e6
    assert fit.wake_time_constant(wake_us, final) == pytest.approx(5e-6, rel=1e-9)


def test_supply_sensitivity_sign():
    assert fit.supply_sensitivity((3.0, 1.0), (3.6, 1.0006)) == pytest.approx(1e-3)
    assert fit.supply_sensitivity((3.0, 1.0006), (3.6, 1.0)) == pytest.approx(-1e-3)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1.2"])
def test_garbled_block_figure_fails(bad):
    blocks = synthetic_blocks(known_parameters())
    blocks["by_temp"][125.0]["dvbe"] = bad
    with pytest.raises(fit.FitError, match="dVBE at 125 C"):
        fit.fit(blocks, 27.0, 3.0, CODE)


def test_missing_temperature_fails():
    blocks = synthetic_blocks(known_parameters())
    del blocks["by_temp"][-40.0]
    with pytest.raises(fit.FitError, match="three temperatures"):
        fit.fit(blocks, 27.0, 3.0, CODE)


def test_negative_powerdown_current_fails():
    blocks = synthetic_blocks(known_parameters())
    blocks["off"][27.0] = -1e-9
    with pytest.raises(fit.FitError, match="power-down current must be positive"):
        fit.fit(blocks, 27.0, 3.0, CODE)


def test_parameters_reject_nan_and_unknown_names():
    p = dict(known_parameters())
    with pytest.raises(ValueError, match="emission is nan"):
        model.parameters({**{name: p[name] for name in model.FITTED}, "emission": math.nan})
    with pytest.raises(ValueError, match="not a model parameter"):
        model.parameters({**{name: p[name] for name in model.FITTED}, "gain": 1.0})
    with pytest.raises(ValueError, match="gives no wake_time_constant"):
        model.parameters({name: p[name] for name in model.FITTED if name != "wake_time_constant"})


# Simulation output

def test_printed_figures_are_read():
    text = "core_on = 1.0000000000e+00\nvfinal              =  1.141900e+00\nwake_us = 4.8410810000e+01\n"
    assert printed(text, ("wake_us", "vfinal"), "run.log") == {"wake_us": 48.41081, "vfinal": 1.1419}


def test_log_without_the_figure_fails():
    with pytest.raises(SpiceError, match="gives no wake_us"):
        printed("core is off at the end of the run; no figure\n", ("wake_us",), "run.log")


@pytest.mark.parametrize("value", ["nan", "-inf", "1.2.3", "x"])
def test_garbled_figure_fails(value):
    with pytest.raises(SpiceError, match="not a finite number"):
        printed(f"wake_us = {value}\n", ("wake_us",), "run.log")


def test_table_is_read(tmp_path):
    (tmp_path / "t.txt").write_text(" -4.0e+01  1.14e+00 -4.0e+01  2.0e-05\n 2.7e+01  1.47e+00  2.7e+01  3.0e-05\n")
    rows = read_table(tmp_path / "t.txt", ("vtemp", "idd"), "run.log")
    assert rows == [{"scale": -40.0, "vtemp": 1.14, "idd": 2e-5}, {"scale": 27.0, "vtemp": 1.47, "idd": 3e-5}]


@pytest.mark.parametrize("text, message", [
    (" -4.0e+01  1.14e+00 -4.0e+01  2.0e-05\n 2.7e+01  1.47e+00\n", "line 2 has 2 columns"),
    (" -4.0e+01  nan -4.0e+01  2.0e-05\n", "not a finite number"),
    (" -4.0e+01  1.14e+00  2.7e+01  2.0e-05\n", "two different scale values"),
    ("", "holds no rows"),
])
def test_truncated_or_garbled_table_fails(tmp_path, text, message):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(SpiceError, match=message):
        read_table(tmp_path / "t.txt", ("vtemp", "idd"), "run.log")


def test_missing_table_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no data file"):
        read_table(tmp_path / "none.txt", ("vtemp",), "run.log")


def fake_ngspice(tmp_path, log_text, status=0):
    """A stand-in for ngspice that writes log_text to the -o file and exits with status."""
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat > \"$3\" <<'EOF'\n{log_text}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return (str(script), "-b")


def test_runner_fails_on_an_error_line(tmp_path):
    runner = Runner(tmp_path / "run", command=fake_ngspice(tmp_path, "Error: no such vector v(vtemp)"))
    with pytest.raises(SpiceError, match="no such vector"):
        runner.run("deck", "* deck\n.end\n")


def test_runner_fails_on_a_nonzero_exit(tmp_path):
    runner = Runner(tmp_path / "run", command=fake_ngspice(tmp_path, "doAnalyses: TRAN:  Timestep too small", 1))
    with pytest.raises(SpiceError, match="exited with 1"):
        runner.run("deck", "* deck\n.end\n")


def test_core_off_point_fails():
    row = {"vtemp": 0.0, "tap": 0.0, "core_vr1": 0.0, "core_gain": 0.0, "startup": 2.9, "core_on": 0.0}
    with pytest.raises(SpiceError, match="the core is off at 27 C"):
        characterise.check_running(row, "27 C", "run.log")


def test_buffer_off_its_tap_fails():
    row = {"vtemp": 1.40, "tap": 1.47, "core_vr1": 0.055, "core_gain": 26.7, "startup": 0.0, "core_on": 1.0}
    with pytest.raises(SpiceError, match="against tap"):
        characterise.check_running(row, "27 C", "run.log")


# Sweeps

def test_sweeps_start_at_the_corner_and_reach_every_fit_temperature():
    assert characterise.temperature_sweeps(-40.0) == [(-40.0, 125.0, 13.75), (-40.0, 27.0, 13.4)]
    assert characterise.temperature_sweeps(125.0) == [(125.0, -40.0, -13.75), (125.0, 27.0, -14.0)]
    assert characterise.temperature_sweeps(27.0) == [(27.0, -40.0, -13.4), (27.0, 125.0, 14.0)]


@pytest.mark.parametrize("corner_vdd, read_ends_us", [(3.0, (10.0, 60.0)), (3.3, (60.0, 110.0)), (3.6, (60.0, 10.0))])
def test_supply_steps_read_each_end_once_held(corner_vdd, read_ends_us):
    points, reads = characterise.supply_steps(corner_vdd)
    assert points[0] == (0.0, corner_vdd)
    assert [vdd for vdd, _, _ in reads] == [3.0, 3.6]
    for (vdd, start, stop), end_us in zip(reads, read_ends_us):
        assert stop * 1e6 == pytest.approx(end_us)
        held = [volts for time, volts in points if start - 1e-9 <= time <= stop + 1e-9]
        assert held and all(volts == vdd for volts in held)


def test_sweep_reaches_past_its_stop():
    assert characterise.sweep_command("vsup", 3.0, 3.6, 0.3) == "dc vsup 3 3.6003 0.3"
    assert characterise.sweep_command("temp", 27.0, -40.0, -13.4) == "dc temp 27 -40.0134 -13.4"


# Agreement

@pytest.mark.parametrize("gaps, worst", [((0.5e-3, 1.0e-3), (0.2, 125.0)), ((1.0e-3, 0.5e-3), (0.2, -40.0))])
def test_agreement_picks_the_largest_gap_in_either_order(gaps, worst):
    transistors = {-40.0: 1.17, 125.0: 1.99}
    model_v = {-40.0: 1.17 + gaps[0], 27.0: 1.5, 125.0: 1.99 - gaps[1]}
    gap, temp = compare.agreement_c(model_v, transistors)
    assert gap == pytest.approx(worst[0]) and temp == worst[1]


def test_agreement_without_a_model_point_fails():
    with pytest.raises(ValueError, match="no point at 125 C"):
        compare.agreement_c({-40.0: 1.17}, {-40.0: 1.17, 125.0: 1.99})


def test_agreement_with_nan_fails():
    with pytest.raises(ValueError, match="not a finite number"):
        compare.agreement_c({-40.0: math.nan}, {-40.0: 1.17})


# Yield

def result(errors, saturated=False):
    return TrimResult(1.5, 32, 32, 1.5, False, saturated, False, None, errors)


@pytest.mark.parametrize("errors", [{(-40.0, 3.3): 2.9, (125.0, 3.3): -3.1}, {(-40.0, 3.3): -3.1, (125.0, 3.3): 2.9}])
def test_draw_fails_on_its_worst_point_in_either_order(errors):
    assert not trim_yield.passes(result(errors))
    assert trim_yield.passes(result({point: error / 2 for point, error in errors.items()}))


def test_clamped_draw_fails_however_small_its_error():
    assert not trim_yield.passes(result({(27.0, 3.3): 0.1}, saturated=True))


def test_yield_of_a_hand_made_set():
    assert trim_yield.yield_pct([True, False, True, True]) == 75.0
    assert trim_yield.yield_pct([False, True]) == 50.0
    with pytest.raises(ValueError, match="no draws"):
        trim_yield.yield_pct([])


def test_draws_are_repeatable_and_spread_as_named():
    p = known_parameters()
    first, again = trim_yield.draws(p, 2000), trim_yield.draws(p, 2000)
    assert first == again
    offsets = [draw["error_amp_offset"] - p["error_amp_offset"] for draw in first]
    sigma = math.sqrt(sum(value ** 2 for value in offsets) / len(offsets))
    assert sigma == pytest.approx(trim_yield.ERROR_AMP_OFFSET_SIGMA_V, rel=0.1)


def test_production_trim_brings_the_nominal_model_to_target():
    assert trim_yield.ModelChip(known_parameters()).noiseless
    trimmed = trim_yield.trimmed(known_parameters())
    reading = model.vtemp(known_parameters(), 27.0, 3.3, trimmed.code)
    assert trimmed.trim_good
    assert abs(reading - 0.005 * 300.15) < 0.5 * 0.005 * 300.15 / 800


# Compiled model

def test_compiled_model_matches_its_python_equations(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    p = known_parameters()
    print("running the compiled model at codes 0, 32 and 63")
    gap = compare.twin_gap_v(Runner(tmp_path), [(p, 0), (p, 32), (p, 63)])
    assert gap < compare.TWIN_MATCH_V
