import dataclasses
import math
import re
from pathlib import Path

from .. import KIT, ROOT, RetabError, kit_folder, ngspice, relative, results, sizing, spec, tables
from .. import schematic
from ..progress import run_all, worker_count
from . import buffer, common
from .common import cmim, current, diode, gate_voltage, gds_factor, gm_id, per_width

BENCH = ROOT / "benches" / "presyn.sp"
OUT = ROOT / "build" / "estimate"
RECORD = OUT / "records.jsonl"
CENTRE_FC = 283.0
SETTLED_MV = 5.0
EDGE_NS = 30.0
BENCH_PARAMETERS = ("vdd", "iref", "ptat_volts", "ptat_share", "buffer_tail", "fold_drop", "first", "track_release")

# key, label, unit
QUANTITIES = (
    ("c_vsyn_ff", "C_vsyn", "fF"),
    ("nut_mv", "n*U_T", "mV"),
    ("charge_current_na", "I_charge", "nA"),
    ("peak_na", "I_peak", "nA"),
    ("ptat_na", "I_PTAT", "nA"),
    ("leak_na", "I_leak", "nA"),
    ("tau_us", "tau", "us"),
    ("charge_fc", "Q", "fC"),
    ("vq_mv", "V_q", "mV"),
    ("boost_ns", "boost", "ns"),
    ("slew_ns", "slew", "ns"),
    ("mirror_ns", "mirror time constant", "ns"),
    ("undershoot_mv", "undershoot", "mV"),
    ("change_first_pct", "first pulse change", "%"),
    ("lag", "follower lag factor", ""),
    ("charge_lag_fc", "Q with lag", "fC"),
)
# the quantities that the crossings documents compare
SUMMARY = ("c_vsyn_ff", "nut_mv", "peak_na", "leak_na", "tau_us", "charge_fc", "boost_ns", "change_first_pct")


@dataclasses.dataclass(frozen=True)
class Bench:
    """The conditions of benches/presyn.sp that the model needs, read from the deck that is simulated."""
    path: Path
    text: str
    values: dict
    ptat_w: float
    ptat_l: float


def bench(path=BENCH):
    text, values = common.read_bench(path, BENCH_PARAMETERS)
    ptat = next((dict(word.lower().split("=", 1) for word in card.split() if "=" in word)
                 for card in schematic.cards(text) if card.split()[0].lower() == "xptat"), None)
    if values["track_release"] >= EDGE_NS * 1e-9:
        raise RetabError(f"{path}: the track is released {values['track_release'] * 1e9:g} ns after the edge, not before "
                         f"the {EDGE_NS:g} ns at which the peak current is read")
    try:
        return Bench(Path(path), text, values, schematic.value(ptat["w"]) * 1e6, schematic.value(ptat["l"]) * 1e6)
    except (TypeError, KeyError, ValueError):
        raise RetabError(f"{path}: the bench has no Xptat rppd card with w and l") from None


@dataclasses.dataclass(frozen=True)
class Conditions:
    bench: Bench
    tau_window_us: tuple
    synapse_drain_share: float
    pulse_s: float


def conditions(bench_path=BENCH, spec_path=spec.SPEC):
    """The presyn bench's deck and the conditions that spec/driver.yaml gives for it."""
    found = spec.load(spec_path)["benches"].get("presyn")
    try:
        window = tuple(float(value) for value in found["tau_window_us"])
        drain = float(found["synapse"]["drain_share_of_vdd"])
        pulse = min(found["pulse_widths_ns"]) * 1e-9
    except (TypeError, KeyError, ValueError):
        raise RetabError(f"{spec_path}: benches.presyn needs tau_window_us, synapse.drain_share_of_vdd and "
                         f"pulse_widths_ns") from None
    if len(window) != 2 or not 0 <= window[0] < window[1]:
        raise RetabError(f"{spec_path}: benches.presyn.tau_window_us must be two times in increasing order")
    if not 0 < drain < 1:
        raise RetabError(f"{spec_path}: benches.presyn.synapse.drain_share_of_vdd must lie between 0 and 1")
    return Conditions(bench(bench_path), window, drain, pulse)


@dataclasses.dataclass(frozen=True)
class Resistor:
    sheet: float
    tc1: float
    tc2: float
    width_offset: float

    def value(self, w, l, temperature):
        """Ohms of an rppd of drawn w and l in um, body only; its two end contacts add some 140 ohm."""
        delta = temperature - 27
        return self.sheet * l / (w + self.width_offset) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def rppd(case, kit=KIT):
    """The rppd sheet resistance at res_typ, bcs or wcs and its temperature coefficients, from the kit's model files."""
    models = kit_folder(kit) / "libs.tech" / "ngspice" / "models"
    corners, cards = models / "cornerRES.lib", models / "resistors_mod.lib"
    try:
        corner_text, card_text = corners.read_text(), cards.read_text()
    except OSError as error:
        raise RetabError(f"{error.filename}: cannot read the kit's resistor models ({error.strerror})") from None
    block = re.search(rf"(?ms)^\.LIB res_{re.escape(case)}\s*$(.*?)^\.ENDL", corner_text)
    sheet = block and re.search(rf"(?m)^\s*\.param\s+rsh_rppd\s*=\s*({ngspice.NUMBER})\s*$", block[1])
    if not sheet:
        raise RetabError(f"{corners}: no rsh_rppd in a section res_{case}")
    model = re.search(r"(?ms)^\.model res_rppd r3_cmc\s*$(.*?)^(?!\+)", card_text)
    subcircuit = re.search(r"(?ms)^\.subckt rppd .*?^\.ends", card_text)
    found = {}
    for name, where, pattern in (("tc1", model, r"tc1"), ("tc2", model, r"tc2"), ("xw", model, r"xw"),
                                 ("weff", subcircuit, r"weff\s*=\s*w\s*\+")):
        match = where and re.search(rf"(?m)^\+\s*{pattern}\s*=?\s*({ngspice.NUMBER})\s*$", where[0])
        if not match:
            raise RetabError(f"{cards}: the rppd card has no {name} that can be read")
        found[name] = float(match[1])

    # The subcircuit widens the drawn width by 6 nm and the r3_cmc card, through xw in um, by another 6 nm.
    return Resistor(float(sheet[1]), found["tc1"], found["tc2"], found["weff"] * 1e6 + found["xw"])


def hand(sizes, tableset, corner, conditions, tau_cl=0.0, kit=KIT):
    """Hand estimates of the presynapse at one corner of spec/driver.yaml, in the units of QUANTITIES."""
    process, temperature = corner["process"], corner["temp"]
    nmos, pmos = tableset.table("nmos", process, temperature), tableset.table("pmos", process, temperature)
    bench_values = conditions.bench.values | {"vdd": corner["vdd"]}
    vdd = bench_values["vdd"]
    window = conditions.tau_window_us
    middle = 0.5 * (window[0] + window[1]) * 1e-6
    synapse_vsd = vdd * (1 - conditions.synapse_drain_share)
    synapse, mirror, leak_unit = sizes["synapse_input"] | {"units": 1}, sizes["mirror"], sizes["leak_unit"]

    # charge and leak currents
    charge_current = sizes["sink_units"] * bench_values["iref"]
    resistor = rppd(corner.get("res", "typ"), kit)
    ptat = bench_values["ptat_volts"] * (temperature + 273.15) / 300.15 / resistor.value(
        conditions.bench.ptat_w, conditions.bench.ptat_l, temperature)
    reference_units, leak_units = sizes["leak_reference"]["units"], sizes["leak"]["units"]
    reference_current = bench_values["ptat_share"] * ptat / reference_units
    reference_vsg = diode(pmos, leak_unit, reference_current)

    # M_mir carries I_charge less I_leak, which the hold gate passes into D while the pulse is high.
    leak = reference_current * leak_units
    vsyn_mid = vdd - 0.6
    capacitance = 350e-15
    tau = 1e-6
    for _ in range(6):
        mirror_current = (charge_current - leak) / mirror["units"]
        vsg = diode(pmos, mirror, mirror_current)
        peak = mirror_current * gds_factor(pmos, synapse, vsg, vsg, synapse_vsd)
        leak = reference_current * leak_units * gds_factor(pmos, leak_unit, reference_vsg, reference_vsg, vdd - vsyn_mid)
        vsyn_edge = vdd - vsg
        vsyn_mid = vsyn_edge + leak * middle / capacitance

        # C_vsyn once the hold gate is open, at VSYN in the middle of the tau window
        terms = {"hold_capacitor": cmim(tableset, sizes["hold_capacitor"], corner.get("cap", "typ")),
                 "buffer_input": _follower_gate(nmos, sizes["buffer_input"], vsyn_mid, bench_values),
                 "leak_drains": leak_units * per_width(pmos, "cdd", leak_unit, reference_vsg, vdd - vsyn_mid),
                 "hold_gate": per_width(pmos, "cdd", sizes["hold"], 0.0, vdd - vsyn_mid) * sizes["hold"]["units"],
                 "hold_dummy": _shorted(pmos, sizes["hold_dummy"], vsyn_mid, vdd - vsyn_mid),
                 "wiring": sizes["wiring"]["VSYN"] * 1e-15}
        capacitance = sum(terms.values())

        # n*U_T of the replica at the current in the middle of the tau window
        decay_current = peak * math.exp(-middle / tau)
        decay_vsg = gate_voltage(pmos, synapse, decay_current, synapse_vsd)
        nut = 1 / gm_id(pmos, synapse, decay_vsg, synapse_vsd)
        tau = nut * capacitance / leak
    found = {"c_vsyn_ff": capacitance * 1e15, "nut_mv": nut * 1e3, "charge_current_na": charge_current * 1e9,
              "peak_na": peak * 1e9, "ptat_na": ptat * 1e9, "leak_na": leak * 1e9, "tau_us": tau * 1e6,
              "charge_fc": peak * tau * 1e15, "vq_mv": nut * peak / leak * 1e3}

    # settling from idle
    cap = cmim(tableset, sizes["boost_capacitor"], corner.get("cap", "typ"))
    found |= _settling(sizes, nmos, pmos, capacitance, cap, vsg, mirror_current, leak, charge_current, vdd, conditions.pulse_s)

    # follower lag
    lag = math.exp(tau_cl * leak / (capacitance * nut))
    found |= {"lag": lag, "charge_lag_fc": found["charge_fc"] * lag}
    return found, {name: value * 1e15 for name, value in terms.items()}


def _follower_gate(nmos, size, vsyn, bench_values):
    """Capacitance at the gate of the bench's buffer device, whose source follows on an ideal tail."""
    drain = bench_values["vdd"] - bench_values["fold_drop"]
    vgs = 0.6
    for _ in range(8):
        source = vsyn - vgs
        vgs = gate_voltage(nmos, size, bench_values["buffer_tail"], drain - source, source)
    source = vsyn - vgs
    point = (vgs, drain - source, source)
    gm, gmb, gds = (per_width(nmos, name, size, *point) for name in ("gm", "gmb", "gds"))
    follows = gm / (gm + gmb + gds)
    return sum(per_width(nmos, name, size, *point) for name in ("cgd", "cgb")) + per_width(nmos, "cgs", size, *point) * (1 - follows)


def _shorted(pmos, size, vsg, vbs):
    """A dummy with its drain and source on the node and its gate at a fixed voltage: both overlaps and junctions."""
    point = (vsg, 0.05, vbs)
    each = per_width(pmos, "cgs", size, *point) + per_width(pmos, "cgd", size, *point) + 2 * per_width(pmos, "cjd", size, *point)
    return each * size["units"]


def _settling(sizes, nmos, pmos, vsyn_capacitance, boost_capacitor, vsg, mirror_current, leak, charge_current, vdd, pulse):
    """Slew from VDD with the boost and the sink, then the relaxation of the diode, in closed form for weak inversion.

    x is the excess of the source-gate voltage of M_mir over its settled value in units of its n*U_T. While a pull
    I_pull acts on the node, dx/dt = (I_pull/I_set - e^x) / t0, with t0 = C * n*U_T / I_set, which is solved for
    e^-x during the boost and for e^x during the sink alone.
    """
    mirror = sizes["mirror"]
    d_node = (mirror["units"] * (per_width(pmos, "cgg", mirror, vsg, vsg) + per_width(pmos, "cdd", mirror, vsg, vsg)
                                 - 2 * per_width(pmos, "cgd", mirror, vsg, vsg))
              + sizes["steer"]["units"] * per_width(nmos, "cdd", sizes["steer"], 0.0, vdd - vsg)
              + sizes["boost"]["units"] * per_width(nmos, "cdd", sizes["boost"], 0.0, vdd - vsg)
              + _shorted(pmos, sizes["hold_dummy"], 0.0, 0.0)
              + sizes["wiring"]["D"] * 1e-15)
    capacitance = vsyn_capacitance + d_node
    nut = 1 / gm_id(pmos, mirror, vsg, vsg)
    settled = mirror_current * mirror["units"]
    t0 = capacitance * nut / settled

    length = common.starved_delay(nmos, pmos, sizes, boost_capacitor, vdd)
    boost = sizes["boost"]["units"] * current(nmos, sizes["boost"], vdd, vdd - vsg / 2)
    pull = boost + charge_current - leak

    # slew, then the boost's undershoot or the sink's slow end
    near = SETTLED_MV * 1e-3 / nut
    reach = capacitance * vsg / pull
    if reach < length:
        ratio = pull / settled
        undershoot = -math.log(1 / ratio + (1 - 1 / ratio) * math.exp(-ratio * (length - reach) / t0))
        slew = capacitance * (vsg - SETTLED_MV * 1e-3) / pull
        end = -math.log(1 - (1 - math.exp(-undershoot)) * math.exp(-(pulse - length) / t0))
        change = math.exp(end) - 1
    else:
        short = (vsg - pull * length / capacitance) / nut
        undershoot = 0.0
        slew = length + t0 * math.log(math.expm1(short) / math.expm1(near)) if short > near else capacitance * (vsg - SETTLED_MV * 1e-3) / pull
        change = 1 / (1 + math.expm1(short) * math.exp(-(pulse - length) / t0)) - 1
    return {"boost_ns": length * 1e9, "slew_ns": slew * 1e9, "mirror_ns": t0 * 1e9, "undershoot_mv": undershoot * nut * 1e3,
            "change_first_pct": abs(change) * 100}


def probes(sizes):
    """Vectors of the written netlist that the estimate deck measures, by the instance names of the template."""
    leak = [name for name in sizes["leak_row"] if not name.startswith("leak_reference")]
    return {"leak": " + ".join(f"@n.xdut.x{name}.nsg13_hv_{sizes['leak']['model']}[ids]" for name in leak),
            "sink": f"@n.xdut.xsink_cascode.nsg13_hv_{sizes['sink_cascode']['model']}[ids]",
            "boost": "v(xdut.boost)"}


MEASURES = """\
  if index = 0
    let estimate_leak_current = {leak}
    meas tran measured_leak avg estimate_leak_current from=$&early_from to=$&late_to
    meas tran measured_ptat avg i(Vptat) from=$&early_from to=$&late_to
    meas tran measured_vsyn_early avg v(VSYN) from=$&early_from to=$&early_to
    meas tran measured_vsyn_late avg v(VSYN) from=$&late_from to=$&late_to
    let estimate_edge_at = fall2 + {edge}e-9
    meas tran measured_current_edge find i(Vsynapse) at=$&estimate_edge_at
    let estimate_sink_current = {sink}
    meas tran measured_sink find estimate_sink_current at=$&before
    meas tran measured_boost_on when {boost}={half} rise=1
    meas tran measured_boost_off when {boost}={half} fall=1
    set estimate_leak = $&measured_leak
    set estimate_ptat = $&measured_ptat
    set estimate_vsyn_early = $&measured_vsyn_early
    set estimate_vsyn_late = $&measured_vsyn_late
    set estimate_current_edge = $&measured_current_edge
    set estimate_idle = $&idle
    set estimate_sink = $&measured_sink
    set estimate_boost_on = $&measured_boost_on
    set estimate_boost_off = $&measured_boost_off
  else
    meas tran measured_vsyn_least min v(VSYN) from=$&first to=$&fall1
    let estimate_near = vsyn_first_end + {settled}e-3
    meas tran measured_reach when v(VSYN)=$&estimate_near fall=1
    set estimate_vsyn_least = $&measured_vsyn_least
    set estimate_settled = $&vsyn_first_end
    set estimate_reach = $&measured_reach
  end
"""
PRINTED = ("estimate_leak", "estimate_ptat", "estimate_vsyn_early", "estimate_vsyn_late", "estimate_current_edge",
           "estimate_idle", "estimate_sink", "estimate_boost_on", "estimate_boost_off", "estimate_vsyn_least",
           "estimate_settled", "estimate_reach")


def deck(bench_found, written, corner, sizes, measured=None):
    """The presyn bench at one corner on the written netlist, with the wiring allowances and the estimate's measures
    of the vectors measured, which are those of probes() unless given."""
    measured = measured or probes(sizes)
    path, text = bench_found.path, bench_found.text
    text = common.replace_once(text, r"^\.include \.\./views/retab_presyn\.spice$", f".include {written}", path, "the include of the view")
    text = common.supply(text, path, corner)
    libraries = (f".lib cornerMOShv.lib mos_{corner['process']}\n.lib cornerCAP.lib cap_{corner.get('cap', 'typ')}\n"
                 f".lib cornerRES.lib res_{corner.get('res', 'typ')}\n.temp {corner['temp']}")
    text = common.replace_once(text, r"^\.lib cornerCAP\.lib cap_\w+\n", "", path, "the cmim corner")
    text = common.replace_once(text, r"^\.lib cornerRES\.lib res_\w+\n", "", path, "the resistor corner")
    text = common.replace_once(text, r"^\.lib cornerMOShv\.lib mos_\w+$", libraries, path, "the MOS corner")
    wiring = "".join(f"Cwiring_{net} {net} VDD {value}f\n" for net, value in sizes["wiring"].items())
    text = common.replace_once(text, r"^\.control$", f"{wiring}.control", path, "the control block")

    # The save follows the reset, because a reset reloads the circuit and drops the saves of device parameters.
    saves = " ".join(measured.values()).replace(" + ", " ")
    text = common.replace_once(text, r"^  reset$", f"  reset\n  save all {saves}", path, "the reset before each run")
    measures = MEASURES.format(**measured, edge=EDGE_NS, settled=SETTLED_MV, half=corner["vdd"] / 2)
    text = common.replace_once(text, r"^  if index = 0$", measures + "  if index = 0", path, "the branch on the first width")
    prints = "".join(f"let {name} = ${name}\n" for name in PRINTED) + f"print {' '.join(PRINTED)}\n"
    return common.replace_once(text, r"^\.endc$", prints + ".endc", path, "the end of the control block")


def simulated(figures, conditions, log):
    """The simulated counterpart of each hand estimate, from the figures that one run of the deck printed."""
    get = {name: ngspice.once(figures, name, log) for name in (*PRINTED, "tau_us", "charge_fc", "change_first")}
    window = (conditions.tau_window_us[1] - conditions.tau_window_us[0]) * 1e-6
    rise = get["estimate_vsyn_late"] - get["estimate_vsyn_early"]
    tau = get["tau_us"] * 1e-6
    if not rise > 0 or not tau > 0 or not get["estimate_leak"] > 0:
        raise RetabError(f"{log}: VSYN does not rise over the tau window, or tau or the leak current is not positive")
    nut = rise * tau / window
    peak = (get["estimate_current_edge"] - get["estimate_idle"]) * math.exp(EDGE_NS * 1e-9 / tau)
    first = conditions.bench.values["first"]
    return {"c_vsyn_ff": get["estimate_leak"] * window / rise * 1e15, "nut_mv": nut * 1e3,
            "charge_current_na": get["estimate_sink"] * 1e9, "peak_na": peak * 1e9, "ptat_na": get["estimate_ptat"] * 1e9,
            "leak_na": get["estimate_leak"] * 1e9, "tau_us": get["tau_us"], "charge_fc": get["charge_fc"],
            "vq_mv": nut * peak / get["estimate_leak"] * 1e3,
            "boost_ns": (get["estimate_boost_off"] - get["estimate_boost_on"]) * 1e9,
            "slew_ns": (get["estimate_reach"] - first) * 1e9,
            "undershoot_mv": max(get["estimate_settled"] - get["estimate_vsyn_least"], 0.0) * 1e3,
            "change_first_pct": get["change_first"]}


def spread(values):
    """Largest over smallest of {corner: value}, with the corners of each."""
    if not values:
        raise RetabError("a spread needs at least one corner")
    largest = max(values, key=values.get)
    smallest = min(values, key=values.get)
    if not values[smallest] > 0:
        raise RetabError(f"the smallest value, at {smallest}, is not positive")
    return {"ratio": values[largest] / values[smallest], "largest": largest, "smallest": smallest}


def follower(sizes, tableset, corners, tau_cl=None, loop_path=buffer.LOOP_BENCH):
    """tau_cl in s at each corner, with the words that name where it comes from: the value given for every corner, or
    else the buffer model's at quiescent bias into the track at each corner."""
    if tau_cl is not None:
        return {corner["name"]: tau_cl for corner in corners}, "given"
    loop_values = buffer.bench(loop_path, buffer.LOOP_PARAMETERS).values
    return ({corner["name"]: buffer.tau_cl(sizes, tableset, corner, loop_values) for corner in corners},
            "from the buffer model at quiescent bias into the track")


def _run_corner(corner, text, folder, kit, line, record, conditions):
    def work():
        figures = ngspice.run(text, folder, "bench", kit)
        found = simulated(figures, conditions, folder / "bench.log")
        return found, {"figures": figures, "simulated": found}

    return common.recorded(record, line | {"corner": corner["name"], "folder": str(folder)}, work)


def run(sizing_path=sizing.SIZING, table_folder=tables.TABLES, out=OUT, record=RECORD, workers=None, tau_cl=0.0,
        kit=KIT, spec_path=spec.SPEC, bench_path=BENCH, stream=None, corners=None, configuration=None):
    """Hand estimates at the named corners of the specification, or of a signoff configuration when one is given, every
    one unless named, each beside a fresh run of the bench on the written netlist. The follower lag takes tau_cl in s
    at every corner, or the buffer model's at each corner when tau_cl is None."""
    sizing_path, out, record = Path(sizing_path), Path(out), Path(record)
    sizes = sizing.load(sizing_path)
    corners = spec.corners(corners, spec_path, configuration)
    found_conditions = conditions(bench_path, spec_path)
    tableset = tables.TableSet(Path(table_folder), kit)
    workers = worker_count(workers)

    # every hand estimate first, so that a bad table fails before any run
    lags, origin = follower(sizes, tableset, corners, tau_cl)
    estimates, terms = {}, {}
    for corner in corners:
        estimates[corner["name"]], terms[corner["name"]] = hand(sizes, tableset, corner, found_conditions,
                                                                lags[corner["name"]], kit)

    written, digest = common.write_netlist("retab_presyn", sizes, sizing_path, out)
    entry = common.entry("retab estimate presyn", written, digest, sizing_path, sizes, tableset, table_folder,
                         bench_path, kit) | {"tau_cl_origin": origin}
    jobs = [(_run_corner, (corner, deck(found_conditions.bench, written, corner, sizes), out / corner["name"], kit,
                           entry | {"hand": estimates[corner["name"]], "c_vsyn_terms_ff": terms[corner["name"]],
                                    "tau_cl_ns": lags[corner["name"]] * 1e9}, record, found_conditions))
            for corner in corners]
    sim = dict(zip((corner["name"] for corner in corners),
                   run_all(jobs, workers, f"retab estimate presyn ({workers} workers)", stream)))
    names = [corner["name"] for corner in corners]
    return {"corners": names, "hand": estimates, "simulated": {name: sim[name] for name in names}, "terms": terms,
            "netlist_sha256": digest, "sizing": str(relative(sizing_path)),
            "tau_cl_ns": {name: lags[name] * 1e9 for name in names}, "tau_cl_origin": origin, "record": str(record),
            "time": entry["time"], "ngspice": entry["ngspice"], "tables_grid": entry["tables"]["grid"],
            "spread": {"hand": spread({name: estimates[name]["charge_fc"] for name in names}),
                       "simulated": spread({name: sim[name]["charge_fc"] for name in names}),
                       "hand_with_lag": spread({name: estimates[name]["charge_lag_fc"] for name in names})}}


def centre(found):
    """Geometric mean of the largest and the smallest charge with the lag, against the centre of the window."""
    values = [found["hand"][name]["charge_lag_fc"] for name in found["corners"]]
    middle = math.sqrt(max(values) * min(values))
    return middle, middle / CENTRE_FC


def text(found):
    lines = []
    for name in found["corners"]:
        lines += common.corner_lines(found, name, QUANTITIES, "quantity", 22, 4)
    for kind in ("hand", "simulated", "hand_with_lag"):
        picked = found["spread"][kind]
        lines.append(f"spread of Q, {kind.replace('_', ' ')}: {picked['ratio']:.3f}, {picked['largest']} over {picked['smallest']}")
    lines.append(f"tau_cl {found['tau_cl_origin']}: "
                 + ", ".join(f"{name} {found['tau_cl_ns'][name]:.4g} ns" for name in found["corners"]))
    middle, ratio = centre(found)
    lines.append(f"centre of Q with lag: {middle:.1f} fC, {ratio:.3f} of {CENTRE_FC:g} fC")
    lines.append(f"netlist sha256 {found['netlist_sha256'][:12]}, record {found['record']}")
    return "\n".join(lines) + "\n"


def rst(found, command="retab estimate presyn", keys=None, commit=None):
    """The hand estimates beside the simulated values at each corner, for doc/models.rst, naming the run. With keys,
    only those quantities are compared, and the terms of C_vsyn, the spread and the centre are left out."""
    out = common.source(found, command, "estimate", " with the wiring allowances of that file",
                        f", with the follower's tau_cl {found['tau_cl_origin']} at each corner", commit)
    title = "Follower time constant tau_cl (ns)"
    out += [title, "~" * len(title), ""]
    lines = [(name, common.cell(found["tau_cl_ns"][name])) for name in found["corners"]]
    out += results.list_table(("Corner", "tau_cl"), lines)
    out += common.comparison(found, [quantity for quantity in QUANTITIES if keys is None or quantity[0] in keys])
    if keys is not None:
        return "\n".join(out).rstrip("\n") + "\n"
    names = list(found["terms"][found["corners"][0]])
    lines = [(name, *(f"{found['terms'][name][term]:.2f}" for term in names)) for name in found["corners"]]
    out += ["Terms of C_vsyn (fF)", "~" * 20, ""] + results.list_table(("Corner", *(term.replace("_", " ") for term in names)), lines)
    out += ["Spread and centre", "~" * 17, ""]
    lines = []
    for kind, label in (("hand", "hand"), ("simulated", "simulated"), ("hand_with_lag", "hand, with the lag")):
        picked = found["spread"][kind]
        lines.append((f"spread of Q, {label}", f"{picked['ratio']:.3f}", picked["largest"], picked["smallest"]))
    out += results.list_table(("Figure", "Value", "Largest at", "Smallest at"), lines)
    middle, ratio = centre(found)
    out += [f"The centre of the charge with the lag, the geometric mean of its largest and smallest value over the "
            f"corners, is {middle:.1f} fC, {ratio:.3f} times the {CENTRE_FC:g} fC of the window's centre.", ""]
    return "\n".join(out).rstrip("\n") + "\n"
