#!/usr/bin/env python3
# Gain string ratio, drawn against schematic

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "build/xschem/gain_string.spice"
SCHEMATIC_NAME = "gain_string_schematic"
REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
PORTS = ["vb", "vq2"] + [f"t{k}" for k in reversed(range(64))] + ["vss"]
FIGURE = re.compile(r"^ratio\s*=\s*(\S+)\s*$", re.MULTILINE)

# 2.5 uA down the string from t63, and 2.5 uA through R1 into vq2 held at 0.6 V, as in the core
DECK = """* gain string ratio
.include {header}
.include {netlist}
xdut {ports} {subcircuit}
vground vss 0 0
vhold vq2 0 0.6
istring 0 t63 2.5u
ir1 0 vb 2.5u
.control
op
let ratio = v(t32) / (v(vb) - v(vq2))
set numdgt=10
print ratio
.endc
.end
"""


def report(text):
    print(f"gain_string_ratio: {text}", file=sys.stderr, flush=True)


def renamed(text, old, new):
    """The netlist with subcircuit old renamed new, on its .subckt and .ends lines."""
    pattern = re.compile(rf"^(\.subckt\s+){re.escape(old)}(?=\s)", re.MULTILINE | re.IGNORECASE)
    result, count = pattern.subn(rf"\g<1>{new}", text)
    if count != 1:
        raise ValueError(f"the schematic holds {count} subcircuits {old}, not one")
    return re.sub(rf"^(\.ends\s+){re.escape(old)}\b", rf"\g<1>{new}", result, flags=re.MULTILINE | re.IGNORECASE)


def without_capacitors(text, source):
    """The netlist without its capacitor lines, and how many there were."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError(f"{source}: continuation lines are not expected in an extracted netlist")
    if not any(line.lower().startswith(".subckt gain_string ") for line in lines):
        raise ValueError(f"{source} holds no subcircuit gain_string")
    kept = [line for line in lines if line[:1] not in ("c", "C")]
    return "\n".join(kept) + "\n", len(lines) - len(kept)


def ratio(log):
    """The one tap-32 to R1 ratio that the deck prints."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ValueError(f"the deck printed ratio {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"ratio is {found[0]}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"ratio is {found[0]}")
    return value


def simulate(folder, name, header, netlist, subcircuit):
    deck = DECK.format(header=header, netlist=netlist, ports=" ".join(PORTS), subcircuit=subcircuit)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"ngspice stopped with code {done.returncode} on {name}.sp")
    value = ratio(done.stdout)
    report(f"{name}: {value:.5f}")
    return value


def main():
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        sys.exit(f"gain_string_ratio: {', '.join(missing)} not set; run it through signoff")
    header, drawn_netlist, folder = (Path(os.environ[name]) for name in REQUIRED)

    # Run the deck on the drawn cell and on its renamed schematic
    # The capacitors carry no current at the operating point, and through them the resistor-body nets,
    # which touch nothing else, slow the operating point from about 1 s to 70 s, so they are left out.
    try:
        text, capacitors = without_capacitors(drawn_netlist.read_text(), drawn_netlist)
        report(f"left out {capacitors} capacitors of the drawn netlist")
        (folder / "drawn.spice").write_text(text)
        schematic = folder / "schematic.spice"
        schematic.write_text(renamed(SCHEMATIC.read_text(), "gain_string", SCHEMATIC_NAME))
        drawn = simulate(folder, "drawn", header, "drawn.spice", "gain_string")
        reference = simulate(folder, "schematic", header, schematic.name, SCHEMATIC_NAME)
    except (OSError, ValueError) as error:
        sys.exit(f"gain_string_ratio: {error}")

    # Print the figures
    print(f"tap32_to_r1 = {drawn:.5f}")
    print(f"tap32_to_r1_error_pct = {100.0 * (drawn / reference - 1.0):.5f}")


if __name__ == "__main__":
    main()
