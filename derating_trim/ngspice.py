"""ngspice chip for the trim procedure."""

import math
import re
import subprocess
from pathlib import Path

from derating_trim import settings as s
from derating_trim.procedure import Chip, NotSettledError


class SpiceError(RuntimeError):
    pass


class CoreOffError(SpiceError):
    pass


ERROR_LINE = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
    r"|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter"
    r"|Unable to open input file|no such vector|Too (few|many) parameters for subcircuit|Transient op failed"
    r"|iteration limit reached")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
TEMP_LINE = re.compile(r"^Doing analysis at TEMP = (\S+)", re.M)
POINT_LINE = re.compile(r"^trim_point (\S+) (\S+) (\S+)\s*$")
VALUE_LINE = re.compile(r"^(\S+) = (\S+)\s*$")


def number(text, what, log):
    if not NUMBER.fullmatch(text) or not math.isfinite(value := float(text)):
        raise SpiceError(f"{what} is {text!r}, not a finite number; see {log}")
    return value


def code_bits(code):
    if not s.CODE_MIN <= code <= s.CODE_MAX:
        raise ValueError(f"trim code {code} is outside {s.CODE_MIN}..{s.CODE_MAX}")
    return {f"bit{bit}": (code >> bit) & 1 for bit in reversed(range(s.CODE_BITS))}


def check_log(text, log):
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        shown = "; ".join(errors[:3])
        raise SpiceError(f"ngspice reported {len(errors)} error line(s): {shown}; see {log}")


def check_temperatures(text, wanted, log):
    found = [number(value, "an analysis temperature", log) for value in TEMP_LINE.findall(text)]
    if len(found) != len(wanted) or any(abs(got - want) > 1e-6 for got, want in zip(found, wanted)):
        shown = ", ".join(f"{value:g}" for value in found) or "none"
        raise SpiceError(f"ngspice ran its analyses at {shown} C, not at the requested temperatures; see {log}")


def check_core(probe_v, vtemp_v, where, log):
    low, high = s.CORE_PROBE_RANGE_V
    if not low <= probe_v <= high:
        raise CoreOffError(f"the core is off at {where}: i_ptat_ok ({s.CORE_PROBE}) is {probe_v:.4f} V,"
                           f" outside {low:g} to {high:g} V; see {log}")
    low, high = s.VTEMP_RANGE_V
    if not low <= vtemp_v <= high:
        raise CoreOffError(f"the core is off at {where}: vtemp is {vtemp_v:.4f} V, outside {low:g} to {high:g} V; see {log}")


def parse_points(text, points, log):
    """{(temp, vdd): vtemp} from the trim_point blocks of an operating-point log, each checked for a live core."""
    lines = [line for line in text.splitlines() if line.strip()]
    found, plots = {}, set()
    for index, line in enumerate(lines):
        marker = POINT_LINE.match(line)
        if not marker:
            continue
        temp = number(marker[1], "a point temperature", log)
        vdd = number(marker[2], "a point supply", log)
        where = f"{temp:g} C and {vdd:g} V"

        # Reject a point whose op made no new plot, since print then repeats the last one.
        if marker[3] in plots:
            raise SpiceError(f"the operating point at {where} made no new plot ({marker[3]} again); see {log}")
        plots.add(marker[3])

        # Read the two vectors that follow the marker
        values = {}
        for name, following in zip(("v(vtemp)", "i_ptat_ok"), lines[index + 1:index + 3]):
            value = VALUE_LINE.match(following)
            if not value or value[1].lower() != name:
                raise SpiceError(f"expected {name} after the marker for {where}, found {following.strip()!r}; see {log}")
            values[name] = number(value[2], f"{name} at {where}", log)
        if len(values) != 2:
            raise SpiceError(f"the log ends inside the block for {where}; see {log}")
        check_core(values["i_ptat_ok"], values["v(vtemp)"], where, log)
        found[(temp, vdd)] = values["v(vtemp)"]

    missing = [point for point in points if point not in found]
    if missing or len(found) != len(points):
        shown = ", ".join(f"{temp:g} C {vdd:g} V" for temp, vdd in missing[:4]) or "extra points"
        raise SpiceError(f"the log holds {len(found)} of {len(points)} points (missing: {shown}); see {log}")
    return found


def parse_wave(path, log):
    """(time, vtemp, i_ptat_ok) columns of a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no waveform {path}; see {log}")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 4:
            raise SpiceError(f"{path} line {line_number} has {len(words)} columns, not 4; see {log}")
        row = [number(word, f"{path} line {line_number}", log) for word in words]
        if row[0] != row[2]:
            raise SpiceError(f"{path} line {line_number} has two different times; see {log}")
        rows.append((row[0], row[1], row[3]))
    if len(rows) < 2:
        raise SpiceError(f"{path} holds {len(rows)} samples; see {log}")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"{path} has times out of order; see {log}")
    return times, [row[1] for row in rows], [row[2] for row in rows]


def settle_index(times, vtemp, log):
    """The first sample after en at which vtemp has moved less than the settling tolerance over the last window."""
    start = 0
    for index, time in enumerate(times):
        if time < s.EN_DELAY_S + s.SETTLE_WINDOW_S:
            continue
        while times[start] < time - s.SETTLE_WINDOW_S - 1e-12:
            start += 1
        window = vtemp[start:index + 1]
        if max(window) - min(window) < s.SETTLE_TOLERANCE_V:
            return index
    raise NotSettledError(
        f"vtemp never moved less than {s.SETTLE_TOLERANCE_V * 1e3:g} mV over {s.SETTLE_WINDOW_S * 1e6:g} us"
        f" in {times[-1] * 1e6:g} us after power-up (last {vtemp[-1]:.6f} V); see {log}")


class SpiceChip(Chip):
    """One mismatch sample: every ngspice run includes the same header, so each sees the same draws."""

    def __init__(self, root, header, netlist, workdir, command=("ngspice", "-b"), report=lambda text: None):
        self.root, self.header, self.netlist = Path(root), Path(header), Path(netlist)
        self.workdir, self.command, self.report = Path(workdir), tuple(command), report
        self.code = s.CODE_MID
        self.readings = {}
        self.runs = 0

    def set_code(self, code):
        code_bits(code)
        self.code = code

    def deck(self, title, vsup, control, extra=()):
        bits = code_bits(self.code)
        parameters = {"vsup": vsup, **bits, "en_delay": s.EN_DELAY_S, "en_edge": s.EN_EDGE_S}
        lines = [
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.root / 'cells' / 'ptat_core.spice'}",
            f".include {self.root / 'cells' / 'derating_thermometer.spice'}",
            f".include {self.root / 'benches' / 'trim_fixture.spice'}",
            ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items()),
            ".option method=gear",
            *extra,
            *control_block(control),
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, name, text):
        """Run one deck in the work folder and return its log, after the checks that every run gets."""
        self.workdir.mkdir(parents=True, exist_ok=True)
        deck, log = self.workdir / f"{name}.spice", self.workdir / f"{name}.log"
        deck.write_text(text)
        log.unlink(missing_ok=True)
        self.runs += 1
        self.report(f"ngspice {deck.name}")
        try:
            done = subprocess.run([*self.command, "-o", log.name, deck.name], cwd=self.workdir,
                                  capture_output=True, text=True)
        except OSError as error:
            raise SpiceError(f"{self.command[0]} could not be started ({error}); see {log}") from None
        if done.returncode != 0:
            text = log.read_text(errors="replace") if log.is_file() else done.stdout + done.stderr
            found = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
            found = found or text.strip().splitlines()[-1:] or ["no output"]
            raise SpiceError(f"ngspice exited with {done.returncode} ({found[0]}); see {log}")
        if not log.is_file():
            raise SpiceError(f"ngspice wrote no log; see {log}")
        output = log.read_text(errors="replace")
        check_log(output, log)
        if "Transient op started" in output:
            self.report(f"note: an operating point in {deck.name} converged only through ngspice's transient fallback")
        return output, log

    def power_up(self, temp_c, vdd_v):
        name = f"power_up_code{self.code}"
        wave = self.workdir / f"{name}.txt"
        wave.unlink(missing_ok=True)
        control = [
            f"option temp={temp_c:g}",
            "option noinit",
            f"tran {s.POWER_UP_STEP_S:g} {s.POWER_UP_STOP_S:g}",
            f"let i_ptat_ok = {s.CORE_PROBE}",
            "linearize v(vtemp) i_ptat_ok",
            f"wrdata {wave.name} v(vtemp) i_ptat_ok",
        ]
        output, log = self.run(name, self.deck(f"derating_thermometer trim, power-up at code {self.code}", vdd_v, control))
        check_temperatures(output, [temp_c], log)
        times, vtemp, probe = parse_wave(wave, log)
        index = settle_index(times, vtemp, log)
        where = f"power-up, {times[index] * 1e6:.1f} us"
        check_core(probe[index], vtemp[index], where, log)
        self.report(f"settled at {times[index] * 1e6:.1f} us to {vtemp[index]:.6f} V")
        self.readings[(self.code, temp_c, vdd_v)] = vtemp[index]

    def read(self, temp_c, vdd_v):
        key = (self.code, temp_c, vdd_v)
        if key not in self.readings:
            self.sweep(f"read_code{self.code}", [temp_c], [vdd_v])
        return self.readings[key]

    def read_grid(self, temps_c, supplies_v):
        self.sweep(f"sweep_code{self.code}", temps_c, supplies_v)
        return {(temp, vdd): self.readings[(self.code, temp, vdd)] for vdd in supplies_v for temp in temps_c}

    def sweep(self, name, temps_c, supplies_v):
        """Operating points over temperature at each supply, in one run at the present code."""
        control = []
        for vdd in supplies_v:
            control += [f"alter {source} dc={vdd:g}" for source in self.supplied_sources()]
            control += [
                "foreach tc " + " ".join(f"{temp:g}" for temp in temps_c),
                "  option temp=$tc",
                "  op",
                f"  let i_ptat_ok = {s.CORE_PROBE}",
                f'  echo "trim_point $tc {vdd:g} $curplot"',
                "  print v(vtemp) i_ptat_ok",
                "end",
            ]
        text = self.deck(f"derating_thermometer trim, sweep at code {self.code}", supplies_v[0], control, nodeset_lines())
        output, log = self.run(name, text)
        points = [(temp, vdd) for vdd in supplies_v for temp in temps_c]
        check_temperatures(output, [temp for temp, _ in points], log)
        for (temp, vdd), volts in parse_points(output, points, log).items():
            self.readings[(self.code, temp, vdd)] = volts

    def supplied_sources(self):
        """The fixture sources that sit at the supply: vsup, en, and the trim bits that are high."""
        return ["vsup", "ven"] + [f"vtrim{name[3:]}" for name, value in code_bits(self.code).items() if value]


def control_block(commands):
    return [".control", "set num_threads=1", "set numdgt=10", *commands, ".endc"]


def nodeset_lines():
    return [f".nodeset v({node})={volts:g}" for node, volts in s.NODESET.items()]
