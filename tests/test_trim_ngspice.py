"""ngspice runner tests."""

import shutil
import sys
from pathlib import Path

import pytest

# Import the package from the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from derating_trim import settings as s  # noqa: E402
from derating_trim.ngspice import (CoreOffError, SpiceChip, SpiceError, check_log, check_temperatures,  # noqa: E402
                                   code_bits, parse_points, parse_wave, settle_index)
from derating_trim.procedure import NotSettledError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (3.0, 3.6)
POINTS = [(temp, vdd) for vdd in SUPPLIES for temp in TEMPS]
LOG = CASES / "tiny_sweep.log"


def sweep_log():
    return LOG.read_text()


def chip_with(tmp_path, command):
    return SpiceChip(ROOT, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run", command=command,
                     report=print)


# Operating-point logs

def test_sweep_log_gives_every_point():
    found = parse_points(sweep_log(), POINTS, LOG)
    check_temperatures(sweep_log(), [temp for temp, _ in POINTS], LOG)
    check_log(sweep_log(), LOG)

    assert found[(27.0, 3.0)] == pytest.approx(1.5, abs=1e-9)
    assert found[(125.0, 3.6)] == pytest.approx(1.9955654102, abs=1e-9)
    assert found[(-40.0, 3.0)] < found[(27.0, 3.0)] < found[(125.0, 3.0)]


def test_missing_point_fails():
    text = sweep_log()
    start = text.index("trim_point 125 3.6")
    text = text[:start] + text[text.index("Note: Simulation executed"):]
    with pytest.raises(SpiceError, match=r"5 of 6 points .*125 C 3.6 V.*tiny_sweep.log"):
        parse_points(text, POINTS, LOG)


def test_log_cut_inside_a_block_fails():
    text = sweep_log()
    text = text[:text.index("i_ptat_ok = 8.3720930233e-01\nDoing analysis at TEMP = 27")]
    with pytest.raises(SpiceError, match="tiny_sweep.log"):
        parse_points(text, POINTS, LOG)


@pytest.mark.parametrize("garbled", ["1.50000x0e+00", "nan", "-", "1.5e+00,0.0e+00"])
def test_garbled_value_fails(garbled):
    text = sweep_log().replace("v(vtemp) = 1.5000000000e+00", f"v(vtemp) = {garbled}", 1)
    with pytest.raises(SpiceError, match=r"not a finite number.*tiny_sweep.log"):
        parse_points(text, POINTS, LOG)


def test_wrong_vector_after_marker_fails():
    text = sweep_log().replace("v(vtemp) = 1.5000000000e+00", "v(vout) = 1.5000000000e+00", 1)
    with pytest.raises(SpiceError, match="expected v\\(vtemp\\)"):
        parse_points(text, POINTS, LOG)


def test_repeated_plot_fails():
    text = sweep_log().replace("trim_point 125 3.6 op6", "trim_point 125 3.6 op5")
    with pytest.raises(SpiceError, match="made no new plot"):
        parse_points(text, POINTS, LOG)


def test_error_lines_fail():
    log = CASES / "tiny_sweep_error.log"
    with pytest.raises(SpiceError, match=r"RHS \"v\(prob\)\" invalid.*tiny_sweep_error.log"):
        check_log(log.read_text(), log)


def test_temperature_that_did_not_take_fails():
    text = sweep_log().replace("TEMP = 125.000000", "TEMP = 27.000000", 1)
    with pytest.raises(SpiceError, match="not at the requested temperatures"):
        check_temperatures(text, [temp for temp, _ in POINTS], LOG)


def test_core_off_fails():
    text = sweep_log().replace("i_ptat_ok = 6.9767441860e-01", "i_ptat_ok = 1.2000000000e-02", 1)
    with pytest.raises(CoreOffError, match="core is off at -40 C and 3 V"):
        parse_points(text, POINTS, LOG)


def test_dead_vtemp_fails():
    text = sweep_log().replace("v(vtemp) = 1.5000000000e+00", "v(vtemp) = 3.1000000000e-03", 1)
    with pytest.raises(CoreOffError, match="vtemp is 0.0031 V"):
        parse_points(text, POINTS, LOG)


# Power-up waveforms

def test_power_up_settles():
    times, vtemp, probe = parse_wave(CASES / "power_up_settles.txt", LOG)
    index = settle_index(times, vtemp, LOG)

    window = [volts for time, volts in zip(times, vtemp) if times[index] - s.SETTLE_WINDOW_S <= time <= times[index]]
    assert max(window) - min(window) < s.SETTLE_TOLERANCE_V
    assert 40e-6 < times[index] < 100e-6
    assert vtemp[index] == pytest.approx(1.5, abs=s.SETTLE_TOLERANCE_V)
    assert probe[index] == pytest.approx(0.75)


def test_power_up_that_never_settles_fails():
    times, vtemp, _ = parse_wave(CASES / "power_up_drifts.txt", LOG)
    with pytest.raises(NotSettledError, match=r"never moved less than 0.05 mV over 20 us.*tiny_sweep.log"):
        settle_index(times, vtemp, LOG)


def test_garbled_wave_fails(tmp_path):
    lines = (CASES / "power_up_settles.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:50] + [lines[50][:30]] + lines[51:]) + "\n")
    with pytest.raises(SpiceError, match="line 51"):
        parse_wave(cut, LOG)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no waveform"):
        parse_wave(tmp_path / "absent.txt", LOG)


# Runs and decks

def test_code_bits():
    assert code_bits(41) == {"bit5": 1, "bit4": 0, "bit3": 1, "bit2": 0, "bit1": 0, "bit0": 1}
    with pytest.raises(ValueError):
        code_bits(64)


def test_nonzero_exit_fails(tmp_path):
    chip = chip_with(tmp_path, (sys.executable, "-c", "import sys; sys.exit(3)"))
    with pytest.raises(SpiceError, match=r"exited with 3.*sweep_code32.log"):
        chip.read_grid(TEMPS, SUPPLIES)


def test_run_without_log_fails(tmp_path):
    chip = chip_with(tmp_path, (sys.executable, "-c", "pass"))
    with pytest.raises(SpiceError, match="wrote no log"):
        chip.read(27.0, 3.3)


def test_chip_reads_a_sweep_log(tmp_path):
    # Stand in for ngspice with a copy of the recorded log, which lands on the -o path
    command = (sys.executable, "-c", f"import shutil, sys; shutil.copy({str(LOG)!r}, sys.argv[2])")
    chip = chip_with(tmp_path, command)
    chip.set_code(41)
    found = chip.read_grid(TEMPS, SUPPLIES)

    assert found[(27.0, 3.0)] == pytest.approx(1.5, abs=1e-9)
    deck = (tmp_path / "run" / "sweep_code41.spice").read_text()
    assert deck.startswith("* derating_thermometer trim")
    assert ".include " + str(ROOT / "benches" / "trim_fixture.spice") in deck
    assert "bit5=1 bit4=0 bit3=1 bit2=0 bit1=0 bit0=1" in deck
    assert "alter vtrim3 dc=3.6" in deck and "alter vtrim4" not in deck
    assert chip.read(125.0, 3.6) == found[(125.0, 3.6)] and chip.runs == 1


# Real ngspice on tiny decks

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_parsers_against_ngspice(tmp_path):
    chip = chip_with(tmp_path, ("ngspice", "-b"))

    output, log = chip.run("tiny_sweep", (CASES / "tiny_sweep.spice").read_text())
    check_temperatures(output, [temp for temp, _ in POINTS], log)
    found = parse_points(output, POINTS, log)
    assert found[(27.0, 3.0)] == pytest.approx(1.5, abs=1e-9)
    assert found[(125.0, 3.0)] == pytest.approx(3.0 / (2 - 2e-3 * 98), rel=1e-9)

    chip.run("tiny_power_up", (CASES / "tiny_power_up.spice").read_text())
    times, vtemp, _ = parse_wave(tmp_path / "run" / "power_up_settles.txt", log)
    assert vtemp[settle_index(times, vtemp, log)] == pytest.approx(1.5, abs=s.SETTLE_TOLERANCE_V)
