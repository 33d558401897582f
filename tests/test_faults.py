import shutil
import subprocess
from pathlib import Path

import pytest

from umber_ring import ROOT

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 5


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.name)
def test_each_planted_fault_applies_and_says_so(patch):
    assert patch.read_text().startswith("This is a deliberate test bug"), patch.name
    exe = shutil.which("patch")
    assert exe, "patch is not on PATH"
    out = subprocess.run([exe, "-p1", "--dry-run", "-F0", "-d", str(ROOT), "-i", str(patch)],
                         capture_output=True, text=True, timeout=60)
    assert out.returncode == 0 and "FAILED" not in out.stdout, out.stdout + out.stderr


def test_a_patch_against_moved_code_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("This is a deliberate test bug, not a fix.\n\n--- a/umber_ring/liberty.py\n"
                     "+++ b/umber_ring/liberty.py\n@@ -1,1 +1,1 @@\n-no such line\n+another\n")
    out = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-d", str(ROOT), "-i", str(stale)],
                         capture_output=True, text=True, timeout=60)
    assert out.returncode != 0
