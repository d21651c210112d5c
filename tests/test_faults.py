import shutil
import subprocess
import tomllib

import pytest

from arquet import ROOT

CONFIGURATION = ROOT / "signoff" / "arquet.toml"
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def faults():
    entries = tomllib.loads(CONFIGURATION.read_text()).get("fault", [])
    if not entries:
        pytest.fail(f"{CONFIGURATION} has no [[fault]] entry")
    return entries


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault["name"])
def test_fault_entry_names_a_patch_of_its_own(fault):
    patch = ROOT / fault["patch"]
    assert patch in PATCHES, patch
    assert patch.stem == fault["name"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_says_what_it_is_and_applies(patch):
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug:")
    program = shutil.which("patch")
    if program is None:
        pytest.fail("patch is not on PATH")
    result = subprocess.run([program, "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
