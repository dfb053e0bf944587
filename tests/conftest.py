import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def _ngspice():
    found = shutil.which("ngspice")
    if found is None and Path("/usr/bin/ngspice").exists():
        found = "/usr/bin/ngspice"
    if found is None:
        pytest.fail("ngspice is not installed, and the raw file tests need it")
    return found


def _run(folder, deck, *options):
    result = subprocess.run([_ngspice(), "-b", *options, str(CASES / deck)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


@pytest.fixture(scope="session")
def raw_dir(tmp_path_factory):
    """Folder holding the raw files written by the decks in tests/cases."""
    folder = tmp_path_factory.mktemp("raw")
    _run(folder, "edges.sp")
    _run(folder, "ramp_batch.sp", "-r", "ramp_batch.raw")
    for name in ("edges_binary", "edges_ascii", "edges_two_plots", "edges_two_plots_ascii",
                 "ramp_batch"):
        if not (folder / f"{name}.raw").is_file():
            pytest.fail(f"ngspice wrote no {name}.raw")
    return folder
