"""Tests of the zero-bias start lines for the idle npn units."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

from gen_npn_off import alter_lines, idle_units  # noqa: E402

SCRIPT = ROOT / "scripts/gen_npn_off.py"

NETLIST = """* array as simulated
.subckt ptat_npn_array va vq2 vss
X0 vq2 vq2 vss vss npn13g2 nx=1 selft=0
X7 va va va vss npn13g2 nx=1 selft=0
X2 va va vss vss npn13g2 nx=1 selft=0
X11 va va va vss npn13g2 nx=1 selft=0
X4 vss va vss rppd l=0.177m w=4u
.ends ptat_npn_array
"""


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_finds_only_units_with_three_pins_on_one_net():
    # Q1 (va va vss) and Q2 (vq2 vq2 vss) units carry current and must be left alone
    assert idle_units(NETLIST, "case") == ["x7", "x11"]


def test_alter_lines_name_each_unit_inside_the_array():
    assert alter_lines(["x7", "x11"]) == ["alter @q.xdut.xcore.xnpn.x7.qnpn13g2[off]=1",
                                          "alter @q.xdut.xcore.xnpn.x11.qnpn13g2[off]=1"]


def test_script_writes_one_line_per_idle_unit(tmp_path):
    source = tmp_path / "array.spice"
    source.write_text(NETLIST)
    done = run_script(source)
    assert done.returncode == 0, done.stderr
    alters = [line for line in done.stdout.splitlines() if line.startswith("alter ")]
    assert alters == alter_lines(["x7", "x11"])
    assert all(line.startswith("*") for line in done.stdout.splitlines() if not line.startswith("alter "))


def test_unit_with_missing_pin_fails():
    with pytest.raises(ValueError, match="X9"):
        idle_units(NETLIST.replace(".ends", "X9 va va npn13g2 nx=1\n.ends"), "case")


def test_netlist_without_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        idle_units("X7 va va va vss npn13g2\n", "case")


def test_netlist_without_npn_fails():
    with pytest.raises(ValueError, match="no npn13g2"):
        idle_units(".subckt a va vss\nX4 vss va vss rppd l=1u w=1u\n.ends a\n", "case")


def test_missing_netlist_fails(tmp_path):
    done = run_script(tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_decks_fail_without_the_start_lines(tmp_path):
    from derating_trim.ngspice import SpiceError, npn_off_file
    from derating_trim import settings
    with pytest.raises(SpiceError, match="make nodesets"):
        npn_off_file(tmp_path)
    made = tmp_path / settings.NPN_OFF
    made.parent.mkdir(parents=True)
    made.write_text("* no idle units\n")
    assert npn_off_file(tmp_path) == made
