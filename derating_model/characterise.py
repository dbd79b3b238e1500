"""Block figures of the transistor macro at one corner."""

import dataclasses
import math
import re
from pathlib import Path

from derating_trim.ngspice import core_nodeset, npn_off_file
from derating_trim.settings import CODE_MID as CODE, TAP_MATCH_V
from derating_model.spice import SpiceError, control_block, printed, read_table

ROOT = Path(__file__).resolve().parent.parent

# Guesses made by a power-up at each process's own corner, as benches/nodeset.spice picks them
NODESETS = {"tt": "build/nodeset/typical.spice", "ss": "build/nodeset/slow_cold.spice",
            "ff": "build/nodeset/fast_hot.spice"}

CODE_BITS = 6
FIT_TEMPS_C = (-40.0, 125.0, 27.0)
SWEEP_STEP_C = 14.0
SUPPLY_ENDS_V = (3.0, 3.6)
SUPPLY_RAMP_S = 10e-6
SUPPLY_HOLD_S = 40e-6
SUPPLY_READ_S = 2e-6
MATCH = 1e-6

# Power-down reading, as benches/powerdown.sp takes it
OFF_STOP_S = 60e-6
OFF_WINDOW_S = (50e-6, 60e-6)
OFF_VTEMP_MAX_V = 10e-3

COLUMNS = ("vtemp", "tap", "va", "vb", "vq2", "startup", "core_vr1", "core_gain", "core_on", "idd")
VECTORS = ("v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y)"
           " core_vr1 core_gain core_on idd")

FIXTURE = """\
xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer

* Supply, with en and the high trim bits following it
{supply}
rsup vsup_src vdd 2
vgnd vss 0 dc 0
een en_src 0 vsup_src 0 {en}
ren en_src en 1k
vpd pd_src 0 dc 0
rpd pd_src pd 1k
{trim}
* ADC sampling switch and hold capacitor
xadc_switch vtemp vdd adc vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xadc_hold adc vss cap_cmim w=36.5u l=36.5u

.save v(vtemp) v(xdut.tap) v(xdut.va) v(xdut.vb) v(xdut.vq2) v(xdut.xcore.xstartup.y) i(vsup)
"""


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    temp_c: float
    vdd_v: float
    header: Path
    netlist: Path


@dataclasses.dataclass
class Figures:
    """What the blocks give at one corner: running points by temperature and by supply, and the off state."""
    by_temp: dict
    by_supply: dict
    off_current: dict
    wake_us: float


def trim_lines(code):
    lines = []
    for bit in reversed(range(CODE_BITS)):
        lines += [f"etrim{bit} trim{bit}_src 0 vsup_src 0 {(code >> bit) & 1}", f"rtrim{bit} trim{bit}_src trim{bit} 1k"]
    return "\n".join(lines) + "\n"


def fixture(enabled, supply="vsup vsup_src 0 dc {vdd}", code=CODE):
    return FIXTURE.format(supply=supply, en=1 if enabled else 0, trim=trim_lines(code))


def stepped(start, stop, step_max):
    """(start, stop, step) of a sweep in equal steps no longer than step_max."""
    count = max(1, math.ceil(abs(stop - start) / step_max - 1e-9))
    return start, stop, (stop - start) / count


def temperature_sweeps(corner_temp):
    """Sweeps from the corner's temperature, where its guesses hold, to each fit temperature."""
    return [stepped(corner_temp, end, SWEEP_STEP_C) for end in FIT_TEMPS_C if abs(end - corner_temp) > MATCH]


def supply_steps(corner_vdd):
    """The supply's PWL points from the corner's supply to each end of the range, and (vdd, from, to) of each read."""
    points, reads, time = [(0.0, corner_vdd), (SUPPLY_RAMP_S, corner_vdd)], [], SUPPLY_RAMP_S
    for end in SUPPLY_ENDS_V:
        if abs(end - corner_vdd) <= MATCH:
            reads.append((end, SUPPLY_RAMP_S - SUPPLY_READ_S, SUPPLY_RAMP_S))
            continue
        time += SUPPLY_RAMP_S + SUPPLY_HOLD_S
        points += [(time - SUPPLY_HOLD_S, end), (time, end)]
        reads.append((end, time - SUPPLY_READ_S, time))
    return points, reads


def sweep_command(source, start, stop, step):
    # Reach past the stop by a thousandth of a step, because ngspice drops a last point that rounding puts beyond it.
    return f"dc {source} {start:.10g} {stop + step * 1e-3:.10g} {step:.10g}"


def deck_head(title, corner, nodeset=None):
    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'cells' / 'ptat_core.spice'}", f".include {ROOT / 'cells' / 'derating_thermometer.spice'}"]
    if nodeset:
        lines.append(f".include {nodeset}")
    return lines


def check_running(row, where, log):
    """A point passes the rule of benches/core_check.spice and the buffer follows its tap."""
    if row["core_on"] != 1 or abs(row["vtemp"] - row["tap"]) >= TAP_MATCH_V:
        raise SpiceError(
            f"the core is off at {where}: dVBE across R1 {row['core_vr1'] * 1e3:.2f} mV, vtemp/dVBE"
            f" {row['core_gain']:.2f}, start-up node {row['startup']:.3f} V, vtemp {row['vtemp']:.4f} V against tap"
            f" {row['tap']:.4f} V; see {log}")


def point(points, value, what):
    """The row of points whose key lies within a millikelvin or a millivolt of value."""
    match = next((known for known in points if abs(known - value) < 1e-3), None)
    if match is None:
        raise SpiceError(f"no running point at {what} {value:g}")
    return points[match]


def collect(rows, points, what, log):
    """Add rows to points by their scale; the start point that two sweeps share must agree."""
    for row in rows:
        value = row["scale"]
        match = next((known for known in points if abs(known - value) < 1e-3), None)
        if match is None:
            points[value] = row
        elif abs(points[match]["vtemp"] - row["vtemp"]) > 1e-6:
            raise SpiceError(f"two sweeps disagree at {what} {value:g}: {points[match]['vtemp']:.6f} against"
                             f" {row['vtemp']:.6f} V; see {log}")


def nodeset_file(corner, workdir):
    if corner.process not in NODESETS:
        raise SpiceError(f"no nodeset for process {corner.process}")
    source = ROOT / NODESETS[corner.process]
    if not source.is_file():
        raise SpiceError(f"{source} is missing; run make nodesets")
    path = Path(workdir) / "nodeset_core.spice"
    path.write_text(core_nodeset(source.read_text(), source))
    return path


def running_points(runner, corner):
    """DC sweeps over temperature at the corner's supply, then supply steps at its temperature, code 32."""
    files, control = [], [f".include {npn_off_file(ROOT)}"]
    for index, sweep in enumerate(temperature_sweeps(corner.temp_c)):
        files.append(f"running_{index}.txt")
        control += [sweep_command("temp", *sweep), f".include {ROOT / 'benches' / 'core_check.spice'}",
                    "let idd = -i(vsup)", f"wrdata {files[-1]} {VECTORS}"]

    # Step the supply in a transient from the operating point, as the supply-shift bench does, because at ss
    # an operating point at 3.6 V does not converge from the 3.0 V guesses, in steps of 0.1 V or in a DC sweep.
    steps, reads = supply_steps(corner.vdd_v)
    control += [f"option temp={corner.temp_c:g}", f"tran 0.1u {steps[-1][0]:g} 0 50n"]
    for index, (_, start, stop) in enumerate(reads):
        control.append(f"meas tran supply_vtemp_{index} avg v(vtemp) from={start:g} to={stop:g}")
    control += [f".include {ROOT / 'benches' / 'core_check_end.spice'}",
                "print " + " ".join(f"supply_vtemp_{index}" for index in range(len(reads))) + " core_on"]
    supply = "vsup vsup_src 0 dc {vdd} pwl(" + " ".join(f"{time:g} {volts:g}" for time, volts in steps) + ")"

    lines = deck_head("derating_thermometer model characterisation, running points", corner,
                      nodeset_file(corner, runner.workdir))
    lines += [fixture(enabled=True, supply=supply), ".options klu", *control_block(control), ".end"]
    output, log = runner.run("running", "\n".join(lines) + "\n", files)

    by_temp = {}
    for file in files:
        rows = read_table(runner.workdir / file, COLUMNS, log)
        for row in rows:
            check_running(row, f"{row['scale']:g} C", log)
        collect(rows, by_temp, "temperature", log)
    values = printed(output, [f"supply_vtemp_{index}" for index in range(len(reads))] + ["core_on"], log)
    if values["core_on"] != 1:
        raise SpiceError(f"the core is off at the end of the supply steps; see {log}")
    by_supply = {vdd: values[f"supply_vtemp_{index}"] for index, (vdd, _, _) in enumerate(reads)}
    return by_temp, by_supply


def off_currents(runner, corner):
    """Supply current with en low at each fit temperature, from a transient as benches/powerdown.sp takes it."""
    # Ramp the supply over 1 us from rest. A step with uic, as in the powerdown bench, fails its first
    # timepoint in the npns at ff and -40 C, and a 10 us ramp stops with a timestep too small at ss and -40 C.
    control = []
    for index, temp in enumerate(FIT_TEMPS_C):
        control += [f"option temp={temp:g}", f"tran 0.2u {OFF_STOP_S:g} uic", "let idd = -i(vsup)",
                    f"meas tran off_idd_{index} avg idd from={OFF_WINDOW_S[0]:g} to={OFF_WINDOW_S[1]:g}",
                    f"meas tran off_vtemp_{index} find v(vtemp) at={OFF_STOP_S:g}"]
    names = [f"off_{what}_{index}" for index in range(len(FIT_TEMPS_C)) for what in ("idd", "vtemp")]
    control.append("print " + " ".join(names))
    lines = deck_head("derating_thermometer model characterisation, power-down", corner)
    lines += [fixture(enabled=False, supply="vsup vsup_src 0 dc {vdd} pwl(0 0 1u {vdd})"), ".options klu",
              *control_block(control), ".end"]
    output, log = runner.run("powerdown", "\n".join(lines) + "\n")
    values = printed(output, names, log)
    currents = {}
    for index, temp in enumerate(FIT_TEMPS_C):
        if values[f"off_vtemp_{index}"] >= OFF_VTEMP_MAX_V:
            raise SpiceError(f"vtemp is {values[f'off_vtemp_{index}'] * 1e3:.2f} mV in power-down at {temp:g} C,"
                             f" not pulled to vss; see {log}")
        if values[f"off_idd_{index}"] <= 0:
            raise SpiceError(f"the power-down current at {temp:g} C is {values[f'off_idd_{index}']:.3g} A,"
                             f" not positive; see {log}")
        currents[temp] = values[f"off_idd_{index}"]
    return currents


def wake_up(runner, corner):
    """Wake time from benches/wake.sp itself, run at the corner."""
    body = (ROOT / "benches" / "wake.sp").read_text().split("\n", 1)[1]
    body = re.sub(r"^\.include (\S+)", lambda found: f".include {ROOT / 'benches' / found[1]}", body, flags=re.M)
    lines = [f"* derating_thermometer model characterisation, wake-up", f".include {corner.header}",
             f".include {corner.netlist}", body]
    output, log = runner.run("wake", "\n".join(lines))
    values = printed(output, ("core_on",), log)
    if values["core_on"] != 1:
        raise SpiceError(f"the core is off at the end of the wake transient; see {log}")
    return printed(output, ("wake_us",), log)["wake_us"]


def characterise(runner, corner, report=lambda text: None):
    report(f"running points at {corner.name}")
    by_temp, by_supply = running_points(runner, corner)
    for temp in FIT_TEMPS_C:
        point(by_temp, temp, "temperature")
    report("power-down currents")
    off = off_currents(runner, corner)
    report("wake-up transient")
    return Figures(by_temp, by_supply, off, wake_up(runner, corner))


def block_figures(figures, corner):
    """The figures that the fit reads, from the running points and the off and wake runs."""
    by_temp = {}
    for temp in FIT_TEMPS_C:
        row = point(figures.by_temp, temp, "temperature")
        by_temp[temp] = {"dvbe": row["va"] - row["vq2"], "offset": row["vb"] - row["va"],
                         "ratio": row["tap"] / (row["vb"] - row["vq2"]), "buffer": row["vtemp"] - row["tap"],
                         "idd": row["idd"]}
    supply = tuple((vdd, figures.by_supply[vdd]) for vdd in SUPPLY_ENDS_V)
    return {"by_temp": by_temp, "supply": supply, "off": figures.off_current, "wake_us": figures.wake_us,
            "wake_temp": corner.temp_c}
