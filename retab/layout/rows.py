import dataclasses
import itertools

import klayout.db as db

from .. import RetabError
from . import kit

# Lengths are in nm, the layout's database unit.

# The lane order of a band is found by trying every order, which stays quick up to this many nets.
MOST_BAND_NETS = 6

# Space between the MIM plates of neighbouring cmim units. The kit asks for 0.6 um (MIM.b); 1.8 um also keeps
# TopMetal1 plates, which the PCell draws 0.4 um inside the MIM, 1.64 um apart (TM1.b) and the Metal5 plates of
# wide units 0.6 um apart (M5.f).
MIM_SPACING = 1800

WIRE = 300
HALF = WIRE // 2
PITCH = 550
HELD_PITCH = 1300
HELD_LANE_PITCH = 2000
VIA = 190
PAD = 500
ITEM_GAP = 600
GROUP_GAP = 2000
TIE_X = 400
MARGIN = 300
TRACK_GAP = 300
SHORTEST_TRACK = 600

# A shield lane runs this far past the last sensitive strap of its band, which takes the shield beside that strap.
SHIELD_OVERHANG = 2000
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

# A group taller than this gets a tap down each side, since the latch-up rules ask for a tie within 20 um of every
# active. The side tap is narrow enough to stand in the space before the group's first item.
LATCH_REACH = 18000
SIDE_TAP = 700
SIDE_GAP = 450

# a turned device, whose channel length runs across the row: source and drain strips at its ends, the gate
# joined left of its first unit
STRIP = (70, 230)
POLY_OVER_STRIP = 340
POLY_END = 180
GATE_PAD_HALF = 180
STUB = 300

# Metal2 to Metal4 spacing, which a shield keeps from the straps beside it, and how far a pitch is searched
METAL_SPACING = 210
SPREAD_SEARCH = 20000

# a tied dummy: its gate is taken up over the far side to a contact on the tap's Metal1
TIE_POLY = 700
TIE_CONTACT = (400, 560)
JUMP_BELOW = FAR_GAP - 180

# cmim over a row: a TopMetal1 feed from the plate down to a Metal5 island on a pin of the top plate's net, and a
# via stack from the bottom plate down to a tap
FEED = 1640
TOP_VIA = 420
ISLAND = 310
FEED_BELOW = 630
PLATE_MARGIN = 600
METAL5_SPACING = 210
TIE_CLEAR = 1000

# The MIM plates start this far from the channel's edge, so that their Metal5 clears the islands on the near pins.
CAP_FLOOR = DEVICE_REACH - BAR_GAP - HALF + ISLAND + METAL5_SPACING + PLATE_MARGIN


@dataclasses.dataclass(frozen=True)
class Quiet:
    """The nets of a cell that its layout keeps apart from the switching ones.

    sensitive nets each get a lane of their own with a supply lane on either side, and a strap of one gets a supply
    strap on either side. held nets load a held node: their straps and lanes stand further from the shields beside
    them. A device that joins two sensitive nets turns the gate_side ones toward its gate.
    """

    sensitive: tuple
    held: tuple = ()
    gate_side: tuple = ()

    def pitch(self, net):
        """Centre to centre from a strap of net to the shield strap beside it."""
        return HELD_PITCH if net in self.held else PITCH

    def nets(self, device):
        return [net for net in device.nets[:3 if device.kind != "cmim" else 1] if net in self.sensitive]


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


@dataclasses.dataclass
class Item:
    """What a row draws as one piece: a device, or a matched group of units.

    plain draws a device with its straps beside it; tied draws a dummy whose terminals all sit on the tap; turned draws
    units of one gate with their length across the row, at one pitch on one poly; closed draws a dummy, the devices
    merged into one, and a dummy, with the straps after the second dummy; pair draws a dummy, two devices side by side
    and a dummy, with the straps of the first before the first dummy.
    """

    devices: list
    style: str = "plain"

    @property
    def name(self):
        return self.devices[0].name if len(self.devices) == 1 else f"{self.devices[0].name}..{self.devices[-1].name}"


class Row:
    """Devices side by side above y = 0, the channel's edge. The row below the channel is drawn mirrored."""

    def __init__(self, layout, name, kind, strap, tap_net, quiet):
        self.layout, self.kind, self.strap, self.tap_net, self.quiet = layout, kind, strap, tap_net, quiet
        self.cell = layout.create_cell(name)
        self.pins = []
        self.order = []
        self.end = 0
        self.taps = []
        self.actives = {}
        self.plates = []

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(db.Box(left, bottom, right, top))

    def via(self, layer, x, y):
        self.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def place(self, pcell, x, y, rotation=0):
        self.cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(rotation, False, x, y)))

    def pcell(self, name, **parameters):
        return self.layout.create_cell(name, kit.LIBRARY, parameters)

    def mos(self, device, width=None, fingers=None):
        return self.pcell("pmosHV" if device.kind == "pmos" else "nmosHV", w=kit.um(width or device.w),
                          l=kit.um(device.l), ng=fingers or device.fingers)

    def shapes(self, pcell, layer):
        return [polygon.bbox() for polygon in
                db.Region(pcell.begin_shapes_rec(self.layout.layer(*kit.LAYERS[layer]))).merged().each()]

    def stack(self, x, y, low, high):
        """Vias from metal low to metal high at (x, y), with a pad on each metal between."""
        for level in range(low, high):
            self.via(kit.VIAS[level - 1], x, y)
            if level > low:
                self.box(kit.METALS[level - 1], x - HALF, y - PAD // 2, x + HALF, y + PAD // 2)

    def pin(self, net, x, y, metal):
        """A via stack at (x, y) from the metal of a device to the strap metal, and the strap's start."""
        low, high = sorted((metal, self.strap))
        self.stack(x, y, low, high)
        self.pins.append(Pin(net, x, y + HALF))
        return y + HALF

    def shields(self, xs, top):
        self.pins += [Pin(self.tap_net, x, top, shield=True) for x in xs]

    def sensitive(self, device):
        return bool(self.quiet.nets(device))

    # groups on one tap

    def height(self, item):
        """The height of an item's active, which sets where its group's tap stands."""
        device = item.devices[0]
        if item.style == "turned":
            return self.shapes(self.mos(device, fingers=1), "Activ")[0].width()
        return max(each.w // each.fingers for each in item.devices)

    def group(self, items):
        """Draw items on one tap, right of what the row holds so far."""
        if not items:
            return
        start = self.end + (GROUP_GAP if self.end else 0)
        tap_y = DEVICE_REACH + max(self.height(item) for item in items) + TAP_GAP
        self.pin(self.tap_net, start + TIE_X, tap_y + TAP_LENGTH // 2, 1)
        extents = {}
        x = start + TIE_X + HALF + ITEM_GAP

        # side taps down a group whose devices reach further from its tap than the latch-up rules allow (LU.a, LU.b)
        sides = tap_y - DEVICE_REACH > LATCH_REACH
        if sides:
            self.side_tap(start, tap_y, extents)
        for item in items:
            if item.style == "turned":
                x = self.turned(item.devices, x, tap_y, extents)
            elif item.style == "closed":
                x = self.closed(item.devices, x, tap_y, extents)
            elif item.style == "tied":
                x = self.tied(item.devices[0], x, tap_y, extents)
            elif item.style == "pair":
                x = self.pair(item.devices, x, tap_y, extents)
            else:
                x = self.transistor(item.devices[0], x, tap_y, extents)
            x += ITEM_GAP
        end = x - ITEM_GAP
        if sides:
            end = self.side_tap(end + SIDE_GAP, tap_y, extents)
        tap = self.pcell("ntap1" if self.kind == "pmos" else "ptap1", w=kit.um(end - start), l=kit.um(TAP_LENGTH))
        self.place(tap, start, tap_y)
        self.extend(extents, tap, db.Trans(start, tap_y))
        tap = db.Box(start, tap_y, end, tap_y + TAP_LENGTH)
        self.taps.append(tap)

        # one well, implant and oxide over the group
        # The PCells draw each device its own, and the gaps between them would break the spacing rules.
        self.cell.shapes(self.layout.layer(*kit.LAYERS["ThickGateOx"])).insert(
            extents["ThickGateOx"] + tap.enlarged(OXIDE_OVER_TAP, OXIDE_OVER_TAP))
        if self.kind == "pmos":
            self.cell.shapes(self.layout.layer(*kit.LAYERS["NWell"])).insert(extents["NWell"] + tap.enlarged(WELL_OVER_TAP, WELL_OVER_TAP))
            self.cell.shapes(self.layout.layer(*kit.LAYERS["pSD"])).insert(extents["pSD"])
        self.end = end

    def side_tap(self, left, tap_y, extents):
        """A tap from the devices' lower edge up to the group's tap, with its left edge at left; return its right edge."""
        tap = self.pcell("ntap1" if self.kind == "pmos" else "ptap1", w=kit.um(SIDE_TAP), l=kit.um(tap_y - DEVICE_REACH))
        self.place(tap, left, DEVICE_REACH)
        self.extend(extents, tap, db.Trans(left, DEVICE_REACH))
        return left + SIDE_TAP

    def extend(self, extents, pcell, shift):
        for layer in ("ThickGateOx", "NWell", "pSD"):
            found = pcell.bbox_per_layer(self.layout.layer(*kit.LAYERS[layer]))
            if not found.empty():
                extents[layer] = extents.get(layer, db.Box()) + found.transformed(shift)

    # plain devices

    def upright(self, device, x, extents):
        """Place a device's PCell with its active's lower left at (x, DEVICE_REACH); return it, its shift, its active
        and the sorted centres of its contact columns."""
        pcell = self.mos(device)
        active = self.shapes(pcell, "Activ")[0]
        shift = db.Vector(x - active.left, DEVICE_REACH - active.bottom)
        self.place(pcell, shift.x, shift.y)
        self.extend(extents, pcell, db.Trans(shift))
        columns = sorted(box.center().x + shift.x for box in self.shapes(pcell, "Metal1") if box.overlaps(active))
        return pcell, shift, active, columns

    def transistor(self, device, x, tap_y, extents, clear=0):
        """Draw one device with its active's lower left at (x, DEVICE_REACH); return its right edge.

        clear leaves room right of the active, under which the bars of a guarded device run to its straps.
        """
        pcell, shift, active, columns = self.upright(device, x, extents)
        gates = sorted((box.left + shift.x, box.right + shift.x) for box in self.shapes(pcell, "GatPoly"))
        low, high = DEVICE_REACH, DEVICE_REACH + active.height()
        self.actives[device.name] = db.Box(x, low, x + active.width(), high)

        # supply on the gate's side when the gate switches
        # The near bar runs over the poly that joins the gates, so it is the terminal that may couple to the gate. A
        # source on the tap that needs no such shield goes to the far side, where it joins the tap without a strap.
        drain, gate, source, _ = device.nets
        tap_net, sensitive = self.tap_net, self.quiet.sensitive
        quiet_gate = gate == drain or gate in sensitive
        if drain != tap_net and (source == tap_net and not quiet_gate or source in self.quiet.gate_side):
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
        guarded = self.sensitive(device)
        if clear and not guarded:
            raise RetabError(f"{device.name}: only a device on a sensitive net takes its straps past a dummy")
        if guarded:
            order = ["gate"] + sorted((role for role in roles if role != "gate"), key=lambda role: self.rank(roles[role]))
            edges, place = [x + active.width() + clear + HALF + GUARD_GAP], {}
            for role in order:
                place[role] = edges[-1] + self.quiet.pitch(roles[role])
                edges.append(place[role] + self.quiet.pitch(roles[role]))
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

    def tied(self, device, x, tap_y, extents, jump=False):
        """Draw a dummy whose terminals all sit on the tap, joined over its far side; return its right edge.

        Nothing of it lies between its active and the channel, so the bars of its neighbour may run under it. With jump,
        its tie rises on Metal2 over the far bar of a neighbour that runs across its far side.
        """
        if set(device.nets[:3]) != {self.tap_net}:
            raise RetabError(f"{device.name}: a tied dummy must have its drain, gate and source on {self.tap_net}")
        pcell, shift, active, columns = self.upright(device, x, extents)
        high = DEVICE_REACH + active.height()
        self.actives[device.name] = db.Box(x, DEVICE_REACH, x + active.width(), high)
        for gate in self.shapes(pcell, "GatPoly"):
            middle = gate.center().x + shift.x
            self.box("GatPoly", min(gate.left + shift.x, middle - HALF), high, max(gate.right + shift.x, middle + HALF), high + TIE_POLY)
            self.box("Cont", middle - 80, high + TIE_CONTACT[0], middle + 80, high + TIE_CONTACT[1])
        if not jump:
            self.box("Metal1", columns[0] - 80, high - 200, columns[-1] + 80, tap_y + TAP_LENGTH // 2)
            return x + active.width()
        middle = (columns[0] + columns[-1]) // 2
        self.box("Metal1", columns[0] - 80, high - 200, columns[-1] + 80, high + JUMP_BELOW)
        self.via("Via1", middle, high + JUMP_BELOW - PAD // 2)
        self.box("Metal2", middle - HALF, high + JUMP_BELOW - PAD, middle + HALF, tap_y + TAP_LENGTH // 2 + PAD // 2)
        self.via("Via1", middle, tap_y + TAP_LENGTH // 2)
        return x + active.width()

    def closed(self, devices, x, tap_y, extents):
        """A dummy, the parallel units merged into one device of all their fingers, and a dummy; return the right edge."""
        first, *units, last = devices
        if not units or any(unit.nets != units[0].nets or (unit.w // unit.fingers, unit.l) != (units[0].w // units[0].fingers, units[0].l)
                            for unit in units):
            raise RetabError(f"{first.name}..{last.name}: a closed group needs parallel units of one finger between its dummies")
        merged = dataclasses.replace(units[0], name="+".join(unit.name for unit in units), w=sum(unit.w for unit in units),
                                     fingers=sum(unit.fingers for unit in units))
        x = self.tied(first, x, tap_y, extents) + ITEM_GAP
        dummy = self.shapes(self.mos(last), "Activ")[0].width()
        active = self.shapes(self.mos(merged), "Activ")[0].width()
        right = self.transistor(merged, x, tap_y, extents, clear=ITEM_GAP + dummy)
        self.tied(last, x + active + ITEM_GAP, tap_y, extents)
        return right

    def mirrored(self, draw, x, extents):
        """Run draw into a cell of its own from x, then place that cell mirrored onto the span it took; return its right edge."""
        row, pins, actives, own = self.cell, len(self.pins), set(self.actives), {}
        self.cell = self.layout.create_cell(f"{row.name}_mirrored{len(self.pins)}")
        try:
            right = draw(own)
        finally:
            drawn, self.cell = self.cell, row
        flip = db.Trans(db.Trans.M90, x + right, 0)
        row.insert(db.CellInstArray(drawn.cell_index(), flip))
        for pin in self.pins[pins:]:
            pin.x = x + right - pin.x
        for name in set(self.actives) - actives:
            self.actives[name] = self.actives[name].transformed(flip)
        for layer, box in own.items():
            extents[layer] = extents.get(layer, db.Box()) + box.transformed(flip)
        return right

    def pair(self, devices, x, tap_y, extents):
        """Two devices side by side between two tied dummies; return the right edge.

        The first is drawn mirrored, with its straps left of its dummy, so that nothing stands between the two.
        """
        end, first, second, last = devices
        dummy = self.shapes(self.mos(end), "Activ")[0].width()
        active = self.shapes(self.mos(first), "Activ")[0].width()

        def outward(own):
            right = self.transistor(first, x, tap_y, own, clear=ITEM_GAP + dummy)
            self.tied(end, x + active + ITEM_GAP, tap_y, own, jump=True)
            return right

        x = self.mirrored(outward, x, extents) + ITEM_GAP
        x = self.transistor(second, x, tap_y, extents) + ITEM_GAP
        return self.tied(last, x, tap_y, extents)

    # turned units

    def turned(self, devices, x, tap_y, extents):
        """Units of one size and gate, turned so that their length runs across the row, at one pitch; return the right edge.

        Each unit's drain or source on the tap goes up to it, and the other comes down to a pin; the gates are one poly
        joined to a contact left of the first unit.
        """
        unit, gate = devices[0], devices[0].nets[1]
        nears = []
        for device in devices:
            drain, device_gate, source, _ = device.nets
            if (device.w, device.l, device.fingers, device_gate) != (unit.w, unit.l, 1, gate):
                raise RetabError(f"{device.name}: a turned group needs units of one size, one finger and one gate, like {unit.name}")
            if self.tap_net not in (drain, source):
                raise RetabError(f"{device.name}: a turned device needs its drain or source on {self.tap_net}")
            nears.append(drain if source == self.tap_net else source)
        pcell = self.mos(unit, fingers=1)
        active = self.shapes(pcell, "Activ")[0]
        width, length = active.height(), active.width()
        low, high = DEVICE_REACH, DEVICE_REACH + length

        # one pitch for every unit and a place for the gate's contact, so that each pin of a guarded group has a shield
        # either side, as the straps of a guarded plain device have
        guarded = {gate, *nears} - {self.tap_net} if any(net in self.quiet.sensitive for net in (gate, *nears)) else set()
        pitch = self.spread(nears, width + ITEM_GAP, guarded)
        left_shield = gate in guarded
        gate_x = x + (self.quiet.pitch(gate) + HALF if left_shield else GATE_PAD_HALF)
        reach = self.spread([gate, nears[0]], width // 2 + POLY_END + STUB, guarded)
        centres = [gate_x + reach + n * pitch for n in range(len(devices))]

        # units
        for device, centre in zip(devices, centres):
            left = centre - width // 2
            self.actives[device.name] = db.Box(left, low, left + width, high)
            shift = db.Trans(1, False, left + width - active.bottom, low - active.left)
            self.place(pcell, shift.disp.x, shift.disp.y, rotation=1)
            self.extend(extents, pcell, shift)

        # the gate: one poly over every unit, a stub down to a contact left of the first
        first_pin = len(self.pins)
        poly_bottom, poly_top = low + POLY_OVER_STRIP, high - POLY_OVER_STRIP
        first = centres[0] - width // 2
        self.box("GatPoly", first - POLY_END, poly_bottom, centres[-1] + width - width // 2 + POLY_END, poly_top)
        self.box("GatPoly", first - POLY_END - STUB, low + POLY_BAR[0], first - POLY_END, poly_bottom + STUB)
        self.box("GatPoly", gate_x - HALF, low + POLY_BAR[0], first - POLY_END, low + POLY_BAR[1])
        self.box("Cont", gate_x - 80, low + GATE_CONTACT[0], gate_x + 80, low + GATE_CONTACT[1])
        self.box("Metal1", gate_x - 180, low + GATE_PAD[0], gate_x + 180, low + GATE_PAD[1])
        starts = [self.pin(gate, gate_x, low + sum(GATE_PAD) // 2, 1)]

        # strips: the far one up to the tap, the near one down to its pin
        for centre, near in zip(centres, nears):
            left, right = centre - width // 2, centre - width // 2 + width
            self.box("Metal1", min(left, centre - HALF), high - STRIP[1], max(right, centre + HALF), tap_y + TAP_LENGTH // 2)
            self.box("Metal1", min(left, centre - HALF), low - BAR_GAP - WIRE, max(right, centre + HALF), low + STRIP[1])
            if near == self.tap_net:
                self.stack(centre, low - BAR_GAP - HALF, 1, self.strap)
                self.pins.append(Pin(near, centre, low - BAR_GAP, shield=True))
            else:
                starts.append(self.pin(near, centre, low - BAR_GAP - HALF, 1))

        # a shield at the pitch of its net either side of each guarded pin, unless a tap pin or shield stands there
        xs = []
        taps = [pin.x for pin in self.pins if pin.shield and centres[0] <= pin.x <= centres[-1]]
        for net, place in [(gate, gate_x)] + list(zip(nears, centres)):
            if net in guarded:
                for shield in (place - self.quiet.pitch(net), place + self.quiet.pitch(net)):
                    if all(abs(shield - other) >= WIRE + METAL_SPACING for other in taps + xs):
                        xs.append(shield)
        for pin in self.pins[first_pin:]:
            pin.guarded = bool(guarded) and not pin.shield
        self.shields(xs, max(starts))
        return max([centres[-1] + width - width // 2] + [shield + HALF for shield in xs])

    def spread(self, nets, least, guarded):
        """The least distance from least up at which neighbouring pins of nets each keep their shields.

        A guarded pin's shield stands at its net's pitch from it. Two shields must coincide or stand apart by a
        spacing, a shield and a tap pin must overlap or stand apart, and a shield keeps a spacing from another strap.
        """
        def fits(a, b, distance):
            if distance < PITCH:
                return False
            shielded = [net for net in (a, b) if net in guarded]
            if not shielded:
                return True
            gap = distance - sum(self.quiet.pitch(net) for net in shielded)
            if len(shielded) == 2:
                return gap == 0 or gap >= WIRE + METAL_SPACING
            if self.tap_net in (a, b):
                return 0 <= gap <= WIRE or gap >= WIRE + METAL_SPACING
            return gap >= WIRE + METAL_SPACING

        for distance in range(least, least + SPREAD_SEARCH, 10):
            if all(fits(a, b, distance) for a, b in itertools.pairwise(nets)):
                return distance
        raise RetabError(f"no pitch from {least / 1000:g} um keeps a shield beside each of {', '.join(nets)}")

    # capacitors over the row

    def capacitors(self, groups):
        """Draw each group of like cmim units over the row, its first unit's feed over a pin of its top plate's net.

        Each unit's bottom plate drops to a tap below it or rises to one above it, and the top plates of a group are
        joined on TopMetal1.
        """
        for group in groups:
            if not self.anchors(group[0]):
                raise RetabError(f"{group[0].name}: the row has no pin of {group[0].nets[0]} near the channel to feed it from")
        for group in groups:
            if group[0].nets[1] != self.tap_net:
                raise RetabError(f"{group[0].name}: its bottom plate is on {group[0].nets[1]}, but the row it lies over is tied to {self.tap_net}")

        # every order of the groups, each placed leftmost in turn; the order that ends leftmost wins
        best = None
        for order in itertools.permutations(groups):
            taken = []
            for group in order:
                spot = self.spot(group, [(left, right) for _, left, right, _ in taken])
                if spot is None:
                    break
                taken.append((group, *spot))
            else:
                if best is None or max(right for _, _, right, _ in taken) < max(right for _, _, right, _ in best):
                    best = taken
        if best is None:
            names = ", ".join(group[0].name for group in groups)
            raise RetabError(f"{names}: no order of these cmim groups finds each a place over the row above a pin of its net")

        for group, left, _, feed in best:
            plates = []
            for n, device in enumerate(group):
                plates.append(self.capacitor(device, left, feed if n == feed[0] else None))
                left = plates[-1].right + MIM_SPACING
            if len(plates) > 1:
                middle = CAP_FLOOR + group[0].l // 2
                self.box("TopMetal1", plates[0].left + 400, middle - FEED // 2, plates[-1].right - 400, middle + FEED // 2)
            self.plates += plates

    def spot(self, group, taken):
        """The leftmost place for a group of cmim units clear of those taken, with a pin of its net under one unit's feed.

        Returns the left and right edges of its MIM plates and which unit takes the feed over which pin, or None.
        """
        unit, step, inset = group[0], group[0].w + MIM_SPACING, FEED // 2 + 400
        total = len(group) * step - MIM_SPACING
        anchors = self.anchors(unit)
        candidates = {0} | {right + MIM_SPACING for _, right in taken}
        for anchor in anchors:
            for n in range(len(group)):
                candidates |= {anchor - n * step - inset, anchor - n * step - unit.w + inset}
        for left in sorted(candidate for candidate in candidates if candidate >= 0):
            if any(left < right + MIM_SPACING and left + total + MIM_SPACING > other for other, right in taken):
                continue
            for n in range(len(group)):
                feeds = [anchor for anchor in anchors if left + n * step + inset <= anchor <= left + n * step + unit.w - inset]
                if feeds:
                    return left, left + total, (n, feeds[0])
        return None

    def anchors(self, unit):
        return sorted(pin.x for pin in self.pins if pin.net == unit.nets[0] and not pin.shield and pin.y < DEVICE_REACH)

    def capacitor(self, device, left, feed):
        """Draw one cmim with its MIM's lower left at (left, CAP_FLOOR); return its MIM."""
        pcell = self.pcell("cmim", w=kit.um(device.w), l=kit.um(device.l))
        mim = pcell.bbox_per_layer(self.layout.layer(*kit.LAYERS["MIM"]))
        shift = db.Vector(left - mim.left, CAP_FLOOR - mim.bottom)
        self.place(pcell, shift.x, shift.y)
        mim = mim.moved(shift)

        # top plate down to the island on the anchor pin
        if feed is not None:
            feed = feed[1]
            pin = next(pin for pin in self.pins if pin.x == feed and pin.net == device.nets[0] and not pin.shield and pin.y < DEVICE_REACH)
            y = pin.y - HALF
            self.box("TopMetal1", feed - FEED // 2, y - FEED_BELOW, feed + FEED // 2, mim.bottom + 400 + FEED)
            self.box("Metal5", feed - ISLAND, y - ISLAND, feed + ISLAND, y + ISLAND)
            self.box("TopVia1", feed - TOP_VIA // 2, y - TOP_VIA // 2, feed + TOP_VIA // 2, y + TOP_VIA // 2)
            self.stack(feed, y, self.strap, 5)

        # bottom plate down to a tap under it, or up a Metal5 tongue to the tap above it
        plate = mim.enlarged(PLATE_MARGIN, PLATE_MARGIN)
        ties = [pin.x for pin in self.pins if pin.net == self.tap_net and pin.y > DEVICE_REACH]
        for tap in sorted(self.taps, key=lambda tap: abs(tap.center().y - plate.center().y)):
            y = tap.center().y
            if y < plate.bottom:
                continue
            for x in range(max(plate.left, tap.left) + TIE_CLEAR, min(plate.right, tap.right) - TIE_CLEAR, PITCH):
                if all(abs(x - tie) > TIE_CLEAR for tie in ties):
                    if y > plate.top - PAD:
                        self.box("Metal5", x - ISLAND, plate.top - PLATE_MARGIN, x + ISLAND, y + ISLAND)
                    self.stack(x, y, 1, 5)
                    return mim
        raise RetabError(f"{device.name}: its bottom plate lies under or below no free stretch of a tap to join")


def body(devices, kind, source):
    """The one net that the bodies of a row's devices share."""
    nets = sorted({device.nets[3] for device in devices})
    if len(nets) > 1:
        raise RetabError(f"{source}: the {kind} bodies are on {', '.join(nets)}, but the layout ties one {'well' if kind == 'pmos' else 'substrate'}")
    return nets[0] if nets else None


def net_order(items, shared, quiet):
    """A row's sensitive nets in the order that its items take along it.

    Nets that the other row also holds come first, so that both rows start with them; then a chain in which each
    net shares the most items with the one before it.
    """
    def held(item):
        return sorted({net for device in item.devices for net in quiet.nets(device)})

    touched = [net for net in quiet.sensitive if any(net in held(item) for item in items)]
    links = {}
    for item in items:
        for pair in itertools.combinations(held(item), 2):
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


def _spans(pins):
    spans = {}
    for pin in pins:
        if not pin.shield:
            left, right = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(left, pin.x), max(right, pin.x))
    return spans


def band(nets, pins, spans):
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
    sensitive = upper.quiet.sensitive
    both = [net for net in sensitive if any(pin.net == net for pin in upper.pins) and any(pin.net == net for pin in lower.pins)]
    spine = -2 * PITCH * (2 * len(both) + 1)
    return spine, {net: spine + 2 * PITCH * (2 * n + 1) for n, net in enumerate(both)}


def lanes(upper, lower):
    """The channel's tracks, lane 0 at the upper row, and how many lanes each row's shielded band takes.

    Lane 0 is the upper supply rail and the last lane the lower one. Next to each rail come the sensitive nets of
    that row, each on a lane of its own with a lane of that row's supply after it; the switching nets share the
    lanes between, packed by left edge.
    """
    sensitive = upper.quiet.sensitive
    spine, risers = columns(upper, lower)
    supplies = (upper.tap_net, lower.tap_net)
    upper_spans, lower_spans = _spans(upper.pins), _spans(lower.pins)
    bands = []
    for row, spans in ((upper, upper_spans), (lower, lower_spans)):
        nets = [net for net in sensitive if net in spans and not (row is lower and net in upper_spans and net not in risers)]
        spans = {net: (min(spans[net][0], risers.get(net, spans[net][0])) - HALF, spans[net][1] + HALF) for net in nets}
        bands.append((band(nets, row.pins, spans), spans))
    every = [pin.x for pin in upper.pins + lower.pins]
    end = max(every) + HALF + SHIELD_OVERHANG

    # switching tracks, packed
    switching = {}
    for pin in upper.pins + lower.pins:
        if pin.net not in sensitive and pin.net not in supplies and not pin.shield:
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


class Channel:
    """The tracks between two rows, with the straps that join the rows' pins to them, drawn into the top cell."""

    def __init__(self, layout, top, upper, lower):
        self.layout, self.top, self.upper, self.lower = layout, top, upper, lower
        self.tracks, self.depth = lanes(upper, lower)
        self.count = max(track.lane for track in self.tracks) + 1
        held = upper.quiet.held
        spaced = {track.lane + side for track in self.tracks if track.net in held for side in (0, 1)}
        self.depths = list(itertools.accumulate((HELD_LANE_PITCH if lane in spaced else PITCH for lane in range(1, self.count)), initial=0))
        self.height = 2 * MARGIN + WIRE + self.depths[-1]

    def box(self, layer, left, bottom, right, top_edge):
        self.top.shapes(self.layout.layer(*kit.LAYERS[layer])).insert(db.Box(left, min(bottom, top_edge), right, max(bottom, top_edge)))

    def level(self, lane):
        return self.height - MARGIN - HALF - self.depths[lane]

    def via(self, layer, x, y):
        self.box(layer, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def at(self, x, net=None):
        """The tracks that a vertical wire at x crosses, by lane."""
        return {track.lane: track for track in self.tracks if track.left - HALF <= x <= track.right + HALF and net in (None, track.net)}

    def draw(self):
        """Place the rows either side of the channel and draw its tracks, spine, risers and straps."""
        upper, lower, level, box, via, at = self.upper, self.lower, self.level, self.box, self.via, self.at
        sensitive = upper.quiet.sensitive
        self.top.insert(db.CellInstArray(lower.cell.cell_index(), db.Trans(0, True, 0, 0)))
        self.top.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(0, self.height)))
        for track in self.tracks:
            box("Metal3", track.left, level(track.lane) - HALF, track.right, level(track.lane) + HALF)

        # supply spine, risers and their shield columns
        spine, risers = columns(upper, lower)
        supplies = (upper.tap_net, lower.tap_net)
        last = self.count - 1
        for x, net, metal in [(spine, supplies[0], 2), (spine, supplies[1], 4)] + [(x + 2 * PITCH, supplies[0], 2) for x in risers.values()]:
            box(kit.METALS[metal - 1], x - HALF, level(last) - HALF, x + HALF, level(0) + HALF)
            for lane in at(x, net):
                via(kit.VIAS[min(metal, 3) - 1], x, level(lane))
        for net, x in risers.items():
            ends = sorted(at(x, net))
            box("Metal2", x - HALF, level(ends[-1]) - HALF, x + HALF, level(ends[0]) + HALF)
            for lane in (ends[0], ends[-1]):
                via("Via2", x, level(lane))

        # straps from the rows, under or over a supply patch where they cross a foreign sensitive lane
        for row, edge, toward, hop in ((upper, self.height, 1, -1), (lower, 0, -1, 1)):
            metal, down = kit.METALS[row.strap - 1], kit.VIAS[min(row.strap, 3) - 1]
            skip, step = kit.METALS[row.strap + hop - 1], kit.VIAS[min(row.strap, row.strap + hop) - 1]
            passed = range(self.count) if row is upper else range(last, -1, -1)
            for pin in row.pins:
                crossed = at(pin.x)
                if pin.shield:
                    route = list(passed[:self.depth[row is lower]])
                    joins = [lane for lane in route if lane in crossed and crossed[lane].net == pin.net]
                else:
                    target = next(n for n, lane in enumerate(passed) if lane in crossed and crossed[lane].net == pin.net)
                    route = list(passed[:target + 1])
                    joins = [route[-1]]
                foreign = [n for n, lane in enumerate(route) if lane in crossed and crossed[lane].net in sensitive and crossed[lane].net != pin.net]
                start = edge + toward * pin.y
                if foreign and pin.guarded:
                    above, below = level(route[foreign[0] - 1]), level(route[foreign[-1] + 1])
                    box(metal, pin.x - HALF, start, pin.x + HALF, above - toward * HALF)
                    box(skip, pin.x - HALF, above + toward * HALF, pin.x + HALF, below - toward * HALF)
                    box(metal, pin.x - HALF, below + toward * HALF, pin.x + HALF, level(route[-1]) - toward * HALF)
                    reach = row.quiet.pitch(pin.net) + HALF
                    box(metal, pin.x - reach, above - toward * (HALF + PATCH_GAP), pin.x + reach, below + toward * (HALF + PATCH_GAP))
                    via(step, pin.x, above)
                    via(step, pin.x, below)
                else:
                    box(metal, pin.x - HALF, start, pin.x + HALF, level(route[-1]) - toward * HALF)
                for lane in joins:
                    via(down, pin.x, level(lane))

    def label(self, nets, source):
        """A text for each net on the first of its tracks, on Metal3's text purpose."""
        first = {}
        for track in self.tracks:
            first.setdefault(track.net, track)
        if unplaced := [net for net in nets if net not in first]:
            raise RetabError(f"{source}: {', '.join(unplaced)} reach no device terminal, so they have no wire to label")
        text = self.layout.layer(kit.LAYERS["Metal3"][0], kit.LABEL_PURPOSE)
        for net in nets:
            track = first[net]
            self.top.shapes(text).insert(db.Text(net, db.Trans(track.left + HALF, self.level(track.lane))))
