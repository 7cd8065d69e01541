"""Net capacitance from a netlist: known sums; bad netlists must fail."""

import pytest

from wavegen import assert_fails, figures, run_cli

NETLIST = """* two cells
.subckt other node vss
C1 node vss 1e-12
.ends other
.subckt cmp node vs vdd vss
X1 vs vss cap_cmim l=6.5u w=6.5u
X2 node vss cap_cmim
+ l=6u w=6u
Cw0 node vss 2.0e-15
Cw1 node vs 0.5f $ between the two inputs
Cw2 vs vdd 3e-16
C3 node node 1e-15
M1 x node p vss sg13_lv_nmos w=3u l=1u
.ends cmp
"""


def test_sums(tmp_path):
    path = tmp_path / "cmp.spice"
    path.write_text(NETLIST)
    out = figures(run_cli("netcap", path, "--cell", "cmp", "--net", "node", "--net", "vs"))
    assert out["node_wire_ff"] == pytest.approx(2.5)
    assert out["node_mim_ff"] == pytest.approx(1.5 * 36 + 0.04 * 24)
    assert out["node_ff"] == pytest.approx(2.5 + 54.96)
    assert out["vs_wire_ff"] == pytest.approx(0.8)
    assert out["vs_mim_ff"] == pytest.approx(1.5 * 42.25 + 0.04 * 26)


@pytest.mark.parametrize("text, reason", [
    (NETLIST.replace(".ends cmp\n", ""), "no complete subcircuit"),
    (NETLIST.replace("0.5f", "half"), "not a number"),
    (NETLIST.replace("+ l=6u w=6u", "+ l=6u"), "without w and l"),
])
def test_bad_netlists(tmp_path, text, reason):
    path = tmp_path / "cmp.spice"
    path.write_text(text)
    assert_fails(run_cli("netcap", path, "--cell", "cmp", "--net", "node"), reason)


def test_net_with_nothing(tmp_path):
    path = tmp_path / "cmp.spice"
    path.write_text(NETLIST)
    assert_fails(run_cli("netcap", path, "--cell", "cmp", "--net", "p"), "no capacitance on p")


def test_missing_file(tmp_path):
    assert_fails(run_cli("netcap", tmp_path / "none.spice", "--cell", "cmp", "--net", "node"),
                 "none.spice")
