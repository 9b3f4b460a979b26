import itertools
from pathlib import Path

import klayout.db as db

from .. import RetabError, netlist, schematic, sizing
from . import kit, rows

CELL = "retab_presyn"
PROBED = ("D", "VSYN")

# Nets that hold a bias or the hold voltage; every net but these and the two supplies switches during a pulse.
# VSYN and D load the hold node and the mirror, so their straps and lanes stand further from their shields. The hold
# gate turns its VSYN side toward INB, as its VSYN dummy has to toward HOLD, so that the two, which swing opposite
# ways at the falling edge, couple about equally into the hold node.
QUIET = rows.Quiet(sensitive=("VSYN", "D", "ILEAK", "IREF", "REF_LOW"), held=("VSYN", "D"), gate_side=("VSYN",))

# Matched groups, each from its first to its last device in the netlist: units turned on one gate, units merged
# between two dummy fingers, or two devices side by side between two tied dummies.
MATCHED = {"Xcharge_dummy1": ("Xcharge_dummy2", "turned"), "Xleak_dummy1": ("Xleak_dummy2", "turned"),
           "Xmirror_dummy1": ("Xmirror_dummy2", "closed"), "Xsteer_end1": ("Xsteer_end2", "pair")}

# Devices at least this long are turned so that their length runs across the row. Neighbours in the netlist of one
# size and gate share one poly.
TURNED = 10000


def items(devices, source):
    """A row's devices in netlist order, as the items that it draws side by side."""
    found, index = [], 0
    while index < len(devices):
        device = devices[index]
        if device.name in MATCHED:
            last, style = MATCHED[device.name]
            end = next((n for n in range(index, len(devices)) if devices[n].name == last), None)
            if end is None:
                raise RetabError(f"{source}: {device.name} opens a matched group that no {last} of its kind closes")
            found.append(rows.Item(devices[index:end + 1], style))
        elif device.l >= TURNED:
            end = index
            while end + 1 < len(devices) and _alike(devices[end + 1], device):
                end += 1
            found.append(rows.Item(devices[index:end + 1], "turned"))
        else:
            end = index
            found.append(rows.Item([device]))
        index = end + 1
    return found


def _alike(device, unit):
    return device.name not in MATCHED and (device.w, device.l, device.fingers, device.nets[1]) == (unit.w, unit.l, unit.fingers, unit.nets[1])


def _tall(item):
    return item.style == "turned"


def _held(item):
    return {net for device in item.devices for net in QUIET.nets(device)}


def _place(upper, lower, circuit, source):
    """The logic first, then the items on sensitive nets in the order of their nets, on one tap for each run of turned or upright items.

    The logic of both rows starts at the left edge, so that the phase generator's nets stay short, and the switches
    that it drives come first among the rest. The cmim units then go over the row that their bottom plate ties to.
    """
    found = {row: items(circuit.of_kind(row.kind), source) for row in (upper, lower)}
    shared = set.intersection(*(set().union(*map(_held, found[row])) for row in (upper, lower)))
    for row in (upper, lower):
        quiet = [item for item in found[row] if _held(item)]
        row.order = rows.net_order(quiet, shared, QUIET)

        def span(item):
            places = [row.order.index(net) for net in _held(item)]
            return min(places), max(places)

        logic = [item for item in found[row] if not _held(item)]
        ordered = sorted(logic, key=_tall) + sorted(quiet, key=lambda item: (span(item), not _tall(item)))
        for _, run in itertools.groupby(ordered, key=_tall):
            row.group(list(run))

    groups = {}
    for device in circuit.of_kind("cmim"):
        groups.setdefault((device.nets, device.w, device.l), []).append(device)
    homes = {}
    for (nets, _, _), group in groups.items():
        home = [row for row in (upper, lower) if nets[1] == row.tap_net and any(pin.net == nets[0] and not pin.shield for pin in row.pins)]
        if not home:
            raise RetabError(f"{source}: {group[0].name} ties its bottom plate to no row that holds its top plate's net")
        homes.setdefault(home[0], []).append(group)
    for row, mine in homes.items():
        row.capacitors(mine)


def placed(layout, circuit, source):
    """The two rows, with every device drawn and its straps' starts found."""
    kit.library()
    pmos, nmos = circuit.of_kind("pmos"), circuit.of_kind("nmos")
    upper = rows.Row(layout, f"{CELL}_pmos", "pmos", 2, rows.body(pmos, "pmos", source), QUIET)
    lower = rows.Row(layout, f"{CELL}_nmos", "nmos", 4, rows.body(nmos, "nmos", source), QUIET)
    _place(upper, lower, circuit, source)
    return upper, lower


def draw(circuit, source):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    top = layout.create_cell(CELL)
    channel = rows.Channel(layout, top, *placed(layout, circuit, source))
    channel.draw()
    channel.label(list(dict.fromkeys([*circuit.ports, *PROBED])), source)
    return layout


def circuit(sizing_path=sizing.SIZING):
    """The presynapse as the netlist that the sizing file renders, with the file to name in errors."""
    sizing_path = Path(sizing_path)
    text = netlist.render(CELL, sizing.load(sizing_path), sizing_path)
    return schematic.read(text, CELL, sizing_path), sizing_path


def build(out_dir, sizing_path=sizing.SIZING):
    """Write out_dir/retab_presyn.gds from the netlist that the sizing file renders."""
    layout = draw(*circuit(sizing_path))
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{CELL}.gds"
    options = db.SaveLayoutOptions()
    options.format, options.write_context_info, options.gds2_write_timestamps = "GDS2", False, False
    layout.write(str(path), options)
    return [path]
