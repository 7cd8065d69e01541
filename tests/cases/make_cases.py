"""Write the trim-replay cases of this folder: python3 make_cases.py [FOLDER].

Each case is a table of the correlator's current (search configuration) and I_OUT (output
configuration) at the 32 codes, with I_REF and the comparator's offset, whose search result is
known by construction (see the comments in each file and in tests/test_replay.py).
"""

from __future__ import annotations

import sys
from pathlib import Path

FIRST_LINE = "# made by tests/cases/make_cases.py"
NA = 1e-9
LSB = 2.0 ** -30  # A; a dyadic step, so that I_REF - I_CORR is exact in floating point


def number(x: float, exact: bool = False) -> str:
    """Six places, or (exact) the shortest form that reads back as the same double."""
    return repr(x) if exact else f"{x:.6e}"


def table(iref, ios, icorr, iout, order=range(32), note="", drop=(), extra_rows=(),
          head=None, exact=False, others=None) -> str:
    lines = [FIRST_LINE]
    if note:
        lines.append(f"# {note}")
    if head is None:
        head = [f"iref = {number(iref, exact)}", f"ios = {number(ios, exact)}"]
    lines += head
    others = others or {}
    lines.append(" ".join(["code icorr iout", *others]))
    for code in order:
        if code not in drop:
            lines.append(" ".join([f"{code} {number(icorr[code], exact)} {number(iout[code])}",
                                   *(number(values[code]) for values in others.values())]))
    lines += list(extra_rows)
    return "\n".join(lines) + "\n"


def linear():
    """I_CORR = 80 + 1.5 code nA, I_OUT = 72.5 + 1.5 code nA: monotonic, like the correlator."""
    icorr = [(80 + 1.5 * c) * NA for c in range(32)]
    iout = [(72.5 + 1.5 * c) * NA for c in range(32)]
    return icorr, iout


def cases() -> dict[str, str]:
    out = {}
    icorr, iout = linear()
    order = [(7 * c + 3) % 32 for c in range(32)]  # every code once, shuffled
    iref = 108.2 * NA
    out["replay_linear_ios0.txt"] = table(
        iref, 0.0, icorr, iout, order,
        "I_CORR < 108.2 nA up to code 18: code 18, I_OUT 99.5 nA")
    out["replay_linear_ios_pos.txt"] = table(
        iref, 2 * NA, icorr, iout, order,
        "I_CORR < 106.2 nA up to code 17: code 17, I_OUT 98.0 nA")
    out["replay_linear_ios_neg.txt"] = table(
        iref, -2 * NA, icorr, iout, order,
        "I_CORR < 110.2 nA up to code 20: code 20, I_OUT 102.5 nA")

    # Ties: I_REF - I_CORR(16) equals I_OS exactly; '>' drops bit 4 (code 15), '>=' keeps it (16).
    iref = 128 * LSB
    ios = LSB
    tie = [iref - ios + (c - 16) * LSB for c in range(32)]
    tie_out = [(85 + c) * NA for c in range(32)]
    out["replay_tie.txt"] = table(
        iref, ios, tie, tie_out, range(32),
        "I_REF - I_CORR(16) = I_OS exactly: code 15, I_OUT 100 nA", exact=True)
    zero = [iref + (c - 16) * LSB for c in range(32)]
    out["replay_tie_zero.txt"] = table(
        iref, 0.0, zero, tie_out, reversed(range(32)),
        "I_CORR(16) = I_REF, I_OS = 0: code 15, I_OUT 100 nA", exact=True)

    # Not monotonic: trials 16, 12 and 11 fail, every other code passes. The search gives 10;
    # the largest passing code is 31, and an LSB-first search also ends on 31.
    bumpy = [90 * NA] * 32
    for code in (16, 12, 11):
        bumpy[code] = 110 * NA
    bumpy_out = [(91 + c) * NA for c in range(32)]
    out["replay_nonmonotonic.txt"] = table(
        100 * NA, 0.0, bumpy, bumpy_out, order,
        "trials 16, 12, 11 fail: code 10, I_OUT 101 nA")

    # Other outputs at each code (the fan-out taps): read at the code kept, 18.
    taps = {"tap_sink": [1.02 * x for x in iout], "tap_source": [0.97 * x for x in iout]}
    out["replay_taps.txt"] = table(
        108.2 * NA, 0.0, icorr, iout, order,
        "code 18: I_OUT 99.5 nA, tap_sink 101.49 nA, tap_source 96.515 nA", others=taps)

    # Garbled tables, each must fail.
    iref = 108.2 * NA
    out["bad_missing_code.txt"] = table(iref, 0.0, icorr, iout, drop=(13,), note="no code 13")
    out["bad_repeated_code.txt"] = table(iref, 0.0, icorr, iout,
                                         extra_rows=[f"5 {number(icorr[5])} {number(iout[5])}"],
                                         note="code 5 twice")
    out["bad_code_range.txt"] = table(iref, 0.0, icorr, iout, drop=(31,),
                                      extra_rows=[f"32 {number(icorr[31])} {number(iout[31])}"],
                                      note="code 32 in place of 31")
    out["bad_no_iref.txt"] = table(iref, 0.0, icorr, iout, head=["ios = 0.0"], note="no iref")
    out["bad_no_ios.txt"] = table(iref, 0.0, icorr, iout, head=[f"iref = {number(iref)}"],
                                  note="no ios")
    out["bad_word.txt"] = table(iref, 0.0, icorr, iout, drop=(7,),
                                extra_rows=[f"7 high {number(iout[7])}"], note="a word for icorr")
    out["bad_truncated_row.txt"] = table(iref, 0.0, icorr, iout, drop=(9,),
                                         extra_rows=[f"9 {number(icorr[9])}"],
                                         note="row 9 cut short")
    out["bad_iref_word.txt"] = table(iref, 0.0, icorr, iout, head=["iref = none", "ios = 0.0"],
                                     note="a word for iref")
    out["bad_tap_row.txt"] = table(iref, 0.0, icorr, iout, drop=(4,), others=taps,
                                   extra_rows=[f"4 {number(icorr[4])} {number(iout[4])}"],
                                   note="row 4 without its tap columns")
    out["bad_tap_column.txt"] = table(iref, 0.0, icorr, iout, others={"iout": iout},
                                      note="iout named twice")
    out["bad_no_header.txt"] = table(iref, 0.0, icorr, iout, note="no table header").replace(
        "code icorr iout\n", "")
    return out


def main(folder: Path) -> None:
    for name, text in cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent)
