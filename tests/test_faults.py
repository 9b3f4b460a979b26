import shutil
import subprocess
import tomllib

import pytest

from retab import ROOT

with open(ROOT / "signoff" / "driver.toml", "rb") as stream:
    FAULTS = [fault for fault in tomllib.load(stream).get("fault", []) if "patch" in fault]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_it_is_deliberate_and_applies(fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert "deliberate test bug" in patch.read_text().split("\n")[0].lower()
    touched = [line.split()[1].removeprefix("b/") for line in patch.read_text().split("\n") if line.startswith("+++ ")]
    for name in touched:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
