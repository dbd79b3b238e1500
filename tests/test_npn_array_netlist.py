"""Tests of the netlist filter for the extracted npn array."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from npn_array_netlist import check_units, drop_shorted  # noqa: E402

SCRIPT = ROOT / "scripts/npn_array_netlist.py"

NETLIST = """* cell, extracted by Magic
.subckt cell va vq2 vss
X0 vq2 vq2 vss vss npn13g2 nx=1
X1 vss vss vss vss npn13g2 nx=1
X2 va va vss vss npn13g2 nx=1
X6 va va va vss npn13g2 nx=1
X3 vdd vdd vdd vdd sg13_hv_pmos ad=34p w=100u l=10u
X4 vss vss vss rppd l=0.177m w=4u
X5 vss va vss rppd l=0.177m w=4u
Cw0 va vss 1.7e-13
.ends cell
"""


def array_netlist(q1=32, q2=256, balance=224, dummies=16):
    """An extracted array in Magic's form, with its kinds of unit interleaved."""
    units = (["va va vss vss"] * q1 + ["vq2 vq2 vss vss"] * q2 + ["va va va vss"] * balance
             + ["vss vss vss vss"] * dummies)
    units = units[1::2] + units[::2]
    lines = [f"X{index} {nodes} npn13g2 nx=1" for index, nodes in enumerate(units)]
    return "\n".join([".subckt ptat_npn_array va vq2 vss", *lines, "Cw0 va vss 4.8e-13", ".ends ptat_npn_array", ""])


def run_script(source, output, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), *options, str(source), str(output)],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def npn_nodes(text):
    return [" ".join(line.split()[1:5]) for line in text.splitlines() if "npn13g2" in line and line[:1] == "X"]


def test_drops_shorted_instances_and_balance_units():
    print("filtering a netlist with three shorted dummies and a balance unit")
    kept, dropped, units = drop_shorted(NETLIST, "case")
    names = [line.split()[0] for line in kept if line[:1] in "XC"]
    assert names == ["X0", "X2", "X5", "Cw0"]
    assert dropped == {"npn13g2": 1, "sg13_hv_pmos": 1, "rppd": 1, "balance": 1}
    assert units == {("diode", "vq2"): 1, ("diode", "va"): 1, ("balance", "va"): 1, ("dummy", "vss"): 1}


def test_keeps_balance_units_when_asked():
    print("with keep_balance the balance unit stays, with selft=0")
    kept, dropped, _ = drop_shorted(NETLIST, "case", keep_balance=True)
    assert "X6 va va va vss npn13g2 nx=1 selft=0" in kept
    assert "balance" not in dropped and dropped["npn13g2"] == 1


def test_full_array_counts():
    print("the drawn array: 32 units on va, 256 on vq2, 224 balance units and 16 dummies")
    kept, dropped, units = drop_shorted(array_netlist(), "array")
    check_units(units)
    nodes = npn_nodes("\n".join(kept))
    assert nodes.count("va va vss vss") == 32 and nodes.count("vq2 vq2 vss vss") == 256 and len(nodes) == 288
    assert dropped == {"npn13g2": 16, "balance": 224}


@pytest.mark.parametrize("counts", [{"q1": 31}, {"q1": 64}, {"q2": 255}, {"balance": 223}, {"balance": 0}])
def test_wrong_unit_counts_fail(counts):
    print(f"an array with {counts} fails the count")
    _, _, units = drop_shorted(array_netlist(**counts), "array")
    with pytest.raises(ValueError, match="the array has 224 balance on va, 32 diode on va, 256 diode on vq2"):
        check_units(units)


def test_swapped_or_stray_unit_fails():
    print("a Q1 unit with its emitter on vq2 or a balance unit on vq2 fails the count")
    for wrong in ("va va vq2 vss", "vq2 vq2 vq2 vss"):
        text = array_netlist().replace("X0 va va vss vss", f"X0 {wrong}", 1)
        assert f"X0 {wrong}" in text
        _, _, units = drop_shorted(text, "array")
        with pytest.raises(ValueError):
            check_units(units)


def test_npn_units_lose_self_heating():
    print("every npn13g2 kept carries selft=0 once, whatever the extraction said")
    text = NETLIST.replace("X2 va va vss vss npn13g2 nx=1", "X2 va va vss vss npn13g2 nx=1 selft=1")
    kept, _, _ = drop_shorted(text, "case")
    npn = [line for line in kept if "npn13g2" in line]
    assert npn == ["X0 vq2 vq2 vss vss npn13g2 nx=1 selft=0", "X2 va va vss vss npn13g2 nx=1 selft=0"]
    assert not any("selft" in line for line in kept if "npn13g2" not in line)


def test_keeps_device_with_one_pin_apart_in_either_place():
    print("a device with one pin off the shared net stays, wherever that pin is")
    for line, written in (("X9 va vss vss vss npn13g2 nx=1", "X9 va vss vss vss npn13g2 nx=1 selft=0"),
                          ("X9 vss vss vss va sg13_lv_nmos w=1u l=1u", "X9 vss vss vss va sg13_lv_nmos w=1u l=1u")):
        kept, dropped, _ = drop_shorted(NETLIST.replace(".ends", line + "\n.ends"), "case")
        assert written in kept and dropped["npn13g2"] == 1


def test_garbled_inputs_fail():
    print("a netlist without .subckt, without .ends, or with an instance without nodes fails")
    with pytest.raises(ValueError):
        drop_shorted(NETLIST.replace(".subckt cell va vq2 vss", ""), "case")
    with pytest.raises(ValueError):
        drop_shorted(NETLIST.replace(".ends cell", ""), "case")
    with pytest.raises(ValueError):
        drop_shorted(NETLIST.replace("X2 va va vss vss npn13g2 nx=1", "X2 npn13g2"), "case")
    with pytest.raises(ValueError):
        drop_shorted(NETLIST + "+ w=1u\n", "case")
    with pytest.raises(ValueError, match="3 nodes"):
        drop_shorted(NETLIST.replace("X2 va va vss vss npn13g2", "X2 va va vss npn13g2"), "case")


def test_missing_file_fails(tmp_path):
    print("a missing extraction stops the script")
    done = run_script(tmp_path / "none.spice", tmp_path / "out.spice")
    assert done.returncode != 0 and "missing" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_file_fails(tmp_path):
    print("a file that is not a netlist stops the script and writes nothing")
    source = tmp_path / "garbled.spice"
    source.write_text("\x00\x01 not a netlist\n")
    done = run_script(source, tmp_path / "out.spice")
    assert done.returncode != 0 and "no subcircuit" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_script_refuses_an_array_without_its_units(tmp_path):
    print("an extraction that has lost balance units stops the script")
    source = tmp_path / "cell.spice"
    source.write_text(array_netlist(balance=200))
    done = run_script(source, tmp_path / "out.spice")
    assert done.returncode != 0 and "found 200 balance on va" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_writes_generated_header(tmp_path):
    print("the written netlist says which script made it and what it left out")
    source = tmp_path / "cell.spice"
    source.write_text(array_netlist())
    done = run_script(source, tmp_path / "out" / "cell.spice")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out" / "cell.spice").read_text()
    assert text.startswith("* Generated by scripts/npn_array_netlist.py")
    assert "* Left out: 16 npn13g2 with every pin on one net, 224 balance units." in text
    assert len(npn_nodes(text)) == 288 and "va va va vss" not in text
    assert "left out 16 npn13g2 with every pin on one net, 224 balance units" in done.stdout


def test_keep_balance_option(tmp_path):
    print("--keep-balance writes the 224 balance units as well")
    source = tmp_path / "cell.spice"
    source.write_text(array_netlist())
    done = run_script(source, tmp_path / "kept.spice", "--keep-balance")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "kept.spice").read_text()
    nodes = npn_nodes(text)
    assert len(nodes) == 512 and nodes.count("va va va vss") == 224
    assert "* Left out: 16 npn13g2 with every pin on one net." in text and "are kept" in text
