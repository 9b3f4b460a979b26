import math
import re

import pytest

from retab import ROOT, RetabError, ngspice

DECK = ROOT / "benches" / "presyn.sp"
STANDIN = ROOT / "tests" / "cases" / "presyn_standin.sp"
SYNAPSE = "Bsynapse VDD SYNAPSE I = standin_i0 * exp((v(VDD) - v(TRACK) - standin_v0) / standin_nut)"

I0, NUT, V0, TAU = 250e-9, 41e-3, 0.6, 1e-6
FIRST, PERIOD, RELEASE = 1e-6, 10e-6, 10e-9


def deck(**parameters):
    text = DECK.read_text()
    text, found = re.subn(r"(?m)^\.include \.\./views/retab_presyn\.spice$", STANDIN.read_text(), text)
    assert found == 1
    text, found = re.subn(r"(?m)^Xsynapse .*$", SYNAPSE, text)
    assert found == 1
    lines = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    return text.replace("\n.control", "\n" + lines + ".control", 1)


def charge(width, offset=0.0, step=0.0, window=PERIOD):
    """Hand value in fC: the exponential from the track release to the next rising edge, less the idle current."""
    scale = I0 * math.exp((offset - step) / NUT)
    idle = I0 * math.exp(-V0 / NUT)
    length = window - width
    return (scale * TAU * (math.exp(-RELEASE / TAU) - math.exp(-length / TAU)) - idle * length) * 1e15


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return ngspice.run(deck(), tmp_path_factory.mktemp("plain"))


def test_charges_match_hand_values(plain):
    for suffix, width in (("", 200e-9), ("_long", 2e-6)):
        assert plain[f"charge_first{suffix}_fc"] == pytest.approx([charge(width)], rel=0.01)
        assert plain[f"charge{suffix}_fc"] == pytest.approx([charge(width)], rel=0.01)


def test_each_figure_is_printed_once_per_run(plain):
    names = ["charge_first_fc", "charge_first_long_fc", "charge_fc", "charge_long_fc", "charge_change_pct", "tau_us",
             "tau_long_us", "vsyn_step_mv", "vsyn_step_long_mv", "static_ua", "settle_first_mv", "settle_train_mv"]
    assert {name: len(plain[name]) for name in names} == {name: 1 for name in names}


def test_static_current_is_the_sum_of_the_supply_currents(plain):
    # Iref, the 5% of the PTAT current that Fleak draws through the stand-in's ILEAK resistor, and the synapse with its
    # gate at VDD, all at 27 C, where the PTAT current is 84 mV across the kit rppd of 807 um by 0.5 um
    ptat = 84e-3 / (260 * 807 / 0.512 + 140)
    hand = (100e-9 + 0.05 * ptat + I0 * math.exp(-V0 / NUT)) * 1e6
    assert plain["static_ua"] == pytest.approx([hand], rel=0.01)


def test_tau_and_step_match_hand_values(plain):
    assert plain["tau_us"] + plain["tau_long_us"] == pytest.approx([TAU * 1e6] * 2, rel=0.01)
    assert plain["vsyn_step_mv"] + plain["vsyn_step_long_mv"] == pytest.approx([0.0, 0.0], abs=0.02)


def test_known_step_is_measured(tmp_path):
    found = ngspice.run(deck(standin_step="0.5m"), tmp_path)
    assert found["vsyn_step_mv"] + found["vsyn_step_long_mv"] == pytest.approx([0.5, 0.5], abs=0.02)
    assert found["charge_fc"] == pytest.approx([charge(200e-9, step=0.5e-3)], rel=0.01)


@pytest.mark.parametrize("first, train", [("1m", "0"), ("0", "1m")])
def test_change_takes_the_worse_pulse(tmp_path, first, train):
    found = ngspice.run(deck(standin_first_short=first, standin_train_short=train), tmp_path)
    expected = (math.exp(1e-3 / NUT) - 1) * 100
    worse, other = ("change_first", "change_train") if first != "0" else ("change_train", "change_first")
    assert found[worse][0] == pytest.approx(expected, rel=0.05)
    assert found[other][0] < 0.2
    assert found["charge_change_pct"] == found[worse]

    # VSYN of the short pulse stands 1 mV below that of the long one in the pulse that was offset
    offset, plain = ("settle_first_mv", "settle_train_mv") if first != "0" else ("settle_train_mv", "settle_first_mv")
    assert found[offset] == pytest.approx([-1.0], abs=0.02)
    assert found[plain] == pytest.approx([0.0], abs=0.02)


def test_ngspice_error_fails(tmp_path):
    text = deck().replace("sg13_hv_pmos", "nokit_hv_pmos")
    text = text.replace("Xptat PTAT_R 0 0 rppd", "Xptat PTAT_R 0 0 nokit_rppd")
    with pytest.raises(RetabError, match="ngspice failed"):
        ngspice.run(text, tmp_path)


def test_garbled_figure_fails():
    with pytest.raises(RetabError, match="charge_fc has no number"):
        ngspice.figures("charge_fc = 3.1e+02\ncharge_fc = garbage\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RetabError, match="PDK_ROOT"):
        ngspice.run(deck(), tmp_path / "run")
