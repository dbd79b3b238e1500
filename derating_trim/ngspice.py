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
VALUE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
NODESET_ENTRY = re.compile(r"v\(([^()\s]+)\)=(\S+)")
CORE_VALUES = ("core_vr1", "core_gain", "core_on", "startup")
CORE_COLUMNS = ("vtemp", "tap", "core_vr1", "core_gain", "startup", "core_on", "probe_temp", "supply")
SWEEP_VECTORS = "v(vtemp) v(xdut.tap) core_vr1 core_gain startup core_on probe_temp supply"
TEMP_MATCH_C = 1e-3
SUPPLY_MATCH_V = 1e-6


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


def npn_off_file(root):
    """The zero-bias start lines for idle npn units, which every deck of the macro includes."""
    path = Path(root) / s.NPN_OFF
    if not path.is_file():
        raise SpiceError(f"{path} is missing; run make nodesets")
    return path


def core_fault(point, where, log):
    """The message for a point that fails the rule in benches/core_check.spice."""
    return CoreOffError(
        f"the core is off at {where}: dVBE across R1 {point['core_vr1'] * 1e3:.2f} mV,"
        f" vtemp/dVBE {point['core_gain']:.2f}, start-up node {point['startup']:.3f} V,"
        f" vtemp {point['vtemp']:.4f} V against tap {point['tap']:.4f} V; see {log}")


def read_columns(path, names, log, least=2):
    """Rows of {scale, name: value} from a wrdata file whose vectors all share one scale, at least least of them."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no data file {path}; see {log}")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 * len(names):
            raise SpiceError(f"{path} line {line_number} has {len(words)} columns, not {2 * len(names)}; see {log}")
        values = [number(word, f"{path} line {line_number}", log) for word in words]
        if any(scale != values[0] for scale in values[::2]):
            raise SpiceError(f"{path} line {line_number} has two different scale values; see {log}")
        rows.append({"scale": values[0], **dict(zip(names, values[1::2]))})
    if len(rows) < least:
        raise SpiceError(f"{path} holds {len(rows) or 'no'} rows; see {log}")
    return rows


def parse_sweep(path, log):
    """Rows of one sweep, after every swept point passed the core check and the buffer follows its tap."""
    rows = read_columns(path, CORE_COLUMNS, log)
    for row in rows:
        if row["core_on"] != 1 or abs(row["vtemp"] - row["tap"]) >= s.TAP_MATCH_V:
            raise core_fault(row, f"{row['probe_temp']:.4g} C and {row['supply']:.4g} V", log)
    return rows


def nodeset_entries(text, where):
    """(net, volts) of every guess on the .nodeset lines and their continuations."""
    entries, inside = [], False
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".nodeset":
            inside, words = True, words[1:]
        elif words[0] == "+" and inside:
            words = words[1:]
        else:
            raise SpiceError(f"{where} line {line_number} is neither a .nodeset line nor its continuation")
        for word in words:
            found = NODESET_ENTRY.fullmatch(word)
            if not found:
                raise SpiceError(f"{where} line {line_number} holds {word!r}, not v(net)=volts")
            entries.append((found[1], number(found[2], f"the guess on {found[1]}", where)))
    if not entries:
        raise SpiceError(f"{where} holds no .nodeset guesses")
    return entries


def core_nodeset(text, where):
    """The .nodeset lines for the trim decks, without the guesses on linear and device-internal nets."""
    dropped = re.compile(s.NODESET_DROPPED)
    kept = [(net, volts) for net, volts in nodeset_entries(text, where) if not dropped.fullmatch(net)]
    if not kept:
        raise SpiceError(f"every guess in {where} is on a dropped net")
    lines = [f"* Guesses of {where} for the trim decks"]
    lines += [f".nodeset v({net})={volts:.8g}" for net, volts in kept]
    return "\n".join(lines) + "\n"


def grid_readings(rows, temps_c, supplies_v, log):
    """{(temp, vdd): vtemp} at every grid point, matched on the probed temperature and supply."""
    found = {}
    for temp in temps_c:
        for vdd in supplies_v:
            near = [row for row in rows if abs(row["probe_temp"] - temp) < TEMP_MATCH_C
                    and abs(row["supply"] - vdd) < SUPPLY_MATCH_V]
            if not near:
                raise SpiceError(f"no swept point lies at {temp:g} C and {vdd:g} V; see {log}")
            found[(temp, vdd)] = near[0]["vtemp"]
    return found


def parse_core(text, where, log, names=CORE_VALUES):
    """core_vr1, core_gain and core_on as printed by the core check, the start-up node and any other names."""
    printed = dict(VALUE_LINE.findall(text))
    missing = [name for name in names if name not in printed]
    if missing:
        raise SpiceError(f"the log gives no {', '.join(missing)} for {where}; see {log}")
    return {name: number(printed[name], name, log) for name in names}


def power_up_gap_mv(transient_v, dc_v):
    """Distance in mV between the settled power-up and the DC point at the same code, temperature and supply."""
    for what, value in (("settled power-up reading", transient_v), ("DC reading", dc_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiceError(f"the {what} is {value!r}, not a finite number")
    return abs(transient_v - dc_v) * 1e3


def parse_wave(path, log):
    """(time, vtemp, tap) columns of a wrdata file."""
    rows = read_columns(path, ("vtemp", "tap"), log)
    times = [row["scale"] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"{path} has times out of order; see {log}")
    return times, [row["vtemp"] for row in rows], [row["tap"] for row in rows]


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
    """One mismatch sample: every ngspice run includes the same header, so each sees the same draws.

    With transient_wake the chip wakes in a power-up transient. Without it, the wake-up reading is the DC
    operating point, which the transient must match on the nominal chip.
    """

    # ngspice's devices are silent outside .noise
    noiseless = True

    def __init__(self, root, header, netlist, workdir, nodeset=s.NODESETS["tt"], command=("ngspice", "-b"),
                 report=lambda text: None, transient_wake=True, head_scale=s.HEAD_SCALE_NOMINAL):
        self.root, self.header, self.netlist = Path(root), Path(header), Path(netlist)
        self.nodeset = self.root / nodeset
        self.workdir, self.command, self.report = Path(workdir), tuple(command), report
        self.transient_wake, self.head_scale = transient_wake, head_scale
        self.code = s.CODE_MID
        self.readings, self.sweeps = {}, {}
        self.power_up_v = None
        self.runs = 0
        self.nodeset_written = False

    def set_code(self, code):
        code_bits(code)

        # Drop the power-up reading once the code changes, so later reads come from the sweep
        if code != self.code:
            self.readings.clear()
        self.code = code

    def core_nodeset(self):
        """The corner's guesses, written once into the work folder without the string and npn-internal nets."""
        # In every Newton iteration that holds the guesses, ngspice clears each guessed net's matrix row by a
        # search over all 10,000 nodes. With every net guessed that took about 4 s of each analysis start.
        path = self.workdir / "nodeset_core.spice"
        if not self.nodeset_written:
            if not self.nodeset.is_file():
                raise SpiceError(f"{self.nodeset} is missing; run make nodesets")
            self.workdir.mkdir(parents=True, exist_ok=True)
            path.write_text(core_nodeset(self.nodeset.read_text(), self.nodeset))
            self.nodeset_written = True
        return path

    def deck(self, title, vsup, en_level, control):
        bits = code_bits(self.code)
        parameters = {"vsup": vsup, **bits, "en_level": en_level, "en_delay": s.EN_DELAY_S, "en_edge": s.EN_EDGE_S,
                      "supply_ramp": s.SUPPLY_RAMP_C, "heads": self.head_scale}
        lines = [
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.root / 'cells' / 'ptat_core.spice'}",
            f".include {self.root / 'cells' / 'derating_thermometer.spice'}",
            f".include {self.root / 'benches' / 'trim_fixture.spice'}",
            f".include {self.core_nodeset()}",
            f".options {s.SOLVER}",
            ".param " + " ".join(f"{name}={value:g}" for name, value in parameters.items()),
            *control_block([f".include {npn_off_file(self.root)}", *control]),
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
        if self.transient_wake:
            self.transient_power_up(temp_c, vdd_v)
        else:
            self.operating_point(temp_c, vdd_v)

    def transient_power_up(self, temp_c, vdd_v):
        name = f"power_up_code{self.code}"
        wave = self.workdir / f"{name}.txt"
        wave.unlink(missing_ok=True)

        # Start from rest with the supply on (uic), as the wake deck does. A transient that starts from the
        # operating point with en low, which ngspice reaches only by source stepping, settles 0.9 mV below
        # the DC point, with every rppd unit of the string leaking a few pA to its body.
        control = [
            f"option temp={temp_c:g}",
            f"tran {s.POWER_UP_STEP_S:g} {s.POWER_UP_STOP_S:g} 0 {s.POWER_UP_STEP_S:g} uic",
            f".include {self.root / 'benches' / 'core_check_end.spice'}",
            "let startup = v(xdut.xcore.xstartup.y)[length(v(vtemp)) - 1]",
            "print startup",
            "linearize v(vtemp) v(xdut.tap)",
            f"wrdata {wave.name} v(vtemp) v(xdut.tap)",
        ]
        text = self.deck(f"derating_thermometer trim, power-up at code {self.code}", vdd_v, 0, control)
        output, log = self.run(name, text)
        core = parse_core(output, "the end of the power-up", log)
        times, vtemp, tap = parse_wave(wave, log)
        if core["core_on"] != 1:
            point = {"vtemp": vtemp[-1], "tap": tap[-1], **core}
            raise core_fault(point, f"the end of the power-up at {temp_c:g} C and {vdd_v:g} V", log)
        index = settle_index(times, vtemp, log)
        self.report(f"settled at {times[index] * 1e6:.1f} us to {vtemp[index]:.6f} V")
        self.power_up_v = vtemp[index]
        self.readings[(self.code, temp_c, vdd_v)] = vtemp[index]

    def operating_point(self, temp_c, vdd_v):
        """The wake-up reading taken from the DC operating point at the present code."""
        name = f"op_code{self.code}"
        control = [
            f"option temp={temp_c:g}",
            "op",
            f".include {self.root / 'benches' / 'core_check.spice'}",
            "let startup = v(xdut.xcore.xstartup.y)",
            "let vtemp_dc = v(vtemp)",
            "let tap_dc = v(xdut.tap)",
            "print startup vtemp_dc tap_dc",
        ]
        text = self.deck(f"derating_thermometer trim, operating point at code {self.code}", vdd_v, 1, control)
        output, log = self.run(name, text)
        point = parse_core(output, "the operating point", log, CORE_VALUES + ("vtemp_dc", "tap_dc"))
        if point["core_on"] != 1:
            point = {**point, "vtemp": point["vtemp_dc"], "tap": point["tap_dc"]}
            raise core_fault(point, f"the operating point at {temp_c:g} C and {vdd_v:g} V", log)
        self.report(f"operating point at {point['vtemp_dc']:.6f} V")
        self.readings[(self.code, temp_c, vdd_v)] = point["vtemp_dc"]

    def power_up_gap_mv(self):
        """The settled power-up against the DC point of the mid-code sweep at the trim point."""
        if self.power_up_v is None:
            raise SpiceError("no power-up transient has settled, so there is no gap to measure")
        key = (s.CODE_MID, s.TRIM_TEMP_C, s.TRIM_VDD_V)
        if key not in self.sweeps:
            raise SpiceError(f"no sweep at code {s.CODE_MID} gives the DC point at the trim point")
        return power_up_gap_mv(self.power_up_v, self.sweeps[key])

    def read(self, temp_c, vdd_v):
        key = (self.code, temp_c, vdd_v)
        if key in self.readings:
            return self.readings[key]
        if key not in self.sweeps:
            self.sweep(f"sweep_code{self.code}")
        if key not in self.sweeps:
            raise SpiceError(f"{temp_c:g} C and {vdd_v:g} V is not a point of the sweep grid")
        return self.sweeps[key]

    def read_grid(self, temps_c, supplies_v):
        points = [(temp, vdd) for vdd in supplies_v for temp in temps_c]
        if any((self.code, temp, vdd) not in self.sweeps for temp, vdd in points):
            self.sweep(f"sweep_code{self.code}", temps_c, supplies_v)
        return {(temp, vdd): self.sweeps[(self.code, temp, vdd)] for temp, vdd in points}

    def sweep(self, name, temps_c=s.SWEEP_TEMPS_C, supplies_v=s.SWEEP_SUPPLIES_V):
        """The grid at the present code in one run, every analysis starting at the nodeset's own point."""
        control, files = [f"option temp={s.TRIM_TEMP_C:g}"], []

        def analysis(command, label):
            files.append(sweep_file(name, label))
            control.extend([command, f".include {self.root / 'benches' / 'core_check.spice'}",
                            "let startup = v(xdut.xcore.xstartup.y)",
                            f"let probe_temp = {s.TRIM_TEMP_C:g} + (v(temp_probe) - 1) * 1000",
                            "let supply = v(vsup_src)",
                            f"wrdata {files[-1]} {SWEEP_VECTORS}"])

        # Step the supply at the trim temperature
        for vdd in supplies_v:
            if vdd != s.TRIM_VDD_V:
                step = math.copysign(s.SUPPLY_STEP_V, vdd - s.TRIM_VDD_V)
                analysis(f"dc vsup {s.TRIM_VDD_V:g} {vdd:g} {step:g}", f"{vdd:g}v")

        # Sweep temperature at each supply
        for vdd in supplies_v:
            control += [f"alter vsup dc={vdd:g}", f"alter vstart dc={s.TRIM_VDD_V - vdd:g}"]
            for start, stop, step in s.SWEEP_RANGES_C:
                analysis(f"dc temp {start:g} {stop:g} {step:g}", f"{vdd:g}v_{'hot' if step > 0 else 'cold'}")

        for file in files:
            (self.workdir / file).unlink(missing_ok=True)
        text = self.deck(f"derating_thermometer trim, sweep at code {self.code}", s.TRIM_VDD_V, 1, control)
        output, log = self.run(name, text)
        rows = [row for file in files for row in parse_sweep(self.workdir / file, log)]
        for (temp, vdd), volts in grid_readings(rows, temps_c, supplies_v, log).items():
            self.sweeps[(self.code, temp, vdd)] = volts


def sweep_file(name, label):
    return f"{name}_{label}.txt"


def control_block(commands):
    return [".control", "set num_threads=1", "set numdgt=10", *commands, ".endc"]
