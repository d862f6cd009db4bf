# Rule script tests

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LAYERS = rules.read_layer_table(os.environ.get("PDK_ROOT", "/opt/pdk"))


def write(tmp_path, shapes, name="case"):
    """A one-cell GDS from (layer name, x0, y0, x1, y1) boxes."""
    library = gdstk.Library()
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def results(path):
    return {rule: (worst, violations) for rule, worst, _, _, violations
            in rules.check(path, LAYERS)}


def run_script(*arguments, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def tie(x0, y0, x1, y1):
    """A substrate tie: P+ active with one contact."""
    middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
    return [("Activ", x0, y0, x1, y1), ("pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2),
            ("Cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]


# Latch-up distance

def test_tie_distance_to_far_corner(tmp_path):
    # Tie 0..1, N+ 10..12 by 0..2: the far corner (12, 0) or (12, 2) is 11 um away
    path = write(tmp_path, tie(0, 0, 1, 2) + [("Activ", 10, 0, 12, 2)])
    worst, violations = results(path)["LU.b"]
    print(f"LU.b worst {worst:.3f} um")
    assert worst == pytest.approx(11.0, abs=0.01)
    assert violations == 0


def test_tie_distance_diagonal(tmp_path):
    # N+ 12..15 by 4..8 from a tie at 0..1 by 0..1: far corner (15, 8) is hypot(14, 7) away
    path = write(tmp_path, tie(0, 0, 1, 1) + [("Activ", 12, 4, 15, 8)])
    worst, _ = results(path)["LU.b"]
    assert worst == pytest.approx((14 ** 2 + 7 ** 2) ** 0.5, abs=0.01)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_tie_worst_area_in_both_orders(tmp_path, order):
    # Near area reaches 7 um from the tie and far area 24 um, on opposite sides
    near = ("Activ", -7, 0, -3, 1)
    far = ("Activ", 18, 0, 25, 1)
    areas = [near, far] if order == "near_first" else [far, near]
    path = write(tmp_path, tie(0, 0, 1, 1) + areas)
    worst, violations = results(path)["LU.b"]
    assert worst == pytest.approx(24.0, abs=0.01)
    assert violations == 1


def test_tie_interior_point_between_ties(tmp_path):
    # Ties at both ends of a 45 um strip: the worst point is in the middle, 22 um from each
    path = write(tmp_path, tie(-1, 0, 0, 1) + tie(44, 0, 45, 1) + [("Activ", 0.5, 0, 43.5, 1)])
    worst, violations = results(path)["LU.b"]
    assert worst == pytest.approx(22.0, abs=0.06)
    assert violations == 1


def test_tie_ignores_wells_and_contactless_p_plus(tmp_path):
    # N+ in an NWell is a well tie, and P+ with no contact is no substrate tie
    shapes = tie(0, 0, 1, 1) + [
        ("Activ", 40, 0, 42, 2), ("NWell", 39, -1, 43, 3),
        ("Activ", 8, 0, 9, 1),
        ("Activ", 25, 0, 26, 1), ("pSD", 24.8, -0.2, 26.2, 1.2)]
    path = write(tmp_path, shapes)
    worst, violations = results(path)["LU.b"]
    assert worst == pytest.approx(8.0, abs=0.01)
    assert violations == 0


def test_tie_missing_counts_every_area(tmp_path):
    path = write(tmp_path, [("Activ", 0, 0, 1, 1), ("Activ", 3, 0, 4, 1)])
    worst, violations = results(path)["LU.b"]
    assert worst == float("inf")
    assert violations == 2


# Wide-line space

def test_metal1_beside_wide_line(tmp_path):
    # 0.4 um wide line with a narrow one 0.2 um above it, and a narrow pair 0.18 apart that is not judged
    path = write(tmp_path, [("Metal1", 0, 0, 5, 0.4), ("Metal1", 0, 0.6, 5, 0.8),
                            ("Metal1", 0, 3, 5, 3.2), ("Metal1", 0, 3.38, 5, 3.58)])
    worst, violations = results(path)["M1.e"]
    print(f"M1.e worst {worst:.3f} um")
    assert worst == pytest.approx(0.2)
    assert violations == 1


def test_metal1_line_at_exact_width_is_not_wide(tmp_path):
    path = write(tmp_path, [("Metal1", 0, 0, 5, 0.3), ("Metal1", 0, 0.5, 5, 0.7)])
    worst, violations = results(path)["M1.e"]
    assert worst is None
    assert violations == 0


@pytest.mark.parametrize("order", ["close_first", "far_first"])
def test_metal2_worst_neighbour_in_both_orders(tmp_path, order):
    # Wide line 0..0.5 with neighbours 0.22 below and 0.3 above
    close = ("Metal2", 0, -0.42, 4, -0.22)
    far = ("Metal2", 0, 0.8, 4, 1.0)
    wide = ("Metal2", 0, 0, 4, 0.5)
    shapes = [wide, close, far] if order == "close_first" else [far, close, wide]
    path = write(tmp_path, shapes)
    worst, violations = results(path)["M2.e"]
    assert worst == pytest.approx(0.22)
    assert violations == 1


def test_metal4_very_wide_line(tmp_path):
    # 12 um wide, 12 um run at 0.5 um: meets M4.e and fails M4.f
    path = write(tmp_path, [("Metal4", 0, 0, 12, 12), ("Metal4", 12.5, 0, 13, 12)])
    found = results(path)
    assert found["M4.e"] == (pytest.approx(0.5), 0)
    assert found["M4.f"] == (pytest.approx(0.5), 1)


# Spacing cases with one rule each: shapes, rule, worst space, least violation count
SPACING_CASES = {
    # A 0.8 um neighbour is under the 1 um run, so only the 2 um one at 0.3 um counts
    "metal3_short_run_not_judged": ([("Metal3", 0, 0, 0.5, 6), ("Metal3", 0.7, 0, 0.9, 0.8),
                                     ("Metal3", 0.8, 3, 1.0, 5)], "M3.e", 0.3, 0),
    # Only the wide end of a tapered line is judged, so the 0.22 um gap beside the narrow end is not
    "wide_part_of_a_tapered_line": ([("Metal5", 0, 0, 3, 0.6), ("Metal5", 3, 0, 8, 0.2),
                                     ("Metal5", 3.5, 0.42, 8, 0.62), ("Metal5", 0, 0.9, 3, 1.1)],
                                    "M5.e", 0.3, 0),
    # A U of 1 um wide arms around a 0.2 um slot, 3 um deep
    "notch_in_one_wide_shape": ([("Metal2", 0, 0, 2.2, 1), ("Metal2", 0, 1, 1, 4),
                                 ("Metal2", 1.2, 1, 2.2, 4)], "M2.e", 0.2, 1),
}


@pytest.mark.parametrize("case", SPACING_CASES)
def test_spacing_case(tmp_path, case):
    shapes, rule, space, least = SPACING_CASES[case]
    worst, violations = results(write(tmp_path, shapes))[rule]
    assert worst == pytest.approx(space)
    if least:
        assert violations >= least
    else:
        assert violations == 0


def test_topmetal2_wide_line(tmp_path):
    path = write(tmp_path, [("TopMetal2", 0, 0, 6, 60), ("TopMetal2", 10, 0, 12, 60)])
    worst, violations = results(path)["TM2.bR"]
    assert worst == pytest.approx(4.0)
    assert violations == 1


# Script exit status

def test_clean_layout_exits_zero(tmp_path):
    path = write(tmp_path, tie(0, 0, 1, 1) + [("Activ", 3, 0, 4, 1), ("Metal2", 0, 0, 4, 0.5)])
    result = run_script(path)
    print(result.stdout)
    assert result.returncode == 0
    assert "LU.b" in result.stdout and "TM2.bR" in result.stdout


def test_violation_exits_nonzero(tmp_path):
    path = write(tmp_path, [("Metal1", 0, 0, 5, 0.4), ("Metal1", 0, 0.6, 5, 0.8)])
    result = run_script(path)
    assert result.returncode == 1
    assert "violations 1" in result.stdout


def test_missing_layout_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such layout" in result.stderr


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("Not a GDS stream.\n")
    result = run_script(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_truncated_layout_fails(tmp_path):
    path = write(tmp_path, [("Metal1", 0, 0, 5, 0.4)])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    result = run_script(cut)
    assert result.returncode != 0


def test_missing_layer_table_fails(tmp_path):
    path = write(tmp_path, [("Metal1", 0, 0, 5, 0.4)])
    result = run_script(path, pdk_root=tmp_path)
    assert result.returncode != 0
    assert "layer table" in result.stderr
