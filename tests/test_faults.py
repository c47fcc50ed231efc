import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = [fault for fault in tomllib.loads((ROOT / "signoff/sram6t.toml").read_text())["fault"] if "patch" in fault]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_applies_to_the_tree(fault):
    # A patch that no longer applies makes signoff report an error, which the pending list would hide.
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    # A hunk that lands at an offset or with fuzz names lines that have moved.
    assert not re.search(r"offset|fuzz", done.stdout), done.stdout
