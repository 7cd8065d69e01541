"""cb_corr: the correlator. The PMOS translinear core, W 0.3u L 10u units in two mirrored columns
of 60 cells (a cell: the pa-gate unit and the ibn-gate unit of one series pair), every kind of
pair in images through the array's centre, dummy rows and columns, one poly plate a column and
gate net; below it the NMOS periphery: the steering switches under the bundle of the pairs'
drain tracks, the trim inverters, the output mirror standing with the tap copy, the cascode gate
steering, the output and tap cascodes and the I_A turnaround (four stacks of four W 1u L 10u
units a side)."""

from common import contact_row, gate_contact, tie, via, via_tower


def plate_contacts(dr, cell, x0, x1, yc):
    """poly contacts from x0 to x1 at height yc under a Metal1 strip; the poly is the caller's"""
    left, right = contact_row(dr, cell, x0, x1, yc, 0.34)
    dr.box(cell, "Metal1", left - 0.05, yc - 0.08, right + 0.05, yc + 0.08)


def gate_pad(dr, cell, xc, ye, side):
    """a wide gate's contact at xc, 0.43 um beyond its Activ edge ye (side +1 above, -1 below);
    returns the pad's centre y"""
    yc = ye + side * 0.43
    gate_contact(dr, cell, (xc - 0.15, xc + 0.15), ye + side * 0.17, yc, xc)
    return yc


def framed(dr, cell, ox, width, flip):
    """x of a column's own frame, and a box drawer in it; flip mirrors the frame about its middle"""
    def fx(x):
        return ox + (width - x if flip else x)

    def fbox(layer, x0, y0, x1, y1):
        dr.box(cell, layer, fx(x0), y0, fx(x1), y1)
    return fx, fbox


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
              "y4": 19.1, "dc": 19.7, "ibn": 20.3}
# cell kind: nets of its left end, middle (both inner ends) and right end
CORE_CELL = {"O": ("pa", "vdd_b", "ibn"), "F": ("vdd_a", "xf", "dc"), "B0": ("vdd_a", None, "y0"),
             "B1": ("vdd_a", "x1", "y1"), "B2": ("vdd_a", "x2", "y2"), "B3": ("vdd_a", "x3", "y3"),
             "B4": ("vdd_a", "x4", "y4")}
CORE_LO, CORE_LI, CORE_RI, CORE_RO = (0.07, 0.23), (10.45, 10.61), (10.97, 11.13), (21.35, 21.51)
CORE_BUSES = ["pa", "xf", "x1", "x2", "x3", "x4", "ibn", "dc", "y1", "y2", "y3", "y4"]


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
        stub(CORE_RO, "dc" if kind == "Ha0" else "yh")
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
        tie(dr, top, "ntap1", -0.1, CORE_X1, y0, 1.0)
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
                nets.add("dc" if c == 0 else "yh")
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


TA_Y = -39.94                       # I_A turnaround: bottom dummy row
TA_ROWS = [TA_Y + 1.7 * (r + 1) for r in range(8)]
TA_DIODE = (0, 3, 4, 7)             # rows of diode stacks; the others are copies (ABBA ABBA)
TA_IA, TA_TX = 40.8, 40.2           # Metal2 tracks at the stacks' drain ends
SW_X, SW_Y = 31.3, -3.2             # steering pairs, one a row, 1.2 um apart: to d
SW2_X = 38.8                        # and to dnc, beyond the bundle
SW_L = 0.4                          # switch length: gate tunnelling against off leakage
SW_G = 0.37 + SW_L / 2              # gate centre, from the source contact
SW_D = 0.51 + SW_L                  # drain Metal1, left edge
SW_ROWS = [("yh", "out_en"), ("y0", "t0"), ("y1", "t1"), ("y2", "t2"), ("y3", "t3"), ("y4", "t4")]
MR_X, MR_Y = 12.9, -21.9            # output mirror, devices standing
DN_X = MR_X - 0.6                   # dump diode: 1.2 um slot to the diode for its own gate
LG_X, LG_N, LG_P = 48.0, -14.7, -13.2   # gate steering: x, NMOS row, PMOS row
IV_N, IV_P = -3.1, -4.6             # trim inverters: NMOS row under the core's tie, PMOS row
IV_XS = [50.0 + 1.8 * i for i in range(5)]  # one column a bit, t0..t4
CS_X = 47.6                         # cascode stack: Activ's left edge
CS_ROWS = [-25.0, -27.4, -29.8, -32.2]  # xco, xcc, xmc, xdnc: Activ's bottom edges
CS_M4 = {"e": 43.5, "d": 44.1, "dn": 44.7}  # Metal4 down to the stack's sources
CS_M3 = {"e": -11.9, "d": -12.6, "dn": -13.3}  # Metal3 from the mirror
YDC, YDNC = -10.25, -11.0           # Metal3 lines of dc and dnc toward the stack
XDC, XDNC = 60.0, 61.0              # and their Metal2 down to it
TC_X, TC_Y = 43.0, TA_Y + 4.4       # turnaround cascode
ET_X, ET_Y = 42.9, -10.95           # tap copy's drain: Metal4 over to the tap cascode
CT_Y = -20.2                        # tap cascode, above the stack
TS_X, TS_N, TS_P = 33.43, -17.7, -16.2  # tap gate steering: x, NMOS row, PMOS row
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
    tie(dr, top, "ptap1", -0.6, BLK_X1, TA_Y - 1.22, 0.78)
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
    of their Metal2 tracks: left of it the switches to dc, sources on a strap that is dc, gates
    out on Metal3 to the right edge; right of it the switches to dnc, sources on a strap that is
    dnc, gates on a Metal3 line above each row to the inverters"""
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
    td = core_track_x(1, "dc")
    dr.box(top, "Metal1", SW_X - 0.07, yd, SW_X + 0.23, SW_Y + 0.28)
    # dnc: its strap down to a Metal3 line toward the stack
    xn = SW2_X + SW_D + 0.15
    dr.box(top, "Metal1", xn - 0.15, YDNC - 0.15, xn + 0.15, SW_Y + 0.28)
    via_tower(dr, top, xn, YDNC, 1, 3)
    dr.box(top, "Metal3", xn - 0.2, YDNC - 0.15, XDNC + 0.2, YDNC + 0.15)
    dr.label(top, "Metal1", "dnc", xn, yd + 2.0)
    # dc: the strap and the core's track, then a Metal3 line toward the stack
    dr.box(top, "Metal1", SW_X - 0.07, yd, td + 0.145, yd + 0.3)
    via(dr, top, 1, td, yd + 0.15)
    dr.box(top, "Metal2", td - 0.15, YDC - 0.145, td + 0.15, 0.03)
    via(dr, top, 2, td, YDC)
    dr.box(top, "Metal3", td - 0.2, YDC - 0.15, XDC + 0.2, YDC + 0.15)
    dr.label(top, "Metal2", "dc", td, yd + 2.0)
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
    tie(dr, top, "ntap1", IV_XS[0] - 0.9, xv + 0.5, IV_P - 1.6, 1.0)
    dr.box(top, "NWell", IV_XS[0] - 1.14, IV_P - 1.84, xv + 0.74, IV_P + 0.91)
    via(dr, top, 1, xv, IV_P - 1.1)
    via(dr, top, 1, xv, 0.9)
    dr.box(top, "Metal2", xv - 0.15, IV_P - 1.245, xv + 0.15, 1.045)


def corr_mirror(dr, top):
    """output mirror standing, W 3u L 10u: dummy, dump diode (dn), diode (d), output (e), tap
    copy (et), dummy; the diode, output and copy share one poly plate, contacted in the slot
    right of the diode; the dump diode has a plate of its own, contacted alike on its right"""
    m3 = dr.pcell("nmos", w="3u", l="10u", ng=1)
    xs = [DN_X - 3.6, DN_X] + [MR_X + 3.6 * i for i in (1, 2, 3, 4)]   # each Activ's left edge
    for x in xs:
        dr.place(top, m3, x + 3.0, MR_Y, rot=1)
    for x0, x1 in ((xs[2], xs[3]), (xs[3], xs[4])):
        dr.box(top, "GatPoly", x0 + 3.0, MR_Y + 0.34, x1, MR_Y + 10.34)
    dr.box(top, "GatPoly", xs[1] + 3.0, MR_Y + 0.34, xs[1] + 3.5, MR_Y + 10.34)
    ytop = MR_Y + 10.45
    for x in xs[1:3]:                                # gates onto drains
        xg = x + 3.3
        for i in range(10):
            dr.box(top, "Cont", xg - 0.08, MR_Y + 0.8 + i, xg + 0.08, MR_Y + 0.96 + i)
        dr.box(top, "Metal1", xg - 0.12, MR_Y + 0.5, xg + 0.12, ytop + 0.16)
        dr.box(top, "Metal1", x + 3.0, ytop, xg, ytop + 0.16)
    # dummies' gates, sources and drains on VSS; the sources' bar down to the substrate tie
    for x, xc in ((xs[0], xs[0] - 0.38), (xs[5], xs[5] + 3.38)):
        dr.box(top, "GatPoly", min(xc - 0.15, x), MR_Y + 0.34, max(xc + 0.15, x + 3.0), MR_Y + 10.34)
        for i in range(10):
            dr.box(top, "Cont", xc - 0.08, MR_Y + 0.8 + i, xc + 0.08, MR_Y + 0.96 + i)
        dr.box(top, "Metal1", xc - 0.12, MR_Y, xc + 0.12, ytop + 0.16)
        dr.box(top, "Metal1", min(xc, x), ytop, max(xc, x + 3.0), ytop + 0.16)
    dr.box(top, "Metal1", xs[0] - 0.5, MR_Y - 0.69, xs[5] + 3.5, MR_Y + 0.3)
    # dn, d and e up to Metal3 and over to the stack's Metal4
    for x, net in zip(xs[1:4], ("dn", "d", "e")):
        xc, yc = x + 1.5, ytop + 0.08
        dr.box(top, "Metal1", xc - 0.2, ytop - 0.07, xc + 0.2, ytop + 0.23)
        via_tower(dr, top, xc, yc, 1, 3)
        yl, xl = CS_M3[net], CS_M4[net]
        dr.box(top, "Metal3", xc - 0.2, yl - 0.15, xc + 0.2, yc + 0.2)
        dr.box(top, "Metal3", xc - 0.2, yl - 0.15, xl + 0.2, yl + 0.15)
        via(dr, top, 3, xl, yl)
        dr.label(top, "Metal3", net, xc, yl)
    # et: up past the others' lines to Metal4, over and down to the tap cascode
    xc = xs[4] + 1.5
    dr.box(top, "Metal1", xc - 0.2, ytop - 0.07, xc + 0.2, ET_Y + 0.2)
    via_tower(dr, top, xc, ET_Y, 1, 4)
    dr.box(top, "Metal4", xc - 0.2, ET_Y - 0.15, ET_X + 0.15, ET_Y + 0.15)
    dr.box(top, "Metal4", ET_X - 0.15, CT_Y + 0.3, ET_X + 0.15, ET_Y + 0.15)
    dr.label(top, "Metal4", "et", ET_X, ET_Y - 2.0)


def corr_steering(dr, top):
    """cascode gate steering and the enables' local inverters, a row of NMOS under two PMOS;
    the pass devices take dc to go or gc"""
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
    # go, dc, gc: jumpers between the pass devices, down on Metal2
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
    tie(dr, top, "ptap1", x - 1.2, BLK_X1, LG_N - 1.3, 0.78)
    tie(dr, top, "ntap1", 42.0, x + 9.7, LG_P + 1.2, 1.0)
    dr.box(top, "NWell", 41.76, LG_P - 0.31, x + 9.94, LG_P + 2.44)
    # go, gc and dc down to the stack's gates
    for xv, r in ((xgo, 0), (xgc, 1), (xvc, 2)):
        dr.box(top, "Metal2", xv - 0.15, CS_ROWS[r] - 0.575, xv + 0.15, LG_N + 0.295)
        via(dr, top, 1, xv, CS_ROWS[r] - 0.43)
    return x - 0.45, x + 8.76, ym


def corr_stack(dr, top):
    """the long cascodes, W 1u L 16u, lying in a column: the output's two (xco on go, xcc on
    gc) with their sources on e, the diode's (xmc) on d and the dump's (xdnc) on dn, sources at
    the left end from the mirror's Metal4 lines, gates on pads under each device, dc and dnc
    down on Metal2 onto their own devices' gates and drains; the tap's (xct, on gt, source et)
    a row above them"""
    cs = dr.pcell("nmos", w="1u", l="16u", ng=1)
    xl, xr = CS_X + 0.15, CS_X + 16.53                 # source and drain strips
    for y, net in zip(CS_ROWS, ("e", "e", "d", "dn")):
        dr.place(top, cs, CS_X, y)
        xm, yc = CS_M4[net], y + 0.5
        dr.box(top, "Metal4", xm - 0.15, yc - 0.2, xm + 0.15, CS_M3[net] + 0.2)
        via_tower(dr, top, xm, yc, 2, 4)
        dr.box(top, "Metal2", xm - 0.2, yc - 0.15, xl + 0.2, yc + 0.15)
        dr.box(top, "Metal1", xl - 0.15, yc - 0.15, xl + 0.15, yc + 0.15)
        via(dr, top, 1, xl, yc)
    dr.label(top, "Metal2", "e", xl - 1.0, CS_ROWS[0] + 0.5)
    # gates: go, gc, dc (from the steering row), dnc
    for y, xg in zip(CS_ROWS, (LG_X + 2.655, LG_X + 5.2, LG_X + 4.6, XDNC)):
        gate_pad(dr, top, xg, y, -1)
    # the tap cascode, a row of its own above: source from et's Metal4, gate from gt
    dr.place(top, cs, CS_X, CT_Y)
    yc = CT_Y + 0.5
    via_tower(dr, top, ET_X, yc, 2, 4)
    dr.box(top, "Metal2", ET_X - 0.2, yc - 0.15, xl + 0.2, yc + 0.15)
    dr.box(top, "Metal1", xl - 0.15, yc - 0.15, xl + 0.15, yc + 0.15)
    via(dr, top, 1, xl, yc)
    yg = gate_pad(dr, top, CS_X + 0.9, CT_Y, -1)
    via(dr, top, 1, CS_X + 0.9, yg)
    # out, cmp and tap: drains to the pins
    for y, net in zip(CS_ROWS[:2] + [CT_Y], ("out", "cmp", "tap")):
        yc = y + 0.5
        dr.box(top, "Metal1", xr - 0.15, yc - 0.15, xr + 0.15, yc + 0.15)
        via_tower(dr, top, xr, yc, 1, 3)
        dr.box(top, "Metal3", xr - 0.2, yc - 0.15, BLK_X1, yc + 0.15)
        dr.pin(top, "Metal3", net, BLK_X1 - 0.6, yc - 0.15, BLK_X1, yc + 0.15)
    # the diode cascodes: gate onto drain, and down from dc's and dnc's Metal3 lines
    for y, xg, xt, yt in ((CS_ROWS[2], LG_X + 4.6, XDC, YDC), (CS_ROWS[3], XDNC, XDNC, YDNC)):
        dr.box(top, "Metal1", xg - 0.15, y - 0.58, xr + 0.08, y - 0.28)
        dr.box(top, "Metal1", xr - 0.08, y - 0.58, xr + 0.08, y)
        dr.box(top, "Metal2", xt - 0.15, y - 0.575, xt + 0.15, yt + 0.145)
        via(dr, top, 1, xt, y - 0.43)
        via(dr, top, 2, xt, yt)


def corr_keeper(dr, top):
    """the dump's keeper, PMOS W 0.6u L 5u at the left of the steering row's well: gate on pa's
    Metal4, source on the well tie, drain up to dnc's Metal3 line"""
    x0, xpa = 41.95, TC_X + 2.53
    dr.place(top, dr.pcell("pmos", w="0.6u", l="5u", ng=1), x0, LG_P)
    dr.box(top, "pSD", x0 + 5.7, LG_P - 0.3, LG_X + 0.2, LG_P + 0.9)          # one with xiop's
    yg = gate_pad(dr, top, xpa, LG_P, -1)
    via_tower(dr, top, xpa, yg, 1, 4)
    dr.box(top, "Metal1", x0 + 0.07, LG_P + 0.6, x0 + 0.23, LG_P + 1.7)      # vdd
    xd, yd = x0 + 5.53, LG_P + 0.3
    dr.box(top, "Metal1", xd - 0.15, yd - 0.15, xd + 0.15, yd + 0.15)
    via_tower(dr, top, xd, yd, 1, 3)
    dr.box(top, "Metal3", xd - 0.15, yd - 0.2, xd + 0.15, YDNC + 0.15)


def corr_tap_steering(dr, top, xoe, xob, yoe):
    """the tap cascode's gate steering in rows of their own, below and left of the keeper, drawn
    as the cascode gate steering is: NMOS xpl, xpt (dc to gt), xnt, xnl (gt to VSS in series)
    and the cal_en inverter's NMOS, its PMOS above in the steering row's well; gates contacted
    between the rows, cal_en on Metal3 from the right edge, out_en and out_enb on Metal3 lines
    from their Metal4 drops at the steering row; gt down to the tap cascode's gate"""
    nm = dr.pcell("nmos", w="0.3u", l="0.13u", ng=1)
    pm = dr.pcell("pmos", w="0.6u", l="0.13u", ng=1)
    xs = [TS_X + 1.5 * i for i in range(5)]        # xpl xpt xnt xnl xiln
    for x in xs:
        dr.place(top, nm, x, TS_N)
    xi = xs[4]
    dr.place(top, pm, xi, TS_P)
    dr.box(top, "GatPoly", xi + 0.34, TS_N + 0.48, xi + 0.47, TS_P - 0.18)
    ym = (TS_N + 0.3 + TS_P) / 2
    # inverter input on its right; the others' gates on pads between the rows
    xin = xi + 1.26
    dr.box(top, "GatPoly", xi + 0.34, ym - 0.07, xi + 1.41, ym + 0.07)
    dr.box(top, "GatPoly", xin - 0.15, ym - 0.15, xin + 0.15, ym + 0.15)
    dr.box(top, "Cont", xin - 0.08, ym - 0.08, xin + 0.08, ym + 0.08)
    dr.box(top, "Metal1", xin - 0.15, ym - 0.15, xin + 0.15, ym + 0.15)
    pads = []
    for x in xs[:4]:
        xc = x + 0.405
        dr.box(top, "GatPoly", xc - 0.065, TS_N + 0.48, xc + 0.065, ym - 0.15)
        dr.box(top, "GatPoly", xc - 0.15, ym - 0.15, xc + 0.15, ym + 0.15)
        dr.box(top, "Cont", xc - 0.08, ym - 0.08, xc + 0.08, ym + 0.08)
        dr.box(top, "Metal1", xc - 0.15, ym - 0.15, xc + 0.15, ym + 0.15)
        pads.append(xc)
    # cal_enb: the inverter's drains, over to xnl's gate
    xd = xi + 0.07
    dr.box(top, "Metal1", xd, TS_N, xd + 0.16, TS_P + 0.6)
    dr.box(top, "Metal1", pads[3] - 0.15, ym - 0.15, xd + 0.16, ym + 0.15)
    # dc, gt, nt: jumpers; dc's track down onto its own, gt under the row to xpl's end
    for x in xs[:3]:
        dr.box(top, "Metal1", x + 0.58, TS_N, x + 1.73, TS_N + 0.3)
    td = core_track_x(1, "dc")
    dr.box(top, "Metal2", td - 0.15, TS_N + 0.005, td + 0.15, YDC)
    via(dr, top, 1, td, TS_N + 0.15)
    xg = xs[1] + 1.16
    dr.box(top, "Metal1", xs[0] + 0.07, TS_N - 0.36, xs[0] + 0.23, TS_N)
    dr.box(top, "Metal1", xs[0] + 0.07, TS_N - 0.36, xg + 0.15, TS_N - 0.2)
    dr.box(top, "Metal1", xg - 0.15, TS_N - 0.36, xg + 0.15, TS_N)
    via(dr, top, 1, xg, TS_N + 0.15)
    yg = CT_Y - 0.43
    dr.box(top, "Metal2", xg - 0.15, yg - 0.15, xg + 0.15, TS_N + 0.295)
    dr.box(top, "Metal2", xg - 0.15, yg - 0.15, CS_X + 1.1, yg + 0.15)
    dr.label(top, "Metal2", "gt", xg, yg)
    # VSS down to a substrate tie, and that down to the one under the mirror; VDD up to the
    # keeper's source
    yt = TS_N - 1.5
    for xv in (xs[3] + 0.58, xs[4] + 0.58):
        dr.box(top, "Metal1", xv, yt + 0.5, xv + 0.16, TS_N)
    tie(dr, top, "ptap1", TS_X - 0.53, xi + 1.9, yt, 0.78)
    dr.box(top, "Metal1", TS_X - 0.32, MR_Y - 0.7, TS_X - 0.02, yt + 0.3)
    dr.box(top, "Metal1", xi + 0.58, TS_P + 0.6, xi + 0.74, LG_P + 0.9)
    dr.box(top, "Metal1", xi + 0.58, LG_P + 0.6, 42.18, LG_P + 0.9)
    dr.box(top, "NWell", xi - 0.31, TS_P - 0.31, 41.9, LG_P + 2.44)
    # cal_en: Metal3 from the right edge to xpl's gate and the inverter's input
    for xv in (pads[0], xin):
        via_tower(dr, top, xv, ym, 1, 3)
    dr.box(top, "Metal3", pads[0] - 0.2, ym - 0.15, BLK_X1, ym + 0.15)
    dr.pin(top, "Metal3", "cal_en", BLK_X1 - 0.6, ym - 0.15, BLK_X1, ym + 0.15)
    # out_en to xpt, out_enb to xnt: Metal4 down from the steering row, Metal3 lines over
    for xp, xm, yl, ytop in ((pads[1], xoe, -15.0, yoe), (pads[2], xob, -15.6, LG_P + 0.3)):
        via(dr, top, 1, xp, ym)
        dr.box(top, "Metal2", xp - 0.15, ym - 0.145, xp + 0.15, yl + 0.145)
        via(dr, top, 2, xp, yl)
        dr.box(top, "Metal3", xp - 0.2, yl - 0.15, xm + 0.2, yl + 0.15)
        via(dr, top, 3, xm, yl)
        dr.box(top, "Metal4", xm - 0.15, yl - 0.2, xm + 0.15, ytop)


def draw(dr):
    top = dr.ly.create_cell("cb_corr")
    corr_core(dr, top)
    corr_switches(dr, top)
    corr_inverters(dr, top)
    corr_mirror(dr, top)
    xoe, xce, ym = corr_steering(dr, top)
    corr_stack(dr, top)
    corr_keeper(dr, top)
    corr_tap_steering(dr, top, xoe, LG_X + 0.66, ym)
    yvc = corr_turnaround(dr, top)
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
    tie(dr, top, "ptap1", -0.6, BLK_X1, -1.78, 0.78)
    tie(dr, top, "ptap1", -0.6, BLK_X1, MR_Y - 1.3, 0.78)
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
