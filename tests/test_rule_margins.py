"""rule_margins: LU.b tie distance and wide-metal space on small cells drawn here, in both
orders of drawing; unreadable cells fail."""

from __future__ import annotations

import math
import subprocess
import sys

import klayout.db as kdb
import pytest

from wavegen import ROOT, assert_fails, figures

SCRIPT = ROOT / "layout" / "rule_margins.py"

# GDS layer, datatype
ACTIV, NSD, PSD, NWELL = (1, 0), (7, 0), (14, 0), (31, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)

# a substrate tie somewhere in every cell that is not about ties
FAR_TIE = [(ACTIV, (-200, -200, -198, -198)), (PSD, (-200.2, -200.2, -197.8, -197.8))]


def draw(path, shapes, name="cut"):
    """a GDS with one top cell of boxes: [(layer, (x0, y0, x1, y1) um)], in the order given"""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(ly.layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))
    ly.write(str(path))
    return path


def tie(x0, y0, x1, y1):
    """pSD Activ, pSD 0.2 over it"""
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))]


def nmos(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


def margins(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def cell_figures(tmp_path, shapes, name="cut"):
    got = figures(margins(draw(tmp_path / f"{name}.gds", shapes, name)))
    return {k.split(".", 1)[1]: v for k, v in got.items()}


# LU.b

def test_lub_box_thirty_um_from_tie(tmp_path):
    # the N+ box's far corners are 34 um from the tie's right edge
    got = cell_figures(tmp_path, tie(0, 0, 2, 2) + nmos(32, 0, 36, 2))
    assert got["nplus_areas"] == 1 and got["substrate_ties"] == 1
    assert got["lub_max_um"] == pytest.approx(34.0, abs=0.002)
    assert got["lub_margin_um"] == pytest.approx(-14.0, abs=0.002)


def test_lub_follows_the_tie(tmp_path):
    got = cell_figures(tmp_path, tie(-5, 0, -3, 2) + nmos(32, 0, 36, 2))
    assert got["lub_max_um"] == pytest.approx(39.0, abs=0.002)
    # 10 um up: Euclidean from the tie's corner, not the larger of the two offsets
    got = cell_figures(tmp_path, tie(0, 10, 2, 12) + nmos(32, 0, 36, 2))
    assert got["lub_max_um"] == pytest.approx(math.hypot(34.0, 10.0), abs=0.002)


def test_lub_inside_reach(tmp_path):
    got = cell_figures(tmp_path, tie(0, 0, 2, 2) + nmos(8, 0, 14, 2))
    assert got["lub_max_um"] == pytest.approx(12.0, abs=0.002)
    assert got["lub_margin_um"] == pytest.approx(8.0, abs=0.002)


def test_lub_farthest_point_between_two_ties(tmp_path):
    # ties at both ends of a 30 um N+ bar: its worst point is the middle of its far side
    got = cell_figures(tmp_path, tie(0, 0, 2, 2) + tie(34, 0, 36, 2) + nmos(3, 4, 33, 6))
    assert got["substrate_ties"] == 2
    assert got["lub_max_um"] == pytest.approx(math.hypot(16.0, 4.0), abs=0.002)


@pytest.mark.parametrize("far_first", [False, True])
def test_lub_worst_of_two_areas(tmp_path, far_first):
    near, far = nmos(7, 0, 9, 2), nmos(-15, 0, -13, 2)
    areas = far + near if far_first else near + far
    got = cell_figures(tmp_path, tie(0, 0, 2, 2) + areas)
    assert got["nplus_areas"] == 2
    assert got["lub_max_um"] == pytest.approx(15.0, abs=0.002)


def test_lub_inside_a_guard_ring(tmp_path):
    # a 40 um ring of tie, 2 um wide, round a 20 um N+ square: its centre is 18 um from the ring
    ring = tie(0, 0, 40, 2) + tie(0, 38, 40, 40) + tie(0, 2, 2, 38) + tie(38, 2, 40, 38)
    got = cell_figures(tmp_path, ring + nmos(10, 10, 30, 30))
    assert got["substrate_ties"] == 1
    assert got["lub_max_um"] == pytest.approx(18.0, abs=0.002)


def test_lub_nsd_drawn_is_nplus(tmp_path):
    got = cell_figures(tmp_path, tie(0, 0, 2, 2) + nmos(12, 0, 14, 2)
                       + [(NSD, (11.8, -0.2, 14.2, 2.2))])
    assert got["lub_max_um"] == pytest.approx(12.0, abs=0.002)


def test_lub_activ_without_psd_is_no_tie(tmp_path):
    # plain Activ beside the N+ box is more N+, not a tie
    got = cell_figures(tmp_path, tie(0, 0, 2, 2) + nmos(20, 0, 22, 2) + nmos(24, 0, 26, 2))
    assert got["substrate_ties"] == 1 and got["nplus_areas"] == 2
    assert got["lub_max_um"] == pytest.approx(24.0, abs=0.002)


@pytest.mark.parametrize("well_first", [False, True])
def test_lub_tie_in_nwell_is_no_substrate_tie(tmp_path, well_first):
    # a pSD Activ 2 um from the N+ box but in an NWell (a PMOS) and an N+ Activ in the
    # NWell (a well tie) count neither as tie nor as N+
    well = [(NWELL, (20, -1, 40, 3))] + tie(22, 0, 24, 2) + nmos(30, 0, 32, 2)
    rest = tie(0, 0, 2, 2) + nmos(12, 0, 18, 2)
    got = cell_figures(tmp_path, well + rest if well_first else rest + well)
    assert got["substrate_ties"] == 1 and got["nplus_areas"] == 1
    assert got["lub_max_um"] == pytest.approx(16.0, abs=0.002)


def test_lub_nplus_in_nwell_only(tmp_path):
    got = cell_figures(tmp_path, tie(0, 0, 2, 2) + [(NWELL, (10, -1, 20, 3))]
                       + nmos(12, 0, 14, 2))
    assert got["nplus_areas"] == 0
    assert "lub_max_um" not in got and "lub_margin_um" not in got


def test_lub_nplus_without_any_tie_fails(tmp_path):
    assert_fails(margins(draw(tmp_path / "c.gds", nmos(0, 0, 2, 2))), "no substrate tie")


# wide-metal space

LONG = 20.0


def line(layer, y0, y1, x0=0.0, x1=LONG):
    return [(layer, (x0, y0, x1, y1))]


@pytest.mark.parametrize("pair_first", [False, True])
def test_wide_space_ignores_a_narrow_pair(tmp_path, pair_first):
    # a 1 um line with a 0.2 um line 0.30 beside it; two 0.2 um lines 0.22 apart elsewhere
    wide = line(M2, 0, 1) + line(M2, 1.3, 1.5)
    pair = line(M2, 10, 10.2) + line(M2, 10.42, 10.62)
    got = cell_figures(tmp_path, FAR_TIE + (pair + wide if pair_first else wide + pair))
    assert got["m2_wide_lines"] == 1
    assert got["m2_wide_space_um"] == pytest.approx(0.30, abs=1e-6)
    assert got["m2_wide_margin_um"] == pytest.approx(0.06, abs=1e-6)
    assert got["m2_wide10_lines"] == 0
    for other in ("m1", "m3", "m4", "m5"):
        assert got[f"{other}_wide_lines"] == 0
        assert f"{other}_wide_space_um" not in got


@pytest.mark.parametrize("near_first", [False, True])
def test_wide_space_nearest_of_two_neighbours(tmp_path, near_first):
    near, far = line(M2, -0.45, -0.25), line(M2, 1.4, 1.6)
    neighbours = near + far if near_first else far + near
    got = cell_figures(tmp_path, FAR_TIE + line(M2, 0, 1) + neighbours)
    assert got["m2_wide_space_um"] == pytest.approx(0.25, abs=1e-6)


def test_wide_space_far_neighbour(tmp_path):
    got = cell_figures(tmp_path, FAR_TIE + line(M2, 0, 1) + line(M2, 4.5, 4.7))
    assert got["m2_wide_space_um"] == pytest.approx(3.5, abs=1e-6)
    assert got["m2_wide_margin_um"] == pytest.approx(3.26, abs=1e-6)


@pytest.mark.parametrize("layer, key", [(M1, "m1"), (M3, "m3"), (M5, "m5")])
def test_wide_space_on_its_own_layer(tmp_path, layer, key):
    got = cell_figures(tmp_path, FAR_TIE + line(layer, 0, 1) + line(layer, 1.27, 1.47))
    assert got[f"{key}_wide_space_um"] == pytest.approx(0.27, abs=1e-6)
    assert got["m2_wide_lines"] == 0


def test_width_classes_per_layer(tmp_path):
    # 0.35 um is wide on Metal1 (over 0.3) and not on Metal2 (0.39)
    shapes = line(M1, 0, 0.35) + line(M1, 0.6, 0.8) + line(M2, 0, 0.35) + line(M2, 0.6, 0.8)
    got = cell_figures(tmp_path, FAR_TIE + shapes)
    assert got["m1_wide_lines"] == 1
    assert got["m1_wide_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert got["m1_wide_margin_um"] == pytest.approx(0.03, abs=1e-6)
    assert got["m2_wide_lines"] == 0 and "m2_wide_space_um" not in got


def test_a_line_at_the_class_width_is_not_wide(tmp_path):
    got = cell_figures(tmp_path, FAR_TIE + line(M2, 0, 0.39) + line(M2, 0.6, 0.8)
                       + line(M3, 0, 0.40) + line(M3, 0.6, 0.8))
    assert got["m2_wide_lines"] == 0
    assert got["m3_wide_lines"] == 1
    assert got["m3_wide_space_um"] == pytest.approx(0.20, abs=1e-6)


@pytest.mark.parametrize("short_first", [False, True])
def test_parallel_run_must_exceed_one_um(tmp_path, short_first):
    # a 1.0 um long neighbour at 0.25 does not count; a 1.2 um one at 0.28 does
    short = [(M2, (2, 1.25, 3, 1.45))]
    longer = [(M2, (10, 1.28, 11.2, 1.48))]
    neighbours = short + longer if short_first else longer + short
    got = cell_figures(tmp_path, FAR_TIE + line(M2, 0, 1) + neighbours)
    assert got["m2_wide_space_um"] == pytest.approx(0.28, abs=1e-6)


def test_two_wide_lines(tmp_path):
    got = cell_figures(tmp_path, FAR_TIE + line(M2, 0, 1) + line(M2, 1.3, 2.3))
    assert got["m2_wide_lines"] == 2
    assert got["m2_wide_space_um"] == pytest.approx(0.30, abs=1e-6)


def test_wider_than_ten_um_class(tmp_path):
    # a 12 um line: a neighbour at 0.7 over 15 um of run, one at 0.2 over 5 um
    shapes = [(M3, (0, 0, 20, 12)), (M3, (0, 12.7, 15, 13.0)), (M3, (-0.4, 2, -0.2, 7))]
    got = cell_figures(tmp_path, FAR_TIE + shapes)
    assert got["m3_wide_lines"] == 1 and got["m3_wide10_lines"] == 1
    assert got["m3_wide_space_um"] == pytest.approx(0.20, abs=1e-6)
    assert got["m3_wide10_space_um"] == pytest.approx(0.70, abs=1e-6)
    assert got["m3_wide10_margin_um"] == pytest.approx(0.10, abs=1e-6)


def test_negative_margin_is_printed(tmp_path):
    got = cell_figures(tmp_path, FAR_TIE + line(M2, 0, 1) + line(M2, 1.22, 1.42))
    assert got["m2_wide_margin_um"] == pytest.approx(-0.02, abs=1e-6)


def test_wide_line_alone(tmp_path):
    got = cell_figures(tmp_path, FAR_TIE + line(M4, 0, 1))
    assert got["m4_wide_lines"] == 1
    assert got["m4_wide_neighbours"] == 0
    assert "m4_wide_space_um" not in got and "m4_wide_margin_um" not in got


# several cells, and cells that cannot be read

def test_two_cells_named_by_their_top_cells(tmp_path):
    a = draw(tmp_path / "a.gds", tie(0, 0, 2, 2) + nmos(8, 0, 10, 2), "blk_a")
    b = draw(tmp_path / "b.gds", tie(0, 0, 2, 2) + nmos(20, 0, 22, 2), "blk_b")
    got = figures(margins(b, a))
    assert list(got)[0].startswith("blk_b.")
    assert got["blk_a.lub_max_um"] == pytest.approx(8.0, abs=0.002)
    assert got["blk_b.lub_max_um"] == pytest.approx(20.0, abs=0.002)
    assert got["blk_b.lub_margin_um"] == pytest.approx(0.0, abs=0.002)


def good(tmp_path):
    return draw(tmp_path / "good.gds", tie(0, 0, 2, 2) + nmos(8, 0, 10, 2))


def test_missing_file_fails(tmp_path):
    assert_fails(margins(good(tmp_path), tmp_path / "cb_corr.gds"), "no such file")


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    assert_fails(margins(good(tmp_path), path), "no top cell")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "zero.gds"
    path.write_bytes(b"")
    assert_fails(margins(path), "not a GDS")


def test_garbled_files_fail(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("cb_nsplit\n")
    assert_fails(margins(good(tmp_path), text), "not a GDS")
    whole = draw(tmp_path / "whole.gds", FAR_TIE + nmos(0, 0, 2, 2)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    assert_fails(margins(cut), "unreadable")
    noise = tmp_path / "noise.gds"
    noise.write_bytes(whole[:4] + bytes((i * 37 + 11) % 256 for i in range(600)))
    assert_fails(margins(noise), "unreadable")


def test_no_activ_fails(tmp_path):
    assert_fails(margins(draw(tmp_path / "m.gds", line(M2, 0, 1))), "no shapes on Activ")


def test_two_top_cells_fail(tmp_path):
    ly = kdb.Layout()
    for name in ("a", "b"):
        ly.create_cell(name).shapes(ly.layer(*ACTIV)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    ly.write(str(path))
    assert_fails(margins(path), "more than one top cell")


def test_same_cell_twice_fails(tmp_path):
    path = good(tmp_path)
    assert_fails(margins(path, path), "given twice")


def test_no_file_given_fails():
    assert_fails(margins())
