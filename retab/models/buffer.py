import dataclasses
import math
import re
import statistics
from pathlib import Path

from .. import KIT, ROOT, RetabError, kit_folder, ngspice, relative, results, sizing, spec, tables
from ..progress import run_all, worker_count
from . import common

BENCH = ROOT / "benches" / "noise.sp"
OUT = ROOT / "build" / "estimate_buffer"
RECORD = OUT / "records.jsonl"
BENCH_PARAMETERS = ("vdd", "below", "iptat", "track")
BAND_HZ = (1e3, 1e6)

# the model must agree with .noise within this factor (architecture, Tool)
NOISE_FACTOR = 1.5
# the offset of the summing loads that the input pair may be given (architecture, Buffer offset)
LOAD_OFFSET_MV = 0.4
INPUT_AREA_UM2 = 300.0
OFFSET_SAMPLES = 40
OFFSET_CORNER = "tt_27"

# devices whose operating point is printed beside the simulation, each with its entry of the sizing file
DEVICE_ENTRIES = {
    "bias_diode": "bias_diode", "cascode_n_source": "cascode_source", "cascode_p_sink": "cascode_n_stack",
    "class_n_source": "class_source", "class_p_sink": "output_n_replica", "tail_p": "tail_p", "tail_n": "tail_n",
    "input_n_signal": "input_nmos", "fold_source_output": "fold_source", "fold_sink_output": "fold_sink",
    "cascode_p_output": "cascode_p", "cascode_n_output": "cascode_n", "class_n": "class_n", "class_p": "class_p",
    "output_n": "output_n", "output_p": "output_p",
}
DEVICES = tuple(DEVICE_ENTRIES)
PROBES = ("ids", "gm")
PORTS = ("IPTAT",)
NODES = ("IPTAT", "CASCODE_N", "CASCODE_P", "CLASS_N", "CLASS_P", "TAIL_P", "TAIL_N", "UPPER_OUTPUT", "LOWER_OUTPUT",
         "GATE_P", "GATE_N")
# the figures that the crossings documents compare
SUMMARY = ("static_ua", "boosted_ua", "quiescent_ua", "extension_ns", *(f"node_{name}" for name in NODES), "noise_total")
# devices of the template that use each sizing entry, for the noise and offset terms
NOISE_GROUPS = {
    "pair": ("input_n_feedback", "input_n_signal"),
    "fold sources": ("fold_source_mirror", "fold_source_output"),
    "fold sinks": ("fold_sink_mirror", "fold_sink_output"),
    "class-AB control": ("class_n", "class_p"),
}
# figures of the static bench at idle, with the input at VDD, which the estimate prints without a hand figure
IDLE = ("idle_supply_ua", "idle_drop_mv", "synapse_idle_na")
IDLE_LABELS = (("idle_supply_ua", "supply, input at VDD", "uA"), ("idle_drop_mv", "VDD - BUF, input at VDD", "mV"),
               ("synapse_idle_na", "M_in on BUF, input at VDD", "nA"))
# the groups whose flicker the model counts
FLICKER_GROUPS = ("pair", "fold sources", "fold sinks")
KIT_MISMATCH = "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"


@dataclasses.dataclass(frozen=True)
class Bench:
    path: Path
    text: str
    values: dict


def bench(path=BENCH):
    """The conditions of the noise bench that the model needs, read from the deck that is simulated."""
    return Bench(Path(path), *common.read_bench(path, BENCH_PARAMETERS))


def mismatch(kit=KIT):
    """Pelgrom constants of the kit's thick-oxide devices: threshold in V*um and current factor in 1*um."""
    path = kit_folder(kit) / KIT_MISMATCH
    try:
        text = path.read_text()
    except OSError as error:
        raise RetabError(f"{path}: cannot read the kit's mismatch parameters ({error.strerror})") from None
    found = {}
    for kind in ("nmos", "pmos"):
        for name, key in (("delvto", "threshold"), ("factuo", "factor")):
            match = re.search(rf"(?m)^\.param\s+sg13g2_hv_{kind}_{name}_mm\s*=\s*({ngspice.NUMBER})\s*$", text)
            if not match:
                raise RetabError(f"{path}: no sg13g2_hv_{kind}_{name}_mm that can be read")
            found[(kind, key)] = float(match[1])
    return found


def operating_point(sizes, tableset, corner, bench_values):
    """Hand operating point of the buffer in unity gain at the noise bench's static input, IN low.

    Each current comes from its mirror ratio at the table current of its own drain voltage, each node from the gate
    voltages of the devices that set it, and the output current from the two translinear loops of the class-AB
    control, which share the branch current between the class-AB devices.
    """
    s = sizes["buffer"]
    devices = common.Devices(tableset, corner["process"], corner["temp"])
    vdd = corner["vdd"]
    vsyn = vdd - bench_values["below"]
    bias = bench_values["iptat"] * (corner["temp"] + 273.15) / 300.15
    node, point = {}, {}

    # bias diode; every PMOS source mirrors it
    vsg = devices.diode(s["bias_diode"], bias)
    node["IPTAT"] = vdd - vsg
    point["bias_diode"] = devices.point(s["bias_diode"], vsg, vsg)

    def source(size, drain):
        return devices.point(size, vsg, vdd - drain)

    def stack(rail, stacked, flow):
        """The voltage across the diode at the rail and across both diodes in series, the stacked one at the
        source-bulk voltage that the first gives it."""
        first = devices.diode(rail, flow)
        return first, first + devices.diode(stacked, flow, first)

    def gates(name, source_size, n_rail, n_stacked, p_rail, p_stacked, n_start, p_start):
        """The gate of two NMOS diodes fed from a PMOS source, and that of two PMOS diodes on a sink that mirrors
        the lower NMOS diode."""
        upper = n_start
        for _ in range(4):
            point[f"{name}_n_source"] = source(source_size, upper)
            lower, upper = stack(n_rail, n_stacked, point[f"{name}_n_source"]["id"])
        level = p_start
        for _ in range(4):
            point[f"{name}_p_sink"] = devices.point(n_rail, lower, level)
            level = vdd - stack(p_rail, p_stacked, point[f"{name}_p_sink"]["id"])[1]
        return upper, level

    # cascode gates, and the class-AB gate stacks, each a class-AB replica over an output replica
    high, level = gates("cascode", s["cascode_source"], s["cascode_n_stack"], s["cascode_n_stack"], s["cascode_p_upper"],
                        s["cascode_p_lower"], 1.0, vdd - 1.3)
    node["CASCODE_N"], node["CASCODE_P"] = high, level
    gate_n, gate_p = gates("class", s["class_source"], s["output_n_replica"], s["class_n_stack"], s["output_p_replica"],
                           s["class_p_stack"], 1.4, vdd - 1.8)
    node["CLASS_N"], node["CLASS_P"] = gate_n, gate_p

    # tail through the current switch, whose gate is CLASS_N, into the NMOS tail mirror
    tail_p = gate_n + 1.0
    for _ in range(6):
        point["tail_p"] = source(s["tail_p"], tail_p)
        tail = point["tail_p"]["id"]
        switch = devices.diode(s["tail_n"], tail)
        tail_p = gate_n + devices.gate(s["current_switch"], tail, max(tail_p - switch, 0.05), vdd - tail_p)
    node["TAIL_P"] = tail_p
    point["tail_n"] = devices.point(s["tail_n"], switch, switch)
    each = tail / 2

    # input NMOS at half the tail, its source following VSYN, and the fold source and cascode above it
    upper, vgs = vdd - 0.5, 0.9
    for _ in range(6):
        vgs = devices.gate(s["input_nmos"], each, upper - (vsyn - vgs), vsyn - vgs)
        point["fold_source_output"] = source(s["fold_source"], upper)
        branch = point["fold_source_output"]["id"] - each
        upper = level + devices.gate(s["cascode_p"], branch, 0.3, vdd - upper)
    node["TAIL_N"], node["UPPER_OUTPUT"] = vsyn - vgs, upper
    point["input_n_signal"] = devices.point(s["input_nmos"], vgs, upper - node["TAIL_N"], node["TAIL_N"])

    # fold sink at the branch current, below the NMOS cascode
    lower = 0.4
    for _ in range(6):
        lower = high - devices.gate(s["cascode_n"], branch, 0.3, lower)
    node["LOWER_OUTPUT"] = lower
    point["fold_sink_output"] = devices.point(s["fold_sink"], devices.gate(s["fold_sink"], branch, lower), lower)

    # class-AB output: the output current at which the two class-AB devices share the branch current
    def shares(quiescent):
        gate_nmos = devices.gate(s["output_n"], quiescent, vsyn)
        gate_pmos = vdd - devices.gate(s["output_p"], quiescent, vdd - vsyn)
        across = max(gate_pmos - gate_nmos, 0.05)
        class_n = devices.current(s["class_n"], gate_n - gate_nmos, across, gate_nmos)
        class_p = devices.current(s["class_p"], gate_pmos - gate_p, across, vdd - gate_pmos)
        return gate_nmos, gate_pmos, class_n + class_p

    quiescent = common.solve(lambda q: branch - shares(q)[2], 1e-9, 2e-5, True, logarithmic=True)
    gate_nmos, gate_pmos, _ = shares(quiescent)
    node["GATE_N"], node["GATE_P"] = gate_nmos, gate_pmos
    across = gate_pmos - gate_nmos
    point["class_n"] = devices.point(s["class_n"], gate_n - gate_nmos, across, gate_nmos)
    point["class_p"] = devices.point(s["class_p"], gate_pmos - gate_p, across, vdd - gate_pmos)
    point["output_n"] = devices.point(s["output_n"], gate_nmos, vsyn)
    point["output_p"] = devices.point(s["output_p"], vdd - gate_pmos, vdd - vsyn)
    point["cascode_p_output"] = devices.point(s["cascode_p"], upper - level, max(upper - gate_pmos, 0.05), vdd - upper)
    point["cascode_n_output"] = devices.point(s["cascode_n"], high - lower, max(gate_nmos - lower, 0.05), lower)

    # supply current: the bias, the four bias branches, the tail, both fold sources and the output
    static = (bias + point["cascode_n_source"]["id"] + point["cascode_p_sink"]["id"] + point["class_n_source"]["id"]
              + point["class_p_sink"]["id"] + tail + 2 * point["fold_source_output"]["id"] + quiescent)

    # While BOOST is high each boosted branch carries its boost device beside it, at the same current density.
    ratio = {name: 1 + _aspect(s[boost]) / _aspect(s[plain]) for name, boost, plain in
             (("tail", "boost_source", "tail_p"), ("fold", "boost_source", "fold_source"),
              ("class", "boost_class_source", "class_source"), ("sink", "boost_sink", "fold_sink"))}
    boosted = (bias + point["cascode_n_source"]["id"] + point["cascode_p_sink"]["id"]
               + ratio["class"] * (point["class_n_source"]["id"] + point["class_p_sink"]["id"] + quiescent)
               + ratio["tail"] * tail + 2 * ratio["fold"] * point["fold_source_output"]["id"])
    return {"node": node, "point": point, "bias": bias, "static": static, "boosted": boosted, "ratio": ratio,
            "quiescent": quiescent, "branch": branch, "tail": tail}


def _aspect(size):
    return size["w"] / size["l"]


def noise(found, band=BAND_HZ):
    """Input-referred noise in uVrms over the band, term by term, from the tables' densities at the operating point.

    Each of the two devices of the pair, of the fold sources and of the fold sinks puts its drain noise current into
    the summing stage, which the pair's gm refers to the input. The class-AB devices carry a current between the two
    output gates, which moves the output only by the difference of the output devices' gm over their sum. Flicker is
    the tables' density at 1 Hz falling as 1/f; it is part of each term and is also given alone.
    """
    point = found["point"]
    gm = point["input_n_signal"]["gm"]
    low, high = band
    white, flicker = {}, {}
    for group, device in (("pair", "input_n_signal"), ("fold sources", "fold_source_output"),
                          ("fold sinks", "fold_sink_output")):
        white[group] = 2 * point[device]["sid"] / gm ** 2
        flicker[group] = 2 * point[device]["sfl"] / gm ** 2
    output_n, output_p = point["output_n"]["gm"], point["output_p"]["gm"]
    weight = ((output_n - output_p) / (output_n + output_p)) ** 2
    white["class-AB control"] = (point["class_n"]["sid"] + point["class_p"]["sid"]) * weight / gm ** 2
    spread = math.log(high / low)
    terms = {group: math.sqrt(value * (high - low) + flicker.get(group, 0.0) * spread) * 1e6 for group, value in white.items()}
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    terms["flicker"] = math.sqrt(sum(flicker.values()) * spread) * 1e6
    return terms


def offset(found, sizes, constants):
    """Input offset sigma in mV, term by term: the pair, and each pair of summing loads referred through their gm over
    that of the pair, each with its threshold and current-factor mismatch."""
    s, point = sizes["buffer"], found["point"]
    gm = point["input_n_signal"]["gm"]

    def term(size, device):
        area = size["w"] * size["l"]
        threshold = constants[(size["model"], "threshold")] / math.sqrt(area)
        factor = constants[(size["model"], "factor")] / math.sqrt(area)
        return math.sqrt(2) * math.hypot(threshold * point[device]["gm"], factor * point[device]["id"]) / gm * 1e3

    terms = {"pair": term(s["input_nmos"], "input_n_signal"), "fold sources": term(s["fold_source"], "fold_source_output"),
             "fold sinks": term(s["fold_sink"], "fold_sink_output")}
    terms["loads"] = math.hypot(terms["fold sources"], terms["fold sinks"])
    terms["total"] = math.hypot(terms["pair"], terms["loads"])
    return terms


def agreement(hand, simulated, factor=NOISE_FACTOR):
    """Simulated over hand, and whether they agree within factor either way. A value that is not positive never agrees."""
    if not hand > 0 or not simulated > 0 or not math.isfinite(hand) or not math.isfinite(simulated):
        raise RetabError(f"a hand value of {hand!r} and a simulated value of {simulated!r} cannot be compared")
    ratio = simulated / hand
    return ratio, 1 / factor <= ratio <= factor


def bounds(sizes, offset_terms):
    """The sizing bounds of the plan that a sizing breaks: NMOS input area and the offset of the loads."""
    size = sizes["buffer"]["input_nmos"]
    found = []
    if size["w"] * size["l"] < INPUT_AREA_UM2:
        found.append(f"each NMOS input device has {size['w'] * size['l']:g} um2 of gate, under {INPUT_AREA_UM2:g} um2")
    if offset_terms["loads"] > LOAD_OFFSET_MV:
        found.append(f"the summing loads give {offset_terms['loads']:.3f} mV of offset, over {LOAD_OFFSET_MV:g} mV")
    return found


def extension(sizes, tableset, corner, vdd):
    """Time in ns for which BOOST stays high after IN falls: the starved stage extend pulls EXTEND from VDD to the trip
    point of drive_off through extension_source, as the start boost of the presynapse does (doc/models.rst)."""
    s = sizes["buffer"]
    nmos, pmos = (tableset.table(kind, corner["process"], corner["temp"]) for kind in ("nmos", "pmos"))
    capacitor = common.cmim(tableset, s["extension_capacitor"], corner.get("cap", "typ"))
    stage = {"boost_delay_source": s["extension_source"], "logic_nmos": s["logic_nmos"], "logic_pmos": s["logic_pmos"]}
    return common.starved_delay(nmos, pmos, stage, capacitor, vdd) * 1e9


def hand(sizes, tableset, corner, bench_values):
    """Every hand figure of the buffer at one corner, under the keys of quantities()."""
    found = operating_point(sizes, tableset, corner, bench_values)
    figures = {"static_ua": found["static"] * 1e6, "boosted_ua": found["boosted"] * 1e6,
               "quiescent_ua": found["quiescent"] * 1e6, "extension_ns": extension(sizes, tableset, corner, corner["vdd"])}
    figures |= {f"node_{name}": found["node"][name] for name in NODES}
    for name in DEVICES:
        figures[f"id_{name}"] = found["point"][name]["id"] * 1e9
        figures[f"gm_{name}"] = found["point"][name]["gm"] * 1e6
    terms = noise(found)
    figures |= {f"noise_{group}": terms[group] for group in (*NOISE_GROUPS, "flicker")}
    figures["noise_total"] = terms["total"]
    return figures, found


def quantities():
    """(key, label, unit) of every figure that the estimate prints with its hand counterpart."""
    found = [("static_ua", "supply, IN low", "uA"), ("boosted_ua", "supply, IN high", "uA"),
             ("quiescent_ua", "output quiescent", "uA"), ("extension_ns", "boost after the falling edge", "ns")]
    found += [(f"node_{name}", f"V({name})", "V") for name in NODES]
    found += [(f"id_{name}", f"I {name}", "nA") for name in DEVICES]
    found += [(f"gm_{name}", f"gm {name}", "uS") for name in DEVICES]
    found += [(f"noise_{group}", f"noise, {group}", "uVrms") for group in NOISE_GROUPS]
    found += [("noise_flicker", "noise, flicker of those", "uVrms"), ("noise_total", "noise, total", "uVrms")]
    return found


def _corner_deck(text, path, written, corner, mismatch=False):
    text = common.replace_once(text, r"^\.include \.\./views/retab_buffer\.spice$", f".include {written}", path, "the include of the view")
    text = common.supply(text, path, corner)
    text = common.replace_once(text, r"^\.lib cornerCAP\.lib cap_\w+$", f".lib cornerCAP.lib cap_{corner.get('cap', 'typ')}", path,
                 "the cmim corner")
    library = f"mos_{corner['process']}{'_mismatch' if mismatch else ''}"
    return common.replace_once(text, r"^\.lib cornerMOShv\.lib mos_\w+$", f".lib cornerMOShv.lib {library}\n.temp {corner['temp']}",
                 path, "the MOS corner")


def _vector(name, sizes):
    entry = DEVICE_ENTRIES[name]
    return f"@n.xdut.x{name}.nsg13_hv_{sizes['buffer'][entry]['model']}"


def _node(name):
    return f"v({name.lower()})" if name in PORTS else f"v(xdut.{name.lower()})"


def deck(bench_found, written, corner, sizes):
    """The noise bench at one corner on the written netlist, with each device's share of the output noise and the
    operating point of DEVICES and NODES."""
    path, text = bench_found.path, bench_found.text
    text = _corner_deck(text, path, written, corner)
    analysis = re.findall(r"(?m)^noise .*$", text)
    if len(analysis) != 1:
        raise RetabError(f"{path}: the bench has {len(analysis)} noise lines, not one")
    probes = [f"{_vector(name, sizes)}[{output}]" for name in DEVICES for output in PROBES]
    # The noise runs first, since print all prints every saved vector of the plot, probes too.
    control = [".control", f"{analysis[0]} 1", "print all", "save all " + " ".join(probes), "op",
               *(f"print {probe}" for probe in probes), "print " + " ".join(_node(name) for name in NODES),
               ".endc"]
    return re.sub(r"(?ms)^\.control$.*?^\.endc$", lambda _: "\n".join(control), text, count=1)


def extension_deck(bench_found, written, corner):
    """The noise bench at one corner with a 200 ns pulse on IN, measuring how long BOOST outlasts it."""
    path, text = bench_found.path, bench_found.text
    text = _corner_deck(text, path, written, corner)
    vdd = corner["vdd"]
    text = common.replace_once(text, r"^Vlogic IN 0 0$", f"Vlogic IN 0 PULSE(0 {vdd} 1u 1n 1n 200n 10u)", path, "the logic source")
    control = [".control", "tran 0.5n 2u", f"meas tran estimate_in_fall when v(IN)={vdd / 2} fall=1",
               f"meas tran estimate_boost_fall when v(xdut.boost)={vdd / 2} fall=1",
               "let estimate_extension_ns = (estimate_boost_fall - estimate_in_fall) * 1e9", "print estimate_extension_ns",
               ".endc"]
    return re.sub(r"(?ms)^\.control$.*?^\.endc$", lambda _: "\n".join(control), text, count=1)


def offset_deck(text, path, written, corner, seed):
    """The offset bench at one corner with the kit's mismatch models. The seed is an option and not a setseed in the
    control block, since the mismatch is drawn when the circuit is read, before the control block runs."""
    text = _corner_deck(text, path, written, corner, mismatch=True)
    return common.replace_once(text, r"^\.control$", f".option seed={seed}\n.control", path, "the control block")


def _read(pattern, text, wanted, log, what):
    """{key: value} of the lines that pattern matches, each key of wanted found once with a number."""
    found = {}
    for line in text.split("\n"):
        match = re.match(pattern, line.strip())
        if match:
            key = tuple(group.lower() for group in match.groups()[:-1])
            key = key[0] if len(key) == 1 else key
            if key in found:
                raise RetabError(f"{log}: {what} {key} is printed twice")
            found[key] = float(match.groups()[-1])
    if missing := [key for key in wanted if key not in found]:
        raise RetabError(f"{log}: no {what} {missing[0]} in the output")
    return found


def static_deck(text, path, written, corner):
    return _corner_deck(text, path, written, corner)


def simulated(text, static_text, extension_text, log, static_log, extension_log):
    """The simulated counterpart of each hand figure, from the output of deck(), of the static bench and of
    extension_deck(), with the static bench's figures at idle, which have no hand counterpart."""
    number = ngspice.NUMBER
    probes = _read(rf"^@n\.xdut\.x(\w+)\.nsg13_hv_[np]mos\[(\w+)\]\s*=\s*({number})$", text,
                   [(name, output) for name in DEVICES for output in PROBES], log, "probe")
    nodes = _read(rf"^v\((?:xdut\.)?(\w+)\)\s*=\s*({number})$", text, [name.lower() for name in NODES], log, "node")
    shares = _read(rf"^onoise_total_n\.xdut\.x(\w+)\.nsg13_hv_[np]mos\s*=\s*({number})$", text,
                   [device for group in NOISE_GROUPS.values() for device in group], log, "noise share of")
    figures = ngspice.figures(text, log)
    get = {name: ngspice.once(figures, name, log) for name in ("inoise_total", "onoise_total")}
    static = ngspice.figures(static_text, static_log)
    get |= {name: ngspice.once(static, name, static_log) for name in ("supply_ua", "boost_supply_ua", *IDLE)}
    extension_ns = ngspice.once(ngspice.figures(extension_text, extension_log), "estimate_extension_ns", extension_log)

    # PSP gives each device two flicker generators of one name, so these lines are summed and not read once.
    flicker = {}
    for match in re.finditer(rf"(?m)^onoise_total_n\.xdut\.x(\w+)\.nsg13_hv_[np]mos_flicker\s*=\s*({number})$", text):
        flicker[match[1].lower()] = flicker.get(match[1].lower(), 0.0) + float(match[2]) ** 2
    if missing := [device for group in FLICKER_GROUPS for device in NOISE_GROUPS[group] if device not in flicker]:
        raise RetabError(f"{log}: no flicker share of {missing[0]} in the output")
    if not get["onoise_total"] > 0 or not get["inoise_total"] > 0:
        raise RetabError(f"{log}: the integrated noise is not positive")

    # each group's share of the output noise, referred to the input by the ratio of the two totals
    refer = get["inoise_total"] / get["onoise_total"]
    found = {"static_ua": get["supply_ua"], "boosted_ua": get["boost_supply_ua"], **{name: get[name] for name in IDLE},
             "quiescent_ua": probes[("output_n", "ids")] * 1e6, "extension_ns": extension_ns,
             "noise_total": get["inoise_total"] * 1e6}
    found |= {f"node_{name}": nodes[name.lower()] for name in NODES}
    for name in DEVICES:
        found[f"id_{name}"] = probes[(name, "ids")] * 1e9
        found[f"gm_{name}"] = probes[(name, "gm")] * 1e6
    for group, devices in NOISE_GROUPS.items():
        found[f"noise_{group}"] = math.sqrt(sum(shares[device] ** 2 for device in devices)) * refer * 1e6
    found["noise_flicker"] = math.sqrt(sum(flicker[device] for group in FLICKER_GROUPS
                                           for device in NOISE_GROUPS[group])) * refer * 1e6
    return found


def _run_corner(corner, decks, folder, kit, line, record):
    def work():
        text = ngspice.batch(decks[0], folder, "bench", kit)
        static_text = ngspice.batch(decks[1], folder, "static", kit)
        extension_text = ngspice.batch(decks[2], folder, "extension", kit)
        found = simulated(text, static_text, extension_text, folder / "bench.log", folder / "static.log",
                          folder / "extension.log")
        return found, {"simulated": found}

    return common.recorded(record, line | {"corner": corner["name"], "folder": str(folder)}, work)


def _run_sample(text, folder, kit, line, record, seed):
    def work():
        value = ngspice.once(ngspice.run(text, folder, "offset", kit), "offset_mv", folder / "offset.log")
        return value, {"offset_mv": value}

    return common.recorded(record, line | {"corner": OFFSET_CORNER, "seed": seed, "folder": str(folder)}, work)


def run(sizing_path=sizing.SIZING, table_folder=tables.TABLES, out=OUT, record=RECORD, workers=None, kit=KIT,
        spec_path=spec.SPEC, bench_path=BENCH, offset_path=ROOT / "benches" / "offset.sp",
        static_path=ROOT / "benches" / "static.sp", samples=OFFSET_SAMPLES, stream=None, corners=None,
        configuration=None):
    """Hand figures at the named corners of the specification, or of a signoff configuration when one is given, every
    one unless named, beside fresh runs of the noise bench on the written netlist. The hand offset is given at tt_27,
    beside the sigma of fresh mismatch runs of the offset bench when tt_27 is among the corners."""
    sizing_path, out, record = Path(sizing_path), Path(out), Path(record)
    sizes = sizing.load(sizing_path)
    corners = spec.corners(corners, spec_path, configuration)
    bench_found = bench(bench_path)
    texts = {path: common.bench_text(path) for path in (offset_path, static_path)}
    tableset = tables.TableSet(Path(table_folder), kit)
    constants = mismatch(kit)
    workers = worker_count(workers)
    if samples < 2:
        raise RetabError(f"a sigma needs two samples or more, not {samples}")
    by_name = {corner["name"]: corner for corner in corners}
    sampled = OFFSET_CORNER in by_name

    # every hand figure first, so that a bad table fails before any run
    figures, points = {}, {}
    for corner in corners:
        figures[corner["name"]], points[corner["name"]] = hand(sizes, tableset, corner, bench_found.values)
    if not sampled:
        points[OFFSET_CORNER] = hand(sizes, tableset, spec.corners([OFFSET_CORNER], spec_path)[0], bench_found.values)[1]
    offset_terms = offset(points[OFFSET_CORNER], sizes, constants)

    written, digest = common.write_netlist("retab_buffer", sizes, sizing_path, out)
    entry = common.entry("retab estimate buffer", written, digest, sizing_path, sizes["buffer"], tableset, table_folder,
                         bench_path, kit)
    jobs = [(_run_corner, (corner, (deck(bench_found, written, corner, sizes),
                                    static_deck(texts[static_path], static_path, written, corner),
                                    extension_deck(bench_found, written, corner)),
                           out / corner["name"], kit, entry | {"hand": figures[corner["name"]]}, record))
            for corner in corners]
    if sampled:
        jobs += [(_run_sample, (offset_deck(texts[offset_path], offset_path, written, by_name[OFFSET_CORNER], seed),
                                out / "offset" / f"seed_{seed}", kit, entry | {"hand_offset_mv": offset_terms}, record,
                                seed)) for seed in range(1, samples + 1)]
    done = run_all(jobs, workers, f"retab estimate buffer ({workers} workers)", stream)
    names = [corner["name"] for corner in corners]
    offsets = done[len(corners):]
    return {"corners": names, "hand": figures, "simulated": dict(zip(names, done[:len(corners)])),
            "offset": {"hand": offset_terms, "samples": offsets, "sigma": statistics.stdev(offsets) if sampled else None,
                       "mean": statistics.fmean(offsets) if sampled else None, "corner": OFFSET_CORNER},
            "bounds": bounds(sizes, offset_terms), "netlist_sha256": digest, "sizing": str(relative(sizing_path)),
            "record": str(record), "time": entry["time"], "ngspice": entry["ngspice"], "tables_grid": entry["tables"]["grid"]}


def text(found):
    lines = []
    for name in found["corners"]:
        lines += common.corner_lines(found, name, quantities(), "figure", 34, 5)
        for key, label, unit in IDLE_LABELS:
            lines.append(f"  {label:34s} {unit:5s} {'-':>10s} {common.cell(found['simulated'][name][key]):>10s} {'-':>9s}")
    for name in found["corners"]:
        ratio, agrees = agreement(found["hand"][name]["noise_total"], found["simulated"][name]["noise_total"])
        lines.append(f"noise at {name}: {ratio:.3f} of the model, {'within' if agrees else 'outside'} {NOISE_FACTOR:g}")
    terms, sigma = found["offset"]["hand"], found["offset"]["sigma"]
    simulated = (f"sigma of {len(found['offset']['samples'])} samples {sigma:.3f} mV, ratio {sigma / terms['total']:.3f}"
                 if sigma is not None else "no mismatch run, since the corners run leave it out")
    lines.append(f"offset at {found['offset']['corner']}: hand {terms['total']:.3f} mV (pair {terms['pair']:.3f}, loads "
                 f"{terms['loads']:.3f}), {simulated}")
    lines += [f"sizing bound broken: {line}" for line in found["bounds"]] or ["sizing bounds held: NMOS input area and load offset"]
    lines.append(f"netlist sha256 {found['netlist_sha256'][:12]}, record {found['record']}")
    return "\n".join(lines) + "\n"


def rst(found, command="retab estimate buffer", keys=None, commit=None):
    """The hand figures beside the simulated ones at each corner, for doc/models.rst, naming the run. With keys, only
    those figures are compared and the static bench with the input at VDD is left out."""
    out = common.source(found, command, "figure", commit=commit)
    lines = []
    for name in found["corners"]:
        hand_noise, sim_noise = found["hand"][name]["noise_total"], found["simulated"][name]["noise_total"]
        ratio, agrees = agreement(hand_noise, sim_noise)
        lines.append((name, f"{hand_noise:.1f}", f"{sim_noise:.1f}", f"{ratio:.3f}", "yes" if agrees else "no"))
    title = f"Input-referred noise, {BAND_HZ[0]:g} Hz to {BAND_HZ[1]:g} Hz (uVrms)"
    out += [title, "~" * len(title), ""]
    out += results.list_table(("Corner", "Hand", ".noise", "Ratio", f"Within {NOISE_FACTOR:g}"), lines)
    terms, offsets = found["offset"]["hand"], found["offset"]
    if offsets["sigma"] is not None:
        title = f"Input offset at {offsets['corner']} (mV)"
        out += [title, "~" * len(title), ""]
        lines = [(label, f"{terms[key]:.3f}") for key, label in (("pair", "pair"), ("fold sources", "fold sources"),
                                                                 ("fold sinks", "fold sinks"), ("loads", "loads together"),
                                                                 ("total", "total, hand"))]
        lines.append((f"sigma of {len(offsets['samples'])} samples, simulated", f"{offsets['sigma']:.3f}"))
        lines.append(("simulated over hand", f"{offsets['sigma'] / terms['total']:.3f}"))
        out += results.list_table(("Term", "Sigma"), lines)
    else:
        out += [f"The offset is simulated at {offsets['corner']} only, which these corners leave out.", ""]
    out += common.comparison(found, [quantity for quantity in quantities() if keys is None or quantity[0] in keys])
    if keys is not None:
        return "\n".join(out).rstrip("\n") + "\n"
    title = "Static bench with the input at VDD, simulated only"
    out += [title, "~" * len(title), ""]
    lines = [(name, *(common.cell(found["simulated"][name][key]) for key, _, _ in IDLE_LABELS)) for name in found["corners"]]
    out += results.list_table(("Corner", *(f"{label} ({unit})" for _, label, unit in IDLE_LABELS)), lines)
    return "\n".join(out).rstrip("\n") + "\n"
