"""Trim bench settings and the head-scale plumbing."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# Import the package from the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from derating_trim.bench import head_scale  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "xschem" / "gain_string.spice"
RZSPEC = 35e-6
R1_WIDTH = 0.545e-6
R1_HEADS = 8


# SIGNOFF_HEAD_SCALE

@pytest.mark.parametrize("environment, value", [({}, None), ({"SIGNOFF_HEAD_SCALE": ""}, None),
                                                ({"SIGNOFF_HEAD_SCALE": "0.9"}, 0.9),
                                                ({"SIGNOFF_HEAD_SCALE": " 1.1 "}, 1.1)])
def test_head_scale_from_the_environment(environment, value):
    assert head_scale(environment) == value


@pytest.mark.parametrize("text", ["0.9x", "nan", "inf", "-1", "0", "1,1"])
def test_garbled_head_scale_fails(text):
    with pytest.raises(ValueError, match="SIGNOFF_HEAD_SCALE"):
        head_scale({"SIGNOFF_HEAD_SCALE": text})


# Gain string netlist

def netlist_lines():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists")
    return NETLIST.read_text().replace("\n+", " ").splitlines()


def test_gain_string_takes_head_scale_with_default_one():
    header = next(line for line in netlist_lines() if line.startswith(".subckt gain_string "))
    assert header.split()[-1] == "head_scale=1"


def test_every_rppd_scales_its_heads():
    units = [line for line in netlist_lines() if re.match(r"XR(U\d+|1_\d+) ", line)]
    assert len(units) == 831 + 4
    assert all(line.split()[4] == "rppd" and line.endswith(" rzspec='35e-6*head_scale'") for line in units)


def test_macro_passes_head_scale_down():
    text = (ROOT / "cells" / "derating_thermometer.spice").read_text()
    assert re.search(r"^\.subckt derating_thermometer .* head_scale=1$", text, re.M)
    assert re.search(r"^xstring .* gain_string head_scale=\{head_scale\}$", text, re.M)


def r1_ohms(tmp_path, scales):
    """R1 of the gain string at each head scale, from one ngspice operating point with 1 uA in each copy."""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if shutil.which("ngspice") is None or not pdk.is_dir():
        pytest.fail("ngspice or the IHP SG13G2 PDK is missing")
    taps = " ".join(f"t{k}" for k in reversed(range(64)))
    models = pdk / "libs.tech" / "ngspice" / "models"
    lines = ["* R1 against head scale", f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
             f".include {NETLIST}"]
    for index, scale in enumerate(scales):
        lines += [f"i{index} 0 vb{index} dc 1u", f"x{index} vb{index} 0 {taps.replace('t', f'n{index}_')} 0 gain_string"
                  + ("" if scale is None else f" head_scale={scale}")]
    lines += [".control", "op", *(f"print v(vb{index})" for index in range(len(scales))), ".endc", ".end"]
    (tmp_path / "r1.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text((pdk / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", "r1.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "PDK_ROOT": str(pdk.parent), "PDK": "ihp-sg13g2"})
    found = dict(re.findall(r"^v\((vb\d+)\) = (\S+)$", done.stdout, re.M))
    assert done.returncode == 0 and len(found) == len(scales), done.stdout[-2000:] + done.stderr[-2000:]
    return [float(found[f"vb{index}"]) / 1e-6 for index in range(len(scales))]


def test_head_scale_moves_r1_by_its_heads(tmp_path):
    default, nominal, low, high = r1_ohms(tmp_path, [None, 1, 0.9, 1.1])

    # Check that 0.9 to 1.1 moves R1 by a fifth of its eight heads of rzspec/w each
    assert default == pytest.approx(nominal, rel=1e-9)
    assert high - low == pytest.approx(0.2 * R1_HEADS * RZSPEC / R1_WIDTH, rel=0.01)
    assert low < nominal < high
