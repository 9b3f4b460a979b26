import cmath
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


def loop_gain(frequency, gm, load, pole):
    """The stand-in's loop gain at 1 pF with a second pole, into 0.1 pF or behind 200 ohm into 1.05 pF."""
    s = 2j * math.pi * frequency
    admittance = s * 1.1e-12 if load == "light" else s * 1e-12 + s * 1.05e-12 / (1 + s * 200 * 1.05e-12)
    return gm / (1 + 1j * frequency / pole) / admittance


def crossing(gm, load, pole):
    """(phase margin in degrees, unity-gain frequency in MHz) of loop_gain, by bisection in log frequency."""
    low, high = 0.0, 9.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(loop_gain(10 ** middle, gm, load, pole)) > 1 else (low, middle)
    frequency = 10 ** low
    return 180 + math.degrees(cmath.phase(loop_gain(frequency, gm, load, pole))), frequency / 1e6


def test_loop_margins_and_crossings_of_two_poles(tmp_path):
    # The gm is doubled while IN is high, so that each figure shows whether it was taken at its setting.
    found = ngspice.run(deck("buffer_loop", standin_gm="50u", standin_pulse=2, standin_pole="10meg"), tmp_path)
    for name, load, gm in (("light", "light", 100e-6), ("full", "full", 50e-6),
                           ("light_quiescent", "light", 50e-6), ("full_pulse", "full", 100e-6)):
        margin, unity = crossing(gm, load, 10e6)
        assert found[f"phase_margin_{name}_deg"] == pytest.approx([margin], abs=2)
        assert found[f"unity_gain_{name}_mhz"] == pytest.approx([unity], rel=0.05)


def test_step_time_constant_and_settling_error(tmp_path):
    found = ngspice.run(deck("step", standin_gm="50u", standin_c="1.4p"), tmp_path)
    tau, ramp, drop = 1.5e-12 / 50e-6, 20e-9, 0.7
    behind = drop / ramp * tau * (1 - math.exp(-ramp / tau))
    assert found["time_constant_ns"] == pytest.approx([tau * 1e9], rel=0.01)
    assert found["settling_error_mv"] == pytest.approx([behind * math.exp(-(180e-9 - ramp) / tau) * 1e3], rel=0.01)
    assert found["settling_error_mv"][0] > 0
    assert found["slew_ns"] == pytest.approx([(ramp + tau * math.log(behind / (0.1 * drop))) * 1e9], rel=0.01)


def test_step_that_never_settles_fails(tmp_path):
    with pytest.raises(RetabError, match="ngspice failed"):
        ngspice.run(deck("step", standin_gm="0.5u"), tmp_path)


def test_hold_step_of_a_known_charge(tmp_path):
    """The stand-in takes 40 aF * VDD off VSYN after the hold gate opens, on top of the kit hold gate's own step. The
    hold gate and its dummy add a few fF to the 0.17 pF of VSYN."""
    plain = ngspice.run(deck("hold"), tmp_path / "plain")
    kicked = ngspice.run(deck("hold", standin_kick="40a"), tmp_path / "kicked")
    hand = -40e-18 * 3.3 / (0.17e-12 + 40e-18) * 1e3
    assert kicked["vsyn_step_mv"][0] - plain["vsyn_step_mv"][0] == pytest.approx(hand, rel=0.03)
    assert len(kicked["vsyn_step_early_mv"]) == 1


@pytest.mark.parametrize("past, headroom", [(0.5e-3, 0.2), (-0.5e-3, 0.195)])
def test_swing_headroom_just_either_side_of_10_mv(tmp_path, past, headroom):
    # Past a clamp level the stand-in's output stays behind VSYN by the distance to the level over 1.001, so each
    # level is set for an error of 10 mV + past with VSYN 0.2 V from its rail.
    error = (10e-3 + past) * 1.001
    found = ngspice.run(deck("swing", standin_floor=0.2 + error, standin_ceiling=3.1 - error), tmp_path)
    assert found["low_headroom_v"] == pytest.approx([headroom], abs=1e-9)
    assert found["high_headroom_v"] == pytest.approx([headroom], abs=1e-9)


def test_swing_to_both_rails_has_no_headroom(tmp_path):
    found = ngspice.run(deck("swing"), tmp_path)
    assert found["low_headroom_v"] == found["high_headroom_v"] == [0]


@pytest.mark.parametrize("bench", ["offset", "buffer_loop", "step", "hold", "swing"])
def test_bench_without_the_cell_fails(tmp_path, bench):
    text = re.sub(r"(?m)^\.include \.\./views/retab_buffer\.spice$", "", (BENCHES / f"{bench}.sp").read_text())
    with pytest.raises(RetabError, match="ngspice failed"):
        ngspice.run(text, tmp_path)
