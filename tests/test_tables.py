import concurrent.futures
import dataclasses
import io
import json
import math
import os
import re
import threading
import zipfile

import numpy
import pytest

from retab import RetabError, cli, ngspice, plots, progress, rawfile, spec, tables

# points between grid points, a quarter of a step from the lower one so that swapped weights show
SHORT_POINTS = [
    ("nmos", "tt", 27, 1.06, 4.25, vgs, 1.65, 1.2) for vgs in (0.5125, 0.8125, 1.4125)
] + [
    ("pmos", "tt", 27, 1.06, 4.25, vgs, 1.65, 1.2) for vgs in (0.5125, 0.8125, 1.4125)
]
FULL_POINTS = [
    ("nmos", "tt", 27, 1.25, 4.0, vgs, 1.0, 0.6) for vgs in (0.50625, 0.80625, 1.40625)
] + [
    ("pmos", "tt", 27, 1.2, 4.0, vgs, 1.0, 0.6) for vgs in (0.50625, 0.80625, 1.40625)
] + [
    ("nmos", "ss", -40, 4.0, 8.0, 0.90625, 1.65, 0.0),
    ("pmos", "ff", 85, 2.0, 2.5, 0.80625, 2.5, 1.2),
    ("nmos", "sf", 85, 7.0, 1.5, 0.70625, 0.5, 1.8),
    ("pmos", "fs", -40, 0.6, 6.0, 1.10625, 1.65, 0.0),
    ("nmos", "tt", 27, 28.0, 1.6, 0.90625, 0.5, 0.0),
    ("pmos", "tt", 85, 24.0, 6.4, 0.98125, 0.6, 0.0),
    ("nmos", "ss", 85, 5.6, 10.0, 0.70625, 0.3, 3.0),
    ("pmos", "ff", -40, 3.0, 2.0, 0.60625, 1.0, 2.5),
]
# points off the grid in every axis, some of them in the regions where the full tables are known to miss
HARD_POINTS = [
    ("nmos", "tt", 27, 0.62, 5.0, 0.55625, 1.0, 0.0),
    ("nmos", "tt", 27, 1.3, 0.7, 0.70625, 1.65, 0.6),
    ("nmos", "tt", 27, 1.25, 4.0, 1.20625, 3.0, 0.3),
    ("pmos", "tt", 27, 0.45, 0.7, 0.90625, 0.3, 0.3),
    ("nmos", "tt", 27, 2.5, 4.0, 0.70625, 0.3, 0.9),
    ("nmos", "tt", 27, 0.62, 1.3, 0.55625, 0.5, 0.0),
    ("nmos", "tt", 27, 0.5, 1.3, 0.45625, 1.0, 0.0),
    ("pmos", "tt", 27, 8.0, 7.7, 0.58125, 2.5, 1.8),
    ("pmos", "ss", 85, 9.0, 9.0, 0.30625, 1.65, 0.0),
    ("nmos", "tt", 27, 1.1, 5.0, 0.7, 1.0, 2.2),
    ("pmos", "tt", 27, 1.05, 5.0, 0.7, 1.0, 0.9),
    ("nmos", "tt", 27, 1.1, 5.0, 1.2, 0.35, 0.0),
    ("nmos", "tt", 27, 1.1, 5.0, 1.2, 0.6, 0.0),
    ("pmos", "tt", 27, 1.05, 5.0, 1.2, 0.6, 0.0),
    ("pmos", "tt", 27, 1.05, 0.7, 0.7, 1.0, 0.0),
    ("nmos", "tt", 27, 1.1, 2.8, 0.7, 1.0, 0.0),
]

# Each listed miss is reported as an expected failure with its figure from the run that found it (doc/tables.rst).
LISTED_MISSES = {
    "pmos-tt_27-L1.06-W4.25-VGS0.5125-VDS1.65-VSB1.2": {"gds"},
    "nmos-tt_27-L0.62-W5.0-VGS0.55625-VDS1.0-VSB0.0": {"id", "sfl"},
    "nmos-tt_27-L1.3-W0.7-VGS0.70625-VDS1.65-VSB0.6": {"id", "sid", "sfl", "gds", "gmb"},
    "nmos-tt_27-L1.25-W4.0-VGS1.20625-VDS3.0-VSB0.3": {"gds"},
    "pmos-ff_m40-L3.0-W2.0-VGS0.60625-VDS1.0-VSB2.5": {"sfl"},
    "nmos-sf_85-L7.0-W1.5-VGS0.70625-VDS0.5-VSB1.8": {"gds"},
    "nmos-tt_27-L0.62-W1.3-VGS0.55625-VDS0.5-VSB0.0": {"id", "sfl"},
    "nmos-tt_27-L0.5-W1.3-VGS0.45625-VDS1.0-VSB0.0": {"id"},
    "pmos-tt_27-L8.0-W7.7-VGS0.58125-VDS2.5-VSB1.8": {"id", "gm_id"},
    "nmos-tt_27-L1.1-W5.0-VGS0.7-VDS1.0-VSB2.2": {"gds"},
    "nmos-tt_27-L1.1-W5.0-VGS1.2-VDS0.6-VSB0.0": {"gds"},
    "pmos-tt_27-L1.05-W5.0-VGS1.2-VDS0.6-VSB0.0": {"gds", "cgd"},
    "nmos-tt_27-L28.0-W1.6-VGS0.90625-VDS0.5-VSB0.0": {"gds", "cgd", "cdd"},
}
TOLERANCES = {"id": 0.02, "gm_id": 0.02, "sid": 0.05, "sfl": 0.05, "gds": 0.05, "gmb": 0.05, "vth": 0.02,
              "cgg": 0.05, "cgs": 0.05, "cgd": 0.05, "cgb": 0.05, "cdd": 0.05}


def name(point):
    kind, corner, temperature, l, width, vgs, vds, vsb = point
    return f"{kind}-{tables.corner_name(corner, temperature)}-L{l}-W{width}-VGS{vgs}-VDS{vds}-VSB{vsb}"


def pytest_generate_tests(metafunc):
    if "point" in metafunc.fixturenames:
        points = FULL_POINTS + HARD_POINTS if metafunc.config.getoption("--tables") else SHORT_POINTS
        metafunc.parametrize("point", points, ids=name)


@pytest.fixture(scope="session")
def tableset(request, tmp_path_factory):
    folder = request.config.getoption("--tables")
    if folder:
        found = tables.TableSet(folder)
        assert found.grid is tables.FULL, f"{folder} holds the {found.grid.name} grid, not the full one"
        return found
    folder = tmp_path_factory.mktemp("tables")
    assert cli.main(["tables", "--grid", "short", "--out", str(folder), "--workers", "2"]) == 0
    return tables.TableSet(folder)


def direct(folder, kind, corner, temperature, l, width, vgs, vds, vsb):
    """Operating point of one device, with the terminal capacitances from four AC runs, one per driven terminal."""
    model = tables.DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    levels = {"gate": sign * (vsb + vgs), "drain": sign * (vsb + vds), "source": sign * vsb, "bulk": 0.0}
    lines = ["* direct operating point", f".lib cornerMOShv.lib mos_{corner}", f".temp {temperature}"]
    for driven in levels:
        for terminal, level in levels.items():
            lines.append(f"V{driven}_{terminal} {driven}_{terminal} 0 dc {level}" + (" ac 1" if terminal == driven else ""))
        lines.append(f"X{driven} {driven}_drain {driven}_gate {driven}_source {driven}_bulk {model} w={width}u l={l}u ng=1")
    outputs = ("ids", "gm", "gds", "gmb", "vth", "sid", "sfl")
    omega = 2 * math.pi * 1e6
    lines += [".control", "op", "print " + " ".join(f"@n.xgate.n{model}[{output}]" for output in outputs), "ac lin 1 1e6 1e6"]
    for name, driven, terminal in (("cgg", "gate", "gate"), ("cgd", "drain", "gate"), ("cgs", "source", "gate"),
                                   ("cgb", "bulk", "gate"), ("cdd", "drain", "drain")):
        lines.append(f"let {name} = abs(imag(i(v{driven}_{terminal}))) / {omega}")
        lines.append(f"print {name}")
    lines += ["quit", ".endc", ".end"]
    text = ngspice.batch("\n".join(lines) + "\n", folder, "direct")
    found = {}
    for line in text.split("\n"):
        match = re.match(r"^(?:@\S+\[(\w+)\]|(c\w\w))\s*=\s*(\S+)$", line.strip())
        if match:
            found[match[1] or match[2]] = float(match[3])
    values = {"id": found["ids"], "gm_id": found["gm"] / found["ids"]}
    values |= {name: found[name] for name in ("gds", "gmb", "vth", "sid", "sfl", "cgg", "cgs", "cgd", "cgb", "cdd")}
    return values


def test_table_matches_a_direct_operating_point(tableset, point, tmp_path):
    kind, corner, temperature, l, width, vgs, vds, vsb = point
    table = tableset.table(kind, corner, temperature)
    simulated = direct(tmp_path, kind, corner, temperature, l, width, vgs, vds, vsb)
    misses = {}
    for quantity, tolerance in TOLERANCES.items():
        looked_up = table.value(quantity, l, vgs, vds, vsb, width) * (1 if quantity in ("gm_id", "vth") else width)
        error = looked_up / simulated[quantity] - 1
        if abs(error) > tolerance:
            misses[quantity] = f"{quantity} {looked_up:.4g} against {simulated[quantity]:.4g} ({error:+.2%})"
    listed = LISTED_MISSES.get(name(point), set())
    assert misses.keys() <= listed, "; ".join(misses.values())
    if misses:
        pytest.xfail("listed miss: " + "; ".join(misses.values()))


def test_cmim_matches_the_hand_values(tableset):
    for corner, area in (("typ", 1.5), ("bcs", 0.9 * 1.5), ("wcs", 1.1 * 1.5)):
        found = tableset.cmim(corner)
        assert found["area_ff_per_um2"] == pytest.approx(area, rel=0.005)
        # the sidewall term of the kit's cmim_core card, CJSW = 40e-18 F per um
        assert found["perimeter_ff_per_um"] == pytest.approx(0.040, rel=0.02)


def test_cmim_fit_reads_a_hand_built_pair():
    small, large = [(w * l * 1.5 + 2 * (w + l) * 0.04) * 1e-15 for w, l in tables.CMIM_SIZES]
    assert tables.cmim_fit([small, large], "hand") == pytest.approx({"area_ff_per_um2": 1.5, "perimeter_ff_per_um": 0.04})
    with pytest.raises(RetabError, match="hand"):
        tables.cmim_fit([large, small], "hand")


def test_plots_are_written(tableset, tmp_path):
    assert (tableset.folder / "plots" / "gm_id_nmos.png").is_file()
    paths = plots.gm_id(tableset, tmp_path)
    assert sorted(path.name for path in paths) == ["gm_id_nmos.png", "gm_id_pmos.png"]
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and path.stat().st_size > 10000


def test_index_names_the_grid_and_the_kit(tableset):
    assert tableset.index["grid"] == tableset.grid.name
    assert tableset.points == [tables.corner_name(*point) for point in tableset.grid.points()]
    assert tableset.index["kit"]["models"] == tables.kit_version()["models"]
    table = tableset.table("nmos", "tt", 27)
    assert table.meta["device"] == "sg13_hv_nmos" and table.meta["units"]["id"] == "A/um"


def test_named_corners_are_swept_in_the_order_of_the_grid():
    assert tables.SIGNOFF.pick(["ff_m40", "tt_27", "ss_85"]) == [("tt", 27), ("ss", 85), ("ff", -40)]
    assert tables.SIGNOFF.pick(None) == tables.SIGNOFF.points() and len(tables.SIGNOFF.points()) == 9


@pytest.mark.parametrize("names, message", [
    (["tt_27", "sf_27"], "signoff grid has no corner sf_27"),
    (["tt_30"], "signoff grid has no corner tt_30"),
    (["tt_hot"], "not a name such as tt_27"),
    ([], "no corner is given"),
])
def test_corner_outside_the_grid_is_refused(names, message):
    with pytest.raises(RetabError, match=message):
        tables.SIGNOFF.pick(names)


def _index(folder, points):
    folder.mkdir(exist_ok=True)
    (folder / "index.json").write_text(json.dumps({"format": tables.FORMAT, "grid": "signoff", "points": points}))
    return folder


def test_corner_that_was_not_swept_fails(tmp_path):
    found = tables.TableSet(_index(tmp_path, ["tt_27", "ff_m40"]))
    with pytest.raises(RetabError, match="signoff grid here have none at ss_85"):
        found.table("nmos", "ss", 85)
    with pytest.raises(RetabError, match="no such table"):
        found.table("nmos", "ff", -40)


@pytest.mark.parametrize("points", [["tt_27", "sf_27"], "tt_27", [27]])
def test_index_with_points_off_the_grid_fails(tmp_path, points):
    with pytest.raises(RetabError, match="are not corners of the signoff grid"):
        tables.TableSet(_index(tmp_path, points))


def test_gm_id_lookup_inverts(tableset):
    table = tableset.table("nmos", "tt", 27)
    point = table.at_gm_id(12.0, 1.1, 1.65, 0.0, 4.5)
    assert point["gm_id"] == pytest.approx(12.0, rel=1e-6)
    assert table.vgs("id", point["id"], 1.1, 1.65, 0.0, 4.5) == pytest.approx(point["vgs"], abs=1e-6)
    lower = table.at_gm_id(20.0, 1.1, 1.65, 0.0, 4.5)
    assert lower["vgs"] < point["vgs"] and lower["id"] < point["id"]


def synthetic(folder, ratio, name="synthetic.npz"):
    """A table of four points in every axis but VGS, with gm/ID given along VGS."""
    vgs = numpy.arange(len(ratio)) * 0.1
    shape = (2, 2, 2, 2, len(ratio))
    current = numpy.broadcast_to(numpy.exp(numpy.cumsum(ratio) * 0.1) * 1e-9, shape)
    data = {name: numpy.full(shape, 1e-15) for name in tables.QUANTITIES}
    data |= {"id": current, "gm": current * numpy.array(ratio), "vth": numpy.full(shape, 0.5)}
    meta = {"format": tables.FORMAT, "device": "sg13_hv_nmos", "kind": "nmos", "corner": "tt", "temperature": 27,
            "kit": tables.kit_version(), "supply_v": 3.6,
            "axes": {"widths": [1.0, 2.0], "lengths": [1.0, 2.0], "vgs": vgs.tolist(), "vds": [0.5, 1.0], "vsb": [0.0, 1.0]}}
    return tables.save(folder / name, data, meta)


@pytest.mark.parametrize("ratio, low, high", [
    ([5, 30, 24, 26, 10, 4], 0.1, 0.2),
    ([5, 26, 24, 30, 10, 4], 0.3, 0.4),
], ids=["peak-then-bump", "bump-then-peak"])
def test_gm_id_is_read_above_the_highest_peak(tmp_path, ratio, low, high):
    table = tables.Table(synthetic(tmp_path, ratio))
    assert low < table.vgs("gm_id", 25.0, 1.5, 0.7, 0.5, 1.5) < high


def test_lookup_outside_the_grid_fails(tableset):
    table = tableset.table("pmos", "tt", 27)
    for arguments, axis in (((50.0, 1.0, 1.65, 0.0, 4.5), "L"), ((1.1, 3.600001, 1.65, 0.0, 4.5), "VGS"),
                            ((1.1, 1.0, 1.65, 0.0, 0.1), "finger width"), ((1.1, 1.0, 3.600001, 0.0, 4.5), "VDS"),
                            ((1.1, 1.0, 1.65, -0.2, 4.5), "VSB"), ((1.1, float("nan"), 1.65, 0.0, 4.5), "VGS")):
        with pytest.raises(RetabError, match=f"{re.escape(str(table.path))}: {axis} ="):
            table.value("id", *arguments)
    with pytest.raises(RetabError, match="outside the"):
        table.at_gm_id(60.0, 1.1, 1.65, 0.0, 4.5)
    with pytest.raises(RetabError, match="no quantity"):
        table.value("beta", 1.1, 1.0, 1.65, 0.0, 4.5)


# The edges of each axis of the nmos tables, with a value just past each edge. A lookup point holds the other axes at
# L = 1.1 um, VGS = 0.3 V, VDS = 0.5 V, VSB = 0 V and a finger width of 4.5 um, which lies in the swept region of
# either grid up to VSB = 3.6 V.
GRID_EDGES = {
    "short": {"L": ((1.0, 0.9999), (1.25, 1.2501)), "finger width": ((4.0, 3.9999), (5.0, 5.0001)),
              "VGS": ((0.0, -0.000001), (3.6, 3.600001)), "VDS": ((0.5, 0.499999), (3.6, 3.600001)),
              "VSB": ((0.0, -0.000001), (3.6, 3.600001))},
    "full": {"L": ((0.45, 0.4499), (40.0, 40.0001)), "finger width": ((0.3, 0.2999), (10.0, 10.0001)),
             "VGS": ((0.0, -0.000001), (3.6, 3.600001)), "VDS": ((0.05, 0.049999), (3.6, 3.600001)),
             "VSB": ((0.0, -0.000001), (3.6, 3.600001))},
}
AXES = {"L": ("lengths", "um"), "finger width": ("widths", "um"), "VGS": ("vgs", "V"), "VDS": ("vds", "V"), "VSB": ("vsb", "V")}


def lookup(table, axis, value):
    point = {"L": 1.1, "VGS": 0.3, "VDS": 0.5, "VSB": 0.0, "finger width": 4.5} | {axis: value}
    return table.value("id", point["L"], point["VGS"], point["VDS"], point["VSB"], point["finger width"])


@pytest.mark.parametrize("side", ["lower", "upper"])
@pytest.mark.parametrize("axis", list(AXES))
def test_lookup_at_an_edge_of_the_grid_is_answered(tableset, axis, side):
    table = tableset.table("nmos", "tt", 27)
    edge, _ = GRID_EDGES[tableset.grid.name][axis][side == "upper"]
    assert table.axes[AXES[axis][0]][-1 if side == "upper" else 0] == pytest.approx(edge, abs=1e-12)
    assert lookup(table, axis, edge) > 0


@pytest.mark.parametrize("side", ["lower", "upper"])
@pytest.mark.parametrize("axis", list(AXES))
def test_lookup_just_past_an_edge_of_the_grid_is_refused(tableset, axis, side):
    table = tableset.table("nmos", "tt", 27)
    _, past = GRID_EDGES[tableset.grid.name][axis][side == "upper"]
    pattern = f"{re.escape(str(table.path))}: {axis} = {re.escape(repr(past))} {AXES[axis][1]} is outside the table's"
    with pytest.raises(RetabError, match=pattern):
        lookup(table, axis, past)


# The highest swept VGS and VDS at VSB = 3.6 V, by hand: a point is swept when the point one step below it on each
# axis keeps VGS + VSB and VDS + VSB within 3.6 V. The short grid's VSB step below 3.6 V reaches 1.2 V, so VGS may
# rise to 2.4 V plus its 50 mV step, and its VDS axis is swept whole. The full grid's step reaches 3.0 V, so VGS may
# rise to 0.6 V plus 25 mV and VDS to 0.65 V, the point after 0.45 V. In the full grid VGS stops at 1.125 V at
# VSB = 3.0 V and at 1.625 V at VSB = 2.5 V, and VDS = 3.6 V, the point after 3.3 V, is swept up to VSB = 0.6 V.
EDGES = {"short": {"vgs": 2.45, "vds": 3.6, "vds_past": None}, "full": {"vgs": 0.625, "vds": 0.65, "vds_past": 0.6501}}


def test_lookup_at_the_edge_of_the_swept_region_is_answered(tableset):
    edge = EDGES[tableset.grid.name]
    table = tableset.table("nmos", "tt", 27)
    assert table.value("id", 1.1, edge["vgs"], 0.5, 3.6, 4.5) > 0
    assert table.value("id", 1.1, 0.3, edge["vds"], 3.6, 4.5) > 0
    assert table.value("gm", 1.1, 3.6, 0.5, 0.0, 4.5) > 0


# A probe of the earlier grid between the VDS points 2.5 and 3.3 V, which missed gds by +8.8%, with its drain at 5.2 V
# and its gate at 4.4 V above the bulk. The full grid's region leaves it out, so it must now be refused there; the probe
# at VDS = 3.0 V in HARD_POINTS takes its place inside the region. The short grid's VSB step from 1.2 V to 3.6 V takes
# the point into its coarser region.
def test_probe_of_the_earlier_grid_is_refused_where_the_region_leaves_it_out(tableset):
    table = tableset.table("nmos", "tt", 27)
    if tableset.grid.name == "short":
        assert table.value("gds", 1.25, 2.20625, 3.0, 2.2, 4.0) > 0
        return
    with pytest.raises(RetabError, match="VGS = 2.20625 V at VDS = 3 V and VSB = 2.2 V is outside the swept region"):
        table.value("gds", 1.25, 2.20625, 3.0, 2.2, 4.0)


def test_lookup_just_past_the_swept_region_is_refused(tableset):
    edge = EDGES[tableset.grid.name]
    table = tableset.table("nmos", "tt", 27)
    pattern = f"{re.escape(str(table.path))}: VGS = .* is outside the swept region, where VGS \\+ VSB and VDS \\+ VSB stay within 3.6 V"
    with pytest.raises(RetabError, match=pattern):
        table.value("id", 1.1, edge["vgs"] + 1e-4, 0.5, 3.6, 4.5)
    with pytest.raises(RetabError, match=pattern):
        table.value("id", 1.1, edge["vgs"] + 1e-4, 0.5, 3.5, 4.5)
    if edge["vds_past"] is not None:
        with pytest.raises(RetabError, match=pattern):
            table.value("id", 1.1, 0.3, edge["vds_past"], 3.6, 4.5)
    with pytest.raises(RetabError, match="outside the"):
        table.vgs("id", table.value("id", 1.1, edge["vgs"], 0.5, 3.6, 4.5) * 2, 1.1, 0.5, 3.6, 4.5)


def test_full_grid_is_swept_by_the_region_worked_by_hand():
    text = tables.deck(tables.FULL, "tt", 27, 3.6)
    stops = dict(re.findall(r"alter vsource_nmos dc=(\S+)\n(?:.*\n){3}dc vsweep 0 (\S+) 0\.025", text))
    assert stops["3.6"] == "0.625" and stops["3"] == "1.125" and stops["2.5"] == "1.625" and stops["0.3"] == "3.6"
    vds, vsb = tables.FULL.vds.index(0.65), tables.FULL.vsb.index(3.6)
    assert f"write sweep_{vds}_{vsb}.raw" in text and f"write sweep_{vds + 1}_{vsb}.raw" not in text
    vds = tables.FULL.vds.index(3.6)
    assert f"write sweep_{vds}_{tables.FULL.vsb.index(0.6)}.raw" in text and f"write sweep_{vds}_{tables.FULL.vsb.index(0.9)}.raw" not in text

    # 9,656 points of the 10,640 that the earlier grid to 3.3 V and 2.5 V swept, 0.91 of them
    assert int(tables.FULL.swept(3.6).sum()) == 9656


@pytest.mark.parametrize("axis, values, message", [
    ("vds", (0.5, 1.65, 3.3), "short grid's VDS axis ends at 3.3 V, below the highest supply of 3.6 V in"),
    ("vsb", (0.0, 1.2, 3.55), "short grid's VSB axis ends at 3.55 V, below the highest supply of 3.6 V in"),
])
def test_grid_that_stops_below_the_highest_supply_is_refused(tmp_path, axis, values, message):
    grid = dataclasses.replace(tables.SHORT, **{axis: values})
    with pytest.raises(RetabError, match=message):
        tables.sweep(tmp_path, grid, workers=1, stream=io.StringIO())
    assert not (tmp_path / "index.json").exists() and not (tmp_path / "runs").exists()


def test_grid_below_a_raised_supply_of_the_specification_is_refused(tmp_path):
    path = tmp_path / "driver.yaml"
    path.write_text(spec.SPEC.read_text().replace("vdd_v: [3.0, 3.6]", "vdd_v: [3.0, 3.7]"))
    with pytest.raises(RetabError, match=f"short grid's VDS axis ends at 3.6 V, below the highest supply of 3.7 V in {re.escape(str(path))}"):
        tables.sweep(tmp_path / "tables", tables.SHORT, workers=1, stream=io.StringIO(), spec_path=path)


@pytest.mark.parametrize("change, where", [
    (lambda values, swept: numpy.where(swept, values, 1.0), "outside"),
    (lambda values, swept: numpy.where(numpy.cumsum(swept.ravel()).reshape(swept.shape) == 5, numpy.nan, values), "inside"),
])
def test_table_with_values_off_its_swept_region_fails(tableset, tmp_path, change, where):
    with numpy.load(tableset.folder / "sg13_hv_nmos" / "tt_27.npz") as found:
        contents = {name: found[name] for name in found.files}
    table = tableset.table("nmos", "tt", 27)
    swept = numpy.broadcast_to(tables.region(table.axes["vgs"], table.axes["vds"], table.axes["vsb"], 3.6),
                               contents["log_id"].shape)
    assert not swept.all()
    contents["log_id"] = change(contents["log_id"], swept)
    path = tmp_path / "tt_27.npz"
    numpy.savez(path, **contents)
    with pytest.raises(RetabError, match=f"id holds a value that is not finite inside the swept region, a value outside it"):
        tables.Table(path)


def test_table_without_its_supply_fails(tmp_path):
    path, contents = stored(tmp_path)
    meta = json.loads(str(contents["meta"]))
    del meta["supply_v"]
    contents["meta"] = numpy.array(json.dumps(meta))
    numpy.savez(path, **contents)
    with pytest.raises(RetabError, match="names no supply"):
        tables.Table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RetabError, match=f"{re.escape(str(tmp_path / 'index.json'))}: no index"):
        tables.TableSet(tmp_path)
    with pytest.raises(RetabError, match="no such table"):
        tables.Table(tmp_path / "sg13_hv_nmos" / "tt_27.npz")


def test_truncated_table_fails(tableset, tmp_path):
    whole = (tableset.folder / "sg13_hv_nmos" / "tt_27.npz").read_bytes()
    path = tmp_path / "tt_27.npz"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(RetabError, match=f"{re.escape(str(path))}: cannot read the table"):
        tables.Table(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tt_27.npz"
    path.write_text("id,gm\n1,2\n")
    with pytest.raises(RetabError, match=f"{re.escape(str(path))}: cannot read the table"):
        tables.Table(path)
    with zipfile.ZipFile(path, "w") as archive:
        archive.writestr("meta.npy", b"\x93NUMPY garbage")
    with pytest.raises(RetabError, match="cannot read the table"):
        tables.Table(path)


def stored(folder):
    """A synthetic table and the arrays it holds."""
    path = synthetic(folder, [5, 20, 10, 4])
    with numpy.load(path) as found:
        return path, {name: found[name] for name in found.files}


def test_tiny_densities_survive_storage(tmp_path):
    _, contents = stored(tmp_path)
    data = {name: numpy.exp(contents[f"log_{name}"].astype(float)) for name in tables.QUANTITIES}
    data["sfl"] = numpy.full_like(data["sfl"], 2.5e-43)
    path = tables.save(tmp_path / "tiny.npz", data, json.loads(str(contents["meta"])))
    assert tables.Table(path).value("sfl", 1.5, 0.15, 0.7, 0.5, 1.5) == pytest.approx(2.5e-43, rel=1e-5)


def test_table_without_a_quantity_fails(tmp_path):
    path, contents = stored(tmp_path)
    del contents["log_sid"]
    numpy.savez(path, **contents)
    with pytest.raises(RetabError, match="sid is missing"):
        tables.Table(path)


def test_zero_table_fails(tmp_path):
    path, contents = stored(tmp_path)
    contents["id"] = numpy.zeros_like(contents.pop("log_id"))
    numpy.savez(path, **contents)
    with pytest.raises(RetabError, match="id holds .* only zeros"):
        tables.Table(path)


def test_table_from_other_model_files_fails(tmp_path):
    path, contents = stored(tmp_path)
    meta = json.loads(str(contents["meta"]))
    meta["kit"]["models"] = "0123456789abcdef"
    contents["meta"] = numpy.array(json.dumps(meta))
    numpy.savez(path, **contents)
    with pytest.raises(RetabError, match="other model files"):
        tables.Table(path)


def test_ngspice_version_is_read_from_the_program():
    assert re.fullmatch(r"\d+(\.\d+)*\S*", ngspice.version())


def test_failing_ngspice_run_fails_the_sweep(tmp_path):
    devices = {"nmos": "nokit_hv_nmos", "pmos": "sg13_hv_pmos"}
    with pytest.raises(RetabError, match=r"sweep\.log: ngspice failed \(.*nokit_hv_nmos"):
        tables.sweep(tmp_path, tables.SHORT, workers=2, devices=devices, stream=io.StringIO())
    assert not (tmp_path / "index.json").exists()
    assert not list(tmp_path.glob("*/*.npz"))


def test_unknown_kit_fails(tmp_path, capsys):
    with pytest.raises(RetabError, match="nokit: no such kit"):
        tables.sweep(tmp_path, tables.SHORT, workers=1, kit="nokit", stream=io.StringIO())
    assert cli.main(["tables", "--grid", "short", "--out", str(tmp_path), "--kit", "nokit"]) == 1
    assert "nokit: no such kit" in capsys.readouterr().err


def test_missing_sweep_fails_the_conversion(tmp_path):
    with pytest.raises(RetabError, match=r"sweep_0_0\.raw: ngspice wrote no sweep"):
        tables.convert(tmp_path, tables.SHORT, "tt", 27, 3.6)


def raw(path, vectors):
    """A binary raw file of one real plot, as ngspice writes it with filetype=binary."""
    names = list(vectors)
    lines = ["Title: case", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(vectors[names[0]])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = numpy.column_stack([numpy.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.tobytes())
    return path


def short_deck_output(folder, change=None):
    """The raw files and printed overlaps of one deck of the short grid, with each output a ramp over the swept VGS
    points. change edits the vectors of sweep_0_0.raw, the first that convert() reads."""
    grid = tables.SHORT
    vgs, swept = grid.vgs(3.6), grid.swept(3.6)
    printed = {}
    for a, b in zip(*numpy.nonzero(swept.any(axis=2))):
        count = int(numpy.count_nonzero(swept[a, b]))
        vectors = {"v(v-sweep)": vgs[:count].copy()}
        for kind, model in tables.DEVICES.items():
            for i in range(len(grid.widths)):
                for j in range(len(grid.lengths[kind])):
                    name = f"@n.x{kind}_{i}_{j}.n{model}"
                    vectors |= {f"{name}[{output}]": numpy.linspace(1.0, 2.0, count) * 1e-6 for output in tables.OUTPUTS}
                    printed[f"{name}[lp_cgbov]"] = [1e-16]
        if change and (a, b) == (0, 0):
            change(vectors)
        raw(folder / f"sweep_{a}_{b}.raw", vectors)
    return printed


def test_deck_output_of_the_short_grid_is_converted(tmp_path):
    found = tables.convert(tmp_path, tables.SHORT, "tt", 27, 3.6, printed=short_deck_output(tmp_path))
    swept = numpy.broadcast_to(tables.SHORT.swept(3.6), found["nmos"]["id"].shape)
    assert numpy.array_equal(numpy.isfinite(found["nmos"]["id"]), swept)
    assert found["pmos"]["id"][1, 0, 0, 0, -1] == pytest.approx(2e-6 / 5.0)


def one_point_short(vectors):
    for name in vectors:
        vectors[name] = vectors[name][:-1]


def one_point_off(vectors):
    vectors["v(v-sweep)"][-1] += 2e-6


def step_of_the_full_grid(vectors):
    vectors["v(v-sweep)"] = vectors["v(v-sweep)"] / 2


@pytest.mark.parametrize("change", [one_point_short, one_point_off, step_of_the_full_grid])
def test_sweep_that_differs_from_the_grid_fails_the_conversion(tmp_path, change):
    printed = short_deck_output(tmp_path, change)
    with pytest.raises(RetabError, match=r"sweep_0_0\.raw: the VGS sweep differs from the grid's 73 points of 0\.05 V "
                                         r"from 0 to 3\.6 V"):
        tables.convert(tmp_path, tables.SHORT, "tt", 27, 3.6, printed=printed)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_value_that_is_not_finite_fails_the_conversion(tmp_path, value):
    def change(vectors):
        vectors["@n.xnmos_1_1.nsg13_hv_nmos[gm]"][5] = value

    printed = short_deck_output(tmp_path, change)
    with pytest.raises(RetabError, match=r"sweep_0_0\.raw: the data hold a value that is not finite"):
        tables.convert(tmp_path, tables.SHORT, "tt", 27, 3.6, printed=printed)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_raw_file_with_a_value_that_is_not_finite_fails(tmp_path, value):
    path = raw(tmp_path / "sweep.raw", {"v(v-sweep)": [0.0, 0.05, 0.1], "v(out)": [1.0, value, 3.0]})
    with pytest.raises(RetabError, match=f"{re.escape(str(path))}: the data hold a value that is not finite"):
        rawfile.read(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    header = "Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\tv(out)\tvoltage\nBinary:\n"
    path.write_bytes(header.encode() + numpy.arange(6, dtype="<f8").tobytes())
    assert rawfile.read(path)["v(out)"].tolist() == [1.0, 3.0, 5.0]
    path.write_bytes(header.encode() + numpy.arange(5, dtype="<f8").tobytes())
    with pytest.raises(RetabError, match="40 bytes of data where .* need 48"):
        rawfile.read(path)
    path.write_text(header.replace("Binary:", "Values:"))
    with pytest.raises(RetabError, match="no binary data"):
        rawfile.read(path)


def test_unreadable_overlap_line_fails():
    assert tables.overlaps("@n.x.n[lp_cgbov] = 2.5e-16\n", "log") == {"@n.x.n[lp_cgbov]": [2.5e-16]}
    with pytest.raises(RetabError, match="log: cannot read"):
        tables.overlaps("@n.x.n[lp_cgbov] = nan-ish\n", "log")


@pytest.mark.parametrize("asked, found", [(1, 1), (3, 3), (None, len(os.sched_getaffinity(0)))])
def test_worker_count_is_taken_as_asked_or_one_a_core(asked, found):
    assert progress.worker_count(asked) == found


def test_worker_count_below_one_fails():
    with pytest.raises(RetabError, match="worker count must be 1 or more, not -1"):
        progress.worker_count(-1)


def test_first_failed_job_stops_the_rest(monkeypatch):
    # Each held job waits until the pool has cancelled the queued jobs, or until run_all asks for a further result,
    # so that the single worker cannot run a queued job before run_all stops it. Note that the worker may already
    # have taken the job after the failing one, which then runs.
    released = threading.Event()
    ran = []

    class Pool(concurrent.futures.ThreadPoolExecutor):
        def shutdown(self, wait=True, *, cancel_futures=False):
            super().shutdown(wait=False, cancel_futures=cancel_futures)
            released.set()
            super().shutdown(wait=wait)

    def completed(futures, every=concurrent.futures.as_completed):
        for future in every(futures):
            yield future
            released.set()

    def failing():
        raise RetabError("the first job failed")

    def held(index):
        released.wait()
        ran.append(index)

    monkeypatch.setattr(concurrent.futures, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(concurrent.futures, "as_completed", completed)
    jobs = [(failing, ())] + [(held, (index,)) for index in range(1, 6)]
    with pytest.raises(RetabError, match="the first job failed"):
        progress.run_all(jobs, 1, "jobs", io.StringIO())
    assert ran in ([], [1])


def test_progress_prints_each_tenth_once():
    stream = io.StringIO()
    bar = progress.Bar(20, "sweep", stream)
    for done in (0, 1, 2, 2, 7, 20):
        bar.update(done)
    bar.close()
    lines = stream.getvalue().splitlines()
    assert [line.split(" after")[0] for line in lines] == ["sweep: 2/20", "sweep: 7/20", "sweep: 20/20"]


def test_progress_redraws_one_line_on_a_terminal():
    class Terminal(io.StringIO):
        def isatty(self):
            return True

    stream = Terminal()
    bar = progress.Bar(4, "sweep", stream, width=8)
    bar.update(1)
    bar.update(4)
    bar.close()
    assert stream.getvalue().startswith("\rsweep [##......] 1/4 ")
    assert "\rsweep [########] 4/4 " in stream.getvalue() and stream.getvalue().endswith("\n")


def test_lookup_command_prints_a_point(tableset, capsys):
    arguments = ["lookup", "nmos", "--tables", str(tableset.folder), "--l", "1.1", "--width", "4.5", "--vds", "1.65"]
    assert cli.main(arguments + ["--gm-id", "12"]) == 0
    printed = dict(line.split()[:2] for line in capsys.readouterr().out.splitlines())
    assert float(printed["gm_id"]) == pytest.approx(12.0, rel=1e-4)
    assert cli.main(arguments + ["--vgs", "0.9", "--corner", "tt27"]) == 1
    assert "tt27" in capsys.readouterr().err


def test_corner_names_read_back():
    for corner, temperature in (("ss", -40), ("ff", 85), ("tt", 27)):
        assert tables.corner_of(tables.corner_name(corner, temperature)) == (corner, temperature)
    with pytest.raises(RetabError, match="tt_hot"):
        tables.corner_of("tt_hot")
