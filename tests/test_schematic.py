import pytest

from retab import RetabError
from retab import schematic

GOOD = """* two devices
.subckt cell A B VDD VSS
Xn A B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2
Xc A
+ VDD cap_cmim w=8u l=8u
.ends cell
"""


def test_devices_are_read_with_their_sizes():
    circuit = schematic.read(GOOD, "cell", "good.spice")
    assert circuit.ports == ["A", "B", "VDD", "VSS"]
    transistor, capacitor = circuit.devices
    assert (transistor.kind, transistor.nets, transistor.w, transistor.l, transistor.fingers) == ("nmos", ("A", "B", "VSS", "VSS"), 2000, 450, 2)
    assert (capacitor.kind, capacitor.nets, capacitor.w) == ("cmim", ("A", "VDD"), 8000)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(".subckt cell", ".subckt other"), "has no .subckt cell"),
    (GOOD.replace("sg13_hv_nmos", "nokit_nmos"), "cannot draw"),
    (GOOD.replace("w=2u l=0.45u", "l=0.45u"), "lacks its w"),
    (GOOD.replace("w=2u", "w=two"), "no number"),
    (GOOD.replace("w=2u", "w=0.5u"), "fingers of 0.25 um"),
    (GOOD.replace("w=2u", "w=0.58u"), "fingers of 0.29 um"),
    (GOOD.replace("w=2u", "w=2.01u"), "fingers of 1.005 um"),
    (GOOD.replace("Xn A B VSS VSS", "Xn A B VSS"), "has 3 nets"),
    (GOOD.replace("Xn", "Mn"), "no kit device instance"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(RetabError, match=message):
        schematic.read(text, "cell", "bad.spice")


@pytest.mark.parametrize("width, nanometres", [("0.6u", 600), ("2.02u", 2020)], ids=["at-the-minimum", "on-the-grid"])
def test_fingers_at_the_minimum_and_on_the_grid_are_read(width, nanometres):
    transistor = schematic.read(GOOD.replace("w=2u", f"w={width}"), "cell", "good.spice").devices[0]
    assert (transistor.w, transistor.fingers) == (nanometres, 2)
