import math

import yaml

from . import ROOT, RetabError

SIZING = ROOT / "design" / "driver.yaml"

# kit minimum lengths of the thick-oxide devices, in um
MINIMUM_LENGTH = {"nmos": 0.45, "pmos": 0.40}
MINIMUM_WIDTH = 0.30
MINIMUM_MIM = 1.14

PRESYN_DEVICES = ("hold", "hold_dummy", "dummy_diode", "steer", "boost", "leak_reference", "leak", "logic_nmos",
                  "logic_pmos", "delay_source", "boost_delay_source")
PRESYN_UNITS = ("charge_unit", "cascode")
PRESYN_CAPACITORS = ("hold_capacitor", "leak_capacitor", "tail_capacitor", "steer_capacitor", "boost_capacitor")
WIRED_PORTS = ("D", "VSYN")
# each device of the buffer with the kind that its place in the circuit needs
BUFFER_DEVICES = {
    "input_pmos": "pmos", "bias_diode": "pmos", "tail_p": "pmos", "fold_source": "pmos", "class_source": "pmos",
    "cascode_source": "pmos", "cascode_n_stack": "nmos", "cascode_p_upper": "pmos", "cascode_p_lower": "pmos",
    "current_switch": "pmos", "tail_n": "nmos", "fold_sink": "nmos", "cascode_p": "pmos", "cascode_n": "nmos",
    "class_n": "nmos", "class_p": "pmos", "class_n_stack": "nmos", "class_p_stack": "pmos", "output_n": "nmos",
    "output_n_replica": "nmos", "output_p": "pmos", "output_p_replica": "pmos", "boost_source": "pmos",
    "boost_class_source": "pmos", "boost_sink": "nmos", "logic_nmos": "nmos", "logic_pmos": "pmos",
    "extension_source": "nmos", "limit_sink": "nmos", "limit_diode": "nmos", "limit_mirror": "nmos",
    "limit_source": "pmos",
}
BUFFER_CAPACITORS = ("compensation_capacitor", "switched_capacitor", "bias_capacitor", "cascode_capacitor",
                     "extension_capacitor")


def _number(path, where, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RetabError(f"{path}: {where} must be a number, not {value!r}")
    if value < least:
        raise RetabError(f"{path}: {where} = {value} is below the kit minimum {least}")
    return float(value)


def _count(path, where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise RetabError(f"{path}: {where} must be a whole number of 1 or more, not {value!r}")
    return value


def _entry(path, where, table, capacitor, units=True):
    if not isinstance(table, dict):
        raise RetabError(f"{path}: {where} is missing or is not a table")
    wanted = {"w", "l"} | ({"units"} if units else set()) | (set() if capacitor else {"model", "fingers"})
    if missing := sorted(wanted - table.keys()):
        raise RetabError(f"{path}: {where} lacks {', '.join(missing)}")
    if extra := sorted(table.keys() - wanted):
        raise RetabError(f"{path}: {where} has unknown keys {', '.join(extra)}")
    entry = {"units": _count(path, f"{where}.units", table["units"])} if units else {}
    if capacitor:
        entry["w"] = _number(path, f"{where}.w", table["w"], MINIMUM_MIM)
        entry["l"] = _number(path, f"{where}.l", table["l"], MINIMUM_MIM)
        return entry
    if table["model"] not in MINIMUM_LENGTH:
        raise RetabError(f"{path}: {where}.model must be nmos or pmos, not {table['model']!r}")
    entry["model"] = table["model"]
    entry["fingers"] = _count(path, f"{where}.fingers", table["fingers"])
    entry["l"] = _number(path, f"{where}.l", table["l"], MINIMUM_LENGTH[table["model"]])
    entry["w"] = _number(path, f"{where}.w", table["w"], MINIMUM_WIDTH * entry["fingers"])
    return entry


def _wiring(path, table):
    if not isinstance(table, dict) or sorted(table) != sorted(WIRED_PORTS):
        raise RetabError(f"{path}: wiring must give the allowance in fF of each of {', '.join(WIRED_PORTS)}, and of no other net")
    found = {}
    for net in WIRED_PORTS:
        value = table[net]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RetabError(f"{path}: wiring.{net} must be a number, not {value!r}")
        if value < 0:
            raise RetabError(f"{path}: wiring.{net} = {value} is below zero")
        found[net] = float(value)
    return found


def load(path=SIZING):
    """The sizes of a sizing file, checked entry by entry: those of the presynapse, with M_mir built from units of
    M_in, and those of the buffer under the key buffer."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RetabError(f"{path}: cannot read the sizing file ({error.strerror})") from None
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise RetabError(f"{path}: not valid YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(data, dict) or not isinstance(data.get("presyn"), dict):
        raise RetabError(f"{path}: has no presyn table")
    if extra := sorted(data.keys() - {"synapse_input", "buffer_input", "presyn", "buffer", "wiring"}):
        raise RetabError(f"{path}: has unknown entries {', '.join(extra)}")
    block = data["presyn"]
    if extra := sorted(block.keys() - {"mirror_units", "sink_units", *PRESYN_DEVICES, *PRESYN_UNITS, *PRESYN_CAPACITORS}):
        raise RetabError(f"{path}: presyn has unknown entries {', '.join(extra)}")
    synapse_input = _entry(path, "synapse_input", data.get("synapse_input"), False, units=False)
    sizes = {"synapse_input": synapse_input,
             "mirror": synapse_input | {"units": _count(path, "presyn.mirror_units", block.get("mirror_units"))}}
    sizes["buffer_input"] = _entry(path, "buffer_input", data.get("buffer_input"), False, units=False)
    sizes["wiring"] = _wiring(path, data.get("wiring"))
    sizes |= {name: _entry(path, f"presyn.{name}", block.get(name), False) for name in PRESYN_DEVICES}
    sizes |= {name: _entry(path, f"presyn.{name}", block.get(name), False, units=False) | {"units": 1} for name in PRESYN_UNITS}

    # The reference unit sits in the middle of the sink units, which is common-centroid only for an even count.
    sizes["sink_units"] = _count(path, "presyn.sink_units", block.get("sink_units"))
    if sizes["sink_units"] % 2:
        raise RetabError(f"{path}: presyn.sink_units must be even, so that the reference unit has as many sink units on either side")
    cascode = sizes["cascode"]
    sizes["sink_cascode"] = cascode | {"w": cascode["w"] * sizes["sink_units"], "fingers": cascode["fingers"] * sizes["sink_units"]}

    # dummies at the ends of the matched groups, each one unit or one finger of its group
    sizes["mirror_dummy"] = synapse_input | {"w": synapse_input["w"] / synapse_input["fingers"], "fingers": 1, "units": 1}
    sizes["steer_end"] = sizes["steer"] | {"units": 1}
    sizes["leak_unit"] = sizes["leak"] | {"units": 1}

    # The leak and reference units interleave in a row that reads the same from either end, so both have their
    # centroid at its middle. That needs one unit size and at most one odd count.
    reference, leak = sizes["leak_reference"], sizes["leak"]
    if {key: value for key, value in reference.items() if key != "units"} != {key: value for key, value in leak.items() if key != "units"}:
        raise RetabError(f"{path}: presyn.leak and presyn.leak_reference must be one unit size, since the layout interleaves them")
    if reference["units"] % 2 and leak["units"] % 2:
        raise RetabError(f"{path}: presyn.leak.units and presyn.leak_reference.units are both odd, so they cannot share a centroid")
    counts, sizes["leak_row"] = {"a": 0, "b": 0}, []
    for kind in interleaved(leak["units"], reference["units"]):
        counts[kind] += 1
        name, units = ("leak", leak["units"]) if kind == "a" else ("leak_reference", reference["units"])
        sizes["leak_row"].append(f"{name}{counts[kind]}" if units > 1 else name)
    sizes |= {name: _entry(path, f"presyn.{name}", block.get(name), True) for name in PRESYN_CAPACITORS}
    if sizes["hold_capacitor"]["units"] < 2:
        raise RetabError(f"{path}: presyn.hold_capacitor needs two or more cmim units")
    sizes["buffer"] = _buffer(path, data.get("buffer"), sizes["buffer_input"])
    return sizes


def _buffer(path, block, input_nmos):
    """The buffer's sizes, one device or capacitor per entry, with the NMOS input device of buffer_input."""
    if not isinstance(block, dict):
        raise RetabError(f"{path}: has no buffer table")
    if extra := sorted(block.keys() - {*BUFFER_DEVICES, *BUFFER_CAPACITORS}):
        raise RetabError(f"{path}: buffer has unknown entries {', '.join(extra)}")
    sizes = {name: _entry(path, f"buffer.{name}", block.get(name), False, units=False) | {"units": 1} for name in BUFFER_DEVICES}
    sizes |= {name: _entry(path, f"buffer.{name}", block.get(name), True, units=False) | {"units": 1} for name in BUFFER_CAPACITORS}
    for name, kind in BUFFER_DEVICES.items():
        if sizes[name]["model"] != kind:
            raise RetabError(f"{path}: buffer.{name} must have model {kind}")
    sizes["input_nmos"] = input_nmos | {"units": 1}
    return sizes


def interleaved(first, second):
    """Names "a" and "b", first of one and second of the other, spread evenly in an order that reads the same from either end.

    Where both stand at one place in the half, the one with an odd count, which takes the middle, goes first, so
    that the two alternate through the middle.
    """
    leading = "b" if second % 2 or (second > first and not first % 2) else "a"
    half = [("a", (n + 0.5) / (first // 2)) for n in range(first // 2)] + [("b", (n + 0.5) / (second // 2)) for n in range(second // 2)]
    half = [name for name, _ in sorted(half, key=lambda pair: (pair[1], pair[0] != leading))]
    middle = ["a"] * (first % 2) + ["b"] * (second % 2)
    return half + middle + half[::-1]
