import json
import shutil
import subprocess
import sys

import pytest

from retab import ROOT, RetabError, cli, pending

FIXTURE = ROOT / "tests" / "fixtures" / "signoff_driver_report.json"
CASES = ROOT / "tests" / "cases" / "pending"
PSRR = """
[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[spec]]
name = "supply_rejection"
figure = "psrr.psrr_db"
cell = "retab_driver"
min = 40
unit = "dB"
about = "supply rejection of TRACK, a case of tests/test_pending.py"
"""
LAID_OUT = ("retab_row32", "retab_weight_dac", "retab_neuron")


def test_every_unbuilt_part_is_pending():
    assert pending.absent() == []


def test_dropped_row_is_found(tmp_path):
    assert pending.absent(without(tmp_path, "retab:bench:loop")) == ["retab:bench:loop"]


def test_no_built_part_is_pending():
    assert pending.built() == []


def test_listed_built_bench_is_found(tmp_path):
    assert pending.built(with_row(tmp_path, "retab:bench:swing  not written yet")) == ["retab:bench:swing"]


@pytest.mark.parametrize("row", [
    "retab:cell:retab_spare  later",
    "retab:cell:retab_spare  not built",
    "retab_spare  not built yet",
], ids=["one-word", "two-words", "key-without-colon"])
def test_row_without_reason_fails(tmp_path, row):
    with pytest.raises(RetabError, match="a row is KEY followed by a reason of three words or more"):
        pending.rows(with_row(tmp_path, row))


def test_row_with_a_reason_of_three_words_is_read(tmp_path):
    assert pending.rows(with_row(tmp_path, "retab:cell:retab_spare  not built yet"))["retab:cell:retab_spare"] == "not built yet"


def test_row_listed_twice_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text(pending.PENDING.read_text() + "retab:bench:loop  not written yet either\n")
    with pytest.raises(RetabError, match="twice"):
        pending.rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(RetabError, match="cannot read"):
        pending.rows(tmp_path / "pending")


def test_built_bench_needs_no_row(tmp_path):
    configuration = tmp_path / "driver.toml"
    configuration.write_text(pending.spec.CONFIGURATION.read_text()
                             + '\n[[cell]]\nname = "retab_row32"\n\n[[bench]]\nname = "loop"\ndeck = "benches/loop.sp"\n')
    keys = pending.wanted(configuration_path=configuration)
    assert "retab:bench:loop" not in keys and "retab:cell:retab_row32" not in keys
    assert "retab:bench:spike" in keys
    assert not [key for key in keys if not key.startswith("retab:")]


def test_unbuilt_cell_and_planted_fault_are_wanted_until_built(tmp_path):
    configuration = tmp_path / "driver.toml"
    text = pending.spec.CONFIGURATION.read_text()
    configuration.write_text(text.replace('name = "retab_buffer"', 'name = "retab_spare"')
                             .replace('name = "buffer_quarter_width_offset"', 'name = "spare_fault"'))
    keys = pending.wanted(configuration_path=configuration)
    assert "retab:cell:retab_buffer" in keys and "retab:fault:buffer_quarter_width_offset" in keys
    assert "retab:fault:buffer_quarter_width" not in keys


# the step against the report

def without(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text("".join(line + "\n" for line in pending.PENDING.read_text().split("\n")
                            if not line.startswith(key + " ")))
    return path


def with_row(tmp_path, line):
    path = tmp_path / "pending"
    path.write_text(pending.PENDING.read_text() + line + "\n")
    return path


def fixture_report():
    return json.loads(FIXTURE.read_text())


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def report_path(folder):
    return folder / "build" / "signoff" / "driver" / "report.json"


def load(folder, report=None, junit="junit_short.xml", root=ROOT):
    """The run of a report written into the folder's build/, judged in the project at root."""
    path = write(report_path(folder), json.dumps(report or fixture_report(), indent=1))
    return pending.load(path, CASES / junit, root, folder / "build")


def disagreeing(run, path=pending.PENDING):
    return [judgement.error(path) for judgement in pending.judge(run, path) if not judgement.agrees]


def noted(report, name, note):
    notes = report["checks"]["spec"]["notes"]
    notes[:] = [line for line in notes if not line.startswith(f"stretch row {name},")] + ([note] if note else [])
    return report


def test_real_list_agrees_with_the_fixture_report(tmp_path):
    assert disagreeing(load(tmp_path)) == []


@pytest.mark.parametrize("key", list(pending.PARTS))
def test_dropped_part_row_is_found_by_the_step(tmp_path, key):
    path = without(tmp_path, key)
    assert len(pending.rows(path)) == len(pending.rows()) - 1
    found = disagreeing(load(tmp_path), path)
    assert len(found) == 1 and found[0].startswith(f"{key} must stand in")


def test_parts_without_a_readable_run_stay_wanted(tmp_path):
    run = pending.Run(None, None, report_path(tmp_path), tmp_path, tmp_path / "build")
    assert [key for key in pending.PARTS if pending.evidence(key, run)[0]] == []
    with pytest.raises(RetabError, match="could not be read"):
        pending.judge(run)


# stretch and own rows

def configured(tmp_path, extra):
    """A project folder whose configuration is the real one with more entries."""
    root = tmp_path / "project"
    write(root / "signoff" / "driver.limits.toml", pending.spec.LIMITS.read_text())
    write(root / "signoff" / "driver.toml", pending.spec.CONFIGURATION.read_text() + extra)
    return root


def judged(run, key, path=pending.PENDING):
    return next(judgement for judgement in pending.judge(run, path) if judgement.key == key)


def test_configured_stretch_row_that_misses_stays_wanted(tmp_path):
    root = configured(tmp_path, '\n[[cell]]\nname = "retab_driver"\n\n[[bench]]\nname = "spike"\ndeck = "benches/spike.sp"\n')
    assert "retab:stretch:energy" not in pending.wanted(root / "signoff" / "driver.limits.toml", root / "signoff" / "driver.toml")
    report = noted(fixture_report(), "energy", "stretch row energy, missed: 5.6 pJ (at most 1) at tt_27")
    run = load(tmp_path, report, root=root)
    assert judged(run, "retab:stretch:energy").agrees
    path = without(tmp_path, "retab:stretch:energy")
    assert disagreeing(run, path) == [f"retab:stretch:energy must stand in {path}: stretch row missed"]


@pytest.mark.parametrize("status", ["met on the schematic", "missed on the schematic", "not measured"])
def test_stretch_row_not_met_after_extraction_stays_wanted(tmp_path, status):
    run = load(tmp_path, noted(fixture_report(), "swing_low", f"stretch row swing_low, {status}: 0.15 V (at most 0.2)"))
    judgement = judged(run, "retab:stretch:swing_low")
    assert judgement.wanted and judgement.agrees


def test_met_stretch_row_must_go(tmp_path):
    run = load(tmp_path, noted(fixture_report(), "energy", "stretch row energy, met: 0.8 pJ (at most 1) at tt_27"))
    assert disagreeing(run) == [f"retab:stretch:energy must be removed from {pending.relative(pending.PENDING)}: stretch row met"]
    assert disagreeing(run, without(tmp_path, "retab:stretch:energy")) == []


@pytest.mark.parametrize("notes", [
    [],
    ["stretch row energy, reached: 0.8 pJ"],
    ["stretch row energy, met: 0.8 pJ", "stretch row energy, missed: 1.2 pJ"],
], ids=["no-note", "other-form", "twice"])
def test_stretch_row_without_one_known_note_is_undecided(tmp_path, notes):
    report = noted(fixture_report(), "energy", None)
    report["checks"]["spec"]["notes"] += notes
    found = disagreeing(load(tmp_path, report))
    assert len(found) == 1 and found[0].startswith("retab:stretch:energy is undecided")


def test_met_own_row_must_not_be_listed(tmp_path):
    path = with_row(tmp_path, "driver:spec:presyn_tau  met on the extracted layout here")
    assert disagreeing(load(tmp_path), path) == [f"driver:spec:presyn_tau must be removed from {path}: own row, its spec item is pass"]


def test_own_row_met_in_the_report_must_go(tmp_path):
    report = fixture_report()
    item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == "buffer_static")
    item["status"] = "pass"
    found = disagreeing(load(tmp_path, report))
    assert len(found) == 1 and found[0].startswith("driver:spec:buffer_static must be removed")


def test_failed_own_row_must_be_listed(tmp_path):
    path = without(tmp_path, "driver:spec:buffer_static")
    assert disagreeing(load(tmp_path), path) == [f"driver:spec:buffer_static must stand in {path}: own row, its spec item is fail"]


def test_own_row_missing_from_the_report_is_undecided(tmp_path):
    report = fixture_report()
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "presyn_tau"]
    found = disagreeing(load(tmp_path, report))
    assert len(found) == 1 and found[0].startswith("driver:spec:presyn_tau is undecided")


# unreadable inputs of the step

@pytest.mark.parametrize("text, message", [
    (None, "cannot read signoff's report"),
    ('{"name": "driver", "checks": {', "not valid JSON"),
    ('{"name": "driver", "verdict": "OPEN", "figures": {}}', "is not a signoff report"),
    ('{"name": "driver", "verdict": "OPEN", "figures": {}, "checks": {"spec": {"status": "open"}}}', "check spec needs"),
], ids=["missing", "garbled", "no-checks", "no-items"])
def test_unreadable_report_fails(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RetabError, match=message):
        pending.load(path, CASES / "junit_short.xml")
    assert cli.main(["pending", "--report", str(path), "--tests", str(CASES / "junit_short.xml")]) == 1


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the JUnit report"),
    ('<testsuites><testsuite><testcase classname="tests.test_spec"', "not valid XML"),
    ("<html></html>", "not a JUnit report"),
    ("<testsuites><testsuite></testsuite></testsuites>", "holds no test case"),
], ids=["missing", "garbled", "other-xml", "empty"])
def test_unreadable_junit_report_fails(tmp_path, text, message):
    path = tmp_path / "junit.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RetabError, match=message):
        pending.load(FIXTURE, path)
    assert cli.main(["pending", "--report", str(FIXTURE), "--tests", str(path)]) == 1


def test_command_passes_on_the_real_list(capsys):
    assert cli.main(["pending", "--report", str(FIXTURE), "--tests", str(CASES / "junit_short.xml")]) == 0
    out = capsys.readouterr().out
    assert "ERROR" not in out and out.splitlines()[-1].startswith("signoff/pending: all ")
    assert len([line for line in out.splitlines() if line.startswith("ok ")]) == len(pending.judge(pending.load(
        FIXTURE, CASES / "junit_short.xml")))


def test_command_prints_each_error_and_fails(tmp_path, capsys):
    path = without(tmp_path, "retab:view:lef")
    assert cli.main(["pending", "--report", str(FIXTURE), "--tests", str(CASES / "junit_short.xml"), "--list", str(path)]) == 1
    captured = capsys.readouterr()
    assert f"error: retab:view:lef must stand in {path}: signoff's lef check is n/a" in captured.out
    assert "1 of" in captured.err


# each part, with its evidence and just short of it

@pytest.fixture
def passing(tmp_path):
    """A project and a build folder in which every part of pending.PARTS holds its evidence."""
    root = configured(tmp_path, PSRR)
    for name, folder in (("retab_driver.sym", "views"), ("retab_driver.spice", "views"), ("retab_driver.va", "views"),
                         ("datasheet.rst", "doc")):
        write(root / folder / name, (CASES / name).read_text())
    report = fixture_report()
    for check in ("drc", "lvs", "pex"):
        report["checks"][check]["items"] += [{"name": cell, "status": "pass", "text": "case"} for cell in LAID_OUT]
    report["checks"]["lef"] = {"status": "pass", "seconds": 0.1, "figures": {}, "notes": [],
                               "items": [{"name": "retab_driver", "status": "pass", "text": "case"}]}
    report["checks"]["spec"]["items"].append({"name": "supply_rejection", "status": "pass", "text": "case"})
    write(report_path(tmp_path), json.dumps(report, indent=1))
    netlists = report_path(tmp_path).parent / "netlists"
    write(netlists / "retab_row32.spice", (CASES / "row32_shielded.spice").read_text())
    write(tmp_path / "build" / "signoff" / "driver_lv" / "report.json", json.dumps(report | {"name": "driver_lv", "verdict": "PASS"}))
    write(tmp_path / "build" / "rules" / "guard_ring.txt", "guard_ring: retab_buffer read build/gds/retab_buffer.gds\n"
                                                           + pending.GUARD_RING_CLEAN + "\n")
    return tmp_path


def run_in(folder, junit="junit_passed.xml"):
    return pending.load(report_path(folder), CASES / junit, folder / "project", folder / "build")


def edit_report(folder, change):
    path = report_path(folder)
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def item(report, check, name):
    return next(item for item in report["checks"][check]["items"] if item["name"] == name)


def test_every_part_with_its_evidence_must_go(passing):
    run = run_in(passing)
    assert {key: pending.evidence(key, run)[0] for key in pending.PARTS} == dict.fromkeys(pending.PARTS, True)
    found = [judgement for judgement in pending.judge(run) if not judgement.agrees]
    assert [judgement.key for judgement in found] == list(pending.PARTS)
    assert all(judgement.error(pending.PENDING).startswith(f"{judgement.key} must be removed") for judgement in found)


def off_in_fourth_digit(folder):
    path = folder / "project" / "doc" / "datasheet.rst"
    path.write_text(path.read_text().replace("- 94.31\n", "- 94.32\n"))


def locked_figure_not_printed(folder):
    edit_report(folder, lambda report: report["figures"].update({"spec.buffer_noise": 101.2243}))


def pin_missing(folder):
    path = folder / "project" / "views" / "retab_driver.sym"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "name=VSS" not in line))


def pin_extra(folder):
    path = folder / "project" / "views" / "retab_driver.sym"
    path.write_text(path.read_text() + "B 5 57.5 17.5 62.5 22.5 {name=BUF dir=out}\n")


def subcircuit_type_missing(folder):
    path = folder / "project" / "views" / "retab_driver.sym"
    path.write_text(path.read_text().replace("type=subcircuit", "type=primitive"))


def guard_ring_violation(folder):
    write(folder / "build" / "rules" / "guard_ring.txt", "guard_ring: retab_buffer 1 violation\n"
                                                         "substrate ring open at (12.3, 4.5)\n")


def status(check, name, value):
    return lambda folder: edit_report(folder, lambda report: item(report, check, name).update({"status": value}))


def lef_not_applicable(folder):
    edit_report(folder, lambda report: report["checks"].update({"lef": fixture_report()["checks"]["lef"]}))


def psrr_without_limit(folder):
    path = folder / "project" / "signoff" / "driver.toml"
    path.write_text(path.read_text().replace("min = 40\n", ""))


def track_at_89_percent(folder):
    shutil.copy(CASES / "row32_short.spice", report_path(folder).parent / "netlists" / "retab_row32.spice")


def track_netlist_missing(folder):
    (report_path(folder).parent / "netlists" / "retab_row32.spice").unlink()


def lv_open(folder):
    path = folder / "build" / "signoff" / "driver_lv" / "report.json"
    path.write_text(path.read_text().replace('"verdict": "PASS"', '"verdict": "OPEN"'))


@pytest.mark.parametrize("key, short", [
    ("retab:tool:search", "junit_short.xml"),
    ("retab:tool:phase_margin_model", "junit_short.xml"),
    ("retab:tool:bias_model", "junit_short.xml"),
    ("retab:bench:psrr", status("spec", "supply_rejection", "fail")),
    ("retab:bench:psrr", psrr_without_limit),
    ("retab:view:datasheet", off_in_fourth_digit),
    ("retab:view:datasheet", locked_figure_not_printed),
    ("retab:view:symbol", pin_missing),
    ("retab:view:symbol", pin_extra),
    ("retab:view:symbol", subcircuit_type_missing),
    ("retab:view:lef", lef_not_applicable),
    ("retab:view:lef", status("lef", "retab_driver", "fail")),
    ("retab:view:verilog_a", "junit_short.xml"),
    ("retab:rule:guard_ring", "junit_short.xml"),
    ("retab:rule:guard_ring", guard_ring_violation),
    ("retab:layout:shielded_track", track_at_89_percent),
    ("retab:layout:shielded_track", track_netlist_missing),
    ("retab:layout:shielded_track", status("lvs", "retab_row32", "fail")),
    ("retab:phase2:weight_dac", status("pex", "retab_weight_dac", "error")),
    ("retab:phase2:neuron", status("drc", "retab_neuron", "fail")),
    ("retab:phase2:lv_variant", lv_open),
], ids=lambda value: value if isinstance(value, str) else getattr(value, "__name__", "status"))
def test_part_just_short_of_its_evidence_stays_wanted(passing, key, short):
    if isinstance(short, str):
        run = run_in(passing, short)
    else:
        short(passing)
        run = run_in(passing)
    met, seen = pending.evidence(key, run)
    assert not met, seen
    short_of = [other for other in pending.PARTS if not pending.evidence(other, run)[0]]
    assert key in short_of if isinstance(short, str) else short_of == [key]
    assert judged(run, key).agrees


def test_values_off_in_the_fifth_digit_still_agree(passing):
    path = passing / "project" / "doc" / "datasheet.rst"
    path.write_text(path.read_text().replace("- 94.31\n", "- 94.312\n").replace("- 1.143\n", "- 1.1431\n"))
    assert pending.evidence("retab:view:datasheet", run_in(passing))[0]


@pytest.mark.parametrize("key, relative", [
    ("retab:view:symbol", "views/retab_driver.sym"),
    ("retab:view:verilog_a", "views/retab_driver.va"),
    ("retab:view:datasheet", "doc/datasheet.rst"),
])
def test_empty_view_does_not_clear_its_row(passing, key, relative):
    (passing / "project" / relative).write_text("")
    met, seen = pending.evidence(key, run_in(passing))
    assert not met, seen


def test_empty_verilog_a_file_compiles_into_no_module(passing):
    # OpenVAF exits 0 on an empty file and writes a library with no model in it.
    (passing / "project" / "views" / "retab_driver.va").write_text("")
    assert pending.evidence("retab:view:verilog_a", run_in(passing)) == (
        False, f"{passing}/project/views/retab_driver.va compiles into no module, not retab_driver")


def test_empty_rule_script_does_not_clear_its_row(passing):
    script = write(passing / "project" / "rules" / "guard_ring.py", "")
    with open(passing / "build" / "rules" / "guard_ring.txt", "w") as output:
        subprocess.run([sys.executable, str(script), "build/gds/retab_buffer.gds"], stdout=output, check=True, timeout=60)
    met, seen = pending.evidence("retab:rule:guard_ring", run_in(passing))
    assert not met and "is missing" in seen


def test_configured_bench_with_an_empty_deck_does_not_clear_its_row(passing):
    write(passing / "project" / "benches" / "psrr.sp", "")
    edit_report(passing, lambda report: report["checks"].update({"spec": fixture_report()["checks"]["spec"]}))
    met, seen = pending.evidence("retab:bench:psrr", run_in(passing))
    assert not met and "no items named supply_rejection" in seen
