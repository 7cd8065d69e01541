"""draw: one GDS a drawn cell, from the cell's own file in layout/.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw.py \
        -rd out=build/gds [-rd cells=cb_nsplit,cb_cmp]
"""

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Drawer  # noqa: E402

CELLS = ["cb_nsplit", "cb_psplit", "cb_corr", "cb_refmirror", "cb_cmp", "cb_bias"]


def main():
    out = globals().get("out", "build/gds")
    names = globals().get("cells", ",".join(CELLS)).split(",")
    os.makedirs(out, exist_ok=True)
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"draw: no cell {name}; cells are {', '.join(CELLS)}")
        dr = Drawer()
        top = importlib.import_module(name).draw(dr)
        dr.write(top, os.path.join(out, f"{name}.gds"))
        print(f"draw: {name} -> {out}/{name}.gds")


main()
