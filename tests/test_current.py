import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "current"

sys.path.insert(0, str(ROOT / "tools"))
import current  # noqa: E402

FEED = 20.0
CELLS = {
    "spiral_oct": (1.5, 10, 3, 80),
    "spiral_oct_2t": (2.5, 10, 3, 100),
    "spiral_1t_350p": (1, 20, 3, 107.5),
    "spiral_1t_450p": (1, 20, 3, 128.5),
    "spiral_1t_550p": (1, 20, 3, 148.5),
}

# a single turn is one loop without an underpass or vias
UNDERPASS = [cell for cell, geometry in CELLS.items() if geometry[0] > 1]
FREQUENCIES = [10e9, 20e9]

# twin against the tcl, for every conductor of a line section and for the
# via array
BAR = 0.02
VIA_BAR = 0.02

# hand points against their formulas
HAND = 0.05

# 4.5 turns of 20 um pitch need far more than a 60 um radius
REFUSED = (4.5, 15, 5, 60)

# TopMetal2 of the kit's typical ITF
SHEET = 0.011
THICKNESS = 3.0
RHO = SHEET * THICKNESS * current.UM

# Maxwell's geometric mean distance of a square from itself, over its side
SQUARE_GMD = 0.44705

CODES = ["twin", "tcl"]


@functools.lru_cache(maxsize=None)
def listing(cell):
    return current.run_spiral(*CELLS[cell], feed=FEED)


solved = {}


def twin(section):
    key = section.key()
    if key not in solved:
        solved[key] = current.solve(section)
    return solved[key]


def solve(code, conductors, frequencies, columns=None, rows=None):
    if code == "twin":
        return current.resistance(conductors, frequencies, columns, rows)
    return current.run_solve(conductors, frequencies, columns, rows)


def line(x, width=10.0, carrying=1.0):
    return current.conductor(RHO, carrying, [(x - width / 2, x + width / 2, 0.0, THICKNESS)])


def dc(conductor):
    areas = (conductor.rects[:, 1] - conductor.rects[:, 0]) * (conductor.rects[:, 3] - conductor.rects[:, 2])
    return conductor.rho / (areas.sum() * current.UM ** 2)


def table(section, resistances, reference):
    """one line a conductor and frequency: tcl, twin, difference"""
    lines = []
    for k, item in enumerate(section.conductors):
        for f, frequency in enumerate(section.frequencies):
            relative, passed = current.agree(resistances[f, k], reference[f, k], BAR)
            place = f" line {item.line}" if item.line else ""
            lines.append(f"{section.kind} {section.layer}{place} conductor {k + 1} "
                         f"{frequency / 1e9:g} GHz: tcl {reference[f, k]:.2f}, twin {resistances[f, k]:.2f} "
                         f"ohm/m, {resistances[f, k] / reference[f, k] - 1:+.2%}{'' if passed else ' MISS'}")
    return lines


def misses(section, resistances, reference, tolerance):
    return [(f, k) for f in range(len(section.frequencies)) for k in range(len(section.conductors))
            if not current.agree(resistances[f, k], reference[f, k], tolerance)[1]]


def tcl_figures(section):
    return np.array([item.resistances for item in section.conductors]).T


# mean of ln r

def square(side, x=0.0, y=0.0):
    return np.array([x, x + side, y, y + side])


@pytest.mark.parametrize("side", [1.0, 0.137, 3.0])
def test_square_from_itself(side):
    mean = current.exact_mean_log(square(side), square(side))
    assert math.exp(mean) / side == pytest.approx(SQUARE_GMD, abs=1e-5)


# a rectangle cut in two: its own mean is the area-weighted mean of its parts
@pytest.mark.parametrize("whole, cut, axis", [
    pytest.param((0, 2, 0, 1), 1.0, 0, id="halves"),
    pytest.param((0, 3, 0, 0.4), 0.7, 0, id="unequal"),
    pytest.param((0, 0.5, 0, 2), 1.5, 1, id="upright"),
])
def test_mean_log_of_parts_adds_up(whole, cut, axis):
    whole = np.array(whole, dtype=float)
    first = whole.copy()
    second = whole.copy()
    first[2 * axis + 1] = cut
    second[2 * axis] = cut
    parts = [first, second]
    areas = [(p[1] - p[0]) * (p[3] - p[2]) for p in parts]
    total = sum(a * b * current.exact_mean_log(p, q) for p, a in zip(parts, areas) for q, b in zip(parts, areas))
    assert current.exact_mean_log(whole, whole) == pytest.approx(total / sum(areas) ** 2, abs=1e-9)


# apart, a product gauss rule of high order converges
@pytest.mark.parametrize("a, b", [
    pytest.param((0, 1, 0, 1), (1.5, 2.5, 1.2, 3), id="diagonal"),
    pytest.param((0, 2, 0, 0.5), (2.5, 3, -1, 0.7), id="beside"),
    pytest.param((0, 10, 0, 3), (0, 10, 5, 8), id="above"),
])
def test_mean_log_against_quadrature(a, b):
    a = np.array(a, dtype=float)
    b = np.array(b, dtype=float)
    nodes, weights = np.polynomial.legendre.leggauss(24)
    nodes = (nodes + 1) / 2
    weights = weights / 2

    def points(low, high):
        return low + (high - low) * nodes

    dx = points(a[0], a[1])[:, None] - points(b[0], b[1])[None, :]
    dy = points(a[2], a[3])[:, None] - points(b[2], b[3])[None, :]
    logs = 0.5 * np.log(dx[:, :, None, None] ** 2 + dy[None, None, :, :] ** 2)
    expected = np.einsum("ijkl,i,j,k,l->", logs, weights, weights, weights, weights)
    assert current.exact_mean_log(a, b) == pytest.approx(expected, abs=1e-9)


def test_far_pairs_meet_the_exact_sum():
    # second squares just inside and just past the switch to the gauss rule
    rects = np.array([square(1.0)] + [square(1.0, current.NEAR * scale, 0.4) for scale in (0.99, 1.01, 2.0)])
    matrix = current.mean_log(rects)
    for j in range(1, len(rects)):
        assert matrix[0, j] == pytest.approx(current.exact_mean_log(rects[0], rects[j]), abs=1e-4)
    assert np.allclose(matrix, matrix.T, atol=1e-4)


def test_mesh_grades_from_both_edges():
    finest = current.FINEST * current.depth(RHO, 20e9) / current.UM
    edges = current.edges(0.0, 10.0, finest)
    cells = np.diff(edges)
    assert edges[0] == 0 and edges[-1] == 10
    assert cells[0] == pytest.approx(finest, rel=0.1)
    assert np.allclose(cells, cells[::-1])
    assert np.all(cells[1:len(cells) // 2] / cells[:len(cells) // 2 - 1] <= current.GROWTH + 1e-9)
    assert len(current.edges(0.0, 0.9, finest)) - 1 >= current.FEWEST


# hand points

@pytest.mark.parametrize("code", CODES)
def test_dc_limit(code):
    width = 10.0
    resistance = solve(code, [line(0.0, width)], [1e6])[0, 0]
    sheet = resistance * width * current.UM
    relative, passed = current.agree(sheet, SHEET, HAND)
    assert passed, f"{code}: {sheet:.5f} ohm/sq at 1 MHz, {relative:.2%} from {SHEET}"


# one column of filaments across the width keeps the current uniform across
# it, as the plate formula assumes
@pytest.mark.parametrize("code", CODES)
def test_plate(code):
    strip = line(0.0, 100 * THICKNESS)
    expected = current.plate(RHO, THICKNESS, 10e9)
    assert expected == pytest.approx(1.507, abs=5e-4)
    ratio = solve(code, [strip], [10e9], columns=1, rows=None if code == "twin" else 8)[0, 0] / dc(strip)
    relative, passed = current.agree(ratio, expected, HAND)
    assert passed, f"{code}: R/Rdc {ratio:.4f}, plate {expected:.4f}, {relative:.2%} apart"


@pytest.mark.parametrize("code", CODES)
def test_free_strip_crowds_to_its_edges(code):
    strip = line(0.0, 100 * THICKNESS)
    ratio = solve(code, [strip], [10e9])[0, 0] / dc(strip)
    assert ratio > 1.5 * current.plate(RHO, THICKNESS, 10e9), f"{code}: R/Rdc {ratio:.3f}"


@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("carrying", [pytest.param(1.0, id="same"), pytest.param(-1.0, id="opposite")])
def test_proximity(code, carrying):
    alone = solve(code, [line(0.0)], FREQUENCIES)[:, 0]
    pair = solve(code, [line(-6.5), line(6.5, carrying=carrying)], FREQUENCIES)
    for resistances in pair.T:
        assert np.all(resistances > alone), f"{code}: pair {resistances}, alone {alone}"


# hand sections, twin against the tcl and both at or above DC
SECTIONS = {
    "lone": [line(0.0)],
    "pair": [line(-6.5), line(6.5)],
    "opposite": [line(-6.5), line(6.5, carrying=-1.0)],
    "narrow_between": [line(-9.0, 6.0), line(0.0, 4.0), line(9.0, 6.0)],
    "split_whole": [current.conductor(RHO, 1.0, [(-12, -8, 0, 3), (8, 12, 0, 3)]),
                    current.conductor(RHO, 1.0, [(-1, 1, 0, 3)])],
    # one conductor of two rects and one of one, equal in resistivity and
    # current: a mirror maps every rect onto one of the same rho and
    # current, but not each conductor onto a conductor
    "split_across": [current.conductor(RHO, 1.0, [(-12, -8, 0, 3), (-1, 1, 0, 3)]),
                     current.conductor(RHO, 1.0, [(8, 12, 0, 3)])],
}


@pytest.mark.parametrize("name", SECTIONS)
def test_hand_section(name):
    conductors = SECTIONS[name]
    twin_figures = current.resistance(conductors, FREQUENCIES)
    tcl = current.run_solve(conductors, FREQUENCIES)
    floor = np.array([dc(item) for item in conductors])
    assert np.all(twin_figures >= floor)
    section = current.Section("line", "TopMetal2", np.array(FREQUENCIES), conductors)
    report = "\n".join(table(section, twin_figures, tcl))
    assert np.all(tcl >= floor), f"the tcl is below DC {floor}:\n{report}"
    assert not misses(section, twin_figures, tcl, BAR), report


# reader

def test_reader_takes_a_listing():
    read = current.read(CASES / "good.txt")
    assert [(s.kind, s.layer, s.line) for s in read.sections] == [
        ("line", "TopMetal2", 2), ("line", "TopMetal2", 8), ("via", "TopVia2", 16)]
    pair = read.sections[1]
    assert pair.frequencies.tolist() == FREQUENCIES
    assert [item.line for item in pair.conductors] == [9, 11]
    assert pair.conductors[1].rects.tolist() == [[8, 18, 11.63, 14.63]]
    assert pair.conductors[0].resistances.tolist() == [2166.80484, 3060.32127]
    assert len(read.kind("via")[0].conductors[0].rects) == 2


@pytest.mark.parametrize("case, count", [
    ("garbled_word", 4),
    ("garbled_line", 5),
    ("wrong_count", 3),
    ("no_conductor", 3),
    ("no_rects", 3),
    ("not_a_number", 3),
    ("no_end", 4),
    ("overlap", 6),
    ("stray", 6),
])
def test_unreadable_listing_raises(case, count):
    path = CASES / f"{case}.txt"
    with pytest.raises(current.SectionError) as caught:
        current.read(path)
    assert f"{path}:{count}:" in str(caught.value)


@pytest.mark.parametrize("text, message", [
    pytest.param("", "no sections", id="empty"),
    pytest.param("section line TopMetal2 frequencies\nend", "section KIND", id="no_frequencies"),
    pytest.param("section line TopMetal2 frequencies inf\nend", "not finite", id="infinite"),
    pytest.param("section wire TopMetal2 frequencies 1e10\nend", "neither", id="kind"),
    pytest.param("section line TopMetal2 frequencies 1e10\nconductor 3.3e-8 1.0 2000\n"
                 "rect 0 1 0 1 2\nend", "4 values", id="rect_count"),
    pytest.param("section line TopMetal2 frequencies 1e10\nconductor 3.3e-8 1.0 2000\n"
                 "rect 1 0 0 1\nend", "no area", id="rect_inside_out"),
    pytest.param("section line TopMetal2 frequencies 1e10\nconductor 3.3e-8 0 2000\n"
                 "rect 0 1 0 1\nend", "no current", id="no_current"),
])
def test_unreadable_text_raises(text, message):
    with pytest.raises(current.SectionError, match=message) as caught:
        current.parse(text, "listing")
    assert str(caught.value).startswith("listing:")


def test_missing_listing_raises():
    with pytest.raises(FileNotFoundError, match="absent.txt"):
        current.read(CASES / "absent.txt")


def test_refused_geometry_raises():
    with pytest.raises(current.RefusedGeometry, match="do not fit"):
        current.run_spiral(*REFUSED, feed=FEED)


# agreement rule

@pytest.mark.parametrize("value, reference, inside", [
    pytest.param(1.0199, 1.0, True, id="above_inside"),
    pytest.param(1.0201, 1.0, False, id="above_past"),
    pytest.param(0.9801, 1.0, True, id="below_inside"),
    pytest.param(0.9799, 1.0, False, id="below_past"),
])
def test_agree_at_the_bar(value, reference, inside):
    relative, passed = current.agree(value, reference, BAR)
    assert passed is inside
    assert relative == pytest.approx(abs(value - reference) / reference)


# the model's cross-sections against the tcl

@pytest.mark.parametrize("cell", CELLS)
def test_cell_lists_its_sections(cell):
    read = listing(cell)
    assert read.kind("line") and len(read.kind("via")) == (1 if cell in UNDERPASS else 0)
    for section in read.sections:
        assert section.frequencies.tolist() == FREQUENCIES
        assert section.kind == ("via" if section.layer == "TopVia2" else "line")


@pytest.mark.parametrize("cell", CELLS)
def test_line_sections(cell):
    report = []
    missed = 0
    for section in listing(cell).kind("line"):
        report += table(section, twin(section), tcl_figures(section))
        missed += len(misses(section, twin(section), tcl_figures(section), BAR))
    assert not missed, "\n".join(report)


# the tcl's figures moved just past the bar from the twin's must miss, and
# just inside it must pass
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("scale, missing", [
    pytest.param(1.021, True, id="above_past"),
    pytest.param(0.979, True, id="below_past"),
    pytest.param(1.019, False, id="above_inside"),
    pytest.param(0.981, False, id="below_inside"),
])
def test_seeded_tcl_figures(cell, scale, missing):
    for section in listing(cell).kind("line"):
        resistances = twin(section)
        seeded = resistances * scale
        count = len(misses(section, resistances, seeded, BAR))
        assert count == (resistances.size if missing else 0)


@pytest.mark.parametrize("cell", UNDERPASS)
def test_via_sections(cell):
    (section,) = listing(cell).kind("via")
    report = table(section, twin(section), tcl_figures(section))
    assert not misses(section, twin(section), tcl_figures(section), VIA_BAR), "\n".join(report)
