import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tools" / "spiral_segments.tcl"

MU0 = 4e-7 * math.pi
UM = 1e-6
COS_22_5 = math.cos(math.pi / 8)

# Mohan's coefficients for octagons
CURRENT_SHEET = (1.07, 2.29, 0.0, 0.19)
WHEELER = (2.25, 3.55)

NODES = 24
ANGLE = 1e-9
EQUAL_WIDTH = 1e-9


class SegmentError(ValueError):
    pass


class RefusedGeometry(RuntimeError):
    pass


@dataclass
class Segments:
    start: np.ndarray
    end: np.ndarray
    width: np.ndarray
    thickness: np.ndarray
    layer: list

    def __len__(self):
        return len(self.layer)

    @property
    def length(self):
        return np.linalg.norm(self.end - self.start, axis=1)

    @property
    def direction(self):
        return (self.end - self.start) / self.length[:, None]


@dataclass
class Listing:
    segments: Segments
    ls: float
    parameters: dict = field(default_factory=dict)


def segments(rows):
    """rows of (x1, y1, x2, y2, z, width, thickness, layer), in um"""
    rows = list(rows)
    if not rows:
        raise SegmentError("no segments")
    values = np.array([row[:7] for row in rows], dtype=float)
    if not np.all(np.isfinite(values)):
        raise SegmentError("a segment has a coordinate or size that is not finite")
    start = np.column_stack([values[:, 0], values[:, 1], values[:, 4]])
    end = np.column_stack([values[:, 2], values[:, 3], values[:, 4]])
    result = Segments(start, end, values[:, 5], values[:, 6], [str(row[7]) for row in rows])

    zero = np.flatnonzero(result.length == 0)
    if zero.size:
        raise SegmentError(f"segment {zero[0] + 1} has zero length")
    flat = np.flatnonzero((result.width <= 0) | (result.thickness <= 0))
    if flat.size:
        raise SegmentError(f"segment {flat[0] + 1} has no width or thickness")
    return result


def number(word, where, error=SegmentError):
    try:
        value = float(word)
    except ValueError:
        raise error(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {word!r} is not finite")
    return value


def parse(text, source="<text>"):
    rows = []
    ls = None
    parameters = None
    for count, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{count}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]

        if keyword == "segment":
            if len(words) != 9:
                raise SegmentError(f"{where}: a segment has 8 fields, not {len(words) - 1}")
            rows.append([number(word, where) for word in words[1:8]] + [words[8]])
        elif keyword == "ls":
            if len(words) != 2:
                raise SegmentError(f"{where}: ls takes one value")
            if ls is not None:
                raise SegmentError(f"{where}: a second ls line")
            ls = number(words[1], where)
            if ls <= 0:
                raise SegmentError(f"{where}: ls {ls} is not positive")
        elif keyword == "spiral":
            if parameters is not None:
                raise SegmentError(f"{where}: a second spiral line")
            if len(words) % 2 == 0:
                raise SegmentError(f"{where}: spiral takes name and value pairs")
            parameters = {name: number(value, where) for name, value in zip(words[1::2], words[2::2])}
        else:
            raise SegmentError(f"{where}: unknown line {keyword!r}")

    if not rows:
        raise SegmentError(f"{source}: no segments")
    if ls is None:
        raise SegmentError(f"{source}: no ls line")
    try:
        listed = segments(rows)
    except SegmentError as error:
        raise SegmentError(f"{source}: {error}") from None
    return Listing(listed, ls, parameters or {})


def read(path):
    path = Path(path)
    return parse(path.read_text(), str(path))


def run_spiral(turns, width, space, radius, feed=20.0, timeout=60):
    environment = dict(os.environ)
    command = ["tclsh", str(RUNNER)] + [f"{value:g}" for value in (turns, width, space, radius, feed)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                            text=True, timeout=timeout)
    if result.returncode != 0:
        message = result.stderr.strip() or f"exit status {result.returncode}"
        raise RefusedGeometry(f"{' '.join(command[2:])}: {message}")
    return parse(result.stdout, "spiral_segments.tcl " + " ".join(command[2:]))


def self_inductance(length, width, thickness):
    size = np.asarray(width) + np.asarray(thickness)
    length = np.asarray(length)
    bracket = np.log(2 * length / size) + 0.50049 + size / (3 * length)
    return MU0 / (2 * math.pi) * length * bracket * UM


def gmd(distance, width):
    ratio = np.asarray(distance, dtype=float) / width
    series = sum(1 / (k * ratio ** (2 * n)) for n, k in enumerate((12, 60, 168, 360, 660), 1))
    return distance * np.exp(-series)


def clustered_nodes(count=NODES):
    # the substitution v^3 / (v^3 + (1 - v)^3) flattens the log singularity
    # at a shared corner or a crossing, which sit on the ends of a piece
    x, w = np.polynomial.legendre.leggauss(count)
    v = (x + 1) / 2
    cube = v ** 3 + (1 - v) ** 3
    node = v ** 3 / cube
    weight = w / 2 * 3 * v ** 2 * (1 - v) ** 2 / cube ** 2
    return node, weight


def line_integral(x0, x1, rho):
    # integral of 1 / sqrt(x^2 + rho^2) from x0 to x1, in the form without
    # cancellation on each side, so that rho = 0 off the segment stays finite
    r0 = np.hypot(x0, rho)
    r1 = np.hypot(x1, rho)
    with np.errstate(divide="ignore", invalid="ignore"):
        ahead = np.log((x1 + r1) / (x0 + r0))
        behind = np.log((r0 - x0) / (r1 - x1))
        across = np.log((x1 + r1) * (r0 - x0)) - 2 * np.log(rho)
    return np.where(x0 >= 0, ahead, np.where(x1 <= 0, behind, across))


def pair_mutuals(listed, first, second, nodes=NODES):
    first = np.asarray(first)
    second = np.asarray(second)
    p0 = listed.start[first]
    q0 = listed.start[second]
    la = listed.length[first]
    lb = listed.length[second]
    ua = listed.direction[first]
    ub = listed.direction[second]

    cosine = np.einsum("ij,ij->i", ua, ub)
    sine = np.linalg.norm(np.cross(ua, ub), axis=1)
    parallel = sine < ANGLE
    perpendicular = np.abs(cosine) < ANGLE
    offset = q0 - p0

    # gmd for parallel pairs of one layer and width; its series diverges
    # below d = w, so collinear pieces keep the plain distance
    layer_a = np.array(listed.layer, dtype=object)[first]
    layer_b = np.array(listed.layer, dtype=object)[second]
    side_by_side = parallel & (layer_a == layer_b) & (
        np.abs(listed.width[first] - listed.width[second]) < EQUAL_WIDTH)
    across = offset - np.einsum("ij,ij->i", offset, ua)[:, None] * ua
    distance = np.linalg.norm(across, axis=1)
    width = listed.width[first]
    scaled = side_by_side & (distance >= width)
    scale = np.ones_like(distance)
    scale[scaled] = gmd(distance[scaled], width[scaled]) / distance[scaled]

    # pieces of a between the singular places
    along_a = np.einsum("ij,ij->i", offset, ua)
    along_b = np.einsum("ij,ij->i", offset, ub)
    nearest = np.where(parallel, 0.0, (along_a - cosine * along_b) / np.maximum(sine, ANGLE) ** 2)
    breaks = np.column_stack([np.zeros_like(la), la, nearest, along_a, along_a + cosine * lb])
    breaks = np.sort(np.clip(breaks, 0, la[:, None]), axis=1)
    lower = breaks[:, :-1]
    span = np.diff(breaks, axis=1)
    span[span < 1e-9 * la[:, None]] = 0.0

    node, weight = clustered_nodes(nodes)
    s = lower[..., None] + span[..., None] * node
    weights = span[..., None] * weight
    points = p0[:, None, None, :] + s[..., None] * ua[:, None, None, :]
    relative = points - q0[:, None, None, :]
    along = np.einsum("pknj,pj->pkn", relative, ub)
    rho = np.linalg.norm(relative - along[..., None] * ub[:, None, None, :], axis=-1)
    rho = rho * scale[:, None, None]

    inner = line_integral(-along, lb[:, None, None] - along, rho)
    inner = np.where(weights > 0, inner, 0.0)
    total = np.sum(weights * inner, axis=(1, 2))
    mutual = MU0 / (4 * math.pi) * cosine * total * UM
    mutual = np.where(perpendicular, 0.0, mutual)

    bad = ~np.isfinite(mutual)
    if np.any(bad):
        i, j = first[bad][0] + 1, second[bad][0] + 1
        raise SegmentError(f"segments {i} and {j} overlap: their mutual inductance is not finite")
    return mutual


def mutual(listed, i, j):
    return float(pair_mutuals(listed, [i], [j])[0])


def inductance(listed):
    if isinstance(listed, Listing):
        listed = listed.segments
    if len(listed) == 0:
        raise SegmentError("no segments")
    own = self_inductance(listed.length, listed.width, listed.thickness)
    first, second = np.triu_indices(len(listed), 1)
    mutuals = pair_mutuals(listed, first, second) if len(first) else np.zeros(0)
    return float(np.sum(own) + 2 * np.sum(mutuals))


def octagon(turns, width, space, radius):
    outer = 2 * radius * COS_22_5
    inner = outer - 2 * turns * width - 2 * (turns - 1) * space
    if inner <= 0:
        raise ValueError(f"{turns} turns of {width} um and {space} um fill the {radius} um octagon")
    average = (outer + inner) / 2 * UM
    fill = (outer - inner) / (outer + inner)
    return average, fill


def current_sheet(turns, width, space, radius):
    average, fill = octagon(turns, width, space, radius)
    c1, c2, c3, c4 = CURRENT_SHEET
    return MU0 * turns ** 2 * average * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def modified_wheeler(turns, width, space, radius):
    average, fill = octagon(turns, width, space, radius)
    k1, k2 = WHEELER
    return k1 * MU0 * turns ** 2 * average / (1 + k2 * fill)


def agree(value, reference, tolerance):
    """relative difference against the reference, and whether it is within tolerance"""
    value = float(value)
    reference = float(reference)
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise ValueError(f"cannot compare {value} with {reference}")
    if reference == 0:
        raise ValueError("the reference is zero")
    relative = abs(value - reference) / abs(reference)
    return relative, relative <= tolerance


def main():
    parser = argparse.ArgumentParser(description="Greenhouse twin and closed forms of an octagonal spiral")
    parser.add_argument("turns", type=float)
    parser.add_argument("width", type=float)
    parser.add_argument("space", type=float)
    parser.add_argument("radius", type=float)
    parser.add_argument("feed", type=float, nargs="?", default=20.0)
    options = parser.parse_args()

    try:
        listing = run_spiral(options.turns, options.width, options.space, options.radius, options.feed)
    except RefusedGeometry as error:
        sys.exit(str(error))
    geometry = (options.turns, options.width, options.space, options.radius)
    twin = inductance(listing)
    sheet = current_sheet(*geometry)
    wheeler = modified_wheeler(*geometry)

    print(f"segments          {len(listing.segments)}")
    print(f"tcl ls            {listing.ls * 1e9:.4f} nH")
    for name, value in (("twin", twin), ("current sheet", sheet), ("modified wheeler", wheeler)):
        print(f"{name:<18}{value * 1e9:.4f} nH  {value / listing.ls - 1:+.2%}")


if __name__ == "__main__":
    main()
