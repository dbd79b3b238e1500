"""Generated files against their generators."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATED = [
    ("scripts/gen_npn_array.py", "xschem/ptat_npn_array.sch"),
    ("scripts/gen_gain_string.py", "xschem/gain_string.sch"),
    ("scripts/gen_trim_mux.py", "xschem/trim_mux.sch"),
    ("scripts/gen_loop_probes.py", "benches/loop_probes.spice"),
]


@pytest.mark.parametrize("script, output", GENERATED)
def test_committed_file_matches_its_generator(script, output):
    print(f"running {script}")
    done = subprocess.run([sys.executable, str(ROOT / script)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout == (ROOT / output).read_text(), f"{output} is stale; run {script}"


def test_npn_array_has_every_unit_once():
    text = (ROOT / "xschem/ptat_npn_array.sch").read_text()
    names = [line.split("name=")[1].split()[0] for line in text.splitlines() if "npn_unit.sym" in line]
    assert len(names) == len(set(names)) == 512
    assert sum(name.startswith("Q1_") for name in names) == 32
    assert sum(name.startswith("Q2_") for name in names) == 256
    assert sum(name.startswith("QB_") for name in names) == 224


def test_npn_array_pins_by_group():
    text = (ROOT / "xschem/ptat_npn_array.sch").read_text()
    labels = {}
    for line in text.splitlines():
        if line.startswith("C {lab_pin.sym}"):
            words = line.split()
            labels[(int(words[2]), int(words[3]))] = line.split("lab=")[1].rstrip("}")
    pins = {"Q1_": ("va", "va", "vss", "vss"), "Q2_": ("vq2", "vq2", "vss", "vss"), "QB_": ("va", "va", "va", "vss")}
    counted = dict.fromkeys(pins, 0)
    for line in text.splitlines():
        if "npn_unit.sym" in line:
            words = line.split()
            x, y, name = int(words[2]), int(words[3]), line.split("name=")[1].split()[0]
            collector, base, emitter, substrate = (labels[(x + 20, y - 30)], labels[(x - 20, y)],
                                                   labels[(x + 20, y + 30)], labels[(x + 20, y)])
            assert (collector, base, emitter, substrate) == pins[name[:3]], name
            counted[name[:3]] += 1
    print(f"pins checked on {counted}")
    assert counted == {"Q1_": 32, "Q2_": 256, "QB_": 224}


def test_loop_probes_follow_the_levels():
    text = (ROOT / "benches/loop_probes.spice").read_text()
    for name in ("ptat_core_probe", "dt_core_probe", "dt_buffer_probe", "dt_buffer_open"):
        assert f".subckt {name} " in text and f".ends {name}\n" in text
    assert "xamp vdd vss tail o1 pga pb error_amp" in text
    assert text.count("vprobe") == 3
