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

def draw_cb_nsplit(dr):
    raise NotImplementedError("cb_nsplit is not drawn yet")


def draw_cb_psplit(dr):
    raise NotImplementedError("cb_psplit is not drawn yet")


# ---------------------------------------------------------------- cb_corr: vias, contacts, ties

def via(dr, cell, n, x, y):
    """Via<n>, 0.19 um, centred at (x, y)"""
    dr.box(cell, f"Via{n}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via_stack(dr, cell, x, y, lo, hi):
    """vias from Metal<lo> up to Metal<hi> at (x, y), a 0.4 um pad on each metal between"""
    for n in range(lo, hi):
        via(dr, cell, n, x, y)
    for n in range(lo + 1, hi):
        dr.box(cell, f"Metal{n}", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def gate_contact_row(dr, cell, x0, x1, yc):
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


def tie_row(dr, cell, kind, x0, x1, y0):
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
            gate_contact_row(dr, top, x + 0.5, x + 10.18, e + 0.22 * side)
    for y0 in CORE_TAPS:
        tie_row(dr, top, "ntap1", -0.1, CORE_X1, y0)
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
SW_X, SW_Y = 31.3, -3.2             # drain switches, one a row, 1.2 um apart
SW_ROWS = [("yh", "out_en"), ("y0", "t0"), ("y1", "t1"), ("y2", "t2"), ("y3", "t3"), ("y4", "t4")]
MR_X, MR_Y = 16.5, -21.9            # output mirror, devices standing
LG_X, LG_N, LG_P = 48.0, -14.7, -13.2   # gate steering: x, NMOS row, PMOS row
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
    gate_contact_row(dr, top, 0.6, TA_IA - 0.5, yb)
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
            gate_contact_row(dr, top, step * k + 0.5, step * k + 10.18, e + 0.22 * side)
    tie_row(dr, top, "ptap1", -0.6, BLK_X1, TA_Y - 1.22)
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
    via_stack(dr, top, TC_X + 1.34, yg, 1, 3)
    dr.box(top, "Metal3", TC_X + 1.14, yg - 0.15, BLK_X1, yg + 0.15)
    dr.box(top, "Metal1", TC_X + 2.38, TC_Y + 0.35, TC_X + 2.68, TC_Y + 0.65)
    via_stack(dr, top, TC_X + 2.53, TC_Y + 0.5, 1, 4)
    return yg


def corr_switches(dr, top):
    """drain switches of the binary pairs and of the second half pair, a ladder under the bundle
    of their Metal2 tracks; sources on a strap that is d, gates out on Metal3 to the right edge"""
    sw = dr.pcell("nmos", w="0.15u", l="1u", ng=1)
    for k, (net, gate) in enumerate(SW_ROWS):
        y = SW_Y - 1.2 * k
        dr.place(top, sw, SW_X, y)
        t = core_track_x(1, net)
        dr.box(top, "Metal1", SW_X + 1.51, y + 0.02, t + 0.145, y + 0.28)
        via(dr, top, 1, t, y + 0.15)
        dr.box(top, "Metal2", t - 0.15, y + 0.005, t + 0.15, 0.03)
        yg = gate_pad(dr, top, SW_X + 0.87, y + 0.075, -1)      # below the channel
        via_stack(dr, top, SW_X + 0.87, yg, 1, 3)
        dr.box(top, "Metal3", SW_X + 0.67, yg - 0.15, BLK_X1, yg + 0.15)
        dr.pin(top, "Metal3", gate, BLK_X1 - 0.6, yg - 0.15, BLK_X1, yg + 0.15)
    yd = SW_Y - 1.2 * len(SW_ROWS)
    td = core_track_x(1, "d")
    dr.box(top, "Metal1", SW_X - 0.07, yd, SW_X + 0.23, SW_Y + 0.28)
    dr.box(top, "Metal1", MR_X + 3.6, yd, td + 0.145, yd + 0.3)
    via(dr, top, 1, td, yd + 0.15)
    dr.box(top, "Metal2", td - 0.15, yd + 0.005, td + 0.15, 0.03)
    dr.label(top, "Metal2", "d", td, yd + 2.0)
    return yd


def corr_mirror(dr, top, yd):
    """output mirror standing, W 3u L 10u: dummy, diode (d), output (e), dummy; the diode and
    output share one poly plate, contacted in the slot between them"""
    m3 = dr.pcell("nmos", w="3u", l="10u", ng=1)
    xs = [MR_X + 3.6 * i for i in range(4)]          # left edge of each device's Activ
    for x in xs:
        dr.place(top, m3, x + 3.0, MR_Y, rot=1)
    dr.box(top, "GatPoly", xs[1] + 3.0, MR_Y + 0.34, xs[2], MR_Y + 10.34)
    xg = xs[1] + 3.3
    for i in range(10):
        dr.box(top, "Cont", xg - 0.08, MR_Y + 0.8 + i, xg + 0.08, MR_Y + 0.96 + i)
    ytop = MR_Y + 10.45
    dr.box(top, "Metal1", xg - 0.12, MR_Y + 0.5, xg + 0.12, ytop + 0.16)
    dr.box(top, "Metal1", xs[1] + 3.0, ytop, xg, ytop + 0.16)
    dr.box(top, "Metal1", xs[1], ytop, xs[1] + 0.3, yd + 0.3)               # d, up to the strap
    # dummies' gates, sources and drains on VSS; the sources' bar down to the substrate tie
    for x, xc in ((xs[0], xs[0] - 0.38), (xs[3], xs[3] + 3.38)):
        dr.box(top, "GatPoly", min(xc - 0.15, x), MR_Y + 0.34, max(xc + 0.15, x + 3.0), MR_Y + 10.34)
        for i in range(10):
            dr.box(top, "Cont", xc - 0.08, MR_Y + 0.8 + i, xc + 0.08, MR_Y + 0.96 + i)
        dr.box(top, "Metal1", xc - 0.12, MR_Y, xc + 0.12, ytop + 0.16)
        dr.box(top, "Metal1", min(xc, x), ytop, max(xc, x + 3.0), ytop + 0.16)
    dr.box(top, "Metal1", xs[0] - 0.5, MR_Y - 0.69, xs[3] + 3.5, MR_Y + 0.3)
    # e, up to Metal3 toward the cascodes
    dr.box(top, "Metal1", xs[2] + 1.3, ytop - 0.07, xs[2] + 1.7, ytop + 0.23)
    via_stack(dr, top, xs[2] + 1.5, ytop + 0.08, 1, 3)
    return xs[2] + 1.5, ytop + 0.08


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
    tie_row(dr, top, "ptap1", x - 1.2, BLK_X1, LG_N - 1.3)
    tie_row(dr, top, "ntap1", 42.0, x + 9.7, LG_P + 1.2)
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
    via_stack(dr, top, xe, ye, 2, 3)
    dr.box(top, "Metal2", xe - 0.15, CC_Y + 0.355, xe + 0.15, ye + 0.2)
    dr.box(top, "Metal1", CC_X + 2.45, CC_Y + 0.35, xe + 0.15, CC_Y + 0.65)
    via(dr, top, 1, xe, CC_Y + 0.5)
    for xc, yo, net in ((CC_X + 0.15, CC_Y + 0.2, "out"), (CC_X + 4.91, CC_Y + 0.8, "cmp")):
        dr.box(top, "Metal1", xc - 0.15, yo - 0.15, xc + 0.15, yo + 0.15)
        via_stack(dr, top, xc, yo, 1, 3)
        dr.box(top, "Metal3", xc - 0.2, yo - 0.15, BLK_X1, yo + 0.15)
        dr.pin(top, "Metal3", net, BLK_X1 - 0.6, yo - 0.15, BLK_X1, yo + 0.15)
    return xvc, x - 0.45, x + 8.76, ym


def draw_cb_corr(dr):
    top = dr.ly.create_cell("cb_corr")
    corr_core(dr, top)
    yd = corr_switches(dr, top)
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
    via_stack(dr, top, xoe, ym, 2, 4)
    dr.box(top, "Metal4", xoe - 0.15, ym - 0.2, xoe + 0.15, y_oe + 0.2)
    via_stack(dr, top, xoe, y_oe, 3, 4)
    via_stack(dr, top, xce, ym, 2, 3)
    dr.box(top, "Metal3", xce - 0.2, ym - 0.15, BLK_X1, ym + 0.15)
    dr.pin(top, "Metal3", "cmp_en", BLK_X1 - 0.6, ym - 0.15, BLK_X1, ym + 0.15)
    # pa from the core's bus down to the turnaround cascode's drain
    ypa = CORE_ROWS[1] + 0.65
    xpa = TC_X + 2.53
    via_stack(dr, top, xpa, ypa, 3, 4)
    dr.box(top, "Metal4", xpa - 0.15, TC_Y + 0.3, xpa + 0.15, ypa + 0.2)
    dr.label(top, "Metal3", "pa", xpa - 2.0, ypa)
    dr.label(top, "Metal2", "xf", core_track_x(0, "xf"), CORE_ROWS[20] + 0.65)

    # VDD down to the steering row's well tie
    xv = core_track_x(1, "vdd_b")
    dr.box(top, "Metal2", xv - 0.15, LG_P + 1.7 - 0.145, xv + 0.15, 0.03)
    via(dr, top, 1, xv, LG_P + 1.7)
    # substrate ties under the core and between the bands, VSS straps down both sides
    tie_row(dr, top, "ptap1", -0.6, BLK_X1, -1.78)
    tie_row(dr, top, "ptap1", -0.6, BLK_X1, MR_Y - 1.3)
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
