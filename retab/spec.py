import math
import tomllib
from pathlib import Path

import yaml

from . import KIT, ROOT, RetabError

SPEC = ROOT / "spec" / "driver.yaml"
LIMITS = ROOT / "signoff" / "driver.limits.toml"
CONFIGURATION = ROOT / "signoff" / "driver.toml"

ROW_KEYS = {"figure", "cell", "min", "max", "unit", "stretch", "samples", "statistic", "corners"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}


def _read_yaml(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise RetabError(f"{path}: cannot read the specification ({error.strerror})") from None
    try:
        return yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise RetabError(f"{path}: not valid YAML ({str(error).splitlines()[0]})") from None


def _read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise RetabError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RetabError(f"{path}: not valid TOML ({error})") from None


def _limit(path, name, row, key):
    value = row.get(key)
    if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)):
        raise RetabError(f"{path}: row {name} has {key} = {value!r}, which is not a number")
    return value


def _rows(path, table, what):
    if not isinstance(table, dict) or not table:
        raise RetabError(f"{path}: has no {what} table")
    rows = {}
    for name, row in table.items():
        if not isinstance(row, dict):
            raise RetabError(f"{path}: row {name} is not a table")
        if extra := sorted(row.keys() - ROW_KEYS):
            raise RetabError(f"{path}: row {name} has unknown keys {', '.join(extra)}")
        if not isinstance(row.get("figure"), str) or "." not in row["figure"]:
            raise RetabError(f"{path}: row {name} needs its figure as BENCH.NAME")
        low, high = _limit(path, name, row, "min"), _limit(path, name, row, "max")
        if low is None and high is None and not row.get("stretch"):
            raise RetabError(f"{path}: row {name} has no limit")
        if low is not None and high is not None and low > high:
            raise RetabError(f"{path}: row {name} has min above max")
        rows[name] = dict(row)
    return rows


def load(path=SPEC):
    """The specification table, with its kit, corners, rows, goals, benches and ranges checked for form."""
    data = _read_yaml(path)
    if not isinstance(data, dict):
        raise RetabError(f"{path}: is not a table")
    if data.get("kit") != KIT:
        raise RetabError(f"{path}: kit {data.get('kit')!r} is not {KIT}, the only kit this tool sizes for")
    corners = data.get("corners")
    if not isinstance(corners, list) or not corners:
        raise RetabError(f"{path}: has no corners")
    for corner in corners:
        if not isinstance(corner, dict) or not {"name", "process", "vdd", "temp"} <= corner.keys() or corner.keys() - CORNER_KEYS:
            raise RetabError(f"{path}: corner {corner!r} needs name, process, vdd and temp, and nothing but res and cap besides")
    for key in ("benches", "ranges"):
        if not isinstance(data.get(key), dict):
            raise RetabError(f"{path}: has no {key} table")
    data["rows"] = _rows(path, data.get("rows"), "rows")
    data["own_rows"] = _rows(path, data.get("own_rows"), "own_rows")
    return data


def highest_supply(path=SPEC):
    """The highest VDD of the operating range of the specification, in V."""
    found = load(path)["ranges"].get("vdd_v")
    if not isinstance(found, list) or len(found) != 2 or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
            for value in found) or found[0] > found[1]:
        raise RetabError(f"{path}: ranges.vdd_v must be the lowest and the highest supply in V, not {found!r}")
    return float(found[1])


def corners(names=None, path=SPEC, configuration=None):
    """The corners with the given names, in their order, or all of them: those of the specification, or those of a
    signoff configuration with the files that it includes when one is given."""
    found = load(path)["corners"] if configuration is None else configuration_corners(configuration)
    source = path if configuration is None else configuration
    if names is None:
        return found
    known = [corner["name"] for corner in found]
    unknown = sorted(set(names) - set(known))
    if unknown or not names:
        raise RetabError(f"{source}: has no corner {', '.join(unknown) or 'in an empty list'}; "
                         f"its corners are {', '.join(known)}")
    return [corner for corner in found if corner["name"] in names]


def configuration_corners(configuration_path, included=()):
    """The corners of a signoff configuration, those of its included files first, as signoff reads them."""
    configuration_path = Path(configuration_path)
    if configuration_path in included:
        raise RetabError(f"{configuration_path}: includes itself")
    data = _read_toml(configuration_path)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not isinstance(includes, list) or not all(isinstance(name, str) for name in includes):
        raise RetabError(f"{configuration_path}: include is {includes!r}, not a path or a list of paths")
    found = []
    for name in includes:
        found += configuration_corners(ROOT / name, (*included, configuration_path))
    for corner in data.get("corner", []):
        if not isinstance(corner, dict) or not isinstance(corner.get("name"), str) or not corner["name"]:
            raise RetabError(f"{configuration_path}: corner {corner!r} has no name")
        if corner["name"] in (known["name"] for known in found):
            raise RetabError(f"{configuration_path}: corner {corner['name']} is named twice")
        if not {"process", "vdd", "temp"} <= corner.keys():
            raise RetabError(f"{configuration_path}: corner {corner['name']} needs process, vdd and temp")
        found.append(dict(corner))
    return found


def corner_names(configuration_path):
    """Names of the corners of a signoff configuration, as signoff sim --corner takes them."""
    return [corner["name"] for corner in configuration_corners(configuration_path)]


def _signoff_row(entry):
    return {key: entry[key] for key in ROW_KEYS if key in entry}


def _same_corner(ours, theirs):
    keys = CORNER_KEYS - {"res", "cap"}
    return all(ours.get(key) == theirs.get(key) for key in keys) and \
        all(ours.get(key, "typ") == theirs.get(key, "typ") for key in ("res", "cap"))


def differences(spec, limits_path=LIMITS, configuration_path=CONFIGURATION):
    """Every way in which the table departs from the locked limits and from the configuration's own rows."""
    limits = _read_toml(limits_path)
    found = []
    if limits.get("kit") != spec["kit"]:
        found.append(f"kit {spec['kit']} against {limits.get('kit')}")
    locked = {corner["name"]: corner for corner in limits.get("corner", [])}
    ours = {corner["name"]: corner for corner in spec["corners"]}
    for name in sorted(locked.keys() | ours.keys()):
        if name not in ours or name not in locked or not _same_corner(ours[name], locked[name]):
            found.append(f"corner {name}: {ours.get(name)} against {locked.get(name)}")
    found += _compare_rows(spec["rows"], {entry["name"]: _signoff_row(entry) for entry in limits.get("spec", [])}, limits_path)
    goals = {entry["figure"]: {key: entry[key] for key in ("value", "min", "max") if key in entry} for entry in limits.get("goal", [])}
    if spec.get("goals") != goals:
        found.append(f"goals {spec.get('goals')} against {goals} in {limits_path.name}")
    configuration = _read_toml(configuration_path)
    own = {entry["name"]: _signoff_row(entry) for entry in configuration.get("spec", [])}
    found += _compare_rows(spec["own_rows"], own, configuration_path)
    return found


def _compare_rows(ours, theirs, path):
    found = []
    for name in sorted(ours.keys() | theirs.keys()):
        if name not in ours:
            found.append(f"row {name} of {path.name} is missing from the table")
        elif name not in theirs:
            found.append(f"row {name} is not in {path.name}")
        elif ours[name] != theirs[name]:
            keys = sorted(key for key in ours[name].keys() | theirs[name].keys() if ours[name].get(key) != theirs[name].get(key))
            found.append(f"row {name} differs in {', '.join(keys)}: {ours[name]} against {theirs[name]}")
    return found
