import klayout.db as db
import pytest

from retab.layout import presyn, schematic

MIM = (36, 0)
MIM_SPACE = 600  # nm, the kit's rule MIM.b
METALS = {8, 10, 30, 50, 67, 126, 134}
LABEL_PURPOSE = 25


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = presyn.build(tmp_path_factory.mktemp("gds"))[0]
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


def committed():
    return schematic.read(presyn.SCHEMATIC.read_text(), presyn.CELL, presyn.SCHEMATIC)


def test_gds_is_written_with_its_top_cell(built):
    path, layout = built
    assert path.name == "retab_presyn.gds" and path.stat().st_size > 0
    assert [cell.name for cell in layout.top_cells()] == ["retab_presyn"]


def test_every_port_is_labelled_on_metal(built):
    _, layout = built
    top = layout.cell("retab_presyn")
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for text in db.Texts(top.shapes(index)).each():
            labels[text.string] = (info.layer, info.datatype)
    for net in [*committed().ports, *presyn.PROBED]:
        assert net in labels, f"{net} has no label in the top cell"
        assert labels[net][0] in METALS and labels[net][1] == LABEL_PURPOSE, f"{net} is labelled on {labels[net]}, not on a metal's text"


def test_cmim_units_keep_the_mim_space(built):
    _, layout = built
    plates = db.Region(layout.cell("retab_presyn").begin_shapes_rec(layout.layer(*MIM))).merged()
    units = committed().of_kind("cmim")
    assert sum(device.nets[0] == "VSYN" for device in units) >= 2, "C_syn is drawn as fewer than two units"
    assert plates.count() == len(units), "cmim units touch or overlap"
    too_close = sorted(pair.distance() for pair in plates.space_check(MIM_SPACE).each())
    assert not too_close, f"cmim units are {too_close[0]} nm apart, under the kit's {MIM_SPACE} nm"


@pytest.fixture(scope="module")
def channel():
    upper, lower = presyn.placed(db.Layout(), committed(), presyn.SCHEMATIC)
    tracks, _ = presyn.lanes(upper, lower)
    return tracks, (upper.tap_net, lower.tap_net)


def test_sensitive_tracks_run_between_supply_lanes(channel):
    tracks, supplies = channel
    sensitive = [track for track in tracks if track.net in presyn.SENSITIVE]
    assert {track.net for track in sensitive} == {net for net in presyn.SENSITIVE if any(net in device.nets for device in committed().devices)}
    for track in sensitive:
        for lane in (track.lane - 1, track.lane + 1):
            beside = [other for other in tracks if other.lane == lane]
            assert len(beside) == 1 and beside[0].net in supplies, f"{track.net} has {[other.net for other in beside]} on lane {lane}"
            assert beside[0].left <= track.left and beside[0].right >= track.right, f"the shield on lane {lane} is shorter than {track.net}"


def test_switching_nets_share_no_lane_with_a_sensitive_net(channel):
    tracks, _ = channel
    for track in tracks:
        if track.net in presyn.SENSITIVE:
            assert [other.net for other in tracks if other.lane == track.lane] == [track.net]


def test_vsyn_stays_on_the_pmos_side(channel):
    tracks, supplies = channel
    lanes = [track.lane for track in tracks if track.net == "VSYN"]
    rail = max(track.lane for track in tracks)
    assert len(lanes) == 1 and lanes[0] < rail / 2, "VSYN has a lane on the NMOS side"
