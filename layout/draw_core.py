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
