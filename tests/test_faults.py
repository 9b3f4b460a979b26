import tomllib

import pytest

from retab import ROOT

with open(ROOT / "signoff" / "driver.toml", "rb") as stream:
    FAULTS = tomllib.load(stream).get("fault", [])


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_patch_says_it_is_a_deliberate_test_bug(fault):
    first = (ROOT / fault["patch"]).read_text().split("\n")[0]
    assert "deliberate test bug" in first.lower()
