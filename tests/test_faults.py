"""Planted fault patches apply to the tree"""

import glob
import os
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_patch_applies(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-d", ROOT, "-i", patch],
                            capture_output=True, text=True)
    print(f"faults test: {os.path.basename(patch)}: {result.stdout.strip() or 'applies'}")
    assert result.returncode == 0, result.stdout + result.stderr
