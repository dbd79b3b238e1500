"""Loop-gain lines of the stability benches against a loop with a known answer"""

import math
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/tian_two_pole.sp"


def inline(path):
    # ngspice takes no .include inside .control, so splice it in as the sign-off tool does
    text = path.read_text()
    return re.sub(r"^\.include (\S+)$", lambda m: (path.parent / m[1]).read_text(), text, flags=re.M)


def run_loop(tmp_path, second_pole_hz):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = inline(CASE).replace("{p2}", str(second_pole_hz)).replace(".param vac=1 iac=0", f".param vac=1 iac=0 p2={second_pole_hz}")
    (tmp_path / "loop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.e]+)$", done.stdout, re.M))
    assert done.returncode == 0 and {"loop_dc_db", "crossover_hz", "pm_deg"} <= figures.keys(), done.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


def expected(second_pole_hz):
    # solve |T| = 1 for T = 1000 / ((1 + jf/1k)(1 + jf/p2)) by bisection
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 1000 / math.hypot(1, middle / 1e3) / math.hypot(1, middle / second_pole_hz)
        low, high = (middle, high) if gain > 1 else (low, middle)
    phase = math.degrees(math.atan(low / 1e3) + math.atan(low / second_pole_hz))
    return low, 180 - phase


@pytest.mark.parametrize("second_pole_hz", [1e6, 2e5])
def test_margin_and_crossover(tmp_path, second_pole_hz):
    print(f"loop with its second pole at {second_pole_hz:g} Hz")
    figures = run_loop(tmp_path, second_pole_hz)
    crossover, margin = expected(second_pole_hz)
    assert figures["loop_dc_db"] == pytest.approx(60, abs=0.1)
    assert figures["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_missing_include_fails(tmp_path):
    deck = CASE.read_text().replace(".include ../../benches/tian_loop.spice", "")
    (tmp_path / "loop.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "pm_deg =" not in done.stdout
