"""Trim yield over draws of the model's parameters."""

import math

import numpy as np

from derating_model import model
from derating_trim import settings
from derating_trim.procedure import Chip, trim

SEED = 1
DRAWS = 10_000
LIMIT_C = 3.0

# Spreads, one sigma each, with the runs that gave them
# dVBE: 10% area sigma of every npn13G2 instance (qarea in the kit's mismatch model) averaged over 32 and 256
# units, 0.1 * sqrt(1/32 + 1/256) / ln 8. The offset run below gives 0.98% on the voltage across R1, which
# holds the offset too.
DVBE_SPREAD = 0.0090
# Error amplifier offset: the offset row with 20 samples at typical in the CI run of b9e2e46, pair and npn
# array extracted. Tap over R1 (core_gain): the offset bench at typical with 20 samples, commit 0c8c094
ERROR_AMP_OFFSET_SIGMA_V = 0.109e-3
RATIO_SPREAD = 0.107 / 27.35
# Buffer offset: the error budget's allowance of 3 mV at 3 sigma. The group split at slow_cold (Design
# failures, hot-end error split by mismatch group) moved the code by 0.39 codes sigma, about 0.73 mV.
BUFFER_OFFSET_SIGMA_V = 1.0e-3


class ModelChip(Chip):
    """A sensor that reads its settled vtemp from the model's equations, without noise."""

    noiseless = True

    def __init__(self, p):
        self.p, self.code = p, settings.CODE_MID

    def set_code(self, code):
        self.code = code

    def power_up(self, temp_c, vdd_v):
        pass

    def read(self, temp_c, vdd_v):
        return model.vtemp(self.p, temp_c, vdd_v, self.code)


def draws(nominal, count=DRAWS, seed=SEED):
    """Parameter sets drawn about the nominal one from the spreads above."""
    rng = np.random.default_rng(seed)
    normal = rng.standard_normal((count, 4))
    drawn = []
    for dvbe, ratio, offset, buffer in normal.tolist():
        drawn.append({**nominal,
                      "area_ratio": nominal["area_ratio"] ** (1.0 + DVBE_SPREAD * dvbe),
                      "r1_units": nominal["r1_units"] / (1.0 + RATIO_SPREAD * ratio),
                      "error_amp_offset": nominal["error_amp_offset"] + ERROR_AMP_OFFSET_SIGMA_V * offset,
                      "buffer_offset": nominal["buffer_offset"] + BUFFER_OFFSET_SIGMA_V * buffer})
    return drawn


def trimmed(p):
    """The production trim on one draw: its code and its result over the error grid."""
    return trim(ModelChip(p), sweep_before=False)


def passes(result, limit_c=LIMIT_C):
    """A draw passes when its trim is good (not clamped, verified) and its worst error is within the limit."""
    error = result.error_after_c
    if not math.isfinite(error):
        raise ValueError(f"a draw's error after trim is {error!r}, not a finite number")
    return result.trim_good and error <= limit_c


def yield_pct(outcomes):
    outcomes = list(outcomes)
    if not outcomes:
        raise ValueError("no draws to take a yield over")
    return 100.0 * sum(1 for outcome in outcomes if outcome) / len(outcomes)
