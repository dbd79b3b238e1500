"""Datasheet plot helpers."""

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import datasheet_plots as dp  # noqa: E402
from derating_trim import settings as s  # noqa: E402


def table(rows):
    """wrdata text with every vector on the scale of its row."""
    return "".join(" ".join(f"{row[0]:.10e} {value:.10e}" for value in row[1:]) + "\n" for row in rows)


def ideal(temp):
    return s.GAIN_V_PER_K * (temp + s.KELVIN)


def chip_error(temp, vdd):
    """A chip 0.01 C/K off from 27 C, and 0.1 C high at 3.6 V."""
    return 0.01 * (temp - 27.0) + (0.1 if vdd == 3.6 else 0.0)


def sweep_row(temp, vdd, scale, core_on=1.0):
    vtemp = ideal(temp) + s.GAIN_V_PER_K * chip_error(temp, vdd)
    return [scale, vtemp, vtemp, 0.055, 27.2, 0.02, core_on, temp, vdd]


def write_trim_run(folder, code=30, error_after=1.08, error_hot=0.98):
    """A trim run folder with every sweep table of one code and its command log."""
    folder.mkdir(parents=True)
    for vdd in s.SWEEP_SUPPLIES_V:
        if vdd != s.TRIM_VDD_V:
            rows = [sweep_row(27.0, volts, volts) for volts in (s.TRIM_VDD_V, vdd)]
            (folder / f"sweep_code{code}_{vdd:g}v.txt").write_text(table(rows))
        hot = [temp for temp in s.SWEEP_TEMPS_C if temp >= 27.0]
        cold = [temp for temp in s.SWEEP_TEMPS_C if temp <= 27.0][::-1]
        for label, temps in (("hot", hot), ("cold", cold)):
            rows = [sweep_row(temp, vdd, temp) for temp in temps]
            (folder / f"sweep_code{code}_{vdd:g}v_{label}.txt").write_text(table(rows))
    (folder / "command.log").write_text(
        f"trim: done in 2 ngspice runs\nerror_after_c = {error_after}\nerror_hot_c = {error_hot}\n"
        f"code = {code}\ncode_computed = {code}\nsaturated = 0\n")


# Tables

def test_table_of_two_vectors():
    print("two vectors on one scale")
    rows = dp.parse_table(table([[1.0, 2.0, 3.0], [2.0, 4.0, 6.0]]), ("a", "b"), "t")
    assert rows == [{"scale": 1.0, "a": 2.0, "b": 3.0}, {"scale": 2.0, "a": 4.0, "b": 6.0}]


@pytest.mark.parametrize("text", [
    "1 2 1 3\n2 4 2\n",
    "1 2 1 3\n2 nan 2 6\n",
    "1 2 1 3\n2 x 2 6\n",
    "1 2 1 3\n2 4 3 6\n",
    "1 2 1 3\n",
    "",
])
def test_garbled_table_fails(text):
    print(f"garbled table {text!r}")
    with pytest.raises(dp.DatasheetError):
        dp.parse_table(text, ("a", "b"), "t")


def test_printed_figures_take_the_last_value():
    text = "loop_dc_db          =  1.177171e+02\npm_deg = 6.0e+01\npm_deg = 6.1e+01\n"
    assert dp.printed_figures(text, "log", ("pm_deg",)) == {"pm_deg": 61.0}


@pytest.mark.parametrize("text", ["wake = 3\n", "wake_us = nan\n", "wake_us = 3x\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(dp.DatasheetError):
        dp.printed_figures(text, "log", ("wake_us",))


# Error after trim

def test_error_of_a_known_curve():
    print("a curve 0.5 C high at every point, and one with twice the gain")
    temps = [-40.0, 27.0, 125.0]
    high = [ideal(temp) + 0.5 * s.GAIN_V_PER_K for temp in temps]
    assert dp.trim_errors(temps, high) == pytest.approx([0.5, 0.5, 0.5])
    double = [2 * ideal(temp) for temp in temps]
    assert dp.trim_errors(temps, double) == pytest.approx([temp + s.KELVIN for temp in temps])


def test_low_reading_gives_a_negative_error():
    assert dp.trim_errors([125.0], [ideal(125.0) - 0.01]) == pytest.approx([-2.0])


def test_unequal_lengths_fail():
    with pytest.raises(dp.DatasheetError):
        dp.trim_errors([27.0, 125.0], [1.5])


@pytest.mark.parametrize("errors", [[0.4, -1.9, 1.2], [1.2, -1.9, 0.4]])
def test_worst_error_in_either_order(errors):
    assert dp.worst_error(errors) == -1.9


def test_worst_of_nothing_fails():
    with pytest.raises(dp.DatasheetError):
        dp.worst_error([])


def test_curves_match_temperature_and_supply():
    rows = [dict(zip(("scale",) + dp.SWEEP_COLUMNS, sweep_row(temp, vdd, temp)))
            for vdd in (3.6, 3.0) for temp in (125.0, 27.0, -40.0)]
    curves = dp.sweep_curves(rows, (-40.0, 27.0, 125.0), (3.0, 3.6), "t")
    assert curves[3.0] == pytest.approx([ideal(temp) + s.GAIN_V_PER_K * chip_error(temp, 3.0)
                                         for temp in (-40.0, 27.0, 125.0)])
    assert curves[3.6][2] > curves[3.0][2]


def test_missing_point_or_dead_core_fails():
    rows = [dict(zip(("scale",) + dp.SWEEP_COLUMNS, sweep_row(temp, 3.0, temp))) for temp in (27.0, 125.0)]
    with pytest.raises(dp.DatasheetError, match="no swept point"):
        dp.sweep_curves(rows, (-40.0, 27.0), (3.0,), "t")
    rows[1]["core_on"] = 0.0
    with pytest.raises(dp.DatasheetError, match="core is off"):
        dp.sweep_curves(rows, (27.0, 125.0), (3.0,), "t")


def test_trim_run_folder(tmp_path):
    print("a run folder whose tables give 1.08 C worst and 0.98 C at 125 C and 3.3 V")
    write_trim_run(tmp_path / "typical_sample_1")
    run = dp.trim_run(tmp_path / "typical_sample_1")
    assert run["code"] == 30
    assert run["worst"] == pytest.approx(1.08)
    assert run["errors"][3.3][-1] == pytest.approx(0.98)
    assert run["errors"][3.0][0] == pytest.approx(-0.67)


def test_trim_run_against_another_log_fails(tmp_path):
    write_trim_run(tmp_path / "run", error_after=2.16)
    with pytest.raises(dp.DatasheetError, match="the log"):
        dp.trim_run(tmp_path / "run")


def test_trim_run_without_a_table_fails(tmp_path):
    write_trim_run(tmp_path / "run")
    (tmp_path / "run" / "sweep_code30_3.6v_cold.txt").unlink()
    with pytest.raises(dp.DatasheetError, match="missing"):
        dp.trim_run(tmp_path / "run")


def test_missing_runs_fail(tmp_path):
    print("an empty run folder")
    with pytest.raises(dp.DatasheetError, match="missing"):
        dp.read_trim(tmp_path, 20)
    with pytest.raises(dp.DatasheetError, match="missing"):
        dp.run_reruns(tmp_path, tmp_path / "waves", 1)


# Loops

def two_pole_loop(first_hz, second_hz, points_per_decade=20):
    """Loop gain with its crossover exactly at the second pole."""
    gain = math.sqrt(2) * abs(1 + 1j * second_hz / first_hz)
    freqs = [10 ** (exponent / points_per_decade) for exponent in range(-3 * points_per_decade, 8 * points_per_decade)]
    loop = [gain / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz)) for f in freqs]
    return freqs, [20 * math.log10(abs(value)) for value in loop], [math.degrees(cmath.phase(value)) for value in loop]


def test_two_pole_margin():
    print("two poles at 1 Hz and 100 kHz, crossover at the second: 45 degrees of margin")
    freqs, gain, phase = two_pole_loop(1.0, 1e5)
    frequency, margin = dp.crossover(freqs, gain, phase)
    expected = 180 - math.degrees(math.atan(1e5)) - 45 - phase[0]
    assert frequency == pytest.approx(1e5, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.5)


def test_margin_follows_the_second_pole():
    _, wide = dp.crossover(*two_pole_loop(1.0, 1e5))
    freqs, gain, phase = two_pole_loop(1.0, 1e5)
    shifted = [value - 30 for value in phase]
    assert dp.crossover(freqs, gain, shifted)[1] == pytest.approx(wide)
    assert dp.crossover(freqs, gain, [value - 30 * (f > 1e4) for f, value in zip(freqs, phase)])[1] \
        == pytest.approx(wide - 30)


def test_loop_without_crossover_fails():
    freqs, gain, phase = two_pole_loop(1.0, 1e5)
    with pytest.raises(dp.DatasheetError):
        dp.crossover(freqs, [value + 200 for value in gain], phase)


# Decks

def test_lines_go_before_endc():
    deck = "* title\n.control\ntran 1u 10u\n.endc\n.end\n"
    assert dp.insert_before_endc(deck, ["wrdata wave.txt v(out)"], "d") == \
        "* title\n.control\ntran 1u 10u\nwrdata wave.txt v(out)\n.endc\n.end\n"
    assert dp.insert_before_control(deck, [".save v(in)"], "d").startswith("* title\n.save v(in)\n.control\n")


@pytest.mark.parametrize("deck", ["* title\n.end\n", "* t\n.control\n.endc\n.control\n.endc\n.end\n"])
def test_deck_without_one_control_block_fails(deck):
    with pytest.raises(dp.DatasheetError):
        dp.insert_before_endc(deck, ["wrdata x v(a)"], "d")
