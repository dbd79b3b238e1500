"""Trim procedure tests."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

# Import the package from the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from derating_trim import settings as s  # noqa: E402
from derating_trim.procedure import (Chip, NoisyReadError, NotSettledError, code_for, error_c,  # noqa: E402
                                     read_noise_v, settled_read, trim, verify_window_v, worst_error)

HOT_KELVIN = s.HOT_TEMP_C + s.KELVIN
TRIALS = 200


class SyntheticChip(Chip):
    """vtemp from the tap ratio, with a gain error and optional faults."""

    def __init__(self, gain_error=0.0, step_scale=1.0, power_up_offset_v=0.0, drift_v=0.0, approach_v=0.0,
                 noiseless=True):
        self.gain_error, self.step_scale, self.noiseless = gain_error, step_scale, noiseless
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


class NoisyChip(SyntheticChip):
    """A synthetic chip whose reads carry seeded Gaussian noise, counted at each code it is set to."""

    def __init__(self, noise_v, seed, **faults):
        super().__init__(noiseless=False, **faults)
        self.noise_v, self.rng, self.counts = noise_v, np.random.default_rng(seed), []

    def set_code(self, code):
        super().set_code(code)
        self.counts.append(0)

    def read(self, temp_c, vdd_v):
        self.counts[-1] += 1
        return super().read(temp_c, vdd_v) + self.noise_v * self.rng.standard_normal()

    def read_grid(self, temps_c, supplies_v):
        # Sweep without noise, so that the errors after trim compare with the noiseless chip's
        return {(temp, vdd): SyntheticChip.read(self, temp, vdd) for vdd in supplies_v for temp in temps_c}


class SequenceChip(Chip):
    """A chip that returns read n (from 1) as volts(n)."""

    def __init__(self, volts):
        self.volts, self.reads = volts, 0

    def read(self, temp_c, vdd_v):
        self.reads += 1
        return self.volts(self.reads)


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


# Averaged reads

def test_averaged_read_takes_the_mean_of_two_blocks():
    # Ramp 1 uV a read, so the mean of reads 1 to 256 is 128.5 uV above the start
    chip = SequenceChip(lambda n: 1.5 + 1e-6 * n)
    assert settled_read(chip, 27.0, 3.3, print) == pytest.approx(1.5 + 128.5e-6, abs=1e-12)
    assert chip.reads == 256


def test_averaged_read_drops_a_block_that_has_not_settled():
    # Read 2 mV high over the first block, then ramp as above, so blocks 2 and 3 settle on reads 129 to 384
    chip = SequenceChip(lambda n: 1.5 + (2e-3 if n <= 128 else 1e-6 * n))
    assert settled_read(chip, 27.0, 3.3, print) == pytest.approx(1.5 + 256.5e-6, abs=1e-12)
    assert chip.reads == 384


def test_read_noise_of_known_sequences():
    # Check alternate reads 1 mV either side (differences of 2 mV) and a 1 uV ramp
    assert read_noise_v([1.5 + (-1) ** n * 1e-3 for n in range(256)]) == pytest.approx(math.sqrt(2) * 1e-3, rel=1e-9)
    assert read_noise_v([1.5 + 1e-6 * n for n in range(256)]) == pytest.approx(1e-6 / math.sqrt(2), rel=1e-6)
    with pytest.raises(ValueError):
        read_noise_v([1.5])


@pytest.mark.parametrize("swing_v, noisy", [(0.65e-3, False), (0.75e-3, True)])
def test_noise_limit_on_alternate_reads(swing_v, noisy):
    # Alternate reads give 0.92 and 1.06 mV rms against the 1 mV limit, with both block means at 1.5 V
    chip = SequenceChip(lambda n: 1.5 + (-1) ** n * swing_v)
    if noisy:
        with pytest.raises(NoisyReadError, match="1.061 mV rms"):
            settled_read(chip, 27.0, 3.3, print)
    else:
        assert settled_read(chip, 27.0, 3.3, print) == pytest.approx(1.5, abs=1e-12)
        assert chip.reads == 256


def test_verify_windows():
    assert verify_window_v(SyntheticChip()) == pytest.approx(0.98796875e-3, rel=1e-9)
    assert verify_window_v(SyntheticChip(noiseless=False)) == pytest.approx(1.08421875e-3, rel=1e-9)


def test_noiseless_chip_keeps_its_code_and_reads():
    # Take two reads at each code from a chip that declares itself noiseless
    chip = SyntheticChip(gain_error=0.02)
    result = trim(chip, print, sweep_before=False)
    assert result.code == 16 and not result.stepped
    assert chip.reads == 2 + 2 + len(s.SWEEP_TEMPS_C) * len(s.SWEEP_SUPPLIES_V)

    # Average a noiseless chip that does not say so to exactly the same read
    averaged = trim(SyntheticChip(gain_error=0.02, noiseless=False), print, sweep_before=False)
    assert averaged.v_read == result.v_read and averaged.v_verify == result.v_verify
    assert averaged.code == result.code and averaged.errors_after == result.errors_after


def test_wide_verify_window_keeps_a_code_at_the_edge():
    # The exact code is 16.45, and a read 0.2 mV low at power-up computes 17, which reads 1.052 mV high
    gain_error = 800 / 784.45 - 1
    single = trim(SyntheticChip(gain_error=gain_error, power_up_offset_v=-0.2e-3), print)
    averaged = trim(SyntheticChip(gain_error=gain_error, power_up_offset_v=-0.2e-3, noiseless=False), print)
    assert single.code_computed == averaged.code_computed == 17
    assert single.stepped and single.code == 16
    assert single.v_verify - s.V_TARGET == pytest.approx(-0.861e-3, abs=1e-6)
    assert not averaged.stepped and averaged.code == 17 and averaged.trim_good
    assert averaged.v_verify - s.V_TARGET == pytest.approx(1.052e-3, abs=1e-6)


def test_noisy_reads_give_the_noiseless_code():
    # Draw each trial's gain within the trim range and its reads at the worst corner's 0.78 mV rms. The
    # averaged read has 0.049 mV sigma, 0.026 of a code, so about 2% of uniformly spread chips lie close
    # enough to a half code to round the other way. Require 95% equal codes. A miss of two codes needs
    # about 58 sigma, yet the share is held at 99% so that a change of generator does not fail a sound
    # procedure by a single trial.
    gains = np.random.default_rng(7).uniform(-0.035, 0.035, TRIALS)
    computed_equal = final_equal = within_one = good = 0
    for trial, gain_error in enumerate(gains.tolist()):
        reference = trim(SyntheticChip(gain_error=gain_error), sweep_before=False)
        chip = NoisyChip(s.READ_NOISE_V, seed=1000 + trial, gain_error=gain_error)
        result = trim(chip, sweep_before=False)
        assert max(chip.counts) <= s.AVERAGED_READS_MAX, f"trial {trial} read {chip.counts}"
        computed_equal += result.code_computed == reference.code_computed
        final_equal += result.code == reference.code
        within_one += abs(result.code - reference.code) <= 1 and abs(result.code_computed
                                                                      - reference.code_computed) <= 1
        good += result.trim_good
    print(f"{TRIALS} trials: computed code equal in {computed_equal}, final code equal in {final_equal},"
          f" both within one code in {within_one}, trim good in {good}")
    assert within_one >= 0.99 * TRIALS
    assert computed_equal >= 0.95 * TRIALS and final_equal >= 0.95 * TRIALS
    assert good >= 0.99 * TRIALS


def test_noisy_read_error_is_within_budget():
    # Take 3 sigma of the averaged read over the trials, as temperature at 125 C
    spread = []
    for trial in range(TRIALS):
        chip = NoisyChip(s.READ_NOISE_V, seed=2000 + trial, gain_error=0.01)
        chip.set_code(s.CODE_MID)
        chip.power_up(27.0, 3.3)
        spread.append(settled_read(chip, 27.0, 3.3) - s.V_TARGET * 1.01)
    sigma_c = float(np.std(spread)) / (s.GAIN_V_PER_K * 1.01) * HOT_KELVIN / (27.0 + s.KELVIN)
    print(f"3 sigma of the averaged read at 125 C: {3 * sigma_c:.4f} C over {TRIALS} trials")
    assert 3 * sigma_c < 0.05
    assert 3 * sigma_c == pytest.approx(0.039, rel=0.2)


def test_noisy_chip_that_drifts_does_not_settle():
    # Drift 10 uV a read, 1.28 mV a block, against 0.44 mV
    chip = NoisyChip(s.READ_NOISE_V, seed=3, drift_v=10e-6)
    with pytest.raises(NotSettledError, match="did not settle to 0.44 mV between blocks of 128 reads in 1024"):
        trim(chip, print)
    assert chip.counts == [s.AVERAGED_READS_MAX]


def test_averaged_drift_is_not_taken_for_noise():
    chip = SyntheticChip(drift_v=0.1e-3, noiseless=False)
    with pytest.raises(NotSettledError, match="did not settle to 0.44 mV") as raised:
        trim(chip, print)
    assert not isinstance(raised.value, NoisyReadError)


@pytest.mark.parametrize("seed", range(20))
def test_ten_times_the_noise_fails(seed):
    # Fail at 7.8 mV rms, which would leave 0.39 C at 3 sigma at 125 C after averaging
    chip = NoisyChip(10 * s.READ_NOISE_V, seed=4000 + seed, gain_error=0.01)
    with pytest.raises(NoisyReadError, match=r"above the 1 mV rms that 256 averaged reads hold"):
        trim(chip, print)
    assert max(chip.counts) <= s.AVERAGED_READS_MAX
