"""Helpers for the tests: wave files in ngspice's wrdata layout, and running a command."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def wrdata_text(names, columns) -> str:
    """Text as ngspice's wrdata writes it (wr_singlescale, wr_vecnames): ' %-15s' a name,
    '% .8e ' a value."""
    columns = [np.asarray(c, dtype=float) for c in columns]
    lines = ["".join(f" {name:<15s}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def write_wrdata(path: Path, names, columns) -> Path:
    path.write_text(wrdata_text(names, columns))
    return path


def run_cli(module: str, *args) -> subprocess.CompletedProcess:
    """Run ``python3 -m cushion_bias.MODULE ARGS`` from the repository root."""
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", f"cushion_bias.{module}", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(result: subprocess.CompletedProcess) -> dict[str, float]:
    """The figures of a successful run; every stdout line must be 'name = number'."""
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    out = {}
    for line in result.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq and name and name not in out, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out


def assert_fails(result: subprocess.CompletedProcess, reason: str = "") -> None:
    """A failed run: non-zero exit, no figure on stdout, one line of reason on stderr."""
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert reason.lower() in lines[0].lower(), lines[0]
