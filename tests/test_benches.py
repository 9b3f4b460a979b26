import re

import pytest

from retab import ROOT, spec

BENCHES = sorted((ROOT / "benches").glob("*.sp"))
NUMBER = re.compile(r"(?<![\w.])(\d+(\.\d*)?(?:[eE][-+]?\d+)?)([vV]?)(?![\w.])")


def conditions():
    """({supplies}, {temperatures}) of the corners and the operating ranges of spec/driver.yaml, the latter unsigned."""
    table = spec.load()
    supplies = {corner["vdd"] for corner in table["corners"]} | set(table["ranges"]["vdd_v"])
    temperatures = {corner["temp"] for corner in table["corners"]} | set(table["ranges"]["temp_c"])
    return supplies, {abs(value) for value in temperatures}


def named_conditions(deck, found=None):
    """The numbers of a deck's control script, outside its comments, that equal a supply or a temperature. A supply
    is taken only where it is written with a point or a volt suffix, so that a count of 3 is not one."""
    supplies, temperatures = found or conditions()
    control = re.findall(r"(?ms)^\.control$(.*?)^\.endc$", deck)
    if len(control) != 1:
        raise ValueError(f"the deck has {len(control)} control scripts, not one")
    lines = [line for line in control[0].split("\n") if not line.lstrip().startswith("*")]
    return [word for line in lines for word, point, volts in NUMBER.findall(line)
            if float(word) in temperatures or (float(word) in supplies and (point or volts))]


def test_conditions_are_the_supplies_and_temperatures_of_the_corners():
    assert conditions() == ({3.0, 3.3, 3.6}, {40, 27, 85})


@pytest.mark.parametrize("line, named", [("let level = 3.3 - 0.8 + 0.1 * index", ["3.3"]),
                                         ("alter Vdd dc=3.6v", ["3.6"]), ("alter Vdd dc=3v", ["3"]),
                                         ("set temp = -40", ["40"]), ("option temp=27", ["27"]),
                                         ("let level = vdd - 0.8 + 0.1 * index", []), ("tran 0.5n 21u 0 2n", []),
                                         ("let first = 1e-6 + 3.3e-9", []), ("let gains = vector(3)", []),
                                         ("* from 1 us to 3.3 us, over 40 ns", [])])
def test_named_conditions_are_found(line, named):
    assert named_conditions(f".control\n{line}\n.endc\n") == named


def test_deck_without_a_control_script_fails():
    with pytest.raises(ValueError, match="0 control scripts"):
        named_conditions("Vdd VDD 0 3.3\n")


@pytest.mark.parametrize("path", BENCHES, ids=lambda path: path.name)
def test_no_control_script_names_a_supply_or_temperature(path):
    assert named_conditions(path.read_text()) == []
