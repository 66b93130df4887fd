# ---------------------------------------------------------------------------
# test_make.py  entry points plan the drawn core from a clean tree
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAW = "layout/surslice_core.tcl"

# every target that simulates the drawn core, with the step that runs it
RUNS = {
    "typical": "signoff sim",
    "cal": "signoff sim",
    "model": "signoff sim",
    "sweep": "signoff sim",
    "crossings": "signoff sim",
    "layout": "signoff run",
    "window": "signoff sim",
    "power": "signoff sim",
}


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    tree = tmp_path_factory.mktemp("clean") / "surslice"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    return tree


def plan(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


@pytest.mark.parametrize("target", sorted(RUNS))
def test_core_is_drawn_before_it_is_simulated(clean_tree, target):
    lines = plan(clean_tree, target)
    draws = [number for number, line in enumerate(lines) if DRAW in line and "magic" in line]
    runs = [number for number, line in enumerate(lines) if RUNS[target] in line]
    assert draws, f"make {target} does not draw the core"
    assert runs, f"make {target} runs no simulation"
    assert draws[0] < runs[0]


def test_fall_runs_without_the_core(clean_tree):
    lines = plan(clean_tree, "fall")
    assert any("benches/fall.toml" in line for line in lines)
    assert not any(DRAW in line for line in lines)


def test_a_drawn_core_is_not_drawn_again(clean_tree):
    gds = clean_tree / "build" / "layout" / "surslice_core.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("")
    try:
        assert not any(DRAW in line for line in plan(clean_tree, "typical"))
        assert any(DRAW in line for line in plan(clean_tree, "gds"))
    finally:
        shutil.rmtree(clean_tree / "build")
