"""The README's make commands, dry-run in a copy of the tracked files with no build folder."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def readme_targets():
    return sorted(set(re.findall(r"(?m)(?:`|^    )make ([a-z][-a-z]*)", (ROOT / "README.md").read_text())))


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The tracked files as a new clone has them, without build/ or anything a run left."""
    if shutil.which("git") is None or shutil.which("make") is None:
        pytest.fail("git and make are needed to copy the tree and dry-run its targets")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    folder = tmp_path_factory.mktemp("clone")
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, folder / name)
    return folder


def dry_run(folder, target):
    done = subprocess.run(["make", "-n", target], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"make -n {target} fails in a fresh tree:\n{done.stderr[-1500:]}")
    return done.stdout


def test_readme_names_make_targets():
    assert {"check", "sim", "test", "plots"} <= set(readme_targets())


@pytest.mark.parametrize("target", readme_targets())
def test_target_exists(fresh, target):
    dry_run(fresh, target)


def test_sim_draws_the_column_first(fresh):
    # The macro bench reads the extracted column, so the layout must be built before signoff runs.
    lines = dry_run(fresh, "sim").splitlines()
    drawn = next((number for number, line in enumerate(lines) if "layout/rw_column.py" in line), None)
    simulated = next((number for number, line in enumerate(lines) if line.startswith("signoff sim")), None)
    assert drawn is not None and simulated is not None and drawn < simulated
