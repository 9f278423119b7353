import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import greenhouse
from greenhouse import agree  # noqa: F401, shared with the Greenhouse twin

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "tools" / "spiral_sections.tcl"
SOLVER = ROOT / "lib" / "current.tcl"

MU0 = 4e-7 * math.pi
UM = 1e-6

# mesh, in skin depths at the highest frequency: cells grow from each edge
# by GROWTH up to the coarsest size, and a side never has fewer than
# FEWEST cells; wide sides may coarsen to a WIDEST-th of their span
FINEST = 0.1
GROWTH = 1.3
COARSEST = 0.5
FEWEST = 8
WIDEST = 40

# filament pairs whose centres lie more than NEAR times their largest
# side apart take GAUSS points a side; nearer ones the exact sum
NEAR = 3.0
GAUSS = 2

# logs held at once while the matrix is filled
ELEMENTS = 4_000_000

KINDS = ("line", "via")


class SectionError(ValueError):
    pass


class RefusedGeometry(RuntimeError):
    pass


@dataclass
class Conductor:
    rho: float
    current: float
    rects: np.ndarray
    resistances: np.ndarray = None
    line: int = 0


@dataclass
class Section:
    kind: str
    layer: str
    frequencies: np.ndarray
    conductors: list = field(default_factory=list)
    line: int = 0

    def key(self):
        rows = [(item.rho, item.current, tuple(map(tuple, item.rects))) for item in self.conductors]
        return tuple(self.frequencies), tuple(rows)


@dataclass
class Listing:
    sections: list
    source: str = "<text>"

    def kind(self, kind):
        return [section for section in self.sections if section.kind == kind]


def conductor(rho, current, rects):
    return Conductor(float(rho), float(current), np.array(rects, dtype=float).reshape(-1, 4))


# reader

def number(word, where):
    return greenhouse.number(word, where, SectionError)


def overlap(rects):
    """the first pair of rectangles that share area, or None"""
    x0, x1, y0, y1 = rects.T
    across = np.minimum(x1[:, None], x1[None, :]) - np.maximum(x0[:, None], x0[None, :]) > 1e-9
    along = np.minimum(y1[:, None], y1[None, :]) - np.maximum(y0[:, None], y0[None, :]) > 1e-9
    both = np.argwhere(np.triu(across & along, 1))
    return tuple(both[0]) if len(both) else None


class Reader:
    def __init__(self, source):
        self.source = source
        self.sections = []
        self.section = None
        self.rects = []
        self.places = []

    def where(self, count):
        return f"{self.source}:{count}"

    def close_conductor(self):
        last = self.section.conductors[-1]
        if not self.rects:
            raise SectionError(f"{self.where(last.line)}: a conductor without rects")
        last.rects = np.array(self.rects, dtype=float)
        self.rects = []

    def start(self, words, count):
        where = self.where(count)
        if self.section is not None:
            raise SectionError(f"{where}: a section inside the section of line {self.section.line}")
        if len(words) < 5 or words[3] != "frequencies":
            raise SectionError(f"{where}: a section reads 'section KIND LAYER frequencies F1 ...'")
        if words[1] not in KINDS:
            raise SectionError(f"{where}: section kind {words[1]!r} is neither line nor via")
        frequencies = np.array([number(word, where) for word in words[4:]])
        if np.any(frequencies <= 0):
            raise SectionError(f"{where}: a frequency is not positive")
        self.section = Section(words[1], words[2], frequencies, [], count)
        self.places = []

    def conductor(self, words, count):
        where = self.where(count)
        expected = 2 + len(self.section.frequencies)
        if len(words) - 1 != expected:
            raise SectionError(f"{where}: a conductor of {len(self.section.frequencies)} frequencies "
                               f"takes {expected} values, not {len(words) - 1}")
        values = [number(word, where) for word in words[1:]]
        if values[0] <= 0:
            raise SectionError(f"{where}: resistivity {values[0]:g} is not positive")
        if values[1] == 0:
            raise SectionError(f"{where}: the conductor carries no current")
        if min(values[2:]) <= 0:
            raise SectionError(f"{where}: a resistance is not positive")
        if self.section.conductors:
            self.close_conductor()
        self.section.conductors.append(Conductor(values[0], values[1], None, np.array(values[2:]), count))

    def rect(self, words, count):
        where = self.where(count)
        if not self.section.conductors:
            raise SectionError(f"{where}: a rect before the section's first conductor")
        if len(words) != 5:
            raise SectionError(f"{where}: a rect takes 4 values, not {len(words) - 1}")
        x0, x1, y0, y1 = (number(word, where) for word in words[1:])
        if x1 <= x0 or y1 <= y0:
            raise SectionError(f"{where}: the rect has no area")
        self.rects.append((x0, x1, y0, y1))
        self.places.append(count)

    def end(self, words, count):
        where = self.where(count)
        if len(words) != 1:
            raise SectionError(f"{where}: end takes no values")
        if not self.section.conductors:
            raise SectionError(f"{where}: the section of line {self.section.line} has no conductor")
        self.close_conductor()
        pair = overlap(np.concatenate([item.rects for item in self.section.conductors]))
        if pair is not None:
            first, second = (self.places[index] for index in pair)
            raise SectionError(f"{self.where(second)}: the rect overlaps the one of line {first}")
        self.sections.append(self.section)
        self.section = None


def parse(text, source="<text>"):
    reader = Reader(source)
    count = 0
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]
        if keyword == "section":
            reader.start(words, count)
        elif keyword not in ("conductor", "rect", "end"):
            raise SectionError(f"{reader.where(count)}: unknown line {keyword!r}")
        elif reader.section is None:
            raise SectionError(f"{reader.where(count)}: {keyword!r} outside a section")
        else:
            getattr(reader, keyword)(words, count)

    if reader.section is not None:
        raise SectionError(f"{source}:{count}: the section of line {reader.section.line} has no end")
    if not reader.sections:
        raise SectionError(f"{source}: no sections")
    return Listing(reader.sections, source)


def read(path):
    path = Path(path)
    return parse(path.read_text(), str(path))


def run_spiral(turns, width, space, radius, feed=20.0, frequency=None, timeout=120):
    values = [turns, width, space, radius, feed] + ([frequency] if frequency is not None else [])
    command = ["tclsh", str(RUNNER)] + [f"{value:g}" for value in values]
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ), capture_output=True,
                            text=True, timeout=timeout)
    if result.returncode != 0:
        message = result.stderr.strip() or f"exit status {result.returncode}"
        raise RefusedGeometry(f"{' '.join(command[2:])}: {message}")
    return parse(result.stdout, "spiral_sections.tcl " + " ".join(command[2:]))


def tcl_list(values):
    return "{" + " ".join(repr(float(value)) for value in values) + "}"


def run_solve(conductors, frequencies, columns=None, rows=None, timeout=300):
    """the Tcl solve of lib/current.tcl on the same conductors, as (frequency, conductor)"""
    items = []
    for item in conductors:
        rects = " ".join(tcl_list(rect) for rect in item.rects)
        items.append(f"[dict create rho {item.rho!r} current {item.current!r} rects {{{rects}}}]")
    mesh = ""
    if columns is not None or rows is not None:
        mesh = f" {columns if columns is not None else '{}'} {rows if rows is not None else '{}'}"
    script = "\n".join([
        f"source {{{SOLVER}}}",
        "if {[catch {",
        f"    set rows [current::resistance [list {' '.join(items)}] {tcl_list(frequencies)}{mesh}]",
        "} message]} {",
        "    puts stderr $message",
        "    exit 1",
        "}",
        "foreach row $rows { puts $row }",
        "exit 0",
    ])
    result = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True,
                            timeout=timeout)
    if result.returncode != 0:
        raise RuntimeError(f"current.tcl: {result.stderr.strip() or result.returncode}")
    return np.array([[float(word) for word in line.split()] for line in result.stdout.splitlines()])


# mesh

def depth(rho, frequency):
    return math.sqrt(rho / (math.pi * frequency * MU0))


def edges(low, high, finest, count=None):
    """cell edges from low to high: count equal cells, or cells graded from both ends"""
    span = high - low
    if count is not None:
        return np.linspace(low, high, count + 1)
    largest = min(max(COARSEST * finest / FINEST, span / WIDEST), span / FEWEST)
    size = min(finest, largest)
    sizes = []
    while sum(sizes) < span / 2:
        sizes.append(size)
        size = min(size * GROWTH, largest)

    # the last cell may overshoot the middle: shrink every cell to fit
    sizes = np.array(sizes) * (span / 2 / sum(sizes))
    steps = np.concatenate([sizes, sizes[::-1]])
    result = low + np.concatenate([[0.0], np.cumsum(steps)])
    result[-1] = high
    return result


def filaments(conductors, frequencies, columns=None, rows=None):
    """rectangles (um), owner and resistance per length (ohm/m) of every filament"""
    highest = max(frequencies)
    cells = []
    owner = []
    resistances = []
    for index, item in enumerate(conductors):
        finest = FINEST * depth(item.rho, highest) / UM if highest > 0 else math.inf
        for x0, x1, y0, y1 in item.rects:
            xs = edges(x0, x1, finest, columns)
            ys = edges(y0, y1, finest, rows)
            grid = np.array([(a, b, c, d) for a, b in zip(xs[:-1], xs[1:]) for c, d in zip(ys[:-1], ys[1:])])
            cells.append(grid)
            owner.extend([index] * len(grid))
            area = (grid[:, 1] - grid[:, 0]) * (grid[:, 3] - grid[:, 2]) * UM * UM
            resistances.append(item.rho / area)
    return np.concatenate(cells), np.array(owner), np.concatenate(resistances)


# mean of ln r over two rectangles

def corner(u, v):
    # z^4 (ln z - 25/12) / 24 is a fourth antiderivative of ln z, and for an
    # analytic g, d4 g / du2 dv2 = -g''''. Taken on |u| and |v| its real part
    # has a kink on the axes, which the corner sum of overlapping rectangles
    # sees; pi u v^3 / 12 takes it out.
    u = np.abs(u)
    v = np.abs(v)
    z = u + 1j * v
    zero = z == 0
    logarithm = np.log(np.where(zero, 1.0, z))
    value = -(z ** 4 * (logarithm - 25.0 / 12)).real / 24 + math.pi * u * v ** 3 / 12
    return np.where(zero, 0.0, value)


def exact_mean_log(a, b):
    """mean of ln r over rectangles a and b, arrays of (x0, x1, y0, y1) in um"""
    total = 0.0
    for i, sx in ((1, 1.0), (0, -1.0)):
        for j, su in ((1, 1.0), (0, -1.0)):
            for k, sy in ((3, 1.0), (2, -1.0)):
                for m, sv in ((3, 1.0), (2, -1.0)):
                    total = total + sx * su * sy * sv * corner(a[..., i] - b[..., j], a[..., k] - b[..., m])
    areas = (a[..., 1] - a[..., 0]) * (a[..., 3] - a[..., 2]) * (b[..., 1] - b[..., 0]) * (b[..., 3] - b[..., 2])
    return total / areas


def mean_log(rects):
    """the matrix of mean ln r over every pair of rectangles (um)"""
    count = len(rects)
    centre = np.column_stack([rects[:, :2].mean(axis=1), rects[:, 2:].mean(axis=1)])
    size = np.maximum(rects[:, 1] - rects[:, 0], rects[:, 3] - rects[:, 2])
    nodes, weights = np.polynomial.legendre.leggauss(GAUSS)
    nodes = (nodes + 1) / 2
    weights = np.einsum("i,j,k,l->ijkl", *[weights / 2] * 4).ravel()
    xs = rects[:, 0:1] + (rects[:, 1:2] - rects[:, 0:1]) * nodes
    ys = rects[:, 2:3] + (rects[:, 3:4] - rects[:, 2:3]) * nodes

    result = np.empty((count, count))
    step = max(1, ELEMENTS // (count * len(weights)))
    for start in range(0, count, step):
        block = slice(start, min(count, start + step))

        # gauss points: x of a, y of a, x of b, y of b
        across = (xs[block, None, :, None] - xs[None, :, None, :]) ** 2
        along = (ys[block, None, :, None] - ys[None, :, None, :]) ** 2
        squared = across[:, :, :, None, :, None] + along[:, :, None, :, None, :]
        with np.errstate(divide="ignore"):
            logs = np.log(squared).reshape(squared.shape[0], count, -1)
        result[block] = 0.5 * logs @ weights

        distance = np.hypot(*(centre[block, None, :] - centre[None, :, :]).transpose(2, 0, 1))
        largest = np.maximum(size[block, None], size[None, :])
        rows, columns = np.nonzero(distance <= NEAR * largest)
        result[rows + start, columns] = exact_mean_log(rects[rows + start], rects[columns])
    return result


# solve

def resistance(conductors, frequencies, columns=None, rows=None):
    """resistance per length (ohm/m) of each conductor at each frequency, as (frequency, conductor)"""
    if not conductors:
        raise ValueError("no conductors")
    frequencies = [float(value) for value in np.atleast_1d(frequencies)]
    if any(not math.isfinite(value) or value < 0 for value in frequencies):
        raise ValueError(f"frequencies {frequencies}")
    for item in conductors:
        if not (item.rho > 0 and item.current != 0 and len(item.rects)):
            raise ValueError("a conductor needs a positive resistivity, a current and a rect")
    cells, owner, resistances = filaments(conductors, frequencies, columns, rows)

    # the constant of ln r drops out, since every conductor's current is given
    inductance = -MU0 / (2 * math.pi) * mean_log(cells)
    incidence = np.zeros((len(cells), len(conductors)))
    incidence[np.arange(len(cells)), owner] = 1.0
    currents = np.array([item.current for item in conductors])

    result = []
    for frequency in frequencies:
        impedance = 1j * 2 * math.pi * frequency * inductance
        impedance[np.diag_indices_from(impedance)] += resistances
        unit = np.linalg.solve(impedance, incidence)
        voltages = np.linalg.solve(incidence.T @ unit, currents)
        flowing = unit @ voltages
        loss = np.bincount(owner, weights=resistances * np.abs(flowing) ** 2, minlength=len(conductors))
        result.append(loss / currents ** 2)
    return np.array(result)


def solve(section, columns=None, rows=None):
    return resistance(section.conductors, section.frequencies, columns, rows)


def plate(rho, thickness, frequency):
    """R over its DC value of a plate carrying current uniform across its width, fed from both faces"""
    x = thickness * UM / depth(rho, frequency)
    return x / 2 * (math.sinh(x) + math.sin(x)) / (math.cosh(x) - math.cos(x))


def table(listing):
    """rows of section, kind, layer, conductor, frequency, tcl and twin (ohm/m), all counted from 1"""
    rows = []
    for index, section in enumerate(listing.sections, 1):
        twin = solve(section)
        for k, item in enumerate(section.conductors):
            for f, frequency in enumerate(section.frequencies):
                rows.append((index, section.kind, section.layer, k + 1, frequency,
                             item.resistances[f], twin[f, k]))
    return rows


def main():
    parser = argparse.ArgumentParser(description="2-D current twin of the spiral model's cross-sections")
    parser.add_argument("turns", type=float)
    parser.add_argument("width", type=float)
    parser.add_argument("space", type=float)
    parser.add_argument("radius", type=float)
    parser.add_argument("feed", type=float, nargs="?", default=20.0)
    parser.add_argument("--frequency", type=float)
    options = parser.parse_args()

    try:
        listing = run_spiral(options.turns, options.width, options.space, options.radius, options.feed,
                             options.frequency)
    except RefusedGeometry as error:
        sys.exit(str(error))
    print(f"{'section':<22}{'conductor':>10}{'GHz':>6}{'tcl ohm/m':>13}{'twin ohm/m':>13}{'twin - tcl':>12}")
    for index, kind, layer, k, frequency, tcl, twin in table(listing):
        print(f"{index:>2} {kind:<5}{layer:<14}{k:>10}{frequency / 1e9:>6g}{tcl:>13.2f}{twin:>13.2f}"
              f"{twin / tcl - 1:>+12.2%}")


if __name__ == "__main__":
    main()
