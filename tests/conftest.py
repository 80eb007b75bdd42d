"""Raw files for the tests, made by ngspice"""

import shutil
import subprocess
from pathlib import Path

import pytest


CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def raws(tmp_path_factory):
    """A folder holding the raw files that the decks in tests/cases write."""
    folder = tmp_path_factory.mktemp("raws")

    # run each deck where it will write its raw files
    for deck in ("rc.cir", "step_rc.cir"):
        shutil.copy(CASES / deck, folder)
        print(f"making the raw files of {deck}")
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck}:\n{done.stdout}\n{done.stderr}")

    # cut one file short, as a crashed run leaves it
    (folder / "step_truncated.raw").write_bytes((folder / "step.raw").read_bytes()[:4096])
    return folder
