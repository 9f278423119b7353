import hashlib
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

LAYERS = Path(__file__).resolve().parent.parent / "tools" / "layers.py"

GATPOLY = (5, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
SALBLOCK = (28, 0)
TEXT = (63, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)


def run(*defines):
    command = ["klayout", "-b", "-r", str(LAYERS)]
    for define in defines:
        command += ["-rd", define]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


# an rppd as Magic writes it: GatPoly heads, PolyRes body, SalBlock wider
# than the body, pSD over the whole poly, no EXTBlock
def rppd(layout, cell, x0, y0, w=0.5, l=5.0, head=0.43):
    box(layout, cell, GATPOLY, x0, y0, x0 + head, y0 + w)
    box(layout, cell, POLYRES, x0 + head, y0, x0 + head + l, y0 + w)
    box(layout, cell, GATPOLY, x0 + head + l, y0, x0 + 2 * head + l, y0 + w)
    box(layout, cell, SALBLOCK, x0 + head, y0 - 0.2, x0 + head + l, y0 + w + 0.2)
    box(layout, cell, PSD, x0 - 0.18, y0 - 0.18, x0 + 2 * head + l + 0.18, y0 + w + 0.18)
    return db.DBox(x0, y0, x0 + 2 * head + l, y0 + w)


def new_layout(name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, path):
    layout.write(str(path))
    return path


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*EXTBLOCK)
    if index is None:
        return db.Region(), layout
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged(), layout


def um(layout, value):
    return round(value / layout.dbu)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def test_one_rppd(tmp_path):
    layout, cell = new_layout()
    poly = rppd(layout, cell, 0, 0)
    path = write(layout, tmp_path / "one.gds")

    done = run(f"gds={path}")
    assert done.returncode == 0, done.stderr

    block, layout = extblock(path)
    assert block.count() == 1
    assert block.bbox() == poly.enlarged(0.18, 0.18).to_itype(layout.dbu)


# EXTBlock gaps just under and just over EXTB.b (0.31 um): 0.36 um of the
# poly gap is taken by the two enclosures
@pytest.mark.parametrize("block_gap, count", [(0.305, 1), (0.315, 2)])
def test_two_rppds_merge_only_under_the_space_rule(tmp_path, block_gap, count):
    layout, cell = new_layout()
    rppd(layout, cell, 0, 0)
    rppd(layout, cell, 0, 0.5 + 0.36 + block_gap)
    path = write(layout, tmp_path / "pair.gds")

    done = run(f"gds={path}")
    assert done.returncode == 0, done.stderr

    block, layout = extblock(path)
    assert block.count() == count
    assert block.space_check(um(layout, 0.31)).is_empty()
    assert block.notch_check(um(layout, 0.31)).is_empty()


def test_enclosure_of_whole_poly(tmp_path):
    layout, cell = new_layout()
    first = rppd(layout, cell, 0, 0)
    second = rppd(layout, cell, 0.3, 0.5 + 0.5, w=1.0, l=2.0)
    path = write(layout, tmp_path / "offset.gds")

    done = run(f"gds={path}")
    assert done.returncode == 0, done.stderr

    block, layout = extblock(path)
    for poly in (first, second):
        wanted = db.Region(poly.enlarged(0.18, 0.18).to_itype(layout.dbu))
        assert (wanted - block).is_empty()


def test_rppd_in_a_subcell(tmp_path):
    layout, top = new_layout()
    child = layout.create_cell("child")
    poly = rppd(layout, child, 0, 0)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10.0, 20.0)))
    path = write(layout, tmp_path / "sub.gds")

    done = run(f"gds={path}")
    assert done.returncode == 0, done.stderr

    block, layout = extblock(path)
    moved = poly.moved(10.0, 20.0).enlarged(0.18, 0.18)
    assert block.bbox() == moved.to_itype(layout.dbu)


def test_second_run_changes_nothing(tmp_path):
    layout, cell = new_layout()
    rppd(layout, cell, 0, 0)
    rppd(layout, cell, 0, 1.1)
    path = write(layout, tmp_path / "again.gds")

    assert run(f"gds={path}").returncode == 0
    first, _ = extblock(path)
    assert run(f"gds={path}").returncode == 0
    second, _ = extblock(path)
    assert (first ^ second).is_empty()


def assert_untouched(path):
    before = digest(path)
    done = run(f"gds={path}")
    assert done.returncode == 0, done.stderr
    assert digest(path) == before


def test_no_rppd_adds_nothing(tmp_path):
    layout, cell = new_layout()
    box(layout, cell, GATPOLY, 0, 0, 0.13, 1.0)
    box(layout, cell, METAL1, 0, 0, 1.0, 1.0)
    assert_untouched(write(layout, tmp_path / "mos.gds"))


def test_rhigh_is_not_rppd(tmp_path):
    layout, cell = new_layout()
    poly = rppd(layout, cell, 0, 0)
    box(layout, cell, NSD, poly.left - 0.18, poly.bottom - 0.18, poly.right + 0.18, poly.top + 0.18)
    assert_untouched(write(layout, tmp_path / "rhigh.gds"))


def test_missing_file_fails(tmp_path):
    done = run(f"gds={tmp_path / 'absent.gds'}")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n" * 20)

    done = run(f"gds={path}")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_no_file_given_fails():
    done = run()
    assert done.returncode != 0
    assert "-rd gds=" in done.stderr


@pytest.mark.parametrize("size", [0, 3])
def test_truncated_file_fails(tmp_path, size):
    layout, cell = new_layout()
    rppd(layout, cell, 0, 0)
    path = write(layout, tmp_path / "cut.gds")
    path.write_bytes(path.read_bytes()[:size])

    done = run(f"gds={path}")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def polygon(layout, cell, layer, *points):
    shape = db.DPolygon([db.DPoint(x, y) for x, y in points])
    cell.shapes(layout.layer(*layer)).insert(shape)


def label(layout, cell, layer, name, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(x, y)))


OCTAGON = [(20, 0), (60, 0), (80, 20), (80, 60), (60, 80), (20, 80), (0, 60), (0, 20)]


# an octagonal marker over one TopMetal2 turn, a lead from the bottom edge
# and one from the top edge, LA on the text layer and LB on the pin layer
def spiral(layout, cell, gap=0.0, la=0.5, lb=79.5, la_name="LA", lb_name="LB"):
    polygon(layout, cell, IND, *OCTAGON)
    box(layout, cell, TOPMETAL2, 15, 15, 65, 25)
    box(layout, cell, TOPMETAL2, 15, 55, 65, 65)
    box(layout, cell, TOPMETAL2, 15, 25, 25, 55)
    box(layout, cell, TOPMETAL2, 35, gap, 45, 15)
    box(layout, cell, TOPMETAL2, 35, 65, 45, 80)
    if la is not None:
        label(layout, cell, TOPMETAL2_TEXT, la_name, 40, la)
    if lb is not None:
        label(layout, cell, TOPMETAL2_PIN, lb_name, 40, lb)


def inductor_layers(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    # copied out, since a region read from a layout is only a view on it
    def shapes(layer, kind):
        index = layout.find_layer(*layer)
        if index is None:
            return kind()
        return kind(list(kind(top.begin_shapes_rec(index)).each()))

    pins = shapes(IND_PIN, db.Region)
    names = shapes(IND_TEXT, db.Texts)
    devices = shapes(TEXT, db.Texts).with_text("inductor2", False)
    return layout, pins, names, devices


def pin(layout, pins, names, name):
    named = pins.interacting(names.with_text(name, False))
    assert named.count() == 1
    polygon = next(named.each())
    assert polygon.num_points() == 4
    grid = um(layout, 0.005)
    assert all(p.x % grid == 0 and p.y % grid == 0 for p in polygon.each_point_hull())
    return polygon


# the selection of the kit's ind_derivations.lvs for an inductor2
def assert_deck_finds_one_inductor(path):
    layout, pins, names, devices = inductor_layers(path)
    top = layout.top_cell()
    marker = db.Region(top.begin_shapes_rec(layout.find_layer(*IND))).merged()
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*TOPMETAL2)))
    ports = (pins & (metal & marker)).interacting(marker.edges())
    for name in ("LA", "LB"):
        assert ports.interacting(names.with_text(name, False)).count() == 1
    assert marker.interacting(devices).count() == 1


def test_spiral_gets_two_pins(tmp_path):
    layout, cell = new_layout()
    spiral(layout, cell, la_name="la")
    path = write(layout, tmp_path / "spiral.gds")

    done = run(f"gds={path}")
    assert done.returncode == 0, done.stderr
    assert "inductor pins: 1" in done.stdout

    layout, pins, names, devices = inductor_layers(path)
    assert pins.count() == 2
    assert sorted(text.string for text in names.each()) == ["LA", "LB"]
    assert pin(layout, pins, names, "LA") == db.DPolygon(db.DBox(35, 0, 45, 1)).to_itype(layout.dbu)
    assert pin(layout, pins, names, "LB") == db.DPolygon(db.DBox(35, 79, 45, 80)).to_itype(layout.dbu)
    assert devices.count() == 1
    marker = db.DPolygon([db.DPoint(x, y) for x, y in OCTAGON]).to_itype(layout.dbu)
    assert marker.inside(next(devices.each()).position())
    assert_deck_finds_one_inductor(path)


# an upright lead on the bottom edge and a diagonal one on the 45 degree edge
# from (60, 0) to (80, 20), 10 um wide, 7.07 um on each axis
def test_diagonal_lead_gets_a_rotated_pin(tmp_path):
    layout, cell = new_layout()
    polygon(layout, cell, IND, *OCTAGON)
    box(layout, cell, TOPMETAL2, 15, 15, 65, 25)
    box(layout, cell, TOPMETAL2, 35, 0, 45, 15)
    polygon(layout, cell, TOPMETAL2, (65, 5), (72.07, 12.07), (60.07, 24.07), (53, 17))
    label(layout, cell, TOPMETAL2_TEXT, "LA", 68.5, 9)
    label(layout, cell, TOPMETAL2_TEXT, "LB", 40, 0.5)
    path = write(layout, tmp_path / "diagonal.gds")

    done = run(f"gds={path}")
    assert done.returncode == 0, done.stderr

    layout, pins, names, devices = inductor_layers(path)
    rotated = db.DPolygon([
        db.DPoint(65, 5), db.DPoint(72.07, 12.07), db.DPoint(71.365, 12.775), db.DPoint(64.295, 5.705),
    ])
    assert pin(layout, pins, names, "LA") == rotated.to_itype(layout.dbu)
    assert_deck_finds_one_inductor(path)


def test_spiral_in_a_subcell(tmp_path):
    layout, top = new_layout()
    child = layout.create_cell("child")
    spiral(layout, child)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(100.0, 200.0)))
    path = write(layout, tmp_path / "sub.gds")

    done = run(f"gds={path}")
    assert done.returncode == 0, done.stderr

    layout, pins, names, devices = inductor_layers(path)
    moved = db.DPolygon(db.DBox(135, 200, 145, 201)).to_itype(layout.dbu)
    assert pin(layout, pins, names, "LA") == moved
    assert_deck_finds_one_inductor(path)


def assert_fails(path, message):
    before = digest(path)
    done = run(f"gds={path}")
    assert done.returncode != 0
    assert message in done.stderr
    assert digest(path) == before


# a lead that stops 5 nm short of the marker's edge has no pin
@pytest.mark.parametrize("gap", [0.0, 0.005])
def test_lead_must_end_on_the_marker_edge(tmp_path, gap):
    layout, cell = new_layout()
    spiral(layout, cell, gap=gap)
    path = write(layout, tmp_path / "short.gds")

    if gap:
        assert_fails(path, "1 TopMetal2 lead ends")
    else:
        assert run(f"gds={path}").returncode == 0


# the pin is 1 um deep, and its label may lie on the pin's inner edge
@pytest.mark.parametrize("height, passes", [(1.0, True), (1.005, False)])
def test_label_must_lie_in_the_pin(tmp_path, height, passes):
    layout, cell = new_layout()
    spiral(layout, cell, la=height)
    path = write(layout, tmp_path / "deep.gds")

    if passes:
        assert run(f"gds={path}").returncode == 0
    else:
        assert_fails(path, "has no LA or LB label")


# the lead narrows by 0.5 um on one side at the pin's depth, or just inside it
@pytest.mark.parametrize("step, passes", [(1.0, True), (0.995, False)])
def test_pin_must_be_four_vertices(tmp_path, step, passes):
    layout, cell = new_layout()
    spiral(layout, cell, gap=step)
    box(layout, cell, TOPMETAL2, 35, 0, 44.5, step)
    path = write(layout, tmp_path / "jog.gds")

    if passes:
        assert run(f"gds={path}").returncode == 0
    else:
        assert_fails(path, "not one polygon of 4 vertices")


def test_pin_without_label_fails(tmp_path):
    layout, cell = new_layout()
    spiral(layout, cell, lb=None)
    assert_fails(write(layout, tmp_path / "bare.gds"), "has no LA or LB label")


def test_two_la_pins_fail(tmp_path):
    layout, cell = new_layout()
    spiral(layout, cell, lb_name="la")
    assert_fails(write(layout, tmp_path / "twice.gds"), "two LA pins")


def test_pin_with_two_labels_fails(tmp_path):
    layout, cell = new_layout()
    spiral(layout, cell)
    label(layout, cell, TOPMETAL2_TEXT, "LB", 41, 0.5)
    assert_fails(write(layout, tmp_path / "both.gds"), "has labels LA and LB")


def test_third_lead_fails(tmp_path):
    layout, cell = new_layout()
    spiral(layout, cell)
    box(layout, cell, TOPMETAL2, 0, 35, 15, 45)
    assert_fails(write(layout, tmp_path / "three.gds"), "3 TopMetal2 lead ends")


def test_no_marker_adds_nothing(tmp_path):
    layout, cell = new_layout()
    box(layout, cell, TOPMETAL2, 35, 0, 45, 15)
    label(layout, cell, TOPMETAL2_TEXT, "LA", 40, 0.5)
    assert_untouched(write(layout, tmp_path / "plain.gds"))


def test_second_run_adds_no_pins(tmp_path):
    layout, cell = new_layout()
    spiral(layout, cell)
    path = write(layout, tmp_path / "again.gds")

    assert run(f"gds={path}").returncode == 0
    _, first_pins, first_names, first_devices = inductor_layers(path)
    assert run(f"gds={path}").returncode == 0
    _, pins, names, devices = inductor_layers(path)

    assert pins.count() == first_pins.count() == 2
    assert (pins ^ first_pins).is_empty()
    assert sorted(map(str, names.each())) == sorted(map(str, first_names.each()))
    assert sorted(map(str, devices.each())) == sorted(map(str, first_devices.each()))
    assert devices.count() == 1
