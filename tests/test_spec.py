import re

import pytest
import yaml

from retab import RetabError, spec

CASES = spec.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def table():
    return spec.load()


def test_table_equals_lock_and_configuration(table):
    assert spec.differences(table) == []


def test_every_locked_row_is_in_the_table(table):
    locked = spec._read_toml(spec.LIMITS)
    assert {entry["name"] for entry in locked["spec"]} == set(table["rows"])
    assert len(table["corners"]) == 9


def write(tmp_path, data):
    path = tmp_path / "driver.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(RetabError, match="cannot read"):
        spec.load(tmp_path / "absent.yaml")


def test_garbled_yaml_fails():
    with pytest.raises(RetabError, match="not valid YAML"):
        spec.load(CASES / "spec_garbled.yaml")


def test_wrong_kit_fails(tmp_path, table):
    with pytest.raises(RetabError, match="nokit"):
        spec.load(write(tmp_path, table | {"kit": "nokit"}))


def test_changed_limit_is_a_difference(tmp_path, table):
    rows = {name: dict(row) for name, row in table["rows"].items()}
    rows["charge_window"]["max"] = 401
    found = spec.differences(table | {"rows": rows})
    assert len(found) == 1 and "charge_window" in found[0] and "max" in found[0]


def test_changed_unit_and_corners_are_differences(table):
    rows = {name: dict(row) for name, row in table["rows"].items()}
    rows["buffer_noise"]["unit"] = "mVrms"
    rows["static_current"]["corners"] = ["tt_27", "ss_27"]
    found = spec.differences(table | {"rows": rows})
    assert any("buffer_noise" in line and "unit" in line for line in found)
    assert any("static_current" in line and "corners" in line for line in found)


def test_dropped_row_and_corner_are_differences(table):
    rows = {name: row for name, row in table["rows"].items() if name != "first_last"}
    assert any("first_last" in line for line in spec.differences(table | {"rows": rows}))
    corners = [corner for corner in table["corners"] if corner["name"] != "ff_85"]
    assert any("ff_85" in line for line in spec.differences(table | {"corners": corners}))


def test_own_row_must_match_configuration(tmp_path, table):
    configuration = tmp_path / "driver.toml"
    text = spec.CONFIGURATION.read_text().replace('figure = "presyn.tau_us"\ncell = "retab_presyn"\nmax = 1.5',
                                                  'figure = "presyn.tau_us"\ncell = "retab_presyn"\nmax = 1.6')
    configuration.write_text(text)
    found = spec.differences(table, configuration_path=configuration)
    assert len(found) == 1 and "row presyn_tau differs in max" in found[0]


def test_own_row_samples_must_match_configuration(tmp_path, table):
    configuration = tmp_path / "driver.toml"
    text = spec.CONFIGURATION.read_text()
    assert text.count("samples = 40") == 2
    configuration.write_text(text.replace("samples = 40", "samples = 30", 1))
    found = spec.differences(table, configuration_path=configuration)
    assert len(found) == 1 and "row presyn_charge_mismatch differs in samples" in found[0]


def test_garbled_limits_fail(tmp_path, table):
    limits = tmp_path / "driver.limits.toml"
    limits.write_text(spec.LIMITS.read_text().replace('name = "tt_27"', 'name = "tt_27'))
    with pytest.raises(RetabError, match="not valid TOML"):
        spec.differences(table, limits_path=limits)


def test_row_without_limit_fails(tmp_path, table):
    rows = dict(table["rows"]) | {"pulse_width": {"figure": "spike.charge_change_pct", "unit": "%"}}
    with pytest.raises(RetabError, match="no limit"):
        spec.load(write(tmp_path, table | {"rows": rows}))


@pytest.mark.parametrize("change, message", [
    ({"min": 401}, "row charge_window has min above max"),
    ({"max": "400"}, "row charge_window has max = '400', which is not a number"),
    ({"min": True}, "row charge_window has min = True, which is not a number"),
    ({"max": float("nan")}, "row charge_window has max = nan, which is not a number"),
    ({"figure": "charge_fc"}, "row charge_window needs its figure as BENCH.NAME"),
    pytest.param({"figure": "spike."}, "row charge_window needs its figure as BENCH.NAME", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: spec.load takes any figure that holds a dot, so spike. with no name passes")),
    pytest.param({"figure": ".charge_fc"}, "row charge_window needs its figure as BENCH.NAME", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: spec.load takes any figure that holds a dot, so .charge_fc with no bench passes")),
], ids=["min-above-max", "limit-as-text", "limit-as-boolean", "limit-not-finite", "figure-without-dot",
        "figure-without-name", "figure-without-bench"])
def test_bad_row_fails(tmp_path, table, change, message):
    rows = dict(table["rows"]) | {"charge_window": table["rows"]["charge_window"] | change}
    with pytest.raises(RetabError, match=re.escape(message)):
        spec.load(write(tmp_path, table | {"rows": rows}))


def test_row_with_its_minimum_at_its_maximum_is_read(tmp_path, table):
    rows = dict(table["rows"]) | {"charge_window": table["rows"]["charge_window"] | {"min": 400}}
    assert spec.load(write(tmp_path, table | {"rows": rows}))["rows"]["charge_window"]["min"] == 400


def test_corner_names_of_the_crossings_put_the_locked_corners_first(table):
    names = spec.corner_names(spec.ROOT / "signoff" / "crossings.toml")
    assert names[:9] == [corner["name"] for corner in table["corners"]]
    assert {"ss_m40_3v0", "ff_85_3v6"} <= set(names[9:]) and len(names) == len(set(names))


def configuration(tmp_path, text):
    path = tmp_path / "configuration.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ('include = "signoff/nokit.limits.toml"\n', "nokit.limits.toml: cannot read"),
    ('include = "signoff/driver.toml"\n[[corner]]\nprocess = "tt"\n', "has no name"),
    ('include = "signoff/driver.toml"\n[[corner]]\nname = "ff_85"\n', "corner ff_85 is named twice"),
    ("include = 3\n", "not a path or a list of paths"),
])
def test_bad_configuration_gives_no_corner_names(tmp_path, text, message):
    with pytest.raises(RetabError, match=message):
        spec.corner_names(configuration(tmp_path, text))


def test_corner_without_its_supply_gives_no_corners(tmp_path):
    path = configuration(tmp_path, 'include = "signoff/driver.toml"\n[[corner]]\nname = "tt_27_3v6"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(RetabError, match="corner tt_27_3v6 needs process, vdd and temp"):
        spec.configuration_corners(path)


def test_crossings_are_picked_by_name_from_their_configuration():
    crossings = spec.ROOT / "signoff" / "crossings.toml"
    picked = spec.corners(["ff_m40_3v6", "ss_85_3v0", "tt_27"], configuration=crossings)
    assert [corner["name"] for corner in picked] == ["tt_27", "ss_85_3v0", "ff_m40_3v6"]
    assert picked[2] == {"name": "ff_m40_3v6", "process": "ff", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs"}
    with pytest.raises(RetabError, match="crossings.toml: has no corner ss_85_3v3"):
        spec.corners(["ss_85_3v3"], configuration=crossings)


def test_highest_supply_is_read_from_the_range(tmp_path, table):
    assert spec.highest_supply() == 3.6
    assert spec.highest_supply(write(tmp_path, table | {"ranges": table["ranges"] | {"vdd_v": [3.0, 3.65]}})) == 3.65


@pytest.mark.parametrize("supplies", [[3.6, 3.0], [3.0], "3.6", [3.0, True], [3.0, float("nan")]])
def test_garbled_supply_range_fails(tmp_path, table, supplies):
    with pytest.raises(RetabError, match="ranges.vdd_v must be the lowest and the highest supply"):
        spec.highest_supply(write(tmp_path, table | {"ranges": table["ranges"] | {"vdd_v": supplies}}))


def test_configuration_that_includes_itself_fails(tmp_path):
    path = tmp_path / "configuration.toml"
    path.write_text(f'include = "{path}"\n')
    with pytest.raises(RetabError, match="includes itself"):
        spec.corner_names(path)


def test_named_corners_come_in_the_order_of_the_specification():
    assert [corner["name"] for corner in spec.corners(["ff_m40", "tt_27"])] == ["tt_27", "ff_m40"]
    assert spec.corners() == spec.load()["corners"]


@pytest.mark.parametrize("names, message", [(["tt_27", "nokit_27"], "has no corner nokit_27"),
                                             ([], "has no corner in an empty list")])
def test_corner_outside_the_specification_fails(names, message):
    with pytest.raises(RetabError, match=message):
        spec.corners(names)
