import concurrent.futures
import dataclasses
import functools
import hashlib
import json
import math
import re
import shutil
import time
import zipfile
import zlib
from pathlib import Path

import numpy

from . import KIT, ROOT, RetabError, kit_folder, ngspice, rawfile, spec
from .progress import Bar, worker_count
from .sizing import MINIMUM_LENGTH

TABLES = ROOT / "build" / "tables"
FORMAT = 2
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 85)
CAP_CORNERS = ("typ", "bcs", "wcs")
MODEL_FILES = ("libs.tech/ngspice/models/cornerMOShv.lib", "libs.tech/ngspice/models/sg13g2_moshv_mod.lib",
               "libs.tech/ngspice/models/sg13g2_moshv_parm.lib", "libs.tech/ngspice/osdi/psp103.osdi",
               "libs.tech/ngspice/models/cornerCAP.lib", "libs.tech/ngspice/models/capacitors_mod.lib")

# PSP gives cgg, cgs, cgd, cgb and cdd without the overlap and junction terms, which are added on conversion.
OUTPUTS = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cgsol", "cgdol", "cjd", "vth", "sid", "sfl")
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cjd", "vth", "sid", "sfl")
DERIVED = ("gm_id", "gain", "ft")
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "cgg": "F/um", "cgs": "F/um", "cgd": "F/um",
         "cgb": "F/um", "cdd": "F/um", "cjd": "F/um", "vth": "V", "sid": "A2/Hz/um", "sfl": "A2/Hz/um at 1 Hz",
         "gm_id": "1/V", "gain": "V/V", "ft": "Hz", "vgs": "V"}
LOGARITHMIC = {"id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cjd", "sid", "sfl"}
LENGTH_POINTS = 4
CMIM_SIZES = ((5.0, 5.0), (30.0, 30.0))
CMIM_FREQUENCY = 1e6
CMIM_TEMPERATURE = 27
OVERLAP = re.compile(rf"^(@\S+\[lp_cgbov\])\s*=\s*({ngspice.NUMBER})$")


@dataclasses.dataclass(frozen=True)
class Grid:
    name: str
    corners: tuple
    temperatures: tuple
    widths: tuple
    lengths: dict
    vgs_step: float
    vds: tuple
    vsb: tuple

    def vgs(self, supply):
        """The VGS axis, from 0 V up to the supply in the grid's steps."""
        return numpy.round(numpy.arange(math.ceil(round(supply / self.vgs_step, 6)) + 1) * self.vgs_step, 9)

    def check(self, supply, source):
        """Refuses a grid whose VDS or VSB axis stops below the supply, at which the models must still be solved."""
        for axis, values in (("VDS", self.vds), ("VSB", self.vsb)):
            if values[-1] < supply - 1e-9:
                raise RetabError(f"the {self.name} grid's {axis} axis ends at {values[-1]:g} V, below the highest "
                                 f"supply of {supply:g} V in {source}")

    def swept(self, supply):
        """The swept points of each deck as an array of (VDS, VSB, VGS); see region()."""
        return region(self.vgs(supply), numpy.array(self.vds), numpy.array(self.vsb), supply)

    def points(self):
        """Every (corner, temperature) of the grid."""
        return [(corner, temperature) for corner in self.corners for temperature in self.temperatures]

    def pick(self, names=None):
        """The (corner, temperature) of each name such as tt_27, all of the grid when names is None."""
        every = self.points()
        if names is None:
            return every
        picked = {corner_of(name) for name in names}
        if not picked:
            raise RetabError(f"no corner is given to sweep of the {self.name} grid")
        if outside := sorted(corner_name(*point) for point in picked - set(every)):
            raise RetabError(f"the {self.name} grid has no corner {', '.join(outside)}")
        return [point for point in every if point in picked]

    def steps(self, points, supply):
        """Sweeps and cap_cmim runs of a build at the points: one sweep per pair of VDS and VSB that holds a swept point."""
        return len(points) * int(numpy.count_nonzero(self.swept(supply).any(axis=2))) + len(CAP_CORNERS)


def region(vgs, vds, vsb, supply):
    """A boolean array of (VDS, VSB, VGS), true where a point is swept.

    A point is swept when the point one step below it on each axis keeps VGS + VSB and VDS + VSB within the supply,
    so that every bias whose gate and drain stay within the supply lies between swept points. The rest put the gate
    or the drain further above the bulk than any device of the driver sees, up to twice the supply.
    """
    def below(values):
        return numpy.concatenate((values[:1], values[:-1]))

    slack = 1e-9
    gate = below(vgs)[None, None, :] + below(vsb)[None, :, None] <= supply + slack
    drain = below(vds)[:, None, None] + below(vsb)[None, :, None] <= supply + slack
    return gate & drain


# The finger width is an axis because ID/W moves by up to 36% between 2 um and 5 um fingers (doc/tables.rst).
FULL = Grid("full", CORNERS, TEMPERATURES, widths=(0.3, 0.5, 1.0, 1.5, 2.0, 3.5, 5.0, 7.0, 10.0),
            lengths={"nmos": (MINIMUM_LENGTH["nmos"], 0.55, 0.75, 1.1, 1.8, 3.2, 5.6, 10.0, 20.0, 40.0),
                     "pmos": (MINIMUM_LENGTH["pmos"], 0.5, 0.7, 1.05, 1.7, 3.0, 5.5, 10.0, 20.0, 40.0)},
            vgs_step=0.025, vds=(0.05, 0.1, 0.2, 0.3, 0.45, 0.65, 1.0, 1.65, 2.5, 3.3, 3.6),
            vsb=(0.0, 0.3, 0.6, 0.9, 1.2, 1.6, 2.0, 2.5, 3.0, 3.6))
SIGNOFF = dataclasses.replace(FULL, name="signoff", corners=("tt", "ss", "ff"))
SHORT = Grid("short", ("tt",), (27,), widths=(4.0, 5.0), lengths={"nmos": (1.0, 1.25), "pmos": (1.0, 1.25)},
             vgs_step=0.05, vds=(0.5, 1.65, 3.6), vsb=(0.0, 1.2, 3.6))
GRIDS = {"full": FULL, "signoff": SIGNOFF, "short": SHORT}


def corner_name(corner, temperature):
    return f"{corner}_{'m' if temperature < 0 else ''}{abs(temperature)}"


def corner_of(name):
    """(corner, temperature) of a name such as tt_27 or ss_m40."""
    corner, _, temperature = name.partition("_")
    try:
        return corner, -int(temperature[1:]) if temperature.startswith("m") else int(temperature)
    except ValueError:
        raise RetabError(f"the corner {name!r} is not a name such as tt_27 or ss_m40") from None


@functools.lru_cache
def kit_version(kit=KIT):
    """The kit's release line and a hash of the model files that the tables come from."""
    folder = kit_folder(kit)
    digest = hashlib.sha256()
    for name in MODEL_FILES:
        try:
            digest.update((folder / name).read_bytes())
        except OSError:
            raise RetabError(f"{folder / name}: the kit's model file is missing") from None
    release = "unknown"
    changelog = folder / "CHANGELOG.md"
    if changelog.is_file():
        release = next((line[3:].strip() for line in changelog.read_text().split("\n") if line.startswith("## [")), release)
    return {"kit": kit, "release": release, "models": digest.hexdigest()[:16]}


def deck(grid, corner, temperature, supply, devices=DEVICES):
    """One deck per corner and temperature: every finger width and length of both devices, swept in VGS at each VDS and
    VSB over the points of the grid's swept region."""
    lines = [f"* gm/ID tables at {corner_name(corner, temperature)}", f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature}", "Vsweep sweep 0 0"]
    saves, instances = [], []
    for kind, model in devices.items():
        sign = 1 if kind == "nmos" else -1
        lines += [f"Vsource_{kind} source_{kind} 0 0", f"Egate_{kind} gate_{kind} source_{kind} sweep 0 {sign}",
                  f"Vdrain_{kind} drain_{kind} source_{kind} 0"]
        for i, width in enumerate(grid.widths):
            for j, length in enumerate(grid.lengths[kind]):
                name = f"x{kind}_{i}_{j}"
                lines.append(f"{name} drain_{kind} gate_{kind} source_{kind} 0 {model} w={width}u l={length}u ng=1")
                instances.append(f"@n.{name}.n{model}")
                saves += [f"@n.{name}.n{model}[{output}]" for output in OUTPUTS]
    lines.append(".control")
    lines += ["save " + " ".join(saves[start:start + 16]) for start in range(0, len(saves), 16)]
    lines.append("set filetype=binary")
    vgs, swept = grid.vgs(supply), grid.swept(supply)
    for a, vds in enumerate(grid.vds):
        for b, vsb in enumerate(grid.vsb):
            if not swept[a, b].any():
                continue
            stop = vgs[swept[a, b]][-1]
            lines += [f"alter vsource_nmos dc={vsb:g}", f"alter vdrain_nmos dc={vds:g}",
                      f"alter vsource_pmos dc={-vsb:g}", f"alter vdrain_pmos dc={-vds:g}",
                      f"dc vsweep 0 {stop:g} {grid.vgs_step:g}", f"write sweep_{a}_{b}.raw", "destroy all"]

    # The gate-to-bulk overlap does not depend on bias and reads zero in a sweep, so one operating point prints it.
    lines.append("op")
    lines += [f"print {instance}[lp_cgbov]" for instance in instances]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _vector_name(name):
    if name[:2] in ("i(", "v(") and name.endswith(")"):
        return name[2:-1]
    return name


def convert(folder, grid, corner, temperature, supply, devices=DEVICES, printed=None):
    """{kind: {quantity: array of (width, length, VDS, VSB, VGS)}} per um of width, from the raw files of one deck, with
    NaN at the points outside the swept region."""
    folder = Path(folder)
    vgs, swept = grid.vgs(supply), grid.swept(supply)
    outputs = {}
    for kind in devices:
        shape = (len(grid.widths), len(grid.lengths[kind]), len(grid.vds), len(grid.vsb), len(vgs))
        outputs[kind] = {output: numpy.full(shape, numpy.nan) for output in OUTPUTS}
    for a in range(len(grid.vds)):
        for b in range(len(grid.vsb)):
            count = int(numpy.count_nonzero(swept[a, b]))
            if not count:
                continue
            path = folder / f"sweep_{a}_{b}.raw"
            if not path.is_file():
                raise RetabError(f"{path}: ngspice wrote no sweep for VDS = {grid.vds[a]} V and VSB = {grid.vsb[b]} V")
            vectors = {_vector_name(name): values for name, values in rawfile.read(path).items()}
            sweep = vectors.get("v-sweep")
            if sweep is None or len(sweep) != count or numpy.max(numpy.abs(sweep - vgs[:count])) > 1e-6:
                raise RetabError(f"{path}: the VGS sweep differs from the grid's {count} points of {grid.vgs_step} V "
                                 f"from 0 to {vgs[count - 1]:g} V")
            for kind, model in devices.items():
                for i in range(len(grid.widths)):
                    for j in range(len(grid.lengths[kind])):
                        for output in OUTPUTS:
                            name = f"@n.x{kind}_{i}_{j}.n{model}[{output}]"
                            if name not in vectors:
                                raise RetabError(f"{path}: the vector {name} is missing")
                            outputs[kind][output][i, j, a, b, :count] = vectors[name]
    printed = printed or {}
    tables = {}
    for kind, model in devices.items():
        found = outputs[kind]
        overlap = numpy.empty(found["ids"].shape[:2])
        for i in range(len(grid.widths)):
            for j in range(len(grid.lengths[kind])):
                overlap[i, j] = ngspice.once(printed, f"@n.x{kind}_{i}_{j}.n{model}[lp_cgbov]", folder / "sweep.log",
                                             "the gate-to-bulk overlap")
        overlap = overlap[:, :, None, None, None]
        total = {"id": found["ids"], "gm": found["gm"], "gds": found["gds"], "gmb": found["gmb"],
                 "cgg": found["cgg"] + found["cgsol"] + found["cgdol"] + overlap,
                 "cgs": found["cgs"] + found["cgsol"], "cgd": found["cgd"] + found["cgdol"], "cgb": found["cgb"] + overlap,
                 "cdd": found["cdd"] + found["cgdol"] + found["cjd"], "cjd": found["cjd"], "vth": found["vth"],
                 "sid": found["sid"], "sfl": found["sfl"]}
        widths = numpy.array(grid.widths)[:, None, None, None, None]
        tables[kind] = {name: values if name == "vth" else values / widths for name, values in total.items()}
    return tables


def save(path, data, meta):
    """A table as compressed float32 arrays with its conditions, written whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")

    # A quantity that is positive wherever it was swept is kept as its logarithm, since the flicker density
    # of a narrow long device in weak inversion falls to 1e-43 A2/Hz/um, below the range of float32.
    arrays = {}
    for name, values in data.items():
        values = numpy.asarray(values, dtype=numpy.float64)
        swept = values[numpy.isfinite(values)]
        if swept.size and numpy.all(swept > 0):
            arrays[f"log_{name}"] = numpy.log(values).astype(numpy.float32)
        else:
            arrays[name] = values.astype(numpy.float32)
    axes = {axis: numpy.asarray(meta["axes"][axis], dtype=numpy.float64) for axis in ("widths", "lengths", "vgs", "vds", "vsb")}
    numpy.savez_compressed(partial, meta=numpy.array(json.dumps(meta)), **axes, **arrays)
    partial.replace(path)
    return path


def overlaps(text, log):
    """{instance output: [values]} of the lines 'name[lp_cgbov] = number' that the sweep prints."""
    found = {}
    for line in text.split("\n"):
        if "[lp_cgbov]" not in line:
            continue
        match = OVERLAP.match(line.strip())
        if not match:
            raise RetabError(f"{log}: cannot read the line {line.strip()[:100]!r}")
        found.setdefault(match[1], []).append(float(match[2]))
    return found


def _table_run(out, grid, corner, temperature, supply, kit, version, devices, finished):
    folder = out / "runs" / corner_name(corner, temperature)
    shutil.rmtree(folder, ignore_errors=True)
    text = ngspice.batch(deck(grid, corner, temperature, supply, devices), folder, "sweep", kit)
    tables = convert(folder, grid, corner, temperature, supply, devices, overlaps(text, folder / "sweep.log"))
    for kind, model in devices.items():
        meta = {"format": FORMAT, "device": model, "kind": kind, "corner": corner, "temperature": temperature,
                "grid": grid.name, "fingers": 1, "per": "um of finger width", "units": UNITS, "kit": version,
                "deck": str(folder / "sweep.sp"), "supply_v": supply,
                "axes": {"widths": list(grid.widths), "lengths": list(grid.lengths[kind]), "vgs": grid.vgs(supply).tolist(),
                         "vds": list(grid.vds), "vsb": list(grid.vsb)}}
        save(out / model / f"{corner_name(corner, temperature)}.npz", tables[kind], meta)
    finished[folder] = int(numpy.count_nonzero(grid.swept(supply).any(axis=2)))
    for raw in folder.glob("sweep_*.raw"):
        raw.unlink()


def cmim_deck(corner):
    lines = [f"* cap_cmim per area and per perimeter at cap_{corner}", f".lib cornerCAP.lib cap_{corner}",
             f".temp {CMIM_TEMPERATURE}"]
    for index, (width, length) in enumerate(CMIM_SIZES):
        lines += [f"Vplate{index} plate{index} 0 dc 0 ac 1", f"Xcmim{index} plate{index} 0 cap_cmim w={width}u l={length}u"]
    lines += [".control", f"ac lin 1 {CMIM_FREQUENCY:g} {CMIM_FREQUENCY:g}"]
    lines += [f"let capacitance{index} = -imag(i(vplate{index})) / (2 * pi * {CMIM_FREQUENCY:g})" for index in range(len(CMIM_SIZES))]
    lines += [f"print capacitance{index}" for index in range(len(CMIM_SIZES))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cmim_fit(capacitances, log):
    """Capacitance per area (fF/um2) and per perimeter (fF/um) from the two sizes of CMIM_SIZES."""
    matrix = numpy.array([[width * length, 2 * (width + length)] for width, length in CMIM_SIZES])
    area, perimeter = numpy.linalg.solve(matrix, numpy.array(capacitances) * 1e15)
    if not area > 0 or not perimeter >= 0:
        raise RetabError(f"{log}: the capacitances {capacitances} give {area:g} fF/um2 and {perimeter:g} fF/um")
    return {"area_ff_per_um2": float(area), "perimeter_ff_per_um": float(perimeter)}


def _cmim_run(out, corner, kit, finished):
    folder = out / "runs" / f"cmim_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    found = ngspice.run(cmim_deck(corner), folder, "cmim", kit)
    log = folder / "cmim.log"
    values = [ngspice.once(found, f"capacitance{index}", log) for index in range(len(CMIM_SIZES))]
    finished[folder] = 1
    return corner, cmim_fit(values, log)


def sweep(out=TABLES, grid=FULL, workers=None, kit=KIT, devices=DEVICES, stream=None, corners=None, spec_path=spec.SPEC):
    """Build the tables of a grid at the named corners, every corner unless named, and the cap_cmim figures into out,
    with a progress bar; gives the index. The axes must reach the highest supply of the specification."""
    out = Path(out)
    supply = spec.highest_supply(spec_path)
    grid.check(supply, spec_path)
    points = grid.pick(corners)
    version = kit_version(kit)
    workers = worker_count(workers)
    out.mkdir(parents=True, exist_ok=True)
    (out / "index.json").unlink(missing_ok=True)
    bar = Bar(grid.steps(points, supply), f"retab tables ({grid.name}, {workers} workers)", stream)
    start = time.monotonic()
    finished = {}
    folders = [out / "runs" / corner_name(c, t) for c, t in points]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(_table_run, out, grid, c, t, supply, kit, version, devices, finished) for c, t in points]
        futures += [pool.submit(_cmim_run, out, corner, kit, finished) for corner in CAP_CORNERS]
        waiting = set(futures)
        while waiting:
            done, waiting = concurrent.futures.wait(waiting, timeout=0.5, return_when=concurrent.futures.FIRST_EXCEPTION)
            snapshot = dict(finished)
            bar.update(sum(snapshot.get(folder, len(list(folder.glob("sweep_*.raw")))) for folder in folders)
                       + sum(1 for folder in snapshot if folder.name.startswith("cmim_")))
            failed = [future for future in done if future.exception()]
            if failed:
                bar.close()
                pool.shutdown(cancel_futures=True)
                raise failed[0].exception()
    bar.close()
    cmim = dict(future.result() for future in futures[-len(CAP_CORNERS):])
    (out / "cap_cmim.json").write_text(json.dumps({"format": FORMAT, "kit": version, "temperature": CMIM_TEMPERATURE,
                                                   "sizes_um": CMIM_SIZES, "corners": cmim}, indent=1) + "\n")
    index = {"format": FORMAT, "grid": grid.name, "kit": version, "supply_v": supply, "devices": devices, "corners": list(grid.corners),
             "temperatures": list(grid.temperatures), "points": [corner_name(c, t) for c, t in points], "workers": workers,
             "seconds": round(time.monotonic() - start, 1), "cmim": "cap_cmim.json"}
    (out / "index.json").write_text(json.dumps(index, indent=1) + "\n")
    return index


def _read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RetabError(f"{path}: no {what}; build the tables with `make tables` or `retab tables`") from None
    except (OSError, ValueError) as error:
        raise RetabError(f"{path}: cannot read the {what} ({error})") from None


class Table:
    """One device at one corner and temperature, per um of finger width, with lookups between grid points."""

    def __init__(self, path, kit=KIT):
        self.path = path = Path(path)
        if not path.is_file():
            raise RetabError(f"{path}: no such table; build the tables with `make tables` or `retab tables`")
        try:
            with numpy.load(path, allow_pickle=False) as found:
                contents = {name: found[name] for name in found.files}
            self.meta = json.loads(str(contents.pop("meta")))
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise RetabError(f"{path}: cannot read the table ({type(error).__name__}: {error}); rebuild it") from None
        if not isinstance(self.meta, dict) or self.meta.get("format") != FORMAT:
            raise RetabError(f"{path}: the table's conditions are not of format {FORMAT}; rebuild it")
        models = kit_version(kit)["models"]
        if self.meta.get("kit", {}).get("models") != models:
            raise RetabError(f"{path}: built from other model files than the kit's ({models}); rebuild the tables")
        self.axes = {}
        for axis in ("widths", "lengths", "vgs", "vds", "vsb"):
            values = contents.get(axis)
            if values is None or values.ndim != 1 or len(values) < 2 or not numpy.all(numpy.isfinite(values)) \
                    or not numpy.all(numpy.diff(values) > 0):
                raise RetabError(f"{path}: the axis {axis} is missing, shorter than two points or not increasing")
            self.axes[axis] = values
        self.supply = self.meta.get("supply_v")
        if isinstance(self.supply, bool) or not isinstance(self.supply, (int, float)) or not self.supply > 0:
            raise RetabError(f"{path}: the table names no supply up to which it was swept; rebuild it")
        swept = region(self.axes["vgs"], self.axes["vds"], self.axes["vsb"], self.supply)
        shape = tuple(len(self.axes[axis]) for axis in ("widths", "lengths", "vds", "vsb", "vgs"))
        self.data, self.logged = {}, {}
        for name in QUANTITIES:
            if (name in contents) == (f"log_{name}" in contents):
                raise RetabError(f"{path}: {name} is missing or is stored twice")
            self.logged[name] = f"log_{name}" in contents
            values = contents[f"log_{name}" if self.logged[name] else name]
            if values.shape != shape:
                raise RetabError(f"{path}: {name} is not of shape {shape}")
            finite = numpy.isfinite(values)
            if not numpy.array_equal(finite, numpy.broadcast_to(swept, shape)) \
                    or not (self.logged[name] or numpy.any(values[finite])):
                raise RetabError(f"{path}: {name} holds a value that is not finite inside the swept region, a value "
                                 f"outside it, or only zeros")
            self.data[name] = values
        if not self.logged["id"]:
            raise RetabError(f"{path}: the drain current is not positive at every point")

    def __repr__(self):
        return f"Table({self.path})"

    def _bracket(self, axis, x, logarithmic, label, unit):
        values = self.axes[axis]
        low, high = values[0], values[-1]
        slack = 1e-9 * max(abs(low), abs(high), 1.0)
        try:
            x = float(x)
        except (TypeError, ValueError):
            raise RetabError(f"{self.path}: {label} = {x!r} is not a number") from None
        if not math.isfinite(x) or not low - slack <= x <= high + slack:
            raise RetabError(f"{self.path}: {label} = {x!r} {unit} is outside the table's {low:g} to {high:g} {unit}")
        index = int(min(max(numpy.searchsorted(values, x, side="right") - 1, 0), len(values) - 2))
        a, b = values[index], values[index + 1]
        fraction = math.log(x / a) / math.log(b / a) if logarithmic else (x - a) / (b - a)
        return index, min(max(fraction, 0.0), 1.0)

    def _window(self, axis, x, logarithmic, label, unit, points):
        """First index and weights of the points nearest x: linear for two points, Lagrange for more."""
        index, fraction = self._bracket(axis, x, logarithmic, label, unit)
        if points == 2:
            return index, numpy.array([1 - fraction, fraction])
        values = self.axes[axis]
        points = min(points, len(values))
        first = min(max(index - (points - 1) // 2, 0), len(values) - points)
        where = numpy.log(values[first:first + points]) if logarithmic else values[first:first + points]
        at = math.log(x) if logarithmic else float(x)
        weights = numpy.ones(points)
        for k in range(points):
            for m in range(points):
                if m != k:
                    weights[k] *= (at - where[m]) / (where[k] - where[m])
        return first, weights

    def curve(self, name, l, vds, vsb, width):
        """A stored quantity over the VGS axis, interpolated in finger width, length, VDS and VSB."""
        if name not in self.data:
            raise RetabError(f"{self.path}: no quantity {name!r}; the table holds {', '.join(QUANTITIES)}")

        # Four-point Lagrange along log L, since ID/W on a straight line between lengths missed by 2.2% (doc/tables.rst).
        places = [self._window("widths", width, True, "finger width", "um", 2),
                  self._window("lengths", l, True, "L", "um", LENGTH_POINTS),
                  self._window("vds", vds, False, "VDS", "V", 2),
                  self._window("vsb", vsb, False, "VSB", "V", 2)]
        block = self.data[name][tuple(slice(first, first + len(weights)) for first, weights in places)].astype(numpy.float64)
        weights = numpy.ones((1, 1, 1, 1))
        for axis, (_, vector) in enumerate(places):
            shape = [1, 1, 1, 1]
            shape[axis] = len(vector)
            weights = weights * vector.reshape(shape)

        # A point of zero weight is left out, so that an unswept neighbour of a lookup on a grid line adds no NaN.
        used = (weights != 0)[..., None]
        block = numpy.where(used, block, 0.0)
        if self.logged[name]:
            if name in LOGARITHMIC:
                return numpy.exp(numpy.tensordot(weights, block, axes=4))
            block = numpy.where(used, numpy.exp(block), 0.0)
        linear = numpy.tensordot(weights, block, axes=4)
        if name not in LOGARITHMIC:
            return linear
        positive = numpy.all((block > 0) | ~used, axis=(0, 1, 2, 3))
        logarithmic = numpy.exp(numpy.tensordot(weights, numpy.log(numpy.where(block > 0, block, 1.0)), axes=4))
        return numpy.where(positive, logarithmic, linear)

    def value(self, name, l, vgs, vds, vsb, width):
        """A stored or derived quantity at one point, per um of finger width where it scales with width."""
        if name == "gm_id":
            return self.value("gm", l, vgs, vds, vsb, width) / self.value("id", l, vgs, vds, vsb, width)
        if name == "gain":
            return self.value("gm", l, vgs, vds, vsb, width) / self.value("gds", l, vgs, vds, vsb, width)
        if name == "ft":
            return self.value("gm", l, vgs, vds, vsb, width) / (2 * math.pi * self.value("cgg", l, vgs, vds, vsb, width))
        return self._along(name, self.curve(name, l, vds, vsb, width), vgs, vds, vsb)

    def _outside(self, vgs, vds, vsb):
        return RetabError(f"{self.path}: VGS = {vgs:g} V at VDS = {vds:g} V and VSB = {vsb:g} V is outside the swept "
                          f"region, where VGS + VSB and VDS + VSB stay within {self.supply:g} V plus one grid step")

    def _along(self, name, values, vgs, vds, vsb):
        """A stored quantity at one VGS, between two points of its curve over the VGS axis."""
        index, fraction = self._bracket("vgs", vgs, False, "VGS", "V")
        a, b = values[index], values[index + 1]
        if not math.isfinite(a if fraction < 1 else b) or not math.isfinite(b if fraction > 0 else a):
            raise self._outside(float(vgs), vds, vsb)
        a, b = (a, a) if fraction == 0 else (b, b) if fraction == 1 else (a, b)
        if name in LOGARITHMIC and a > 0 and b > 0:
            return float(math.exp((1 - fraction) * math.log(a) + fraction * math.log(b)))
        return float((1 - fraction) * a + fraction * b)

    def vgs(self, name, target, l, vds, vsb, width):
        """VGS at which gm/ID or ID/W reaches target. gm/ID is read on its falling side, above the VGS of its peak."""
        if name not in ("gm_id", "id"):
            raise RetabError(f"{self.path}: VGS is looked up from gm_id or id, not from {name!r}")
        drain = self.curve("id", l, vds, vsb, width)

        # only the swept start of the VGS axis is searched
        count = len(drain) if numpy.all(numpy.isfinite(drain)) else int(numpy.argmin(numpy.isfinite(drain)))
        if count < 2:
            raise self._outside(float(self.axes["vgs"][min(count, len(drain) - 1)]), vds, vsb)
        if name == "gm_id":
            gm = self.curve("gm", l, vds, vsb, width)
            values = gm[:count] / drain[:count]
            first = int(numpy.argmax(values))
            level = lambda at: self._along("gm", gm, at, vds, vsb) / self._along("id", drain, at, vds, vsb)
        else:
            values = drain[:count]
            first = 0
            level = lambda at: self._along("id", drain, at, vds, vsb)

        # the curves are interpolated once and the bisection reads them as value() would
        grid = self.axes["vgs"]
        for k in range(first, len(values) - 1):
            if (values[k] - target) * (values[k + 1] - target) <= 0:
                low, high = grid[k], grid[k + 1]
                rising = values[k + 1] > values[k]
                for _ in range(60):
                    middle = 0.5 * (low + high)
                    if (level(middle) < target) == rising:
                        low = middle
                    else:
                        high = middle
                return 0.5 * (low + high)
        reach = values[first:]
        raise RetabError(f"{self.path}: {name} = {target:g} {UNITS[name]} is outside the {reach.min():g} to {reach.max():g} "
                         f"that the table reaches at L = {l} um, finger width {width} um, VDS = {vds} V, VSB = {vsb} V")

    def at_gm_id(self, gm_id, l, vds, vsb, width):
        """Every quantity at the VGS that gives gm_id, for gm/ID sizing."""
        vgs = self.vgs("gm_id", gm_id, l, vds, vsb, width)
        found = {"vgs": vgs}
        for name in QUANTITIES + DERIVED:
            found[name] = self.value(name, l, vgs, vds, vsb, width)
        return found


class TableSet:
    """The tables of one sweep folder, loaded when first asked for."""

    def __init__(self, folder=TABLES, kit=KIT):
        self.folder, self.kit = Path(folder), kit
        self.index = _read_json(self.folder / "index.json", "index of the tables")
        if not isinstance(self.index, dict) or self.index.get("format") != FORMAT or self.index.get("grid") not in GRIDS:
            raise RetabError(f"{self.folder / 'index.json'}: not an index of format {FORMAT} with a known grid")
        self.grid = GRIDS[self.index["grid"]]
        every = [corner_name(c, t) for c, t in self.grid.points()]
        self.points = self.index.get("points", every)
        if not isinstance(self.points, list) or not set(self.points) <= set(every):
            raise RetabError(f"{self.folder / 'index.json'}: the points {self.points!r} are not corners of the {self.grid.name} grid")
        self.tables = {}

    def table(self, kind, corner, temperature):
        if kind not in DEVICES:
            raise RetabError(f"{self.folder}: no device kind {kind!r}; the kinds are {', '.join(DEVICES)}")
        if corner_name(corner, temperature) not in self.points:
            raise RetabError(f"{self.folder}: the tables of the {self.grid.name} grid here have none at "
                             f"{corner_name(corner, temperature)}")
        key = (kind, corner, temperature)
        if key not in self.tables:
            table = Table(self.folder / DEVICES[kind] / f"{corner_name(corner, temperature)}.npz", self.kit)
            if (table.meta.get("kind"), table.meta.get("corner"), table.meta.get("temperature"), table.meta.get("grid")) \
                    != (*key, self.grid.name):
                raise RetabError(f"{table.path}: holds {table.meta.get('kind')} at {table.meta.get('corner')} "
                                 f"{table.meta.get('temperature')} C of the {table.meta.get('grid')} grid, "
                                 f"not {kind} at {corner} {temperature} C of the {self.grid.name} grid")
            self.tables[key] = table
        return self.tables[key]

    def cmim(self, corner):
        """cap_cmim capacitance per area (fF/um2) and per perimeter (fF/um) at cap typ, bcs or wcs."""
        path = self.folder / "cap_cmim.json"
        found = _read_json(path, "cap_cmim figures")
        try:
            entry = found["corners"][corner]
            area, perimeter = float(entry["area_ff_per_um2"]), float(entry["perimeter_ff_per_um"])
        except (KeyError, TypeError, ValueError):
            raise RetabError(f"{path}: no area and perimeter figures at cap_{corner}") from None
        if not area > 0 or not math.isfinite(area) or not perimeter >= 0 or not math.isfinite(perimeter):
            raise RetabError(f"{path}: the figures at cap_{corner} are not positive and finite")
        return {"area_ff_per_um2": area, "perimeter_ff_per_um": perimeter}
