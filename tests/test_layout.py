import os
import subprocess
import sys

import klayout.db as db
import pytest
import yaml

from retab import ROOT, RetabError, sizing
from retab.layout import kit, presyn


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
    nets = [f"NET{number}" for number in range(presyn.MOST_BAND_NETS + 1)]
    with pytest.raises(RetabError, match="7 sensitive nets .* 6 at most"):
        presyn._band(nets, [], {net: (0, 0) for net in nets})


@pytest.fixture(scope="module")
def channel(circuit):
    upper, lower = presyn.placed(db.Layout(), circuit, sizing.SIZING)
    tracks, _ = presyn.lanes(upper, lower)
    return tracks, (upper.tap_net, lower.tap_net)


def test_sensitive_tracks_run_between_supply_lanes(channel, circuit):
    tracks, supplies = channel
    sensitive = [track for track in tracks if track.net in presyn.SENSITIVE]
    assert {track.net for track in sensitive} == {net for net in presyn.SENSITIVE if any(net in device.nets for device in circuit.devices)}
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


def test_charge_units_are_drawn_common_centroid(circuit, monkeypatch):
    drawn = []
    draw = presyn.Row.transistor

    def record(row, device, x, tap_y, extents):
        right = draw(row, device, x, tap_y, extents)
        drawn.append((device.name, x, right))
        return right

    monkeypatch.setattr(presyn.Row, "transistor", record)
    presyn.placed(db.Layout(), circuit, sizing.SIZING)
    names = [name for name, _, _ in drawn]
    first = names.index("Xcharge_dummy1")
    group = drawn[first:names.index("Xcharge_dummy2") + 1]
    units = sizing.load()["sink_units"]
    assert [name for name, _, _ in group] == ["Xcharge_dummy1", *(f"Xsink{n}" for n in range(1, units // 2 + 1)),
                                              "Xcharge_reference", *(f"Xsink{n}" for n in range(units // 2 + 1, units + 1)),
                                              "Xcharge_dummy2"]
    centres = {name: (left + right) / 2 for name, left, right in group}
    sinks = [centre for name, centre in centres.items() if name.startswith("Xsink")]
    assert sum(sinks) / len(sinks) == pytest.approx(centres["Xcharge_reference"], abs=1)
