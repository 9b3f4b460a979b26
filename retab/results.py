import csv
import dataclasses
import datetime
import json
import math
import re
from pathlib import Path

from . import RetabError, spec

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff marks a stretch row, which gates nothing, with " (stretch)" after its status
STATUSES = tuple(status + mark for mark in ("", " (stretch)")
                 for status in ("met", "missed", "met on the schematic", "missed on the schematic"))
CORNER = re.compile(r"(\w+)")
STATISTIC = re.compile(r"(\w+), (?:sigma|sigma/mean|3sigma|mean) of \d+ samples")
SAMPLE = re.compile(r"(\w+) sample \d+")


@dataclasses.dataclass
class Row:
    name: str
    limit: str
    unit: str
    least: tuple
    greatest: tuple
    status: str
    netlists: tuple


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RetabError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RetabError(f"{where}: {text!r} is not a finite number")
    return value


def _read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RetabError(f"{path}: cannot read {what} ({error.strerror})") from None


def read_json(path, what):
    """The parsed text of a JSON file, refused when it cannot be read or is not valid JSON."""
    try:
        return json.loads(_read(path, what))
    except json.JSONDecodeError as error:
        raise RetabError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None


def names(limits_path=spec.LIMITS, configuration_path=spec.CONFIGURATION):
    """{about: row name} of every row of the locked limits and the configuration."""
    found = {}
    for path in (limits_path, configuration_path):
        for entry in spec._read_toml(path).get("spec", []):
            about = entry.get("about", entry["name"])
            if about in found:
                raise RetabError(f"{path}: rows {found[about]} and {entry['name']} have the same about text")
            found[about] = entry["name"]
    return found


def values(path):
    """{row: [(value, corner, unit, netlist)]} of a values.csv, in the order of the file."""
    lines = _read(path, "the values of the run").splitlines()
    found = {}
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise RetabError(f"{path}: the header is {header}, not {VALUES_HEADER}")
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUES_HEADER) or not all(fields[:3]):
            raise RetabError(f"{path}:{number}: a line is {', '.join(VALUES_HEADER)}, not {fields}")
        found.setdefault(fields[0], []).append((_number(fields[2], f"{path}:{number}"), fields[1], fields[3], fields[4]))
    if not found:
        raise RetabError(f"{path}: holds no value")
    return found


def table(path):
    """{about: {column: text}} of a table.md."""
    lines = [line.strip() for line in _read(path, "the table of the run").splitlines() if line.strip()]
    if len(lines) < 2:
        raise RetabError(f"{path}: holds no table")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not all(line.startswith("|") and line.endswith("|") for line in lines) or cells[0] != TABLE_HEADER:
        raise RetabError(f"{path}: is not a table with the columns {', '.join(TABLE_HEADER)}")
    found = {}
    for number, row in enumerate(cells[2:], 3):
        if len(row) != len(TABLE_HEADER):
            raise RetabError(f"{path}:{number}: has {len(row)} columns, not {len(TABLE_HEADER)}")
        found[row[0]] = dict(zip(TABLE_HEADER, row))
    return found


def cells(limits_path=spec.LIMITS, configuration_path=spec.CONFIGURATION):
    """{row name: cell} of every row of the locked limits and the configuration that names its cell."""
    return {entry["name"]: entry["cell"] for path in (limits_path, configuration_path)
            for entry in spec._read_toml(path).get("spec", []) if "cell" in entry}


def rows(folder, limits_path=spec.LIMITS, configuration_path=spec.CONFIGURATION, cell=None):
    """Each measured row of a signoff run or sim folder, with its least and greatest value and where each fell; only
    the rows of one cell when it is given."""
    folder = Path(folder)
    measured = values(folder / "spec" / "values.csv")
    if cell is not None:
        owners = cells(limits_path, configuration_path)
        measured = {name: points for name, points in measured.items() if owners.get(name) == cell}
    printed = table(folder / "spec" / "table.md")
    named = {name: about for about, name in names(limits_path, configuration_path).items()}
    found = []
    netlists = {name: tuple(sorted({point[3] for point in points})) for name, points in measured.items()}
    for name, points in measured.items():
        where = f"{folder / 'spec' / 'table.md'}: row {name}"
        if name not in named or named[name] not in printed:
            raise RetabError(f"{where} is missing")
        line = printed[named[name]]
        if line["Status"] not in STATUSES:
            raise RetabError(f"{where} has the status {line['Status']!r}, neither met nor missed")
        if units := sorted({point[2] for point in points} - {line["Unit"]}):
            raise RetabError(f"{where} is in {line['Unit']!r}, but values.csv gives it in {', '.join(units)}")
        least = min(points, key=lambda point: point[0])[:2]
        greatest = max(points, key=lambda point: point[0])[:2]

        # the table's rounded figures must be the same points
        for column, (value, _) in (("Least", least), ("Greatest", greatest)):
            if not math.isclose(_number(line[column], where), value, rel_tol=5e-4, abs_tol=1e-12):
                raise RetabError(f"{where} gives {column.lower()} {line[column]}, but values.csv gives {value:.6g}")
        found.append(Row(name, line["Limit"], line["Unit"], least, greatest, line["Status"], netlists[name]))
    return found


def figure(value):
    """Four significant digits, and whole numbers with thousands marked from 1,000 up."""
    return f"{round(value):,}" if abs(value) >= 1000 else f"{value:#.4g}"


def text(found):
    """The rows as an aligned plain-text table for the console."""
    lines = [("Row", "Limit", "Unit", "Least", "Greatest", "Status")]
    for row in found:
        lines.append((row.name, row.limit, row.unit, f"{figure(row.least[0])} at {row.least[1]}",
                      f"{figure(row.greatest[0])} at {row.greatest[1]}", row.status))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines) + "\n"


def report(folder):
    """The report.json of a signoff run folder, with the parts that name the run."""
    path = Path(folder) / "report.json"
    data = read_json(path, "the report of the run")
    if not isinstance(data, dict) or not all(key in data for key in ("version", "verdict", "inputs", "figures", "checks")):
        raise RetabError(f"{path}: lacks one of version, verdict, inputs, figures and checks")
    data["written"] = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    return data


def list_table(header, lines):
    """An RST list-table with one header row."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out += [f"   * - {line[0]}", *(f"     - {cell}" for cell in line[1:])]
    return out + [""]


def _netlists(found):
    kinds = {kind for row in found for kind in row.netlists}
    if kinds == {"layout"}:
        return "the netlist that Magic extracted from the layout"
    if kinds == {"schematic"}:
        return "the schematic netlist, since the cell has no layout yet"
    return "the netlists " + ", ".join(sorted(kinds))


def sampled(where):
    """Whether a place of values.csv is a mismatch sample or a statistic over samples, not a corner."""
    return place(where)[1] != "corner"


def _judged(found):
    if any(sampled(row.least[1]) for row in found):
        return (f"Rows without samples are judged at every corner of spec/driver.yaml, and rows with samples over "
                f"fixed-seed mismatch samples at the corners that they name, all on {_netlists(found)}.")
    return f"Each row is judged at every corner of spec/driver.yaml, on {_netlists(found)}."


def _row_table(found):
    return list_table(("Row", "Limit", "Least", "Greatest", "Status"),
                      [(f"{row.name} ({row.unit})" if row.unit else row.name, row.limit,
                        f"{figure(row.least[0])} at {row.least[1]}", f"{figure(row.greatest[0])} at {row.greatest[1]}",
                        row.status) for row in found])


def rst(found, run, configuration="signoff/driver.toml", cell=None):
    """The results section's body for doc/, naming the run that made it. With a cell, only its layout figures and the
    faults aimed at its rows are given, and faults aimed at other checks only where the cell has a layout."""
    views = [f"{path} (sha256 {digest[:12]})" for path, digest in sorted(run["inputs"].items())
             if path.endswith((".spice", ".gds")) and not path.startswith("benches/")]
    views = " and ".join(filter(None, [", ".join(views[:-1]), views[-1]])) if views else "no view"
    out = [f".. generated by `retab results` from the report of ``signoff run {configuration}``; do not edit", "",
           f"The figures below come from ``signoff run {configuration}`` (signoff {run['version']}), which ended "
           f"{run['verdict']} and wrote its report on {run['written']}. It judged {views}. {_judged(found)}", ""]
    out += _row_table(found)
    spreads = [f"{figure(row.greatest[0] / row.least[0])} for {row.name}" for row in found if row.unit == "fC" and row.least[0] > 0]
    if spreads:
        out += [f"The greatest charge over the least, the presynapse's share of the spread goal, is {' and '.join(spreads)}.", ""]
    layout = [(name, figure(value)) for name, value in sorted(run["figures"].items())
              if not name.startswith("spec.") and (cell is None or name.startswith(f"{cell}."))]
    if layout:
        out += ["The same run measured these layout figures.", ""] + list_table(("Figure", "Value"), layout)
    faults = run["checks"].get("faults", {}).get("items", [])
    if cell is not None:
        aims = {entry["name"]: entry.get("fails", "") for entry in spec._read_toml(spec.ROOT / configuration).get("fault", [])}
        shown = {row.name for row in found}
        faults = [item for item in faults if aims.get(item["name"], "").removeprefix("spec:") in shown
                  or (not aims.get(item["name"], "").startswith("spec:") and layout)]
    if faults:
        out += ["Its planted faults ended as follows.", ""]
        out += list_table(("Fault", "Status", "Result"), [(item["name"], item["status"], item["text"]) for item in faults])
    return "\n".join(out).rstrip("\n") + "\n"


def place(where):
    """(corner, kind) of a place of values.csv: a corner, a statistic over the samples at a corner, or one sample."""
    for pattern, kind in ((CORNER, "corner"), (STATISTIC, "statistic"), (SAMPLE, "sample")):
        if match := pattern.fullmatch(where):
            return match[1], kind
    raise RetabError(f"the place {where!r} is neither a corner, a statistic over samples nor one sample")


def by_corner(folder, limits_path=spec.LIMITS, configuration_path=spec.CONFIGURATION):
    """(rows, corners, {row: {corner: value}}) of a run folder, in the order of the file. A statistic over samples
    stands at its corner and single samples are left out. Every row that has a value at some corner must have one at
    every corner, so that a run that stopped part way fails here."""
    folder = Path(folder)
    path = folder / "spec" / "values.csv"

    # the checks of rows(), so that a garbled or mislabelled folder fails here as well
    found = rows(folder, limits_path, configuration_path)
    by_row, corners = {}, []
    for name, points in values(path).items():
        for value, where, _, _ in points:
            try:
                corner, kind = place(where)
            except RetabError as error:
                raise RetabError(f"{path}: row {name}: {error}") from None
            if kind == "sample":
                continue
            if corner in by_row.get(name, {}):
                raise RetabError(f"{path}: row {name} has two values at {corner}")
            by_row.setdefault(name, {})[corner] = value
            if corner not in corners:
                corners.append(corner)
    for name, at in by_row.items():
        if missing := [corner for corner in corners if corner not in at]:
            raise RetabError(f"{path}: row {name} has no value at {', '.join(missing)}")

    # a row that the run printed without any value, as after a bench that failed at every corner
    printed, named = folder / "spec" / "table.md", names(limits_path, configuration_path)
    measured = {row.name for row in found}
    if unmeasured := [named.get(about, about) for about in table(printed) if named.get(about) not in measured]:
        raise RetabError(f"{printed}: row {unmeasured[0]} has no value")
    return found, corners, by_row


def corner_rst(found, corners, table, folder, command, commit=None):
    """A list-table of every row's value at each corner, naming the command that made the folder and the commit that
    it ran on, and each row's least and greatest value over those corners with its status."""
    if not commit:
        raise RetabError(f"{folder}: the commit on which ``{command}`` ran must be given, so that the page names it")
    written = datetime.datetime.fromtimestamp((Path(folder) / "spec" / "values.csv").stat().st_mtime,
                                              datetime.timezone.utc).date().isoformat()
    out = [f".. generated by `retab results --by-corner` from the folder that ``{command}`` wrote; do not edit", "",
           f"The figures below come from ``{command}`` on commit {commit}, which wrote them on {written}.", ""]
    if any(place(row.least[1])[1] == "statistic" for row in found):
        out += ["A row with samples gives its statistic over the samples at each corner.", ""]
    names = list(table)
    lines = [(corner, *(figure(table[name][corner]) for name in names)) for corner in corners]
    out += list_table(("Corner", *names), lines)
    out += ["The least and greatest value of each row over these corners are given below with its status.", ""]
    out += _row_table([row for row in found if row.name in table])
    return "\n".join(out).rstrip("\n") + "\n"
