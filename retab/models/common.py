import datetime
import hashlib
import json
import math
import re
import time
from pathlib import Path

from .. import RetabError, netlist, ngspice, results, schematic, tables


def bench_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RetabError(f"{path}: cannot read the bench ({error.strerror})") from None


def read_bench(path, wanted):
    """The text of a bench and {name: value} of its .param cards that give a number, each name of wanted among them."""
    text = bench_text(path)
    values = {}
    for card in schematic.cards(text):
        words = card.split()
        if words[0].lower() == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                try:
                    values[name.lower()] = schematic.value(value)
                except ValueError:
                    pass
    if missing := [name for name in wanted if name not in values]:
        raise RetabError(f"{path}: the bench sets no number for {', '.join(missing)}")
    return text, values


def replace_once(text, pattern, replacement, path, what):
    text, count = re.subn(pattern, lambda _: replacement, text, flags=re.M)
    if count != 1:
        raise RetabError(f"{path}: {what} is found {count} times, not once")
    return text


def supply(text, path, corner):
    """A bench with the supply of a corner in place of the value that it names for a run by hand."""
    return replace_once(text, r"^\.param vdd=\S+$", f".param vdd={corner['vdd']}", path, "the supply parameter")


def _finger(size):
    return size["w"] / size["fingers"]


def _length(table, size):
    """The length to look a device up at, and the factor on its current; see current()."""
    longest = float(table.axes["lengths"][-1])
    if size["l"] <= longest * (1 + 1e-9):
        return size["l"], 1.0
    return longest, longest / size["l"]


def current(table, size, vgs, vds, vsb=0.0):
    """Drain current of one unit. A device longer than the table's longest length is taken as that length with its
    current scaled by the ratio of lengths, which holds for long devices in strong inversion, where it is used."""
    l, factor = _length(table, size)
    return table.value("id", l, vgs, vds, vsb, _finger(size)) * size["w"] * factor


def per_width(table, name, size, vgs, vds, vsb=0.0):
    """A quantity of one unit scaled by its width. The capacitances of a long device are taken at the longest length,
    which is right for the junction and overlap terms for which they are used."""
    return table.value(name, _length(table, size)[0], vgs, vds, vsb, _finger(size)) * size["w"]


def gm_id(table, size, vgs, vds):
    return table.value("gm_id", size["l"], vgs, vds, 0.0, _finger(size))


def gate_voltage(table, size, drain_current, vds, vsb=0.0):
    return table.vgs("id", drain_current / size["w"], size["l"], vds, vsb, _finger(size))


def diode(table, size, drain_current):
    """Gate voltage of a diode-connected unit, whose drain voltage equals it."""
    voltage = 0.6
    for _ in range(8):
        voltage = gate_voltage(table, size, drain_current, voltage)
    return voltage


def gds_factor(table, size, vgs, low, high):
    """Current at drain voltage high over that at low, from gds/ID at the middle of the two."""
    middle = 0.5 * (low + high)
    l = size["l"]
    return 1 + (high - low) * table.value("gds", l, vgs, middle, 0.0, _finger(size)) / table.value("id", l, vgs, middle, 0.0, _finger(size))


class Devices:
    """Table lookups of whole devices, with voltages of a PMOS given as magnitudes. Unlike current(), each lookup
    takes the table of the size's model and its own length, so a device longer than the table fails."""

    def __init__(self, tableset, process, temperature):
        self.tables = {kind: tableset.table(kind, process, temperature) for kind in ("nmos", "pmos")}

    def value(self, name, size, vgs, vds, vsb=0.0):
        finger = size["w"] / size["fingers"]
        scale = 1.0 if name in ("gm_id", "vth") else size["w"]
        return self.tables[size["model"]].value(name, size["l"], vgs, vds, vsb, finger) * scale

    def current(self, size, vgs, vds, vsb=0.0):
        return self.value("id", size, vgs, vds, vsb)

    def gate(self, size, current, vds, vsb=0.0):
        """VGS at which a device carries current."""
        finger = size["w"] / size["fingers"]
        return self.tables[size["model"]].vgs("id", current / size["w"], size["l"], vds, vsb, finger)

    def diode(self, size, current, vsb=0.0):
        voltage = 0.7
        for _ in range(8):
            voltage = self.gate(size, current, voltage, vsb)
        return voltage

    def point(self, size, vgs, vds, vsb=0.0):
        """Current, gm, noise densities and capacitance of a device at one bias."""
        found = {name: self.value(name, size, vgs, vds, vsb) for name in ("id", "gm", "sid", "sfl", "cgg")}
        return found | {"vgs": vgs, "vds": vds, "vsb": vsb}


def cmim(tableset, size, case):
    figures = tableset.cmim(case)
    each = figures["area_ff_per_um2"] * size["w"] * size["l"] + figures["perimeter_ff_per_um"] * 2 * (size["w"] + size["l"])
    return each * size["units"] * 1e-15


def trip_voltage(nmos, pmos, n_size, p_size, vdd):
    """Input voltage at which an inverter's two devices carry one current with the output at mid-supply."""
    low, high = 0.05, vdd - 0.05
    for _ in range(50):
        middle = 0.5 * (low + high)
        if current(nmos, n_size, middle, vdd / 2) > current(pmos, p_size, vdd - middle, vdd / 2):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def drain_charge(table, size, vgs, low, high, steps=16):
    """Charge that the drain of one unit takes as its drain voltage rises from low to high. The intrinsic part of cdd
    scales with the length, so that of a device longer than the table is scaled up from the longest length."""
    factor = _length(table, size)[1]
    step = (high - low) / steps
    total = 0.0
    for k in range(steps):
        vds = low + (k + 0.5) * step
        junction = per_width(table, "cjd", size, vgs, vds)
        total += (junction + (per_width(table, "cdd", size, vgs, vds) - junction) / factor) * step
    return total


def starved_delay(nmos, pmos, stage, capacitor, vdd, steps=64):
    """Delay of a starved stage, the start boost of the presynapse or the boost extension of the buffer: the time
    that its delay source takes to pull the slow node from VDD to the trip point of the inverter that it drives.

    The node between the stage's NMOS and the delay source sits at VSS while idle. When the stage switches, that node
    rises to where the stage's NMOS, with its gate at VDD, follows it, and takes its charge from the slow node: mostly
    the drain side of the delay source's channel. The delay source's drain then stays at that level until the slow
    node falls below it.
    """
    source, follower = stage["boost_delay_source"], stage["logic_nmos"]
    trip = trip_voltage(nmos, pmos, stage["logic_nmos"], stage["logic_pmos"], vdd)
    logic = ((nmos, stage["logic_nmos"], trip), (pmos, stage["logic_pmos"], vdd - trip))
    node = capacitor + sum(per_width(table, "cgg", size, vgs, vdd / 2) + per_width(table, "cdd", size, 0.0, vdd / 2)
                           for table, size, vgs in logic)
    tail, start = vdd / 2, vdd
    for _ in range(12):
        shared = drain_charge(nmos, source, vdd, 0.05, tail) + per_width(nmos, "cgs", follower, vdd - tail, start - tail, tail) * tail
        start = vdd - shared / node
        tail = _follower_source(nmos, source, follower, vdd, start)
    step = (start - trip) / steps
    return sum(node * step / current(nmos, source, vdd, min(tail, start - (k + 0.5) * step)) for k in range(steps))


def solve(function, low, high, rising, logarithmic=False, steps=60):
    """x between low and high at which a monotonic function crosses zero, halving the interval on a logarithmic
    scale where asked."""
    def middle():
        return math.sqrt(low * high) if logarithmic else 0.5 * (low + high)

    for _ in range(steps):
        at = middle()
        if (function(at) > 0) == rising:
            high = at
        else:
            low = at
    return middle()


def _follower_source(nmos, source, follower, vdd, drain):
    """The source of a follower with its gate at VDD and its drain at drain, where it carries the delay source's
    current. Bisection on the source voltage keeps every lookup at a gate of VDD, inside the swept region of the
    tables, where solving for the follower's VGS from the current could ask for a gate above VDD on the way."""
    return solve(lambda at: current(nmos, follower, vdd - at, max(drain - at, 0.05), at) - current(nmos, source, vdd, at),
                 0.0, vdd - 0.05, False)


def write_netlist(cell, sizes, sizing_path, out):
    """The cell's netlist rendered from the sizing file into out, and its sha256."""
    out.mkdir(parents=True, exist_ok=True)
    written = out / f"{cell}.spice"
    written.write_text(netlist.render(cell, sizes, sizing_path))
    return written, hashlib.sha256(written.read_bytes()).hexdigest()


def entry(command, written, digest, sizing_path, sizes, tableset, table_folder, bench_path, kit):
    """What every record of one estimate shares: the command, the sizes and netlist, and the versions of the kit,
    ngspice and the tables."""
    return {"command": command, "cell": written.stem, "sizing": str(sizing_path),
            "sizing_sha256": hashlib.sha256(Path(sizing_path).read_bytes()).hexdigest(), "sizes": sizes,
            "netlist": str(written), "netlist_sha256": digest, "kit": tables.kit_version(kit), "ngspice": ngspice.version(),
            "tables": {"folder": str(table_folder), "grid": tableset.index.get("grid")}, "bench": str(bench_path),
            "time": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}


def append_record(record, line):
    record.parent.mkdir(parents=True, exist_ok=True)
    with open(record, "a") as stream:
        stream.write(json.dumps(line, sort_keys=True) + "\n")


def recorded(record, line, work):
    """What work() finds, with its record appended: the fields that work() gives on success, or else the error."""
    started = time.monotonic()
    try:
        found, fields = work()
    except RetabError as error:
        append_record(record, line | {"status": "ngspice error" if "ngspice failed" in str(error) else "unmeasured",
                                      "error": str(error), "seconds": round(time.monotonic() - started, 1)})
        raise
    append_record(record, line | {"status": "ok", **fields, "seconds": round(time.monotonic() - started, 1)})
    return found


def cell(value):
    return "-" if value is None else f"{value:#.4g}"


def _ratio(hand, simulated):
    return simulated / hand if simulated is not None and hand else None


def corner_lines(found, name, quantities, heading, width, unit_width):
    """The hand figures of one corner beside the simulated ones, as printed lines."""
    hand, simulated = found["hand"][name], found["simulated"][name]
    lines = [name, f"  {heading:{width}s} {'unit':{unit_width}s} {'hand':>10s} {'simulated':>10s} {'sim/hand':>9s}"]
    for key, label, unit in quantities:
        value = simulated.get(key)
        lines.append(f"  {label:{width}s} {unit:{unit_width}s} {cell(hand[key]):>10s} {cell(value):>10s} "
                     f"{cell(_ratio(hand[key], value)):>9s}")
    return lines


def source(found, command, noun, netlist_note="", tables_note="", commit=None):
    """The opening of a generated section, naming the run, the commit where one is given, the netlist that it
    simulated and the tables."""
    tree = f" on commit {commit}" if commit else ""
    return [f".. generated by ``{command} --rst``; do not edit", "",
            f"The figures below come from ``{command}`` of {found['time'][:10]}{tree}, run on the netlist that "
            f"{found['sizing']} renders (sha256 {found['netlist_sha256'][:12]}){netlist_note}, the {found['tables_grid']} "
            f"gm/ID tables and ngspice-{found['ngspice']}{tables_note}. The ratio is the simulated value over the hand "
            f"{noun}.", ""]


def comparison(found, quantities):
    """A list table of each quantity, with the hand and simulated values and their ratio at each corner."""
    out = []
    for key, label, unit in quantities:
        title = f"{label} ({unit})" if unit else label
        lines = []
        for name in found["corners"]:
            hand, value = found["hand"][name][key], found["simulated"][name].get(key)
            lines.append((name, cell(hand), cell(value), cell(_ratio(hand, value))))
        out += [title, "~" * len(title), ""] + results.list_table(("Corner", "Hand", "Simulated", "Ratio"), lines)
    return out
