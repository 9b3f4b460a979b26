import dataclasses
import itertools
import os
import subprocess
import sys

import klayout.db as db
import pytest
import yaml

from retab import ROOT, RetabError, schematic, sizing
from retab.layout import kit, presyn, rows


def plate_widths(path):
    layout = db.Layout()
    layout.read(str(path))
    plates = db.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(*kit.LAYERS["MIM"]))).merged()
    return sorted(plate.bbox().width() for plate in plates.each())


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = presyn.build(tmp_path_factory.mktemp("gds"))[0]
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


@pytest.fixture(scope="module")
def circuit():
    return presyn.circuit()[0]


def test_gds_is_written_with_its_top_cell(built):
    path, layout = built
    assert path.name == "retab_presyn.gds" and path.stat().st_size > 0
    assert [cell.name for cell in layout.top_cells()] == ["retab_presyn"]


def test_layout_follows_the_sizing_file(tmp_path, built):
    data = yaml.safe_load(sizing.SIZING.read_text())
    width = data["presyn"]["hold_capacitor"]["w"]
    data["presyn"]["hold_capacitor"]["w"] = width + 1
    path = tmp_path / "driver.yaml"
    path.write_text(yaml.safe_dump(data))
    before, after = plate_widths(built[0]), plate_widths(presyn.build(tmp_path / "gds", path)[0])
    units = data["presyn"]["hold_capacitor"]["units"]
    assert before.count(round(width * 1000)) - after.count(round(width * 1000)) == units
    assert after.count(round((width + 1) * 1000)) - before.count(round((width + 1) * 1000)) == units


def build_layout(out, **environment):
    return subprocess.run([sys.executable, "-m", "retab.cli", "layout", "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | environment)


def test_layout_build_prints_one_line_per_cell(tmp_path):
    done = build_layout(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"wrote {tmp_path / 'retab_presyn.gds'}\n" and done.stderr == ""


def test_pcells_load_beside_another_build(tmp_path):
    # A folder where the kit's library would write its bondpad module stands for another build's file.
    shared = tmp_path / "shared"
    (shared / "bondpad_code_pre.py").mkdir(parents=True)
    done = build_layout(tmp_path / "gds", TMPDIR=str(shared))
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(path.name for path in shared.iterdir()) == ["bondpad_code_pre.py"]


def test_crowded_band_fails():
    nets = [f"NET{number}" for number in range(rows.MOST_BAND_NETS + 1)]
    with pytest.raises(RetabError, match="7 sensitive nets .* 6 at most"):
        rows.band(nets, [], {net: (0, 0) for net in nets})


@pytest.fixture(scope="module")
def channel(circuit):
    upper, lower = presyn.placed(db.Layout(), circuit, sizing.SIZING)
    tracks, _ = rows.lanes(upper, lower)
    return tracks, (upper.tap_net, lower.tap_net)


def test_sensitive_tracks_run_between_supply_lanes(channel, circuit):
    tracks, supplies = channel
    sensitive = [track for track in tracks if track.net in presyn.QUIET.sensitive]
    assert {track.net for track in sensitive} == {net for net in presyn.QUIET.sensitive if any(net in device.nets for device in circuit.devices)}
    for track in sensitive:
        for lane in (track.lane - 1, track.lane + 1):
            beside = [other for other in tracks if other.lane == lane]
            assert len(beside) == 1 and beside[0].net in supplies, f"{track.net} has {[other.net for other in beside]} on lane {lane}"
            assert beside[0].left <= track.left and beside[0].right >= track.right, f"the shield on lane {lane} is shorter than {track.net}"


def test_switching_nets_share_no_lane_with_a_sensitive_net(channel):
    tracks, _ = channel
    for track in tracks:
        if track.net in presyn.QUIET.sensitive:
            assert [other.net for other in tracks if other.lane == track.lane] == [track.net]


def test_vsyn_stays_on_the_pmos_side(channel):
    tracks, supplies = channel
    lanes = [track.lane for track in tracks if track.net == "VSYN"]
    rail = max(track.lane for track in tracks)
    assert len(lanes) == 1 and lanes[0] < rail / 2, "VSYN has a lane on the NMOS side"


@pytest.fixture(scope="module")
def actives(circuit):
    upper, lower = presyn.placed(db.Layout(), circuit, sizing.SIZING)
    return upper.actives | lower.actives, (upper.actives, lower.actives)


def centre(box):
    return (box.left + box.right) / 2


def in_row_order(actives, names):
    row = next(row for row in actives[1] if names[0] in row)
    found = sorted(row, key=lambda name: row[name].left)
    first = found.index(names[0])
    return found[first:first + len(names)] == names


def test_charge_units_are_drawn_common_centroid(actives):
    boxes = actives[0]
    units = sizing.load()["sink_units"]
    names = ["Xcharge_dummy1", *(f"Xsink{n}" for n in range(1, units // 2 + 1)), "Xcharge_reference",
             *(f"Xsink{n}" for n in range(units // 2 + 1, units + 1)), "Xcharge_dummy2"]
    assert in_row_order(actives, names)
    sinks = [centre(box) for name, box in boxes.items() if name.startswith("Xsink") and name[5:].isdigit()]
    assert sum(sinks) / len(sinks) == pytest.approx(centre(boxes["Xcharge_reference"]), abs=1)


def test_leak_mirror_is_interleaved_common_centroid(actives):
    boxes = actives[0]
    names = ["Xleak_dummy1", "Xleak1", "Xleak_reference1", "Xleak2", "Xleak_reference2", "Xleak3", "Xleak_dummy2"]
    assert in_row_order(actives, names)
    leak = [centre(boxes[name]) for name in names if name.startswith("Xleak") and name[5:].isdigit()]
    reference = [centre(boxes[name]) for name in names if name.startswith("Xleak_reference")]
    assert sum(leak) / len(leak) == pytest.approx(sum(reference) / len(reference), abs=1)


@pytest.mark.parametrize("first", ["Xcharge_dummy1", "Xleak_dummy1"])
def test_turned_units_stand_at_one_pitch(actives, first):
    boxes = actives[0]
    prefix = first.removesuffix("_dummy1")
    units = sorted((box for name, box in boxes.items() if name.startswith(prefix)), key=lambda box: box.left)
    steps = {right.left - left.left for left, right in zip(units, units[1:])}
    assert len(units) > 2 and len(steps) == 1


def test_long_devices_are_turned(actives, circuit):
    boxes = actives[0]
    long = [device for device in circuit.of_kind("nmos", "pmos") if device.l >= presyn.TURNED]
    assert long
    for device in long:
        box = boxes[device.name]
        assert (box.width(), box.height() > device.l) == (device.w, True), f"{device.name} runs along the row"


def test_steering_switches_stand_side_by_side_between_dummies(actives):
    names = ["Xsteer_end1", "Xsteer_mirror", "Xsteer_dummy", "Xsteer_end2"]
    boxes = actives[0]
    assert in_row_order(actives, names)
    first, middle, last = [right.left - left.right for left, right in itertools.pairwise(boxes[name] for name in names)]
    assert (first, middle) == (rows.ITEM_GAP, rows.ITEM_GAP) and last < 2 * rows.ITEM_GAP


def test_mirror_units_are_closed_up_between_dummy_fingers(actives):
    boxes = actives[0]
    merged = "+".join(f"Xmirror{n}" for n in range(1, sizing.load()["mirror"]["units"] + 1))
    assert in_row_order(actives, ["Xmirror_dummy1", merged, "Xmirror_dummy2"])
    assert boxes[merged].left - boxes["Xmirror_dummy1"].right == rows.ITEM_GAP
    assert boxes["Xmirror_dummy2"].left - boxes[merged].right == rows.ITEM_GAP


def region(layout, layer, skip=None):
    shapes = layout.top_cells()[0].begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))
    found = db.Region()
    while not shapes.at_end():
        if not (skip and layout.cell(shapes.cell_index()).name.startswith(skip)):
            found.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return found.merged()


def test_cmim_units_lie_over_the_rows_with_no_metal5_wire_under_them(built, circuit):
    _, layout = built
    mim = region(layout, "MIM")
    assert mim.count() == len(circuit.of_kind("cmim"))
    assert (region(layout, "Metal5", skip="cmim") & mim).is_empty()
    tracks = layout.top_cells()[0].shapes(layout.layer(*kit.LAYERS["Metal3"]))
    channel = db.Region(tracks).bbox()
    for plate in mim.each():
        assert not plate.bbox().overlaps(channel), f"a MIM plate at {plate.bbox()} lies over the channel"


def test_every_guarded_strap_has_a_supply_strap_within_its_patch_either_side(circuit):
    # The supply patch of a guarded strap that hops a foreign lane spans its net's pitch and half a wire either side,
    # and joins the supply through the straps that it overlaps.
    for row in presyn.placed(db.Layout(), circuit, sizing.SIZING):
        supplies = [pin.x for pin in row.pins if pin.net == row.tap_net]
        for pin in row.pins:
            if not pin.guarded:
                continue
            reach = presyn.QUIET.pitch(pin.net) + rows.WIRE
            assert any(pin.x - reach <= x < pin.x for x in supplies), f"{pin.net} at {pin.x} has no supply strap on its left"
            assert any(pin.x < x <= pin.x + reach for x in supplies), f"{pin.net} at {pin.x} has no supply strap on its right"
            crowded = [other.net for other in row.pins if other.net not in (pin.net, row.tap_net) and abs(other.x - pin.x) < reach]
            assert not crowded, f"{pin.net} at {pin.x} has {crowded} inside its patch"


def scratch_row():
    kit.library()
    return rows.Row(db.Layout(), "scratch", "nmos", 4, "VSS", presyn.QUIET)


UNIT = schematic.Device("Xa", "nmos", ("D1", "G", "VSS", "VSS"), 500, 20000)


@pytest.mark.parametrize("items, message", [
    ([rows.Item([UNIT, dataclasses.replace(UNIT, name="Xb", w=600)], "turned")], "Xb: a turned group needs units of one size"),
    ([rows.Item([dataclasses.replace(UNIT, nets=("D1", "G", "S1", "VSS"))], "turned")], "Xa: a turned device needs its drain or source on VSS"),
    ([rows.Item([dataclasses.replace(UNIT, l=450, nets=("VSS", "G", "VSS", "VSS"))], "tied")], "Xa: a tied dummy must have"),
    ([rows.Item([dataclasses.replace(UNIT, l=450, nets=("VSS",) * 4), dataclasses.replace(UNIT, name="Xm", l=450),
                 dataclasses.replace(UNIT, name="Xn", l=450, nets=("D2", "G", "VSS", "VSS")),
                 dataclasses.replace(UNIT, name="Xz", l=450, nets=("VSS",) * 4)], "closed")], "needs parallel units"),
])
def test_group_that_cannot_be_drawn_fails(items, message):
    with pytest.raises(RetabError, match=message):
        scratch_row().group(items)


def test_cmim_without_a_pin_of_its_net_fails():
    row = scratch_row()
    row.group([rows.Item([UNIT], "turned")])
    plate = schematic.Device("Xc", "cmim", ("ELSEWHERE", "VSS"), 5000, 5000)
    with pytest.raises(RetabError, match="Xc: the row has no pin of ELSEWHERE"):
        row.capacitors([[plate]])


def test_matched_group_without_its_last_device_fails(circuit):
    devices = [device for device in circuit.of_kind("nmos") if device.name != "Xcharge_dummy2"]
    with pytest.raises(RetabError, match="Xcharge_dummy1 opens a matched group that no Xcharge_dummy2"):
        presyn.items(devices, "driver.yaml")
