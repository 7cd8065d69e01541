"""Makefile: on a fresh clone with nothing built, every target that simulates builds what its
benches need first: each drawn cell's GDS that a configuration lists, the logic for d_cosim where
a bench runs it, the model where the model bench runs. `make -n --trace` in a clone prints each
target that it would update; a needed one that is missing fails."""

from __future__ import annotations

import re
import shutil
import subprocess
import tomllib

import pytest

from wavegen import ROOT

VVP = "build/rtl/cb_logic.vvp"        # cells/cb_logic.spice's d_cosim sim_args
OSDI = "build/model/cushion_bias.osdi"  # benches/model.py's pre_osdi

# target: the configurations whose layouts its runs need, and whether it runs the logic
# (cal, cal_no_n) or the model bench
TARGETS = {
    "sim": (["cushion_bias"], True, False),
    "cal": (["cushion_bias"], True, False),
    "taps": (["cushion_bias"], False, False),
    "emi": (["cushion_bias"], False, False),
    "emi-paths": (["cushion_bias"], False, False),
    "swing": (["cushion_bias"], False, False),
    "mc": (["cushion_bias"], False, False),
    "review": (["cushion_bias"], False, False),
    "crossings": (["crossings/crossings"], False, False),
    "model-range": (["cushion_bias"], False, True),
    "emi-mechanisms": (["cushion_bias"], False, False),
    "pex": (["cb_nsplit", "cb_psplit", "cb_corr", "cb_refmirror", "cb_cmp", "cb_bias"], False, False),
    "margins": (["cushion_bias"], False, False),
    "layout-png": (["cushion_bias"], False, False),
    "signoff": (["cushion_bias", "cb_nsplit", "cb_psplit", "cb_corr", "cb_refmirror", "cb_cmp",
                 "cb_bias"], True, True),
}


def layouts(config: str) -> set[str]:
    """the layout files that a configuration names (a [library] pattern filled per cell)"""
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    found = {cell["layout"] for cell in data.get("cell", []) if cell.get("layout")}
    pattern = data.get("library", {}).get("layout")
    if pattern:
        found |= {pattern.replace("{cell}", name) for name in data["library"].get("cells", [])}
    return found


def updated(clone, target: str) -> set[str]:
    done = subprocess.run(["make", "-n", "--trace", target], cwd=clone, capture_output=True,
                          text=True)
    assert done.returncode == 0, f"make -n {target} on a fresh clone: {done.stderr[-400:]}"
    return set(re.findall(r"update target '([^']+)'", done.stdout))


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    assert shutil.which("git") and shutil.which("make"), "git and make are needed"
    place = tmp_path_factory.mktemp("clone") / "cushion-bias"
    done = subprocess.run(["git", "clone", "-q", str(ROOT), str(place)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert not (place / "build").exists()
    return place


def test_every_configuration_names_a_layout():
    for config in {c for configs, _, _ in TARGETS.values() for c in configs}:
        assert layouts(config), f"signoff/{config}.toml names no layout"


@pytest.mark.parametrize("target", sorted(TARGETS))
def test_target_builds_what_it_needs(clone, target):
    configs, logic, model = TARGETS[target]
    need = set().union(*(layouts(c) for c in configs))
    need |= {VVP} if logic else set()
    need |= {OSDI} if model else set()
    missing = need - updated(clone, target)
    assert not missing, f"make {target} on a fresh clone does not build {sorted(missing)}"


def test_a_target_that_builds_nothing_is_caught(clone):
    """the check itself: `make datasheet` simulates nothing and builds no layout"""
    assert not layouts("cushion_bias") <= updated(clone, "datasheet")


def test_the_logic_is_built_for_the_calibration(clone):
    assert VVP in updated(clone, "sim")
