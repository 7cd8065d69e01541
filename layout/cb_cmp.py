"""cb_cmp: the integrating current comparator, mirrored about a vertical axis at x = AX.

Bottom to top: the substrate tie; the tail standing on the axis between the input pair, each
input's gate contacted from below onto its own Metal2 line (node left, vs right) that runs out
to the edge past its MIM's landing; the NMOS cross-coupled pair, its gates crossed in the gap
above; the PMOS row (precharge, cross-coupled PMOS); the kit's standard cells in one row flipped,
VDD rail down against the PMOS row's well. The reset switches stand on the outer side of each
half, an NMOS in the NMOS row and a PMOS in the PMOS row, between vg (Metal3, shared across the
bottom) and node or vs (Metal2 columns). The two MIMs lie over the analog rows, their bottom
plates on VSS through a Metal5 tab at the axis, their top plates brought out on TopMetal1 to the
landings at the ends of the node and vs lines. Sizes in um, u the distance from the axis.
"""

from common import Placed, boxes, gate_contact, tie, via, via_tower

AX = 9.3                  # the axis; the cell spans 0 .. 2 AX
TOP = 16.4                # top edge, where the digital pins are
Y_TAIL = 1.0              # tail, standing
Y_PAIR = 2.68             # input pair and its dummies
Y_N = 6.5                 # NMOS row
Y_P = 9.9                 # PMOS row
Y_S = 12.1                # standard cells' VDD rail; their VSS rail at Y_S + 3.78
Y_LINE = 2.03             # node and vs lines, Metal2
Y_VG = 1.2                # vg across the bottom, Metal3
Y_CLK = 10.35             # precharge gates' clk line, Metal3
U_VG, U_NODE = 4.45, 6.1  # vg (Metal3) and node (Metal2) columns
U_SWB, U_SW = 6.8, 7.4    # switch drives, Metal4, from the standard cells down the sides
U_EDGE = 9.15             # outer edge of the VSS straps
MIM_C = (4.15, 6.65)      # both MIMs' centre (u, y)
PAD = 0.4                 # Metal2 to Metal4 pad at a via (area)
STUB = 0.26               # Metal2 stubs and Metal3 tracks over the row

# standard cells, left to right: name, kit cell, left edge (u, signed), turned
ROW = [("xcalb", "sg13g2_inv_1", -8.16, False), ("xswb", "sg13g2_nor2_1", -6.72, False),
       ("xsw", "sg13g2_inv_1", -4.80, False), ("xqb", "sg13g2_nor2_1", -3.36, False),
       ("xis", "sg13g2_inv_1", -1.44, True), ("xir", "sg13g2_inv_1", 0.0, False),
       ("xq", "sg13g2_nor3_1", 1.44, False), ("xclk", "sg13g2_and2_1", 3.84, False),
       ("xdec", "sg13g2_and2_1", 6.24, False)]
WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_nor2_1": 1.92, "sg13g2_and2_1": 2.4,
         "sg13g2_nor3_1": 2.4}
# via spots on the kit cells' Metal1 pins, in the cell's own frame
PINS = {"sg13g2_inv_1": {"A": (0.4675, 1.685), "Y": (0.97, None)},
        "sg13g2_nor2_1": {"A": (0.515, 1.685), "B": (1.4125, 1.685), "Yl": (1.41, None),
                          "Yh": (1.02, None)},
        "sg13g2_and2_1": {"A": (0.4425, 0.6825), "B": (0.975, 1.6525), "X": (2.025, None)},
        "sg13g2_nor3_1": {"A": (0.48, 1.6825), "B": (1.44, 1.6825), "C": (1.92, 1.6825),
                          "Y": (1.56, 2.5225)}}
# Metal3 tracks over the row: y, nets; Metal4 tracks for the switch drives
TRACKS3 = {"clk": 12.5, "q": 13.1, "s": 13.7, "r": 13.7, "qb": 14.8, "calb": 15.4,
           "cal": 15.9}
TRACKS4 = {"swb": 12.55, "sw": 13.15}
# each net's pins on the row: (cell, pin, y of the via where the pin is a long output)
NETS = {"cal": [("xcalb", "A", None), ("xclk", "B", None), ("xdec", "B", None)],
        "calb": [("xcalb", "Y", 15.1), ("xswb", "B", None), ("xq", "B", None)],
        "swb": [("xswb", "Yl", 13.0), ("xsw", "A", None)],
        "sw": [("xsw", "Y", 13.15)],
        "s": [("xqb", "A", None), ("xis", "Y", 13.7)],
        "r": [("xir", "Y", 13.7), ("xq", "A", None)],
        "q": [("xqb", "B", None), ("xq", "Y", None), ("xdec", "A", None)],
        "qb": [("xqb", "Yh", 14.8), ("xq", "C", None)],
        "clk": [("xclk", "X", 12.9)]}
# digital ports: net, cell, pin, y of the via
PORTS = [("cal", "xcalb", "A", None), ("rst", "xswb", "A", None),
         ("strobe", "xclk", "A", None), ("dec", "xdec", "X", 13.2)]


def X(s, u):
    return AX + s * u


def hbox(dr, top, layer, s, u0, y0, u1, y1):
    """a box given in u on side s"""
    dr.box(top, layer, X(s, u0), y0, X(s, u1), y1)


def mos(dr, top, dev, s, u, y, src_inner):
    """a MOS PCell on side s, its Activ from u outward, the source strip toward the axis or away"""
    w = boxes(dr, dev, "Activ")[0][2]
    return Placed(dr, top, dev, X(s, u) if s > 0 else X(s, u) - w, y,
                  flip=src_inner if s < 0 else not src_inner)


def draw_rails(dr, top):
    """substrate tie and VSS rail along the bottom, VSS straps up both sides to the row's rail"""
    tie(dr, top, "ptap1", X(-1, U_EDGE), X(1, U_EDGE), 0.0, 0.6)
    dr.box(top, "Metal1", X(-1, U_EDGE), 0.0, X(1, U_EDGE), 0.6)
    y_vss = Y_S + 3.78
    for s, u_row in ((-1, 8.16), (1, 8.64)):
        hbox(dr, top, "Metal1", s, U_EDGE - 0.3, 0.0, U_EDGE, y_vss + 0.22)
        hbox(dr, top, "Metal1", s, u_row - 0.1, y_vss - 0.22, U_EDGE, y_vss + 0.22)
    dr.pin(top, "Metal1", "vss", X(1, 2.0), 0.0, X(1, 4.0), 0.6)


def draw_tail(dr, top):
    """the tail standing on the axis: source down to the rail, drain up into p, its gate
    contacted on both sides at mid-height and brought up the axis as clk"""
    tail = dr.pcell("nmos", w="0.3u", l="4u", ng=1)
    dr.place(top, tail, AX + 0.15, Y_TAIL, rot=1)
    dr.box(top, "Metal1", AX - 0.15, 0.3, AX + 0.15, Y_TAIL + 0.23)
    ym = Y_TAIL + 2.34
    for s in (-1, 1):
        hbox(dr, top, "GatPoly", s, 0.33, ym - 0.15, 0.63, ym + 0.15)
        hbox(dr, top, "Cont", s, 0.40, ym - 0.08, 0.56, ym + 0.08)
    dr.box(top, "Metal1", AX - 0.63, ym - 0.15, AX + 0.63, ym + 0.15)
    via_tower(dr, top, AX, ym, 1, 3, pad=PAD)
    dr.box(top, "Metal3", AX - 0.15, ym - 0.15, AX + 0.15, TRACKS3["clk"] + 0.15)
    dr.label(top, "Metal3", "clk", AX, Y_CLK + 1.0)
    # p: the tail's drain and the pair's sources
    dr.box(top, "Metal1", AX - 1.08, Y_PAIR + 2.72, AX + 1.08, Y_PAIR + 3.0)


def draw_pair(dr, top, s):
    """an input device, source toward the axis, its gate contacted below onto the node (or vs)
    line; a dummy outside it, all on VSS; x (or y) up to the NMOS row"""
    dev = dr.pcell("nmos", w="3u", l="1u", ng=1)
    m = mos(dr, top, dev, s, 0.85, Y_PAIR, src_inner=True)
    g0, g1 = m.gates[0]
    dr.box(top, "GatPoly", g0, Y_LINE - 0.23, g1, Y_PAIR)
    for u in (1.49, 1.89):
        hbox(dr, top, "Cont", s, u - 0.08, Y_LINE - 0.08, u + 0.08, Y_LINE + 0.08)
    hbox(dr, top, "Metal1", s, 1.24, Y_LINE - 0.15, 2.14, Y_LINE + 0.15)
    via(dr, top, 1, X(s, 1.69), Y_LINE)
    hbox(dr, top, "Metal1", s, 2.30, Y_PAIR + 2.9, 2.46, Y_N + 0.1)
    d = mos(dr, top, dev, s, 2.83, Y_PAIR, src_inner=True)
    g0, g1 = d.gates[0]
    dr.box(top, "GatPoly", g0, Y_PAIR - 0.58, g1, Y_PAIR)
    for u in (3.50, 3.84):
        hbox(dr, top, "Cont", s, u - 0.08, Y_PAIR - 0.41, u + 0.08, Y_PAIR - 0.25)
    hbox(dr, top, "Metal1", s, 2.90, Y_PAIR - 0.58, 4.44, Y_PAIR - 0.2)
    for u in (2.90, 4.28):
        hbox(dr, top, "Metal1", s, u, Y_PAIR - 0.58, u + 0.16, Y_PAIR + 0.1)
    hbox(dr, top, "Metal1", s, 2.90, 0.3, 3.06, Y_PAIR - 0.5)


def draw_nmos_row(dr, top, s):
    """the cross-coupled NMOS, drain toward the axis, and the NMOS reset switch"""
    n3 = dr.pcell("nmos", w="1.5u", l="0.3u", ng=1)
    m = mos(dr, top, n3, s, 1.55, Y_N, src_inner=False)
    for u in (1.70, 2.38):                      # out (drain) and x (source) up on Metal2
        hbox(dr, top, "Metal1", s, u - 0.105, Y_N + 1.2, u + 0.105, Y_N + 1.5)
        via(dr, top, 1, X(s, u), Y_N + 1.35)
    g0, g1 = m.gates[0]
    dr.box(top, "GatPoly", g0, Y_N + 1.5, g1, Y_P)  # shared with the PMOS above
    sw = dr.pcell("nmos", w="0.3u", l="0.13u", ng=1)
    draw_switch(dr, top, s, sw, Y_N + 0.5, Y_N + 0.05, "sw")


def draw_switch(dr, top, s, dev, y, y_gate, drive):
    """a reset switch: source on vg (Metal3 column), drain on node or vs (Metal2 column), gate
    from its drive's Metal4 line"""
    m = mos(dr, top, dev, s, 4.8, y, src_inner=True)
    yc = y + 0.15
    hbox(dr, top, "Metal1", s, U_VG - 0.145, y, 5.03, y + 0.3)
    via_tower(dr, top, X(s, U_VG), yc, 1, 3, pad=PAD)
    hbox(dr, top, "Metal1", s, 5.38, y, U_NODE + 0.145, y + 0.3)
    via(dr, top, 1, X(s, U_NODE), yc)
    xg = X(s, 5.205)
    gate_contact(dr, top, m.gates[0], y, y_gate, xg)
    via_tower(dr, top, xg, y_gate, 1, 4, pad=PAD)
    u_drive = U_SW if drive == "sw" else U_SWB
    hbox(dr, top, "Metal4", s, 5.055, y_gate - 0.15, u_drive + 0.15, y_gate + 0.15)


def draw_pmos_row(dr, top, s):
    """precharge of out (inner) and of x (outer) around the cross-coupled PMOS, and the PMOS
    reset switch; sources strapped up into the row's VDD rail"""
    p5 = dr.pcell("pmos", w="1.5u", l="0.3u", ng=1)
    p7 = dr.pcell("pmos", w="0.5u", l="0.13u", ng=1)
    mos(dr, top, p5, s, 1.55, Y_P, src_inner=False)
    m7 = mos(dr, top, p7, s, 0.44, Y_P + 1.0, src_inner=True)
    m9 = mos(dr, top, p7, s, 2.83, Y_P + 1.0, src_inner=True)
    # out: the drain of xm5 and of xm7, Metal2 down to the NMOS row's drain and up to the row
    hbox(dr, top, "Metal1", s, 1.02, Y_P + 1.1, 1.78, Y_P + 1.4)
    hbox(dr, top, "Metal1", s, 1.595, Y_P + 0.55, 1.805, Y_P + 0.85)
    via(dr, top, 1, X(s, 1.70), Y_P + 0.7)
    hbox(dr, top, "Metal2", s, 1.60, Y_N + 1.2, 1.80, Y_S + 0.4)
    # x: up from the NMOS source to xm9's drain
    hbox(dr, top, "Metal2", s, 2.28, Y_N + 1.2, 2.48, Y_P + 1.35)
    hbox(dr, top, "Metal2", s, 2.28, Y_P + 1.15, 3.635, Y_P + 1.35)
    hbox(dr, top, "Metal1", s, 3.385, Y_P + 1.105, 3.595, Y_P + 1.395)
    via(dr, top, 1, X(s, 3.49), Y_P + 1.25)
    # clk on the precharge gates
    for m in (m7, m9):
        xg = (m.gates[0][0] + m.gates[0][1]) / 2
        gate_contact(dr, top, m.gates[0], Y_P + 1.0, Y_CLK, xg)
        via_tower(dr, top, xg, Y_CLK, 1, 3, pad=PAD)
    # sources into the VDD rail
    for u in (0.59, 2.38, 2.98):
        hbox(dr, top, "Metal1", s, u - 0.08, Y_P + 1.4, u + 0.08, Y_S)
    sp = dr.pcell("pmos", w="0.3u", l="0.13u", ng=1)
    draw_switch(dr, top, s, sp, Y_P + 1.2, Y_CLK, "swb")


def draw_cross(dr, top):
    """the cross-coupled gates: each side's gate contacted in the gap, over to the other side's
    out column; two Metal1 lines at different heights"""
    for s, y in ((-1, Y_N + 2.05), (1, Y_N + 2.7)):
        xg = X(s, 2.04)
        dr.box(top, "Cont", xg - 0.08, y - 0.08, xg + 0.08, y + 0.08)
        dr.box(top, "Metal1", X(s, 2.19), y - 0.15, X(-s, 1.845), y + 0.15)
        via(dr, top, 1, X(-s, 1.70), y)


def draw_node_lines(dr, top, s, net, mim):
    """node (or vs): the Metal2 line from the input's gate out to the edge, the column up to the
    switches, the landing of its MIM's top plate"""
    hbox(dr, top, "Metal2", s, 1.54, Y_LINE - 0.15, U_EDGE + 0.15, Y_LINE + 0.15)
    hbox(dr, top, "Metal2", s, U_NODE - 0.1, Y_LINE - 0.15, U_NODE + 0.1, Y_P + 1.5)
    xl = X(s, U_NODE)
    via_tower(dr, top, xl, Y_LINE, 2, 5, pad=0.4)
    dr.box(top, "Metal5", xl - 0.31, Y_LINE - 0.31, xl + 0.31, Y_LINE + 0.31)
    dr.box(top, "TopVia1", xl - 0.21, Y_LINE - 0.21, xl + 0.21, Y_LINE + 0.21)
    plate = boxes(dr, mim, "TopMetal1")[0]
    w = plate[2] - plate[0]
    u_out = max(U_NODE + 0.82, MIM_C[0] + w / 2)
    y_top = MIM_C[1] + (plate[3] - plate[1]) / 2
    hbox(dr, top, "TopMetal1", s, U_NODE - 0.82, Y_LINE - 0.85, u_out, y_top)
    if net == "node":
        dr.pin(top, "Metal2", "node", X(s, U_EDGE - 0.25), Y_LINE - 0.15, X(s, U_EDGE + 0.15),
               Y_LINE + 0.15)
    else:
        dr.label(top, "Metal2", net, X(s, U_EDGE - 0.5), Y_LINE)


def draw_mims(dr, top):
    """xcn left, xcs right, about one centre each side; bottom plates joined by a Metal5 tab on
    the axis, down to the substrate tie's rail"""
    mims = {}
    for s, name, size in ((-1, "node", "6u"), (1, "vs", "6.5u")):
        cap = dr.pcell("cmim", w=size, l=size)
        mim = boxes(dr, cap, "MIM")[0]
        half = (mim[2] - mim[0]) / 2
        dr.place(top, cap, X(s, MIM_C[0]) - half, MIM_C[1] - half)
        mims[name] = cap
    dr.box(top, "Metal5", AX - 1.2, 0.1, AX + 1.2, MIM_C[1] - 2.4)
    for s in (-1, 1):
        via_tower(dr, top, X(s, 1.0), 0.3, 1, 5, pad=0.4)
    return mims


def draw_vg(dr, top):
    """vg: a Metal3 column each side over the switches' sources, joined across the bottom"""
    for s in (-1, 1):
        hbox(dr, top, "Metal3", s, U_VG - 0.15, Y_VG - 0.15, U_VG + 0.15, Y_P + 1.5)
    dr.box(top, "Metal3", X(-1, U_VG + 0.15), Y_VG - 0.15, X(1, U_VG + 0.15), Y_VG + 0.15)
    dr.pin(top, "Metal3", "vg", AX - 0.15, 0.0, AX + 0.15, Y_VG)


def draw_row(dr, top):
    """the standard cells, flipped so that their VDD rail lies along the PMOS row; returns each
    pin's via spot in the top cell: (cell, pin) -> (x, y or None)"""
    spots = {}
    for name, kit, u0, turned in ROW:
        cell = dr.kit_cell(kit)
        if turned:
            dr.place(top, cell, AX + u0 + WIDTH[kit], Y_S + 3.78, rot=2)
        else:
            dr.place(top, cell, AX + u0, Y_S + 3.78, mirror=True)
        for pin, (px, py) in PINS[kit].items():
            x = AX + u0 + (WIDTH[kit] - px if turned else px)
            spots[(name, pin)] = (x, None if py is None else Y_S + 3.78 - py)
    return spots


def draw_routes(dr, top, spots):
    """each row net: a Metal2 stub from every pin's via to its track, the track on Metal3 (or
    Metal4 for the switch drives, which go on down the sides)"""
    for net, pins in NETS.items():
        metal, yt = ("Metal4", TRACKS4[net]) if net in TRACKS4 else ("Metal3", TRACKS3[net])
        xs = []
        for cell, pin, yv in pins:
            x, y = spots[(cell, pin)]
            y = yv if y is None else y
            via(dr, top, 1, x, y)
            y0, y1 = min(y, yt) - 0.145, max(y, yt) + 0.145
            dr.box(top, "Metal2", x - STUB / 2, y0, x + STUB / 2, max(y1, y0 + 0.56))
            via_tower(dr, top, x, yt, 2, 4 if metal == "Metal4" else 3, pad=PAD)
            xs.append(x)
        if net == "clk":
            xs.append(AX - 0.15)
        if metal == "Metal4":
            u = U_SW if net == "sw" else U_SWB
            xs += [X(-1, u), X(1, u)]
            for s in (-1, 1):
                y_end = Y_N + 0.05 if net == "sw" else Y_CLK
                hbox(dr, top, "Metal4", s, u - 0.15, y_end - 0.15, u + 0.15, yt + 0.15)
        w = 0.3 if metal == "Metal4" else STUB
        dr.box(top, metal, min(xs) - 0.145, yt - w / 2, max(xs) + 0.145, yt + w / 2)
    for net, cell, pin, yv in PORTS:
        x, y = spots[(cell, pin)]
        y = yv if y is None else y
        via(dr, top, 1, x, y)
        dr.box(top, "Metal2", x - STUB / 2, y - 0.145, x + STUB / 2, TOP)
        dr.pin(top, "Metal2", net, x - STUB / 2, TOP - 0.4, x + STUB / 2, TOP)
    # out from each side's column over to its inverter's input
    for s, net in ((-1, "outn"), (1, "outp")):
        x, y = spots[("xis" if s < 0 else "xir", "A")]
        via(dr, top, 1, x, y)
        dr.box(top, "Metal2", x - STUB / 2, Y_S + 0.2, x + STUB / 2, y + 0.145)
        hbox(dr, top, "Metal2", s, 0.3675, Y_S + 0.2, 1.80, Y_S + 0.4)
        dr.label(top, "Metal2", net, X(s, 1.70), Y_P - 0.4)
    dr.pin(top, "Metal1", "vdd", X(1, 6.5), Y_S - 0.22, X(1, 8.0), Y_S + 0.22)


def draw(dr):
    top = dr.ly.create_cell("cb_cmp")
    draw_rails(dr, top)
    draw_tail(dr, top)
    for s in (-1, 1):
        draw_pair(dr, top, s)
        draw_nmos_row(dr, top, s)
        draw_pmos_row(dr, top, s)
    draw_cross(dr, top)
    mims = draw_mims(dr, top)
    for s, net in ((-1, "node"), (1, "vs")):
        draw_node_lines(dr, top, s, net, mims[net])
    draw_vg(dr, top)
    dr.box(top, "Metal3", X(-1, 3.385), Y_CLK - 0.15, X(1, 3.385), Y_CLK + 0.15)
    dr.box(top, "NWell", X(-1, 6.0), Y_P - 0.31, X(1, 6.0), Y_S + 0.1)
    spots = draw_row(dr, top)
    draw_routes(dr, top, spots)
    return top
