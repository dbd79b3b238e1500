#!/usr/bin/env python3
# Datasheet plots

import argparse
import glob
import io
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from derating_trim import settings  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
CORNER_COLOURS = {"typical": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SWEEP_COLUMNS = ("vtemp", "tap", "core_vr1", "core_gain", "startup", "core_on", "probe_temp", "supply")
TEMP_MATCH_C = 1e-3
SUPPLY_MATCH_V = 1e-6
ERROR_LIMIT_C = 3.0
ERROR_STRETCH_C = 2.0
WAKE_BAND_V = 1.25e-3
EN_EDGE_S = 10e-6
GENERATOR = "scripts/datasheet_plots.py"

# Figure that each rerun must print again, and how close
RERUN_FIGURES = {"wake": ("wake_us", 0.05), "startup": ("settle_us", 0.05),
                 "core_loop": ("pm_deg", 0.05), "buffer_loop": ("pm_deg", 0.05)}

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)
SPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
    r"|Timestep too small|no such command|no such vector|Unable to open input file|Transient op failed",
    re.M)


class DatasheetError(RuntimeError):
    pass


PRINT_LOCK = threading.Lock()


def report(text):
    with PRINT_LOCK:
        print(f"datasheet: {text}", flush=True)


def finite(text, where):
    if not NUMBER.fullmatch(text) or not math.isfinite(value := float(text)):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# Parsing

def parse_table(text, names, where):
    """Rows of {scale, name: value} from a wrdata table whose vectors share one scale."""
    rows = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise DatasheetError(f"{where} line {line_number}: {len(words)} columns, not {2 * len(names)}")
        values = [finite(word, f"{where} line {line_number}") for word in words]
        if any(scale != values[0] for scale in values[::2]):
            raise DatasheetError(f"{where} line {line_number}: the vectors have different scale values")
        rows.append({"scale": values[0], **dict(zip(names, values[1::2]))})
    if len(rows) < 2:
        raise DatasheetError(f"{where} holds {len(rows)} rows, not a curve")
    return rows


def printed_figures(text, where, names):
    """The last value printed under each name as 'name = number'."""
    found = {}
    for name, value in PRINTED.findall(text):
        if name in names:
            found[name] = finite(value, f"{where}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{where} prints no {', '.join(missing)}")
    return found


def sweep_curves(rows, temps_c, supplies_v, where):
    """{vdd: [vtemp at each temperature]} from the rows of one trim sweep, every point with the core on."""
    for row in rows:
        if row["core_on"] != 1:
            raise DatasheetError(f"{where}: the core is off at {row['probe_temp']:g} C and {row['supply']:g} V")
    curves = {}
    for vdd in supplies_v:
        curve = []
        for temp in temps_c:
            near = [row for row in rows if abs(row["probe_temp"] - temp) < TEMP_MATCH_C
                    and abs(row["supply"] - vdd) < SUPPLY_MATCH_V]
            if not near:
                raise DatasheetError(f"{where}: no swept point at {temp:g} C and {vdd:g} V")
            curve.append(near[0]["vtemp"])
        curves[vdd] = curve
    return curves


def trim_errors(temps_c, vtemp_v):
    """Error in C of each reading against 5 mV/K times absolute temperature."""
    if len(temps_c) != len(vtemp_v) or not temps_c:
        raise DatasheetError(f"{len(temps_c)} temperatures against {len(vtemp_v)} readings")
    gain = settings.GAIN_V_PER_K
    return [(volts - gain * (temp + settings.KELVIN)) / gain for temp, volts in zip(temps_c, vtemp_v)]


def worst_error(errors):
    """The signed error of largest magnitude; the first wins a tie."""
    if not errors:
        raise DatasheetError("no errors to pick from")
    return max(errors, key=abs)


def crossover(freqs_hz, gain_db, phase_deg):
    """(crossover frequency, phase margin) of a loop, the margin against the phase at the lowest frequency."""
    if not len(freqs_hz) == len(gain_db) == len(phase_deg) or len(freqs_hz) < 2:
        raise DatasheetError("loop curves of unequal or too short length")
    for index in range(1, len(freqs_hz)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            log_f = (1 - share) * math.log10(freqs_hz[index - 1]) + share * math.log10(freqs_hz[index])
            phase = (1 - share) * phase_deg[index - 1] + share * phase_deg[index]
            return 10 ** log_f, 180 + phase - phase_deg[0]
    raise DatasheetError("the loop gain never falls through 0 dB")


def insert_before(deck, lines, mark, where):
    """The deck with lines added just before its one line that reads mark."""
    text = deck.splitlines()
    marks = [index for index, line in enumerate(text) if line.strip().lower() == mark]
    if len(marks) != 1:
        raise DatasheetError(f"{where} has {len(marks)} {mark} lines, not one")
    return "\n".join(text[:marks[0]] + list(lines) + text[marks[0]:]) + "\n"


def insert_before_endc(deck, lines, where):
    """The deck with lines added at the end of its one control block."""
    return insert_before(deck, lines, ".endc", where)


def insert_before_control(deck, lines, where):
    return insert_before(deck, lines, ".control", where)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make datasheet")
    return path.read_text(errors="replace")


# Trim runs

def sweep_labels():
    labels = [f"{vdd:g}v" for vdd in settings.SWEEP_SUPPLIES_V if vdd != settings.TRIM_VDD_V]
    for vdd in settings.SWEEP_SUPPLIES_V:
        labels += [f"{vdd:g}v_{'hot' if step > 0 else 'cold'}" for _, _, step in settings.SWEEP_RANGES_C]
    return labels


def trim_run(folder):
    """Code, printed figures and the trimmed code's curves of one trim run folder."""
    log = folder / "command.log"
    text = read_text(log)
    figures = printed_figures(text, log, ("code", "error_after_c", "error_hot_c", "saturated"))
    code = int(figures["code"])
    rows = []
    for label in sweep_labels():
        table = folder / f"sweep_code{code}_{label}.txt"
        rows += parse_table(read_text(table), SWEEP_COLUMNS, table)
    curves = sweep_curves(rows, settings.SWEEP_TEMPS_C, settings.SWEEP_SUPPLIES_V, folder)
    errors = {vdd: trim_errors(settings.SWEEP_TEMPS_C, curve) for vdd, curve in curves.items()}

    # Hold the curves to the figures that the run printed
    worst = abs(worst_error([error for curve in errors.values() for error in curve]))
    hot = errors[settings.HOT_VDD_V][settings.SWEEP_TEMPS_C.index(settings.HOT_TEMP_C)]
    if abs(worst - figures["error_after_c"]) > 1e-3 or abs(hot - figures["error_hot_c"]) > 1e-3:
        raise DatasheetError(f"{folder}: the sweep tables give {worst:.4f} C worst and {hot:.4f} C hot, the log"
                             f" {figures['error_after_c']:.4f} C and {figures['error_hot_c']:.4f} C")
    return {**figures, "code": code, "curves": curves, "errors": errors, "worst": worst}


def read_trim(runs, samples):
    results = {}
    for corner in CORNERS:
        folders = [runs / corner] + [runs / f"{corner}_sample_{sample}" for sample in range(1, samples + 1)]
        results[corner] = [trim_run(folder) for folder in folders]
        worst = max(run["worst"] for run in results[corner][1:])
        report(f"trim {corner}: {samples} samples, worst {worst:.2f} C after trim,"
               f" codes {min(run['code'] for run in results[corner][1:])} to"
               f" {max(run['code'] for run in results[corner][1:])}")
    return results


# Reruns with waveforms

def spiceinit(folder):
    """A .spiceinit like signoff's, with every compiled model of the kit."""
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set")
    osdi = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not osdi:
        raise DatasheetError("no .osdi files under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             *[f"osdi {path}" for path in osdi], "optran 1 0 1 20n 150u 0"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def rerun_lines(bench):
    """Deck lines (before .control, before .endc) that write a bench's curves to wave.txt."""
    if bench == "wake":
        return [], ["wrdata wave.txt v(vtemp)"]
    if bench == "startup":
        return [".save v(vdd) v(en) v(pd)"], ["wrdata wave.txt v(vtemp) v(vdd) v(en) v(pd) v(xdut.va) v(xdut.vq2)"]
    if bench in ("core_loop", "buffer_loop"):
        return [], ["wrdata wave.txt loop_db loop_deg"]
    raise DatasheetError(f"no rerun for bench {bench}")


WAVE_NAMES = {"wake": ("vtemp",), "startup": ("vtemp", "vdd", "en", "pd", "va", "vq2"),
              "core_loop": ("loop_db", "loop_deg"), "buffer_loop": ("loop_db", "loop_deg")}


def rerun(source, target, bench, init, reuse=False):
    """Rerun one run's own deck in a copy with wrdata lines, and check that it prints its figure again."""
    deck = source / "run.sp"
    original = printed_figures(read_text(source / "run.log"), source / "run.log", (RERUN_FIGURES[bench][0],))
    log = target / "run.log"
    if reuse and (target / "wave.txt").is_file():
        report(f"reusing {target}")
        output = read_text(log)
    else:
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        shutil.copy(source / "cells.spice", target / "cells.spice")
        before_control, before_endc = rerun_lines(bench)
        text = insert_before_control(read_text(deck), before_control, deck) if before_control else read_text(deck)
        (target / "run.sp").write_text(insert_before_endc(text, before_endc, deck))

        report(f"ngspice {bench} at {target.name}")
        done = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=target, capture_output=True,
                              text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
        output = log.read_text(errors="replace") if log.is_file() else done.stdout + done.stderr
        if done.returncode != 0:
            raise DatasheetError(f"ngspice exited with {done.returncode} in {target}; see {log}")
    errors = [line.strip()[:120] for line in output.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise DatasheetError(f"ngspice reported {errors[0]!r} in {target}; see {log}")
    name, tolerance = RERUN_FIGURES[bench]
    again = printed_figures(output, log, (name,))
    if abs(again[name] - original[name]) > tolerance:
        raise DatasheetError(f"{target}: the rerun prints {name} = {again[name]:g} against {original[name]:g}")
    rows = parse_table(read_text(target / "wave.txt"), WAVE_NAMES[bench], target / "wave.txt")
    return {"figure": again[name], "rows": rows}


def run_reruns(runs, work, jobs, reuse=False):
    jobs_list = [(bench, corner) for bench in RERUN_FIGURES for corner in CORNERS]
    for bench, corner in jobs_list:
        if not (runs / bench / corner / "run.sp").is_file():
            raise DatasheetError(f"{runs / bench / corner / 'run.sp'} is missing; run make datasheet")
    init = spiceinit(work.resolve() / "spiceinit")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(rerun, runs / key[0] / key[1], work / f"{key[0]}_{key[1]}", key[0], init, reuse)
                   for key in jobs_list}
        return {key: future.result() for key, future in futures.items()}


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing; install it with python3 -m pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 0.9})
    return plt


def save(figure, path, about):
    """Write a PNG whose text chunks name its generator and its runs."""
    from PIL import Image, PngImagePlugin

    note = f"Generated by {GENERATOR} (make datasheet) from {about}. Regenerate it; do not edit."
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)

    # Reduce to a palette of 128 colours, which keeps every PNG well under 100 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", GENERATOR)
    text.add_text("Comment", note)
    image.save(path, pnginfo=text, optimize=True)
    size = path.stat().st_size
    report(f"wrote {path} ({size // 1024} kB)")
    if size > 100 * 1024:
        raise DatasheetError(f"{path} is {size // 1024} kB, over 100 kB")


def plot_trim(plt, trim, out, samples):
    temps = settings.SWEEP_TEMPS_C
    ideal = [settings.GAIN_V_PER_K * (temp + settings.KELVIN) for temp in temps]

    # Plot VTEMP over temperature at 3.3 V
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.plot(temps, ideal, "k--", lw=1.2, label="5 mV/K x T")
    for corner in CORNERS:
        for index, run in enumerate(trim[corner][1:]):
            axes.plot(temps, run["curves"][settings.TRIM_VDD_V], color=CORNER_COLOURS[corner], alpha=0.6,
                      label=corner if index == 0 else None)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VTEMP (V)")
    axes.set_title(f"VTEMP after trim at 3.3 V, {samples} mismatch samples a corner")
    axes.legend()
    figure.tight_layout()
    save(figure, out / "datasheet_vtemp.png", f"signoff sim trim, {samples} samples at each corner")
    plt.close(figure)

    # Plot the error after trim of every sample at every supply
    figure, panels = plt.subplots(1, 3, figsize=(9.6, 3.6), sharey=True)
    styles = {3.0: ":", 3.3: "-", 3.6: "--"}
    for axes, corner in zip(panels, CORNERS):
        for run in trim[corner][1:]:
            for vdd, errors in run["errors"].items():
                axes.plot(temps, errors, styles[vdd], color=CORNER_COLOURS[corner], alpha=0.5, lw=0.7)
        for limit, style in ((ERROR_LIMIT_C, "k-"), (ERROR_STRETCH_C, "k:")):
            axes.plot([temps[0], temps[-1]], [limit, limit], style, lw=1)
            axes.plot([temps[0], temps[-1]], [-limit, -limit], style, lw=1)
        worst = max(run["worst"] for run in trim[corner][1:])
        axes.set_title(f"{corner}, worst {worst:.2f} C")
        axes.set_xlabel("Temperature (C)")
    panels[0].set_ylabel("Error after trim (C)")
    for vdd, style in styles.items():
        panels[-1].plot([], [], style, color="grey", label=f"{vdd:g} V")
    panels[-1].legend(loc="lower right")
    figure.suptitle(f"Error after trim at 27 C, {samples} mismatch samples, limit 3 C (solid), stretch 2 C (dotted)")
    figure.tight_layout()
    save(figure, out / "datasheet_error.png", f"signoff sim trim, {samples} samples at each corner")
    plt.close(figure)


def plot_wake(plt, waves, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9.6, 3.6))
    for corner in CORNERS:
        result = waves[("wake", corner)]
        rows = [row for row in result["rows"] if row["scale"] >= EN_EDGE_S - 2e-6]
        times = [(row["scale"] - EN_EDGE_S) * 1e6 for row in rows]
        vtemp = [row["vtemp"] for row in rows]
        final = result["rows"][-1]["vtemp"]
        label = f"{corner}, {result['figure']:.1f} us"
        left.plot(times, vtemp, color=CORNER_COLOURS[corner], label=label)
        right.semilogy(times, [max(abs(volts - final), 1e-7) * 1e3 for volts in vtemp], color=CORNER_COLOURS[corner])
        right.axvline(result["figure"], color=CORNER_COLOURS[corner], ls=":", lw=1)
    right.axhline(WAKE_BAND_V * 1e3, color="k", lw=1)
    left.set_xlabel("Time after en (us)")
    left.set_ylabel("VTEMP (V)")
    left.legend(title="corner, wake-up")
    right.set_xlabel("Time after en (us)")
    right.set_ylabel("|VTEMP - final| (mV)")
    right.set_ylim(1e-3, 3e3)
    right.set_title("Settling into 1.25 mV (line), limit 50 us")
    left.set_title("Wake-up from en at 10 us")
    figure.tight_layout()
    save(figure, out / "datasheet_wake.png", "the wake bench at each corner, rerun with wrdata")
    plt.close(figure)


def plot_startup(plt, waves, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8.0, 5.0), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        result = waves[("startup", corner)]
        times = [row["scale"] * 1e6 for row in result["rows"]]
        upper.plot(times, [row["vtemp"] for row in result["rows"]], color=CORNER_COLOURS[corner],
                   label=f"{corner}, settled {result['figure']:.1f} us after the ramp")
    typical = waves[("startup", "typical")]["rows"]
    times = [row["scale"] * 1e6 for row in typical]
    for name, colour in (("vdd", "k"), ("en", "tab:purple"), ("pd", "tab:orange")):
        lower.plot(times, [row[name] for row in typical], color=colour, label=name)
    upper.set_ylabel("VTEMP (V)")
    upper.legend(loc="lower right")
    upper.set_title("Start-up on a 10 us supply ramp, then pd and en steps")
    lower.set_ylabel("Typical corner (V)")
    lower.set_xlabel("Time (us)")
    lower.legend(loc="lower left", ncol=3)
    figure.tight_layout()
    save(figure, out / "datasheet_startup.png", "the startup bench at each corner, rerun with wrdata")
    plt.close(figure)


def plot_loops(plt, waves, out):
    figure, panels = plt.subplots(2, 2, figsize=(9.6, 5.6), sharex=True)
    for column, (bench, title) in enumerate((("core_loop", "Core loop, cut at pg"),
                                             ("buffer_loop", "Buffer loop with the ADC load"))):
        gain_axes, phase_axes = panels[0][column], panels[1][column]
        for corner in CORNERS:
            rows = waves[(bench, corner)]["rows"]
            freqs = [row["scale"] for row in rows]
            gain = [row["loop_db"] for row in rows]
            phase = [row["loop_deg"] - rows[0]["loop_deg"] for row in rows]
            frequency, margin = crossover(freqs, gain, [row["loop_deg"] for row in rows])
            if abs(margin - waves[(bench, corner)]["figure"]) > 0.05:
                raise DatasheetError(f"{bench} at {corner}: the curve gives {margin:.2f} degrees of margin, the"
                                     f" bench {waves[(bench, corner)]['figure']:.2f}")
            colour = CORNER_COLOURS[corner]
            gain_axes.semilogx(freqs, gain, color=colour, label=f"{corner}, {margin:.1f} deg at {frequency / 1e3:.0f} kHz")
            phase_axes.semilogx(freqs, phase, color=colour)
            phase_axes.plot([frequency], [margin - 180], "o", color=colour, ms=3)
        gain_axes.axhline(0, color="k", lw=0.8)
        phase_axes.axhline(-180, color="k", lw=0.8)
        phase_axes.axhline(-125, color="k", ls=":", lw=0.8)
        gain_axes.set_title(title)
        gain_axes.set_ylabel("Loop gain (dB)")
        gain_axes.legend(title="phase margin", loc="lower left")
        phase_axes.set_ylabel("Phase from 1 mHz (deg)")
        phase_axes.set_xlabel("Frequency (Hz)")
        phase_axes.set_ylim(-270, 30)
    figure.suptitle("Loop gain and phase, limit 55 degrees of margin (dotted)")
    figure.tight_layout()
    save(figure, out / "datasheet_loops.png", "the core_loop and buffer_loop benches at each corner, rerun with wrdata")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim runs")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="plot again from the reruns already in RUNS/waves")
    arguments = parser.parse_args()

    try:
        plt = pyplot()

        # Read the trim runs
        report(f"reading the trim runs in {arguments.runs / 'trim'}")
        trim = read_trim(arguments.runs / "trim" / "spec" / "trim", arguments.samples)

        # Rerun the transient and loop decks with their curves written out
        report(f"rerunning the wake, startup and loop decks on {arguments.jobs} cores")
        waves = run_reruns(arguments.runs / "dynamics" / "spec", arguments.runs / "waves", arguments.jobs,
                           arguments.reuse)

        # Draw
        arguments.out.mkdir(parents=True, exist_ok=True)
        plot_trim(plt, trim, arguments.out, arguments.samples)
        plot_wake(plt, waves, arguments.out)
        plot_startup(plt, waves, arguments.out)
        plot_loops(plt, waves, arguments.out)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    report("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
