"""Layout rule check on small layouts."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/check_layout_rules.py"
spec = importlib.util.spec_from_file_location("check_layout_rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def write_gds(folder, name, boxes):
    """A one-cell GDS with (layer, left, bottom, right, top) boxes in um, drawn in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, left, bottom, right, upper in boxes:
        index = layout.layer(*rules.LAYERS[layer])
        top.shapes(index).insert(db.DBox(left, bottom, right, upper))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"wrote {path.name} with {len(boxes)} boxes")
    return path


def check(path):
    """Violations by rule, printed as the script prints them."""
    name, results = rules.check_cell(path)
    for rule, found in results.items():
        if found:
            print(f"{name}: {rules.describe(rule, found)}")
    return results


def run_script(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done


def nplus(left, bottom, right, top):
    return ("Activ", left, bottom, right, top)


def tie(left, bottom, right, top):
    return [("Activ", left, bottom, right, top), ("pSD", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)]


def flagged(results):
    return {rule for rule, found in results.items() if found}


# measure LU.b along an axis
@pytest.mark.parametrize("reach, fails", [(19.0, False), (21.0, True)])
def test_latchup_reach_along_an_axis(tmp_path, reach, fails):
    path = write_gds(tmp_path, "axis", [nplus(0, 0, 1, 1), *tie(reach, 0, reach + 1, 1)])
    assert flagged(check(path)) == ({"LU.b"} if fails else set())


# measure LU.b off the axes
@pytest.mark.parametrize("angle, reach, fails", [(45, 19.0, False), (45, 21.0, True), (11.25, 19.8, False), (11.25, 20.2, True)])
def test_latchup_reach_off_the_axes(tmp_path, angle, reach, fails):
    right, top = reach * math.cos(math.radians(angle)), reach * math.sin(math.radians(angle))
    path = write_gds(tmp_path, "off_axis", [nplus(right - 0.5, top - 0.5, right, top), *tie(-1, -1, 0, 0)])
    assert flagged(check(path)) == ({"LU.b"} if fails else set())


# flag the far end of a strip
@pytest.mark.parametrize("length, fails", [(19.0, False), (30.0, True)])
def test_latchup_far_end_of_a_strip(tmp_path, length, fails):
    path = write_gds(tmp_path, "strip", [nplus(0, 0, length, 1), *tie(-1, 0, 0, 1)])
    found = check(path)["LU.b"]
    assert len(found) == (1 if fails else 0)
    if fails:
        assert 20.0 < found[0][0].x < 30.0


# draw near and far ties in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_latchup_nearest_tie_counts_in_either_order(tmp_path, order):
    ties = [tie(40, 0, 41, 1), tie(19, 0, 20, 1)][::order]
    path = write_gds(tmp_path, "two_ties", [nplus(0, 0, 1, 1), *ties[0], *ties[1]])
    assert not check(path)["LU.b"]


def test_latchup_ignores_nplus_in_a_well(tmp_path):
    path = write_gds(tmp_path, "in_well", [nplus(0, 0, 1, 1), ("NWell", -1, -1, 2, 2), *tie(60, 0, 61, 1)])
    assert not check(path)["LU.b"]


def test_latchup_tie_in_a_well_does_not_count(tmp_path):
    path = write_gds(tmp_path, "tie_in_well", [nplus(0, 0, 1, 1), *tie(5, 0, 6, 1), ("NWell", 4, -1, 7, 2)])
    assert len(check(path)["LU.b"]) == 1


# space Metal1 beside a wide line
@pytest.mark.parametrize("space, fails", [(0.21, True), (0.23, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_metal1_space_beside_a_wide_line(tmp_path, space, fails, side):
    narrow = (0.5 + space, 0, 0.66 + space, 5) if side == 1 else (-0.16 - space, 0, -space, 5)
    path = write_gds(tmp_path, "metal1", [("Metal1", 0, 0, 0.5, 5), ("Metal1", *narrow)])
    results = check(path)
    assert flagged(results) == ({"M1.e"} if fails else set())
    if fails:
        assert results["M1.e"][0][1] == pytest.approx(space)


def test_metal1_short_run_is_not_flagged(tmp_path):
    path = write_gds(tmp_path, "short_run", [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.71, 2, 0.87, 2.9)])
    assert flagged(check(path)) == set()


def test_metal1_narrow_lines_are_not_wide(tmp_path):
    path = write_gds(tmp_path, "narrow", [("Metal1", 0, 0, 0.3, 5), ("Metal1", 0.5, 0, 0.8, 5)])
    assert flagged(check(path)) == set()


# space Metal2 to Metal5 beside a wide line
@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, fails", [(0.23, True), (0.25, False)])
def test_upper_metal_space_beside_a_wide_line(tmp_path, layer, space, fails):
    path = write_gds(tmp_path, "upper", [(layer, 0, 0, 0.4, 5), (layer, 0.4 + space, 0, 0.6 + space, 5)])
    rule = f"M{layer[-1]}.e"
    assert flagged(check(path)) == ({rule} if fails else set())


# space very wide lines over a long run
@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, fails", [(0.59, True), (0.61, False)])
def test_space_beside_a_very_wide_line(tmp_path, layer, space, fails):
    path = write_gds(tmp_path, "very_wide", [(layer, 0, 0, 10.2, 12), (layer, 10.2 + space, 0, 10.7 + space, 12)])
    rule = "M1.f" if layer == "Metal1" else f"M{layer[-1]}.f"
    assert flagged(check(path)) == ({rule} if fails else set())


# keep the width limits exclusive, as the kit's deck does
def test_line_of_exactly_ten_um_is_not_very_wide(tmp_path):
    path = write_gds(tmp_path, "ten_um", [("Metal1", 0, 0, 10, 12), ("Metal1", 10.59, 0, 11.09, 12)])
    assert flagged(check(path)) == set()


def test_very_wide_line_over_a_short_run(tmp_path):
    path = write_gds(tmp_path, "short_wide", [("Metal1", 0, 0, 10.2, 12), ("Metal1", 10.79, 0, 11.29, 9)])
    assert flagged(check(path)) == set()


@pytest.mark.parametrize("space, run, fails", [(4.9, 60, True), (5.1, 60, False), (4.9, 40, False)])
def test_topmetal2_space_beside_a_wide_line(tmp_path, space, run, fails):
    path = write_gds(tmp_path, "topmetal2", [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 6 + space, 0, 8 + space, run)])
    assert flagged(check(path)) == ({"TM2.bR"} if fails else set())


# report the smallest space first in any order
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("side", [1, -1])
def test_smallest_space_is_reported_in_either_order(tmp_path, order, side):
    neighbours = [("Metal1", 0.71, 0, 0.87, 5), ("Metal1", -0.36, 0, -0.2, 5)][::order]
    mirrored = [(layer, 0.5 - right, bottom, 0.5 - left, top) for layer, left, bottom, right, top in neighbours]
    path = write_gds(tmp_path, "worst", [("Metal1", 0, 0, 0.5, 5), *(neighbours if side == 1 else mirrored)])
    found = check(path)["M1.e"]
    assert len(found) == 2
    assert found[0][1] == pytest.approx(0.2)
    assert found[0][0].x == pytest.approx(-0.1 if side == 1 else 0.6)


# run the script on good and bad files
def test_script_passes_a_clean_layout(tmp_path):
    path = write_gds(tmp_path, "clean", [nplus(0, 0, 1, 1), *tie(3, 0, 4, 1), ("Metal1", 0, 0, 0.5, 5)])
    done = run_script(path)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1].endswith("PASS")
    assert "clean: LU.b 0 violations" in done.stdout


def test_script_fails_on_a_violation(tmp_path):
    path = write_gds(tmp_path, "dirty", [("Metal1", 0, 0, 0.5, 5), ("Metal1", 0.71, 0, 0.87, 5)])
    done = run_script(path)
    assert done.returncode == 1
    assert "dirty: M1.e 1 violation, smallest space 0.210 um at (0.605, 2.500)" in done.stdout


def test_script_fails_on_a_missing_file(tmp_path):
    good = write_gds(tmp_path, "good", [("Metal1", 0, 0, 0.5, 5)])
    done = run_script(good, tmp_path / "missing.gds")
    assert done.returncode == 1
    assert "FAILED" in done.stdout and "good: M1.e 0 violations" in done.stdout


def test_script_fails_on_an_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run_script(path).returncode == 1


@pytest.mark.parametrize("content", [b"this is not a layout\n" * 20, bytes(range(256)) * 4])
def test_script_fails_on_a_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    done = run_script(path)
    assert done.returncode == 1
    assert "FAILED" in done.stdout


def test_script_fails_on_a_truncated_file(tmp_path):
    path = write_gds(tmp_path, "truncated", [("Metal1", 0, 0, 0.5, 5), ("Metal2", 0, 0, 0.5, 5)])
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    assert run_script(path).returncode == 1


def test_script_fails_without_a_top_cell(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 500, 5000))
    path = tmp_path / "other_name.gds"
    layout.write(str(path))
    done = run_script(path)
    assert done.returncode == 1
    assert "2 top cells" in done.stdout


def test_script_fails_on_a_cell_with_no_shapes(tmp_path):
    layout = db.Layout()
    layout.create_cell("blank")
    path = tmp_path / "blank.gds"
    layout.write(str(path))
    assert run_script(path).returncode == 1
