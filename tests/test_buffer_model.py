import math
import re
from pathlib import Path

import pytest
import yaml

from conftest import run_model
from retab import ROOT, RetabError, cli, sizing, spec, tables
from retab.models import buffer, common

MODEL = "buffer"
NOISE_CORNERS = ("tt_27", "tt_85")
# The loop and step benches run at tt_27 only, once each, to keep the cost of CI small.
LOOP_CORNERS = ("tt_27",)
STATIC = ROOT / "benches" / "static.sp"
TT_27 = next(corner for corner in spec.load()["corners"] if corner["name"] == "tt_27")

# Tolerances on sim/hand for each kind of figure, tight enough to catch a factor of 2 or a swapped branch.
PARTS = {"static_ua": 0.05, "boosted_ua": 0.05, "quiescent_ua": 0.05, "extension_ns": 0.10}
PARTS |= {f"node_{name}": 0.02 for name in buffer.NODES}
PARTS |= {f"id_{name}": 0.10 for name in buffer.DEVICES}
PARTS |= {f"gm_{name}": 0.15 for name in buffer.DEVICES}

# Misses of the operating-point model, each with the figures of the run that found it (doc/models.rst).
LISTED_MISSES = {
    ("id_class_p", "tt_m40"): "hand 9.784 nA against 7.457 nA simulated",
    ("id_class_p", "ss_m40"): "hand 10.21 nA against 8.717 nA simulated",
    ("id_class_p", "ff_27"): "hand 36.62 nA against 32.43 nA simulated",
    ("gm_class_p", "tt_m40"): "hand 0.3426 uS against 0.2657 uS simulated",
    ("gm_class_p", "ff_m40"): "hand 0.2972 uS against 0.2374 uS simulated",
}


@pytest.fixture(scope="module")
def found(model_tables, tmp_path_factory, request):
    return run_model(buffer, request, model_tables, tmp_path_factory, loop_corners=LOOP_CORNERS)


@pytest.mark.parametrize("name", NOISE_CORNERS)
def test_noise_model_agrees_with_noise_analysis(found, name):
    ratio, agrees = buffer.agreement(found["hand"][name]["noise_total"], found["simulated"][name]["noise_total"])
    assert agrees, f"simulated noise is {ratio:.3f} of the model"


# The class-AB term weighs the noise of the floating pair by the difference of the output devices' gm over their sum,
# which the output devices of 12/1 and 6/1 um leave small and the model overstates (doc/models.rst).
NOISE_MISSES = {"noise_class-AB control": "hand 4.562 uVrms against 2.322 uVrms simulated at tt_27"}


@pytest.mark.parametrize("key", [pytest.param(key, marks=[pytest.mark.xfail(reason=f"listed miss: {NOISE_MISSES[key]}", strict=True)]
                                              if key in NOISE_MISSES else [])
                                 for key in (*(f"noise_{group}" for group in buffer.NOISE_GROUPS), "noise_flicker")])
def test_each_noise_group_agrees_at_tt_27(found, key):
    ratio, agrees = buffer.agreement(found["hand"]["tt_27"][key], found["simulated"]["tt_27"][key])
    assert agrees, f"simulated {key} is {ratio:.3f} of the model"


@pytest.mark.parametrize("hand, simulated, agrees", [
    (100.0, 149.0, True), (100.0, 151.0, False), (149.0, 100.0, True), (151.0, 100.0, False),
])
def test_agreement_is_held_to_a_factor_of_one_and_a_half_either_way(hand, simulated, agrees):
    assert buffer.agreement(hand, simulated)[1] is agrees


@pytest.mark.parametrize("hand, simulated", [(0.0, 90.0), (90.0, -1.0), (math.nan, 90.0)])
def test_agreement_of_a_value_that_is_not_positive_fails(hand, simulated):
    with pytest.raises(RetabError, match="cannot be compared"):
        buffer.agreement(hand, simulated)


@pytest.mark.corners(keys=sorted(PARTS))
def test_each_figure_agrees(found, key, name):
    ratio = found["simulated"][name][key] / found["hand"][name][key]
    assert ratio == pytest.approx(1.0, abs=PARTS[key])


def test_offset_model_agrees_with_mismatch_runs(found):
    ratio, agrees = buffer.agreement(found["offset"]["hand"]["total"], found["offset"]["sigma"])
    assert agrees and len(found["offset"]["samples"]) == buffer.OFFSET_SAMPLES


def test_offset_of_the_pair_matches_pelgrom_by_hand(found):
    size = sizing.load()["buffer"]["input_nmos"]
    hand = math.sqrt(2) * 7.0 / math.sqrt(size["w"] * size["l"])
    assert found["offset"]["hand"]["pair"] == pytest.approx(hand, rel=0.01)


# The kit's Pelgrom constants of doc/models.rst, 4.5 mV*um and 0.4%*um for the PMOS fold sources and 7 mV*um and
# 0.5%*um for the NMOS fold sinks, with each device's gm and current from the simulated operating point at tt_27.
def test_offset_of_the_loads_matches_pelgrom_by_hand(found):
    size, simulated = sizing.load()["buffer"], found["simulated"]["tt_27"]

    def term(entry, device, threshold, factor):
        spread = math.hypot(threshold * simulated[f"gm_{device}"], factor * simulated[f"id_{device}"])
        return math.sqrt(2) * spread / math.sqrt(size[entry]["w"] * size[entry]["l"]) / simulated["gm_input_n_signal"]

    hand = math.hypot(term("fold_source", "fold_source_output", 4.5, 0.004), term("fold_sink", "fold_sink_output", 7.0, 0.005))
    assert found["offset"]["hand"]["loads"] == pytest.approx(hand, rel=0.10)


def test_committed_sizing_holds_the_bounds(found):
    assert found["bounds"] == []


@pytest.mark.parametrize("loads, broken", [(0.401, True), (0.399, False)])
def test_load_offset_just_either_side_of_its_bound(loads, broken):
    terms = {"loads": loads}
    assert bool(buffer.bounds(sizing.load(), terms)) is broken


@pytest.mark.parametrize("width, broken", [(59.8, True), (60.0, False)])
def test_input_area_just_either_side_of_its_bound(tmp_path, width, broken):
    data = yaml.safe_load(sizing.SIZING.read_text())
    data["buffer_input"]["w"] = width
    path = tmp_path / "driver.yaml"
    path.write_text(yaml.safe_dump(data))
    assert bool(buffer.bounds(sizing.load(path), {"loads": 0.3})) is broken


@pytest.mark.parametrize("case", buffer.CASES)
def test_loop_model_agrees_with_the_loop_bench_at_tt_27(found, case):
    keys = (f"phase_margin_{case}_deg", f"unity_gain_{case}_mhz")
    hand, simulated = (tuple(found[kind]["tt_27"][key] for key in keys) for kind in ("hand", "simulated"))
    difference, margin, ratio, unity = buffer.loop_agreement(hand, simulated)
    assert margin, f"the simulated phase margin is {difference:+.1f} degrees from the model's {hand[0]:.1f}"
    assert unity, f"the simulated unity-gain frequency is {ratio:.3f} of the model's {hand[1]:.3f} MHz"


def test_tau_cl_agrees_with_the_loop_bench_with_the_track_at_tt_27(found):
    hand, simulated = found["hand"]["tt_27"], found["simulated"]["tt_27"]
    assert hand["tau_cl_ns"] == pytest.approx(1e3 / (2 * math.pi * hand["unity_gain_full_mhz"]), rel=1e-9)
    assert simulated["tau_cl_ns"] == pytest.approx(1e3 / (2 * math.pi * simulated["unity_gain_full_mhz"]), rel=1e-9)
    ratio, agrees = buffer.agreement(hand["tau_cl_ns"], simulated["tau_cl_ns"], buffer.UNITY_FACTOR)
    assert agrees, f"the simulated tau_cl is {ratio:.3f} of the model"


@pytest.mark.parametrize("key", ["slew_ns", "time_constant_ns"])
def test_step_agrees_with_the_step_bench_at_tt_27(found, key):
    ratio, agrees = buffer.agreement(found["hand"]["tt_27"][key], found["simulated"]["tt_27"][key], buffer.UNITY_FACTOR)
    assert agrees, f"the simulated {key} is {ratio:.3f} of the model"


def test_loop_figures_are_left_out_where_the_loop_bench_is_not_run(found):
    for name in found["corners"]:
        assert ("settle_ns" in found["simulated"][name]) is (name in LOOP_CORNERS)
        assert found["hand"][name]["settle_ns"] > found["hand"][name]["slew_ns"] > 0


# Each case is 10.1 degrees or 1.51 times apart, or just inside, with the hand and simulated values either way round.
@pytest.mark.parametrize("hand, simulated, margin, unity", [
    ((50.0, 2.0), (60.1, 2.0), False, True), ((60.1, 2.0), (50.0, 2.0), False, True),
    ((50.0, 2.0), (39.9, 2.0), False, True), ((39.9, 2.0), (50.0, 2.0), False, True),
    ((50.0, 2.0), (50.0, 3.02), True, False), ((50.0, 3.02), (50.0, 2.0), True, False),
    ((50.0, 2.0), (50.0, 2.0 / 1.51), True, False), ((50.0, 2.0 / 1.51), (50.0, 2.0), True, False),
    ((50.0, 2.0), (59.9, 2.98), True, True), ((59.9, 2.98), (50.0, 2.0), True, True),
    ((50.0, 2.0), (40.1, 2.0 / 1.49), True, True),
])
def test_loop_agreement_is_held_to_ten_degrees_and_one_and_a_half(hand, simulated, margin, unity):
    found = buffer.loop_agreement(hand, simulated)
    assert found[1::2] == (margin, unity)
    assert found[0] == pytest.approx(simulated[0] - hand[0]) and found[2] == pytest.approx(simulated[1] / hand[1])


@pytest.mark.parametrize("hand, simulated", [
    ((math.nan, 2.0), (50.0, 2.0)), ((50.0, 2.0), (50.0, math.nan)), ((50.0, math.inf), (50.0, 2.0)),
    ((-5.0, 2.0), (50.0, 2.0)), ((50.0, 2.0), (50.0, -2.0)), ((0.0, 2.0), (50.0, 2.0)), ((50.0, 2.0), (50.0, 0.0)),
])
def test_loop_agreement_of_a_garbled_value_fails(hand, simulated):
    with pytest.raises(RetabError, match="cannot be compared"):
        buffer.loop_agreement(hand, simulated)


def test_loop_agreement_of_a_missing_value_fails():
    with pytest.raises(RetabError, match="each a phase margin and a unity-gain frequency"):
        buffer.loop_agreement((50.0,), (50.0, 2.0))


# A one-pole loop gm / (s Cc) crosses unity at gm / (2 pi Cc), 1.59 MHz, with 90 degrees of margin. Each case below
# puts one more pole or zero where its effect has a closed form.
GM, CC = 10e-6, 1e-12
OMEGA = GM / CC


@pytest.mark.parametrize("zero, mirror, output, omega, margin", [
    (math.inf, math.inf, math.inf, OMEGA, 90.0),
    # a pole at sqrt(1/2) of the one-pole crossing is the crossing, with 45 degrees of lag
    (math.inf, math.inf, OMEGA / math.sqrt(2), OMEGA / math.sqrt(2), 45.0),
    # a right-half-plane zero lags like a pole; at sqrt(2) of the crossing it is the crossing
    (OMEGA * math.sqrt(2), math.inf, math.inf, OMEGA * math.sqrt(2), 45.0),
    # far above a slow mirror only half of the signal remains
    (math.inf, OMEGA * 1e-6, math.inf, OMEGA / 2, 90.0),
    # at the mirror pole |1 + M| / 2 = sqrt(5 / 8), and its lag is 45 degrees less atan(1/2)
    (math.inf, OMEGA * math.sqrt(5 / 8), math.inf, OMEGA * math.sqrt(5 / 8), 90 - 45 + math.degrees(math.atan(0.5))),
])
def test_loop_gain_crossing_by_hand(zero, mirror, output, omega, margin):
    frequency, found = buffer.unity_gain(GM, CC, zero, mirror, output)
    assert frequency == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert found == pytest.approx(margin, abs=1e-3)


def test_loop_gain_that_never_crosses_unity_fails():
    with pytest.raises(RetabError, match="does not fall through 1"):
        buffer.unity_gain(GM, 1e-20, math.inf, math.inf, math.inf)


# Cc is both sides' Miller capacitance, 2 (Cf + Cs) at quiescent bias and 2 Cf with the pulse-time setting; the slew
# runs at the tail into 2 Cf, and the settling adds ln(0.1 * 0.7 V / 0.5 mV) time constants of the pulse-time loop.
def test_loop_parts_by_hand_at_tt_27(model_tables):
    sizes, tableset = sizing.load(), tables.TableSet(model_tables)
    loop_values = buffer.bench(buffer.LOOP_BENCH, buffer.LOOP_PARAMETERS).values
    step_values = buffer.bench(buffer.STEP_BENCH, buffer.STEP_PARAMETERS).values
    fixed = common.cmim(tableset, sizes["buffer"]["compensation_capacitor"], "typ")
    switched = common.cmim(tableset, sizes["buffer"]["switched_capacitor"], "typ")
    full = buffer.loop(sizes, tableset, TT_27, loop_values, loop_values["track"], pulse=False)
    light = buffer.loop(sizes, tableset, TT_27, loop_values, loop_values["light"], pulse=True)
    assert full["compensation"] == pytest.approx(2 * (fixed + switched))
    assert light["compensation"] == pytest.approx(2 * fixed)
    assert light["output"] > full["output"]
    figures = buffer.settling(sizes, tableset, TT_27, loop_values, step_values)
    slew = 0.9 * 0.7 * 2 * fixed / light["tail"] * 1e9
    tau = 1e9 / (2 * math.pi * light["unity_hz"])
    assert figures["slew_ns"] == pytest.approx(slew) and figures["time_constant_ns"] == pytest.approx(tau)
    assert figures["settle_ns"] == pytest.approx(slew + tau * math.log(140))


def test_rst_names_the_run(found):
    text = buffer.rst(found)
    assert text.startswith(".. generated by ``retab estimate buffer --rst``")
    assert found["netlist_sha256"][:12] in text and found["time"][:10] in text
    assert "Loop gain against the loop bench" in text and "phase margin, track, IN low (deg)" in text


def test_text_judges_the_loop_where_it_was_run(found):
    lines = [line for line in buffer.text(found).splitlines() if line.startswith("loop at ")]
    assert [line.split(":")[0] for line in lines] == [f"loop at tt_27, {case}" for case in buffer.CASES.values()]


def test_bench_without_a_parameter_fails(tmp_path):
    path = tmp_path / "noise.sp"
    path.write_text(buffer.BENCH.read_text().replace(".param below=0.45\n", ""))
    with pytest.raises(RetabError, match="sets no number for below"):
        buffer.bench(path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(RetabError, match="cannot read the bench"):
        buffer.bench(tmp_path / "noise.sp")


def test_bench_with_two_noise_lines_fails(tmp_path):
    text = buffer.BENCH.read_text()
    path = tmp_path / "noise.sp"
    path.write_text(re.sub(r"(?m)^(noise .*)$", r"\1\n\1", text))
    with pytest.raises(RetabError, match="2 noise lines"):
        buffer.deck(buffer.bench(path), tmp_path / "cell.spice", TT_27, sizing.load())


def test_decks_take_the_supply_of_the_corner(tmp_path):
    high = TT_27 | {"name": "tt_27_3v6", "vdd": 3.6}
    found, sizes = buffer.bench(), sizing.load()
    decks = (buffer.deck(found, tmp_path / "cell.spice", high, sizes),
             buffer.static_deck(STATIC.read_text(), STATIC, tmp_path / "cell.spice", high),
             buffer.extension_deck(found, tmp_path / "cell.spice", high),
             *(buffer._corner_deck(path.read_text(), path, tmp_path / "cell.spice", high)
               for path in (buffer.LOOP_BENCH, buffer.STEP_BENCH)))
    assert [re.findall(r"(?m)^\.param vdd=.*$", text) for text in decks] == [[".param vdd=3.6"]] * 5
    assert "PULSE(0 3.6 1u" in decks[2] and "when v(IN)=1.8 fall=1" in decks[2]


# The bias diode's gate hangs from VDD with a drop that the supply does not move.
@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_hand_figures_take_the_supply_of_the_corner(found, model_tables, vdd):
    other = TT_27 | {"name": "tt_27_other", "vdd": vdd}
    conditions = [buffer.bench(*bench).values for bench in ((buffer.BENCH, buffer.BENCH_PARAMETERS),
                                                             (buffer.LOOP_BENCH, buffer.LOOP_PARAMETERS),
                                                             (buffer.STEP_BENCH, buffer.STEP_PARAMETERS))]
    moved = buffer.hand(sizing.load(), tables.TableSet(model_tables), other, *conditions)[0]
    assert moved["node_IPTAT"] - found["hand"]["tt_27"]["node_IPTAT"] == pytest.approx(vdd - TT_27["vdd"], abs=1e-6)


def _output(found_folder):
    return tuple((found_folder / "tt_27" / f"{name}.log").read_text() for name in ("bench", "static", "extension"))


@pytest.fixture(scope="module")
def logs(found):
    folder = Path(found["record"]).parent / "runs"
    return _output(folder)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"(?m)^@n\.xdut\.xtail_p\.nsg13_hv_pmos\[gm\].*\n", "", text), "no probe"),
    (lambda text: re.sub(r"(?m)^(v\(xdut\.gate_n\) = .*)$", r"\1\n\1", text), "printed twice"),
    (lambda text: re.sub(r"(?m)^onoise_total_n\.xdut\.xclass_p\.nsg13_hv_pmos = .*\n", "", text), "no noise share of"),
    (lambda text: re.sub(r"(?m)^(inoise_total = ).*$", r"\1 garbage", text), "inoise_total has no number"),
    (lambda text: re.sub(r"(?m)^onoise_total_n\.xdut\.xfold_sink_output\.nsg13_hv_nmos_flicker = .*\n", "", text),
     "no flicker share of"),
])
def test_garbled_or_missing_output_fails(logs, change, message):
    text, static, extension = logs
    with pytest.raises(RetabError, match=message):
        buffer.simulated(change(text), static, extension, "bench.log", "static.log", "extension.log")


def test_static_figure_printed_twice_fails(logs):
    text, static, extension = logs
    static = re.sub(r"(?m)^(supply_ua = .*)$", r"\1\n\1", static)
    with pytest.raises(RetabError, match="supply_ua is printed 2 times"):
        buffer.simulated(text, static, extension, "bench.log", "static.log", "extension.log")


@pytest.fixture(scope="module")
def settling_logs(found):
    folder = Path(found["record"]).parent / "runs" / "tt_27"
    return tuple((folder / name / f"{name}.log").read_text() for name in ("loop", "step"))


@pytest.mark.parametrize("change, message", [
    (lambda loop, step: (re.sub(r"(?m)^(phase_margin_light_deg = .*)$", r"\1\n\1", loop), step), "printed 2 times"),
    (lambda loop, step: (re.sub(r"(?m)^unity_gain_full_mhz = .*$", "unity_gain_full_mhz = 0", loop), step),
     "unity-gain frequency with the track is not positive"),
    (lambda loop, step: (loop, re.sub(r"(?m)^slew_ns = .*\n", "", step)), "slew_ns is printed 0 times"),
    (lambda loop, step: (loop, re.sub(r"(?m)^settle_ns = .*\n", "", step)), "settle_ns is printed 0 times"),
])
def test_garbled_or_missing_settling_output_fails(settling_logs, change, message):
    with pytest.raises(RetabError, match=message):
        buffer.simulated_settling(*change(*settling_logs), "loop.log", "step.log")


# BUF settles towards its own level at the end of the run, so that a standing offset against VSYN, 0.75 mV at ff_85,
# leaves the settling time measurable.
def test_step_bench_takes_the_last_crossing_of_the_settling_band():
    text = buffer.STEP_BENCH.read_text()
    assert "\nlet distance = abs(v(BUF) - buf_final)\n" in text
    assert f"\nmeas tran settle_end when distance={buffer.SETTLED_MV:g}m cross=last\n" in text


def test_missing_mismatch_constant_fails(tmp_path, monkeypatch):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    (folder / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_nmos_delvto_mm = 0.007\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RetabError, match="no sg13g2_hv_nmos_factuo_mm"):
        buffer.mismatch()


# The command is run from another folder with a relative --out, as `make crossings` gives it, at a 3.6 V crossing
# without tt_27, so that no offset sample is run.
def test_command_at_a_crossing_with_a_relative_out(model_tables, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    arguments = ["estimate", "buffer", "--tables", str(model_tables), "--configuration", str(ROOT / "signoff" / "crossings.toml"),
                 "--corners", "ss_85_3v6", "--out", "crossings", "--summary", "--commit", "57c2d9ac80d5", "--rst", "buffer.rst"]
    assert cli.main(arguments) == 0
    assert "no mismatch run, since the corners run leave it out" in capsys.readouterr().out
    text = (tmp_path / "buffer.rst").read_text()
    assert "on commit 57c2d9ac80d5" in text and "   * - ss_85_3v6\n" in text and "Input offset" not in text
    assert "V(IPTAT) (V)" in text and "I fold_sink_output" not in text
    assert not (tmp_path / "crossings" / "offset").exists()
