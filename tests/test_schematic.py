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
    (GOOD.replace("Xn A B VSS VSS", "Xn A B VSS"), "has 3 nets"),
    (GOOD.replace("Xn", "Mn"), "no kit device instance"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(RetabError, match=message):
        schematic.read(text, "cell", "bad.spice")
