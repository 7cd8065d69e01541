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
# Cascode pairs, bottom to top: gate, then (drain, source) of the input's and of the copy's.
# Mcin2 over Mcin and Mccp2 over Mccp, each pair on the same four tracks.
NSPLIT_PAIRS = [("cg", ("cg", "g"), ("c2", "cx")),       # Mcin, Mccp
                ("in", ("in", "cg"), ("copy", "c2"))]    # Mcin2, Mccp2
PAIR_TRACKS = {"src": (1.5, 3.5), "drn": (6.0, 8.0)}     # input's, copy's; over the Activ


def draw_cb_nsplit(dr):
    top = dr.ly.create_cell("cb_nsplit")
    unit = dr.pcell("nmos", w="8u", l="8u", ng=1)
    mb1 = dr.pcell("nmos", w="8.89u", l="8u", ng=1)
    casc = dr.pcell("nmos", w="200u", l="2u", ng=20)
    cu = dr.pcell("nmos", w="2u", l="2u", ng=1)

    xa, px = 0.5, 9.4                     # array columns
    yc, rc = 1.6, 12.4                    # cascode pair rows
    ys = yc + len(NSPLIT_PAIRS) * rc + 2.0    # stage-2 cascodes
    ya, ry = ys + 5.0, 10.0               # array rows 0..2
    xe = xa + 12 * px + 8.68              # array's right edge
    trunks = ["vss", "g", "gate", "m", "cx", "da", "df", "cg", "c2", "in"]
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

    # ties under each cascode pair, between cascodes and array, over the array
    for y in (0.0, yc + rc - 1.2, ya - 1.6, ya + 29.4):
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

    # cascode pairs, the input's on the left and the copy's on the right, one gate row a pair
    xc = (xa, xa + 48.9)
    for r, (gate, *devs) in enumerate(NSPLIT_PAIRS):
        y = yc + r * rc
        for x, (drn, src), ts, td in zip(xc, devs, PAIR_TRACKS["src"], PAIR_TRACKS["drn"]):
            dr.place(top, casc, x, y)
            for k in range(21):
                via1_pad(dr, top, x + 0.15 + 2.38 * k, y + (td if k % 2 else ts))
            dr.box(top, "GatPoly", x + 0.34, y + 10.1, x + 47.56, y + 10.62)
            for k in range(20):
                xg = x + 1.34 + 2.38 * k
                dr.box(top, "Cont", xg - 0.08, y + 10.38, xg + 0.08, y + 10.54)
                if k % 4 == 0:
                    via1_pad(dr, top, xg, y + 10.46)
            track(src, y + ts, 1.0, xa)
            track(drn, y + td, 1.0, xa, port=drn in ("in", "copy"))
        dr.box(top, "Metal1", xc[0] + 0.34, y + 10.31, xc[1] + 47.56, y + 10.61)
        track(gate, y + 10.46, 0.4, xa)

    # stage-2 cascodes, nine on da to dump and one on df to out; tracks under the row
    pc = 3.4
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
    track("cg", ys + 2.46, 0.4, xs)

    # Metal3 trunks; inner nets labelled on them
    for net, ys_net in span.items():
        dr.box(top, "Metal3", xt[net] - 0.4, min(ys_net) - 0.5, xt[net] + 0.4, max(ys_net) + 0.5)
    for net in ("g", "m", "cx", "cg", "c2"):
        dr.label(top, "Metal3", net, xt[net], (min(span[net]) + max(span[net])) / 2)
    return top


# ---------------------------------------------------------------- cb_psplit: device geometry,
# gate contact rows, strip vias, via stacks, tie rows

VIA = 0.19      # Via1 and Via2 side
VIA_SP = 0.22   # their spacing


def snap(x):
    """to the 5 nm grid"""
    return round(x * 200.0) / 200.0


def boxes(dr, dev, name):
    """a PCell variant's merged boxes on one layer, in um, left to right"""
    reg = pya.Region(dev.begin_shapes_rec(dr.layer(name))).merged()
    return sorted((b.left / UM, b.bottom / UM, b.right / UM, b.top / UM)
                  for b in (p.bbox() for p in reg.each()))


class Placed:
    """a MOS PCell placed with its Activ's corner at (x, y), flipped left to right if flip;
    strips are its contact columns' centres in the PCell's order (source, drain, source ...)"""

    def __init__(self, dr, cell, dev, x, y, flip=False):
        act = boxes(dr, dev, "Activ")[0]
        w = act[2]
        fx = (lambda u: snap(x + w - u)) if flip else (lambda u: snap(x + u))
        self.x0, self.x1, self.y0, self.y1 = x, x + w, y, y + act[3]
        self.strips = [fx((b[0] + b[2]) / 2) for b in boxes(dr, dev, "Metal1")]
        self.gates = sorted((min(fx(b[0]), fx(b[2])), max(fx(b[0]), fx(b[2])))
                            for b in boxes(dr, dev, "GatPoly"))
        dr.place(cell, dev, x + w if flip else x, y, rot=2 if flip else 0, mirror=flip)


def via_array(dr, cell, via, x0, y0, x1, y1):
    """as many vias as fit in the box, centred in it"""
    pitch = VIA + VIA_SP
    nx = max(1, int((x1 - x0 - VIA) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - VIA) / pitch + 1e-6) + 1)
    sx = snap((x0 + x1) / 2 - (nx * pitch - VIA_SP) / 2)
    sy = snap((y0 + y1) / 2 - (ny * pitch - VIA_SP) / 2)
    for i in range(nx):
        for j in range(ny):
            dr.box(cell, via, sx + i * pitch, sy + j * pitch, sx + i * pitch + VIA, sy + j * pitch + VIA)


def via_stack(dr, cell, x0, y0, x1, y1, lo=1, hi=3):
    """metals lo..hi over the box, the vias between them 0.1 inside it"""
    for k in range(lo, hi + 1):
        dr.box(cell, f"Metal{k}", x0, y0, x1, y1)
    for k in range(lo, hi):
        via_array(dr, cell, f"Via{k}", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def strip_via(dr, cell, xs, y0, y1):
    """a contact strip (Metal1, 0.16 wide) up into a Metal2 band y0..y1 drawn by the caller"""
    dr.box(cell, "Metal1", xs - 0.105, y0 + 0.05, xs + 0.105, y1 - 0.05)
    via_array(dr, cell, "Via1", xs - 0.095, y0 + 0.1, xs + 0.095, y1 - 0.1)


def gate_row(dr, cell, p, tie=False):
    """a poly bar under a device's fingers, a row of contacts and a Metal1 pad on it;
    tie: the pad also onto every strip (a dummy, all on one rail)"""
    gx0, gx1 = p.gates[0][0], p.gates[-1][1]
    y = p.y0
    dr.box(cell, "GatPoly", gx0, y - 0.80, gx1, y - 0.18)
    n = int((gx1 - gx0 - 0.40) / 0.40) + 1
    cx = snap((gx0 + gx1) / 2 - ((n - 1) * 0.40 + 0.16) / 2)
    for i in range(n):
        dr.box(cell, "Cont", cx + i * 0.40, y - 0.62, cx + i * 0.40 + 0.16, y - 0.46)
    if tie:
        dr.box(cell, "Metal1", p.strips[0] - 0.08, y - 0.70, p.strips[-1] + 0.08, y - 0.38)
        for xs in p.strips:
            dr.box(cell, "Metal1", xs - 0.08, y - 0.70, xs + 0.08, y)
    else:
        dr.box(cell, "Metal1", gx0, y - 0.70, gx1, y - 0.38)
    return gx0, gx1


def tap_row(dr, cell, kind, x0, x1, y):
    """a horizontal ntap1 or ptap1, 1 um wide: Activ x0..x1, y..y+1; its Metal1 y+0.08..y+0.92"""
    tie = dr.pcell(kind, w="1u", l=f"{snap(x1 - x0):.3f}u")
    dr.place(cell, tie, x1, y, rot=1)


# ---------------------------------------------------------------- cb_psplit

# floorplan, bottom to top (um): substrate tie, cascode row under its da and dump tracks, well
# tie, three rows of units, well tie
PS_PTAP, PS_CASC, PS_DA, PS_DUMP, PS_NTAP_B = 0.0, 2.0, 4.4, 5.8, 7.2
PS_ROW0, PS_PITCH, PS_GAP = 9.2, 10.3, 0.4
PS_NTAP_T, PS_NWELL = 39.5, (1.65, 40.8)
# the array on in, rows bottom to top: D diode, A Ma2, F Mf, B half of Mb1, X x dummies.
# Mf at the centre, D in five pairs about it, A in four pairs and its ninth unit above Mf (a
# dummy below). Mb1 in two halves at the ends of Mf's row: it carries 0.9 of the ratio's
# sensitivity, against the diode, as much as Mf does against Ma2, so it too must centre.
PS_ROWS = ["X x D A D X D A D x X",
           "X B A D A F A D A B X",
           "X x D A D A D A D x X"]
PS_NETS = {"D": ("vdd", "in"), "A": ("m", "da"), "F": ("m", "df"), "B": ("vdd", "m")}
# Metal2 bands over each row, from its Activ's bottom
PS_BAND = {"vdd": (0.5, 1.3), "in": (1.95, 2.75), "m": (3.4, 4.2), "da": (4.85, 5.65),
           "df": (6.3, 7.1)}
PS_BUS = (-0.85, -0.25)          # Metal2 gate bus under each row
PS_SPINES = [("vdd", 0.8), ("in", 2.4), ("m", 4.0), ("da", 5.6)]   # Metal3, from each side
PS_CASCODES = "Y a a a a f a a a a a Y"
PS_CPITCH = 2.4


def draw_cb_psplit(dr):
    top = dr.ly.create_cell("cb_psplit")
    unit = dr.pcell("pmos", w="16u", l="4u", ng=2)       # two 8u fingers
    half = dr.pcell("pmos", w="8.89u", l="4u", ng=1)     # half of Mb1
    casc = dr.pcell("pmos", w="2u", l="1u", ng=1)
    kinds = {"D": unit, "A": unit, "F": unit, "X": unit, "B": half, "x": half}
    width = 0.0

    # three rows of units
    df_pad = None
    for r, row in enumerate(PS_ROWS):
        y = PS_ROW0 + r * PS_PITCH
        x, placed = 0.0, []
        slots = row.split()
        for i, k in enumerate(slots):
            p = Placed(dr, top, kinds[k], x, y, flip=i >= len(slots) // 2 + 1)
            placed.append((k, p))
            x = p.x1 + PS_GAP
        width = placed[-1][1].x1
        for k, p in placed:
            if k in "Xx":
                gate_row(dr, top, p, tie=True)
                for xs in p.strips:
                    strip_via(dr, top, xs, y + PS_BAND["vdd"][0], y + PS_BAND["vdd"][1])
                continue
            gx0, gx1 = gate_row(dr, top, p)
            via_array(dr, top, "Via1", gx0 + 0.2, y - 0.635, gx1 - 0.2, y - 0.445)
            for j, xs in enumerate(p.strips):
                net = PS_NETS[k][j % 2]
                b0, b1 = PS_BAND[net]
                strip_via(dr, top, xs, y + b0, y + b1)
                if net == "df":
                    df_pad = (xs, y + b0, y + b1)
                    dr.box(top, "Metal2", xs - 0.4, y + b0, xs + 0.4, y + b1)
        for net in ("vdd", "in", "m", "da"):
            b0, b1 = PS_BAND[net]
            dr.box(top, "Metal2", -0.2, y + b0, width + 0.2, y + b1)
        dr.box(top, "Metal2", -0.2, y + PS_BUS[0], width + 0.2, y + PS_BUS[1])
        dr.box(top, "pSD", -0.18, y - 0.3, width + 0.18, max(p.y1 for k, p in placed) + 0.3)

    # well ties under and over the array, the substrate tie along the bottom
    tap_row(dr, top, "ntap1", 0.3, width - 0.3, PS_NTAP_B)
    tap_row(dr, top, "ntap1", 0.3, width - 0.3, PS_NTAP_T)
    tap_row(dr, top, "ptap1", 0.3, width - 0.3, PS_PTAP)
    dr.box(top, "NWell", -0.31, PS_NWELL[0], width + 0.31, PS_NWELL[1])

    # cascode row: Mf's cascode under Mf, its source strip on Mf's drain's column
    xf, yf0, yf1 = df_pad
    slots = PS_CASCODES.split()
    x = xf - 0.15 - slots.index("f") * PS_CPITCH
    cas = [(k, Placed(dr, top, casc, x + i * PS_CPITCH, PS_CASC)) for i, k in enumerate(slots)]
    act = [p for k, p in cas if k != "Y"]
    for k, p in cas:
        s, d = p.strips
        if k == "Y":
            gate_row(dr, top, p, tie=True)
            for xs in p.strips:
                dr.box(top, "Metal1", xs - 0.08, p.y1, xs + 0.08, PS_NTAP_B + 0.5)
            continue
        gate_row(dr, top, p)
        if k == "a":
            dr.box(top, "Metal1", s - 0.08, p.y1, s + 0.08, PS_DA + 0.5)
            strip_via(dr, top, s, PS_DA, PS_DA + 0.8)
            dr.box(top, "Metal1", d - 0.08, p.y1, d + 0.08, PS_DUMP + 0.5)
            strip_via(dr, top, d, PS_DUMP, PS_DUMP + 0.8)
        else:
            for xs in (s, d):
                strip_via(dr, top, xs, p.y0 + 0.1, p.y1 - 0.1)
                dr.box(top, "Metal2", xs - 0.4, p.y0 + 0.1, xs + 0.4, p.y1 - 0.1)
                via_array(dr, top, "Via2", xs - 0.3, p.y0 + 0.2, xs + 0.3, p.y1 - 0.2)
            # df up to Mf's drain, out down to the cell's edge
            dr.box(top, "Metal3", s - 0.4, p.y0 + 0.1, s + 0.4, yf1)
            via_array(dr, top, "Via2", s - 0.3, yf0 + 0.1, s + 0.3, yf1 - 0.1)
            dr.box(top, "Metal3", d - 0.4, PS_PTAP, d + 0.4, p.y1 - 0.1)
            xout = d
    # gates on vss: one bar from the cascodes' pads down onto the substrate tie
    dr.box(top, "Metal1", act[0].gates[0][0], PS_PTAP + 0.3, act[-1].gates[-1][1], PS_CASC - 0.38)
    # cascode tracks; dump leaves at the row's right end
    dr.box(top, "Metal2", 0.3, PS_DA, width - 0.3, PS_DA + 0.8)
    xdump = cas[-1][1].x1 + 1.0
    dr.box(top, "Metal2", act[0].strips[1] - 0.4, PS_DUMP, xdump + 0.4, PS_DUMP + 0.8)
    dr.box(top, "Metal3", xdump - 0.4, PS_PTAP, xdump + 0.4, PS_DUMP + 0.8)
    via_array(dr, top, "Via2", xdump - 0.3, PS_DUMP + 0.1, xdump + 0.3, PS_DUMP + 0.7)

    # spines, Metal3, one on each side for each net, the same on both
    rows = [PS_ROW0 + r * PS_PITCH for r in range(len(PS_ROWS))]
    for net, dx in PS_SPINES:
        for xc in (dx, width - dx):
            taps = [(y + PS_BAND[net][0], y + PS_BAND[net][1]) for y in rows]
            if net == "in":
                taps += [(y + PS_BUS[0], y + PS_BUS[1]) for y in rows]
            if net == "da":
                taps.append((PS_DA, PS_DA + 0.8))
            for t0, t1 in taps:
                via_array(dr, top, "Via2", xc - 0.3, t0 + 0.1, xc + 0.3, t1 - 0.1)
            if net == "vdd":
                for yt in (PS_NTAP_B, PS_NTAP_T):
                    via_stack(dr, top, xc - 0.4, yt + 0.08, xc + 0.4, yt + 0.92)
                taps += [(PS_NTAP_B, PS_NTAP_B + 1.0), (PS_NTAP_T, PS_NTAP_T + 1.0)]
            dr.box(top, "Metal3", xc - 0.4, min(t[0] for t in taps), xc + 0.4, max(t[1] for t in taps))

    # ports and the inner nets that benches probe
    xin = PS_SPINES[1][1]
    yin = rows[-1] + PS_BAND["in"][1]
    dr.pin(top, "Metal3", "in", xin - 0.4, yin - 1.0, xin + 0.4, yin)
    dr.pin(top, "Metal3", "out", xout - 0.4, PS_PTAP, xout + 0.4, PS_PTAP + 1.0)
    dr.pin(top, "Metal3", "dump", xdump - 0.4, PS_PTAP, xdump + 0.4, PS_PTAP + 1.0)
    dr.pin(top, "Metal1", "vdd", 10.0, PS_NTAP_T + 0.08, 12.0, PS_NTAP_T + 0.92)
    dr.pin(top, "Metal1", "vss", 10.0, PS_PTAP + 0.08, 12.0, PS_PTAP + 0.92)
    dr.label(top, "Metal2", "m", width / 2 - 20.0, rows[1] + sum(PS_BAND["m"]) / 2)
    dr.label(top, "Metal2", "da", width / 2 - 20.0, rows[1] + sum(PS_BAND["da"]) / 2)
    dr.label(top, "Metal3", "df", xf, PS_NTAP_B + 0.5)
    return top


# ---------------------------------------------------------------- cb_corr: vias, contacts, ties

def via(dr, cell, n, x, y):
    """Via<n>, 0.19 um, centred at (x, y)"""
    dr.box(cell, f"Via{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_tower(dr, cell, x, y, lo, hi):
    """vias from Metal<lo> up to Metal<hi> at (x, y), a 0.4 um pad on each metal between"""
    for n in range(lo, hi):
        via(dr, cell, n, x, y)
    for n in range(lo + 1, hi):
        dr.box(cell, f"Metal{n}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def plate_contacts(dr, cell, x0, x1, yc):
    """poly contacts from x0 to x1 at height yc under a Metal1 strip; the poly is the caller's"""
    n = max(1, int((x1 - x0 - 0.16) / 0.34 + 1e-6) + 1)
    for i in range(n):
        dr.box(cell, "Cont", x0 + 0.34 * i, yc - 0.08, x0 + 0.34 * i + 0.16, yc + 0.08)
    dr.box(cell, "Metal1", x0 - 0.05, yc - 0.08, x0 + 0.34 * (n - 1) + 0.21, yc + 0.08)


def gate_pad(dr, cell, xc, ye, side):
    """a gate contact on a poly pad 0.35 um beyond the Activ edge ye (side +1 above, -1 below),
    its poly neck from the gate's end cap, and a 0.3 um Metal1 pad; returns the pad's centre y"""
    yc = ye + side * 0.43
    dr.box(cell, "GatPoly", xc - 0.15, ye + side * 0.17, xc + 0.15, yc + side * 0.15)
    dr.box(cell, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    dr.box(cell, "Metal1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
    return yc


def tap_strip(dr, cell, kind, x0, x1, y0):
    """a well tie (ntap1, 1 um tall) or substrate tie (ptap1, 0.78 um) from x0 to x1, bottom at y0"""
    dr.place(cell, dr.pcell(kind, w=f"{round(x1 - x0, 3)}u", l="1u" if kind == "ntap1" else "0.78u"),
             x0, y0)


def framed(dr, cell, ox, width, flip):
    """x of a column's own frame, and a box drawer in it; flip mirrors the frame about its middle"""
    def fx(x):
        return ox + (width - x if flip else x)

    def fbox(layer, x0, y0, x1, y1):
        dr.box(cell, layer, fx(x0), y0, fx(x1), y1)
    return fx, fbox


# ---------------------------------------------------------------- cb_corr: the PMOS core array

# A cell is one row of two units, W 0.3u L 10u: its pa-gate unit (x 0..10.68) and its ibn-gate
# unit (10.9..21.58). The gates of a column are one poly plate each, over all its rows.
CORE_U = 10.9
CORE_W = 2 * CORE_U - 0.22
CORE_ROWS = [2.45 + r for r in range(30)] + [35.65 + r for r in range(30)]
CORE_DUMMY_ROWS = [(1.45, -1), (32.45, 1), (34.65, -1), (65.65, 1)]  # y, side of its gate contacts
CORE_TAPS = [0.0, 33.2, 66.4]
CORE_BARS = [(0.03, 1.75), (32.45, 34.95), (65.65, 67.37)]            # tie and dummy-row Metal1
CORE_X1 = 5 * CORE_U + 10.78                                          # right end of the array
# Metal2 tracks in a cell's own x: over the pa plate (< 10.68) and over the ibn plate
CORE_TRACK = {"pa": 1.0, "vdd_a": 1.6, "x1": 7.0, "x2": 7.6, "x3": 8.2, "x4": 8.8, "xf": 9.4,
              "vdd_b": 11.9, "yh": 16.1, "y0": 16.7, "y1": 17.3, "y2": 17.9, "y3": 18.5,
              "y4": 19.1, "d": 19.7, "ibn": 20.3}
# cell kind: nets of its left end, middle (both inner ends) and right end
CORE_CELL = {"O": ("pa", "vdd_b", "ibn"), "F": ("vdd_a", "xf", "d"), "B0": ("vdd_a", None, "y0"),
             "B1": ("vdd_a", "x1", "y1"), "B2": ("vdd_a", "x2", "y2"), "B3": ("vdd_a", "x3", "y3"),
             "B4": ("vdd_a", "x4", "y4")}
CORE_LO, CORE_LI, CORE_RI, CORE_RO = (0.07, 0.23), (10.45, 10.61), (10.97, 11.13), (21.35, 21.51)
CORE_BUSES = ["pa", "xf", "x1", "x2", "x3", "x4", "ibn", "d", "y1", "y2", "y3", "y4"]


def core_plan():
    """kind of each cell slot (column 0..1, row 0..59). Every kind sits in pairs of slots that are
    images through the array's centre; the pairs of each kind are spread by largest deficit."""
    def image(c, r):
        return 1 - c, 59 - r
    plan = {(0, 0): "S", (0, 28): "Hb0", (0, 29): "Ha0", (1, 29): "B0"}
    plan.update({image(0, 0): "S", image(0, 28): "Hb1", image(0, 29): "Ha1", image(1, 29): "F"})
    counts = {"F": 25, "O": 16, "B4": 8, "B3": 4, "B2": 2, "B1": 1}
    slots = [(c, r) for r in range(30) for c in ((0, 1) if r % 2 == 0 else (1, 0))
             if (c, r) not in plan]
    done = dict.fromkeys(counts, 0)
    for i, s in enumerate(slots):
        k = max(counts, key=lambda k: (i + 1) * counts[k] / len(slots) - done[k])
        done[k] += 1
        plan[s] = plan[image(*s)] = k
    assert done == counts
    return plan


def core_track_x(c, net):
    """absolute x of a column's Metal2 track"""
    return framed(None, None, CORE_U * (1 + 2 * c), CORE_W, c == 1)[0](CORE_TRACK[net])


def core_cell(dr, top, unit, kind, c, y, yn):
    """one cell at row y of column c, its stubs, jumpers and vias; yn: the row of the other half
    of a half pair (H cells), or of the dummy row that a spare cell (S) joins"""
    fx, fbox = framed(dr, top, CORE_U * (1 + 2 * c), CORE_W, c == 1)
    for lx in (0.0, CORE_U):
        dr.place(top, unit, min(fx(lx), fx(lx + 10.68)), y)

    def stub(ct, net):
        t = CORE_TRACK[net]
        fbox("Metal1", min(ct[0], t - 0.145), y, max(ct[1], t + 0.145), y + 0.3)
        fbox("Via1", t - 0.095, y + 0.055, t + 0.095, y + 0.245)

    if kind == "S":                      # spare: all on VDD, its poly joined to the dummy row's
        fbox("Metal1", CORE_LO[0], y, CORE_RO[1], y + 0.3)
        fbox("Metal1", CORE_LO[0], min(y, yn + 0.3), CORE_LO[1], max(y + 0.3, yn))
        for lx in (0.0, CORE_U):
            fbox("GatPoly", lx + 0.34, min(y, yn) + 0.48, lx + 10.34, max(y, yn) - 0.18)
    elif kind.startswith("Ha"):          # half pair, upper units: vdd-n1 and n2-drain
        stub(CORE_LO, "vdd_a")
        stub(CORE_RO, "d" if kind == "Ha0" else "yh")
        for ct in (CORE_LI, CORE_RI):    # n1 and n2 down to the other half
            fbox("Metal1", ct[0], min(y, yn), ct[1], max(y, yn) + 0.3)
    elif kind.startswith("Hb"):          # half pair, lower units: n1-x and x-n2
        yl = y - 0.45 if yn > y else y + 0.55
        fbox("Metal1", CORE_LO[0], yl, CORE_RO[1], yl + 0.2)
        for ct in (CORE_LO, CORE_RO):
            fbox("Metal1", ct[0], min(y, yl), ct[1], max(y + 0.3, yl + 0.2))
    else:
        lo, mid, ro = CORE_CELL[kind]
        stub(CORE_LO, lo)
        stub(CORE_RO, ro)
        fbox("Metal1", CORE_LI[0], y, CORE_RI[1], y + 0.3)
        if mid:
            stub(CORE_LI if CORE_TRACK[mid] < CORE_U else CORE_RI, mid)


def corr_core(dr, top):
    """the translinear core: 120 cells in two mirrored columns, rows of dummies at each end of each
    half, a dummy column at each end of the rows, well ties below, between and above the halves"""
    pm = dr.pcell("pmos", w="0.3u", l="10u", ng=1)
    plan = core_plan()
    for (c, r), kind in plan.items():
        d = -1 if c == 0 else 1
        yn = {"S": 1.45 if r == 0 else 65.65}.get(kind)
        if kind.startswith("Ha"):
            yn = CORE_ROWS[r + d]
        if kind.startswith("Hb"):
            yn = CORE_ROWS[r - d]
        core_cell(dr, top, pm, kind, c, CORE_ROWS[r], yn)

    # gate plates, each contacted to its track in the middle of each half
    for c in (0, 1):
        fx, fbox = framed(dr, top, CORE_U * (1 + 2 * c), CORE_W, c == 1)
        for lx, net in ((0.0, "pa"), (CORE_U, "ibn")):
            for half in (range(30), range(30, 60)):
                rs = [r for r in half if plan[(c, r)] != "S"]
                fbox("GatPoly", lx + 0.34, CORE_ROWS[rs[0]] - 0.18, lx + 10.34,
                     CORE_ROWS[rs[-1]] + 0.48)
                yc = CORE_ROWS[rs[len(rs) // 2]] + 0.65
                t = CORE_TRACK[net]
                fbox("Cont", t - 0.43, yc - 0.08, t - 0.27, yc + 0.08)
                fbox("Metal1", t - 0.48, yc - 0.12, t + 0.145, yc + 0.12)
                fbox("Via1", t - 0.095, yc - 0.095, t + 0.095, yc + 0.095)

    # dummy columns: every terminal on VDD, Metal1 on each row and a strap at the array's sides
    for x in (0.0, 5 * CORE_U):
        for y in CORE_ROWS:
            dr.place(top, pm, x, y)
            dr.box(top, "Metal1", x + 0.07, y, x + 10.61, y + 0.3)
        for y0, y1 in ((1.08, 33.12), (34.28, 66.32)):
            dr.box(top, "GatPoly", x + 0.34, y0, x + 10.34, y1)
    dr.box(top, "Metal1", -0.1, CORE_BARS[0][0], 0.23, CORE_BARS[-1][1])
    dr.box(top, "Metal1", 5 * CORE_U + 10.45, CORE_BARS[0][0], CORE_X1, CORE_BARS[-1][1])

    # dummy rows, their gates contacted on the side of the tie row next to them
    for yd, side in CORE_DUMMY_ROWS:
        e = yd + 0.3 if side > 0 else yd
        for j in range(6):
            x = CORE_U * j
            dr.place(top, pm, x, yd)
            dr.box(top, "GatPoly", x + 0.34, e, x + 10.34, e + 0.37 * side)
            plate_contacts(dr, top, x + 0.5, x + 10.18, e + 0.22 * side)
    for y0 in CORE_TAPS:
        tap_strip(dr, top, "ntap1", -0.1, CORE_X1, y0)
    for y0, y1 in CORE_BARS:
        dr.box(top, "Metal1", -0.1, y0, CORE_X1, y1)
    dr.box(top, "NWell", -0.45, -0.35, CORE_X1 + 0.37, 67.75)
    for y0, y1 in ((1.15, 33.05), (34.35, 66.25)):
        dr.box(top, "pSD", -0.18, y0, 5 * CORE_U + 10.86, y1)

    # Metal2 tracks of each column, Metal3 buses joining the columns' tracks
    for c in (0, 1):
        nets = {"pa", "ibn", "vdd_a", "vdd_b"}
        for (cc, r), kind in plan.items():
            if cc == c and kind in CORE_CELL:
                nets |= {n for n in CORE_CELL[kind] if n}
            if cc == c and kind.startswith("Ha"):
                nets.add("d" if c == 0 else "yh")
        for net in nets:
            x = core_track_x(c, net)
            dr.box(top, "Metal2", x - 0.15, CORE_BARS[0][0], x + 0.15, CORE_BARS[-1][1])
            if net.startswith("vdd"):
                for y0, y1 in CORE_BARS:
                    via(dr, top, 1, x, (y0 + y1) / 2)
    for i, net in enumerate(CORE_BUSES):
        y = CORE_ROWS[1 + i] + 0.65
        xs = [core_track_x(c, net) for c in (0, 1)]
        dr.box(top, "Metal3", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
        for x in xs:
            via(dr, top, 2, x, y)
    return plan


# ---------------------------------------------------------------- cb_corr: the NMOS periphery

TA_Y = -39.94                       # I_A turnaround: bottom dummy row
TA_ROWS = [TA_Y + 1.7 * (r + 1) for r in range(8)]
TA_DIODE = (0, 3, 4, 7)             # rows of diode stacks; the others are copies (ABBA ABBA)
TA_IA, TA_TX = 40.8, 40.2           # Metal2 tracks at the stacks' drain ends
SW_X, SW_Y = 31.3, -3.2             # steering pairs, one a row, 1.2 um apart: to d
SW2_X = 38.8                        # and to dn, beyond the bundle
SW_L = 0.4                          # switch length: gate tunnelling against off leakage
SW_G = 0.37 + SW_L / 2              # gate centre, from the source contact
SW_D = 0.51 + SW_L                  # drain Metal1, left edge
SW_ROWS = [("yh", "out_en"), ("y0", "t0"), ("y1", "t1"), ("y2", "t2"), ("y3", "t3"), ("y4", "t4")]
MR_X, MR_Y = 16.5, -21.9            # output mirror, devices standing
DN_X = MR_X - 0.6                   # dump diode: 1.2 um slot to the diode for its own gate
LG_X, LG_N, LG_P = 48.0, -14.7, -13.2   # gate steering: x, NMOS row, PMOS row
IV_N, IV_P = -3.1, -4.6             # trim inverters: NMOS row under the core's tie, PMOS row
IV_XS = [50.0 + 1.8 * i for i in range(5)]  # one column a bit, t0..t4
CC_X, CC_Y = LG_X + 1.315, -18.0    # output cascodes
TC_X, TC_Y = 43.0, TA_Y + 4.4       # turnaround cascode
BLK_X1 = CORE_X1                    # right edge of the block
BLK_Y0 = TA_Y - 1.25                # bottom edge


def corr_turnaround(dr, top):
    """I_A turnaround: eight stacks of four W 1u L 10u units, one poly plate for each of the
    four series positions, diode and copy stacks interleaved, a dummy stack at each end"""
    nl = dr.pcell("nmos", w="1u", l="10u", ng=1)
    step = 10.38                    # units abut on a shared diffusion and contact
    for y in [TA_Y] + TA_ROWS + [TA_Y + 15.3]:
        for k in range(4):
            dr.place(top, nl, step * k, y)
    for k in range(4):
        dr.box(top, "GatPoly", step * k + 0.34, TA_ROWS[0] - 0.18, step * k + 10.34,
               TA_ROWS[-1] + 1.18)
    # the plates joined and contacted between the middle rows, onto the diode's track
    yb = TA_ROWS[3] + 1.35
    dr.box(top, "GatPoly", 0.34, yb - 0.28, 3 * step + 10.34, yb + 0.28)
    plate_contacts(dr, top, 0.6, TA_IA - 0.5, yb)
    dr.box(top, "Metal1", TA_IA - 0.8, yb - 0.125, TA_IA + 0.145, yb + 0.125)
    via(dr, top, 1, TA_IA, yb)
    # drain ends onto their tracks; sources on the strap at the left
    for r, y in enumerate(TA_ROWS):
        t = TA_IA if r in TA_DIODE else TA_TX
        dr.box(top, "Metal1", t - 0.145, y + 0.35, 3 * step + 10.61, y + 0.65)
        via(dr, top, 1, t, y + 0.5)
    dr.box(top, "Metal2", TA_IA - 0.15, BLK_Y0, TA_IA + 0.15, TA_ROWS[7] + 0.65)
    dr.box(top, "Metal2", TA_TX - 0.15, TA_ROWS[1] + 0.35, TA_TX + 0.15, TA_ROWS[6] + 0.65)
    # dummy stacks: gates contacted toward their substrate ties, all on VSS
    for y, side in ((TA_Y, -1), (TA_Y + 15.3, 1)):
        e = y + 1.0 if side > 0 else y
        for k in range(4):
            dr.box(top, "GatPoly", step * k + 0.34, e, step * k + 10.34, e + 0.37 * side)
            plate_contacts(dr, top, step * k + 0.5, step * k + 10.18, e + 0.22 * side)
    tap_strip(dr, top, "ptap1", -0.6, BLK_X1, TA_Y - 1.22)
    dr.box(top, "Metal1", -0.37, TA_Y, 0.23, TA_Y + 16.3)
    dr.box(top, "Metal1", -0.37, TA_Y - 1.13, 3 * step + 10.61, TA_Y + 1.0)
    dr.box(top, "Metal1", -0.37, TA_Y + 15.3, 3 * step + 10.61, TA_Y + 17.43)
    # tx to the cascode on vcas, whose drain is pa
    dr.place(top, dr.pcell("nmos", w="1u", l="2u", ng=1), TC_X, TC_Y)
    yt = TA_ROWS[1] + 1.35
    dr.box(top, "Metal1", TA_TX - 0.145, yt - 0.15, TC_X + 0.23, yt + 0.15)
    via(dr, top, 1, TA_TX, yt)
    dr.label(top, "Metal2", "tx", TA_TX, TA_ROWS[3] + 0.5)
    yg = gate_pad(dr, top, TC_X + 1.34, TC_Y + 1.0, 1)
    via_tower(dr, top, TC_X + 1.34, yg, 1, 3)
    dr.box(top, "Metal3", TC_X + 1.14, yg - 0.15, BLK_X1, yg + 0.15)
    dr.box(top, "Metal1", TC_X + 2.38, TC_Y + 0.35, TC_X + 2.68, TC_Y + 0.65)
    via_tower(dr, top, TC_X + 2.53, TC_Y + 0.5, 1, 4)
    return yg


def corr_switches(dr, top):
    """steering pairs of the binary pairs and of the second half pair, a ladder under the bundle
    of their Metal2 tracks: left of it the switches to d, sources on a strap that is d, gates out
    on Metal3 to the right edge; right of it the switches to dn, sources on a strap that is dn,
    gates on a Metal3 line above each row to the inverters"""
    sw = dr.pcell("nmos", w="0.15u", l=f"{SW_L}u", ng=1)
    for k, (net, gate) in enumerate(SW_ROWS):
        y = SW_Y - 1.2 * k
        for x in (SW_X, SW2_X):
            dr.place(top, sw, x, y)
        t = core_track_x(1, net)
        dr.box(top, "Metal1", SW_X + SW_D, y + 0.02, SW2_X + 0.23, y + 0.28)     # y
        via(dr, top, 1, t, y + 0.15)
        dr.box(top, "Metal2", t - 0.15, y + 0.005, t + 0.15, 0.03)
        yg = gate_pad(dr, top, SW_X + SW_G, y + 0.075, -1)      # below the channel
        via_tower(dr, top, SW_X + SW_G, yg, 1, 3)
        dr.box(top, "Metal3", SW_X + SW_G - 0.2, yg - 0.15, BLK_X1, yg + 0.15)
        dr.pin(top, "Metal3", gate, BLK_X1 - 0.6, yg - 0.15, BLK_X1, yg + 0.15)
        xg, yb = SW2_X + SW_G, y + 0.245                        # gb: up past the channel
        yc = gate_pad(dr, top, xg, y + 0.075, -1)
        dr.box(top, "Metal1", xg - 0.15, yc, xg + 0.15, yb + 0.15)
        via_tower(dr, top, xg, yb, 1, 3)
        xb = (LG_X if k == 0 else IV_XS[k - 1]) + 0.66           # over its inverter's drain
        dr.box(top, "Metal3", xg - 0.2, yb - 0.15, xb + 0.2, yb + 0.15)
    yd = SW_Y - 1.2 * len(SW_ROWS)
    td = core_track_x(1, "d")
    dr.box(top, "Metal1", SW_X - 0.07, yd, SW_X + 0.23, SW_Y + 0.28)
    dr.box(top, "Metal1", SW2_X + SW_D, yd - 0.4, SW2_X + SW_D + 0.3, SW_Y + 0.28)   # dn
    via_tower(dr, top, SW2_X + SW_D + 0.15, yd - 0.2, 1, 3)
    dr.label(top, "Metal1", "dn", SW2_X + SW_D + 0.15, yd + 2.0)
    dr.box(top, "Metal1", MR_X + 3.6, yd, td + 0.145, yd + 0.3)
    via(dr, top, 1, td, yd + 0.15)
    dr.box(top, "Metal2", td - 0.15, yd + 0.005, td + 0.15, 0.03)
    dr.label(top, "Metal2", "d", td, yd + 2.0)
    return yd


def corr_inverters(dr, top):
    """the trim bits' local inverters, a row of their own right of the ladder, NMOS under the
    core's substrate tie, PMOS below; input and output on Metal2 down to their rows' lines"""
    nm = dr.pcell("nmos", w="0.3u", l="0.13u", ng=1)
    pm = dr.pcell("pmos", w="0.6u", l="0.13u", ng=1)
    ym = (IV_N + IV_P + 0.6) / 2
    for i, x in enumerate(IV_XS):
        dr.place(top, nm, x, IV_N)
        dr.place(top, pm, x, IV_P)
        dr.box(top, "GatPoly", x + 0.34, IV_P + 0.78, x + 0.47, IV_N - 0.18)
        dr.box(top, "GatPoly", x - 0.6, ym - 0.07, x + 0.47, ym + 0.07)      # input contact
        dr.box(top, "GatPoly", x - 0.6, ym - 0.15, x - 0.3, ym + 0.15)
        dr.box(top, "Cont", x - 0.53, ym - 0.08, x - 0.37, ym + 0.08)
        dr.box(top, "Metal1", x - 0.6, ym - 0.15, x - 0.3, ym + 0.15)
        dr.box(top, "Metal1", x + 0.58, IV_P, x + 0.74, IV_N + 0.3)          # tb, drains joined
        dr.box(top, "Metal1", x + 0.51, ym - 0.15, x + 0.81, ym + 0.15)
        dr.box(top, "Metal1", x + 0.07, IV_N + 0.3, x + 0.23, -1.4)           # VSS
        dr.box(top, "Metal1", x + 0.07, IV_P - 1.1, x + 0.23, IV_P)           # VDD
        y = SW_Y - 1.2 * (i + 1)
        for xv, yl in ((x - 0.45, y - 0.355), (x + 0.66, y + 0.245)):         # t in, tb out
            via(dr, top, 1, xv, ym)
            dr.box(top, "Metal2", xv - 0.15, yl - 0.145, xv + 0.15, ym + 0.145)
            via(dr, top, 2, xv, yl)
    # well tie below, VDD from the core's bottom bar
    xv = IV_XS[-1] + 1.7
    tap_strip(dr, top, "ntap1", IV_XS[0] - 0.9, xv + 0.5, IV_P - 1.6)
    dr.box(top, "NWell", IV_XS[0] - 1.14, IV_P - 1.84, xv + 0.74, IV_P + 0.91)
    via(dr, top, 1, xv, IV_P - 1.1)
    via(dr, top, 1, xv, 0.9)
    dr.box(top, "Metal2", xv - 0.15, IV_P - 1.245, xv + 0.15, 1.045)


def corr_mirror(dr, top, yd):
    """output mirror standing, W 3u L 10u: dummy, dump diode (dn), diode (d), output (e), dummy;
    the diode and output share one poly plate, contacted in the slot between them; the dump
    diode has a plate of its own, contacted alike on its right"""
    m3 = dr.pcell("nmos", w="3u", l="10u", ng=1)
    xs = [DN_X - 3.6, DN_X] + [MR_X + 3.6 * i for i in (1, 2, 3)]   # each Activ's left edge
    for x in xs:
        dr.place(top, m3, x + 3.0, MR_Y, rot=1)
    dr.box(top, "GatPoly", xs[2] + 3.0, MR_Y + 0.34, xs[3], MR_Y + 10.34)
    dr.box(top, "GatPoly", xs[1] + 3.0, MR_Y + 0.34, xs[1] + 3.5, MR_Y + 10.34)
    ytop = MR_Y + 10.45
    for x in xs[1:3]:                                # gates onto drains
        xg = x + 3.3
        for i in range(10):
            dr.box(top, "Cont", xg - 0.08, MR_Y + 0.8 + i, xg + 0.08, MR_Y + 0.96 + i)
        dr.box(top, "Metal1", xg - 0.12, MR_Y + 0.5, xg + 0.12, ytop + 0.16)
        dr.box(top, "Metal1", x + 3.0, ytop, xg, ytop + 0.16)
    dr.box(top, "Metal1", xs[2], ytop, xs[2] + 0.3, yd + 0.3)               # d, up to the strap
    # dn, up and over the d strap on Metal3 to the switches' strap
    yn = yd - 0.2
    dr.box(top, "Metal1", xs[1], ytop, xs[1] + 0.3, yn + 0.2)
    via_tower(dr, top, xs[1] + 0.15, yn, 1, 3)
    dr.box(top, "Metal3", xs[1] - 0.05, yn - 0.15, SW2_X + SW_D + 0.35, yn + 0.15)
    # dummies' gates, sources and drains on VSS; the sources' bar down to the substrate tie
    for x, xc in ((xs[0], xs[0] - 0.38), (xs[4], xs[4] + 3.38)):
        dr.box(top, "GatPoly", min(xc - 0.15, x), MR_Y + 0.34, max(xc + 0.15, x + 3.0), MR_Y + 10.34)
        for i in range(10):
            dr.box(top, "Cont", xc - 0.08, MR_Y + 0.8 + i, xc + 0.08, MR_Y + 0.96 + i)
        dr.box(top, "Metal1", xc - 0.12, MR_Y, xc + 0.12, ytop + 0.16)
        dr.box(top, "Metal1", min(xc, x), ytop, max(xc, x + 3.0), ytop + 0.16)
    dr.box(top, "Metal1", xs[0] - 0.5, MR_Y - 0.69, xs[4] + 3.5, MR_Y + 0.3)
    # e, up to Metal3 toward the cascodes
    dr.box(top, "Metal1", xs[3] + 1.3, ytop - 0.07, xs[3] + 1.7, ytop + 0.23)
    via_tower(dr, top, xs[3] + 1.5, ytop + 0.08, 1, 3)
    return xs[3] + 1.5, ytop + 0.08


def corr_steering(dr, top, ye):
    """cascode gate steering and the enables' local inverters, a row of NMOS under two PMOS;
    then the output cascodes on e, their gates from the row above"""
    nm = dr.pcell("nmos", w="0.3u", l="0.13u", ng=1)
    pm = dr.pcell("pmos", w="0.6u", l="0.13u", ng=1)
    x = LG_X
    # NMOS: xion xno xpo xpc xnc xicn; PMOS xiop over xion, xicp over xicn
    for i in range(6):
        dr.place(top, nm, x + 1.5 * i, LG_N)
    for i in (0, 5):
        dr.place(top, pm, x + 1.5 * i, LG_P)
        dr.box(top, "GatPoly", x + 1.5 * i + 0.34, LG_N + 0.48, x + 1.5 * i + 0.47, LG_P - 0.18)
    ym = (LG_N + 0.3 + LG_P) / 2
    for x0, x1, xc in ((x - 0.6, x + 0.47, x - 0.45), (x + 7.84, x + 8.91, x + 8.76)):
        dr.box(top, "GatPoly", x0, ym - 0.07, x1, ym + 0.07)         # inverter gate contacts
        dr.box(top, "GatPoly", xc - 0.15, ym - 0.15, xc + 0.15, ym + 0.15)
        dr.box(top, "Cont", xc - 0.08, ym - 0.08, xc + 0.08, ym + 0.08)
        dr.box(top, "Metal1", xc - 0.15, ym - 0.15, xc + 0.15, ym + 0.15)
        via(dr, top, 1, xc, ym)
    pads = {}
    for i in range(1, 5):                                             # pass devices' gates
        xc = x + 1.5 * i + 0.405
        dr.box(top, "GatPoly", xc - 0.065, LG_N + 0.48, xc + 0.065, ym - 0.15)
        dr.box(top, "GatPoly", xc - 0.15, ym - 0.15, xc + 0.15, ym + 0.15)
        dr.box(top, "Cont", xc - 0.08, ym - 0.08, xc + 0.08, ym + 0.08)
        dr.box(top, "Metal1", xc - 0.15, ym - 0.15, xc + 0.15, ym + 0.15)
        pads[i] = xc
    for i in (2, 3):
        via(dr, top, 1, pads[i], ym)
    dr.box(top, "Metal2", x - 0.595, ym - 0.15, pads[2] + 0.145, ym + 0.15)       # out_en
    dr.box(top, "Metal2", pads[3] - 0.145, ym - 0.15, x + 8.905, ym + 0.15)       # cmp_en
    # out_enb and cmp_enb: drains up to the PMOS, over to the pass devices' gates
    for xd, xp in ((x + 0.58, pads[1]), (x + 7.57, pads[4])):
        dr.box(top, "Metal1", xd, LG_N, xd + 0.16, LG_P + 0.6)
        dr.box(top, "Metal1", min(xd, xp - 0.15), ym - 0.15, max(xd + 0.16, xp + 0.15), ym + 0.15)
    # go, vcas, gc: jumpers between the pass devices, down on Metal2
    for i in range(1, 4):
        dr.box(top, "Metal1", x + 1.5 * i + 0.58, LG_N, x + 1.5 * i + 1.73, LG_N + 0.3)
    xgo, xvc, xgc = x + 2.655, x + 4.6, x + 5.2
    for xv in (xgo, xvc, xgc):
        via(dr, top, 1, xv, LG_N + 0.15)
    # VSS down to the tie, VDD up to the well tie
    for xs in (x + 0.07, x + 1.57, x + 6.58, x + 8.08):
        dr.box(top, "Metal1", xs, LG_N - 0.75, xs + 0.16, LG_N)
    for xs in (x + 0.07, x + 8.08):
        dr.box(top, "Metal1", xs, LG_P + 0.6, xs + 0.16, LG_P + 1.3)
    tap_strip(dr, top, "ptap1", x - 1.2, BLK_X1, LG_N - 1.3)
    tap_strip(dr, top, "ntap1", 42.0, x + 9.7, LG_P + 1.2)
    dr.box(top, "NWell", 41.76, LG_P - 0.31, x + 9.94, LG_P + 2.44)
    # output cascodes xco (out, go) and xcc (cmp, gc) on a shared source e
    cc = dr.pcell("nmos", w="1u", l="2u", ng=1)
    dr.place(top, cc, CC_X, CC_Y)
    dr.place(top, cc, CC_X + 2.38, CC_Y)
    ygo = gate_pad(dr, top, CC_X + 1.34, CC_Y + 1.0, 1)
    ygc = gate_pad(dr, top, CC_X + 3.72, CC_Y + 1.0, 1)
    dr.box(top, "Metal1", CC_X + 3.72, ygc - 0.15, xgc + 0.145, ygc + 0.15)
    via(dr, top, 1, xgo, ygo)
    via(dr, top, 1, xgc, ygc)
    for xv in (xgo, xgc):
        dr.box(top, "Metal2", xv - 0.15, ygo - 0.145, xv + 0.15, LG_N + 0.295)
    # e: down from the mirror's Metal3 onto the shared source
    xe = x + 4.0
    via_tower(dr, top, xe, ye, 2, 3)
    dr.box(top, "Metal2", xe - 0.15, CC_Y + 0.355, xe + 0.15, ye + 0.2)
    dr.box(top, "Metal1", CC_X + 2.45, CC_Y + 0.35, xe + 0.15, CC_Y + 0.65)
    via(dr, top, 1, xe, CC_Y + 0.5)
    for xc, yo, net in ((CC_X + 0.15, CC_Y + 0.2, "out"), (CC_X + 4.91, CC_Y + 0.8, "cmp")):
        dr.box(top, "Metal1", xc - 0.15, yo - 0.15, xc + 0.15, yo + 0.15)
        via_tower(dr, top, xc, yo, 1, 3)
        dr.box(top, "Metal3", xc - 0.2, yo - 0.15, BLK_X1, yo + 0.15)
        dr.pin(top, "Metal3", net, BLK_X1 - 0.6, yo - 0.15, BLK_X1, yo + 0.15)
    return xvc, x - 0.45, x + 8.76, ym


def draw_cb_corr(dr):
    top = dr.ly.create_cell("cb_corr")
    corr_core(dr, top)
    yd = corr_switches(dr, top)
    corr_inverters(dr, top)
    xe, ye = corr_mirror(dr, top, yd)
    xvc, xoe, xce, ym = corr_steering(dr, top, ye)
    yvc = corr_turnaround(dr, top)

    # e from the mirror to the cascodes
    dr.box(top, "Metal3", xe - 0.2, ye - 0.15, LG_X + 4.2, ye + 0.15)
    dr.label(top, "Metal3", "e", xe + 5.0, ye)
    # vcas: the steering row to the turnaround cascode's gate and the pin
    dr.box(top, "Metal2", xvc - 0.15, yvc - 0.145, xvc + 0.15, LG_N + 0.295)
    via(dr, top, 2, xvc, yvc)
    dr.pin(top, "Metal3", "vcas", BLK_X1 - 0.6, yvc - 0.15, BLK_X1, yvc + 0.15)
    # out_en up to the row of its switch; cmp_en out to the right edge
    y_oe = SW_Y + 0.075 - 0.43
    via_tower(dr, top, xoe, ym, 2, 4)
    dr.box(top, "Metal4", xoe - 0.15, ym - 0.2, xoe + 0.15, y_oe + 0.2)
    via_tower(dr, top, xoe, y_oe, 3, 4)
    # out_enb from its inverter's drain up to the VSS switch of the half pair
    xob, yob = LG_X + 0.66, SW_Y + 0.245
    dr.box(top, "Metal1", xob - 0.15, LG_P + 0.15, xob + 0.15, LG_P + 0.45)
    via_tower(dr, top, xob, LG_P + 0.3, 1, 4)
    dr.box(top, "Metal4", xob - 0.15, LG_P + 0.1, xob + 0.15, yob + 0.2)
    via_tower(dr, top, xob, yob, 3, 4)
    via_tower(dr, top, xce, ym, 2, 3)
    dr.box(top, "Metal3", xce - 0.2, ym - 0.15, BLK_X1, ym + 0.15)
    dr.pin(top, "Metal3", "cmp_en", BLK_X1 - 0.6, ym - 0.15, BLK_X1, ym + 0.15)
    # pa from the core's bus down to the turnaround cascode's drain
    ypa = CORE_ROWS[1] + 0.65
    xpa = TC_X + 2.53
    via_tower(dr, top, xpa, ypa, 3, 4)
    dr.box(top, "Metal4", xpa - 0.15, TC_Y + 0.3, xpa + 0.15, ypa + 0.2)
    dr.label(top, "Metal3", "pa", xpa - 2.0, ypa)
    dr.label(top, "Metal2", "xf", core_track_x(0, "xf"), CORE_ROWS[20] + 0.65)

    # VDD down to the steering row's well tie
    xv = core_track_x(1, "vdd_b")
    dr.box(top, "Metal2", xv - 0.15, LG_P + 1.7 - 0.145, xv + 0.15, 0.03)
    via(dr, top, 1, xv, LG_P + 1.7)
    # substrate ties under the core and between the bands, VSS straps down both sides
    tap_strip(dr, top, "ptap1", -0.6, BLK_X1, -1.78)
    tap_strip(dr, top, "ptap1", -0.6, BLK_X1, MR_Y - 1.3)
    for x0, x1 in ((-0.6, -0.1), (BLK_X1 - 0.5, BLK_X1)):
        dr.box(top, "Metal1", x0, BLK_Y0 + 0.1, x1, -1.1)
    # ports on the edges
    tib = core_track_x(1, "ibn")
    dr.box(top, "Metal2", tib - 0.15, 67.37, tib + 0.15, 68.3)
    dr.pin(top, "Metal2", "ibn", tib - 0.15, 67.8, tib + 0.15, 68.3)
    dr.pin(top, "Metal1", "vdd", 1.0, 66.6, 3.0, 67.2)
    dr.pin(top, "Metal2", "ia", TA_IA - 0.15, BLK_Y0, TA_IA + 0.15, BLK_Y0 + 0.5)
    dr.pin(top, "Metal1", "vss", -0.6, BLK_Y0 + 0.2, -0.1, BLK_Y0 + 0.9)
    return top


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
