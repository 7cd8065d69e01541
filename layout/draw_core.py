"""draw_core: the common-centroid core of cushion-bias (cb_nsplit, cb_psplit, cb_corr) in klayout.db
with the kit's PCells (library SG13_dev), one GDS a cell.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_core.py \
        -rd out=build/gds [-rd cells=cb_nsplit,cb_psplit]
"""

import pya

UM = 1000  # database units a micron (dbu 1 nm)

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25)}


def dbu(x):
    """microns to database units, on the 5 nm grid"""
    return int(round(x * UM / 5.0)) * 5


class Drawer:
    """one layout, its PCell variants made once each"""

    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 1.0 / UM
        self.ly.technology_name = "sg13g2"
        self.pcells = {}

    def layer(self, name, table=None):
        num, dt = (table or LAYERS)[name]
        return self.ly.layer(num, dt)

    def pcell(self, kind, **params):
        """a PCell variant of SG13_dev; sizes as strings in the kit's form ('8u')"""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise RuntimeError(f"no PCell {kind} {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, child, x, y, rot=0, mirror=False):
        """child's origin at (x, y) um, rot in multiples of 90 degrees"""
        cell.insert(pya.CellInstArray(child.cell_index(),
                                      pya.Trans(rot, mirror, dbu(x), dbu(y))))

    def box(self, cell, name, x0, y0, x1, y1):
        cell.shapes(self.layer(name)).insert(
            pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def label(self, cell, metal, net, x, y):
        """a port's text on a metal's pin purpose, over a drawn shape of that metal"""
        cell.shapes(self.layer(metal, TEXT)).insert(pya.Text(net, dbu(x), dbu(y)))

    def pin(self, cell, metal, net, x0, y0, x1, y1):
        """drawn metal, its pin shape and the port's label"""
        self.box(cell, metal, x0, y0, x1, y1)
        cell.shapes(self.layer(metal, PIN)).insert(
            pya.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))
        self.label(cell, metal, net, (x0 + x1) / 2, (y0 + y1) / 2)

    def write(self, cell, path):
        opt = pya.SaveLayoutOptions()
        opt.select_cell(cell.cell_index())
        self.ly.write(path, opt)


# ---------------------------------------------------------------- blocks

# ---- cb_nsplit helpers: via stacks, a gate contact row, a tie row

def via1_pad(dr, cell, x, y):
    """Via1 on a 0.16 um Metal1 strip, its Metal1 padded to V1.c1; the Metal2 is the track's"""
    dr.box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    dr.box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2_cross(dr, cell, x, y):
    """Via2 where a Metal2 track crosses its Metal3 trunk"""
    dr.box(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_contact_row(dr, cell, x0, x1, y, pitch=1.0):
    """poly head y..y+0.62 over x0..x1 (a gate's end), one row of contacts, Metal1 over them"""
    dr.box(cell, "GatPoly", x0, y, x1, y + 0.62)
    n = int((x1 - x0 - 0.3) / pitch) + 1
    xc = (x0 + x1) / 2 - (n - 1) * pitch / 2
    for i in range(n):
        dr.box(cell, "Cont", xc + i * pitch - 0.08, y + 0.38, xc + i * pitch + 0.08, y + 0.54)
    dr.box(cell, "Metal1", x0, y + 0.31, x1, y + 0.61)


def tie_row(dr, cell, x0, x1, y, x_trunk):
    """ptap1 strip 0.6 um high, strapped on Metal2 to the vss trunk at x_trunk"""
    dr.place(cell, dr.pcell("ptap1", w=f"{x1 - x0:.2f}u", l="0.6u"), x0, y)
    dr.box(cell, "Metal1", x0 + 0.07, y + 0.07, x1 - 0.07, y + 0.53)
    dr.box(cell, "Metal2", x0 + 0.07, y + 0.1, x_trunk + 0.4, y + 0.5)
    n = int((x1 - x0 - 1.0) / 5.0)
    for i in range(n + 1):
        via1_pad(dr, cell, x0 + 0.5 + i * (x1 - x0 - 1.0) / n, y + 0.3)
    via2_cross(dr, cell, x_trunk, y + 0.3)


# ---- cb_nsplit

# One row a string, left to right: D input diode, C copy, A Ma2, F Mf, B Mb1, X dummy.
# Rows 0 and 2 alike and each row symmetric, so D, C and A share F's centre.
NSPLIT_ROWS = ["XACDCDADCDCAX", "XXDCAAFBACDXX", "XACDCDADCDCAX"]
# source net, drain net of each unit
NSPLIT_UNIT = {"D": ("vss", "g"), "C": ("vss", "cx"), "A": ("m", "da"), "F": ("m", "df"),
               "B": ("vss", "m"), "X": ("vss", "vss")}
# Metal2 tracks over a row: y above the row's Activ, width. The diodes' drains (g) and the gates
# (gate) are one net joined at one point, so that the 10 uA never flows where the gates tap it.
NSPLIT_TRACKS = {"vss": (0.9, 1.2), "g": (2.2, 0.6), "cx": (3.2, 0.6), "m": (4.4, 1.0),
                 "da": (5.6, 0.6), "df": (6.6, 0.6), "gate": (8.46, 0.4)}


def draw_cb_nsplit(dr):
    top = dr.ly.create_cell("cb_nsplit")
    unit = dr.pcell("nmos", w="8u", l="8u", ng=1)
    mb1 = dr.pcell("nmos", w="8.89u", l="8u", ng=1)
    casc = dr.pcell("nmos", w="200u", l="2u", ng=20)
    cu = dr.pcell("nmos", w="2u", l="2u", ng=1)

    xa, px = 0.5, 9.4                     # array columns
    ya, ry = 21.0, 10.0                   # array rows 0..2
    xe = xa + 12 * px + 8.68              # array's right edge
    trunks = ["vss", "g", "gate", "m", "cx", "da", "df", "in"]
    xt = {n: xe + 1.9 + i * 1.6 for i, n in enumerate(trunks)}  # Metal3 trunks, 0.8 wide
    xp = xt["in"] + 1.0                   # port pins
    span = {n: [] for n in trunks}

    def track(net, y, w, x0, port=False, to=()):
        """Metal2 from x0 to its trunk (and those in to), or on to the pins"""
        ends = [t for t in (net,) + to if t in xt]
        x1 = xp + 1.0 if port else max(xt[t] for t in ends) + 0.4
        dr.box(top, "Metal2", x0, y - w / 2, x1, y + w / 2)
        for t in ends:
            via2_cross(dr, top, xt[t], y)
            span[t].append(y)
        if port:
            dr.pin(top, "Metal2", net, xp, y - w / 2, x1, y + w / 2)

    # ties under the cascodes, between cascodes and array, over the array
    for y in (0.0, 19.4, 50.4):
        tie_row(dr, top, 0.0, xe + 0.5, y, xt["vss"])
        span["vss"].append(y + 0.3)
    dr.box(top, "Metal2", xe + 0.5, 0.1, xp + 1.0, 0.5)
    dr.pin(top, "Metal2", "vss", xp, 0.1, xp + 1.0, 0.5)

    # matched array: W 8u L 8u units, gate row on top, Metal2 tracks across, vss also on Metal3
    tr = NSPLIT_TRACKS
    for r, pattern in enumerate(NSPLIT_ROWS):
        y0 = ya + r * ry
        dr.box(top, "Metal3", xa, y0 + 0.3, xt["vss"] + 0.4, y0 + 3.3)
        for c, k in enumerate(pattern):
            x = xa + c * px
            dr.place(top, mb1 if k == "B" else unit, x, y0 - (0.89 if k == "B" else 0.0))
            gate_contact_row(dr, top, x + 0.34, x + 8.34, y0 + 8.0)
            src, drn = NSPLIT_UNIT[k]
            for xm, net in ((x + 0.15, src), (x + 8.53, drn)):
                via1_pad(dr, top, xm, y0 + tr[net][0])
                if net == "vss":
                    via2_cross(dr, top, xm, y0 + tr[net][0])
            if k == "X":                  # dummy gate to its drain
                dr.box(top, "Metal1", x + 8.45, y0 + 8.0, x + 8.61, y0 + 8.61)
                dr.box(top, "Metal1", x + 8.34, y0 + 8.31, x + 8.61, y0 + 8.61)
            else:
                via1_pad(dr, top, x + 4.34, y0 + tr["gate"][0])
        active = [c for c, k in enumerate(pattern) if k != "X"]
        dr.box(top, "Metal1", xa + active[0] * px + 0.34, y0 + 8.31,
               xa + active[-1] * px + 8.34, y0 + 8.61)
        for net, (y, w) in tr.items():
            if net != "df" or "F" in pattern:     # g joins gate on the centre row
                track(net, y0 + y, w, xa, to=("gate",) if net == "g" and r == 1 else ())

    # input cascode Mcin and copy cascode Mccp side by side, alike, one gate row
    yc = 1.6
    xc = {"in": xa, "copy": xa + 48.9}       # by drain
    cas_tracks = {"g": 1.5, "cx": 3.5, "in": 6.0, "copy": 8.0}
    for drn, src in (("in", "g"), ("copy", "cx")):
        x = xc[drn]
        dr.place(top, casc, x, yc)
        for k in range(21):
            via1_pad(dr, top, x + 0.15 + 2.38 * k, yc + cas_tracks[drn if k % 2 else src])
        dr.box(top, "GatPoly", x + 0.34, yc + 10.1, x + 47.56, yc + 10.62)
        for k in range(20):
            xg = x + 1.34 + 2.38 * k
            dr.box(top, "Cont", xg - 0.08, yc + 10.38, xg + 0.08, yc + 10.54)
            if k % 4 == 0:
                via1_pad(dr, top, xg, yc + 10.46)
    dr.box(top, "Metal1", xc["in"] + 0.34, yc + 10.31, xc["copy"] + 47.56, yc + 10.61)
    for net, y in cas_tracks.items():
        track(net, yc + y, 1.0, xa, port=net in ("in", "copy"))
    track("in", yc + 10.46, 0.4, xa)

    # stage-2 cascodes, nine on da to dump and one on df to out; tracks under the row
    ys, pc = 16.0, 3.4
    xs = xe - 9 * pc - 2.68
    cu_tracks = {"da": -0.8, "df": -1.6, "dump": -2.4, "out": -3.2}
    for i in range(10):
        x = xs + i * pc
        dr.place(top, cu, x, ys)
        src, drn = ("df", "out") if i == 9 else ("da", "dump")
        for xm, net in ((x + 0.15, src), (x + 2.53, drn)):
            dr.box(top, "Metal1", xm - 0.08, ys + cu_tracks[net], xm + 0.08, ys)
            via1_pad(dr, top, xm, ys + cu_tracks[net])
        gate_contact_row(dr, top, x + 0.34, x + 2.34, ys + 2.0)
        via1_pad(dr, top, x + 1.34, ys + 2.46)
    dr.box(top, "Metal1", xs + 0.34, ys + 2.31, xs + 9 * pc + 2.34, ys + 2.61)
    for net, y in cu_tracks.items():
        track(net, ys + y, 0.4, xs, port=net in ("dump", "out"))
    track("in", ys + 2.46, 0.4, xs)

    # Metal3 trunks; inner nets labelled on them
    for net, ys_net in span.items():
        dr.box(top, "Metal3", xt[net] - 0.4, min(ys_net) - 0.5, xt[net] + 0.4, max(ys_net) + 0.5)
    for net in ("g", "m", "cx"):
        dr.label(top, "Metal3", net, xt[net], (min(span[net]) + max(span[net])) / 2)
    return top


def draw_cb_psplit(dr):
    raise NotImplementedError("cb_psplit is not drawn yet")


def draw_cb_corr(dr):
    raise NotImplementedError("cb_corr is not drawn yet")


BLOCKS = {"cb_nsplit": draw_cb_nsplit, "cb_psplit": draw_cb_psplit, "cb_corr": draw_cb_corr}


def main():
    out = globals().get("out", "build/gds")
    names = globals().get("cells", ",".join(BLOCKS)).split(",")
    import os
    os.makedirs(out, exist_ok=True)
    for name in names:
        if name not in BLOCKS:
            raise SystemExit(f"draw_core: no block {name}; blocks are {', '.join(BLOCKS)}")
        dr = Drawer()
        top = BLOCKS[name](dr)
        dr.write(top, os.path.join(out, f"{name}.gds"))
        print(f"draw_core: {name} -> {out}/{name}.gds")


main()
