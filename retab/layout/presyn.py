import dataclasses
from pathlib import Path

import klayout.db as db

from .. import ROOT, RetabError
from . import kit, schematic

CELL = "retab_presyn"
SCHEMATIC = ROOT / "views" / f"{CELL}.spice"
PROBED = ("D", "VSYN")

# Lengths are in nm, the layout's database unit.

# Space between the MIM plates of neighbouring cmim units, the C_syn units among them. The kit asks for
# 0.6 um (MIM.b); 1.8 um also keeps TopMetal1 plates, which the PCell draws as little as 0.135 um inside
# the MIM, 1.64 um apart (TM1.b) and the Metal5 plates of wide units 0.6 um apart (M5.f).
MIM_SPACING = 1800

WIRE = 300
HALF = WIRE // 2
PITCH = 550
VIA = 190
PAD = 500
ITEM_GAP = 600
CAP_GAP = 2000
TIE_X = 400
MARGIN = 300
TRACK_GAP = 300
SHORTEST_TRACK = 600

# transistor, upward from the channel: gate pad, near bar, active, far bar, tap
DEVICE_REACH = 1200
BAR_GAP = 250
POLY_BAR = (-1120, -780)
GATE_PAD = (-1100, -800)
GATE_CONTACT = (-1030, -870)
TAP_GAP = 800
TAP_LENGTH = 1000
OXIDE_OVER_TAP = 270
WELL_OVER_TAP = 620

# cmim, upward from the channel: TopMetal1 feed, Metal5 island under its TopVia1, bottom plate
CAP_REACH = 1940
PLATE_MARGIN = 600
FEED = 1640
TOP_VIA = 420
ISLAND = (-1620, -1000)
BOTTOM_PIN = (-700, -300)


@dataclasses.dataclass
class Pin:
    """Where a strap leaves a device for the channel, in row coordinates; the strap runs toward y = 0."""

    net: str
    x: int
    y: int


class Row:
    """Devices side by side above y = 0, the channel's edge. The row below the channel is drawn mirrored."""

    def __init__(self, layout, name, kind, strap):
        self.layout, self.kind, self.strap = layout, kind, strap
        self.cell = layout.create_cell(name)
        self.pins = []
        self.end = 0
        self.plates = None

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def bounds(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*kit.LAYERS[layer]))).bbox()

    def place(self, pcell, x, y):
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x, y)))

    def pcell(self, name, **parameters):
        return self.layout.create_cell(name, kit.LIBRARY, parameters)

    def pin(self, net, x, y, metal):
        """A via stack at (x, y) from the metal of a device to the strap metal, and the strap's start."""
        low, high = sorted((metal, self.strap))
        for level in range(low, high):
            self.box(kit.VIAS[level - 1], x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
            if level > low:
                self.box(kit.METALS[level - 1], x - HALF, y - PAD // 2, x + HALF, y + PAD // 2)
        self.pins.append(Pin(net, x, y + HALF))

    def transistors(self, devices, tap_net):
        if not devices:
            return
        tap_y = DEVICE_REACH + max(device.w // device.fingers for device in devices) + TAP_GAP
        self.pin(tap_net, TIE_X, tap_y + TAP_LENGTH // 2, 1)
        x = TIE_X + HALF + ITEM_GAP
        for device in devices:
            x = self.transistor(device, x, tap_net, tap_y) + ITEM_GAP
        end = x - ITEM_GAP
        self.place(self.pcell("ntap1" if self.kind == "pmos" else "ptap1", w=kit.um(end), l=kit.um(TAP_LENGTH)), 0, tap_y)

        # one well, implant and oxide over the row
        # The PCells draw each device its own, and the gaps between them would break the spacing rules.
        tap = db.Box(0, tap_y, end, tap_y + TAP_LENGTH)
        oxide = self.bounds("ThickGateOx") + tap.enlarged(OXIDE_OVER_TAP, OXIDE_OVER_TAP)
        self.cell.shapes(self.layout.layer(*kit.LAYERS["ThickGateOx"])).insert(oxide)
        if self.kind == "pmos":
            well = self.bounds("NWell") + tap.enlarged(WELL_OVER_TAP, WELL_OVER_TAP)
            self.cell.shapes(self.layout.layer(*kit.LAYERS["NWell"])).insert(well)
            self.cell.shapes(self.layout.layer(*kit.LAYERS["pSD"])).insert(self.bounds("pSD"))
        self.end = end + CAP_GAP

    def transistor(self, device, x, tap_net, tap_y):
        """Draw one device with its active's lower left at (x, DEVICE_REACH); return its right edge."""
        pcell = self.pcell("pmosHV" if device.kind == "pmos" else "nmosHV", w=kit.um(device.w), l=kit.um(device.l),
                           ng=device.fingers)

        def shapes(layer):
            return [polygon.bbox() for polygon in
                    db.Region(pcell.begin_shapes_rec(self.layout.layer(*kit.LAYERS[layer]))).merged().each()]

        active = shapes("Activ")[0]
        shift = db.Vector(x - active.left, DEVICE_REACH - active.bottom)
        self.place(pcell, shift.x, shift.y)
        columns = sorted(box.center().x + shift.x for box in shapes("Metal1") if box.overlaps(active))
        gates = sorted((box.left + shift.x, box.right + shift.x) for box in shapes("GatPoly"))
        low, high = DEVICE_REACH, DEVICE_REACH + active.height()

        # supply side away from the channel
        drain, gate, source, _ = device.nets
        if drain == tap_net and source != tap_net:
            far, near, far_columns, near_columns = drain, source, columns[0::2], columns[1::2]
        else:
            far, near, far_columns, near_columns = source, drain, columns[1::2], columns[0::2]
        roles = (["far"] if far != tap_net else []) + ["gate", "near"]
        place = {role: x + HALF + n * PITCH for n, role in enumerate(roles)}
        right = max(x + active.width(), x + WIRE + (len(roles) - 1) * PITCH)

        # source and drain bars
        for column in far_columns:
            self.box("Metal1", column - 80, high, column + 80, high + BAR_GAP)
        self.box("Metal1", x, high + BAR_GAP, right, high + BAR_GAP + WIRE)
        for column in near_columns:
            self.box("Metal1", column - 80, low - BAR_GAP, column + 80, low)
        self.box("Metal1", x, low - BAR_GAP - WIRE, right, low - BAR_GAP)
        if far == tap_net:
            self.box("Metal1", x, high + BAR_GAP, right, tap_y + TAP_LENGTH // 2)
        else:
            self.pin(far, place["far"], high + BAR_GAP + HALF, 1)
        self.pin(near, place["near"], low - BAR_GAP - HALF, 1)

        # gate bar and contact
        middle = place["gate"]
        for left, finger_right in gates:
            self.box("GatPoly", left, low + POLY_BAR[1], finger_right, low - 100)
        self.box("GatPoly", min(gates[0][0], middle - HALF), low + POLY_BAR[0], max(gates[-1][1], middle + HALF), low + POLY_BAR[1])
        self.box("Cont", middle - 80, low + GATE_CONTACT[0], middle + 80, low + GATE_CONTACT[1])
        self.box("Metal1", middle - 180, low + GATE_PAD[0], middle + 180, low + GATE_PAD[1])
        self.pin(gate, middle, low + sum(GATE_PAD) // 2, 1)
        return right

    def capacitors(self, devices):
        left = self.end + PLATE_MARGIN if self.plates is None else self.plates + MIM_SPACING
        for device in devices:
            self.plates = self.capacitor(device, left)
            left = self.plates + MIM_SPACING
        self.end = self.plates + PLATE_MARGIN

    def capacitor(self, device, left):
        """Draw one cmim with its MIM's lower left at (left, CAP_REACH); return the MIM's right edge."""
        pcell = self.pcell("cmim", w=kit.um(device.w), l=kit.um(device.l))
        mim = pcell.bbox_per_layer(self.layout.layer(*kit.LAYERS["MIM"]))
        shift = db.Vector(left - mim.left, CAP_REACH - mim.bottom)
        self.place(pcell, shift.x, shift.y)
        plate = pcell.bbox_per_layer(self.layout.layer(*kit.LAYERS["TopMetal1"])).moved(shift)
        middle = left + mim.width() // 10 * 5
        if plate.left > middle - FEED // 2 or plate.right < middle + FEED // 2:
            raise RetabError(f"{device.name}: a cmim {device.w / 1000:g} um wide is too narrow for its TopMetal1 feed")
        top, bottom = device.nets
        y = CAP_REACH

        # top plate out on TopMetal1, down through TopVia1
        self.box("TopMetal1", middle - FEED // 2, y - CAP_REACH, middle + FEED // 2, plate.bottom + FEED)
        self.box("Metal5", middle - 310, y + ISLAND[0], middle + 310, y + ISLAND[1])
        centre = y + sum(ISLAND) // 2
        self.box("TopVia1", middle - TOP_VIA // 2, centre - TOP_VIA // 2, middle + TOP_VIA // 2, centre + TOP_VIA // 2)
        self.pin(top, middle, centre, 5)
        self.pin(bottom, middle + BOTTOM_PIN[0], y + BOTTOM_PIN[1], 5)
        return left + mim.width()


def _body(devices, kind, source):
    nets = sorted({device.nets[3] for device in devices})
    if len(nets) > 1:
        raise RetabError(f"{source}: the {kind} bodies are on {', '.join(nets)}, but the layout ties one {'well' if kind == 'pmos' else 'substrate'}")
    return nets[0] if nets else None


def _place_capacitors(rows, capacitors):
    """Each group of like cmim units goes whole to the row that is shorter at that moment, the largest group first."""
    groups = {}
    for device in capacitors:
        groups.setdefault((device.nets, device.w, device.l), []).append(device)
    for group in sorted(groups.values(), key=lambda group: -len(group) * group[0].w):
        min(rows, key=lambda row: row.end).capacitors(group)


def _tracks(rows):
    """{net: (left, right, track index)}: one horizontal segment per net, packed by left edge."""
    spans = {}
    for row in rows:
        for pin in row.pins:
            left, right = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(left, pin.x), max(right, pin.x))
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        left, right = left - HALF, max(right + HALF, left - HALF + SHORTEST_TRACK)
        index = next((n for n, end in enumerate(ends) if end + TRACK_GAP <= left), len(ends))
        ends[index:index + 1] = [right]
        found[net] = (left, right, index)
    return found, len(ends)


def draw(circuit, source):
    kit.library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    top = layout.create_cell(CELL)
    pmos, nmos = circuit.of_kind("pmos"), circuit.of_kind("nmos")
    upper = Row(layout, f"{CELL}_pmos", "pmos", 2)
    lower = Row(layout, f"{CELL}_nmos", "nmos", 4)
    upper.transistors(pmos, _body(pmos, "pmos", source))
    lower.transistors(nmos, _body(nmos, "nmos", source))
    _place_capacitors([upper, lower], circuit.of_kind("cmim"))

    # channel
    tracks, count = _tracks([upper, lower])
    height = 2 * MARGIN + WIRE + (count - 1) * PITCH
    top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(0, True, 0, 0)))
    top.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(0, height)))

    def box(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(*kit.LAYERS[layer])).insert(db.Box(left, min(bottom, top_edge), right, max(bottom, top_edge)))

    def level(net):
        return MARGIN + HALF + tracks[net][2] * PITCH

    for net, (left, right, _) in tracks.items():
        box("Metal3", left, level(net) - HALF, right, level(net) + HALF)
    for row, start, toward in ((upper, height, 1), (lower, 0, -1)):
        metal, via = kit.METALS[row.strap - 1], kit.VIAS[min(row.strap, 3) - 1]
        for pin in row.pins:
            y = level(pin.net)
            box(metal, pin.x - HALF, start + toward * pin.y, pin.x + HALF, y - toward * HALF)
            box(via, pin.x - VIA // 2, y - VIA // 2, pin.x + VIA // 2, y + VIA // 2)

    # port and probe labels on the tracks
    labelled = list(dict.fromkeys([*circuit.ports, *PROBED]))
    if unplaced := [net for net in labelled if net not in tracks]:
        raise RetabError(f"{source}: {', '.join(unplaced)} reach no device terminal, so they have no wire to label")
    text = layout.layer(kit.LAYERS["Metal3"][0], kit.LABEL_PURPOSE)
    for net in labelled:
        top.shapes(text).insert(db.Text(net, db.Trans(tracks[net][0] + HALF, level(net))))
    return layout


def build(out_dir, sizing_path=None):
    """Write out_dir/retab_presyn.gds from the committed netlist, or from the netlist that sizing_path renders."""
    if sizing_path is None:
        source, text = SCHEMATIC.relative_to(ROOT), SCHEMATIC.read_text()
    else:
        # Imported here so that a Python with only the klayout module can draw the committed netlist.
        from .. import netlist, sizing

        source, text = sizing_path, netlist.render(CELL, sizing.load(Path(sizing_path)), Path(sizing_path))
    layout = draw(schematic.read(text, CELL, source), source)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{CELL}.gds"
    options = db.SaveLayoutOptions()
    options.format, options.write_context_info, options.gds2_write_timestamps = "GDS2", False, False
    layout.write(str(path), options)
    return [path]
