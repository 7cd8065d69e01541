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
