import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def faults():
    with open(ROOT / "signoff" / "poplin.toml", "rb") as handle:
        return tomllib.load(handle)["fault"]


def test_every_patch_is_a_listed_fault():
    listed = sorted(ROOT / entry["patch"] for entry in faults())
    assert listed == PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug: ")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_a_clean_copy(patch, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "poplin", copy / "poplin", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def test_swap_fault_names_its_pin_and_corner():
    entry = next(entry for entry in faults() if entry.get("name") == "swapped_capacitance")
    assert entry["says"] == "FAIL scalar XOR2xp5_ASAP7_75t_R/ss/B/rise"
    assert "ONLY=scalar" in entry["command"]
