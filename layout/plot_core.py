"""plot_core: the drawn cells in one PNG at one scale, in rows of three, in the kit's layer
colours, each titled with its name and size.

    python3 layout/plot_core.py -o doc/layout_core.png CELL.gds [CELL.gds ...]
"""

from __future__ import annotations

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout
import klayout.db as kdb
import klayout.lay as klay

sys.path.insert(0, str(Path(__file__).resolve().parent))

from rule_margins import Cell, MeasurementError  # noqa: E402

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TITLE_LAYER = (255, 0)     # not in the kit's layer table
MAX_W, MAX_H = 1200, 600   # pixels
GAP = 0.06                 # between cells, of the widest row's width
COLUMNS = 3                # cells a row
TITLE_H = 0.07             # title height, of the tallest cell's
MAX_BYTES = 300_000


def um(x: float) -> str:
    return f"{x:.1f}"


def compose(cells: list[Cell], columns: int = COLUMNS) -> tuple[kdb.Layout, list[str]]:
    """one layout at one scale: the cells in rows of `columns`, each row on a common baseline,
    a title over each cell, its slot as wide as the cell or its title"""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("layout_core")
    title = ly.layer(*TITLE_LAYER)
    boxes = [c.top.dbbox() for c in cells]
    text_h = TITLE_H * max(b.height() for b in boxes)
    gen = kdb.TextGenerator.default_generator()
    words = [f"{c.name}  {um(b.width())} x {um(b.height())} um" for c, b in zip(cells, boxes)]
    texts = [gen.text(w, ly.dbu, text_h) for w in words]
    slots = [max(b.width(), t.bbox().width() * ly.dbu) for b, t in zip(boxes, texts)]
    gap = GAP * max(sum(slots[i:i + columns]) for i in range(0, len(cells), columns))
    base = 0.0
    for first in range(0, len(cells), columns):
        row = range(first, min(first + columns, len(cells)))
        height = max(boxes[i].height() for i in row)
        base -= height + 2.0 * text_h
        x = 0.0
        for i in row:
            box = boxes[i]
            copy = ly.create_cell(cells[i].name)
            copy.copy_tree(cells[i].top)
            left = x + (slots[i] - box.width()) / 2
            top.insert(kdb.DCellInstArray(copy.cell_index(),
                                          kdb.DTrans(left - box.left, base - box.bottom)))
            tb = texts[i].bbox()
            dx = round((x + slots[i] / 2) / ly.dbu) - tb.center().x
            dy = round((base + height + 0.6 * text_h) / ly.dbu) - tb.bottom
            top.shapes(title).insert(texts[i].moved(dx, dy))
            x += slots[i] + gap
        base -= gap / 2
    return ly, words


def image_size(box: kdb.DBox) -> tuple[int, int]:
    scale = min(MAX_W / box.width(), MAX_H / box.height())
    return min(MAX_W, round(box.width() * scale)), min(MAX_H, round(box.height() * scale))


def png_text(path: Path, entries: dict[str, str]) -> None:
    """replace the PNG's text chunks by these, after its header"""
    data = path.read_bytes()
    sig, pos, chunks = data[:8], 8, []
    while pos < len(data):
        n, kind = struct.unpack(">I4s", data[pos:pos + 8])
        chunks.append((kind, data[pos + 8:pos + 8 + n]))
        pos += 12 + n
    keep = [c for c in chunks if c[0] not in (b"tEXt", b"zTXt", b"iTXt")]
    text = [(b"tEXt", k.encode("latin-1") + b"\0" + v.encode("latin-1"))
            for k, v in entries.items()]
    out = [sig]
    for kind, body in keep[:1] + text + keep[1:]:
        out.append(struct.pack(">I", len(body)) + kind + body
                   + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF))
    path.write_bytes(b"".join(out))


def plot(gds: list[str], out: Path) -> str:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasurementError("PDK_ROOT is not set (the kit's layer properties)")
    lyp = Path(pdk) / LYP
    if not lyp.is_file():
        raise MeasurementError(f"no layer properties at $PDK_ROOT/{LYP}")
    cells = [Cell(path) for path in gds]
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise MeasurementError("a cell is given twice")
    ly, titles = compose(cells)

    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(ly, False)
    view.load_layer_props(str(lyp))
    props = klay.LayerPropertiesNode()
    props.source = f"{TITLE_LAYER[0]}/{TITLE_LAYER[1]}@1"
    props.name = "title"
    props.fill_color = props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.max_hier()

    box = ly.top_cells()[0].dbbox()
    box = box.enlarged(0.02 * box.width(), 0.04 * box.height())
    w, h = image_size(box)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), w, h, 0, 2, 0, box, False)
    png_text(out, {
        "Title": "cushion-bias core layout: " + ", ".join(names),
        "Description": "; ".join(titles) + ". Drawn from each cell's GDS with the SG13G2 "
                       "layer properties by layout/plot_core.py.",
        "Software": f"KLayout {klayout.__version__}",
    })
    size = out.stat().st_size
    if size > MAX_BYTES:
        out.unlink()
        raise MeasurementError(f"{out}: {size} bytes, over {MAX_BYTES}")
    return f"{out}: {w} x {h} px, {size} bytes, {', '.join(names)}"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="plot_core", description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--out", required=True, type=Path, help="PNG to write")
    parser.add_argument("gds", nargs="+", help="one GDS a cell, left to right, row by row")
    args = parser.parse_args(argv)
    try:
        print(plot(args.gds, args.out))
    except (MeasurementError, RuntimeError) as exc:
        print(f"plot_core: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
