"""Capacitance on a net of one subcircuit in a SPICE netlist (an extraction's, or a schematic).

``NET_wire_ff`` sums every capacitor with one terminal on NET and the other elsewhere;
``NET_mim_ff`` is the kit's cap_cmim instances whose top plate (first terminal) is NET, at the
kit's nominal densities, 1.5 fF/um^2 and 0.04 fF/um of edge; ``NET_ff`` is their sum. Device
junctions and gates are not counted.

    python3 -m cushion_bias.netcap FILE --cell NAME --net NET [--net NET ...]
"""

from __future__ import annotations

import re
from typing import Sequence

from .report import Figures, MeasurementError, Parser, run

MIM_AREA = 1.5e-15    # F/um^2
MIM_EDGE = 40e-18     # F/um
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def number(text: str) -> float:
    """a SPICE number: 2.5e-15, 2.5f, 6u"""
    match = _NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1.0)


def cards(text: str, cell: str) -> list[list[str]]:
    """the element lines of subcircuit ``cell``, continuations joined, split into words"""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    inside, found = False, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, []
        elif head == ".ends" and inside:
            return found
        elif inside:
            found.append(words)
    raise MeasurementError(f"no complete subcircuit {cell}")


def net_caps(text: str, cell: str, net: str) -> tuple[float, float]:
    """(wiring, MIM) capacitance on ``net`` in farads"""
    wire = mim = 0.0
    for words in cards(text, cell):
        kind = words[0][0].lower()
        if kind == "c" and len(words) >= 4:
            a, b = words[1], words[2]
            value = words[3].split("=", 1)[-1]
            if (a == net) != (b == net):
                wire += number(value)
        elif kind == "x" and "cap_cmim" in words and words[1] == net:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            if "w" not in params or "l" not in params:
                raise MeasurementError(f"{words[0]}: a cap_cmim without w and l")
            w, l = number(params["w"]) * 1e6, number(params["l"]) * 1e6
            mim += MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)
    return wire, mim


def measure(argv: Sequence[str] | None = None) -> Figures:
    parser = Parser(prog="netcap", description=__doc__.split("\n")[0])
    parser.add_argument("file")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.file) as f:
            text = f.read()
    except OSError as exc:
        raise MeasurementError(f"{args.file}: {exc.strerror}") from None
    figures: Figures = []
    for net in args.net:
        wire, mim = net_caps(text, args.cell, net)
        if wire == 0 and mim == 0:
            raise MeasurementError(f"no capacitance on {net} in {args.cell}")
        figures += [(f"{net}_wire_ff", wire * 1e15), (f"{net}_mim_ff", mim * 1e15),
                    (f"{net}_ff", (wire + mim) * 1e15)]
    return figures


def main() -> int:
    return run(measure, "netcap")


if __name__ == "__main__":
    raise SystemExit(main())
