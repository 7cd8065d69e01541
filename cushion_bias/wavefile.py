"""Reader for ngspice ``wrdata`` files.

A wave file is what ngspice writes with ``wrdata`` after ``set wr_singlescale`` and
``set wr_vecnames``: one header line of blank-separated column names, the first being the scale
(``time``, ``v-sweep``, ...), then one row of numbers a line with one field per column, the scale
strictly increasing, every line ended by a newline as ngspice ends it. Names are matched without
regard to case, as ngspice treats them.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# A decimal number as ngspice prints it (%e and alike); no nan, inf, hex or underscores.
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def is_number(text: str) -> bool:
    """True when ``text`` is one decimal number in ngspice's notation."""
    return _NUMBER.fullmatch(text) is not None


class WaveFileError(ValueError):
    """A wave file that is missing, empty or not in the wrdata layout."""


@dataclass(frozen=True)
class Waves:
    """Named columns of one wave file; the first column is the scale."""

    path: str
    names: tuple[str, ...]
    data: np.ndarray  # shape (rows, columns)

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    def has(self, name: str) -> bool:
        return name.lower() in (n.lower() for n in self.names)

    def column(self, name: str) -> np.ndarray:
        """The column called ``name`` (any case); WaveFileError if the header lacks it."""
        for index, known in enumerate(self.names):
            if known.lower() == name.lower():
                return self.data[:, index]
        raise WaveFileError(
            f"{self.path}: no column '{name}' (header: {' '.join(self.names)})")

    def __getitem__(self, name: str) -> np.ndarray:
        return self.column(name)


def read_text(path: Path, error: type[Exception]) -> str:
    """The whole text file; ``error`` on a missing or unreadable file or a last line cut short."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise error(f"{path}: cannot read ({exc})") from None
    if text.strip() and not text.endswith("\n"):
        raise error(f"{path}: last line has no end of line (file cut short?)")
    return text


def read(path: str | Path, columns: tuple[str, ...] | list[str] = ()) -> Waves:
    """Read a wrdata file; every name in ``columns`` must be in its header."""
    path = Path(path)
    text = read_text(path, WaveFileError)

    # (line number, fields) of every line that is not blank
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise WaveFileError(f"{path}: empty file")

    header_line, names = lines[0]
    if any(_NUMBER.fullmatch(name) for name in names):
        raise WaveFileError(f"{path}:{header_line}: first line is not a header of column names")
    lowered = [name.lower() for name in names]
    for name in lowered:
        if lowered.count(name) > 1:
            raise WaveFileError(f"{path}:{header_line}: column '{name}' named twice")
    if len(lines) < 2:
        raise WaveFileError(f"{path}: header but no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveFileError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        for field in fields:
            if not _NUMBER.fullmatch(field):
                raise WaveFileError(f"{path}:{number}: '{field}' is not a number")
        rows.append([float(field) for field in fields])
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise WaveFileError(f"{path}:{lines[row + 1][0]}: number out of range")

    step = np.diff(data[:, 0])
    if np.any(step <= 0):
        row = int(np.argmax(step <= 0)) + 1
        raise WaveFileError(
            f"{path}:{lines[row + 1][0]}: scale '{names[0]}' does not increase")

    waves = Waves(str(path), tuple(names), data)
    for name in columns:
        waves.column(name)
    return waves
