#!/usr/bin/env python3
# Leakage balance of the npn array

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from npn_array_netlist import check_units, drop_shorted  # noqa: E402

FIXTURE = ROOT / "benches/npn_array_dvbe.sp"
REQUIRED = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
FIGURE = re.compile(r"^dvbe_per_k_uv\s*=\s*(\S+)\s*$", re.MULTILINE)


def report(text):
    print(f"npn_array_balance: {text}", file=sys.stderr, flush=True)


def deck(header, netlist, fixture):
    """The fixture's deck with the run's header and one netlist included after its title."""
    title, _, body = fixture.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def dvbe_per_k(log):
    """The one dVBE/T figure that the fixture prints, in uV/K."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ValueError(f"the deck printed dvbe_per_k_uv {len(found)} times, not once")
    value = float(found[0])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"dvbe_per_k_uv is {found[0]}")
    return value


def simulate(folder, name, header, netlist_lines):
    netlist = folder / f"{name}.spice"
    netlist.write_text("\n".join(netlist_lines) + "\n")
    (folder / f"{name}.sp").write_text(deck(header, netlist.name, FIXTURE.read_text()))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ValueError(f"ngspice stopped with code {done.returncode} on {name}.sp")
    value = dvbe_per_k(done.stdout)
    report(f"{name}: {value:.4f} uV/K")
    return value


def main():
    missing = [name for name in REQUIRED if not os.environ.get(name)]
    if missing:
        sys.exit(f"npn_array_balance: {', '.join(missing)} not set; run it through signoff")
    header, source, folder = (Path(os.environ[name]) for name in REQUIRED)

    # Both netlists come from the filter, so they differ only by the balance units
    try:
        text = source.read_text()
        balanced, _, units = drop_shorted(text, source, keep_balance=True)
        check_units(units)
        unbalanced, _, _ = drop_shorted(text, source)
        with_units = simulate(folder, "balanced", header, balanced)
        without_units = simulate(folder, "unbalanced", header, unbalanced)
    except (OSError, ValueError) as error:
        sys.exit(f"npn_array_balance: {error}")

    # print the figures
    print(f"dvbe_balanced_uv = {with_units:.4f}")
    print(f"dvbe_unbalanced_uv = {without_units:.4f}")
    print(f"balance_correction_uv = {without_units - with_units:.4f}")


if __name__ == "__main__":
    main()
