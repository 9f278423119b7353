import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "shield.py"
CASES = Path(__file__).resolve().parent / "cases" / "shield"
BUILT = ROOT / "build" / "gds" / "spiral_oct.gds"

sys.path.insert(0, str(CHECK.parent))
import shield  # noqa: E402

DBU = 0.001

IND = (27, 0)
TOPMETAL2 = (134, 0)
METAL1 = (8, 0)
CONT = (6, 0)
ACTIV = (1, 0)
PSD = (14, 0)

# the synthetic spiral (um, about its centre): one square turn with a gap
# in its bottom side, the lead leaving the gap's right end downwards to the
# marker edge; under each side strips at right angles to it, stepped along
# the diagonals, all joining a square ring cut once in its top side
MARKER = 60.0
WINDING_OUTER = 40.0
WINDING_WIDTH = 10.0
GAP = (-6.25, -1.25)
LEAD_WIDTH = 10.0
STRIP_WIDTH = 1.5
SLOT = 1.0
STRIP_OVERHANG = 2.0
RING_OUTER = 55.0
RING_WIDTH = 3.0
RING_CUT = (0.75, 1.75)
TIE = (-20.0, 53.5)

COVERAGE = shield.COVERAGE
ORIENTATION = shield.ORIENTATION
UNTIED = shield.UNTIED
METAL1_LOOP = f"{shield.LOOP} (Metal1)"
ACTIV_LOOP = f"{shield.LOOP} (Activ)"


def um(value):
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return db.Region(db.DBox(x1, y1, x2, y2).to_itype(DBU))


def bottom_strips(ring_width):
    inner = WINDING_OUTER - WINDING_WIDTH - STRIP_OVERHANG
    ring_inner = RING_OUTER - ring_width
    bottom = -(RING_OUTER - ring_width / 2)
    pitch = STRIP_WIDTH + SLOT
    strips = db.Region()
    for step in range(-int(RING_OUTER / pitch), int(RING_OUTER / pitch) + 1):
        middle = step * pitch
        top = -max(inner, abs(middle) + STRIP_WIDTH / 2 + SLOT / 2)
        if top > -ring_inner:
            strips += box(middle - STRIP_WIDTH / 2, bottom, middle + STRIP_WIDTH / 2, top)
    return strips


def spiral(ring_width=RING_WIDTH):
    layers = {IND: box(-MARKER, -MARKER, MARKER, MARKER)}

    inner = WINDING_OUTER - WINDING_WIDTH
    turn = box(-WINDING_OUTER, -WINDING_OUTER, WINDING_OUTER, WINDING_OUTER)
    turn -= box(-inner, -inner, inner, inner)
    turn -= box(GAP[0], -WINDING_OUTER, GAP[1], -inner)
    turn += box(GAP[1], -MARKER, GAP[1] + LEAD_WIDTH, -WINDING_OUTER)
    layers[TOPMETAL2] = turn

    ring_inner = RING_OUTER - ring_width
    ring = box(-RING_OUTER, -RING_OUTER, RING_OUTER, RING_OUTER)
    ring -= box(-ring_inner, -ring_inner, ring_inner, ring_inner)
    ring -= box(RING_CUT[0], ring_inner, RING_CUT[1], RING_OUTER)
    strips = bottom_strips(ring_width)
    for quarter in range(4):
        ring += strips.transformed(db.ICplxTrans(1.0, 90.0 * quarter, False, 0, 0))
    layers[METAL1] = ring

    x, y = TIE
    layers[ACTIV] = box(x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    layers[PSD] = box(x - 0.8, y - 0.8, x + 0.8, y + 0.8)
    layers[CONT] = box(x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return layers


def shape(words):
    values = [float(word) for word in words]
    if len(values) == 4:
        return box(*values)
    points = [db.DPoint(x, y) for x, y in zip(values[::2], values[1::2])]
    return db.Region(db.DPolygon(points).to_itype(DBU))


# one line a step: "spiral [x=X] [y=Y] [ring_width=W]" draws the synthetic
# spiral there, "add" and "cut" a box (two points) or polygon on one layer
def layers_of(case):
    layers = {}
    for line in (CASES / f"{case}.txt").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue

        if words[0] == "spiral":
            options = dict(word.split("=") for word in words[1:])
            x, y = float(options.pop("x", 0)), float(options.pop("y", 0))
            ring_width = float(options.pop("ring_width", RING_WIDTH))
            assert not options, f"{case}: unknown options {options}"
            for layer, shapes in spiral(ring_width).items():
                layers[layer] = layers.get(layer, db.Region()) + shapes.moved(um(x), um(y))
            continue

        layer = (int(words[1]), int(words[2]))
        edit = shape(words[3:])
        if words[0] == "add":
            layers[layer] = layers.get(layer, db.Region()) + edit
        elif words[0] == "cut":
            layers[layer] = layers.get(layer, db.Region()) - edit
        else:
            raise AssertionError(f"{case}: unknown step {words[0]}")
    return layers


def write(layers, path, names=("spiral",)):
    layout = db.Layout()
    layout.dbu = DBU
    for name in names:
        cell = layout.create_cell(name)
        for (layer, datatype), shapes in layers.items():
            cell.shapes(layout.layer(layer, datatype)).insert(shapes.merged())
    layout.write(str(path))
    return path


def build(case, tmp_path):
    return write(layers_of(case), tmp_path / f"{case}.gds")


def messages(path):
    return {finding.message for finding in shield.check_file(path)}


def run(*paths):
    return subprocess.run(
        [sys.executable, str(CHECK), *map(str, paths)],
        capture_output=True, text=True, timeout=120,
    )


# a miss is a case the check should fail but passes
def layout_case(name, *expected, miss=None):
    marks = [pytest.mark.xfail(strict=True, reason=miss)] if miss else []
    return pytest.param(name, set(expected), id=name, marks=marks)


@pytest.mark.parametrize("case, expected", [
    layout_case("good"),
    layout_case("slot_over", COVERAGE),
    layout_case("slot_under"),
    layout_case("strip_along", COVERAGE, ORIENTATION),
    layout_case("strip_45", ORIENTATION),
    layout_case("end_cut_under"),
    layout_case("end_cut_over", ORIENTATION),
    layout_case("strip_leaning", ORIENTATION),
    layout_case("ring_under"),
    layout_case("ring_over", ORIENTATION),
    layout_case("edge_on_strip", ORIENTATION),
    layout_case("strip_end_on_edge", ORIENTATION),
    layout_case("strip_untied", UNTIED),
    layout_case("ring_closed", METAL1_LOOP),
    layout_case("activ_loop", ACTIV_LOOP),
    layout_case("no_winding", shield.NO_WINDING),
    layout_case("no_shield", shield.NO_SHIELD),
    layout_case("tangential_at_lead", ORIENTATION, miss=(
        "every edge rule passes: the strips' long sides lie inside the turn, and the "
        "lead's side crosses them at right angles")),
    layout_case("ring_cut_at_lead", COVERAGE, miss=(
        "an uncovered stretch joined to the lead's end through a cut in the ring "
        "wider than 2 d_max touches the marker edge and passes as the lead's end")),
    layout_case("corner_reach", COVERAGE, miss=(
        "sizing keeps the strips' corners square, so a point off a strip's corner "
        "counts as covered up to d_max times the square root of two")),
])
def test_case(tmp_path, case, expected):
    assert messages(build(case, tmp_path)) == expected


def test_strip_missing_is_placed_in_its_slot(tmp_path):
    findings = shield.check_file(build("slot_over", tmp_path))
    assert len(findings) == 1
    assert findings[0].x == pytest.approx(-15.0)
    assert -40 <= findings[0].y <= -30


@pytest.mark.parametrize("case, side", [("two_bad_left", -1), ("two_bad_right", 1)])
def test_two_spirals_in_either_order(tmp_path, case, side):
    findings = shield.check_file(build(case, tmp_path))
    assert [f.message for f in findings] == [COVERAGE]
    assert findings[0].x * side > 0


def test_script_passes_the_good_spiral(tmp_path):
    path = build("good", tmp_path)
    done = run(path)
    assert done.returncode == 0, done.stdout
    assert done.stdout == f"shield: {path}: pass\n"


def test_script_reports_each_finding_and_a_count(tmp_path):
    path = build("slot_over", tmp_path)
    done = run(path)
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[0].startswith(f"shield: {path}: {COVERAGE} at (-15.000, ")
    assert lines[-1] == f"shield: {path}: 1 finding"


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4000))
    return path


def truncated(tmp_path):
    path = build("good", tmp_path)
    path.write_bytes(path.read_bytes()[:200])
    return path


def missing(tmp_path):
    return tmp_path / "absent.gds"


def two_tops(tmp_path):
    return write(layers_of("good"), tmp_path / "two.gds", names=("spiral", "other"))


def no_cells(tmp_path):
    layout = db.Layout()
    path = tmp_path / "none.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("make, why", [
    (missing, "no such file"),
    (garbled, "not a GDS stream"),
    (truncated, "cannot read"),
    (two_tops, "2 top cells"),
    (no_cells, "0 top cells"),
])
def test_unreadable_input_fails(tmp_path, make, why):
    path = make(tmp_path)
    with pytest.raises(shield.InputError, match=why):
        shield.check_file(path)

    done = run(path)
    assert done.returncode == 2
    assert why in done.stdout
    assert done.stdout.splitlines()[-1] == f"shield: {path}: 1 finding"


def empty_cell(tmp_path):
    return write({}, tmp_path / "empty.gds")


def no_marker(tmp_path):
    layers = layers_of("good")
    del layers[IND]
    return write(layers, tmp_path / "unmarked.gds")


@pytest.mark.parametrize("make", [empty_cell, no_marker])
def test_no_spiral_fails(tmp_path, make):
    path = make(tmp_path)
    findings = shield.check_file(path)
    assert len(findings) == 1
    assert findings[0].message.startswith(shield.NO_SPIRAL)

    done = run(path)
    assert done.returncode == 1
    assert f"shield: {path}: {shield.NO_SPIRAL} cell spiral" in done.stdout


def test_no_file_given_fails():
    done = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 2


@pytest.mark.parametrize("order", ["good first", "bad first"])
def test_good_and_bad_file_in_either_order(tmp_path, order):
    good, bad = build("good", tmp_path), build("ring_closed", tmp_path)
    paths = [good, bad] if order == "good first" else [bad, good]
    done = run(*paths)
    assert done.returncode == 1
    assert f"shield: {good}: pass" in done.stdout
    assert f"shield: {bad}: {METAL1_LOOP} at " in done.stdout
    assert f"shield: {bad}: 1 finding" in done.stdout


@pytest.mark.parametrize("order", ["good first", "garbled first"])
def test_unreadable_file_beside_a_good_one(tmp_path, order):
    good, bad = build("good", tmp_path), garbled(tmp_path)
    paths = [good, bad] if order == "good first" else [bad, good]
    done = run(*paths)
    assert done.returncode == 2
    assert f"shield: {good}: pass" in done.stdout
    assert f"shield: {bad}: 1 finding" in done.stdout


# make test builds the spiral before the unit tests, so a missing file is a
# failure here, not a skip
def test_built_spiral_passes():
    assert BUILT.is_file(), f"{BUILT} is not built: make build/gds/spiral_oct.gds"
    assert [str(f) for f in shield.check_file(BUILT)] == []
