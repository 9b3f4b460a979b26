from . import ROOT, RetabError, spec

PENDING = ROOT / "signoff" / "pending"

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
    those keys are left to signoff.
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
