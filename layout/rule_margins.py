"""rule_margins: latch-up tie distance (LU.b) and wide-metal spacing (M1.e/f, Mn.e/f) of drawn
cells as datasheet margins, from each GDS's top cell flattened.

    python3 layout/rule_margins.py CELL.gds [CELL.gds ...]
"""

from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Sequence

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as kdb  # noqa: E402

from cushion_bias.report import Figures, MeasurementError, Parser, run  # noqa: E402

# GDS layer, datatype
ACTIV = (1, 0)
NSD, NSD_BLOCK = (7, 0), (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL, PWELL_BLOCK = (46, 0), (46, 21)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0)}

# LU.b: max. space from N+Activ inside PWell to a substrate tie, um
LU_B = 20.0

# width-and-run classes, um: (figure, line wider than, parallel run more than, min. space)
M1_CLASSES = [("wide", 0.30, 1.0, 0.22),      # M1.e
              ("wide10", 10.0, 10.0, 0.60)]   # M1.f
MN_CLASSES = [("wide", 0.39, 1.0, 0.24),      # Mn.e
              ("wide10", 10.0, 10.0, 0.60)]   # Mn.f
CLASSES = {name: M1_CLASSES if name == "m1" else MN_CLASSES for name in METALS}

DISC_POINTS = 4096       # most points of the inscribed polygon
GDS_HEADER = b"\x00\x06\x00\x02"


class Cell:
    """a GDS's only top cell, flattened one layer at a time"""

    def __init__(self, path: str):
        p = Path(path)
        if not p.is_file():
            raise MeasurementError(f"{path}: no such file")
        with p.open("rb") as f:
            if f.read(4) != GDS_HEADER:
                raise MeasurementError(f"{path}: not a GDS file")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(p))
        except RuntimeError as exc:
            reason = str(exc).splitlines()[0] if str(exc) else "read error"
            raise MeasurementError(f"{path}: unreadable GDS ({reason})") from None
        tops = self.layout.top_cells()
        if not tops:
            raise MeasurementError(f"{path}: no top cell")
        if len(tops) > 1:
            names = ", ".join(c.name for c in tops)
            raise MeasurementError(f"{path}: more than one top cell ({names})")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        if self.region(ACTIV).is_empty():
            raise MeasurementError(f"{path}: cell {self.name} has no shapes on Activ")

    def region(self, layer: tuple[int, int]) -> kdb.Region:
        index = self.layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index)).merged()

    def to_dbu(self, um: float) -> int:
        return int(round(um / self.dbu))


# LU.b

def lu_layers(cell: Cell) -> tuple[kdb.Region, kdb.Region]:
    """N+Activ inside PWell and the substrate ties, as the rules' derived layers define them"""
    activ = cell.region(ACTIV)
    psd = cell.region(PSD)
    extent = kdb.Region(activ.bbox().enlarged(1, 1))
    pwell = (extent - (cell.region(NWELL) + cell.region(PWELL_BLOCK))) + cell.region(PWELL)
    nsd = (extent - (psd + cell.region(NSD_BLOCK))) + cell.region(NSD)
    nplus = (activ & nsd) & pwell
    ties = (activ & psd) & pwell
    return nplus.merged(), ties.merged()


def disc(r: int) -> list[tuple[int, int]]:
    """a regular polygon inscribed in the circle of radius r about the origin, counter-clockwise,
    with enough points to be within 0.5 dbu of the circle"""
    n = min(DISC_POINTS, max(8, math.ceil(math.pi / math.acos(1 - 0.5 / r))))
    return [(round(r * math.cos(2 * math.pi * k / n)), round(r * math.sin(2 * math.pi * k / n)))
            for k in range(n)]


def convex_sum(p: list[tuple[int, int]], q: list[tuple[int, int]]) -> kdb.Polygon:
    """Minkowski sum of two convex counter-clockwise polygons, their edges merged by angle"""
    def lowest_first(pts):
        k = min(range(len(pts)), key=lambda i: (pts[i][1], pts[i][0]))
        return pts[k:] + pts[:k]
    p, q = lowest_first(p), lowest_first(q)
    p, q = p + p[:2], q + q[:2]
    i = j = 0
    out = []
    while i < len(p) - 2 or j < len(q) - 2:
        out.append(kdb.Point(p[i][0] + q[j][0], p[i][1] + q[j][1]))
        ex, ey = p[i + 1][0] - p[i][0], p[i + 1][1] - p[i][1]
        fx, fy = q[j + 1][0] - q[j][0], q[j + 1][1] - q[j][1]
        cross = ex * fy - ey * fx
        if cross >= 0 and i < len(p) - 2:
            i += 1
        if cross <= 0 and j < len(q) - 2:
            j += 1
    return kdb.Polygon(out)


def counter_clockwise(poly: kdb.Polygon) -> list[tuple[int, int]]:
    pts = [(pt.x, pt.y) for pt in poly.each_point_hull()]
    twice_area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]))
    return pts if twice_area > 0 else pts[::-1]


def farthest_from(area: kdb.Region, ties: kdb.Region) -> int:
    """max over the points of area of the Euclidean distance to the nearest tie, dbu (to 1 dbu):
    the least r at which the ties grown by r cover the area"""
    pieces = [counter_clockwise(p) for p in ties.decompose_convex_to_region().each()]

    def covered(r: int) -> bool:
        if r == 0:
            return (area - ties).is_empty()
        d = disc(r)
        grown = kdb.Region()
        for piece in pieces:
            grown.insert(convex_sum(piece, d))
        return (area - grown).is_empty()

    box = (area + ties).bbox()
    lo, hi = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 1
    if covered(lo):
        return 0
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if covered(mid):
            hi = mid
        else:
            lo = mid
    return hi


def lub_figures(cell: Cell) -> Figures:
    nplus, ties = lu_layers(cell)
    figs: Figures = [(f"{cell.name}.nplus_areas", nplus.count()),
                     (f"{cell.name}.substrate_ties", ties.count())]
    if nplus.is_empty():
        return figs
    if ties.is_empty():
        raise MeasurementError(f"cell {cell.name}: N+Activ in PWell and no substrate tie "
                               "(pSD Activ in PWell); LU.b distance unbounded")
    far = farthest_from(nplus, ties)
    figs.append((f"{cell.name}.lub_max_um", far * cell.dbu))
    figs.append((f"{cell.name}.lub_margin_um", (cell.to_dbu(LU_B) - far) * cell.dbu))
    return figs


# wide-metal space

def wide_space(metal: kdb.Region, wider: int, run: int, extent: int,
               start: int) -> tuple[int, int | None]:
    """parts of metal wider than `wider` (the rule deck's sizing down and up by half of it) and
    the least space from any metal edge to them over a parallel run of more than `run`, dbu"""
    half = wider // 2
    wide = metal.sized(-half).sized(half).merged()
    if wide.is_empty():
        return 0, None
    # Unshielded: a wide part's edges lie on its metal's, and with shielding they hide the space
    # between two wide lines.
    d = start
    while True:
        pairs = metal.separation_check(wide, d, min_projection=run + 1, shielded=False)
        spaces = [ep.distance() for ep in pairs.each()]
        if spaces:
            return wide.count(), min(spaces)
        if d > extent:
            return wide.count(), None
        d *= 2


def metal_figures(cell: Cell) -> Figures:
    figs: Figures = []
    for name, layer in METALS.items():
        metal = cell.region(layer)
        box = metal.bbox()
        extent = max(box.width(), box.height())
        for label, wider, run_um, limit in CLASSES[name]:
            key = f"{cell.name}.{name}_{label}"
            lines, space = wide_space(metal, cell.to_dbu(wider), cell.to_dbu(run_um), extent,
                                      2 * cell.to_dbu(limit))
            figs.append((f"{key}_lines", lines))
            if lines == 0:
                continue
            if space is None:
                figs.append((f"{key}_neighbours", 0))
                continue
            figs.append((f"{key}_space_um", space * cell.dbu))
            figs.append((f"{key}_margin_um", (space - cell.to_dbu(limit)) * cell.dbu))
    return figs


def measure(argv: Sequence[str] | None) -> Figures:
    parser = Parser(prog="rule_margins", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="one GDS a cell")
    args = parser.parse_args(argv)
    cells = [Cell(path) for path in args.gds]
    seen: set[str] = set()
    for cell in cells:
        if cell.name in seen:
            raise MeasurementError(f"cell {cell.name} given twice")
        seen.add(cell.name)
    figs: Figures = []
    for cell in cells:
        figs += lub_figures(cell)
        figs += metal_figures(cell)
    return figs


def main(argv: Sequence[str] | None = None) -> int:
    return run(measure, "rule_margins", argv)


if __name__ == "__main__":
    sys.exit(main())
