"""cb_bias: the vcas diode and its MIM, the vpn diode, the two current-compare nodes np and nn,
their leakage devices, and inok's two kit gates.

Bottom up: substrate ties between the two long NMOS rows (xnd, L 72u; xnb and the vcas diode xd);
above them, left, the PMOS in one well under its tie, xln and the kit gates; right, the MIM over
the rows, its bottom plate on vss. vcas stays in the right half (Metal3 at y 4.2 and the MIM's
top plate), np and nn come up the left edge (np Metal3, nn Metal2), and the kit gates' lines
stay at the top left."""

from common import Placed, gate_contact, snap, tie, via, via_tower

XR = 75.3                                   # right edge
ROW1, ROW2 = 1.2, 3.6                       # xnd; xnb and xd (Activ bottoms)
TIES = (0.0, 2.4, 4.8)                      # substrate ties T0, T1, T2, 0.6 tall
XL = 1.5                                    # long devices' left ends
X_NN, X_NP = 0.4, XL + 0.15                 # nn trunk (Metal2), np trunk (Metal3)
Y_VCAS = 4.2                                # vcas line, Metal3
PM_Y = 10.3                                 # PMOS Activ bottoms
BUS = (9.75, 10.05)                         # ndump, Metal1 under the PMOS
NTAP_Y = 18.7                               # well tie, 1 um tall
KIT_X, KIT_Y = 23.0, 15.4                   # inv, then nor2, VSS rail's centre at KIT_Y
Y_IN = KIT_Y + 1.685                        # kit gates' input pads
MIM_X, MIM_Y = XR - 18.9, 0.6               # MIM's lower left corner (its Metal5 0.6 beyond)


STRIP_PAD = (0.21, 0.45)    # Metal1 under a Via1 on a contact strip: V1.c1 and M1.d


def mim_top_via(dr, cell, x, y, x_plate):
    """the MIM's top plate out on TopMetal1 to a TopVia1 at (x, y), beyond the bottom plate,
    down to Metal3; x_plate: the top plate's TopMetal1 to join"""
    dr.box(cell, "TopMetal1", x - 0.63, y - 0.82, x_plate, y + 0.82)
    dr.box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    dr.box(cell, "Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    via_tower(dr, cell, x, y, 3, 5)


def draw(dr):
    top = dr.ly.create_cell("cb_bias")

    # substrate ties, joined at the right edge
    for y in TIES:
        tie(dr, top, "ptap1", 0.0, XR - 0.6, y, 0.6, cover=True)
    dr.box(top, "Metal1", XR - 0.9, TIES[0] + 0.02, XR, TIES[2] + 0.58)

    # xnd: W 0.15u L 72u, nn on the left, vss on the right, gate contacted under the vcas line
    nd = Placed(dr, top, dr.pcell("nmos", w="0.15u", l="72u", ng=1), XL, ROW1)
    xs, xdr = nd.strips
    dr.box(top, "Metal1", xdr - 0.08, TIES[0] + 0.5, xdr + 0.08, ROW1 + 0.28)
    via(dr, top, 1, xs, ROW1 + 0.15, pad=STRIP_PAD)
    dr.box(top, "Metal2", X_NN - 0.15, ROW1, xs + 0.15, ROW1 + 0.3)
    x_gnd = 46.5                                   # right of the vcas diode
    gate_contact(dr, top, nd.gates[0], ROW1 + 0.3, ROW1 + 0.5, x_gnd)
    via_tower(dr, top, x_gnd, ROW1 + 0.5, 1, 3)
    dr.box(top, "Metal3", x_gnd - 0.15, ROW1 + 0.35, x_gnd + 0.15, Y_VCAS)

    # xnb: W 0.15u L 36u, np on the left, vss on the right
    nb = Placed(dr, top, dr.pcell("nmos", w="0.15u", l="36u", ng=1), XL, ROW2)
    xs, xdr = nb.strips
    dr.box(top, "Metal1", xdr - 0.08, TIES[1] + 0.5, xdr + 0.08, ROW2 + 0.28)
    via(dr, top, 1, xs, ROW2 + 0.15, pad=STRIP_PAD)
    via_tower(dr, top, xs, ROW2 + 0.15, 1, 3)
    x_gnb = nb.gates[0][1] - 0.45
    gate_contact(dr, top, nb.gates[0], ROW2 + 0.3, ROW2 + 0.5, x_gnb)
    via_tower(dr, top, x_gnb, ROW2 + 0.5, 1, 3)

    # xd, the vcas diode, W 0.3u L 4u: gate onto its right (drain) strip
    d = Placed(dr, top, dr.pcell("nmos", w="0.3u", l="4u", ng=1), 41.0, ROW2)
    xs, xdr = d.strips
    dr.box(top, "Metal1", xs - 0.08, TIES[1] + 0.5, xs + 0.08, ROW2 + 0.3)
    x_gd = d.gates[0][1] - 0.85
    gate_contact(dr, top, d.gates[0], ROW2 + 0.3, Y_VCAS, x_gd)
    dr.box(top, "Metal1", x_gd - 0.15, Y_VCAS - 0.15, xdr + 0.08, Y_VCAS + 0.15)
    dr.box(top, "Metal1", xdr - 0.08, ROW2, xdr + 0.08, Y_VCAS + 0.15)
    via_tower(dr, top, x_gd, Y_VCAS, 1, 3)

    # vcas: Metal3 from xnb's gate to the MIM's via stack and on to the pin at the right edge
    dr.box(top, "Metal3", x_gnb - 0.2, Y_VCAS - 0.15, XR, Y_VCAS + 0.15)
    dr.box(top, "Metal3", x_gnb - 0.2, ROW2 + 0.35, x_gnb + 0.2, Y_VCAS + 0.15)
    dr.pin(top, "Metal3", "vcas", XR - 0.6, Y_VCAS - 0.15, XR, Y_VCAS + 0.15)

    # the MIM: top plate vcas, onto the vcas line left of the bottom plate (Metal5 space 0.24)
    dr.place(top, dr.pcell("cmim", w="18.3u", l="18.3u"), MIM_X, MIM_Y)
    mim_top_via(dr, top, snap(MIM_X - 0.6 - 0.24 - 0.31), Y_VCAS, MIM_X + 1.0)
    # bottom plate down to T0
    for x in (MIM_X + 3.0, MIM_X + 9.0, MIM_X + 15.0):
        via_tower(dr, top, x, TIES[0] + 0.3, 1, 5)

    # xln: W 2u L 0.13u on nn, gate and source on vss; gate pad left of the channel
    ln = Placed(dr, top, dr.pcell("nmos", w="2u", l="0.13u", ng=1), 3.0, 6.2)
    xs, xdr = ln.strips
    g0, g1 = ln.gates[0]
    dr.box(top, "GatPoly", xs - 0.15, 5.8, g1, 6.1)
    dr.box(top, "GatPoly", g0, 6.0, g1, 6.2)
    dr.box(top, "Cont", xs - 0.08, 5.87, xs + 0.08, 6.03)
    dr.box(top, "Metal1", xs - 0.15, 5.8, xs + 0.15, 6.1)
    dr.box(top, "Metal1", xs - 0.08, TIES[2] + 0.5, xs + 0.08, 6.2)
    via(dr, top, 1, xdr, 7.2, pad=STRIP_PAD)
    dr.box(top, "Metal2", X_NN - 0.15, 7.05, xdr + 0.15, 7.35)

    # PMOS in one well: xpd (ndump diode), xpc (nn), xpa (np), xlp (np); gates on the ndump bus
    pmos = {
        "xpd": (dr.pcell("pmos", w="8u", l="2u", ng=1), 3.0),
        "xpc": (dr.pcell("pmos", w="1u", l="4.5u", ng=1), 7.0),
        "xpa": (dr.pcell("pmos", w="0.5u", l="4.5u", ng=1), 13.0),
        "xlp": (dr.pcell("pmos", w="2u", l="0.13u", ng=1), 19.5),
    }
    p = {k: Placed(dr, top, cell, x, PM_Y) for k, (cell, x) in pmos.items()}
    for k in ("xpd", "xpc", "xpa", "xlp"):         # sources up to the well tie
        xs = p[k].strips[0]
        dr.box(top, "Metal1", xs - 0.08, p[k].y1, xs + 0.08, NTAP_Y + 0.5)
    bus_x1 = 0.0
    for k in ("xpd", "xpc", "xpa"):                # gates down onto the bus
        xc = gate_contact(dr, top, p[k].gates[0], PM_Y, PM_Y - 0.25)
        bus_x1 = xc + 0.15
    dr.box(top, "Metal1", 0.0, BUS[0], bus_x1, BUS[1])
    dr.pin(top, "Metal1", "ndump", 0.0, BUS[0], 0.5, BUS[1])
    xdd = p["xpd"].strips[1]                       # the diode's drain onto the bus
    dr.box(top, "Metal1", xdd - 0.08, BUS[0], xdd + 0.08, PM_Y)
    xdc = p["xpc"].strips[1]                       # nn
    via(dr, top, 1, xdc, PM_Y + 0.5, pad=STRIP_PAD)
    dr.box(top, "Metal2", X_NN - 0.15, PM_Y + 0.35, xdc + 0.15, PM_Y + 0.65)
    y_np = PM_Y + 0.25                             # np, Metal3
    for k in ("xpa", "xlp"):
        x = p[k].strips[1]
        via(dr, top, 1, x, y_np, pad=STRIP_PAD)
        via_tower(dr, top, x, y_np, 1, 3)
    dr.box(top, "Metal3", X_NP - 0.15, y_np - 0.15, p["xlp"].strips[1] + 0.2, y_np + 0.15)
    # xlp's gate up onto its source
    xc = gate_contact(dr, top, p["xlp"].gates[0], p["xlp"].y1, p["xlp"].y1 + 0.45)
    xs = p["xlp"].strips[0]
    dr.box(top, "Metal1", xs - 0.08, p["xlp"].y1 + 0.3, xc, p["xlp"].y1 + 0.6)
    # the well tie over the PMOS and the well under them all, joined to the kit gates' well
    tie(dr, top, "ntap1", 2.5, KIT_X - 0.4, NTAP_Y, 1.0)
    dr.box(top, "NWell", 2.5, PM_Y - 0.4, p["xlp"].x1 + 0.5, NTAP_Y + 1.24)
    dr.box(top, "NWell", p["xlp"].x1, KIT_Y + 1.75, KIT_X + 0.5, NTAP_Y + 1.24)
    dr.pin(top, "Metal1", "vdd", 3.5, NTAP_Y + 0.1, 5.5, NTAP_Y + 0.9)

    # the kit gates: inv (nnb from nn), nor2 (inok from np and nnb); VSS down to T2 on their
    # left, VDD onto the well tie
    inv, nor = dr.kit_cell("sg13g2_inv_1"), dr.kit_cell("sg13g2_nor2_1")
    dr.place(top, inv, KIT_X, KIT_Y)
    xn = KIT_X + 1.44
    dr.place(top, nor, xn, KIT_Y)
    dr.box(top, "Metal1", KIT_X - 0.7, KIT_Y - 0.22, KIT_X + 0.2, KIT_Y + 0.22)
    dr.box(top, "Metal1", KIT_X - 0.7, TIES[2] + 0.5, KIT_X - 0.4, KIT_Y + 0.22)
    dr.box(top, "Metal1", KIT_X - 0.6, NTAP_Y + 0.26, KIT_X + 0.2, NTAP_Y + 0.7)
    # nn into the inverter's A
    x_a = snap(KIT_X + 0.4675)
    via(dr, top, 1, x_a, Y_IN)
    dr.box(top, "Metal2", X_NN - 0.15, Y_IN - 0.15, x_a + 0.15, Y_IN + 0.15)
    # np into the nor's A
    x_b = xn + 0.515
    via_tower(dr, top, x_b, Y_IN, 1, 3)
    dr.box(top, "Metal3", X_NP - 0.15, Y_IN - 0.15, x_b + 0.2, Y_IN + 0.15)
    # nnb: the inverter's Y into the nor's B
    x_y, y_y = KIT_X + 0.97, KIT_Y + 0.9
    x_bb = snap(xn + 1.4125)
    via(dr, top, 1, x_y, y_y)
    via(dr, top, 1, x_bb, Y_IN)
    dr.box(top, "Metal2", x_y - 0.15, y_y - 0.15, x_bb + 0.15, y_y + 0.15)
    dr.box(top, "Metal2", x_bb - 0.15, y_y - 0.15, x_bb + 0.15, Y_IN + 0.15)
    dr.label(top, "Metal2", "nnb", (x_y + x_bb) / 2, y_y)
    # inok: the nor's Y up to the pin at the top edge
    y_top = NTAP_Y + 1.24
    via(dr, top, 1, x_bb, KIT_Y + 2.8)
    dr.box(top, "Metal2", x_bb - 0.15, KIT_Y + 2.65, x_bb + 0.15, y_top)
    dr.pin(top, "Metal2", "inok", x_bb - 0.15, y_top - 0.5, x_bb + 0.15, y_top)

    # np and nn trunks up the left edge
    dr.box(top, "Metal2", X_NN - 0.15, ROW1, X_NN + 0.15, Y_IN + 0.15)
    dr.box(top, "Metal3", X_NP - 0.15, ROW2, X_NP + 0.15, Y_IN + 0.15)
    dr.label(top, "Metal2", "nn", X_NN, 8.5)
    dr.label(top, "Metal3", "np", X_NP, 8.5)
    dr.pin(top, "Metal1", "vss", 0.5, TIES[0] + 0.1, 2.5, TIES[0] + 0.5)
    return top
