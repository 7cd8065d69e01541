"""cb_nsplit: the N splitter in common centroid. Three rows of W 8u L 8u units on one gate: the
input diode D, the copy C, Ma2 A and Mf F share F's centre, Mb1 B in two halves at the ends of
the centre row, dummies X at the rows' ends; the input's and the copy's stacked cascodes
(W 200u L 2u, 20 fingers) below, the stage-2 cascodes (W 2u L 2u) between; Metal2 tracks over
each row into Metal3 trunks at the right."""

from common import V1_PAD, contact_row, tie, via


def gate_head(dr, cell, x0, x1, y, pitch=1.0):
    """poly head y..y+0.62 over x0..x1 (a gate's end), one row of contacts, Metal1 over them"""
    dr.box(cell, "GatPoly", x0, y, x1, y + 0.62)
    contact_row(dr, cell, x0, x1, y + 0.46, pitch, margin=0.07)
    dr.box(cell, "Metal1", x0, y + 0.31, x1, y + 0.61)


def tie_row(dr, cell, x0, x1, y, x_trunk):
    """substrate tie 0.6 um high, strapped on Metal2 to the vss trunk at x_trunk"""
    tie(dr, cell, "ptap1", x0, x1, y, 0.6, cover=True)
    dr.box(cell, "Metal2", x0 + 0.07, y + 0.1, x_trunk + 0.4, y + 0.5)
    n = int((x1 - x0 - 1.0) / 5.0)
    for i in range(n + 1):
        via(dr, cell, 1, x0 + 0.5 + i * (x1 - x0 - 1.0) / n, y + 0.3, pad=V1_PAD)
    via(dr, cell, 2, x_trunk, y + 0.3)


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


def draw(dr):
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
            via(dr, top, 2, xt[t], y)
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
            gate_head(dr, top, x + 0.34, x + 8.34, y0 + 8.0)
            src, drn = NSPLIT_UNIT[k]
            for xm, net in ((x + 0.15, src), (x + 8.53, drn)):
                via(dr, top, 1, xm, y0 + tr[net][0], pad=V1_PAD)
                if net == "vss":
                    via(dr, top, 2, xm, y0 + tr[net][0])
            if k == "X":                  # dummy gate to its drain
                dr.box(top, "Metal1", x + 8.45, y0 + 8.0, x + 8.61, y0 + 8.61)
                dr.box(top, "Metal1", x + 8.34, y0 + 8.31, x + 8.61, y0 + 8.61)
            else:
                via(dr, top, 1, x + 4.34, y0 + tr["gate"][0], pad=V1_PAD)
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
                via(dr, top, 1, x + 0.15 + 2.38 * k, y + (td if k % 2 else ts), pad=V1_PAD)
            dr.box(top, "GatPoly", x + 0.34, y + 10.1, x + 47.56, y + 10.62)
            for k in range(20):
                xg = x + 1.34 + 2.38 * k
                dr.box(top, "Cont", xg - 0.08, y + 10.38, xg + 0.08, y + 10.54)
                if k % 4 == 0:
                    via(dr, top, 1, xg, y + 10.46, pad=V1_PAD)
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
            via(dr, top, 1, xm, ys + cu_tracks[net], pad=V1_PAD)
        gate_head(dr, top, x + 0.34, x + 2.34, ys + 2.0)
        via(dr, top, 1, x + 1.34, ys + 2.46, pad=V1_PAD)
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
