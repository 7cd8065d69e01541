"""cb_psplit: the P splitter in common centroid. Three rows of W 16u L 4u units (two fingers) on
one gate, in one well: Mf F at the centre, the diode D in five pairs about it, Ma2 A in four pairs
and its ninth unit above F, Mb1 B in two halves at the ends of F's row, dummies at the rows'
ends; the stage-2 cascodes (W 2u L 1u, gates on VSS) in a row below, Mf's under Mf; Metal2 bands
over each row, Metal3 spines at both sides."""

from common import Placed, contact_row, tie, via_array, via_stack


def strip_via(dr, cell, xs, y0, y1):
    """a contact strip (Metal1, 0.16 wide) up into a Metal2 band y0..y1 drawn by the caller"""
    dr.box(cell, "Metal1", xs - 0.105, y0 + 0.05, xs + 0.105, y1 - 0.05)
    via_array(dr, cell, 1, xs - 0.095, y0 + 0.1, xs + 0.095, y1 - 0.1)


def gate_row(dr, cell, p, tie_strips=False):
    """a poly bar under a device's fingers, a row of contacts and a Metal1 pad on it;
    tie_strips: the pad also onto every strip (a dummy, all on one rail)"""
    gx0, gx1 = p.gates[0][0], p.gates[-1][1]
    y = p.y0
    dr.box(cell, "GatPoly", gx0, y - 0.80, gx1, y - 0.18)
    contact_row(dr, cell, gx0, gx1, y - 0.54, 0.40, margin=0.12)
    if tie_strips:
        dr.box(cell, "Metal1", p.strips[0] - 0.08, y - 0.70, p.strips[-1] + 0.08, y - 0.38)
        for xs in p.strips:
            dr.box(cell, "Metal1", xs - 0.08, y - 0.70, xs + 0.08, y)
    else:
        dr.box(cell, "Metal1", gx0, y - 0.70, gx1, y - 0.38)
    return gx0, gx1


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


def draw(dr):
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
                gate_row(dr, top, p, tie_strips=True)
                for xs in p.strips:
                    strip_via(dr, top, xs, y + PS_BAND["vdd"][0], y + PS_BAND["vdd"][1])
                continue
            gx0, gx1 = gate_row(dr, top, p)
            via_array(dr, top, 1, gx0 + 0.2, y - 0.635, gx1 - 0.2, y - 0.445)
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
    tie(dr, top, "ntap1", 0.3, width - 0.3, PS_NTAP_B, 1.0)
    tie(dr, top, "ntap1", 0.3, width - 0.3, PS_NTAP_T, 1.0)
    tie(dr, top, "ptap1", 0.3, width - 0.3, PS_PTAP, 1.0)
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
            gate_row(dr, top, p, tie_strips=True)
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
                via_array(dr, top, 2, xs - 0.3, p.y0 + 0.2, xs + 0.3, p.y1 - 0.2)
            # df up to Mf's drain, out down to the cell's edge
            dr.box(top, "Metal3", s - 0.4, p.y0 + 0.1, s + 0.4, yf1)
            via_array(dr, top, 2, s - 0.3, yf0 + 0.1, s + 0.3, yf1 - 0.1)
            dr.box(top, "Metal3", d - 0.4, PS_PTAP, d + 0.4, p.y1 - 0.1)
            xout = d
    # gates on vss: one bar from the cascodes' pads down onto the substrate tie
    dr.box(top, "Metal1", act[0].gates[0][0], PS_PTAP + 0.3, act[-1].gates[-1][1], PS_CASC - 0.38)
    # cascode tracks; dump leaves at the row's right end
    dr.box(top, "Metal2", 0.3, PS_DA, width - 0.3, PS_DA + 0.8)
    xdump = cas[-1][1].x1 + 1.0
    dr.box(top, "Metal2", act[0].strips[1] - 0.4, PS_DUMP, xdump + 0.4, PS_DUMP + 0.8)
    dr.box(top, "Metal3", xdump - 0.4, PS_PTAP, xdump + 0.4, PS_DUMP + 0.8)
    via_array(dr, top, 2, xdump - 0.3, PS_DUMP + 0.1, xdump + 0.3, PS_DUMP + 0.7)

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
                via_array(dr, top, 2, xc - 0.3, t0 + 0.1, xc + 0.3, t1 - 0.1)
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
