"""Tests of the npn array's leakage-balance bench."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/npn_array_balance.py"
sys.path.insert(0, str(ROOT / "benches"))

from npn_array_balance import deck, dvbe_per_k  # noqa: E402

# Stands in for ngspice: dVBE/T falls by 0.5 uV/K with the 224 balance units, as a function of their count
FAKE_NGSPICE = """#!/usr/bin/env python3
import pathlib, sys
deck = pathlib.Path(sys.argv[-1]).read_text()
netlist = [line.split()[1] for line in deck.splitlines() if line.startswith(".include") and "header" not in line][0]
balance = pathlib.Path(netlist).read_text().count(" va va va vss ")
print(f"dvbe_per_k_uv = {186.9 - 0.5 * balance / 224:.6e}")
sys.exit(int("{code}"))
"""


def array_netlist(balance=224):
    units = ["va va vss vss"] * 32 + ["vq2 vq2 vss vss"] * 256 + ["va va va vss"] * balance + ["vss vss vss vss"] * 16
    lines = [f"X{index} {nodes} npn13g2 nx=1" for index, nodes in enumerate(units)]
    return "\n".join(["* ptat_npn_array, extracted by Magic", ".subckt ptat_npn_array va vq2 vss", *lines,
                      "Cw0 va vss 4.8e-13", ".ends ptat_npn_array", ""])


def run_bench(tmp_path, netlist_text, code=0, environment=True):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("{code}", str(code)))
    fake.chmod(0o755)
    (tmp_path / "header.spice").write_text("* header\n.temp 125\n")
    (tmp_path / "cells.spice").write_text(netlist_text)
    env = dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    if environment:
        env.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                   SIGNOFF_DIR=str(tmp_path))
    else:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            env.pop(name, None)
    done = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True, env=env, cwd=ROOT)
    print(done.stdout, done.stderr)
    return done


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_reads_the_one_figure():
    print("the figure is read from a log with other lines around it")
    assert dvbe_per_k("va_v = 4.3e-01\ndvbe_per_k_uv = 1.8638e+02\nNote: done\n") == pytest.approx(186.38)


@pytest.mark.parametrize("log", ["va_v = 0.43\n", "diodes off their operating point; no figure\n",
                                 "dvbe_per_k_uv = 186.4\ndvbe_per_k_uv = 186.5\n", "dvbe_per_k_uv = nan\n",
                                 "dvbe_per_k_uv = -186.4\n"])
def test_missing_or_garbled_figure_fails(log):
    print(f"log {log!r} gives no figure")
    with pytest.raises(ValueError):
        dvbe_per_k(log)


def test_deck_includes_header_and_netlist_after_the_title():
    print("the title stays the first line, the header and the netlist follow it")
    text = deck("/run/header.spice", "balanced.spice", "* title\nxdut va vq2 vss ptat_npn_array\n.end\n")
    assert text.splitlines() == ["* title", ".include /run/header.spice", ".include balanced.spice",
                                 "xdut va vq2 vss ptat_npn_array", ".end"]


def test_correction_is_the_unbalanced_minus_the_balanced_figure(tmp_path):
    print("the balanced run carries 224 balance units, the unbalanced none")
    done = run_bench(tmp_path, array_netlist())
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["dvbe_balanced_uv"] == pytest.approx(186.4)
    assert found["dvbe_unbalanced_uv"] == pytest.approx(186.9)
    assert found["balance_correction_uv"] == pytest.approx(0.5)
    assert (tmp_path / "balanced.spice").read_text().count(" va va va vss ") == 224
    assert " va va va vss " not in (tmp_path / "unbalanced.spice").read_text()


def test_failed_simulation_fails(tmp_path):
    print("ngspice stopping with an error stops the bench")
    done = run_bench(tmp_path, array_netlist(), code=1)
    assert done.returncode != 0 and "ngspice stopped" in done.stderr
    assert "balance_correction_uv" not in done.stdout


def test_array_without_its_balance_units_fails(tmp_path):
    print("a netlist that has lost its balance units stops the bench before any run")
    done = run_bench(tmp_path, array_netlist(balance=0))
    assert done.returncode != 0 and "224 balance on va" in done.stderr
    assert not (tmp_path / "balanced.sp").exists()


def test_garbled_netlist_fails(tmp_path):
    print("a netlist without a subcircuit stops the bench")
    done = run_bench(tmp_path, "not a netlist\n")
    assert done.returncode != 0 and "no subcircuit" in done.stderr


def test_runs_only_through_signoff(tmp_path):
    print("without the run's header, netlist and folder the bench stops")
    done = run_bench(tmp_path, array_netlist(), environment=False)
    assert done.returncode != 0 and "SIGNOFF_HEADER" in done.stderr
