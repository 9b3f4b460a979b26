import hashlib
import io
import json
import math
import re
import shutil
from pathlib import Path

import pytest
import yaml

from conftest import MODEL_CORNERS, listed_points, run_model
from retab import ROOT, RetabError, cli, ngspice, progress, sizing, spec, tables
from retab.models import buffer, presyn

CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "presyn_standin.sp"
SYNAPSE = "Bsynapse VDD SYNAPSE I = standin_i0 * exp((v(VDD) - v(TRACK) - standin_v0) / standin_nut)"
STANDIN_SOURCES = """\
.param standin_slew=100n standin_dip=3m
Ileak_standin 0 LEAK_STANDIN 10n
Vleak_standin LEAK_STANDIN 0 0
Isink_standin 0 SINK_STANDIN 800n
Vsink_standin SINK_STANDIN 0 0
Vboost_standin BOOST_STANDIN 0 PULSE(0 {vdd} {first + 2n} 0.1n 0.1n 12n {period})
"""
STANDIN_PROBES = {"leak": "i(Vleak_standin)", "sink": "i(Vsink_standin)", "boost": "v(BOOST_STANDIN)"}
TT_27 = {"name": "tt_27", "process": "tt", "vdd": 3.3, "temp": 27}

# Tolerances on sim/hand for each part of the model, tight enough to catch a factor of 2 or a swapped sense.
PARTS = {"c_vsyn_ff": 0.10, "charge_fc": 0.10, "nut_mv": 0.05, "charge_current_na": 0.01, "peak_na": 0.05,
         "ptat_na": 0.01, "leak_na": 0.05, "tau_us": 0.10, "vq_mv": 0.10, "boost_ns": 0.25, "slew_ns": 0.30}
MODEL = "presyn"

# Misses of the settling model, each with the figures of the run that found it (doc/models.rst).
LISTED_MISSES = {
    ("slew_ns", "ss_85"): "the model has the boost reach the settled level at 19.6 ns, the simulation 46 ns",
    ("change_first_pct", "ss_m40"): "hand 8.80% against 3.28% simulated, the boost's shortfall overestimated",
}

# the fast corners, where the first-pulse change is large and the model's settling holds best
LARGE_CHANGE = ("ff_27", "ff_m40")

# tau_cl of the architecture (Follower lag). BUF follows VSYN through an RC of tau_cl once the track is released, and
# without lag while TRACK_HELD is high, since the buffer is boosted during the pulse and settles before the edge.
TAU_CL = 126e-9
FOLLOWER = "Ebuffer BUF 0 VSYN 0 1"
LAGGING = """\
Efollower FOLLOWER 0 VSYN 0 1
Rfollower FOLLOWER LAGGING {resistance:g}
Sfollower FOLLOWER LAGGING TRACK_HELD 0 switch_high
Cfollower LAGGING 0 1p
Ebuffer BUF 0 LAGGING 0 1"""

# Sides in um of the boost capacitor at which the start boost outlasts the slew, so that the model's undershoot branch
# is taken. The committed 9 um ends the boost before VSYN reaches its settled level at every corner.
BOOST_SIDES = (11, 14)
SETTLING_MISSES = {
    ("undershoot_mv", 14): "hand 139.6 mV against 210.0 mV simulated, since the longer boost holds D at its floor, "
                           "where M_mir carries the boost current in moderate inversion",
}


@pytest.fixture(scope="module")
def found(model_tables, tmp_path_factory, request):
    return run_model(presyn, request, model_tables, tmp_path_factory)


def test_charge_and_hold_capacitance_agree_at_tt_27(found):
    hand, simulated = found["hand"]["tt_27"], found["simulated"]["tt_27"]
    for key in ("charge_fc", "c_vsyn_ff"):
        assert simulated[key] / hand[key] == pytest.approx(1.0, abs=0.10), key


@pytest.mark.corners(keys=sorted(PARTS))
def test_each_part_agrees(found, key, name):
    ratio = found["simulated"][name][key] / found["hand"][name][key]
    assert ratio == pytest.approx(1.0, abs=PARTS[key])


@pytest.mark.corners(keys=["change_first_pct"])
def test_first_pulse_change_within_a_factor_of_two_where_it_matters(found, key, name):
    hand, simulated = found["hand"][name][key], found["simulated"][name][key]
    if simulated >= 1.0:
        assert 0.5 < simulated / hand < 2.0
    else:
        assert hand < 1.0


@pytest.mark.corners(only=LARGE_CHANGE)
def test_large_first_pulse_change_within_one_and_a_half(found, name):
    hand, simulated = found["hand"][name]["change_first_pct"], found["simulated"][name]["change_first_pct"]
    assert simulated >= 1.0
    assert 1 / 1.5 < simulated / hand < 1.5


@pytest.mark.corners(together=True)
def test_largest_and_smallest_charge_at_the_same_corners(found, names):
    assert found["corners"] == names
    hand, simulated = found["spread"]["hand"], found["spread"]["simulated"]
    assert (hand["largest"], hand["smallest"]) == (simulated["largest"], simulated["smallest"])
    assert hand["largest"] != hand["smallest"]


@pytest.mark.corners
def test_leak_reference_follows_the_resistor_corners(found, name):
    assert found["simulated"][name]["ptat_na"] / found["hand"][name]["ptat_na"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.corners
def test_ideal_follower_has_no_lag(found, name):
    assert found["hand"][name]["lag"] == 1.0
    assert found["hand"][name]["charge_lag_fc"] == found["hand"][name]["charge_fc"]


def test_every_run_is_recorded(found):
    lines = [json.loads(line) for line in Path(found["record"]).read_text().splitlines()]
    assert sorted(line["corner"] for line in lines) == sorted(found["corners"])
    written = Path(lines[0]["netlist"])
    digest = hashlib.sha256(written.read_bytes()).hexdigest()
    for line in lines:
        assert line["status"] == "ok"
        assert line["netlist_sha256"] == digest == found["netlist_sha256"]
        assert line["sizes"]["wiring"] == sizing.load()["wiring"]
        assert len(line["figures"]["charge_fc"]) == 1
        assert line["simulated"] == found["simulated"][line["corner"]]
        assert line["kit"]["kit"] == "ihp-sg13g2"


def test_table_and_document_name_every_corner_and_the_run(found):
    plain, document = presyn.text(found), presyn.rst(found)
    for name in found["corners"]:
        assert name in plain.splitlines() and f"   * - {name}\n" in document
    assert document.startswith(".. generated by ``retab estimate presyn --rst``")
    assert found["netlist_sha256"][:12] in document
    assert "tau_cl given: " in plain and "Follower time constant tau_cl (ns)" in document


def _lagging_run(found, folder):
    """The bench at tt_27 on the netlist of found, with BUF lagging VSYN by TAU_CL once the track is released."""
    written = json.loads(Path(found["record"]).read_text().splitlines()[0])["netlist"]
    conditions = presyn.conditions()
    text = presyn.deck(conditions.bench, written, spec.corners(["tt_27"])[0], sizing.load())
    assert text.count(FOLLOWER) == 1
    text = text.replace(FOLLOWER, LAGGING.format(resistance=TAU_CL / 1e-12))
    return presyn.simulated(ngspice.run(text, folder), conditions, folder / "bench.log")


def _boost_run(model_tables, side, folder):
    """The estimate at tt_27 on the committed sizing with the boost capacitor's side changed."""
    folder.mkdir(parents=True)
    path = _sizing(folder, lambda data: data["presyn"]["boost_capacitor"].update(w=side, l=side))
    found = presyn.run(path, model_tables, folder / "runs", folder / "records.jsonl", workers=1, stream=io.StringIO(),
                       corners=["tt_27"])
    return {"hand": found["hand"]["tt_27"], "simulated": found["simulated"]["tt_27"]}


@pytest.fixture(scope="module")
def variants(found, model_tables, tmp_path_factory):
    folder = tmp_path_factory.mktemp("variants")
    jobs = [(_lagging_run, (found, folder / "lagging"))]
    jobs += [(_boost_run, (model_tables, side, folder / f"boost_{side}")) for side in BOOST_SIDES]
    done = progress.run_all(jobs, progress.worker_count(None), "presyn variants", io.StringIO())
    return {"lagging": done[0], **dict(zip(BOOST_SIDES, done[1:]))}


# The lag of the run builds up over tau_cl after the release, while the current is largest, so it falls some 2% short
# of the model's factor, which holds for the whole decay.
def test_follower_lag_agrees_with_a_lagging_follower(found, model_tables, variants):
    hand, _ = presyn.hand(sizing.load(), tables.TableSet(model_tables), spec.corners(["tt_27"])[0], presyn.conditions(),
                          tau_cl=TAU_CL)
    simulated = variants["lagging"]["charge_fc"] / found["simulated"]["tt_27"]["charge_fc"]
    assert simulated / hand["lag"] == pytest.approx(1.0, abs=0.10)
    assert math.log(simulated) / math.log(hand["lag"]) == pytest.approx(1.0, abs=0.25)


@pytest.mark.parametrize("key, side", listed_points(("slew_ns", "undershoot_mv"), BOOST_SIDES, SETTLING_MISSES))
def test_settling_with_a_boost_past_the_slew(variants, key, side):
    hand, simulated = variants[side]["hand"], variants[side]["simulated"]
    assert hand["undershoot_mv"] > 0 and simulated["undershoot_mv"] > 0
    assert 1 / 1.5 < simulated[key] / hand[key] < 1.5


def test_lag_raises_the_charge_by_its_factor(model_tables):
    sizes, conditions = sizing.load(), presyn.conditions()
    tableset = tables.TableSet(model_tables)
    plain, _ = presyn.hand(sizes, tableset, TT_27, conditions)
    lagging, _ = presyn.hand(sizes, tableset, TT_27, conditions, tau_cl=126e-9)
    factor = math.exp(126e-9 * plain["leak_na"] * 1e-9 / (plain["c_vsyn_ff"] * 1e-15 * plain["nut_mv"] * 1e-3))
    assert lagging["lag"] == pytest.approx(factor, rel=1e-9) and factor > 1.1
    assert lagging["charge_lag_fc"] == pytest.approx(plain["charge_fc"] * factor, rel=1e-9)


# Without --tau-cl the lag takes the buffer model's tau_cl of each corner, and a value given holds at every corner.
def test_follower_takes_tau_cl_from_the_buffer_model_unless_given(model_tables):
    sizes, tableset = sizing.load(), tables.TableSet(model_tables)
    corners = spec.corners(["tt_27", "ss_85"])
    found, origin = presyn.follower(sizes, tableset, corners)
    loop_values = buffer.bench(buffer.LOOP_BENCH, buffer.LOOP_PARAMETERS).values
    assert origin == "from the buffer model at quiescent bias into the track"
    assert found == {corner["name"]: buffer.tau_cl(sizes, tableset, corner, loop_values) for corner in corners}
    assert found["tt_27"] != found["ss_85"] and all(20e-9 < value < 1e-6 for value in found.values())
    assert presyn.follower(sizes, tableset, corners, 126e-9) == ({"tt_27": 126e-9, "ss_85": 126e-9}, "given")


# The synapse drain sits at VDD / 2, so its source-drain voltage moves by half the supply step, and the peak current
# with it by gds/ID of the replica, under 1% for 0.3 V. The sink and the leak do not follow the supply.
@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_hand_estimates_are_solved_at_both_supply_ends(model_tables, vdd):
    sizes, conditions = sizing.load(), presyn.conditions()
    tableset = tables.TableSet(model_tables)
    nominal, _ = presyn.hand(sizes, tableset, TT_27, conditions)
    moved, _ = presyn.hand(sizes, tableset, TT_27 | {"name": "tt_27_other", "vdd": vdd}, conditions)
    assert moved["charge_current_na"] == nominal["charge_current_na"]
    assert moved["peak_na"] / nominal["peak_na"] - 1 == pytest.approx(0.0, abs=0.01)
    assert bool(moved["peak_na"] > nominal["peak_na"]) == (vdd > TT_27["vdd"])


def test_spread_picks_the_largest_and_the_smallest_in_either_order():
    assert presyn.spread({"tt_27": 250.0, "ss_85": 300.0, "ff_m40": 200.0}) == \
        {"ratio": 1.5, "largest": "ss_85", "smallest": "ff_m40"}
    assert presyn.spread({"ff_m40": 300.0, "ss_85": 200.0, "tt_27": 250.0}) == \
        {"ratio": 1.5, "largest": "ff_m40", "smallest": "ss_85"}


@pytest.mark.parametrize("values", [{}, {"tt_27": 250.0, "ff_m40": 0.0}, pytest.param(
    {"tt_27": 250.0, "ff_m40": math.nan}, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: spread() compares with a NaN, so max and min keep tt_27 and the NaN passes unseen")))])
def test_spread_without_a_positive_least_fails(values):
    with pytest.raises(RetabError):
        presyn.spread(values)


def _charges(values):
    names = ["tt_27", "ss_85", "ff_m40"][:len(values)]
    return {"corners": names, "hand": {name: {"charge_lag_fc": value} for name, value in zip(names, values)}}


@pytest.mark.parametrize("values", [(180.0, 250.0, 320.0), (320.0, 250.0, 180.0)])
def test_centre_is_the_geometric_mean_of_the_largest_and_smallest_in_either_order(values):
    # sqrt(180 * 320) = 240 fC
    middle, ratio = presyn.centre(_charges(values))
    assert middle == pytest.approx(240.0, rel=1e-12) and ratio == pytest.approx(240.0 / 283.0, rel=1e-12)


@pytest.mark.parametrize("values", [
    pytest.param((), marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: centre() raises a bare ValueError from max() of an empty list, not an error that names the input"))),
    pytest.param((250.0, -180.0), marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: centre() raises a bare math domain ValueError on a negative charge"))),
    pytest.param((250.0, math.nan), marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: centre() passes over the NaN and gives the other charge alone, 250 fC, without an error"))),
])
def test_centre_without_positive_charges_fails(values):
    with pytest.raises(RetabError):
        presyn.centre(_charges(values))


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    conditions = presyn.conditions()
    text = presyn.deck(conditions.bench, STANDIN, TT_27, sizing.load(), measured=STANDIN_PROBES)
    text, count = re.subn(r"(?m)^Xsynapse .*$", SYNAPSE, text)
    assert count == 1
    text = text.replace("\n.control", "\n" + STANDIN_SOURCES + ".control", 1)
    return presyn.simulated(ngspice.run(text, folder), conditions, folder / "bench.log")


def test_standin_measures_match_hand_values(standin):
    # VSYN ramps at 41 kV/s under a 10 nA leak, and the synapse current is 250 nA at the edge with n*U_T = 41 mV.
    hand = {"c_vsyn_ff": 10e-9 / 41e3 * 1e15, "nut_mv": 41.0, "charge_current_na": 800.0, "peak_na": 250.0,
            "leak_na": 10.0, "vq_mv": 41.0 * 250 / 10, "boost_ns": 12.1, "undershoot_mv": 3.0,
            "slew_ns": 100 * (600 - 5) / 600}
    for key, value in hand.items():
        assert standin[key] == pytest.approx(value, rel=0.01), key


def test_standin_ptat_current_matches_the_kit_resistor(standin):
    # 84 mV across 260 ohm/sq * 807 um / (0.5 um + 12 nm), with 70 ohm at each end
    assert standin["ptat_na"] == pytest.approx(84e-3 / (260 * 807 / 0.512 + 140) * 1e9, rel=0.002)


def test_rppd_is_read_from_the_kit():
    typical = presyn.rppd("typ")
    assert (typical.sheet, typical.tc1, typical.tc2) == (260.0, 170e-6, 0.4e-6)
    assert typical.width_offset == pytest.approx(0.012)
    assert typical.value(0.5, 807, 27) == pytest.approx(260 * 807 / 0.512)
    assert typical.value(0.5, 807, 85) == pytest.approx(260 * 807 / 0.512 * (1 + 170e-6 * 58 + 0.4e-6 * 58 ** 2))
    assert (presyn.rppd("bcs").sheet, presyn.rppd("wcs").sheet) == (234.0, 286.0)


def test_unknown_resistor_case_fails():
    with pytest.raises(RetabError, match="res_nokit"):
        presyn.rppd("nokit")


def test_missing_measure_fails(tmp_path):
    figures = {name: [1.0] for name in (*presyn.PRINTED, "tau_us", "charge_fc", "change_first")}
    figures["estimate_vsyn_late"] = [2.0]
    presyn.simulated(figures, presyn.conditions(), tmp_path / "bench.log")
    del figures["estimate_sink"]
    with pytest.raises(RetabError, match=r"bench\.log: the figure estimate_sink is printed 0 times"):
        presyn.simulated(figures, presyn.conditions(), tmp_path / "bench.log")


def test_falling_hold_node_fails(tmp_path):
    figures = {name: [1.0] for name in (*presyn.PRINTED, "tau_us", "charge_fc", "change_first")}
    with pytest.raises(RetabError, match="does not rise"):
        presyn.simulated(figures, presyn.conditions(), tmp_path / "bench.log")


def test_bench_without_its_branch_fails(tmp_path):
    path = tmp_path / "presyn.sp"
    path.write_text(presyn.BENCH.read_text().replace("  if index = 0\n", "  if index == 0\n"))
    with pytest.raises(RetabError, match=rf"{path}: the branch on the first width is found 0 times"):
        presyn.deck(presyn.bench(path), STANDIN, TT_27, sizing.load())


@pytest.mark.parametrize("release, fails", [("30n", True), ("29.9n", False)])
def test_track_released_at_the_peak_reading_fails(tmp_path, release, fails):
    path = tmp_path / "presyn.sp"
    path.write_text(presyn.BENCH.read_text().replace(".param track_release=10n", f".param track_release={release}"))
    if fails:
        with pytest.raises(RetabError, match="not before the 30 ns"):
            presyn.bench(path)
    else:
        assert presyn.bench(path).values["track_release"] == pytest.approx(29.9e-9)


def test_bench_without_a_parameter_fails(tmp_path):
    path = tmp_path / "presyn.sp"
    path.write_text(presyn.BENCH.read_text().replace(".param iref=100n\n", ""))
    with pytest.raises(RetabError, match=rf"{path}: the bench sets no number for iref"):
        presyn.bench(path)


def test_ngspice_error_is_recorded_and_fails(tmp_path):
    conditions = presyn.conditions()
    text = presyn.deck(conditions.bench, STANDIN, TT_27, sizing.load(), measured=STANDIN_PROBES)
    text = text.replace("sg13_hv_pmos", "nokit_hv_pmos")
    record = tmp_path / "records.jsonl"
    with pytest.raises(RetabError, match=r"bench\.log: ngspice failed"):
        presyn._run_corner(TT_27, text, tmp_path / "tt_27", "ihp-sg13g2", {"cell": "retab_presyn"}, record, conditions)
    line = json.loads(record.read_text())
    assert (line["status"], line["corner"]) == ("ngspice error", "tt_27")


def _tables_without(model_tables, tmp_path, change):
    """A table folder of links to model_tables, with one table a copy that change() is given."""
    folder = tmp_path / "tables"
    for path in model_tables.rglob("*"):
        place = folder / path.relative_to(model_tables)
        if path.is_file() and path.parts[len(model_tables.parts)] not in ("runs", "plots"):
            place.parent.mkdir(parents=True, exist_ok=True)
            place.symlink_to(path)

    # The changed table is a copy, since writing through a link would change the tables of the other tests.
    target = folder / "sg13_hv_pmos" / "ff_m40.npz"
    target.unlink()
    shutil.copy(model_tables / "sg13_hv_pmos" / "ff_m40.npz", target)
    change(target)
    return folder


def test_missing_table_fails_before_any_run(model_tables, tmp_path):
    folder = _tables_without(model_tables, tmp_path, Path.unlink)
    with pytest.raises(RetabError, match=r"sg13_hv_pmos/ff_m40\.npz: no such table"):
        presyn.run(table_folder=folder, out=tmp_path / "runs", record=tmp_path / "records.jsonl",
                     corners=MODEL_CORNERS[MODEL])
    assert not (tmp_path / "runs").exists()


def test_garbled_table_fails(model_tables, tmp_path):
    folder = _tables_without(model_tables, tmp_path, lambda path: path.write_bytes(b"PK\x03\x04 garbled"))
    with pytest.raises(RetabError, match=r"sg13_hv_pmos/ff_m40\.npz: cannot read the table"):
        presyn.run(table_folder=folder, out=tmp_path / "runs", record=tmp_path / "records.jsonl",
                     corners=MODEL_CORNERS[MODEL])


def _sizing(tmp_path, change):
    data = yaml.safe_load(sizing.SIZING.read_text())
    change(data)
    path = tmp_path / "driver.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_device_outside_the_table_fails(model_tables, tmp_path):
    path = _sizing(tmp_path, lambda data: data["synapse_input"].update(l=45))
    with pytest.raises(RetabError, match=r"sg13_hv_pmos/\w+\.npz: L = 45\.0 um is outside"):
        presyn.run(path, model_tables, tmp_path / "runs", tmp_path / "records.jsonl")


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("wiring"), "wiring must give the allowance"),
    (lambda data: data["wiring"].update(BOOST="1"), "wiring must give the allowance"),
    (lambda data: data["wiring"].update(VSYN="many"), "wiring.VSYN must be a number"),
    (lambda data: data["wiring"].update(D=-0.01), "wiring.D = -0.01 is below zero"),
    (lambda data: data["presyn"].pop("leak"), "presyn.leak is missing"),
])
def test_bad_sizing_entry_fails(model_tables, tmp_path, change, message):
    with pytest.raises(RetabError, match=message):
        presyn.run(_sizing(tmp_path, change), model_tables, tmp_path / "runs", tmp_path / "records.jsonl")


def test_garbled_sizing_fails(model_tables, tmp_path):
    with pytest.raises(RetabError, match="not valid YAML"):
        presyn.run(CASES / "sizing_garbled.yaml", model_tables, tmp_path / "runs", tmp_path / "records.jsonl")


def test_wrong_kit_fails(model_tables, tmp_path):
    with pytest.raises(RetabError, match="nokit: no such kit"):
        presyn.run(table_folder=model_tables, out=tmp_path / "runs", record=tmp_path / "records.jsonl", kit="nokit")
    assert cli.main(["estimate", "presyn", "--tables", str(model_tables), "--out", str(tmp_path / "runs"),
                     "--record", str(tmp_path / "records.jsonl"), "--kit", "nokit"]) == 1


@pytest.mark.parametrize("names, message", [(["tt_27", "nokit_27"], "has no corner nokit_27"),
                                             ([], "has no corner in an empty list")])
def test_corner_outside_the_specification_fails_before_any_run(tmp_path, names, message):
    with pytest.raises(RetabError, match=message):
        presyn.run(out=tmp_path / "runs", record=tmp_path / "records.jsonl", corners=names)
    assert not (tmp_path / "runs").exists()
    assert cli.main(["estimate", "buffer", "--corners", ",".join(names), "--out", str(tmp_path / "runs"),
                     "--record", str(tmp_path / "records.jsonl")]) == 1


def test_conditions_come_from_the_specification():
    conditions = presyn.conditions()
    given = spec.load()["benches"]["presyn"]
    assert conditions.tau_window_us == tuple(given["tau_window_us"])
    assert conditions.synapse_drain_share == given["synapse"]["drain_share_of_vdd"] == 0.5

    # the bench holds the drain at that share of the corner's supply
    assert re.search(r"(?m)^Vsynapse SYNAPSE 0 \{vdd / 2\}$", presyn.BENCH.read_text())
    assert conditions.pulse_s == pytest.approx(min(given["pulse_widths_ns"]) * 1e-9)


def test_deck_takes_the_supply_of_the_corner(tmp_path):
    high = TT_27 | {"name": "tt_27_3v6", "vdd": 3.6}
    text = presyn.deck(presyn.bench(), tmp_path / "cell.spice", high, sizing.load())
    assert re.findall(r"(?m)^\.param vdd=.*$", text) == [".param vdd=3.6"]
    assert re.findall(r"when \S+=(\S+) (?:rise|fall)=1", text).count("1.8") == 2


def test_zero_wiring_allowance_is_taken(tmp_path):
    assert sizing.load(_sizing(tmp_path, lambda data: data["wiring"].update(D=0)))["wiring"] == {"D": 0.0, "VSYN": 17.9}
