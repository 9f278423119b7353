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
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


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
