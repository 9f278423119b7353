import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "greenhouse"

sys.path.insert(0, str(ROOT / "tools"))
import greenhouse  # noqa: E402
from conftest import pending_misses  # noqa: E402

FILAMENT = greenhouse.MU0 / (2 * math.pi) * greenhouse.UM
FEED = 20.0

CELLS = [(1.5, 10, 3, 80), (2.5, 10, 3, 100), (1, 20, 3, 107.5), (1, 20, 3, 128.5), (1, 20, 3, 148.5)]

SWEEP = [
    (1.5, 5, 2, 60), (1.5, 15, 5, 100), (1.5, 10, 3, 150), (1.75, 6, 2.5, 65),
    (2, 8, 2, 70), (2, 12, 4, 120), (2.25, 9, 3.5, 85), (2.5, 5, 5, 60),
    (2.5, 15, 2, 130), (2.5, 7, 3, 90), (2.625, 13, 4.5, 140), (3, 5, 2, 60),
    (3, 10, 4, 110), (3, 15, 5, 150), (3.5, 6, 3, 80), (3.5, 12, 2, 120),
    (3.5, 9, 5, 140), (3.875, 7, 2, 100), (4, 5, 2, 70), (4, 8, 4, 100),
    (4, 14, 3, 150), (4.5, 5, 3, 80), (4.5, 10, 2, 130), (4.5, 11, 5, 150),
]

# 4.5 turns of 20 um pitch need far more than a 60 um radius
REFUSED = (4.5, 15, 5, 60)


def name(geometry):
    turns, width, space, radius = geometry
    return f"t{turns:g}_w{width:g}_s{space:g}_r{radius:g}"


@functools.lru_cache(maxsize=None)
def listing(geometry):
    return greenhouse.run_spiral(*geometry, feed=FEED)


def bar(x1, y1, x2, y2, z=9.0, width=1.0, thickness=1.0, layer="TopMetal2"):
    return (x1, y1, x2, y2, z, width, thickness, layer)


def mutual(*rows):
    return greenhouse.mutual(greenhouse.segments(rows), 0, 1)


def parallel(length, distance):
    return FILAMENT * (length * math.asinh(length / distance) - math.hypot(length, distance) + distance)


# grover's pair meeting at a point, theta between the directions away from it
def corner(l, m, theta):
    far = math.sqrt(l * l + m * m - 2 * l * m * math.cos(theta))
    return FILAMENT * math.cos(theta) * (l * math.atanh(m / (l + far)) + m * math.atanh(l / (m + far)))


def ray(angle, length):
    return length * math.cos(angle), length * math.sin(angle)


def close(value, reference, tolerance=1e-4):
    return abs(value - reference) <= tolerance * abs(reference)


# hand checks of the numeric mutual

@pytest.mark.parametrize("length, distance", [
    pytest.param(100, 13, id="l100_d13"),
    pytest.param(100, 1, id="l100_d1"),
    pytest.param(50, 200, id="l50_d200"),
    pytest.param(100, 0.1, id="l100_d0p1"),
])
def test_parallel_filaments(length, distance):
    # unequal widths keep the plain distance
    assert close(mutual(bar(0, 0, length, 0), bar(0, distance, length, distance, width=2)),
                 parallel(length, distance))
    assert close(mutual(bar(0, 0, length, 0), bar(length, distance, 0, distance, width=2)),
                 -parallel(length, distance))


@pytest.mark.parametrize("l, m, degrees", [
    pytest.param(l, m, degrees, id=f"l{l}_m{m}_a{degrees}")
    for l, m, degrees in [(100, 60, 45), (100, 100, 135), (30, 100, 20), (100, 100, 170), (100, 100, 5), (80, 40, 60)]
])
def test_filaments_meeting_at_a_corner(l, m, degrees):
    theta = math.radians(degrees)
    x, y = ray(theta, m)
    outwards = mutual(bar(0, 0, l, 0), bar(0, 0, x, y))
    through = mutual(bar(l, 0, 0, 0), bar(0, 0, x, y))
    assert close(outwards, corner(l, m, theta))
    assert close(through, -corner(l, m, theta))


def test_perpendicular_filaments_give_zero():
    assert mutual(bar(0, 0, 100, 0), bar(0, 0, 0, 100)) == 0
    assert mutual(bar(-50, 0, 50, 0), bar(0, -50, 0, 50)) == 0


def test_crossing_filaments():
    theta = math.radians(50)
    l1, l2, m1, m2 = 40.0, 70.0, 55.0, 30.0
    start = ray(theta + math.pi, m1)
    end = ray(theta, m2)
    expected = (corner(l2, m2, theta) + corner(l1, m1, theta)
                - corner(l2, m1, math.pi - theta) - corner(l1, m2, math.pi - theta))
    assert close(mutual(bar(-l1, 0, l2, 0), bar(*start, *end)), expected)


def test_segment_ending_on_another():
    theta = math.radians(60)
    l1, l2, m = 40.0, 70.0, 50.0
    expected = corner(l2, m, theta) - corner(l1, m, math.pi - theta)
    assert close(mutual(bar(-l1, 0, l2, 0), bar(0, 0, *ray(theta, m))), expected)
    assert close(mutual(bar(0, 0, *ray(theta, m)), bar(-l1, 0, l2, 0)), expected)


@pytest.mark.parametrize("gap", [pytest.param(0.0, id="touching"), pytest.param(7.0, id="gap7")])
def test_collinear_filaments(gap):
    l, m = 30.0, 50.0

    def f(u):
        return u * math.log(u) if u > 0 else 0.0

    expected = FILAMENT / 2 * (f(l + m + gap) + f(gap) - f(l + gap) - f(m + gap))
    assert close(mutual(bar(0, 0, l, 0), bar(l + gap, 0, l + gap + m, 0)), expected)


# lines that cross off both segments: against a brute product rule
def test_lines_crossing_off_the_segments():
    rows = [bar(0, 0, 10, 0), bar(20, 5, 35, -10)]
    listed = greenhouse.segments(rows)
    x, w = np.polynomial.legendre.leggauss(200)
    t = (x + 1) / 2
    a = listed.start[0] + t[:, None] * (listed.end[0] - listed.start[0])
    b = listed.start[1] + t[:, None] * (listed.end[1] - listed.start[1])
    distance = np.linalg.norm(a[:, None, :] - b[None, :, :], axis=-1)
    weights = np.outer(w, w) / 4 * listed.length[0] * listed.length[1]
    cosine = listed.direction[0] @ listed.direction[1]
    expected = greenhouse.MU0 / (4 * math.pi) * cosine * np.sum(weights / distance) * greenhouse.UM
    assert close(greenhouse.mutual(listed, 0, 1), expected, 1e-8)
    assert close(greenhouse.mutual(listed, 1, 0), expected, 1e-8)


def test_pairs_in_two_layers_use_the_plain_distance():
    lower = bar(0, 0, 100, 0, z=5.0, width=10, layer="TopMetal1")
    upper = bar(0, 0, 100, 0, z=9.0, width=10, layer="TopMetal2")
    assert close(mutual(lower, upper), parallel(100, 4.0))


def test_side_by_side_pair_uses_the_gmd():
    distance, width = 13.0, 10.0
    ratio = distance / width
    log_gmd = math.log(distance) - sum(1 / (k * ratio ** (2 * n))
                                       for n, k in enumerate((12, 60, 168, 360, 660), 1))
    rows = [bar(0, 0, 100, 0, width=width), bar(0, distance, 100, distance, width=width)]
    assert close(float(greenhouse.gmd(distance, width)), math.exp(log_gmd), 1e-12)
    assert close(mutual(*rows), parallel(100, math.exp(log_gmd)))


def test_self_inductance_of_a_bar():
    assert close(float(greenhouse.self_inductance(100, 10, 3)), 6.554383e-11, 1e-6)


def test_square_loop():
    side, width, thickness = 100.0, 10.0, 3.0
    own = float(greenhouse.self_inductance(side, width, thickness))
    expected = 4 * own - 4 * parallel(side, float(greenhouse.gmd(side, width)))
    loop = greenhouse.read(CASES / "good.txt")
    assert close(greenhouse.inductance(loop), expected)
    assert close(loop.ls, expected)


def test_triangle_loop():
    side = 100.0
    corners = [ray(math.radians(90 + 120 * k), side / math.sqrt(3)) for k in range(4)]
    rows = [bar(*corners[k], *corners[k + 1], width=5, thickness=3) for k in range(3)]
    own = float(greenhouse.self_inductance(side, 5, 3))
    expected = 3 * own - 6 * corner(side, side, math.radians(60))
    assert close(greenhouse.inductance(greenhouse.segments(rows)), expected)


# reader

def test_reader_takes_a_listing():
    text = "\n".join([
        "# test input",
        "spiral turns 1.5 width 10.0 space 3.0 radius 80.0 feed 20.0",
        "segment 0 0 100 0 9.0 10 3 TopMetal2",
        "",
        "segment 100 0 100 100 5.5 10 2 TopMetal1",
        "ls 5.6e-10",
    ])
    read = greenhouse.parse(text)
    assert read.parameters == {"turns": 1.5, "width": 10, "space": 3, "radius": 80, "feed": 20}
    assert read.ls == 5.6e-10
    assert read.segments.layer == ["TopMetal2", "TopMetal1"]
    assert read.segments.start[1].tolist() == [100, 0, 5.5]


@pytest.mark.parametrize("case", ["garbled_word", "garbled_count", "no_segments", "no_ls", "zero_length"])
def test_unreadable_listing_raises(case):
    with pytest.raises(greenhouse.SegmentError):
        greenhouse.read(CASES / f"{case}.txt")


def test_missing_listing_raises():
    with pytest.raises(FileNotFoundError):
        greenhouse.read(CASES / "absent.txt")


def test_empty_list_raises():
    with pytest.raises(greenhouse.SegmentError):
        greenhouse.segments([])
    with pytest.raises(greenhouse.SegmentError):
        greenhouse.parse("")


def test_zero_length_segment_raises():
    with pytest.raises(greenhouse.SegmentError):
        greenhouse.segments([bar(0, 0, 100, 0), bar(3, 4, 3, 4)])


def test_overlapping_segments_raise():
    with pytest.raises(greenhouse.SegmentError):
        greenhouse.inductance(greenhouse.segments([bar(0, 0, 100, 0), bar(50, 0, 150, 0)]))


# agreement rule

@pytest.mark.parametrize("tolerance, value, reference, inside", [
    pytest.param(0.01, 1.0, 1.0099, True, id="1pc_above_inside"),
    pytest.param(0.01, 1.0, 1.0102, False, id="1pc_above_past"),
    pytest.param(0.01, 1.0, 0.9902, True, id="1pc_below_inside"),
    pytest.param(0.01, 1.0, 0.9898, False, id="1pc_below_past"),
    pytest.param(0.1, 1.0, 1.099, True, id="10pc_above_inside"),
    pytest.param(0.1, 1.0, 1.112, False, id="10pc_above_past"),
    pytest.param(0.1, 1.0, 0.9092, True, id="10pc_below_inside"),
    pytest.param(0.1, 1.0, 0.899, False, id="10pc_below_past"),
])
def test_agree_at_the_tolerance(tolerance, value, reference, inside):
    for a, b in ((value, reference), (reference, value)):
        relative, passed = greenhouse.agree(a, b, tolerance)
        assert passed is inside
        assert (relative <= tolerance) is inside
        assert relative == pytest.approx(abs(a - b) / b)


@pytest.mark.parametrize("value, reference", [
    pytest.param(1.0, 0.0, id="zero_reference"),
    pytest.param(math.nan, 1.0, id="nan_value"),
    pytest.param(1.0, math.inf, id="infinite_reference"),
])
def test_agree_refuses_a_bad_pair(value, reference):
    with pytest.raises(ValueError):
        greenhouse.agree(value, reference, 0.01)


# closed forms

# d_out 184.776 um, d_in 138.776 um, d_avg 161.776 um, rho 0.14217
def test_closed_forms_by_hand():
    assert close(greenhouse.current_sheet(2, 10, 3, 100), 1.2108e-9)
    assert close(greenhouse.modified_wheeler(2, 10, 3, 100), 1.2159e-9)


def test_closed_form_refuses_a_filled_octagon():
    with pytest.raises(ValueError):
        greenhouse.current_sheet(4.5, 15, 5, 60)


# pending list

def test_pending_rows():
    text = "\n".join([
        "# cells",
        "cells:vco  waits for the leaves",
        "",
        "tests:spiral-1.3  a Tcl test, not for pytest",
        "tests:test_twin[t4.5_w5_s2_r150]  the twin is 1.2 % off",
        "   # indented comment",
        "tests:test_closed_form[t1.5_w5_s2_r60]   the current sheet is 11 % off ",
    ])
    assert pending_misses(text) == {
        "test_twin[t4.5_w5_s2_r150]": "the twin is 1.2 % off",
        "test_closed_form[t1.5_w5_s2_r60]": "the current sheet is 11 % off",
    }


@pytest.mark.parametrize("text", [
    pytest.param("tests:test_twin[t1.5_w5_s2_r60]", id="no_reason"),
    pytest.param("tests:test_a  one\ntests:test_a  two", id="twice"),
])
def test_pending_row_without_reason_or_twice_raises(text):
    with pytest.raises(ValueError):
        pending_misses(text)


# against the tcl

def test_sweep_spans_the_ranges():
    turns, widths, spaces, radii = zip(*SWEEP)
    assert (min(turns), max(turns)) == (1.5, 4.5)
    assert (min(widths), max(widths)) == (5, 15)
    assert (min(spaces), max(spaces)) == (2, 5)
    assert (min(radii), max(radii)) == (60, 150)
    assert len(set(SWEEP)) >= 20 and not set(SWEEP) & set(CELLS)


def test_refused_geometry_raises():
    listing(CELLS[0])
    with pytest.raises(greenhouse.RefusedGeometry):
        greenhouse.run_spiral(*REFUSED, feed=FEED)


@pytest.mark.parametrize("geometry", CELLS, ids=name)
def test_listing_names_its_geometry(geometry):
    turns, width, space, radius = geometry
    assert listing(geometry).parameters == {
        "turns": turns, "width": width, "space": space, "radius": radius, "feed": FEED}


@pytest.mark.parametrize("geometry", CELLS + SWEEP, ids=name)
def test_twin(geometry):
    read = listing(geometry)
    twin = greenhouse.inductance(read)
    relative, passed = greenhouse.agree(twin, read.ls, 0.01)
    assert passed, f"twin {twin * 1e9:.4f} nH, tcl {read.ls * 1e9:.4f} nH, {relative:.2%} apart"


@pytest.mark.parametrize("geometry", CELLS + SWEEP, ids=name)
def test_closed_form(geometry):
    read = listing(geometry)
    sheet = greenhouse.current_sheet(*geometry)
    wheeler = greenhouse.modified_wheeler(*geometry)
    relative, passed = greenhouse.agree(sheet, read.ls, 0.1)
    assert passed, (f"current sheet {sheet * 1e9:.4f} nH, tcl {read.ls * 1e9:.4f} nH, {relative:.2%} apart "
                    f"(modified wheeler {wheeler * 1e9:.4f} nH, {wheeler / read.ls - 1:+.2%})")
