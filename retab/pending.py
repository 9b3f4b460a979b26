import ctypes
import dataclasses
import functools
import re
import shutil
import subprocess
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from . import ROOT, RetabError, relative, results, schematic, spec, wiring

PENDING = ROOT / "signoff" / "pending"
BUILD = ROOT / "build"
REPORT = BUILD / "signoff" / "driver" / "report.json"
JUNIT = BUILD / "tests" / "junit.xml"

# cells of the plan (architecture, Blocks) and its planted faults with the check each must fail
PLANNED_CELLS = ("retab_driver", "retab_presyn", "retab_buffer", "retab_bias", "retab_row32")
PLANNED_FAULTS = {
    "buffer_quarter_width": "spec:buffer_noise",
    "buffer_quarter_width_offset": "spec:buffer_offset",
    "hold_capacitor_halved_window": "spec:charge_window",
    "track_opened": "lvs",
    "cmim_spacing_cut": "drc",
}
# rows that the project adds to the driver, with their figures
PLANNED_ROWS = {"first_charge_window": "spike.charge_first_fc", "synapse_idle": "spike.idle_na"}

# how signoff notes a stretch row in its spec check; only "met" holds after extraction
STRETCH_NOTE = re.compile(r"stretch row (\S+), (.+?): ")
STRETCH_STATUSES = ("met", "missed", "met on the schematic", "missed on the schematic", "not measured")

JUNIT_OUTCOMES = {"error": "error", "failure": "failed", "skipped": "skipped"}
GUARD_RING_CLEAN = "guard_ring: retab_buffer clean"
TRACK_SHIELDED = 0.90
OPENVAF_SECONDS = 300


@dataclasses.dataclass
class Run:
    """What one `make check` left: signoff's report and the test cases of the JUnit report, each None where it could
    not be read, with the project folder and the build folder that the evidence is read from."""

    report: dict | None
    tests: list | None
    report_path: Path = REPORT
    root: Path = ROOT
    build: Path = BUILD

    @property
    def limits(self):
        return self.root / "signoff" / "driver.limits.toml"

    @property
    def configuration(self):
        return self.root / "signoff" / "driver.toml"


@dataclasses.dataclass
class Judgement:
    """A key of the pending list, whether it must stand (None when the run leaves it undecided), what was seen, and
    whether it stands."""

    key: str
    wanted: bool | None
    seen: str
    listed: bool

    @property
    def agrees(self):
        return self.wanted is not None and self.wanted == self.listed

    def error(self, path):
        if self.wanted is None:
            return f"{self.key} is undecided: {self.seen}"
        if self.wanted:
            return f"{self.key} must stand in {relative(path)}: {self.seen}"
        return f"{self.key} must be removed from {relative(path)}: {self.seen}"


class Short(Exception):
    """The evidence of a part falls short, for the reason given."""


def rows(path=PENDING):
    """{key: reason} of the pending list. A row with no reason, or a key with no check, is refused."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RetabError(f"{path}: cannot read the pending list ({error.strerror})") from None
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if key.count(":") < 1 or len(reason.split()) < 3:
            raise RetabError(f"{path}:{number}: a row is KEY followed by a reason of three words or more")
        if key in found:
            raise RetabError(f"{path}:{number}: {key} is listed twice")
        found[key] = reason.strip()
    return found


def wanted(limits_path=spec.LIMITS, configuration_path=spec.CONFIGURATION):
    """The project's own keys that must stand in the pending list for what the configuration does not build yet.

    A locked row with no bench, or a goal with no figure, fails in signoff unless its driver: row is listed, so
    those keys are left to signoff. A stretch row whose bench and cell are configured is judged from the report by
    judge().
    """
    limits = spec._read_toml(limits_path)
    configuration = spec._read_toml(configuration_path)
    benches = {entry["name"] for entry in configuration.get("bench", [])}
    cells = {entry["name"] for entry in configuration.get("cell", [])}
    faults = {entry.get("name") for entry in configuration.get("fault", [])}
    keys = [f"retab:cell:{cell}" for cell in PLANNED_CELLS if cell not in cells]
    for entry in limits.get("spec", []):
        source, _, _ = entry["figure"].rpartition(".")
        size = entry["figure"].endswith(".area_um2")
        if (source in cells) if size else (source in benches and entry.get("cell") in cells):
            continue
        if entry.get("stretch"):
            keys.append(f"retab:stretch:{entry['name']}")
        if not size and source not in benches:
            keys.append(f"retab:bench:{source}")
    own = {entry["name"] for entry in configuration.get("spec", [])}
    keys += [f"retab:row:{name}" for name in PLANNED_ROWS if name not in own]
    keys += [f"retab:fault:{name}" for name in PLANNED_FAULTS if name not in faults]
    return list(dict.fromkeys(keys))


def absent(path=PENDING, limits_path=spec.LIMITS, configuration_path=spec.CONFIGURATION):
    listed = rows(path)
    return [key for key in wanted(limits_path, configuration_path) if key not in listed]


def built(path=PENDING, configuration_path=spec.CONFIGURATION):
    """The rows of the list for a cell, bench, own row or planted fault that the configuration already has."""
    configuration = spec._read_toml(configuration_path)
    tables = {"cell": "cell", "bench": "bench", "row": "spec", "fault": "fault"}
    names = {kind: {entry.get("name") for entry in configuration.get(table, [])} for kind, table in tables.items()}
    return [key for key in rows(path)
            if (parts := key.split(":"))[0] == "retab" and len(parts) == 3 and parts[2] in names.get(parts[1], set())]


def read_report(path=REPORT):
    """signoff's report.json, refused unless it has a name, figures and checks with their items and notes."""
    report = results.read_json(path, "signoff's report")
    if not isinstance(report, dict) or not isinstance(report.get("name"), str) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("figures"), dict) or not isinstance(report.get("checks"), dict):
        raise RetabError(f"{path}: is not a signoff report with a name, a verdict, figures and checks")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str) \
                or not isinstance(check.get("items"), list) or not isinstance(check.get("notes"), list) \
                or not all(isinstance(item, dict) and isinstance(item.get("name"), str) for item in check["items"]):
            raise RetabError(f"{path}: check {name} needs a status, named items and notes")
    return report


def read_tests(path=JUNIT):
    """[(classname, name, outcome)] of the test cases of a JUnit XML report, the outcome passed, failed, error or
    skipped."""
    try:
        tree = ElementTree.parse(path)
    except OSError as error:
        raise RetabError(f"{path}: cannot read the JUnit report ({error.strerror})") from None
    except ElementTree.ParseError as error:
        raise RetabError(f"{path}: not valid XML ({error})") from None
    if tree.getroot().tag not in ("testsuites", "testsuite"):
        raise RetabError(f"{path}: is not a JUnit report; its root is {tree.getroot().tag}")
    found = []
    for case in tree.getroot().iter("testcase"):
        classname, name = case.get("classname"), case.get("name")
        if classname is None or not name:
            raise RetabError(f"{path}: a test case has no classname or no name")
        tags = {child.tag for child in case}
        outcome = next((JUNIT_OUTCOMES[tag] for tag in JUNIT_OUTCOMES if tag in tags), "passed")
        found.append((classname, name, outcome))
    if not found:
        raise RetabError(f"{path}: holds no test case")
    return found


def load(report_path=REPORT, tests_path=JUNIT, root=ROOT, build=BUILD):
    """The run that the step judges. A missing or garbled report or JUnit file fails it."""
    return Run(read_report(report_path), read_tests(tests_path), Path(report_path), Path(root), Path(build))


def _report(run):
    if run.report is None:
        raise Short("signoff's report could not be read")
    return run.report


def _item(run, check, name):
    items = [item for item in _report(run)["checks"].get(check, {}).get("items", []) if item.get("name") == name]
    if len(items) != 1:
        raise Short(f"signoff's {check} check has {len(items) or 'no'} items named {name}")
    return items[0]


def _read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise Short(f"cannot read {relative(path)} ({error.strerror})") from None


def tested(module, word, run):
    """A passed test of the module whose name holds the word, and no failed or errored test in the module."""
    if run.tests is None:
        raise Short("the JUnit report could not be read")
    dotted = module.removesuffix(".py").replace("/", ".")
    # A module that cannot be collected shows as one errored case named after it, with no classname.
    found = [(name, outcome) for classname, name, outcome in run.tests
             if classname == dotted or classname.startswith(dotted + ".") or (not classname and name == dotted)]
    if not found:
        raise Short(f"no test of {module} ran")
    failed = [name for name, outcome in found if outcome in ("failed", "error")]
    if failed:
        more = f", and {len(failed) - 1} more" if len(failed) > 1 else ""
        raise Short(f"{failed[0]} of {module} failed or errored{more}")
    if not any(word in name and outcome == "passed" for name, outcome in found):
        raise Short(f"no test of {module} whose name holds {word} passed")
    return f"a {word} test of {module} passed and none there failed"


def psrr_bench(run):
    """A psrr row with a limit, a psrr bench, and the row's spec item passed in the report."""
    configuration = spec._read_toml(run.configuration)
    entries = [entry for entry in configuration.get("spec", []) if str(entry.get("figure", "")).startswith("psrr.")]
    if not entries:
        raise Short(f"{relative(run.configuration)} has no row on a psrr. figure")
    if not any(bench.get("name") == "psrr" for bench in configuration.get("bench", [])):
        raise Short(f"{relative(run.configuration)} has no [[bench]] named psrr")
    for entry in entries:
        if "min" not in entry and "max" not in entry:
            raise Short(f"row {entry.get('name')} has neither min nor max")
        item = _item(run, "spec", entry.get("name"))
        if item.get("status") != "pass":
            raise Short(f"the spec item of row {entry['name']} is {item.get('status')}")
    return f"rows {', '.join(entry['name'] for entry in entries)} pass in the report"


def _list_table_rows(text):
    """The rows of every list-table of a reStructuredText text, as the first line of each cell."""
    found, inside = [], False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(".. list-table::"):
            inside = True
            continue
        if stripped and not line[0].isspace():
            inside = False
        if not inside:
            continue
        if match := re.fullmatch(r"\*\s+-(?:\s+(.*))?", stripped):
            found.append([match[1] or ""])
        elif (match := re.fullmatch(r"-(?:\s+(.*))?", stripped)) and found:
            found[-1].append(match[1] or "")
    return found


def _same_to_four_digits(printed, value):
    return f"{printed:.3e}" == f"{value:.3e}"


def datasheet(run):
    """doc/datasheet.rst prints figures of the report to 4 significant digits, every locked figure that it holds."""
    path = run.root / "doc" / "datasheet.rst"
    figures = _report(run)["figures"]
    printed = []
    for cells in _list_table_rows(_read(path)):
        name = cells[0].strip("`* ")
        if name not in figures:
            continue
        if len(cells) < 2 or not cells[1].split():
            raise Short(f"{relative(path)} prints {name} with no value")
        try:
            value = float(cells[1].split()[0])
        except ValueError:
            raise Short(f"{relative(path)} prints {name} as {cells[1]!r}, which is not a number") from None
        if not _same_to_four_digits(value, figures[name]):
            raise Short(f"{relative(path)} prints {name} as {cells[1]}, where the report holds {figures[name]:.6g}")
        printed.append(name)
    if not printed:
        raise Short(f"{relative(path)} has no list-table row that pairs a figure of the report with a value")
    locked = [f"spec.{entry['name']}" for entry in spec._read_toml(run.limits).get("spec", [])]
    missing = [name for name in locked if name in figures and name not in printed]
    if missing:
        raise Short(f"{relative(path)} does not print {', '.join(missing)}")
    return f"{len(printed)} figures of {relative(path)} equal the report's to 4 significant digits"


def _records(text):
    """The records of an xschem file, a brace group running over as many lines as it needs."""
    found, current, depth, escaped = [], [], 0, False
    for char in text:
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == "{":
            depth += 1
        elif char == "}":
            depth = max(depth - 1, 0)
        if char == "\n" and depth == 0:
            found.append("".join(current))
            current = []
        else:
            current.append(char)
    found.append("".join(current))
    return [record.split(None, 1) for record in found if record.strip()]


def _attributes(record):
    body = record[1] if len(record) > 1 else ""
    body = body[body.find("{") + 1:body.rfind("}")] if "{" in body else ""
    return {key: value.strip('"') for key, value in re.findall(r'(\w+)=("(?:\\.|[^"\\])*"|\S*)', body)}


def _ports(path, cell):
    for card in schematic.cards(_read(path)):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports = words[2:words.index("params:")] if "params:" in words else words[2:]
            return [port.upper() for port in ports if "=" not in port]
    raise Short(f"{relative(path)} has no .subckt {cell}")


def symbol(run):
    """views/retab_driver.sym is a subcircuit symbol with one named pin box for each port of retab_driver."""
    path = run.root / "views" / "retab_driver.sym"
    records = _records(_read(path))
    ports = _ports(run.root / "views" / "retab_driver.spice", "retab_driver")
    if not any(record[0] == "K" and _attributes(record).get("type") == "subcircuit" for record in records):
        raise Short(f"{relative(path)} has no K {{type=subcircuit}} record")
    pins = [_attributes(record).get("name", "").upper() for record in records
            if record[0] == "B" and len(record) > 1 and record[1].split()[0] == "5"]
    if "" in pins:
        raise Short(f"{relative(path)} has a pin box with no name")
    if len(set(pins)) != len(pins):
        raise Short(f"{relative(path)} has two pin boxes of one name")
    if set(pins) != set(ports):
        raise Short(f"{relative(path)} has pins {' '.join(sorted(pins)) or 'none'} against ports {' '.join(sorted(ports))}")
    return f"{relative(path)} has a pin for each of the {len(ports)} ports of retab_driver"


def lef(run):
    """signoff's lef check passes with a passed item retab_driver."""
    check = _report(run)["checks"].get("lef")
    if check is None:
        raise Short("the report has no lef check")
    if check["status"] != "pass":
        raise Short(f"signoff's lef check is {check['status']}")
    item = _item(run, "lef", "retab_driver")
    if item.get("status") != "pass":
        raise Short(f"lef:retab_driver is {item.get('status')}")
    return "signoff's lef check passes on retab_driver"


def _osdi_modules(path):
    # Read the names from the descriptor table of the library, which ngspice loads the same way. Each descriptor
    # begins with the module's name, and OpenVAF writes a library with no descriptor for a file with no module.
    try:
        library = ctypes.CDLL(str(path.resolve()))
        count = ctypes.c_uint32.in_dll(library, "OSDI_NUM_DESCRIPTORS").value
        size = ctypes.c_uint32.in_dll(library, "OSDI_DESCRIPTOR_SIZE").value
        table = ctypes.addressof(ctypes.c_char.in_dll(library, "OSDI_DESCRIPTORS"))
        return [ctypes.c_char_p.from_address(table + number * size).value.decode() for number in range(count)]
    except (OSError, ValueError, UnicodeDecodeError) as error:
        raise Short(f"openvaf wrote {path.name}, which is no OSDI library that can be read ({error})") from None


def verilog_a(run):
    """views/retab_driver.va compiles with OpenVAF into a model of retab_driver, and a driver test of
    tests/test_verilog_a.py passed."""
    source = run.root / "views" / "retab_driver.va"
    if not source.is_file():
        raise Short(f"there is no {relative(source)}")
    if shutil.which("openvaf") is None:
        raise Short("openvaf is not on PATH")
    run.build.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="openvaf_", dir=run.build) as folder:
        compiled = Path(folder) / "retab_driver.osdi"
        try:
            done = subprocess.run(["openvaf", str(source), "-o", str(compiled)], capture_output=True, text=True,
                                  timeout=OPENVAF_SECONDS)
        except subprocess.TimeoutExpired:
            raise Short(f"openvaf did not compile {relative(source)} within {OPENVAF_SECONDS} s") from None
        if done.returncode:
            last = (done.stderr.strip().splitlines() or ["no message"])[-1]
            raise Short(f"openvaf exited with {done.returncode} on {relative(source)}: {last}")
        if not compiled.is_file() or not compiled.stat().st_size:
            raise Short(f"openvaf wrote no {compiled.name} for {relative(source)}")
        modules = _osdi_modules(compiled)
    if "retab_driver" not in modules:
        raise Short(f"{relative(source)} compiles into {', '.join(modules) or 'no module'}, not retab_driver")
    return f"{relative(source)} compiles into retab_driver, and " + tested("tests/test_verilog_a.py", "driver", run)


def guard_ring(run):
    """A planted test of tests/test_guard_ring.py passed, and the rules group found retab_buffer clean."""
    passed = tested("tests/test_guard_ring.py", "planted", run)
    path = run.build / "rules" / "guard_ring.txt"
    lines = _read(path).splitlines()
    if not lines or lines[-1].strip() != GUARD_RING_CLEAN:
        raise Short(f"the last line of {relative(path)} is {lines[-1].strip() if lines else 'missing'}, not {GUARD_RING_CLEAN}")
    return f"{passed}, and {relative(path)} ends in {GUARD_RING_CLEAN}"


def laid_out(cell, run):
    """The drc, lvs and pex items of the cell pass."""
    for check in ("drc", "lvs", "pex"):
        item = _item(run, check, cell)
        if item.get("status") != "pass":
            raise Short(f"{check}:{cell} is {item.get('status')}")
    return f"drc, lvs and pex pass on {cell}"


def _pieces(found, net):
    # With parasitics "rc", signoff names the further pieces of a net NET__*.
    return {name for name in found if name == net or name.startswith(net + "__")}


def shielded_track(run):
    """retab_row32 passes drc, lvs and pex, and most of TRACK's extracted wiring capacitance is to VSS."""
    laid_out("retab_row32", run)
    netlist = run.report_path.parent / "netlists" / "retab_row32.spice"
    found = wiring.capacitances(netlist)
    track, ground = _pieces(found, "TRACK"), _pieces(found, "VSS")
    total = sum(value for net in track for other, value in found[net].items() if other not in track)
    if not total:
        raise Short(f"{relative(netlist)} holds no wiring capacitance of TRACK to another net")
    share = sum(value for net in track for other, value in found[net].items() if other in ground) / total
    if share < TRACK_SHIELDED:
        raise Short(f"{share:.1%} of TRACK's {total:.2f} fF of wiring is to VSS, less than {TRACK_SHIELDED:.0%}")
    return f"{share:.1%} of TRACK's {total:.2f} fF of wiring is to VSS"


def lv_variant(run):
    """The 1.2 V variant's own sign-off run, beside the driver's, ends in PASS."""
    folder = run.report_path.parent
    path = folder.with_name(folder.name + "_lv") / "report.json"
    report = read_report(path)
    if report["verdict"] != "PASS":
        raise Short(f"{relative(path)} has the verdict {report['verdict']}")
    return f"{relative(path)} has the verdict PASS"


# each part with no locked limit, with the evidence that clears its row
PARTS = {
    "retab:tool:search": (functools.partial(tested, "tests/test_search.py", "real_candidate"),
                          "a real_candidate test of tests/test_search.py passed, none there failed"),
    "retab:tool:phase_margin_model": (functools.partial(tested, "tests/test_loop_model.py", "loop_bench"),
                                      "a loop_bench test of tests/test_loop_model.py passed, none there failed"),
    "retab:tool:bias_model": (functools.partial(tested, "tests/test_bias_model.py", "bias_bench"),
                              "a bias_bench test of tests/test_bias_model.py passed, none there failed"),
    "retab:bench:psrr": (psrr_bench, "a psrr row with a limit and a psrr bench, the row passed in the report"),
    "retab:view:datasheet": (datasheet, "doc/datasheet.rst prints the report's figures to 4 significant digits"),
    "retab:view:symbol": (symbol, "views/retab_driver.sym has a pin for each port of .subckt retab_driver"),
    "retab:view:lef": (lef, "signoff's lef check passes with retab_driver"),
    "retab:view:verilog_a": (verilog_a, "OpenVAF compiles views/retab_driver.va, a driver test of "
                                        "tests/test_verilog_a.py passed"),
    "retab:rule:guard_ring": (guard_ring, "a planted test of tests/test_guard_ring.py passed, "
                                          "build/rules/guard_ring.txt ends clean"),
    "retab:layout:shielded_track": (shielded_track, "retab_row32 passes drc, lvs and pex, 90% of TRACK's wiring "
                                                    "to VSS"),
    "retab:phase2:weight_dac": (functools.partial(laid_out, "retab_weight_dac"),
                                "retab_weight_dac passes drc, lvs and pex"),
    "retab:phase2:neuron": (functools.partial(laid_out, "retab_neuron"), "retab_neuron passes drc, lvs and pex"),
    "retab:phase2:lv_variant": (lv_variant, "build/signoff/driver_lv/report.json has the verdict PASS"),
}


def evidence(key, run):
    """(met, what was seen) for a part of PARTS. A check that cannot be made leaves the part unmet."""
    check, _ = PARTS[key]
    try:
        return True, check(run)
    except Short as short:
        return False, str(short)
    except RetabError as error:
        return False, str(error)


def stretch_notes(report, limits_path):
    """{name: (status, seen)} of every stretch row of the locked limits, the status None where the spec check notes
    the row not once or in no known form."""
    notes = [str(note) for note in report["checks"].get("spec", {}).get("notes", [])]
    found = {}
    for entry in spec._read_toml(limits_path).get("spec", []):
        if not entry.get("stretch"):
            continue
        name = entry["name"]
        statuses = [match[2] for note in notes if (match := STRETCH_NOTE.match(note)) and match[1] == name]
        if len(statuses) != 1:
            found[name] = None, f"the spec check notes stretch row {name} {len(statuses) or 'no'} times"
        elif statuses[0] not in STRETCH_STATUSES:
            found[name] = None, f"the spec check notes stretch row {name} as {statuses[0]!r}, a form not known here"
        else:
            found[name] = statuses[0], f"stretch row {statuses[0]}"
    return found


def judge(run, path=PENDING):
    """Each stretch row, own row and part judged from the run, against the keys of the pending list."""
    if run.report is None:
        raise RetabError(f"{run.report_path}: signoff's report could not be read, so nothing can be judged")
    listed = rows(path)
    judged = []
    for name, (status, seen) in stretch_notes(run.report, run.limits).items():
        key = f"retab:stretch:{name}"
        judged.append(Judgement(key, None if status is None else status != "met", seen, key in listed))
    items = run.report["checks"].get("spec", {}).get("items", [])
    for entry in spec._read_toml(run.configuration).get("spec", []):
        key = f"{run.report['name']}:spec:{entry['name']}"
        found = [item for item in items if item["name"] == entry["name"]]
        if len(found) != 1:
            seen = f"the spec check has {len(found) or 'no'} items of own row {entry['name']}"
            judged.append(Judgement(key, None, seen, key in listed))
        else:
            status = found[0].get("status")
            judged.append(Judgement(key, status != "pass", f"own row, its spec item is {status}", key in listed))
    for key in PARTS:
        met, seen = evidence(key, run)
        judged.append(Judgement(key, not met, seen, key in listed))
    return judged


def text(judged):
    lines = []
    for judgement in judged:
        state = "undecided" if judgement.wanted is None else "wanted" if judgement.wanted else "met"
        lines.append(f"{'ok' if judgement.agrees else 'ERROR':5s} {judgement.key:44s} {state:9s} "
                     f"{'listed' if judgement.listed else 'unlisted':8s}  {judgement.seen}")
    return "\n".join(lines) + "\n"
