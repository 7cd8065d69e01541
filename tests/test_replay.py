"""Trim replay: known search results, ties, offsets, and garbled tables that must fail."""

import filecmp
import importlib.util

import pytest

from cushion_bias import replay
from cushion_bias.report import MeasurementError
from wavegen import ROOT, assert_fails, figures, run_cli

CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("name, code, iout_na", [
    ("replay_linear_ios0.txt", 18, 99.5),       # no offset
    ("replay_linear_ios_pos.txt", 17, 98.0),    # I_OS = +2 nA drops one code
    ("replay_linear_ios_neg.txt", 20, 102.5),   # I_OS = -2 nA adds two
    ("replay_tie.txt", 15, 100.0),              # tie with I_OS: '>' drops bit 4 ('>=' gives 16)
    ("replay_tie_zero.txt", 15, 100.0),         # tie at I_OS = 0
    ("replay_nonmonotonic.txt", 10, 101.0),     # MSB first (LSB first or a scan give 31)
])
def test_known_code(name, code, iout_na):
    got = figures(run_cli("replay", CASES / name))
    assert list(got) == ["code", "iout_na", "err_pct"]
    assert got["code"] == code
    assert got["iout_na"] == pytest.approx(iout_na, rel=1e-6)
    assert got["err_pct"] == pytest.approx(iout_na - 100.0, abs=1e-4)


def test_other_outputs_at_the_code_kept():
    got = figures(run_cli("replay", CASES / "replay_taps.txt"))
    assert list(got) == ["code", "iout_na", "err_pct", "tap_sink_na", "tap_sink_err_pct",
                         "tap_source_na", "tap_source_err_pct"]
    assert got["code"] == 18
    assert got["tap_sink_na"] == pytest.approx(101.49, rel=1e-6)
    assert got["tap_sink_err_pct"] == pytest.approx(1.49, abs=1e-4)
    assert got["tap_source_err_pct"] == pytest.approx(-3.485, abs=1e-4)


def test_target_changes_error_not_code():
    got = figures(run_cli("replay", CASES / "replay_linear_ios0.txt", "--target", "90e-9"))
    assert got["code"] == 18
    assert got["err_pct"] == pytest.approx(100 * (99.5 - 90) / 90, rel=1e-6)


def test_search_directly():
    # I_CORR rising 1 nA a code from 90 nA, I_REF 103.5 nA: codes up to 13 pass.
    icorr = [(90 + c) * 1e-9 for c in range(32)]
    assert replay.search(103.5e-9, 0.0, icorr) == 13
    assert replay.search(103.5e-9, 1e-9, icorr) == 12
    assert replay.search(103.5e-9, -1e-9, icorr) == 14
    assert replay.search(50e-9, 0.0, icorr) == 0     # nothing passes
    assert replay.search(200e-9, 0.0, icorr) == 31   # everything passes


@pytest.mark.parametrize("name, reason", [
    ("bad_missing_code.txt", "code(s) 13"),
    ("bad_repeated_code.txt", "code 5 given twice"),
    ("bad_code_range.txt", "code '32'"),
    ("bad_no_iref.txt", "no 'iref"),
    ("bad_no_ios.txt", "no 'ios"),
    ("bad_word.txt", "'high' is not a number"),
    ("bad_truncated_row.txt", "2 fields"),
    ("bad_iref_word.txt", "'none' is not a number"),
    ("bad_no_header.txt", "expected"),
    ("bad_tap_row.txt", "3 fields where the table has 5"),
    ("bad_tap_column.txt", "named twice"),
    ("no_such_file.txt", "no such file"),
])
def test_garbled_input_fails(name, reason):
    assert_fails(run_cli("replay", CASES / name), reason)


def test_zero_target_fails():
    assert_fails(run_cli("replay", CASES / "replay_linear_ios0.txt", "--target", "0"), "target")


def test_read_table_rejects_repeated_iref(tmp_path):
    text = (CASES / "replay_linear_ios0.txt").read_text()
    bad = tmp_path / "twice.txt"
    bad.write_text(text.replace("ios = ", "iref = 1e-7\nios = "))
    with pytest.raises(MeasurementError, match="iref given twice"):
        replay.read_table(bad)


def test_cut_file_fails(tmp_path):
    text = (CASES / "replay_linear_ios0.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:-5])  # the last number cut short
    assert_fails(run_cli("replay", cut), "no end of line")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert_fails(run_cli("replay", empty), "no 'iref")


def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    make_cases.main(tmp_path)
    names = sorted(p.name for p in tmp_path.iterdir())
    assert names == sorted(p.name for p in CASES.glob("*.txt"))
    for name in names:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name
        assert (CASES / name).read_text().splitlines()[0] == make_cases.FIRST_LINE
