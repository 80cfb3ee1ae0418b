# -----------------------------------------------------------------------------
# test_faults.py
# Planted fault patches apply to a clean copy
# -----------------------------------------------------------------------------
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "wearout_ci.toml"


def fault_patches():
    with CONFIG.open("rb") as stream:
        faults = tomllib.load(stream).get("fault", [])
    return sorted({fault["patch"] for fault in faults if "patch" in fault})


def test_new_fault_is_listed():
    assert "tests/faults/wrong_bti_device.patch" in fault_patches()


@pytest.mark.parametrize("name", fault_patches())
def test_patch_applies_to_a_clean_copy(name, tmp_path):
    patch = ROOT / name
    text = patch.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug:")

    # only the files that the patch names are copied
    targets = re.findall(r"^--- a/(\S+)", text, re.MULTILINE)
    assert targets, f"{name} names no file"
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)

    tool = shutil.which("patch")
    assert tool, "patch is not on PATH"
    run = subprocess.run([tool, "-p1", "--dry-run", "-d", str(tmp_path), "-i", str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
