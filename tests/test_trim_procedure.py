"""Trim procedure tests."""

import math
import sys
from pathlib import Path

import pytest

# Import the package from the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from derating_trim import settings as s  # noqa: E402
from derating_trim.procedure import Chip, NotSettledError, code_for, error_c, trim, worst_error  # noqa: E402

HOT_KELVIN = s.HOT_TEMP_C + s.KELVIN


class SyntheticChip(Chip):
    """vtemp from the tap ratio, with a gain error and optional faults."""

    def __init__(self, gain_error=0.0, step_scale=1.0, power_up_offset_v=0.0, drift_v=0.0, approach_v=0.0):
        self.gain_error, self.step_scale = gain_error, step_scale
        self.power_up_offset_v, self.drift_v, self.approach_v = power_up_offset_v, drift_v, approach_v
        self.code, self.codes, self.reads, self.powered, self.since_power_up = None, [], 0, False, True

    def set_code(self, code):
        assert s.CODE_MIN <= code <= s.CODE_MAX, f"code {code} applied"
        if self.powered and code != self.code:
            self.since_power_up = False
        self.code = code
        self.codes.append(code)

    def power_up(self, temp_c, vdd_v):
        self.powered, self.since_power_up = True, True

    def read(self, temp_c, vdd_v):
        assert self.powered, "read before power-up"
        self.reads += 1
        taps = s.TAP_MID_UNITS + (self.code - s.CODE_MID) * self.step_scale
        volts = taps / s.TAP_MID_UNITS * s.GAIN_V_PER_K * (temp_c + s.KELVIN) * (1 + self.gain_error)
        if self.since_power_up:
            volts += self.power_up_offset_v + self.approach_v * math.exp(-self.reads / 3)
        return volts + self.drift_v * self.reads


def nominal_error_c(gain, temp_c):
    return (gain - 1) * (temp_c + s.KELVIN)


# Known codes and errors

@pytest.mark.parametrize("gain_error, code", [(0.02, 16), (-0.03, 57), (0.0, 32)])
def test_gain_error_gives_known_code_and_error(gain_error, code):
    chip = SyntheticChip(gain_error=gain_error)
    result = trim(chip, print)

    assert result.code == code
    assert not (result.stepped or result.saturated or result.unverified)
    assert result.v_read == pytest.approx(s.V_TARGET * (1 + gain_error), abs=1e-9)

    gain_after = (s.TAP_BASE_UNITS + code) / s.TAP_MID_UNITS * (1 + gain_error)
    assert result.error_before_c == pytest.approx(abs(gain_error) * HOT_KELVIN, abs=1e-6)
    assert result.error_after_c == pytest.approx(abs(nominal_error_c(gain_after, s.HOT_TEMP_C)), abs=1e-6)
    assert result.error_hot_c == pytest.approx(nominal_error_c(gain_after, s.HOT_TEMP_C), abs=1e-6)


def test_signs_of_hot_error_follow_the_residual():
    high = trim(SyntheticChip(gain_error=0.02))
    low = trim(SyntheticChip(gain_error=-0.03))

    # Check the residuals, (784/800)(1.02) - 1 = -0.04% and (825/800)(0.97) - 1 = +0.03%
    assert high.error_hot_c == pytest.approx(-0.0004 * HOT_KELVIN, abs=1e-6)
    assert low.error_hot_c == pytest.approx(0.0003125 * HOT_KELVIN, abs=1e-6)


def test_error_against_absolute_temperature():
    assert error_c(s.GAIN_V_PER_K * (27 + s.KELVIN) + 0.005, 27) == pytest.approx(1.0)
    assert error_c(s.GAIN_V_PER_K * (-40 + s.KELVIN) - 0.010, -40) == pytest.approx(-2.0)
    assert s.V_TARGET == pytest.approx(1.50075)


def test_code_for_target_reading():
    assert code_for(s.V_TARGET) == 32
    assert code_for(s.V_TARGET * 800 / 801) == 33
    assert code_for(s.V_TARGET * 800 / 799) == 31


def test_sweeps_use_mid_code_then_final_code():
    chip = SyntheticChip(gain_error=0.02)
    trim(chip)
    assert chip.codes == [32, 16, 32, 16]


def test_sample_run_skips_the_sweep_before_trim():
    chip = SyntheticChip(gain_error=0.02)
    result = trim(chip, print, sweep_before=False)

    assert chip.codes == [32, 16, 16]
    assert "error_before_c" not in result.figures()
    assert result.error_after_c == trim(SyntheticChip(gain_error=0.02)).error_after_c


# Worst-of picks

@pytest.mark.parametrize("errors, point, value", [
    ({"cold": -2.0, "hot": 1.5}, "cold", -2.0),
    ({"hot": 1.5, "cold": -2.0}, "cold", -2.0),
    ({"cold": -1.5, "hot": 2.0}, "hot", 2.0),
    ({"hot": 2.0, "cold": -1.5}, "hot", 2.0),
])
def test_worst_error_in_either_order(errors, point, value):
    assert worst_error(errors) == (point, value)


def test_worst_error_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_error({})


# Verification paths

def test_one_code_miss_takes_the_step():
    # Read 1.3 mV high at power-up, so the computed code is one low
    chip = SyntheticChip(power_up_offset_v=1.3e-3)
    result = trim(chip, print)

    assert result.code_computed == 31
    assert result.stepped
    assert result.code == 32
    assert not result.unverified and not result.saturated
    assert result.error_after_c == pytest.approx(0.0, abs=1e-6)


def test_miss_after_the_step_is_unverified():
    # Halve the tap step, so neither code 24 nor 23 reaches the window
    chip = SyntheticChip(gain_error=0.01, step_scale=0.5)
    result = trim(chip, print)

    assert result.code_computed == 24
    assert result.stepped and result.code == 23
    assert result.unverified and not result.saturated
    assert not result.trim_good
    assert result.error_after_c == pytest.approx(0.00431875 * HOT_KELVIN, abs=1e-6)


@pytest.mark.parametrize("gain_error, computed, code", [(-0.06, 83, 63), (0.06, -13, 0)])
def test_clamped_code_is_saturated(gain_error, computed, code):
    chip = SyntheticChip(gain_error=gain_error)
    result = trim(chip, print)

    assert result.code_computed == computed
    assert result.code == code
    assert result.saturated and result.unverified
    assert not result.stepped
    assert result.figures()["saturated"] == 1 and result.figures()["trim_good"] == 0

    # Keep the error of a saturated sample
    gain_after = (s.TAP_BASE_UNITS + code) / s.TAP_MID_UNITS * (1 + gain_error)
    assert result.error_after_c == pytest.approx(abs(nominal_error_c(gain_after, s.HOT_TEMP_C)), abs=1e-6)
    assert result.error_after_c > 3.0


# Settling

def test_reading_that_never_settles_fails():
    chip = SyntheticChip(drift_v=0.1e-3)
    with pytest.raises(NotSettledError, match="did not settle to 0.05 mV"):
        trim(chip, print)


def test_reading_that_settles_late_gives_the_right_code():
    chip = SyntheticChip(gain_error=0.02, approach_v=5e-3)
    result = trim(chip, print)

    assert chip.reads > 10
    assert result.v_read == pytest.approx(s.V_TARGET * 1.02, abs=0.1 * s.V_TARGET / s.TAP_MID_UNITS)
    assert result.code == 16


def test_figures_are_numbers():
    figures = trim(SyntheticChip(gain_error=0.005)).figures()
    for name in ("error_before_c", "error_after_c", "error_hot_c", "code", "saturated", "unverified"):
        assert math.isfinite(figures[name]), name
