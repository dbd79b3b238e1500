"""Tests of the gain string's ratio bench."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gain_string_ratio  # noqa: E402
from gain_string_ratio import ratio, renamed, without_capacitors  # noqa: E402

# Stands in for ngspice: the ratio is 27 times the string units whose ends differ, over 831
FAKE_NGSPICE = """#!/usr/bin/env python3
import pathlib, sys
deck = pathlib.Path(sys.argv[-1]).read_text()
netlist = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")][1]
units = [line.split() for line in pathlib.Path(netlist).read_text().splitlines() if "l=1.33u" in line]
count = sum(1 for words in units if words[1] != words[2])
if "{mode}" != "silent":
    print(f"ratio = {27.0 * count / 831:.10e}")
sys.exit(1 if "{mode}" == "fail" else 0)
"""


def string_netlist(name="gain_string", units=831, shorted=0, capacitors=True):
    """A gain string of units in series from vss, R1 of four units, and shorted units tied to vss."""
    nodes = ["vss"] + [f"n{k}" for k in range(1, units)] + ["t63"]
    lines = [f"X{k} {nodes[k + 1]} {nodes[k]} vss rppd l=1.33u w=0.545u" for k in range(units)]
    lines += [f"XS{k} vss vss vss rppd l=1.33u w=0.545u" for k in range(shorted)]
    lines += [f"XR{k} r{k} r{k + 1} vss rppd l=11.5u w=0.545u" for k in range(4)]
    if capacitors:
        lines += ["Cw0 n1 vss 1.2e-17", "Cw1 t63 vss 3.4e-17"]
    return "\n".join([f"* {name}", f".subckt {name} vb vq2 t63 t0 vss", *lines, f".ends {name}", ""])


def run_bench(tmp_path, monkeypatch, drawn_text, mode="normal", schematic_units=831):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE.replace("{mode}", mode))
    fake.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(drawn_text)
    schematic = tmp_path / "gain_string.spice"
    schematic.write_text(string_netlist(units=schematic_units, capacitors=False).replace(".ends gain_string", ".ends"))
    monkeypatch.setattr(gain_string_ratio, "SCHEMATIC", schematic)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    gain_string_ratio.main()
    return folder


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


def test_reads_the_one_figure():
    print("the ratio is read from a log with other lines around it")
    assert ratio("Note: no compatibility mode\nratio = 2.7263476529e+01\nNote: done\n") == pytest.approx(27.263476529)


@pytest.mark.parametrize("log", ["Note: done\n", "ratio = 27.2\nratio = 27.3\n", "ratio = nan\n",
                                 "ratio = -27.26\n", "ratio = 0\n", "ratio = garbled\n"])
def test_missing_or_garbled_figure_fails(log):
    print(f"log {log!r} gives no ratio")
    with pytest.raises(ValueError):
        ratio(log)


def test_schematic_is_renamed_on_its_subckt_and_ends_lines():
    print("the schematic's subcircuit takes its own name, instances and ports unchanged")
    text = renamed(".subckt gain_string vb vq2\n+ t0 vss head_scale=1\nXRU1 n1 vss vss rppd\n.ends gain_string\n",
                   "gain_string", "gain_string_schematic")
    assert text.splitlines() == [".subckt gain_string_schematic vb vq2", "+ t0 vss head_scale=1",
                                 "XRU1 n1 vss vss rppd", ".ends gain_string_schematic"]


def test_netlist_without_the_subcircuit_fails():
    print("a schematic or a drawn netlist with no gain_string fails")
    with pytest.raises(ValueError):
        renamed(".subckt other a b\n.ends\n", "gain_string", "gain_string_schematic")
    with pytest.raises(ValueError):
        without_capacitors("not a netlist\n", "cells.spice")


def test_capacitors_are_left_out():
    print("only capacitor lines leave the drawn netlist")
    text, count = without_capacitors(string_netlist(units=3), "cells.spice")
    assert count == 2
    assert "Cw" not in text and text.count("rppd") == 7


def test_one_shorted_unit_gives_its_share(tmp_path, monkeypatch, capsys):
    print("a drawn string with one unit shorted reads 830/831 of the schematic, so -0.1203%")
    folder = run_bench(tmp_path, monkeypatch, string_netlist(units=830, shorted=1))
    found = figures(capsys.readouterr().out)
    assert found["tap32_to_r1"] == pytest.approx(27.0 * 830 / 831, rel=1e-6)
    assert found["tap32_to_r1_error_pct"] == pytest.approx(100.0 * (830 / 831 - 1), abs=1e-4)
    assert "Cw" not in (folder / "drawn.spice").read_text()
    assert ".subckt gain_string_schematic " in (folder / "schematic.spice").read_text()


def test_error_is_drawn_over_schematic(tmp_path, monkeypatch, capsys):
    print("a drawn string longer than the schematic gives a positive error, not a negative one")
    run_bench(tmp_path, monkeypatch, string_netlist(units=831), schematic_units=830)
    found = figures(capsys.readouterr().out)
    assert found["tap32_to_r1"] == pytest.approx(27.0, rel=1e-6)
    assert found["tap32_to_r1_error_pct"] == pytest.approx(100.0 * (831 / 830 - 1), abs=1e-4)


@pytest.mark.parametrize("mode, message", [("fail", "ngspice stopped"), ("silent", "printed ratio 0 times")])
def test_failed_or_silent_simulation_fails(tmp_path, monkeypatch, capsys, mode, message):
    print(f"ngspice in mode {mode} stops the bench before any figure")
    with pytest.raises(SystemExit) as stop:
        run_bench(tmp_path, monkeypatch, string_netlist(), mode=mode)
    assert message in str(stop.value.code)
    assert "tap32_to_r1" not in capsys.readouterr().out


def test_garbled_drawn_netlist_fails(tmp_path, monkeypatch, capsys):
    print("a drawn netlist without the cell stops the bench")
    with pytest.raises(SystemExit) as stop:
        run_bench(tmp_path, monkeypatch, "not a netlist\n")
    assert "no subcircuit gain_string" in str(stop.value.code)


def test_runs_only_through_signoff(monkeypatch):
    print("without the run's header, netlist and folder the bench stops")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        gain_string_ratio.main()
    assert "SIGNOFF_HEADER" in str(stop.value.code)
