"""common: what the drawn cells share. One layout of the kit's technology with its PCells
(library SG13_dev) and standard cells (the kit's own GDS), via stacks, contact rows, well and
substrate ties, pins and labels. Sizes in um; the database unit is 1 nm, shapes on a 5 nm grid."""

import os

import pya

UM = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PURPOSE = {"drawing": 0, "pin": 2, "text": 25}

VIA = 0.19      # Via1 to Via4, square
VIA_SP = 0.22   # their spacing
V1_PAD = (0.21, 0.29)   # Metal1 under a Via1 on a 0.16 um strip (V1.c1)

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def snap(x):
    """to the 5 nm grid, in um"""
    return round(x * 200.0) / 200.0


def dbu(x):
    return int(round(x * UM / 5.0)) * 5


class Drawer:
    """one layout; each PCell variant and each kit cell made once"""

    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 1.0 / UM
        self.ly.technology_name = "sg13g2"
        self.pcells = {}
        self.kit = None

    def layer(self, name, purpose="drawing"):
        num, dt = LAYERS[name]
        return self.ly.layer(num, PURPOSE[purpose] if purpose != "drawing" else dt)

    def pcell(self, kind, **params):
        """a PCell variant of SG13_dev, sizes as the kit writes them ('8u')"""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise RuntimeError(f"no PCell {kind} {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def kit_cell(self, name):
        """a standard cell copied whole from the kit's own layout"""
        if name not in self.pcells:
            if self.kit is None:
                self.kit = pya.Layout()
                self.kit.read(os.path.join(os.environ["PDK_ROOT"], KIT_CELLS))
            if not self.kit.has_cell(name):
                raise RuntimeError(f"the kit has no standard cell {name}")
            cell = self.ly.create_cell(name)
            cell.copy_tree(self.kit.cell(name))
            self.pcells[name] = cell
        return self.pcells[name]

    def place(self, cell, child, x, y, rot=0, mirror=False):
        """child's origin at (x, y), rot in quarter turns, mirror about the x axis first"""
        cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rot, mirror, dbu(x), dbu(y))))

    def box(self, cell, name, x0, y0, x1, y1, purpose="drawing"):
        cell.shapes(self.layer(name, purpose)).insert(
            pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def label(self, cell, metal, net, x, y):
        """a net's name on the metal's text purpose, over drawn metal"""
        cell.shapes(self.layer(metal, "text")).insert(pya.Text(net, dbu(x), dbu(y)))

    def pin(self, cell, metal, net, x0, y0, x1, y1):
        """a port: drawn metal, its pin shape and its label"""
        self.box(cell, metal, x0, y0, x1, y1)
        self.box(cell, metal, x0, y0, x1, y1, "pin")
        self.label(cell, metal, net, (x0 + x1) / 2, (y0 + y1) / 2)

    def write(self, cell, path):
        opt = pya.SaveLayoutOptions()
        opt.select_cell(cell.cell_index())
        self.ly.write(path, opt)


def boxes(dr, dev, name):
    """a cell's merged boxes on one layer, left to right, in um"""
    reg = pya.Region(dev.begin_shapes_rec(dr.layer(name))).merged()
    return sorted((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM)
                  for b in (p.bbox() for p in reg.each()))


class Placed:
    """a MOS PCell placed with its Activ's lower left corner at (x, y), flipped left to right if
    flip; strips: its contact columns' centres in the PCell's order (source, drain, source ...)"""

    def __init__(self, dr, cell, dev, x, y, flip=False):
        act = boxes(dr, dev, "Activ")[0]
        w = act[2]
        fx = (lambda u: snap(x + w - u)) if flip else (lambda u: snap(x + u))
        self.x0, self.x1, self.y0, self.y1 = x, x + w, y, y + act[3]
        self.strips = [fx((b[0] + b[2]) / 2) for b in boxes(dr, dev, "Metal1")]
        self.gates = sorted((min(fx(b[0]), fx(b[2])), max(fx(b[0]), fx(b[2])))
                            for b in boxes(dr, dev, "GatPoly"))
        dr.place(cell, dev, x + w if flip else x, y, rot=2 if flip else 0, mirror=flip)


def via(dr, cell, n, x, y, pad=None):
    """one Via<n> centred at (x, y); pad (w, h): Metal<n> under it"""
    dr.box(cell, f"Via{n}", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    if pad:
        dr.box(cell, f"Metal{n}", x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)


def via_array(dr, cell, n, x0, y0, x1, y1):
    """as many Via<n> as fit in the box, centred in it"""
    pitch = VIA + VIA_SP
    nx = max(1, int((x1 - x0 - VIA) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - VIA) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1) / 2 - (nx * pitch - VIA_SP) / 2)
    sy = snap((y0 + y1) / 2 - (ny * pitch - VIA_SP) / 2)
    for i in range(nx):
        for j in range(ny):
            dr.box(cell, f"Via{n}", sx + i * pitch, sy + j * pitch, sx + i * pitch + VIA,
                   sy + j * pitch + VIA)


def via_stack(dr, cell, x0, y0, x1, y1, lo=1, hi=3):
    """metals lo to hi over the box, vias between them 0.1 inside it"""
    for k in range(lo, hi + 1):
        dr.box(cell, f"Metal{k}", x0, y0, x1, y1)
    for k in range(lo, hi):
        via_array(dr, cell, k, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def via_tower(dr, cell, x, y, lo, hi, pad=0.4):
    """one via a level from Metal<lo> up to Metal<hi> at (x, y), a square pad on each metal
    between; the end metals are the caller's"""
    for n in range(lo, hi):
        via(dr, cell, n, x, y)
    for n in range(lo + 1, hi):
        dr.box(cell, f"Metal{n}", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def contact_row(dr, cell, x0, x1, yc, pitch, margin=0.0):
    """as many contacts as fit between x0 + margin and x1 - margin at the pitch, centred, at
    height yc; returns the row's ends. The poly or diffusion under it and the Metal1 over it
    are the caller's."""
    n = max(1, int((x1 - x0 - 2 * margin - 0.16) / pitch + 1e-6) + 1)
    left = snap((x0 + x1) / 2 - ((n - 1) * pitch + 0.16) / 2)
    for i in range(n):
        dr.box(cell, "Cont", left + i * pitch, yc - 0.08, left + i * pitch + 0.16, yc + 0.08)
    return left, snap(left + (n - 1) * pitch + 0.16)


def poly_contact(dr, cell, x, y):
    """a gate contact: a 0.3 um poly pad, its contact, a 0.3 um Metal1 pad"""
    dr.box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    dr.box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    dr.box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_contact(dr, cell, gate, y_edge, yc, xc=None):
    """a gate's contact at (xc, yc), xc the gate's middle by default: a poly neck no wider than
    the gate or the pad, from the gate's end at y_edge to the pad; returns xc"""
    g0, g1 = gate
    xc = snap((g0 + g1) / 2) if xc is None else xc
    dr.box(cell, "GatPoly", max(g0, xc - 0.15), min(y_edge, yc), min(g1, xc + 0.15),
           max(y_edge, yc))
    poly_contact(dr, cell, xc, yc)
    return xc


def tie(dr, cell, kind, x0, x1, y0, h, cover=False):
    """a well tie (ntap1) or substrate tie (ptap1) from x0 to x1, h tall, bottom at y0; cover:
    Metal1 over all of it (the PCell's own Metal1 leaves its edges bare)"""
    dr.place(cell, dr.pcell(kind, w=f"{snap(x1 - x0):.3f}u", l=f"{snap(h):.3f}u"), x0, y0)
    if cover:
        dr.box(cell, "Metal1", x0 + 0.07, y0 + 0.07, x1 - 0.07, y0 + h - 0.07)

