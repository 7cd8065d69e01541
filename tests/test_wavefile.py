"""wrdata reader: ngspice's own layout reads back; missing or garbled files fail."""

import numpy as np
import pytest

from cushion_bias.wavefile import WaveFileError, read
from wavegen import wrdata_text

# As ngspice 4 wrote it for a pulse into a 1 kOhm load (header with blanks around the names).
NGSPICE_TRAN = (
    " time            v(a)            i(vload)       \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 6.00000000e-10  2.50000000e-01 -2.50000000e-04 \n"
    " 1.20000000e-09  1.00000000e+00 -1.00000000e-03 \n"
)
NGSPICE_DC = (
    " v-sweep         i(vload)       \n"
    " 0.00000000e+00  0.00000000e+00 \n"
    " 2.50000000e-01  2.50000000e-04 \n"
)


def write(tmp_path, text, name="w.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_reads_ngspice_transient(tmp_path):
    waves = read(write(tmp_path, NGSPICE_TRAN), ["v(a)", "i(vload)"])
    assert waves.names == ("time", "v(a)", "i(vload)")
    assert waves.scale_name == "time"
    np.testing.assert_array_equal(waves.scale, [0.0, 6e-10, 1.2e-9])
    np.testing.assert_array_equal(waves["i(vload)"], [0.0, -2.5e-4, -1e-3])
    np.testing.assert_array_equal(waves["V(A)"], [0.0, 0.25, 1.0])  # any case, as ngspice


def test_reads_ngspice_dc_sweep(tmp_path):
    waves = read(write(tmp_path, NGSPICE_DC))
    assert waves.scale_name == "v-sweep"
    np.testing.assert_array_equal(waves["i(vload)"], [0.0, 2.5e-4])


def test_generated_layout_round_trips(tmp_path):
    t = np.linspace(0, 1e-6, 11)
    y = -1e-7 * np.exp(-t / 3e-7)
    waves = read(write(tmp_path, wrdata_text(["time", "i(vout)"], [t, y])))
    np.testing.assert_allclose(waves["i(vout)"], y, rtol=1e-8)


@pytest.mark.parametrize("text, reason", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (" time  v(a) \n", "no data rows"),
    (" 0.0  1.0\n 1.0  2.0\n", "not a header"),
    (" time v(a) V(A)\n 0 1 1\n", "named twice"),
    (NGSPICE_TRAN + " 1.80000000e-09  1.00000000e+00\n", "2 fields where the header has 3"),
    (NGSPICE_TRAN + " 1.80000000e-09  1.0 -1.0 7.0\n", "4 fields"),
    (NGSPICE_TRAN.replace("-1.00000000e-03", "high"), "'high' is not a number"),
    (NGSPICE_TRAN.replace("-1.00000000e-03", "nan"), "'nan' is not a number"),
    (NGSPICE_TRAN.replace("-1.00000000e-03", "1_000"), "not a number"),
    (NGSPICE_TRAN.replace("2.50000000e-01", "1e999"), "out of range"),
    (NGSPICE_TRAN.replace("1.20000000e-09", "5.00000000e-10"), ":4: scale 'time' does not"),
    (NGSPICE_TRAN.replace("1.20000000e-09", "6.00000000e-10"), "does not increase"),
    (NGSPICE_TRAN[:-20], "no end of line"),  # cut inside the last number
])
def test_garbled_file_fails(tmp_path, text, reason):
    with pytest.raises(WaveFileError, match=reason):
        read(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveFileError, match="no such file"):
        read(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path, NGSPICE_TRAN)
    with pytest.raises(WaveFileError, match="no column 'v\\(b\\)'"):
        read(path, ["v(a)", "v(b)"])
    with pytest.raises(WaveFileError, match="no column"):
        read(path)["i(vdd)"]
