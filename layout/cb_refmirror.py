"""cb_refmirror: the 100:1 reference mirror. 101 PMOS units of W 3u L 10u standing in seven rows
of 23, the output unit at the centre and the 100 diode units about it in common centroid, a
ring of dummies (every terminal on VDD); copy switch, gate pull-up and cal inverter in a band
below."""

from common import Placed, contact_row, poly_contact, snap, tie, via, via_array, via_tower

# array: unit Activ 3 wide, 10.68 tall (the PCell turned a quarter), every gap 1.8
X0, PX, NC = 1.0, 3.6, 23
Y0, PY, NR = 11.3, 12.48, 7
UW, UH = 3.0, 10.68
XL, XR = X0 - 0.6, X0 + (NC - 1) * PX + UW + 0.6      # rails' outer edges
OUT = (3, 11)                                         # row, column of the output unit
# active columns of each row; the rest are dummies. Rows 1 and 5 lose their end columns, so
# that 101 units fill the array symmetrically about the output.
ACTIVE = {1: (2, 20), 2: (1, 21), 3: (1, 21), 4: (1, 21), 5: (2, 20)}
ACTIVE_TOP = max(ACTIVE)
DRAIN_UP = {1: True, 2: False, 3: True, 4: False, 5: True}     # drains in the gap above
# gap below row r, and above the top row: a well tie ("vdd"), the drains of the rows on either
# side ("vg"), or the top active row's drains under a well tie ("vg_vdd")
GAPS = {0: "vdd", 1: "vdd", 2: "vg", 3: "vdd", 4: "vg", 5: "vdd", 6: "vg_vdd", 7: "vdd"}
# vg straps (Metal2) in the column gaps at 9 and 27 um either side of the output's centre
STRAP_GAPS = (3, 8, 13, 18)

# band below the array
Y_PTAP, Y_NMOS, Y_NW, Y_PMOS = 0.3, 1.6, 2.6, 3.5
X_PU, X_INV, X_SW = 20.0, 21.8, 26.0
Y_VGBAR = (9.0, 9.6)


def ax(c):
    return snap(X0 + c * PX)


def ay(r):
    return snap(Y0 + r * PY)


def strap_x(c):
    return snap(ax(c) + UW + 0.3)


def draw_array(dr, top):
    unit = dr.pcell("pmos", w="3u", l="10u", ng=1)
    for r in range(NR):
        for c in range(NC):
            dr.place(top, unit, ax(c) + UW, ay(r), rot=1)

    # gates: dummy rows one plate, dummy columns (and rows 1 and 5's end units) their own,
    # each contacted under the rails; active rows one plate each on vg
    for r in range(NR):
        y0, y1 = ay(r) + 0.34, ay(r) + 10.34
        if r not in ACTIVE:
            plates = [(XL + 0.05, XR - 0.05)]
        else:
            a, b = ACTIVE[r]
            plates = [(XL + 0.05, ax(a - 1) + UW + 0.18), (ax(b + 1) - 0.18, XR - 0.05)]
            dr.box(top, "GatPoly", ax(a) - 0.18, y0, ax(b) + UW + 0.18, y1)
        for x0, x1 in plates:
            dr.box(top, "GatPoly", x0, y0, x1, y1)
        for xc in (XL + 0.2, XR - 0.2):
            for k in range(10):
                yc = ay(r) + 0.84 + k
                dr.box(top, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        if r in ACTIVE:
            gate_fingers(dr, top, r)

    # well ties in the vdd gaps; Metal1 over each gap
    for g, kind in GAPS.items():
        ylo = ay(g - 1) + UH if g > 0 else ay(0) - 1.8
        yhi = ay(g) if g < NR else ylo + 1.8
        if kind in ("vdd", "vg_vdd"):
            tie(dr, top, "ntap1", XL, XR, yhi - 1.4, 1.0)
        if kind == "vdd":
            dr.box(top, "Metal1", XL, ylo - 0.23 if g > 0 else yhi - 1.37, XR,
                   yhi + 0.23 if g < NR else ylo + 1.37)
        elif kind == "vg":
            vg_gap(dr, top, g, ylo, yhi)
        else:
            top_drain_gap(dr, top, g, ylo, yhi)
    # rails: VDD down both sides, the left one on to the band's pin
    y_top = ay(NR - 1) + UH + 1.37
    dr.box(top, "Metal1", XL, 0.0, XL + 0.4, y_top)
    dr.box(top, "Metal1", XR - 0.4, ay(0) - 1.37, XR, y_top)
    dr.box(top, "NWell", XL - 0.4, Y_NW, XR + 0.4, y_top + 0.3)


def gate_fingers(dr, top, r):
    """a gate contact in each gap between active units, on Metal1 to the drains' bus"""
    a, b = ACTIVE[r]
    up = DRAIN_UP[r]
    for c in range(a, b):
        if r == OUT[0] and c in (OUT[1] - 1, OUT[1]):
            continue                    # the output's own drain pad
        xc = ax(c) + UW + 0.3
        yc = ay(r) + (10.08 if up else 0.6)
        dr.box(top, "Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        if up:
            dr.box(top, "Metal1", xc - 0.13, yc - 0.13, xc + 0.13, ay(r) + 10.45)
        else:
            dr.box(top, "Metal1", xc - 0.13, ay(r) + 0.23, xc + 0.13, yc + 0.13)


def dummy_blocks(dr, top, ylo, yhi, wide_lo=False, wide_hi=False):
    """Metal1 over the dummy columns' drains in a vg gap, out to the rails; wide_lo, wide_hi:
    the row below, or above, loses its end columns too"""
    for side in (0, 1):
        x0, x1 = (XL, ax(0) + UW) if side == 0 else (ax(NC - 1), XR)
        dr.box(top, "Metal1", x0, ylo - 0.23, x1, yhi + 0.23)
        for wide, y0, y1 in ((wide_lo, ylo - 0.23, ylo + 0.17), (wide_hi, yhi - 0.17, yhi + 0.23)):
            if wide:
                x0, x1 = (XL, ax(1) + UW) if side == 0 else (ax(NC - 2), XR)
                dr.box(top, "Metal1", x0, y0, x1, y1)


def vg_gap(dr, top, g, ylo, yhi):
    """the drains of rows g-1 (top strip) and g (bottom strip) on one vg bus"""
    lo, hi = ACTIVE[g - 1], ACTIVE[g]
    a, b = max(lo[0], hi[0]), min(lo[1], hi[1])
    if (g - 1, g) == (OUT[0], OUT[0] + 1):
        # the output's drain pad in the lower edge, the bus round it
        xo = ax(OUT[1])
        dr.box(top, "Metal1", ax(a), ylo + 0.65, ax(b) + UW, yhi + 0.23)
        dr.box(top, "Metal1", ax(a), ylo - 0.23, ax(OUT[1] - 1) + UW, ylo + 0.65)
        dr.box(top, "Metal1", ax(OUT[1] + 1), ylo - 0.23, ax(b) + UW, ylo + 0.65)
        dr.box(top, "Metal1", xo, ylo - 0.23, xo + UW, ylo + 0.3)
        via_tower(dr, top, xo + UW / 2, ylo + 0.06, 1, 3)
    else:
        dr.box(top, "Metal1", ax(a), ylo - 0.23, ax(b) + UW, yhi + 0.23)
    for rr, y0, y1 in ((g - 1, ylo - 0.23, ylo + 0.3), (g, yhi - 0.3, yhi + 0.23)):
        ra, rb = ACTIVE[rr]
        if (ra, rb) != (a, b):
            dr.box(top, "Metal1", ax(ra), y0, ax(rb) + UW, y1)
    dummy_blocks(dr, top, ylo, yhi, wide_lo=lo[0] > 1, wide_hi=hi[0] > 1)
    for c in STRAP_GAPS:
        via_array(dr, top, 1, strap_x(c) - 0.1, ylo + 0.7, strap_x(c) + 0.1, yhi - 0.1)


def top_drain_gap(dr, top, g, ylo, yhi):
    """the top active row's drains on their own bus, a well tie above them"""
    a, b = ACTIVE[g - 1]
    dr.box(top, "Metal1", ax(a), ylo - 0.23, ax(b) + UW, ylo + 0.12)
    dr.box(top, "Metal1", XL, yhi - 1.37, XR, yhi + 0.23)
    for side in (0, 1):
        x0, x1 = (XL, ax(a - 1) + UW) if side == 0 else (ax(b + 1), XR)
        dr.box(top, "Metal1", x0, ylo - 0.23, x1, yhi - 1.3)
    for c in STRAP_GAPS:
        via(dr, top, 1, strap_x(c), ylo - 0.055)


def draw_band(dr, top):
    """copy switch, gate pull-up and the cal inverter under the array; vg bar and straps"""
    pu = Placed(dr, top, dr.pcell("pmos", w="0.3u", l="0.13u", ng=1), X_PU, Y_PMOS)
    ip = Placed(dr, top, dr.pcell("pmos", w="0.6u", l="0.13u", ng=1), X_INV, Y_PMOS)
    im = Placed(dr, top, dr.pcell("nmos", w="0.3u", l="0.13u", ng=1), X_INV, Y_NMOS)
    sw = Placed(dr, top, dr.pcell("pmos", w="10u", l="0.5u", ng=2), X_SW, Y_PMOS)
    tie(dr, top, "ptap1", X_PU, X_PU + 4.0, Y_PTAP, 0.78)

    # cal: one poly bar under the two PMOS gates, the NMOS gate up into it, a contact between
    yb = Y_PMOS - 0.18
    dr.box(top, "GatPoly", pu.gates[0][0], yb - 0.39, ip.gates[0][1], yb)
    dr.box(top, "GatPoly", im.gates[0][0], im.y1 + 0.18, im.gates[0][1], yb)
    xcal = snap((pu.x1 + ip.x0) / 2)
    ycal = yb - 0.24
    poly_contact(dr, top, xcal, ycal)
    via(dr, top, 1, xcal, ycal)
    dr.box(top, "Metal2", xcal - 0.15, 0.0, xcal + 0.15, ycal + 0.15)
    dr.pin(top, "Metal2", "cal", xcal - 0.15, 0.0, xcal + 0.15, 0.5)

    # calb: the inverter's drains joined, over to the switch's gate bar
    xd = ip.strips[1]
    dr.box(top, "Metal1", xd - 0.08, im.y0, xd + 0.08, ip.y1)
    gx0, gx1 = sw.gates[0][0], sw.gates[-1][1]
    dr.box(top, "GatPoly", gx0, sw.y0 - 0.80, gx1, sw.y0 - 0.18)
    contact_row(dr, top, gx0, gx1, sw.y0 - 0.54, 0.4, margin=0.12)
    dr.box(top, "Metal1", xd - 0.08, sw.y0 - 0.70, gx1, sw.y0 - 0.38)

    # sources: VDD up to the bottom well tie, VSS down to the substrate tie
    y_tie = ay(0) - 1.37
    for xs in (pu.strips[0], ip.strips[0]):
        dr.box(top, "Metal1", xs - 0.08, Y_PMOS, xs + 0.08, y_tie + 0.1)
    xs = im.strips[0]
    dr.box(top, "Metal1", xs - 0.08, Y_PTAP + 0.5, xs + 0.08, im.y1)
    dr.pin(top, "Metal1", "vss", X_PU + 2.8, Y_PTAP + 0.09, X_PU + 3.7, Y_PTAP + 0.69)

    # copy: the switch's outer strips on a Metal2 bar, down to the pin
    yc0, yc1 = sw.y0 + 0.2, sw.y0 + 1.5
    for xs in (sw.strips[0], sw.strips[2]):
        dr.box(top, "Metal1", xs - 0.105, yc0, xs + 0.105, yc1)
        via_array(dr, top, 1, xs - 0.095, yc0 + 0.05, xs + 0.095, yc1 - 0.05)
    dr.box(top, "Metal2", sw.strips[0] - 0.15, yc0, sw.strips[2] + 0.15, yc1)
    dr.box(top, "Metal2", sw.strips[0] - 0.15, 0.0, sw.strips[0] + 0.15, yc1)
    dr.pin(top, "Metal2", "copy", sw.strips[0] - 0.15, 0.0, sw.strips[0] + 0.15, 0.5)

    # vg: the switch's drain and the pull-up's drain to the bar, straps up into the array
    xs = sw.strips[1]
    yd0, yd1 = sw.y1 - 1.3, sw.y1 - 0.1
    dr.box(top, "Metal1", xs - 0.105, yd0, xs + 0.105, yd1)
    via_array(dr, top, 1, xs - 0.095, yd0 + 0.05, xs + 0.095, yd1 - 0.05)
    dr.box(top, "Metal2", xs - 0.15, yd0, xs + 0.15, Y_VGBAR[1])
    xs = pu.strips[1]
    dr.box(top, "Metal1", xs - 0.15, pu.y0, xs + 0.15, pu.y1)
    via(dr, top, 1, xs, (pu.y0 + pu.y1) / 2)
    dr.box(top, "Metal2", xs - 0.15, pu.y0, xs + 0.15, Y_VGBAR[1])
    xa, xb = strap_x(STRAP_GAPS[0]), strap_x(STRAP_GAPS[-1])
    dr.box(top, "Metal2", xa - 0.15, Y_VGBAR[0], xb + 0.15, Y_VGBAR[1])
    y_end = ay(ACTIVE_TOP) + UH + 0.12
    for c in STRAP_GAPS:
        dr.box(top, "Metal2", strap_x(c) - 0.15, Y_VGBAR[0], strap_x(c) + 0.15, y_end + 0.1)
    dr.box(top, "Metal2", xa - 0.15, 0.0, xa + 0.15, Y_VGBAR[0])
    dr.pin(top, "Metal2", "vg", xa - 0.15, 0.0, xa + 0.15, 0.5)


def draw(dr):
    top = dr.ly.create_cell("cb_refmirror")
    draw_array(dr, top)
    draw_band(dr, top)
    # ref: the output's drain pad down to the bottom edge on Metal3
    xo = ax(OUT[1]) + UW / 2
    yo = ay(OUT[0]) + UH + 0.06
    dr.box(top, "Metal3", xo - 0.2, 0.0, xo + 0.2, yo + 0.2)
    dr.pin(top, "Metal3", "ref", xo - 0.2, 0.0, xo + 0.2, 0.5)
    dr.pin(top, "Metal1", "vdd", XL, 0.0, XL + 0.4, 0.5)
    return top
