import math
import re

import pytest

from retab import ROOT, RetabError, ngspice, spec
from retab.models import common

BENCHES = ROOT / "benches"
STANDIN = ROOT / "tests" / "cases" / "buffer_standin.sp"
SYNAPSE = "Bsynapse VDD SYNAPSE I = 10n * exp((v(VDD) - v(BUF) - 0.1) / 40m)"
BOLTZMANN = 1.380649e-23


def deck(bench, **parameters):
    """A buffer bench with the stand-in in place of the cell and a synapse of known current."""
    text = (BENCHES / f"{bench}.sp").read_text()
    text, found = re.subn(r"(?m)^\.include \.\./views/retab_buffer\.spice$", STANDIN.read_text(), text)
    assert found == 1
    text = re.sub(r"(?m)^Xsynapse .*$", SYNAPSE, text)
    lines = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    return text.replace("\n.control", "\n" + lines + ".control", 1)


def test_noise_is_the_input_resistor(tmp_path):
    found = ngspice.run(deck("noise"), tmp_path)
    hand = math.sqrt(4 * BOLTZMANN * 300.15 * 100e3 * (1e6 - 1e3)) * 1e6
    assert found["input_noise_uvrms"] == pytest.approx([hand], rel=0.01)


@pytest.mark.parametrize("shift", [0.7e-3, -0.7e-3])
def test_offset_is_the_input_shift(tmp_path, shift):
    found = ngspice.run(deck("offset", standin_offset=shift), tmp_path)
    assert found["offset_mv"] == pytest.approx([shift * 1e3], abs=0.005)


def test_static_currents_and_idle_output(tmp_path):
    found = ngspice.run(deck("static", standin_supply="2.2u", standin_boost="10u", standin_offset="-0.7m"), tmp_path)
    bias = 50e-9
    assert found["supply_ua"] == pytest.approx([(2.2e-6 + bias) * 1e6], rel=0.002)
    assert found["boost_supply_ua"] == pytest.approx([(12.2e-6 + bias) * 1e6], rel=0.002)
    assert found["idle_supply_ua"] == pytest.approx(found["supply_ua"], rel=0.002)
    assert found["idle_drop_mv"] == pytest.approx([0.7], abs=0.005)
    assert found["synapse_idle_na"] == pytest.approx([10 * math.exp((0.7e-3 - 0.1) / 40e-3)], rel=0.01)


@pytest.mark.parametrize("slope", [0.4, -0.4])
def test_gm_change_takes_largest_over_least_in_either_order(tmp_path, slope):
    found = ngspice.run(deck("gm", standin_slope=slope), tmp_path)
    ends = (1.0, 1 + 0.6 * slope)
    assert found["gm_change_pct"] == pytest.approx([(max(ends) / min(ends) - 1) * 100], rel=0.01)
    least = 1e-3 * min(ends) / (2 * math.pi * 100e3 * (1e-12 + 1.05e-12))
    assert found["gain_least"] == pytest.approx([least], rel=0.01)


@pytest.mark.parametrize("slope, past", [(0.34, True), (0.33, False)])
def test_gm_change_just_either_side_of_the_row(tmp_path, slope, past):
    found = ngspice.run(deck("gm", standin_slope=slope), tmp_path)
    assert (found["gm_change_pct"][0] > 20) == past


def test_gm_sweep_follows_the_supply_of_its_corner(tmp_path):
    """The gm bench on the committed cell at tt, 27 C with VDD at 3.0 V, the low end of the supply range."""
    text = (BENCHES / "gm.sp").read_text()
    text, found = re.subn(r"(?m)^\.include \.\./views/retab_buffer\.spice$", f".include {ROOT / 'views' / 'retab_buffer.spice'}", text)
    assert found == 1
    found = ngspice.run(common.supply(text, BENCHES / "gm.sp", {"vdd": 3.0}), tmp_path)
    lowest, highest = (3.0 - below for below in spec.load()["benches"]["gm"]["range_below_vdd_v"])
    assert found["vsyn_highest"] == pytest.approx([highest], abs=1e-6) and highest == pytest.approx(2.8)
    assert found["vsyn_lowest"] == pytest.approx([lowest], abs=1e-6)


def test_bench_without_the_cell_fails(tmp_path):
    text = re.sub(r"(?m)^\.include \.\./views/retab_buffer\.spice$", "", (BENCHES / "offset.sp").read_text())
    with pytest.raises(RetabError, match="ngspice failed"):
        ngspice.run(text, tmp_path)
