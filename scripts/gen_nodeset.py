#!/usr/bin/env python3
"""Operating-point guesses for every net of the macro."""

import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from derating_trim.settings import NODESET_DROPPED  # noqa: E402

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

CORNERS = {
    "typical": ("tt", "typ", 27, 3.3),
    "slow_cold": ("ss", "wcs", -40, 3.0),
    "fast_hot": ("ff", "bcs", 125, 3.6),
    "trim_slow": ("ss", "wcs", 27, 3.3),
    "trim_fast": ("ff", "bcs", 27, 3.3),
    # crossings, outside CI
    "ss_hot_low": ("ss", "wcs", 125, 3.0),
    "ff_hot_low": ("ff", "bcs", 125, 3.0),
    "ss_cold_high": ("ss", "wcs", -40, 3.6),
    "ff_cold_high": ("ff", "bcs", -40, 3.6),
    "ff_passives_wcs": ("ff", "wcs", 27, 3.3),
    "ss_passives_bcs": ("ss", "bcs", 27, 3.3),
}
SKIP = {"vdd", "vss", "en", "pd", "vsup_src", "en_src", "pd_src"}


def leaf_netlists():
    """The netlist of every leaf as signoff simulates it: extracted where the configuration gives a layout."""
    config = tomllib.loads((ROOT / "signoff/derating_thermometer.toml").read_text())
    drawn = {cell["name"]: cell.get("extracted", f"build/extracted/{cell['name']}.spice")
             for cell in config.get("cell", []) if cell.get("layout")}
    paths = []
    for leaf in config["library"]["cells"]:
        path = ROOT / drawn.get(leaf, f"build/xschem/{leaf}.spice")
        if not path.is_file():
            sys.exit(f"{path} is missing; run make netlists and make extracted")
        paths.append(path)
    return paths


def deck(raw, corner):
    process, passives, temp, vdd = CORNERS[corner]
    libs = [("cornerMOShv.lib", f"mos_{process}"), ("cornerRES.lib", f"res_{passives}"),
            ("cornerCAP.lib", f"cap_{passives}"), ("cornerHBT.lib", f"hbt_{passives}")]
    # start from rest with uic and ramp the supply, because an operating point at rest is itself hard to find
    fixture = (ROOT / "benches/macro_fixture.spice").read_text().replace(".include nodeset.spice", "")
    fixture += "vsup vsup_src 0 dc 0 pwl(0 0 10u {vdd})\n"
    lines = ["nodeset source run"]
    lines += [f".lib {MODELS}/{name} {section}" for name, section in libs]
    lines += [f".include {path}" for path in leaf_netlists()]
    lines += [f".include {ROOT}/cells/ptat_core.spice", f".include {ROOT}/cells/derating_thermometer.spice"]
    lines += ["xdut vdd vss en pd trim5 trim4 trim3 trim2 trim1 trim0 vtemp derating_thermometer"]
    lines += [re.sub(r"\.include (\S+)", lambda m: f".include {ROOT}/benches/{m[1]}", fixture)]
    lines += [(ROOT / "benches/code_mid.spice").read_text()]
    lines += [f".param vdd={vdd}", f".temp {temp}", ".options reltol=1e-4 method=gear gminsteps=0",
              "ven en_src 0 dc 0 pwl(0 0 10u {vdd})", "vpd pd_src 0 dc 0",
              ".control", "set num_threads=1", "tran 0.1u 200u 199u 20n uic", "set filetype=ascii", f"write {raw}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def last_point(raw):
    text = raw.read_text()
    count = int(re.search(r"No. Variables:\s*(\d+)", text)[1])
    header, values = text.split("Values:", 1)
    names = re.findall(r"^\t\d+\t(\S+)\t(\S+)", header.split("Variables:", 1)[1], re.M)
    if len(names) != count:
        sys.exit(f"raw file lists {len(names)} of {count} variables")
    last = values.split()[-count:]
    return {re.sub(r"^v\((.*)\)$", r"\1", name): float(value)
            for (name, kind), value in zip(names, last) if kind == "voltage"}


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else ""
    if corner not in CORNERS:
        sys.exit(f"usage: gen_nodeset.py {{{'|'.join(CORNERS)}}}")
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "run.sp").write_text(deck(folder / "run.raw", corner))
        (folder / ".spiceinit").write_text(
            (pathlib.Path(subprocess.os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
        print(f"running the power-up transient at {corner}", file=sys.stderr)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env={**subprocess.os.environ, "PDK": "ihp-sg13g2"})
        if done.returncode or not (folder / "run.raw").exists():
            sys.exit("ngspice failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])
        volts = last_point(folder / "run.raw")

    # keep plain nets of xdut, which .nodeset can name
    # The inner nets of the drawn string and npn array are left out, as the trim's decks leave them out.
    # They follow their pins, and each nodeset entry costs ngspice a pass over its matrix row at every
    # operating point, which made each of trim_range's operating points four times slower once the
    # string was drawn.
    dropped = re.compile(NODESET_DROPPED)
    nets = {name: value for name, value in volts.items()
            if name.startswith("xdut.") and "#" not in name and not dropped.fullmatch(name)}
    expected = 0.005 * (CORNERS[corner][2] + 273.15)
    if abs(volts["vtemp"] - expected) > 0.05 * expected or len(nets) < 100:
        sys.exit(f"the macro did not start: vtemp {volts['vtemp']:.4f} V, {len(nets)} nets")
    out = [f"* Operating-point guesses for xdut at {corner}, generated by scripts/gen_nodeset.py",
           "* taken from the end of a 200 us power-up transient, code 32", ""]
    row = ".nodeset"
    for name, value in sorted(nets.items()):
        item = f" v({name})={value:.5g}"
        if len(row) + len(item) > 160:
            out.append(row)
            row = "+"
        row += item
    out.append(row)
    print("\n".join(out))


if __name__ == "__main__":
    main()
