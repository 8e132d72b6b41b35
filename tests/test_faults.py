import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_patch_applies_to_the_current_tree(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
