import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff" / "array8x8.toml").read_text())["fault"]
          if "patch" in fault]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_each_fault_patch_applies_to_the_tree_and_says_it_is_a_test_bug(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(patch)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_patch_that_does_not_apply_is_seen(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text("Deliberate test bug: a hunk whose context is gone.\n\n--- a/Makefile\n+++ b/Makefile\n"
                     "@@ -1,1 +1,1 @@\n-no such line in the Makefile\n+another line\n")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--input", str(patch)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
