import dataclasses
import itertools
from pathlib import Path

import klayout.db as db

from .. import RetabError, netlist, sizing
from . import kit, schematic

CELL = "retab_presyn"
PROBED = ("D", "VSYN")

# Nets that hold a bias or the hold voltage; every net but these and the two supplies switches during a pulse.
# Each of them gets a lane of its own with a supply lane on either side, and a device on one of them gets a supply
# strap on either side of each of its straps.
SENSITIVE = ("VSYN", "D", "ILEAK", "IREF", "REF_LOW")

# Sensitive nets whose wiring loads the hold node and the mirror. Their straps stand HELD_PITCH and their lanes
# HELD_LANE_PITCH from the shields beside them: the sidewall capacitance falls with the gap, and the shield still
# blocks the switching nets beyond it.
HELD = ("VSYN", "D")

# Where a device joins two sensitive nets, the bar between its channel and its gate contact takes these first.
# The hold gate turns its VSYN side toward INB, as its VSYN dummy has to toward HOLD, so that the two, which swing
# opposite ways at the falling edge, couple about equally into the hold node.
GATE_SIDE = ("VSYN",)

# Lengths are in nm, the layout's database unit.

# The lane order of a band is found by trying every order, which stays quick up to this many nets.
MOST_BAND_NETS = 6

# Space between the MIM plates of neighbouring cmim units, the C_syn units among them. The kit asks for
# 0.6 um (MIM.b); 1.8 um also keeps TopMetal1 plates, which the PCell draws as little as 0.135 um inside
# the MIM, 1.64 um apart (TM1.b) and the Metal5 plates of wide units 0.6 um apart (M5.f).
MIM_SPACING = 1800

WIRE = 300
HALF = WIRE // 2
PITCH = 550
HELD_PITCH = 1300
HELD_LANE_PITCH = 2000
VIA = 190
PAD = 500
ITEM_GAP = 600
CAP_GAP = 2000
TIE_X = 400
MARGIN = 300
TRACK_GAP = 300
SHORTEST_TRACK = 600

SHIELD_OVERHANG = 1000
GUARD_GAP = 300
PATCH_GAP = 250

# transistor, upward from the channel: gate pad, near bar, active, far bar, tap
DEVICE_REACH = 1200
BAR_GAP = 250
FAR_GAP = 800
POLY_BAR = (-1120, -780)
GATE_PAD = (-1100, -800)
GATE_CONTACT = (-1030, -870)
TAP_GAP = 1350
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
    """Where a strap leaves a device for the channel, in row coordinates; the strap runs toward y = 0.

    A shield strap runs on past the sensitive lanes of its side of the channel and joins every supply lane it crosses.
    """

    net: str
    x: int
    y: int
    shield: bool = False
    guarded: bool = False


@dataclasses.dataclass
class Track:
    """A wire along the channel on Metal3, in lane order from the upper row's edge."""

    net: str
    left: int
    right: int
    lane: int


def pitch(net):
    """Centre to centre from a strap of net to the shield strap beside it."""
    return HELD_PITCH if net in HELD else PITCH


def sensitive(device):
    return any(net in SENSITIVE for net in device.nets[:3 if device.kind != "cmim" else 1])


class Row:
    """Devices side by side above y = 0, the channel's edge. The row below the channel is drawn mirrored."""

    def __init__(self, layout, name, kind, strap, tap_net):
        self.layout, self.kind, self.strap, self.tap_net = layout, kind, strap, tap_net
        self.cell = layout.create_cell(name)
        self.pins = []
        self.order = []
        self.end = 0
        self.plates = None

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(db.Box(left, bottom, right, top))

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
        return y + HALF

    def shields(self, xs, top):
        self.pins += [Pin(self.tap_net, x, top, shield=True) for x in xs]

    def transistors(self, devices):
        """Draw a group of devices on one tap, right of what the row holds so far."""
        if not devices:
            return
        start = self.end + (CAP_GAP if self.end else 0)
        tap_y = DEVICE_REACH + max(device.w // device.fingers for device in devices) + TAP_GAP
        self.pin(self.tap_net, start + TIE_X, tap_y + TAP_LENGTH // 2, 1)
        extents = {}
        x = start + TIE_X + HALF + ITEM_GAP
        for device in devices:
            x = self.transistor(device, x, tap_y, extents) + ITEM_GAP
        end = x - ITEM_GAP
        tap = self.pcell("ntap1" if self.kind == "pmos" else "ptap1", w=kit.um(end - start), l=kit.um(TAP_LENGTH))
        self.place(tap, start, tap_y)
        self.extend(extents, tap, db.Vector(start, tap_y))

        # one well, implant and oxide over the group
        # The PCells draw each device its own, and the gaps between them would break the spacing rules.
        tap = db.Box(start, tap_y, end, tap_y + TAP_LENGTH)
        self.cell.shapes(self.layout.layer(*kit.LAYERS["ThickGateOx"])).insert(
            extents["ThickGateOx"] + tap.enlarged(OXIDE_OVER_TAP, OXIDE_OVER_TAP))
        if self.kind == "pmos":
            self.cell.shapes(self.layout.layer(*kit.LAYERS["NWell"])).insert(extents["NWell"] + tap.enlarged(WELL_OVER_TAP, WELL_OVER_TAP))
            self.cell.shapes(self.layout.layer(*kit.LAYERS["pSD"])).insert(extents["pSD"])
        self.end = end

    def extend(self, extents, pcell, shift):
        for layer in ("ThickGateOx", "NWell", "pSD"):
            found = pcell.bbox_per_layer(self.layout.layer(*kit.LAYERS[layer]))
            if not found.empty():
                extents[layer] = extents.get(layer, db.Box()) + found.moved(shift)

    def transistor(self, device, x, tap_y, extents):
        """Draw one device with its active's lower left at (x, DEVICE_REACH); return its right edge."""
        pcell = self.pcell("pmosHV" if device.kind == "pmos" else "nmosHV", w=kit.um(device.w), l=kit.um(device.l),
                           ng=device.fingers)

        def shapes(layer):
            return [polygon.bbox() for polygon in
                    db.Region(pcell.begin_shapes_rec(self.layout.layer(*kit.LAYERS[layer]))).merged().each()]

        active = shapes("Activ")[0]
        shift = db.Vector(x - active.left, DEVICE_REACH - active.bottom)
        self.place(pcell, shift.x, shift.y)
        self.extend(extents, pcell, shift)
        columns = sorted(box.center().x + shift.x for box in shapes("Metal1") if box.overlaps(active))
        gates = sorted((box.left + shift.x, box.right + shift.x) for box in shapes("GatPoly"))
        low, high = DEVICE_REACH, DEVICE_REACH + active.height()

        # supply on the gate's side when the gate switches
        # The near bar runs over the poly that joins the gates, so it is the terminal that may couple to the gate. A
        # source on the tap that needs no such shield goes to the far side, where it joins the tap without a strap.
        drain, gate, source, _ = device.nets
        tap_net = self.tap_net
        quiet_gate = gate == drain or gate in SENSITIVE
        if drain != tap_net and (source == tap_net and not quiet_gate or source in GATE_SIDE):
            far, near, far_columns, near_columns = drain, source, columns[0::2], columns[1::2]
        else:
            far, near, far_columns, near_columns = source, drain, columns[1::2], columns[0::2]

        # the strapped bar on the right-hand column
        # With an odd finger count either terminal may take it, and the one whose strap is right of the active then
        # needs only a short bar.
        if len(columns) % 2 == 0:
            if far == tap_net:
                far_columns, near_columns = columns[0::2], columns[1::2]
            else:
                far_columns, near_columns = columns[1::2], columns[0::2]

        # straps in the order of their nets' lanes
        # A guarded device keeps its straps off its gates, right of the active with the gate's first and a supply
        # strap either side of each; a strap over a long gate couples to it along both edges.
        roles = {"far": far, "gate": gate, "near": near}
        if far == tap_net:
            del roles["far"]
        guarded = sensitive(device)
        if guarded:
            order = ["gate"] + sorted((role for role in roles if role != "gate"), key=lambda role: self.rank(roles[role]))
            edges, place = [x + active.width() + HALF + GUARD_GAP], {}
            for role in order:
                place[role] = edges[-1] + pitch(roles[role])
                edges.append(place[role] + pitch(roles[role]))
            right = edges[-1] + HALF
        else:
            order = sorted(roles, key=lambda role: self.rank(roles[role]))
            place = {role: x + HALF + n * PITCH for n, role in enumerate(order)}
            right = max(x + active.width(), x + WIRE + (len(order) - 1) * PITCH)

        # source and drain bars, each out to its own strap
        # The far bar stands well clear of the gate ends, whose fringe would otherwise reach it along the whole device.
        reach = {role: max(x + active.width(), place[role] + HALF) if role in place else right for role in ("far", "near")}
        for column in far_columns:
            self.box("Metal1", column - 80, high, column + 80, high + FAR_GAP)
        start = x if far == tap_net else min(far_columns[0], place.get("far", x)) - HALF
        self.box("Metal1", start, high + FAR_GAP, reach["far"], high + FAR_GAP + WIRE)
        for column in near_columns:
            self.box("Metal1", column - 80, low - BAR_GAP, column + 80, low)
        self.box("Metal1", min(near_columns[0], place["near"]) - HALF, low - BAR_GAP - WIRE, reach["near"], low - BAR_GAP)
        starts = []
        if far == tap_net:
            self.box("Metal1", x, high + FAR_GAP, right, tap_y + TAP_LENGTH // 2)
        else:
            starts.append(self.pin(far, place["far"], high + FAR_GAP + HALF, 1))
        starts.append(self.pin(near, place["near"], low - BAR_GAP - HALF, 1))

        # gate bar and contact
        middle = place["gate"]
        for left, finger_right in gates:
            self.box("GatPoly", left, low + POLY_BAR[1], finger_right, low - 100)
        self.box("GatPoly", min(gates[0][0], middle - HALF), low + POLY_BAR[0], max(gates[-1][1], middle + HALF), low + POLY_BAR[1])
        self.box("Cont", middle - 80, low + GATE_CONTACT[0], middle + 80, low + GATE_CONTACT[1])
        self.box("Metal1", middle - 180, low + GATE_PAD[0], middle + 180, low + GATE_PAD[1])
        starts.append(self.pin(gate, middle, low + sum(GATE_PAD) // 2, 1))
        if guarded:
            for pin in self.pins[-len(starts):]:
                pin.guarded = True
            self.shields(edges, max(starts))
        return right

    def rank(self, net):
        """Where a net's straps go in a device: a sensitive net in its order along the row, a switching one between."""
        return 2 * self.order.index(net) if net in self.order else 1

    def capacitors(self, devices):
        if not devices:
            return
        left = self.end + (CAP_GAP if self.end else 0) + PLATE_MARGIN
        if self.plates is not None:
            left = max(left, self.plates + MIM_SPACING)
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
        start = self.pin(top, middle, centre, 5)
        self.pin(bottom, middle + BOTTOM_PIN[0], y + BOTTOM_PIN[1], 5)
        if sensitive(device) and bottom == self.tap_net:
            self.pins[-2].guarded = True
            self.shields([middle - BOTTOM_PIN[0]], start)
        return left + mim.width()


def _body(devices, kind, source):
    nets = sorted({device.nets[3] for device in devices})
    if len(nets) > 1:
        raise RetabError(f"{source}: the {kind} bodies are on {', '.join(nets)}, but the layout ties one {'well' if kind == 'pmos' else 'substrate'}")
    return nets[0] if nets else None


def _quiet_nets(device):
    return [net for net in device.nets[:3 if device.kind != "cmim" else 1] if net in SENSITIVE]


def _net_order(items, shared):
    """A row's sensitive nets in the order that their devices take along it.

    Nets that the other row also holds come first, so that both rows start with them; then a chain in which each
    net shares the most devices with the one before it.
    """
    touched = [net for net in SENSITIVE if any(net in _quiet_nets(item) for item in items)]
    links = {}
    for item in items:
        for pair in itertools.combinations(sorted(set(_quiet_nets(item))), 2):
            links[pair] = links.get(pair, 0) + 1

    def joined(a, b):
        return links.get(tuple(sorted((a, b))), 0)

    order = [net for net in touched if net in shared]
    rest = [net for net in touched if net not in shared]
    while rest:
        if order and any(joined(net, order[-1]) for net in rest):
            chosen = max(rest, key=lambda net: joined(net, order[-1]))
        else:
            chosen = min(rest, key=lambda net: sum(joined(net, other) for other in touched if other != net))
        order.append(chosen)
        rest.remove(chosen)
    return order


def _place(rows, circuit):
    """The logic and its cmim units first, then the devices on sensitive nets in the order of their nets.

    The logic of both rows starts at the left edge, so that the phase generator's nets stay short and its delay
    capacitors take little wiring. It stands beside the switches that it drives, which come first among the rest.
    """
    transistors = {row: circuit.of_kind(row.kind) for row in rows}
    quiet = {row: [device for device in transistors[row] if sensitive(device)] for row in rows}
    capacitors = circuit.of_kind("cmim")
    for row in rows:
        row.transistors([device for device in transistors[row] if not sensitive(device)])
    _place_capacitors(rows, [device for device in capacitors if not sensitive(device)])
    for device in capacitors:
        if sensitive(device):
            quiet[max(rows, key=lambda row: sum(device.nets[0] in each.nets[:3] for each in transistors[row]))].append(device)
    held = [{net for item in quiet[row] for net in _quiet_nets(item)} for row in rows]
    shared = set.intersection(*held)
    for row in rows:
        row.order = _net_order(quiet[row], shared)

        def span(item):
            places = [row.order.index(net) for net in _quiet_nets(item)]
            return min(places), max(places)

        for is_capacitor, group in itertools.groupby(sorted(quiet[row], key=span), key=lambda item: item.kind == "cmim"):
            (row.capacitors if is_capacitor else row.transistors)(list(group))


def _place_capacitors(rows, capacitors):
    """Each group of like cmim units goes whole to the row that is shorter at that moment, the largest group first."""
    groups = {}
    for device in capacitors:
        groups.setdefault((device.nets, device.w, device.l), []).append(device)
    for group in sorted(groups.values(), key=lambda group: -len(group) * group[0].w):
        min(rows, key=lambda row: row.end).capacitors(group)


def _spans(pins):
    spans = {}
    for pin in pins:
        if not pin.shield:
            left, right = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(left, pin.x), max(right, pin.x))
    return spans


def _band(nets, pins, spans):
    """The lane order of one side's sensitive nets, outward from its row, that has their straps cross the fewest foreign lanes."""
    def crossings(order):
        return sum(1 for pin in pins if pin.net in order for other in order[:order.index(pin.net)]
                   if spans[other][0] - WIRE <= pin.x <= spans[other][1] + WIRE)

    if len(nets) > MOST_BAND_NETS:
        raise RetabError(f"{len(nets)} sensitive nets ({', '.join(nets)}) share one side of the channel, and the lane "
                         f"order is searched for {MOST_BAND_NETS} at most")
    return list(min(itertools.permutations(nets), key=crossings))


def columns(upper, lower):
    """x of the supply spine, of a riser for each sensitive net that both rows hold, and of a supply column right of each."""
    both = [net for net in SENSITIVE if any(pin.net == net for pin in upper.pins) and any(pin.net == net for pin in lower.pins)]
    spine = -2 * PITCH * (2 * len(both) + 1)
    return spine, {net: spine + 2 * PITCH * (2 * n + 1) for n, net in enumerate(both)}


def lanes(upper, lower):
    """The channel's tracks, lane 0 at the upper row, and how many lanes each row's shielded band takes.

    Lane 0 is the upper supply rail and the last lane the lower one. Next to each rail come the sensitive nets of
    that row, each on a lane of its own with a lane of that row's supply after it; the switching nets share the
    lanes between, packed by left edge.
    """
    spine, risers = columns(upper, lower)
    supplies = (upper.tap_net, lower.tap_net)
    upper_spans, lower_spans = _spans(upper.pins), _spans(lower.pins)
    bands = []
    for row, spans in ((upper, upper_spans), (lower, lower_spans)):
        nets = [net for net in SENSITIVE if net in spans and not (row is lower and net in upper_spans and net not in risers)]
        spans = {net: (min(spans[net][0], risers.get(net, spans[net][0])) - HALF, spans[net][1] + HALF) for net in nets}
        bands.append((_band(nets, row.pins, spans), spans))
    every = [pin.x for pin in upper.pins + lower.pins]
    end = max(every) + HALF + SHIELD_OVERHANG

    # switching tracks, packed
    switching = {}
    for pin in upper.pins + lower.pins:
        if pin.net not in SENSITIVE and pin.net not in supplies and not pin.shield:
            left, right = switching.get(pin.net, (pin.x, pin.x))
            switching[pin.net] = (min(left, pin.x), max(right, pin.x))
    packed, ends = [], []
    for net, (left, right) in sorted(switching.items(), key=lambda item: (item[1][0], item[0])):
        left, right = left - HALF, max(right + HALF, left - HALF + SHORTEST_TRACK)
        index = next((n for n, last in enumerate(ends) if last + TRACK_GAP <= left), len(ends))
        if index == len(ends):
            packed.append([])
        ends[index:index + 1] = [right]
        packed[index].append((net, left, right))

    rows = [[(supplies[0], spine - HALF, end)]]
    (top, top_spans), (bottom, bottom_spans) = bands
    reach = max([right for _, right in top_spans.values()], default=spine) + SHIELD_OVERHANG
    for net in top:
        rows += [[(net, *top_spans[net])], [(supplies[0], spine - HALF, reach)]]
    rows += packed
    reach = max([right for _, right in bottom_spans.values()], default=spine) + SHIELD_OVERHANG
    for net in reversed(bottom):
        rows += [[(supplies[1], spine - HALF, reach)], [(net, *bottom_spans[net])]]
    rows.append([(supplies[1], spine - HALF, end)])
    tracks = [Track(net, left, right, lane) for lane, row in enumerate(rows) for net, left, right in row]
    return tracks, (2 * len(top) + 1, 2 * len(bottom) + 1)


def placed(layout, circuit, source):
    """The two rows, with every device drawn and its straps' starts found."""
    kit.library()
    pmos, nmos = circuit.of_kind("pmos"), circuit.of_kind("nmos")
    upper = Row(layout, f"{CELL}_pmos", "pmos", 2, _body(pmos, "pmos", source))
    lower = Row(layout, f"{CELL}_nmos", "nmos", 4, _body(nmos, "nmos", source))
    _place([upper, lower], circuit)
    return upper, lower


def draw(circuit, source):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.TECHNOLOGY
    top = layout.create_cell(CELL)
    upper, lower = placed(layout, circuit, source)

    # channel
    tracks, depth = lanes(upper, lower)
    count = max(track.lane for track in tracks) + 1
    spaced = {track.lane + side for track in tracks if track.net in HELD for side in (0, 1)}
    depths = list(itertools.accumulate((HELD_LANE_PITCH if lane in spaced else PITCH for lane in range(1, count)), initial=0))
    height = 2 * MARGIN + WIRE + depths[-1]
    top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(0, True, 0, 0)))
    top.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(0, height)))

    def box(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(*kit.LAYERS[layer])).insert(db.Box(left, min(bottom, top_edge), right, max(bottom, top_edge)))

    def level(lane):
        return height - MARGIN - HALF - depths[lane]

    def via(layer, x, y):
        box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    for track in tracks:
        box("Metal3", track.left, level(track.lane) - HALF, track.right, level(track.lane) + HALF)

    def at(x, net=None):
        """The tracks that a vertical wire at x crosses, by lane."""
        return {track.lane: track for track in tracks if track.left - HALF <= x <= track.right + HALF and net in (None, track.net)}

    # supply spine, risers and their shield columns
    spine, risers = columns(upper, lower)
    supplies = (upper.tap_net, lower.tap_net)
    for x, net, metal in [(spine, supplies[0], 2), (spine, supplies[1], 4)] + [(x + 2 * PITCH, supplies[0], 2) for x in risers.values()]:
        box(kit.METALS[metal - 1], x - HALF, level(count - 1) - HALF, x + HALF, level(0) + HALF)
        for lane in at(x, net):
            via(kit.VIAS[min(metal, 3) - 1], x, level(lane))
    for net, x in risers.items():
        ends = sorted(at(x, net))
        box("Metal2", x - HALF, level(ends[-1]) - HALF, x + HALF, level(ends[0]) + HALF)
        for lane in (ends[0], ends[-1]):
            via("Via2", x, level(lane))

    # straps from the rows, under or over a supply patch where they cross a foreign sensitive lane
    for row, edge, toward, hop in ((upper, height, 1, -1), (lower, 0, -1, 1)):
        metal, down = kit.METALS[row.strap - 1], kit.VIAS[min(row.strap, 3) - 1]
        skip, step = kit.METALS[row.strap + hop - 1], kit.VIAS[min(row.strap, row.strap + hop) - 1]
        passed = range(count) if row is upper else range(count - 1, -1, -1)
        for pin in row.pins:
            crossed = at(pin.x)
            if pin.shield:
                route = list(passed[:depth[row is lower]])
                joins = [lane for lane in route if lane in crossed and crossed[lane].net == pin.net]
            else:
                target = next(n for n, lane in enumerate(passed) if lane in crossed and crossed[lane].net == pin.net)
                route = list(passed[:target + 1])
                joins = [route[-1]]
            foreign = [n for n, lane in enumerate(route) if lane in crossed and crossed[lane].net in SENSITIVE and crossed[lane].net != pin.net]
            start = edge + toward * pin.y
            if foreign and pin.guarded:
                above, below = level(route[foreign[0] - 1]), level(route[foreign[-1] + 1])
                box(metal, pin.x - HALF, start, pin.x + HALF, above - toward * HALF)
                box(skip, pin.x - HALF, above + toward * HALF, pin.x + HALF, below - toward * HALF)
                box(metal, pin.x - HALF, below + toward * HALF, pin.x + HALF, level(route[-1]) - toward * HALF)
                reach = pitch(pin.net) + HALF
                box(metal, pin.x - reach, above - toward * (HALF + PATCH_GAP), pin.x + reach, below + toward * (HALF + PATCH_GAP))
                via(step, pin.x, above)
                via(step, pin.x, below)
            else:
                box(metal, pin.x - HALF, start, pin.x + HALF, level(route[-1]) - toward * HALF)
            for lane in joins:
                via(down, pin.x, level(lane))

    # port and probe labels on the tracks
    labelled = list(dict.fromkeys([*circuit.ports, *PROBED]))
    first = {}
    for track in tracks:
        first.setdefault(track.net, track)
    if unplaced := [net for net in labelled if net not in first]:
        raise RetabError(f"{source}: {', '.join(unplaced)} reach no device terminal, so they have no wire to label")
    text = layout.layer(kit.LAYERS["Metal3"][0], kit.LABEL_PURPOSE)
    for net in labelled:
        track = first[net]
        top.shapes(text).insert(db.Text(net, db.Trans(track.left + HALF, level(track.lane))))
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
