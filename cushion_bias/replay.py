"""Replay of the 5-bit successive-approximation trim from DC runs.

Starting from code 0, for bit 4 down to bit 0 the search tries code | 2^bit and keeps the bit when
I_REF - I_CORR(trial) > I_OS (strictly), I_CORR being the correlator's current into the comparator
at the trial code and I_OS the comparator's offset. ``code`` is the result, ``iout_na`` the output
current I_OUT at that code in nA, and ``err_pct`` = 100 (I_OUT - target) / target.

Input: lines ``iref = X`` and ``ios = Y`` (A), then the header ``code icorr iout`` and one row for
each code 0..31 in any order (A), every line ended by a newline. Blank lines and lines starting
with '#' are comments. Further columns after ``iout`` (a name each, such as the fan-out taps'
``tap_sink``) are other outputs at each code: each one gives ``NAME_na`` and ``NAME_err_pct`` at
the code kept, against the same target.

    python3 -m cushion_bias.replay FILE [--target 100e-9]
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from .report import Figures, MeasurementError, Parser, run
from .wavefile import is_number, read_text

BITS = 5
CODES = 1 << BITS
HEADER = ("code", "icorr", "iout")


@dataclass(frozen=True)
class Table:
    iref: float
    ios: float
    icorr: tuple[float, ...]  # by code
    iout: tuple[float, ...]   # by code
    others: dict[str, tuple[float, ...]] = field(default_factory=dict)  # by column, by code


def _number(text: str, where: str) -> float:
    if not is_number(text):
        raise MeasurementError(f"{where}: '{text}' is not a number")
    return float(text)


def read_table(path: str | Path) -> Table:
    """Read I_REF, I_OS and the 32-code table; fail on anything missing, repeated or garbled."""
    path = Path(path)
    text = read_text(path, MeasurementError)

    values: dict[str, float] = {}
    icorr: dict[int, float] = {}
    iout: dict[int, float] = {}
    columns: tuple[str, ...] = ()
    rows: dict[int, list[float]] = {}
    in_table = False
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}:{number}"
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if not in_table:
            names = tuple(f.lower() for f in fields)
            if names[:len(HEADER)] == HEADER:
                columns = _columns(names, where)
                in_table = True
                continue
            key, eq, value = stripped.partition("=")
            key = key.strip().lower()
            if not eq or key not in ("iref", "ios"):
                raise MeasurementError(f"{where}: expected 'iref = X', 'ios = Y' or the "
                                       f"header '{' '.join(HEADER)}'")
            if key in values:
                raise MeasurementError(f"{where}: {key} given twice")
            values[key] = _number(value.strip(), where)
            continue
        if len(fields) != len(columns):
            raise MeasurementError(f"{where}: {len(fields)} fields where the table has "
                                   f"{len(columns)}")
        code_value = _number(fields[0], where)
        code = int(code_value)
        if code != code_value or not 0 <= code < CODES:
            raise MeasurementError(f"{where}: code '{fields[0]}' is not one of 0..{CODES - 1}")
        if code in icorr:
            raise MeasurementError(f"{where}: code {code} given twice")
        icorr[code] = _number(fields[1], where)
        iout[code] = _number(fields[2], where)
        rows[code] = [_number(text, where) for text in fields[len(HEADER):]]

    for key in ("iref", "ios"):
        if key not in values:
            raise MeasurementError(f"{path}: no '{key} = ...' line")
    if not in_table:
        raise MeasurementError(f"{path}: no table header '{' '.join(HEADER)}'")
    missing = [code for code in range(CODES) if code not in icorr]
    if missing:
        raise MeasurementError(f"{path}: no row for code(s) {', '.join(map(str, missing))}")
    others = {name: tuple(rows[c][k] for c in range(CODES))
              for k, name in enumerate(columns[len(HEADER):])}
    return Table(values["iref"], values["ios"],
                 tuple(icorr[c] for c in range(CODES)), tuple(iout[c] for c in range(CODES)),
                 others)


def _columns(names: tuple[str, ...], where: str) -> tuple[str, ...]:
    """the header's columns: the three fixed ones, then other outputs, each a name once"""
    for name in names[len(HEADER):]:
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise MeasurementError(f"{where}: column '{name}' is not a name")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{where}: a column is named twice")
    return names


def search(iref: float, ios: float, icorr: Sequence[float]) -> int:
    """The code the successive-approximation search ends on."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if iref - icorr[trial] > ios:
            code = trial
    return code


def measure(argv: Sequence[str] | None = None) -> Figures:
    parser = Parser(prog="python3 -m cushion_bias.replay",
                    description="Replay the 5-bit trim search from DC runs at every code.")
    parser.add_argument("file")
    parser.add_argument("--target", type=float, default=100e-9, help="I_OUT target in A (100e-9)")
    args = parser.parse_args(argv)
    if args.target == 0:
        raise MeasurementError("target must not be zero")

    table = read_table(args.file)
    code = search(table.iref, table.ios, table.icorr)
    iout = table.iout[code]
    got = [("code", code), ("iout_na", 1e9 * iout),
           ("err_pct", 100 * (iout - args.target) / args.target)]
    for name, by_code in table.others.items():
        got += [(f"{name}_na", 1e9 * by_code[code]),
                (f"{name}_err_pct", 100 * (by_code[code] - args.target) / args.target)]
    return got


def main(argv: Sequence[str] | None = None) -> int:
    return run(measure, "cushion_bias.replay", argv)


if __name__ == "__main__":
    sys.exit(main())
