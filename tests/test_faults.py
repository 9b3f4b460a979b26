import shutil
import subprocess
import tomllib

import pytest

from retab import ROOT

CONFIGURATION = ROOT / "signoff" / "driver.toml"


def planted(path):
    """The faults of a configuration. Each must be a patch, since the project plants its faults only as patches."""
    with open(path, "rb") as stream:
        faults = tomllib.load(stream).get("fault", [])
    for fault in faults:
        if "patch" not in fault:
            raise ValueError(f"{path}: fault {fault.get('name', '(unnamed)')} has no patch")
    return faults


FAULTS = planted(CONFIGURATION)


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


def test_fault_without_patch_is_refused(tmp_path):
    path = tmp_path / "driver.toml"
    path.write_text(CONFIGURATION.read_text() + '\n[[fault]]\nname = "loose"\nbuild = "make layout"\nfails = "drc"\n')
    with pytest.raises(ValueError, match="fault loose has no patch"):
        planted(path)
