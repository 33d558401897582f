import shutil
import subprocess
from pathlib import Path

import pytest

from umber_ring import ROOT, faults

PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert len(PATCHES) >= 7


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


def test_every_configuration_lists_the_fixed_list():
    assert faults.problems(ROOT / "signoff") == []


def test_a_configuration_missing_one_fault_fails(cases):
    assert faults.problems(cases / "faults_missing", patches=ROOT / "tests" / "faults") == \
        ["hd-plain: held_charge (capcheck) is not listed"]


def test_a_fault_naming_no_patch_fails(cases, tmp_path):
    found = faults.problems(cases / "faults_no_patch", patches=ROOT / "tests" / "faults")
    assert "hd-plain: no_such_fault is listed but not in the fixed list" in found
    assert "hd-plain: no_such_fault names a patch that does not exist" in found
    listed = faults.FAULTS + (faults.Fault("no_such_fault", ("hd-plain",), "arcs"),)
    found = faults.problems(cases / "faults_no_patch", listed, ROOT / "tests" / "faults")
    assert found[0].startswith("no_such_fault: no ") and "hd-plain: no_such_fault names a patch that does not exist" in found


def test_a_fault_run_on_another_configuration_s_build_fails(cases):
    found = faults.problems(cases / "faults_other_lib", patches=ROOT / "tests" / "faults")
    assert found == ["tests/cases/faults_other_lib/hd-plain.toml: swap_cap_edges: command sets LIBS=hdll, not this "
                     "configuration's hd".replace("tests/", str(ROOT / "tests") + "/", 1)]


def test_a_configuration_the_list_does_not_name_fails(tmp_path):
    (tmp_path / "nokit-plain.toml").write_text('include = "signoff/nokit-plain.limits.toml"\n')
    (tmp_path / "nokit-plain.limits.toml").write_text("")
    assert faults.problems(tmp_path) == ["nokit-plain: a configuration that the fixed list of faults does not name"]
    assert faults.problems(tmp_path / "none") == [f"{tmp_path / 'none'}: no configuration"]
