import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

IND = (27, 0)
TOPMETAL2 = (134, 0)
METAL1 = (8, 0)
CONT = (6, 0)
ACTIV = (1, 0)
PSD = (14, 0)

# limits (um)
D_MAX = 1.6
PIECE_MAX = 4.0

# a shield edge this short is a strip's end, whose 45 degree cut follows a
# sector edge; the crossing angle is judged on the strips' long sides
END_MAX = 2.5

# largest cosine between a winding edge and a shield edge it crosses
PERPENDICULAR = 1e-6

GDS_HEADER = b"\x00\x06\x00\x02"

COVERAGE = "strips missing under the winding"
ORIENTATION = "strip not perpendicular to the winding"
UNTIED = "strip not tied to the ground ring"
LOOP = "closed loop in the shield"
NO_WINDING = "no winding in the marker"
NO_SHIELD = "no shield under the winding"
NO_SPIRAL = "no spiral in"


class InputError(Exception):
    pass


class Finding(NamedTuple):
    message: str
    x: float | None = None
    y: float | None = None

    def __str__(self):
        if self.x is None:
            return self.message
        return f"{self.message} at ({self.x:.3f}, {self.y:.3f})"


def finding(message, point, dbu):
    return Finding(message, round(point.x * dbu, 4), round(point.y * dbu, 4))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise InputError(f"not a GDS stream: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check_file(path):
    layout, top = read(path)
    layers = {
        layer: region(layout, top, layer)
        for layer in (IND, TOPMETAL2, METAL1, CONT, ACTIV, PSD)
    }

    markers = layers[IND]
    if markers.is_empty():
        return [Finding(f"{NO_SPIRAL} cell {top.name}: no IND marker {IND[0]}/{IND[1]}")]

    findings = []
    for marker in markers.each():
        findings += check_marker(layers, marker, layout.dbu)
    return findings


def check_marker(layers, marker, dbu):
    area = db.Region(marker)
    winding = layers[TOPMETAL2] & area
    shield = layers[METAL1] & area
    ties = layers[CONT] & layers[ACTIV] & layers[PSD] & shield

    findings = []
    if winding.is_empty():
        findings.append(finding(NO_WINDING, marker.bbox().center(), dbu))
    if shield.is_empty():
        findings.append(finding(NO_SHIELD, marker.bbox().center(), dbu))
    if not (winding.is_empty() or shield.is_empty()):
        findings += coverage(winding, shield, area, dbu)
        findings += orientation(winding, shield, area, dbu)
    findings += untied(shield, ties, dbu)
    findings += loops(shield, "Metal1", dbu)
    findings += loops(layers[ACTIV] & area, "Activ", dbu)
    return list(dict.fromkeys(findings))


def to_dbu(value, dbu):
    return round(value / dbu)


def coverage(winding, shield, area, dbu):
    # the lead ends beyond the ring run out through the marker edge
    uncovered = (winding - shield.sized(to_dbu(D_MAX, dbu))).merged()
    inside = uncovered.not_interacting(area.edges())
    return [finding(COVERAGE, piece.bbox().center(), dbu) for piece in inside.each()]


def orientation(winding, shield, area, dbu):
    # edges that the marker cut into the winding are not winding edges
    winding_edges = winding.edges() - area.edges()
    shield_edges = shield.edges()

    findings = []
    for edge in winding_edges.interacting(shield_edges).each():
        for other in shield_edges.interacting(db.Edges(edge)).each():
            findings += meeting(edge, other, dbu)

    for piece in (winding_edges & shield).each():
        if piece.length() * dbu > PIECE_MAX:
            findings.append(finding(ORIENTATION, piece.bbox().center(), dbu))

    pieces = (winding & shield).merged()
    for piece in pieces.not_interacting(winding_edges).each():
        findings.append(finding(ORIENTATION, piece.bbox().center(), dbu))
    return findings


def meeting(edge, other, dbu):
    if edge.is_parallel(other):
        overlap = collinear_overlap(edge, other)
        if overlap is None:
            return []
        return [finding(ORIENTATION, overlap, dbu)]

    point = edge.intersection_point(other)
    if point is None or other.length() * dbu <= END_MAX:
        return []
    cosine = abs(dot(edge.d(), other.d())) / (edge.length() * other.length())
    if cosine > PERPENDICULAR:
        return [finding(ORIENTATION, point, dbu)]
    return []


def dot(first, second):
    return first.x * second.x + first.y * second.y


def cross(first, second):
    return first.x * second.y - first.y * second.x


# the midpoint of the common stretch of two parallel edges, if they lie on
# one line and share more than a point
def collinear_overlap(edge, other):
    direction = edge.d()
    if cross(direction, other.p1 - edge.p1) != 0:
        return None
    length = edge.length()
    ends = sorted(dot(point - edge.p1, direction) / length for point in (other.p1, other.p2))
    start, stop = max(ends[0], 0.0), min(ends[1], length)
    if stop <= start:
        return None
    middle = (start + stop) / 2 / length
    return db.Point(
        round(edge.p1.x + direction.x * middle),
        round(edge.p1.y + direction.y * middle),
    )


def untied(shield, ties, dbu):
    loose = shield.merged().not_interacting(ties)
    return [finding(UNTIED, piece.bbox().center(), dbu) for piece in loose.each()]


def loops(layer, name, dbu):
    findings = []
    for polygon in layer.merged().each():
        for hole in range(polygon.holes()):
            box = db.Polygon(list(polygon.each_point_hole(hole))).bbox()
            findings.append(finding(f"{LOOP} ({name})", box.center(), dbu))
    return findings


def report(path):
    try:
        findings = check_file(path)
    except InputError as error:
        findings, status = [Finding(str(error))], 2
    except Exception as error:
        findings, status = [Finding(f"cannot check {path}: {error!r}")], 2
    else:
        status = 1 if findings else 0

    for item in findings:
        print(f"shield: {path}: {item}")
    if not findings:
        print(f"shield: {path}: pass")
    elif len(findings) == 1:
        print(f"shield: {path}: 1 finding")
    else:
        print(f"shield: {path}: {len(findings)} findings")
    return status


def main(paths):
    if not paths:
        print("usage: shield.py GDS [GDS ...]", file=sys.stderr)
        return 2
    return max(report(path) for path in paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
