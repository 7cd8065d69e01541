"""Logic bench output: known counts, and missing, repeated or garbled lines that must fail."""

import pytest

from cushion_bias import logic_log
from cushion_bias.report import MeasurementError
from wavegen import ROOT, assert_fails, figures, run_cli

CASES = ROOT / "tests" / "cases" / "logic"


@pytest.mark.parametrize("name, failures, checks", [
    ("known.txt", 2, 16588),
    ("zero.txt", 0, 27365),
])
def test_known_count(name, failures, checks):
    got = figures(run_cli("logic_log", CASES / name))
    assert got == {"failures": failures, "checks": checks}


def test_parse_directly():
    assert logic_log.parse("FAIL a\nFAIL b\nFAIL c\nfailures = 3\nchecks = 9\n") == (3, 9)
    with pytest.raises(MeasurementError, match="FAIL lines"):
        logic_log.parse("FAIL a\nfailures = 2\nchecks = 9\n")


@pytest.mark.parametrize("name, reason", [
    ("missing.txt", "no 'failures"),
    ("garbled.txt", "garbled"),
    ("two_lines.txt", "2 'failures"),
    ("no_checks.txt", "no check"),
    ("unlisted.txt", "1 FAIL lines"),
    ("no_such_file.txt", "no such file"),
])
def test_garbled_input_fails(name, reason):
    assert_fails(run_cli("logic_log", CASES / name), reason)
