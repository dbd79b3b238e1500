"""ngspice runner tests."""

import math
import shutil
import sys
from pathlib import Path

import pytest

# Import the package from the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from derating_trim import settings as s  # noqa: E402
from derating_trim.ngspice import (CoreOffError, SpiceChip, SpiceError, check_log, code_bits,  # noqa: E402
                                   core_nodeset, grid_readings, nodeset_entries, parse_core, parse_sweep,
                                   parse_wave, power_up_gap_mv, settle_index)
from derating_trim.procedure import NotSettledError, settled_read, verify_window_v  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (3.0, 3.6)
LOG = CASES / "tiny_sweep.spice"
SWEEP = CASES / "tiny_sweep_3v_hot.txt"
COLD = CASES / "tiny_sweep_3v_cold.txt"
CORE_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
core_vr1 = 5.3710000000e-02
core_gain = 2.7931000000e+01
core_on = 1.0000000000e+00
startup = 1.2000000000e-06
"""


def edited_sweep(tmp_path, row, column, value):
    lines = SWEEP.read_text().splitlines()
    words = lines[row].split()
    words[column] = value
    lines[row] = " ".join(words)
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def chip_with(tmp_path, command):
    return SpiceChip(ROOT, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run", command=command,
                     report=print)


def fake_ngspice(tmp_path):
    """A stand-in for ngspice that writes a recorded sweep under each name that the deck asks for.

    The 3.3 V sweeps reuse the 3 V recording under the other supply value.
    """
    script = tmp_path / "fake_ngspice.py"
    script.write_text(
        "import re, sys\n"
        f"cases = {str(CASES)!r}\n"
        "deck = open(sys.argv[3]).read()\n"
        "for name in re.findall(r'^wrdata (\\S+)', deck, re.M):\n"
        "    supply = '3.6v' if '_3.6v' in name else '3v'\n"
        "    side = 'cold' if name.endswith('_cold.txt') else 'hot'\n"
        "    text = open(f'{cases}/tiny_sweep_{supply}_{side}.txt').read()\n"
        "    if '_3.3v' in name:\n"
        "        text = ''.join(line.rsplit(None, 1)[0] + ' 3.3\\n' for line in text.splitlines())\n"
        "    open(name, 'w').write(text)\n"
        "open(sys.argv[2], 'w').write('Note: Simulation executed from .control section\\n')\n")
    return (sys.executable, str(script))


def fake_ngspice_op(tmp_path, log_text):
    """A stand-in for ngspice that answers an operating-point deck with a fixed log."""
    script = tmp_path / "fake_op.py"
    script.write_text(f"import sys\nopen(sys.argv[2], 'w').write({log_text!r})\n")
    return (sys.executable, str(script))


def fake_ngspice_power_up(tmp_path):
    """A stand-in for ngspice that answers a power-up deck with the recorded settling wave."""
    script = tmp_path / "fake_power_up.py"
    script.write_text(
        "import re, shutil, sys\n"
        "deck = open(sys.argv[3]).read()\n"
        "for name in re.findall(r'^wrdata (\\S+)', deck, re.M):\n"
        f"    shutil.copy({str(CASES / 'power_up_settles.txt')!r}, name)\n"
        f"open(sys.argv[2], 'w').write({CORE_LOG!r})\n")
    return (sys.executable, str(script))


def both_sides(supply):
    return [row for side in ("hot", "cold") for row in parse_sweep(CASES / f"tiny_sweep_{supply}_{side}.txt", LOG)]


# Temperature sweeps

def test_sweep_gives_every_grid_point():
    found = grid_readings(both_sides("3v"), TEMPS, (3.0,), LOG)

    assert found[(27.0, 3.0)] == pytest.approx(1.5265210668, abs=1e-9)
    assert found[(-40.0, 3.0)] < found[(27.0, 3.0)] < found[(125.0, 3.0)]


def test_sweep_steps_land_on_the_grid():
    swept = {round(start + index * step, 6) for start, stop, step in s.SWEEP_RANGES_C
             for index in range(round((stop - start) / step) + 1)}
    assert set(s.SWEEP_TEMPS_C) <= swept
    assert len(s.SWEEP_TEMPS_C) >= 9 and {-40.0, 27.0, 125.0} <= set(s.SWEEP_TEMPS_C)

    # Check that the supply offset has faded out by the first grid point of each sweep
    assert all(abs(temp - s.TRIM_TEMP_C) >= s.SUPPLY_RAMP_C for temp in s.SWEEP_TEMPS_C if temp != s.TRIM_TEMP_C)


def test_missing_temperature_fails():
    with pytest.raises(SpiceError, match=r"no swept point lies at 130 C and 3 V.*tiny_sweep.spice"):
        grid_readings(both_sides("3v"), (27.0, 130.0), (3.0,), LOG)


def test_missing_supply_fails():
    with pytest.raises(SpiceError, match=r"no swept point lies at 27 C and 3.3 V"):
        grid_readings(both_sides("3v"), (27.0,), (3.3,), LOG)


def test_sweep_cut_inside_a_row_fails(tmp_path):
    cut = tmp_path / "cut.txt"
    lines = SWEEP.read_text().splitlines()
    cut.write_text("\n".join(lines[:5] + [lines[5][:40]]) + "\n")
    with pytest.raises(SpiceError, match="line 6 has 3 columns, not 16"):
        parse_sweep(cut, LOG)


@pytest.mark.parametrize("garbled", ["1.50000x0e+00", "nan", "-", "1.5e+00,0.0e+00"])
def test_garbled_value_fails(tmp_path, garbled):
    with pytest.raises(SpiceError, match=r"not a finite number.*tiny_sweep.spice"):
        parse_sweep(edited_sweep(tmp_path, 4, 1, garbled), LOG)


def test_mixed_scales_fail(tmp_path):
    with pytest.raises(SpiceError, match="two different scale values"):
        parse_sweep(edited_sweep(tmp_path, 3, 6, "3.0e+01"), LOG)


def test_error_lines_fail():
    text = "Warning from checkvalid: vector prob is not available\nError: RHS \"v(prob)\" invalid\n"
    with pytest.raises(SpiceError, match=r"RHS \"v\(prob\)\" invalid.*tiny_sweep.spice"):
        check_log(text, LOG)


def test_core_off_anywhere_in_the_sweep_fails(tmp_path):
    # Turn the core off at 97 C
    with pytest.raises(CoreOffError, match=r"core is off at 97 C and 3 V: dVBE across R1 56\.96 mV"):
        parse_sweep(edited_sweep(tmp_path, 5, 11, "0.0000000000e+00"), LOG)


def test_buffer_away_from_its_tap_fails(tmp_path):
    # Move vtemp 6 mV off the tap at 97 C
    rows = SWEEP.read_text().splitlines()
    tap = float(rows[5].split()[3])
    with pytest.raises(CoreOffError, match=r"core is off at 97 C and 3 V.*against tap"):
        parse_sweep(edited_sweep(tmp_path, 5, 1, f"{tap + 6e-3:.10e}"), LOG)


def test_sweep_at_the_second_supply():
    found = grid_readings(both_sides("3.6v"), TEMPS, (3.6,), LOG)
    assert found[(125.0, 3.6)] == pytest.approx(1.2 * 1.6891287457, rel=1e-6)


# Power-up waveforms

def test_power_up_settles():
    times, vtemp, tap = parse_wave(CASES / "power_up_settles.txt", LOG)
    index = settle_index(times, vtemp, LOG)

    window = [volts for time, volts in zip(times, vtemp) if times[index] - s.SETTLE_WINDOW_S <= time <= times[index]]
    assert max(window) - min(window) < s.SETTLE_TOLERANCE_V
    assert 40e-6 < times[index] < 100e-6
    assert vtemp[index] == pytest.approx(1.5, abs=s.SETTLE_TOLERANCE_V)
    assert tap[index] == pytest.approx(0.75)


def test_power_up_that_never_settles_fails():
    times, vtemp, _ = parse_wave(CASES / "power_up_drifts.txt", LOG)
    with pytest.raises(NotSettledError, match=r"never moved less than 0.05 mV over 20 us.*tiny_sweep.spice"):
        settle_index(times, vtemp, LOG)


def test_garbled_wave_fails(tmp_path):
    lines = (CASES / "power_up_settles.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:50] + [lines[50][:30]] + lines[51:]) + "\n")
    with pytest.raises(SpiceError, match="line 51"):
        parse_wave(cut, LOG)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(SpiceError, match="wrote no data file"):
        parse_wave(tmp_path / "absent.txt", LOG)


def test_core_values_after_power_up():
    core = parse_core(CORE_LOG, "the end of the power-up", LOG)
    assert core["core_on"] == 1 and core["core_vr1"] == pytest.approx(0.05371)


def test_missing_core_values_fail():
    with pytest.raises(SpiceError, match="no core_on, startup for the end"):
        parse_core(CORE_LOG.replace("core_on", "core_off").replace("startup", "y"), "the end of the power-up", LOG)


# Power-up against the DC point

@pytest.mark.parametrize("transient, dc, gap", [
    (1.49938, 1.50023, 0.85),
    (1.50023, 1.49938, 0.85),
    (1.5, 1.5005, 0.5),
    (1.5005, 1.5, 0.5),
    (1.2, 1.2, 0.0),
])
def test_power_up_gap_in_mv(transient, dc, gap):
    assert power_up_gap_mv(transient, dc) == pytest.approx(gap, abs=1e-9)


@pytest.mark.parametrize("transient, dc", [(None, 1.5), (1.5, None), (math.nan, 1.5), (1.5, math.inf),
                                           ("1.5", 1.5), (True, 1.5)])
def test_garbled_gap_input_fails(transient, dc):
    with pytest.raises(SpiceError, match="not a finite number"):
        power_up_gap_mv(transient, dc)


def test_chip_gap_against_the_mid_code_sweep(tmp_path):
    chip = chip_with(tmp_path, fake_ngspice(tmp_path))
    with pytest.raises(SpiceError, match="no power-up transient"):
        chip.power_up_gap_mv()

    chip.power_up_v = 1.5265210668 - 0.2e-3
    with pytest.raises(SpiceError, match="no sweep at code 32"):
        chip.power_up_gap_mv()

    chip.read_grid(TEMPS, s.SWEEP_SUPPLIES_V)
    assert chip.power_up_gap_mv() == pytest.approx(0.2, abs=1e-6)


def test_power_up_starts_from_rest(tmp_path):
    chip = chip_with(tmp_path, fake_ngspice_power_up(tmp_path))
    chip.power_up(27.0, 3.3)

    deck = (tmp_path / "run" / "power_up_code32.spice").read_text()
    assert f"tran {s.POWER_UP_STEP_S:g} {s.POWER_UP_STOP_S:g} 0 {s.POWER_UP_STEP_S:g} uic" in deck
    assert "en_level=0" in deck
    assert chip.power_up_v == pytest.approx(1.5, abs=s.SETTLE_TOLERANCE_V)
    assert chip.read(27.0, 3.3) == chip.power_up_v and chip.runs == 1


OP_LOG = CORE_LOG + "vtemp_dc = 1.5023000000e+00\ntap_dc = 1.5021000000e+00\n"


def test_wake_from_the_operating_point(tmp_path):
    chip = SpiceChip(ROOT, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run",
                     command=fake_ngspice_op(tmp_path, OP_LOG), transient_wake=False)
    chip.power_up(27.0, 3.3)

    deck = (tmp_path / "run" / "op_code32.spice").read_text()
    assert "\nop\n" in deck and "en_level=1" in deck and "tran" not in deck
    assert chip.read(27.0, 3.3) == pytest.approx(1.5023, abs=1e-12)
    assert chip.power_up_v is None


def test_simulated_reads_are_taken_without_averaging(tmp_path):
    chip = SpiceChip(ROOT, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run",
                     command=fake_ngspice_op(tmp_path, OP_LOG), transient_wake=False)
    chip.power_up(27.0, 3.3)

    assert chip.noiseless and verify_window_v(chip) == s.VERIFY_WINDOW_V
    assert settled_read(chip, 27.0, 3.3, print) == pytest.approx(1.5023, abs=1e-12)
    assert chip.runs == 1


def test_operating_point_with_the_core_off_fails(tmp_path):
    log = OP_LOG.replace("core_on = 1.0000000000e+00", "core_on = 0.0000000000e+00")
    chip = SpiceChip(ROOT, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run",
                     command=fake_ngspice_op(tmp_path, log), transient_wake=False)
    with pytest.raises(CoreOffError, match=r"core is off at the operating point.*vtemp 1\.5023 V"):
        chip.power_up(27.0, 3.3)


@pytest.mark.parametrize("log", [CORE_LOG, OP_LOG.replace("vtemp_dc = 1.5023000000e+00", "vtemp_dc = nan")])
def test_operating_point_without_a_reading_fails(tmp_path, log):
    chip = SpiceChip(ROOT, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run",
                     command=fake_ngspice_op(tmp_path, log), transient_wake=False)
    with pytest.raises(SpiceError, match="vtemp_dc"):
        chip.power_up(27.0, 3.3)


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


def test_chip_reads_a_sweep(tmp_path):
    chip = chip_with(tmp_path, fake_ngspice(tmp_path))
    chip.set_code(41)
    found = chip.read_grid(TEMPS, SUPPLIES)

    assert found[(27.0, 3.0)] == pytest.approx(1.5265210668, abs=1e-9)
    deck = (tmp_path / "run" / "sweep_code41.spice").read_text()
    assert deck.startswith("* derating_thermometer trim")
    assert ".include " + str(ROOT / "benches" / "trim_fixture.spice") in deck
    assert ".include " + str(ROOT / "benches" / "core_check.spice") in deck
    assert ".include " + str(tmp_path / "run" / "nodeset_core.spice") in deck
    assert "vsup=3.3 bit5=1 bit4=0 bit3=1 bit2=0 bit1=0 bit0=1 en_level=1" in deck
    # Check that the supply steps run at 27 C, whatever the corner header says
    assert deck.index("option temp=27") < deck.index("dc vsup")
    assert "dc vsup 3.3 3 -0.3" in deck and "dc vsup 3.3 3.6 0.3" in deck
    assert ".options klu" in deck
    assert "alter vsup dc=3\nalter vstart dc=0.3" in deck and "alter vstart dc=-0.3" in deck
    assert deck.count("dc temp 27 125 14") == 2 and deck.count("dc temp 27 -40 -13.4") == 2
    assert chip.read_grid(TEMPS, SUPPLIES) == found and chip.runs == 1


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_head_scale_reaches_the_macro(tmp_path, scale):
    chip = SpiceChip(ROOT, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run",
                     command=fake_ngspice(tmp_path), head_scale=scale)
    chip.read_grid(TEMPS, SUPPLIES)

    deck = (tmp_path / "run" / "sweep_code32.spice").read_text()
    assert f"heads={scale:g}\n" in deck
    assert "derating_thermometer head_scale={heads}" in (ROOT / "benches" / "trim_fixture.spice").read_text()


def test_nodeset_follows_the_process(tmp_path):
    chip = SpiceChip(ROOT, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "run",
                     s.NODESETS["ss"], command=fake_ngspice(tmp_path))
    chip.read_grid(TEMPS, SUPPLIES)
    deck = (tmp_path / "run" / "sweep_code32.spice").read_text()
    guesses = tmp_path / "run" / "nodeset_core.spice"
    assert ".include " + str(guesses) in deck
    assert guesses.read_text().startswith("* Guesses of " + str(ROOT / "build" / "nodeset" / "trim_slow.spice"))
    assert "nodeset.spice" not in (ROOT / "benches" / "trim_fixture.spice").read_text()


# Operating-point guesses

NODESET = """* Operating-point guesses for xdut at trim_slow
* taken from the end of a power-up transient, code 32

.nodeset v(xdut.ib)=0.69806 v(xdut.t0)=1.4247 v(xdut.xstring.n1)=0.0018551
+ v(xdut.xstring.xru1.dt)=0 v(xdut.xcore.pg)=2.0813 v(xdut.xcore.xnpn.xq1_1.t)=0
+ v(xdut.xcore.xnpn.xq1_1.s1)=2.4217e-10 v(xdut.va)=0.60285
"""


def test_nodeset_entries():
    entries = nodeset_entries(NODESET, "guesses")
    assert len(entries) == 8
    assert entries[0] == ("xdut.ib", pytest.approx(0.69806)) and entries[-1] == ("xdut.va", pytest.approx(0.60285))


def test_core_nodeset_drops_string_and_npn_internal_nets():
    kept = nodeset_entries(core_nodeset(NODESET, "guesses"), "kept")
    assert [net for net, _ in kept] == ["xdut.ib", "xdut.t0", "xdut.xcore.pg", "xdut.va"]
    assert dict(kept)["xdut.xcore.pg"] == pytest.approx(2.0813, abs=1e-12)


@pytest.mark.parametrize("garbled, message", [
    (NODESET.replace("v(xdut.va)=0.60285", "v(xdut.va)=0.60x85"), "not a finite number"),
    (NODESET.replace("v(xdut.va)=0.60285", "v(xdut.va) = 0.60285"), "not v\\(net\\)=volts"),
    (NODESET.replace("+ v(xdut.xcore", "v(xdut.xcore"), "neither a .nodeset line"),
    ("* no guesses\n", "holds no .nodeset guesses"),
    (".nodeset v(xdut.xstring.n1)=0.1\n", "every guess"),
])
def test_garbled_nodeset_fails(garbled, message):
    with pytest.raises(SpiceError, match=message):
        core_nodeset(garbled, "guesses")


def test_read_at_a_new_code_sweeps_the_grid_once(tmp_path):
    chip = chip_with(tmp_path, fake_ngspice(tmp_path))
    chip.set_code(16)
    chip.read(27.0, 3.0)
    chip.read(125.0, 3.6)
    chip.read(-26.6, 3.0)

    assert chip.runs == 1
    deck = (tmp_path / "run" / "sweep_code16.spice").read_text()
    assert all(f"alter vsup dc={vdd:g}" in deck for vdd in s.SWEEP_SUPPLIES_V)


def test_read_off_the_grid_fails(tmp_path):
    chip = chip_with(tmp_path, fake_ngspice(tmp_path))
    with pytest.raises(SpiceError, match="not a point of the sweep grid"):
        chip.read(30.0, 3.0)


def test_power_up_reading_wins_over_the_sweep(tmp_path):
    chip = chip_with(tmp_path, fake_ngspice(tmp_path))
    chip.readings[(32, 27.0, 3.0)] = 1.5
    chip.read_grid(TEMPS, SUPPLIES)

    assert chip.read(27.0, 3.0) == 1.5
    assert chip.sweeps[(32, 27.0, 3.0)] == pytest.approx(1.5265210668, abs=1e-9)


def test_code_change_drops_the_power_up_reading(tmp_path):
    chip = chip_with(tmp_path, fake_ngspice(tmp_path))
    chip.readings[(32, 27.0, 3.0)] = 1.5
    chip.set_code(33)
    chip.set_code(32)

    assert chip.read(27.0, 3.0) == pytest.approx(1.5265210668, abs=1e-9)


# Real ngspice on tiny decks

@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_parsers_against_ngspice(tmp_path):
    chip = chip_with(tmp_path, ("ngspice", "-b"))
    deck = (CASES / "tiny_sweep.spice").read_text().replace("../../benches/", str(ROOT / "benches") + "/")

    output, log = chip.run("tiny_sweep", deck)
    rows = [row for side in ("hot", "cold") for row in parse_sweep(tmp_path / "run" / f"tiny_sweep_3v_{side}.txt", log)]
    found = grid_readings(rows, TEMPS, (3.0,), log)
    assert found[(27.0, 3.0)] == pytest.approx(3.0 * 1036 / 2036, rel=1e-6)
    assert found[(125.0, 3.0)] == pytest.approx(grid_readings(both_sides("3v"), TEMPS, (3.0,), LOG)[(125.0, 3.0)],
                                                rel=1e-9)

    chip.run("tiny_power_up", (CASES / "tiny_power_up.spice").read_text())
    times, vtemp, _ = parse_wave(tmp_path / "run" / "power_up_settles.txt", log)
    assert vtemp[settle_index(times, vtemp, log)] == pytest.approx(1.5, abs=s.SETTLE_TOLERANCE_V)
