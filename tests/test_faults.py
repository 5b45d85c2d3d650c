# -----------------------------------------------------------------------------
# tests/test_faults.py : the planted faults and their patches
# -----------------------------------------------------------------------------

import subprocess
import tomllib

import pytest

from rolv.sizing import ROOT

FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


def entries():
    with open(ROOT / "signoff" / "rolv.toml", "rb") as handle:
        return tomllib.load(handle).get("fault", [])


def test_every_patch_is_planted_by_one_fault():
    named = [entry["patch"] for entry in entries() if "patch" in entry]
    assert sorted(named) == [str(path.relative_to(ROOT)) for path in PATCHES]


@pytest.mark.parametrize("path", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug_and_applies_to_the_tree(path):
    assert path.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
