"""Own layout rule script"""

import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# least width of the neighbouring line on each layer (SG13G2 Layout Rules, M1.a, Mn.a and TM2.a)
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}

# rule, layer, width above, parallel run above, least space (um), as in the SG13G2 Layout Rules
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]
for number in range(2, 6):
    WIDE_RULES.append((f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
    WIDE_RULES.append((f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))


def kit_layer(name):
    """Layer and datatype of a drawing layer, read from the kit's layer file."""
    for entry in ElementTree.parse(LAYER_FILE).iter("properties"):
        if entry.findtext("name") == name:
            layer, datatype = entry.findtext("source").split("/")
            return int(layer), int(datatype)
    raise KeyError(name)


def write_gds(path, shapes, top="core", child_shapes=()):
    """Write boxes (layer name, x1, y1, x2, y2 in um) into a cell, and others into a placed child."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, *box in shapes:
        cell.shapes(layout.layer(*kit_layer(name))).insert(db.DBox(*box))

    # place the child rotated by 90 degrees and moved, as a latch would be
    if child_shapes:
        child = layout.create_cell("child")
        for name, *box in child_shapes:
            child.shapes(layout.layer(*kit_layer(name))).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(10, 20))))
    layout.write(str(path))
    return path


def run_rules(path, top="core", env=None):
    print(f"running rules.py on {path}")
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), top], capture_output=True, text=True,
                            env=env, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    print(result.stdout + result.stderr)
    return result, figures


def figure_name(rule):
    return rule.lower().replace(".", "_") + "_violations"


# LU.b cases, an N+ square of 1 um and a tie square at a distance from its far side
def lu_b_shapes(distance):
    return [
        ("Activ.drawing", 0, 0, 1, 1),
        ("Activ.drawing", distance, 0, distance + 1, 1),
        ("pSD.drawing", distance, 0, distance + 1, 1),
    ]


def test_lu_b_tie_inside_limit(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "core.gds", lu_b_shapes(19.99)))
    assert result.returncode == 0
    assert figures["lu_b_areas"] == 1
    assert figures["lu_b_violations"] == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.99, abs=0.002)


def test_lu_b_tie_beyond_limit(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "core.gds", lu_b_shapes(20.01)))
    assert result.returncode == 0
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(20.01, abs=0.002)


@pytest.mark.parametrize("offset, violations", [(14.135, 0), (14.15, 1)], ids=["19.990", "20.011"])
def test_lu_b_diagonal_tie(tmp_path, offset, violations):
    # the tie sits diagonally, offset in x and y from the far corner of the N+ square
    shapes = [
        ("Activ.drawing", 0, 0, 1, 1),
        ("Activ.drawing", offset, offset, offset + 1, offset + 1),
        ("pSD.drawing", offset, offset, offset + 1, offset + 1),
    ]
    result, figures = run_rules(write_gds(tmp_path / "core.gds", shapes))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(offset * 2 ** 0.5, abs=0.002)


def test_lu_b_far_end_of_long_area(tmp_path):
    # the strip's near end is 0.5 um from the tie, its far end 30.5 um
    shapes = [
        ("Activ.drawing", 0, 0, 30, 1),
        ("Activ.drawing", 30.5, 0, 31.5, 1),
        ("pSD.drawing", 30.5, 0, 31.5, 1),
    ]
    result, figures = run_rules(write_gds(tmp_path / "core.gds", shapes))
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(30.5, abs=0.002)


def test_lu_b_ignores_n_well(tmp_path):
    # an n-well tap 40 um from the tie is not N+ in the substrate
    shapes = lu_b_shapes(40) + [("NWell.drawing", -1, -1, 2, 2)]
    result, figures = run_rules(write_gds(tmp_path / "core.gds", shapes))
    assert figures["lu_b_areas"] == 0
    assert figures["lu_b_violations"] == 0
    assert "lu_b_worst_um" not in figures


def test_lu_b_ignores_n_plus_block(tmp_path):
    # active under nSD:block is not N+
    shapes = lu_b_shapes(40) + [("nSD.block", -1, -1, 2, 2)]
    result, figures = run_rules(write_gds(tmp_path / "core.gds", shapes))
    assert figures["lu_b_areas"] == 0
    assert figures["lu_b_violations"] == 0


def test_lu_b_tie_inside_n_well_does_not_count(tmp_path):
    shapes = lu_b_shapes(5) + [("NWell.drawing", 4, -1, 7, 2)]
    result, figures = run_rules(write_gds(tmp_path / "core.gds", shapes))
    assert figures["lu_b_ties"] == 0
    assert figures["lu_b_violations"] == 1
    assert "lu_b_worst_um" not in figures


# wide-metal cases, a wide line and a narrow neighbour above it over a run beyond the limit
def wide_shapes(layer, width, run, space, length=None):
    length = run + 2 if length is None else length
    narrow = NARROW[layer]
    return [
        (f"{layer}.drawing", 0, 0, run + 4, width),
        (f"{layer}.drawing", 1, width + space, 1 + length, width + space + narrow),
    ]


def check_wide(tmp_path, rule, shapes, expected):
    result, figures = run_rules(write_gds(tmp_path / "core.gds", shapes))
    assert result.returncode == 0
    assert figures[figure_name(rule)] == expected
    assert figures["wide_metal_violations"] == expected


@pytest.mark.parametrize("rule, layer, width, run, space", WIDE_RULES, ids=[row[0] for row in WIDE_RULES])
def test_wide_space_passes(tmp_path, rule, layer, width, run, space):
    check_wide(tmp_path, rule, wide_shapes(layer, width + 0.1, run, space + 0.002), 0)


@pytest.mark.parametrize("rule, layer, width, run, space", WIDE_RULES, ids=[row[0] for row in WIDE_RULES])
def test_wide_space_fails(tmp_path, rule, layer, width, run, space):
    check_wide(tmp_path, rule, wide_shapes(layer, width + 0.1, run, space - 0.002), 1)


@pytest.mark.parametrize("rule, layer, width, run, space", [
    ("M3.e", "Metal3", 0.5, 2.0, 0.238),
    ("M2.f", "Metal2", 12.0, 20.0, 0.598),
], ids=["M3.e", "M2.f"])
def test_two_wide_lines_fail(tmp_path, rule, layer, width, run, space):
    # both lines are wide, so each one's edge lies on the wide region
    shapes = [
        (f"{layer}.drawing", 0, 0, run, width),
        (f"{layer}.drawing", 0, width + space, run, 2 * width + space),
    ]
    check_wide(tmp_path, rule, shapes, 1)


def test_m2_e_line_at_width_passes(tmp_path):
    check_wide(tmp_path, "M2.e", wide_shapes("Metal2", 0.39, 1.0, 0.238), 0)


def test_m2_e_line_above_width_fails(tmp_path):
    check_wide(tmp_path, "M2.e", wide_shapes("Metal2", 0.392, 1.0, 0.238), 1)


def test_m2_e_run_at_limit_passes(tmp_path):
    check_wide(tmp_path, "M2.e", wide_shapes("Metal2", 0.5, 1.0, 0.238, length=1.0), 0)


def test_m2_e_run_above_limit_fails(tmp_path):
    check_wide(tmp_path, "M2.e", wide_shapes("Metal2", 0.5, 1.0, 0.238, length=1.002), 1)


def test_m1_e_notch_in_one_polygon_fails(tmp_path):
    # a U of two 1 um arms, 0.218 um apart over 2 um
    shapes = [
        ("Metal1.drawing", 0, 0, 2.218, 1),
        ("Metal1.drawing", 0, 1, 1, 3),
        ("Metal1.drawing", 1.218, 1, 2.218, 3),
    ]
    check_wide(tmp_path, "M1.e", shapes, 1)


def test_m2_e_neighbour_in_child_cell_fails(tmp_path):
    # the child's line lands at x 9.8 to 10, y 20 to 22.5 in the top cell
    shapes = [("Metal2.drawing", 9.162, 20, 9.562, 23)]
    child = [("Metal2.drawing", 0, 0, 2.5, 0.2)]
    result, figures = run_rules(write_gds(tmp_path / "core.gds", shapes, child_shapes=child))
    assert figures["m2_e_violations"] == 1


def test_m1_e_short_wide_part_passes(tmp_path):
    # only 0.5 um of the line is wide, so the 2 um run beside it is not wide
    shapes = [
        ("Metal1.drawing", 0, 0, 3, 0.16),
        ("Metal1.drawing", 0, -0.34, 0.5, 0.16),
        ("Metal1.drawing", 0, 0.378, 3, 0.538),
    ]
    check_wide(tmp_path, "M1.e", shapes, 0)


# inputs the script must refuse
def test_missing_file_fails(tmp_path):
    result, figures = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert not figures


def test_garbage_file_fails(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"not a layout\n" * 64)
    result, figures = run_rules(path)
    assert result.returncode != 0
    assert not figures


def test_missing_top_cell_fails(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "core.gds", lu_b_shapes(5)), top="nokit")
    assert result.returncode != 0
    assert not figures


def test_empty_cell_fails(tmp_path):
    result, figures = run_rules(write_gds(tmp_path / "core.gds", []))
    assert result.returncode != 0
    assert not figures


def test_unresolved_layer_fails(tmp_path):
    # a copy of the kit's layer file without TopMetal2
    kit = tmp_path / "kit"
    copy = kit / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    copy.parent.mkdir(parents=True)
    tree = ElementTree.parse(LAYER_FILE)
    root = tree.getroot()
    for entry in list(root.iter("properties")):
        if entry.findtext("name") == "TopMetal2.drawing":
            for parent in root.iter():
                if entry in list(parent):
                    parent.remove(entry)
    tree.write(copy)

    env = dict(os.environ, PDK_ROOT=str(kit))
    result, figures = run_rules(write_gds(tmp_path / "core.gds", lu_b_shapes(5)), env=env)
    assert result.returncode != 0
    assert not figures
