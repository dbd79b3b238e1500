"""Tests of the netlist filter for the extracted gain string."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from gain_string_netlist import chain, check_counts, check_topology, lump_string_capacitance, merge_bodies, read, si  # noqa: E402

SCRIPT = ROOT / "scripts/gain_string_netlist.py"
PORTS = ["vb", "vq2"] + [f"t{k}" for k in reversed(range(64))] + ["vss"]


def node(height):
    if height == 0:
        return "vss"
    return f"t{height - 768}" if height >= 768 else f"net_{height}"


def string_netlist(r1=("11.5u",) * 4, heights=831, dummies=2, swap=None, wrap=False):
    """A drawn string in Magic's form: R1 units from vb to vq2, string units from vss up, dummies on vss."""
    lines = []
    r1_nodes = ["vb"] + [f"r1_{k}" for k in range(1, len(r1))] + ["vq2"]
    for index, length in enumerate(r1):
        lines.append(f"X{len(lines)} {r1_nodes[index]} {r1_nodes[index + 1]} vss rppd l={length} w=0.545u")
    names = {height: node(height) for height in range(heights + 1)}
    if swap:
        first, second = swap
        names[first], names[second] = names[second], names[first]
    for height in range(1, heights + 1):
        lines.append(f"X{len(lines)} {names[height]} {names[height - 1]} vss rppd l=1.33u w=0.545u")
    for _ in range(dummies):
        lines.append(f"X{len(lines)} vss vss vss rppd l=1.33u w=0.545u")
    lines = lines[1::2] + lines[::2]
    head = ".subckt gain_string " + " ".join(PORTS)
    if wrap:
        head = ".subckt gain_string " + " ".join(PORTS[:30]) + "\n+ " + " ".join(PORTS[30:])
    return "\n".join(["* gain_string, extracted by Magic", head, *lines, "C0 t63 vss 2.1e-14",
                      ".ends gain_string", ""])


def run_script(tmp_path, text):
    source = tmp_path / "gain_string.spice"
    output = tmp_path / "out" / "gain_string.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, output


def test_numbers_with_scale():
    print("reading SPICE numbers")
    assert si("1.33u") == pytest.approx(1.33e-6)
    assert si("0.177m") == pytest.approx(1.77e-4)
    assert si("1.15e-05") == pytest.approx(1.15e-5)
    assert si("2Meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        si("1.3x")


def test_writes_head_scale_and_drops_dummies(tmp_path):
    print("filtering a whole drawn string")
    done, output = run_script(tmp_path, string_netlist())
    assert done.returncode == 0
    text = output.read_text()
    rppd = [line for line in text.splitlines() if line.startswith("X")]
    assert len(rppd) == 835
    assert all(line.endswith(" rzspec='35e-6*head_scale'") for line in rppd)
    assert ".subckt gain_string vb vq2 t63" in text and text.count("head_scale=1") == 1
    assert "vss vss vss rppd" not in text
    assert "Cstring0 t63 vss 2.1e-14" in text
    assert "2 rppd dummies" in text


def test_joins_continued_subcircuit_line(tmp_path):
    print("filtering a netlist whose port list runs over two lines")
    done, output = run_script(tmp_path, string_netlist(wrap=True))
    assert done.returncode == 0
    head = [line for line in output.read_text().splitlines() if line.startswith(".subckt")][0]
    assert head.split()[2:] == PORTS + ["head_scale=1"]


@pytest.mark.parametrize("case, args, message", [
    ("split R1", {"r1": ("5.75u",) * 8}, "no unit of the string or R1"),
    ("R1 of five units", {"r1": ("11.5u",) * 5}, "5 R1 units"),
    ("missing unit", {"heights": 830}, "830 string"),
])
def test_wrong_units_fail(tmp_path, case, args, message):
    print(f"a drawn string with a {case} must fail")
    done, output = run_script(tmp_path, string_netlist(**args))
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_shorted_unit_fails(tmp_path):
    print("a string unit shorted by metal is left out as a dummy, and the count fails")
    text = string_netlist().replace(" net_400 net_399 vss", " net_399 net_399 vss")
    done, _ = run_script(tmp_path, text)
    assert done.returncode != 0
    assert "830 string" in done.stderr


def test_tap_on_wrong_unit_fails():
    print("taps t31 and t32 labelled on each other's nodes must fail")
    ports, _, units, _ = read(string_netlist(swap=(799, 800)), "case")
    check_counts(units)
    with pytest.raises(ValueError, match="t32 sits 799 units above vss"):
        check_topology(ports, units)


def test_tap_below_base_fails():
    print("a tap label on the string's lower part must fail")
    ports, _, units, _ = read(string_netlist(swap=(500, 768)), "case")
    with pytest.raises(ValueError, match="t0 sits 500 units"):
        check_topology(ports, units)


def test_r1_ends_swapped_with_string_fails():
    print("R1 ending on a string node must fail")
    text = string_netlist().replace("r1_3 vq2 vss", "r1_3 t10 vss")
    ports, _, units, _ = read(text, "case")
    with pytest.raises(ValueError):
        check_topology(ports, units)


def test_branch_fails():
    print("a string unit bridging two heights must fail")
    text = string_netlist().replace(" net_400 net_399 vss", " net_400 net_300 vss")
    ports, _, units, _ = read(text, "case")
    with pytest.raises(ValueError):
        check_topology(ports, units)


@pytest.mark.parametrize("case, text, message", [
    ("no subcircuit", "X0 a b vss rppd l=1.33u w=0.545u\n", "0 subcircuits"),
    ("no ends", ".subckt gain_string vb vss\nX0 vb vss vss rppd l=1.33u w=0.545u\n", "no .ends"),
    ("no width", ".subckt gain_string vb vss\nX0 vb vss vss rppd l=1.33u\n.ends\n", "no w or l"),
    ("garbled length", ".subckt gain_string vb vss\nX0 vb vss vss rppd l=1.3x3u w=0.545u\n.ends\n", "not a number"),
    ("two-node rppd", ".subckt gain_string vb vss\nX0 vb vss rppd l=1.33u w=0.545u\n.ends\n", "not 3"),
])
def test_garbled_netlists_fail(tmp_path, case, text, message):
    print(f"a netlist with {case} must fail")
    done, _ = run_script(tmp_path, text)
    assert done.returncode != 0
    assert message in done.stderr


def test_missing_netlist_fails(tmp_path):
    print("a missing extraction must fail")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr


BODY_LINES = """X0 a b vss rppd l=1.33u w=0.545u
X1 b c vss rppd l=1.33u w=0.545u
C0 body0 a 1e-17
C1 body0 b 2e-17
C2 body0 vss 1e-16
C3 body1 b 1e-17
C4 body1 c 1.5e-17
C5 body1 body0 3e-17
C6 bodyd vss 1e-16
C7 bodyd body1 3e-17
C8 a vss 5e-17
Rfloat0 body0 0 1e15
Rfloat1 body1 0 1e15
Rfloat2 bodyd 0 1e15""".splitlines()
BODY_RESISTORS = [("X0", "a", "b"), ("X1", "b", "c"), ("X2", "vss", "vss")]


def test_body_nets_join_a_head_of_their_own_resistor():
    print("merging two unit bodies and a dummy body")
    lines, merged, dropped = merge_bodies(["a", "c", "vss"], BODY_LINES, BODY_RESISTORS)
    caps = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("C")}
    assert merged == 3
    assert caps == {"C0": ["b", "a"], "C2": ["b", "vss"], "C3": ["c", "b"], "C5": ["c", "b"], "C7": ["vss", "c"],
                    "C8": ["a", "vss"]}
    assert not any(line.startswith("R") for line in lines)
    assert dropped == pytest.approx(2e-17 + 1.5e-17 + 1e-16)


def test_tie_from_body_to_device_net_fails():
    print("a resistor from a body net to a device net must fail")
    with pytest.raises(ValueError, match="joins a body net"):
        merge_bodies(["a", "c", "vss"], BODY_LINES + ["Rbad body0 a 1e3"], BODY_RESISTORS)


def test_string_capacitance_lumps_to_taps_and_sections():
    print("lumping string couplings to vss at the taps and every 64 units")
    ports, kept, units, _ = read(string_netlist(), "case")
    end = kept.index(".ends gain_string")
    extra = ["C1 net_10 net_500 2e-16", "C2 t5 vss 3e-17", "C3 t5 vb 4e-18", "C4 net_740 t63 1e-17"]
    kept = kept[:end] + extra + kept[end:]
    kept = kept[:end] + ["C5 net_100 vq2 5e-18", "C6 net_120 vq2 1e-18"] + kept[end:]
    lines, count = lump_string_capacitance(kept, chain(units["string"], "vss"))
    caps = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("Cstring") and "x" not in line.split()[0]}
    coupled = {tuple(line.split()[1:3]): float(line.split()[3]) for line in lines if line.startswith("Cstringx")}
    assert count == 7
    assert caps == pytest.approx({"net_64": 2e-16, "net_512": 2e-16, "t5": 3e-17, "t0": 1e-17, "t63": 2.1e-14 + 1e-17})
    assert coupled == pytest.approx({("t5", "vb"): 4e-18, ("net_128", "vq2"): 6e-18})
    assert not any(line.startswith(("C1 ", "C3 ", "C5 ")) for line in lines)
    assert lines[-1] == ".ends gain_string"
