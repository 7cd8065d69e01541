"""doc/make_datasheet.py: it reads a run's figures and fails on a missing or stale one."""

import csv
import hashlib
import importlib.util
import json
import sys
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "make_datasheet", Path(__file__).resolve().parent.parent / "doc" / "make_datasheet.py")
ds = importlib.util.module_from_spec(SPEC)
sys.modules["make_datasheet"] = ds
SPEC.loader.exec_module(ds)

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"
[library]
cells = ["blk"]
layout = "build/gds/{cell}.gds"
[[corner]]
name = "slow"
process = "ss"
[[corner]]
name = "typ"
process = "tt"
[[bench]]
name = "b"
deck = "benches/b.sp"
[[spec]]
name = "gain"
about = "gain of blk"
figure = "b.gain"
min = 10
max = 20
[[spec]]
name = "gain_stretch"
about = "gain within 1"
figure = "b.gain"
min = 14
max = 15
stretch = true
[[spec]]
name = "gain_mc"
about = "gain over mismatch"
figure = "b.gain"
min = 5
max = 25
samples = 4
statistic = "3sigma"
"""


def tree(tmp_path, monkeypatch, values, status="pass", deck="* b\n"):
    """A project with one analog configuration and the run that signoff would leave."""
    monkeypatch.setattr(ds, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "blk.toml").write_text(CONFIG)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "b.sp").write_text(deck)
    spec = tmp_path / "build" / "signoff" / "blk" / "spec"
    spec.mkdir(parents=True)
    with (spec / "values.csv").open("w", newline="") as out:
        rows = csv.writer(out)
        rows.writerow(["row", "where", "value", "unit", "netlist"])
        rows.writerows([r, w, v, "", "layout"] for r, w, v in values)
    words = {"pass": "met", "fail": "missed"}[status]
    (spec / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        f"| gain of blk | at least 10, at most 20 | 16 | | slow | 12 | 16 | {words} |\n"
        "| gain within 1 | at least 14 | 12 | | typ | 12 | 16 | missed on the layout (stretch) |\n"
        "| gain over mismatch | at least 5, at most 25 | 9 | | typ | -7 | 9 | met on the schematic |\n")
    report = {"verdict": "PASS", "inputs": {"benches/b.sp": hashlib.sha256(b"* b\n").hexdigest()},
              "checks": {"spec": {"items": [{"name": "gain", "status": status, "text": ""},
                                          {"name": "gain_mc", "status": "pass", "text": ""}]}}}
    (spec.parent / "report.json").write_text(json.dumps(report))
    return ds.load_config(tmp_path / "signoff" / "blk.toml", tmp_path / "build" / "signoff")


def test_rows_with_figures_at_every_corner(tmp_path, monkeypatch):
    config = tree(tmp_path, monkeypatch, [("gain", "typ", 12), ("gain", "slow", 16),
                                          ("gain_stretch", "typ", 12), ("gain_stretch", "slow", 16),
                                          ("gain_mc", "typ, 3sigma of 4 samples", -7), ("gain_mc", "typ, 3sigma of 4 samples", 9)])
    ds.check_sources(config)
    lines = ds.results(config)
    gain = next(line for line in lines if line.startswith("| gain |"))
    assert "| 10 to 20 |" in gain and "| 12 | 16 | - |" in gain and gain.endswith("| met |")
    stretch = next(line for line in lines if line.startswith("| gain_stretch |"))
    assert stretch.endswith("| missed on the layout (stretch) |")
    mc = next(line for line in lines if line.startswith("| gain_mc |"))
    assert "| -7.00 to 9.00 | - | - |" in mc and "(3sigma of 4 samples)" in mc
    assert mc.endswith("| extracted block | met on the schematic |")


def test_a_row_missing_from_signoffs_table_fails(tmp_path, monkeypatch):
    config = tree(tmp_path, monkeypatch, [("gain", "typ", 12), ("gain", "slow", 16),
                                          ("gain_stretch", "typ", 12), ("gain_stretch", "slow", 16),
                                          ("gain_mc", "typ, 3sigma of 4 samples", -7), ("gain_mc", "typ, 3sigma of 4 samples", 9)])
    del config.table["gain over mismatch"]
    with pytest.raises(ds.Missing, match="no status for row gain_mc"):
        ds.results(config)


def test_a_garbled_table_line_fails(tmp_path, monkeypatch):
    tree(tmp_path, monkeypatch, [("gain", "typ", 12)])
    table = tmp_path / "build" / "signoff" / "blk" / "spec" / "table.md"
    table.write_text(table.read_text() + "| gain cut | at least 1 |\n")
    with pytest.raises(ds.Missing, match="columns"):
        ds.load_config(tmp_path / "signoff" / "blk.toml", tmp_path / "build" / "signoff")


def test_a_row_whose_words_hold_a_bar_is_one_row(tmp_path, monkeypatch):
    tree(tmp_path, monkeypatch, [("gain", "typ", 12)])
    table = tmp_path / "build" / "signoff" / "blk" / "spec" / "table.md"
    table.write_text(table.read_text() + "| \\|gain\\| of blk | at most 1 | 0.8 | | typ | 0.1 | 0.8 | met |\n")
    config = ds.load_config(tmp_path / "signoff" / "blk.toml", tmp_path / "build" / "signoff")
    assert config.table["|gain| of blk"] == "met"


def test_a_mismatch_row_without_its_typical_figure_fails(tmp_path, monkeypatch):
    config = tree(tmp_path, monkeypatch, [("gain", "typ", 12), ("gain", "slow", 16),
                                          ("gain_stretch", "typ", 12), ("gain_stretch", "slow", 16),
                                          ("gain_mc", "slow, 3sigma of 4 samples", 9)])
    with pytest.raises(ds.Missing, match="gain_mc at typ"):
        ds.results(config)


def test_a_missed_row_says_so(tmp_path, monkeypatch):
    config = tree(tmp_path, monkeypatch, [("gain", "typ", 12), ("gain", "slow", 26),
                                          ("gain_stretch", "typ", 12), ("gain_stretch", "slow", 16),
                                          ("gain_mc", "typ, 3sigma of 4 samples", -7), ("gain_mc", "typ, 3sigma of 4 samples", 9)],
                  status="fail")
    assert next(line for line in ds.results(config) if line.startswith("| gain |")).endswith("| missed |")


def test_a_corner_without_figure_fails(tmp_path, monkeypatch):
    config = tree(tmp_path, monkeypatch, [("gain", "typ", 12), ("gain_stretch", "typ", 12),
                                          ("gain_stretch", "slow", 16), ("gain_mc", "typ, 3sigma of 4 samples", -7), ("gain_mc", "typ, 3sigma of 4 samples", 9)])
    with pytest.raises(ds.Missing, match="gain at slow"):
        ds.results(config)


def test_a_run_of_other_sources_fails(tmp_path, monkeypatch):
    config = tree(tmp_path, monkeypatch, [("gain", "typ", 12)])
    (tmp_path / "benches" / "b.sp").write_text("* b changed\n")
    with pytest.raises(ds.Missing, match="benches/b.sp"):
        ds.check_sources(config)


def test_a_missing_report_fails(tmp_path, monkeypatch):
    tree(tmp_path, monkeypatch, [("gain", "typ", 12)])
    (tmp_path / "build" / "signoff" / "blk" / "report.json").unlink()
    with pytest.raises(ds.Missing, match="report.json"):
        ds.load_config(tmp_path / "signoff" / "blk.toml", tmp_path / "build" / "signoff")


def test_printed_figures_and_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(ds, "ROOT", tmp_path)
    (tmp_path / "run.log").write_text("valid_us = 2.39\nnoise line\ncode = 1.0e+01\n")
    (tmp_path / "flow.log").write_text("code = 3\n")
    assert ds.prints(tmp_path) == {"valid_us": 2.39, "code": 10.0}
    (tmp_path / "t.txt").write_text("code iout_na\n0 84.5\n1 86.1\n")
    assert ds.table_file(tmp_path / "t.txt") == (["code", "iout_na"], [[0, 84.5], [1, 86.1]])
    (tmp_path / "bad.txt").write_text("code iout_na\n0 84.5\n1\n")
    with pytest.raises(ds.Missing, match="ragged"):
        ds.table_file(tmp_path / "bad.txt")
    (tmp_path / "word.txt").write_text("code iout_na\n0 nan_x\n")
    with pytest.raises(ds.Missing, match="unreadable"):
        ds.table_file(tmp_path / "word.txt")


def test_figures_keep_their_sign_and_size():
    assert ds.fmt(100.1172) == "100.12"
    assert ds.fmt(109.99999) == "110"
    assert ds.fmt(-2.977868) == "-2.98"
    assert ds.fmt(0.0049537) == "0.00495"
    assert ds.fmt(22.43192) == "22.43"
    assert ds.fmt(-1.0e-5) == "-1e-05"
    assert ds.fmt(1.9989) == "2.00"


def test_a_row_of_many_figures_at_a_corner_gives_its_span(tmp_path, monkeypatch):
    config = tree(tmp_path, monkeypatch, [("gain", "typ", 13), ("gain", "typ", 19), ("gain", "typ", 11),
                                          ("gain", "slow", 16), ("gain_stretch", "typ", 12),
                                          ("gain_stretch", "slow", 16), ("gain_mc", "typ, 3sigma of 4 samples", -7),
                                          ("gain_mc", "typ, 3sigma of 4 samples", 9)])
    gain = next(line for line in ds.results(config) if line.startswith("| gain |"))
    assert "| 11 to 19 | 16 | - |" in gain


# doc/model_range.csv as make model-range writes it

RANGE_HEAD = ("# generated\n# kind,corner,freq_hz,amp_a,model_shift_pct,transistor_shift_pct,kept,"
              "floor_low_pct,floor_high_pct,lf_ratio,settings\n")


def range_rows(corners=("typ", "slow", "fast")):
    rows = []
    for c in corners:
        rows += [f"point,{c},1e+07,5e-05,-0.043,-0.0495,1,-0.0508,-0.0495,0.13,g6 t6",
                 f"point,{c},1e+08,5e-05,-0.019,0.0001,0,-0.0032,0.0007,0.39,g6 t6",
                 f"sweep,{c},1e+06,5e-05,47.2,,,,,,",
                 f"envelope,{c},1e+06,1.82e-05,1,,,,,,",
                 f"check,{c},1e+07,0.0001418,1,0.93,1,0.92,0.95,0.28,g6 t6"]
    return rows


def test_model_range_rows(tmp_path):
    path = tmp_path / "model_range.csv"
    path.write_text(RANGE_HEAD + "\n".join(range_rows()) + "\n")
    rows = ds.read_model_range(path)
    assert len(rows) == 15
    point = rows[0]
    assert point["freq_hz"] == 1e7 and point["transistor_shift_pct"] == -0.0495 and point["kept"]
    assert rows[1]["kept"] is False and rows[1]["floor_low_pct"] == -0.0032
    assert rows[2]["transistor_shift_pct"] is None


@pytest.mark.parametrize("body, says", [
    ("\n".join(range_rows(("typ", "slow"))), "no point row at fast"),
    ("\n".join(r for r in range_rows() if not r.startswith("check")), "no check row"),
    ("\n".join(range_rows() + ["point,typ,1e+07,5e-05,-0.04,x,1,,,,"]), "unreadable"),
    ("\n".join(range_rows() + ["point,hot,1e+07,5e-05,-0.04,0,1,,,,"]), "unreadable"),
    ("\n".join(range_rows() + ["point,typ,1e+07"]), "unreadable"),
])
def test_model_range_bad_files_fail(tmp_path, body, says):
    path = tmp_path / "model_range.csv"
    path.write_text(RANGE_HEAD + body + "\n")
    with pytest.raises(ds.Missing, match=says):
        ds.read_model_range(path)


def test_model_range_wrong_header_fails(tmp_path):
    path = tmp_path / "model_range.csv"
    path.write_text("# kind,freq_hz,amp_a,model_shift_pct,transistor_shift_pct\n"
                    + "\n".join(range_rows()) + "\n")
    with pytest.raises(ds.Missing, match="header"):
        ds.read_model_range(path)
    with pytest.raises(ds.Missing, match="make model-range"):
        ds.read_model_range(tmp_path / "absent.csv")
