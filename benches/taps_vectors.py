"""Write benches/taps.vec, the serial stimulus of benches/taps.sp (XSPICE d_source vectors).

    python3 benches/taps_vectors.py [OUT]

Columns: time, CFG_CLK, CFG_DATA, CFG_LOAD. A code pattern (tap 0 to tap 7) is 24 bits shifted
MSB first, tap 7 bit 2 first, at 10 MHz: CFG_DATA set at each falling edge of CFG_CLK, taken
at its rising edge 50 ns later; then CFG_LOAD high over one more rising edge, which loads the tap
register. The bench's dac_bridge gives every edge its 2 ns.
"""

import pathlib
import sys

PERIOD = 100e-9
# load time (s) and the codes of taps 0..7: each pattern has one tap at 0 and one at 7, and
# tap 0 (sink) at code 1 before DONE, tap 4 (source) at code 1 after it
PATTERNS = [
    (20e-6, [1, 4, 6, 3, 7, 0, 2, 5]),   # during the search: held off until DONE
    (85e-6, [5, 0, 3, 6, 1, 7, 4, 2]),   # after DONE
    (110e-6, [5, 7, 3, 6, 1, 7, 4, 2]),  # tap 1 stepped from 0 to 7
    (135e-6, [7] * 8),                   # every tap at 7
]
FIRST_LINE = "* made by benches/taps_vectors.py: the serial stimulus of benches/taps.sp"


def bits(codes):
    """the 24 bits in the order they are shifted: tap 7 bit 2 first, tap 0 bit 0 last"""
    return [(codes[k] >> b) & 1 for k in reversed(range(8)) for b in reversed(range(3))]


def rows():
    out = [(0.0, 0, 0, 0)]
    for start, codes in PATTERNS:
        t = start
        for bit in bits(codes) + [None]:
            data = 0 if bit is None else bit
            load = 1 if bit is None else 0
            out.append((t, 0, data, load))            # falling edge: data (or load) set
            out.append((t + PERIOD / 2, 1, data, load))  # rising edge: shift (or load)
            t += PERIOD
        out.append((t, 0, 0, 0))
    return out


def text():
    lines = [FIRST_LINE, "* time        clk data load"]
    lines += [f"{t:.4e} {c}s {d}s {ld}s" for t, c, d, ld in rows()]
    return "\n".join(lines) + "\n"


def main(out):
    pathlib.Path(out).write_text(text())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("taps.vec"))
