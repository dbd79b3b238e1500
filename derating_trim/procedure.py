"""Production trim procedure."""

import dataclasses
import math

from derating_trim import settings as s


class NotSettledError(RuntimeError):
    pass


class NoisyReadError(NotSettledError):
    pass


class Chip:
    """A sensor under trim, behind a tester or a simulator.

    Reads are averaged in blocks unless the chip sets noiseless, as a simulated operating point can. A
    noiseless chip is read until two successive reads agree.
    """

    noiseless = False

    def set_code(self, code):
        raise NotImplementedError

    def power_up(self, temp_c, vdd_v):
        raise NotImplementedError

    def read(self, temp_c, vdd_v):
        raise NotImplementedError

    def read_grid(self, temps_c, supplies_v):
        return {(temp, vdd): self.read(temp, vdd) for vdd in supplies_v for temp in temps_c}


@dataclasses.dataclass
class TrimResult:
    v_read: float
    code_computed: int
    code: int
    v_verify: float
    stepped: bool
    saturated: bool
    unverified: bool
    errors_before: dict
    errors_after: dict

    @property
    def error_before_c(self):
        return None if self.errors_before is None else abs(worst_error(self.errors_before)[1])

    @property
    def error_after_c(self):
        return abs(worst_error(self.errors_after)[1])

    @property
    def error_hot_c(self):
        return self.errors_after[(s.HOT_TEMP_C, s.HOT_VDD_V)]

    @property
    def trim_good(self):
        return not (self.saturated or self.unverified)

    def figures(self):
        before = {} if self.errors_before is None else {"error_before_c": self.error_before_c}
        return {
            **before,
            "error_after_c": self.error_after_c,
            "error_hot_c": self.error_hot_c,
            "code": self.code,
            "code_computed": self.code_computed,
            "v_read_v": self.v_read,
            "stepped": int(self.stepped),
            "saturated": int(self.saturated),
            "unverified": int(self.unverified),
            "trim_good": int(self.trim_good),
        }


def error_c(vtemp, temp_c):
    return (vtemp - s.GAIN_V_PER_K * (temp_c + s.KELVIN)) / s.GAIN_V_PER_K


def worst_error(errors):
    """The (point, signed error) with the largest magnitude; the first wins a tie."""
    if not errors:
        raise ValueError("no error points to pick from")
    return max(errors.items(), key=lambda item: abs(item[1]))


def code_for(v_read):
    """The code that brings a reading at code 32 to the target, before clamping."""
    exact = s.TAP_MID_UNITS * s.V_TARGET / v_read - s.TAP_BASE_UNITS
    return math.floor(exact + 0.5)


def mean(values):
    if not values:
        raise ValueError("no reads to average")
    return math.fsum(values) / len(values)


def read_noise_v(reads):
    """The rms noise of a run of reads from their successive differences, which a slow drift hardly moves."""
    if len(reads) < 2:
        raise ValueError(f"{len(reads)} read(s) give no noise figure")
    return math.sqrt(math.fsum((later - earlier) ** 2 for earlier, later in zip(reads, reads[1:]))
                     / (2 * (len(reads) - 1)))


def verify_window_v(chip):
    return s.VERIFY_WINDOW_V if chip.noiseless else s.AVERAGED_VERIFY_WINDOW_V


def settled_read(chip, temp_c, vdd_v, report=lambda text: None):
    if chip.noiseless:
        return single_read(chip, temp_c, vdd_v, report)
    return averaged_read(chip, temp_c, vdd_v, report)


def averaged_read(chip, temp_c, vdd_v, report=lambda text: None):
    """The mean of the first two successive blocks of reads whose means agree."""
    reads = [chip.read(temp_c, vdd_v) for _ in range(s.READ_BLOCK)]
    settled = False
    while not settled and len(reads) < s.AVERAGED_READS_MAX:
        reads += [chip.read(temp_c, vdd_v) for _ in range(s.READ_BLOCK)]
        pair = reads[-2 * s.READ_BLOCK:]
        earlier, later = mean(pair[:s.READ_BLOCK]), mean(pair[s.READ_BLOCK:])
        settled = abs(later - earlier) <= s.AVERAGED_SETTLE_TOLERANCE_V

    # Fail a chip whose noise the averaging cannot hold within the budget, settled or not
    where = f"at {temp_c:g} C and {vdd_v:g} V"
    noise = read_noise_v(pair)
    if noise > s.READ_NOISE_MAX_V:
        raise NoisyReadError(
            f"vtemp reads carry {noise * 1e3:.3f} mV rms {where}, above the {s.READ_NOISE_MAX_V * 1e3:g} mV rms"
            f" that {2 * s.READ_BLOCK} averaged reads hold ({len(reads)} reads)")
    if not settled:
        raise NotSettledError(
            f"vtemp did not settle to {s.AVERAGED_SETTLE_TOLERANCE_V * 1e3:g} mV between blocks of {s.READ_BLOCK}"
            f" reads in {s.AVERAGED_READS_MAX} reads {where} (last blocks {earlier:.6f} and {later:.6f} V)")

    value = mean(pair)
    report(f"settled at {value:.6f} V after {len(reads)} reads, {noise * 1e3:.3f} mV rms a read")
    return value


def single_read(chip, temp_c, vdd_v, report=lambda text: None):
    previous = chip.read(temp_c, vdd_v)
    for count in range(2, s.SETTLE_READS_MAX + 1):
        reading = chip.read(temp_c, vdd_v)
        if abs(reading - previous) <= s.SETTLE_TOLERANCE_V:
            report(f"settled at {reading:.6f} V after {count} reads")
            return reading
        previous = reading
    raise NotSettledError(
        f"vtemp did not settle to {s.SETTLE_TOLERANCE_V * 1e3:g} mV in {s.SETTLE_READS_MAX} reads"
        f" at {temp_c:g} C and {vdd_v:g} V (last {previous:.6f} V)")


def errors_over_grid(chip, code):
    chip.set_code(code)
    readings = chip.read_grid(s.SWEEP_TEMPS_C, s.SWEEP_SUPPLIES_V)
    return {(temp, vdd): error_c(volts, temp) for (temp, vdd), volts in readings.items()}


def trim(chip, report=lambda text: None, sweep_before=True):
    temp, vdd = s.TRIM_TEMP_C, s.TRIM_VDD_V

    # Read at mid code after wake-up
    chip.set_code(s.CODE_MID)
    report(f"power-up at {temp:g} C, {vdd:g} V, code {s.CODE_MID}")
    chip.power_up(temp, vdd)
    v_read = settled_read(chip, temp, vdd, report)

    # Compute and clamp the code
    code_computed = code_for(v_read)
    code = min(max(code_computed, s.CODE_MIN), s.CODE_MAX)
    saturated = code != code_computed
    report(f"read {v_read:.6f} V, code {code_computed}" + (f" clamped to {code}" if saturated else ""))

    # Apply and verify
    window = verify_window_v(chip)
    chip.set_code(code)
    v_verify = settled_read(chip, temp, vdd, report)
    stepped = False
    if abs(v_verify - s.V_TARGET) > window:
        step = 1 if v_verify < s.V_TARGET else -1
        report(f"code {code} misses by {(v_verify - s.V_TARGET) * 1e3:+.3f} mV")

        # A miss that needs a code outside 0..63 is as saturated as a clamped one.
        if s.CODE_MIN <= code + step <= s.CODE_MAX:
            code += step
            stepped = True
            chip.set_code(code)
            v_verify = settled_read(chip, temp, vdd, report)
        else:
            saturated = True
    unverified = abs(v_verify - s.V_TARGET) > window
    report(f"final code {code}, {(v_verify - s.V_TARGET) * 1e3:+.3f} mV from target"
           + ", saturated" * saturated + ", unverified" * unverified)

    # Sweep before and after trim
    errors_before = None
    if sweep_before:
        report(f"sweep at code {s.CODE_MID}")
        errors_before = errors_over_grid(chip, s.CODE_MID)
    report(f"sweep at code {code}")
    errors_after = errors_over_grid(chip, code)

    return TrimResult(v_read, code_computed, code, v_verify, stepped, saturated, unverified,
                      errors_before, errors_after)
