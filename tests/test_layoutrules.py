"""Layout rule measurement tests"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ascwd import layoutrules


ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))

import rule_layouts  # noqa: E402


def measured(name, folder):
    """The layout and top cell of one case, read back from the GDS it was written to."""
    return layoutrules.load(rule_layouts.write(name, folder))


def run(*paths):
    return subprocess.run([sys.executable, "-m", "ascwd.layoutrules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True)


def space_on(spaces, layer):
    found = [space for space in spaces if space.layer == layer]
    assert len(found) == 1, f"{layer} is reported {len(found)} times"
    return found[0]


def test_known_distance(tmp_path):
    print("checking that the far corner (13, 6) of an N+ area lies 13 um from its tie, not 10.77 um at the near corner")
    tie = layoutrules.tie_distance(*measured("known_distance", tmp_path))
    assert tie.distance == pytest.approx(13.0, abs=0.01)
    assert tie.location == pytest.approx((13.0, 6.0), abs=0.01)
    assert (tie.n_plus_areas, tie.ties, tie.limit, tie.holds) == (1, 1, 20.0, True)


def test_areas_inside_nwell_are_left_out(tmp_path):
    print("checking that a P+ area and an N+ tap inside NWell change nothing")
    tie = layoutrules.tie_distance(*measured("inside_nwell", tmp_path))
    assert tie.distance == pytest.approx(13.0, abs=0.01)
    assert tie.location == pytest.approx((13.0, 6.0), abs=0.01)
    assert (tie.n_plus_areas, tie.ties) == (1, 1)


@pytest.mark.parametrize("name, far_y", [("far_first", 0.5), ("near_first", 100.5)])
def test_worst_area_in_both_orders(tmp_path, name, far_y):
    print(f"checking that {name} reports the area 8 um from its tie, not the one 5 um from its own")
    tie = layoutrules.tie_distance(*measured(name, tmp_path))
    assert tie.distance == pytest.approx(8.0, abs=0.01)
    assert tie.location == pytest.approx((9.0, far_y), abs=0.01)
    assert tie.n_plus_areas == 2


def test_far_end_breaks_lu_b(tmp_path):
    print("checking that an N+ area whose far end lies 25 um from its tie breaks LU.b, exit 1")
    tie = layoutrules.tie_distance(*measured("lu_broken", tmp_path))
    assert tie.distance == pytest.approx(25.0, abs=0.01)
    assert tie.location == pytest.approx((26.0, 0.5), abs=0.01)
    assert not tie.holds

    done = run(tmp_path / "lu_broken.gds")
    assert done.returncode == 1, done.stdout + done.stderr
    assert "lu_broken breaks LU.b" in done.stdout


@pytest.mark.parametrize("name, layer, limit, holds", [
    ("m1_space", "Metal1", 0.22, True),
    ("m2_space", "Metal2", 0.24, False),
])
def test_known_space(tmp_path, name, layer, limit, holds):
    print(f"checking a 0.23 um gap beside a wide {layer} line against {limit} um")
    spaces = layoutrules.wide_spacing(*measured(name, tmp_path))
    space = space_on(spaces, layer)
    assert space.space == pytest.approx(0.23, abs=1e-6)
    assert space.location == pytest.approx((2.5, 1.115), abs=0.001)
    assert (space.limit, space.holds, space.has_wide_line) == (limit, holds, True)
    assert space.rule == ("M1.e" if layer == "Metal1" else "M2.e")
    if layer == "Metal2":
        assert not space_on(spaces, "Metal1").has_wide_line


@pytest.mark.parametrize("run_length, holds", [(0.8, True), (1.0, True), (1.01, False), (2.0, False)])
def test_parallel_run(run_length, holds):
    print(f"checking a 0.2 um gap beside a wide Metal1 line over a {run_length} um run")
    layout = rule_layouts.wide_beside_line("run", "Metal1", 0.2, run_length)
    space = space_on(layoutrules.wide_spacing(layout, layout.top_cell()), "Metal1")
    assert space.holds == holds
    if holds:
        assert space.space is None and space.has_wide_line
    else:
        assert space.space == pytest.approx(0.2, abs=1e-6)


def test_lines_wider_than_10_um(tmp_path):
    print("checking that two 12 um lines 0.5 um apart break M1.f and not M1.e")
    space = space_on(layoutrules.wide_spacing(*measured("m1_very_wide", tmp_path)), "Metal1")
    assert (space.rule, space.limit, space.holds) == ("M1.f", 0.6, False)
    assert space.space == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("name, code, line", [
    ("known_distance", 0, "known_distance tie_distance_um = 13.00 at (13.00, 6.00) (limit 20)"),
    ("m1_space", 0, "m1_space wide_space_Metal1_um = 0.230 at (2.50, 1.11) (limit 0.22, M1.e)"),
    ("m1_short_run", 0, "m1_short_run wide_space_Metal1_um = none (no line beside a wide one over a qualifying run)"),
    ("m1_long_run", 1, "m1_long_run breaks M1.e: 0.200 um beside a wide Metal1 line at (2.00, 1.10), limit 0.22 um"),
    ("m2_space", 1, "m2_space breaks M2.e"),
])
def test_command_line(tmp_path, name, code, line):
    print(f"checking that {name} exits {code} and prints: {line}")
    done = run(rule_layouts.write(name, tmp_path))
    assert done.returncode == code, done.stdout + done.stderr
    assert line in done.stdout


@pytest.mark.parametrize("name, message", [
    ("no_tie", "no substrate tie"),
    ("empty", "is empty"),
    ("metal_only", "no N+ Activ"),
])
def test_nothing_to_measure(tmp_path, name, message):
    print(f"checking that {name} cannot be measured: {message}")
    layout, cell = measured(name, tmp_path)
    with pytest.raises(layoutrules.LayoutRuleError, match=re.escape(message)):
        layoutrules.report(layout, cell)

    done = run(tmp_path / f"{name}.gds")
    assert done.returncode == 2, done.stdout + done.stderr
    assert message in done.stderr


def test_wide_spacing_refuses_a_cell_without_metal(tmp_path):
    print("checking that the wide-metal measurement alone refuses an empty cell and a cell without metal")
    with pytest.raises(layoutrules.LayoutRuleError, match="is empty"):
        layoutrules.wide_spacing(*measured("empty", tmp_path))

    layout, cell = rule_layouts.new_layout("activ_only")
    rule_layouts.draw(cell, rule_layouts.ACTIV, 0, 0, 1, 1)
    with pytest.raises(layoutrules.LayoutRuleError, match="no shape on Metal1"):
        layoutrules.wide_spacing(layout, cell)


def test_garbled_files(tmp_path):
    good = rule_layouts.write("known_distance", tmp_path)
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(good.read_bytes()[:64])

    for path, message in ((tmp_path / "absent.gds", "no such file"), (text, "is not a GDS file"), (truncated, "cannot read")):
        print(f"checking that {path.name} exits 2 with: {message}")
        done = run(path)
        assert done.returncode == 2, done.stdout + done.stderr
        assert message in done.stderr

    print("checking that a bad file among good ones still exits 2")
    done = run(good, rule_layouts.write("lu_broken", tmp_path), text)
    assert done.returncode == 2
    assert "known_distance tie_distance_um" in done.stdout and "lu_broken breaks LU.b" in done.stdout


def test_limits_match_the_kit():
    print("checking the limits against the kit's default rule values")
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    values = json.loads(Path(kit, "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert layoutrules.TIE_LIMIT == values["LU_b"]

    for metal in layoutrules.METALS:
        for rule in metal.rules:
            key = rule.name.replace(".", "_")
            if metal.name.startswith("Metal") and metal.name != "Metal1":
                key = "Mn_" + key.split("_")[1]
            print(f"  {metal.name} {rule.name} against {key}")
            assert (rule.space, rule.width, rule.run) == (values[key], values[f"{key}_w"], values[f"{key}_cr"])
