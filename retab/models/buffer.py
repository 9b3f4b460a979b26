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
# The lowest drain voltage of the tables. A drain that sits nearer its rail, such as LIMIT, which limit_sink pulls to
# within a few mV of VSS, or a parked boost sink, is taken there.
LOWEST_DRAIN = 0.05
LOOP_BENCH = ROOT / "benches" / "buffer_loop.sp"
STEP_BENCH = ROOT / "benches" / "step.sp"
LOOP_PARAMETERS = ("vdd", "iptat", "ipeak", "light", "track")
STEP_PARAMETERS = ("vdd", "iptat", "drop", "light")
UNITY_SEARCH_HZ = (1e2, 1e10)
# the band of row buffer_settling, within which the step bench's settle_ns ends
SETTLED_MV = 0.5
# the model must agree with the loop bench within these (issue 25, Model)
MARGIN_DEGREES = 10.0
UNITY_FACTOR = 1.5
# the cases of the two stability rows, each with its load and setting, as the loop bench names them
CASES = {"light": "0.1 pF, IN high", "full": "track, IN low"}
LOOP_QUANTITIES = (
    ("phase_margin_light_deg", "phase margin, 0.1 pF, IN high", "deg"),
    ("unity_gain_light_mhz", "unity gain, 0.1 pF, IN high", "MHz"),
    ("phase_margin_full_deg", "phase margin, track, IN low", "deg"),
    ("unity_gain_full_mhz", "unity gain, track, IN low", "MHz"),
    ("tau_cl_ns", "tau_cl, track, IN low", "ns"),
    ("slew_ns", "step, slew to 10% of the drop", "ns"),
    ("time_constant_ns", "step, time constant", "ns"),
    ("settle_ns", f"step, settled to {SETTLED_MV:g} mV", "ns"),
)
LOOP_FIGURES = ("phase_margin_light_deg", "unity_gain_light_mhz", "phase_margin_full_deg", "unity_gain_full_mhz")
STEP_FIGURES = ("slew_ns", "time_constant_ns", "settle_ns")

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


def bench(path=BENCH, parameters=BENCH_PARAMETERS):
    """The conditions of a bench that the model needs, those of the noise bench unless named, read from the deck that
    is simulated."""
    return Bench(Path(path), *common.read_bench(path, parameters))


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


def operating_point(sizes, tableset, corner, bench_values, boosted=False):
    """Hand operating point of the buffer in unity gain with VSYN the given distance below VDD, with IN low or, when
    boosted, high.

    Each current comes from its mirror ratio at the table current of its own drain voltage, each node from the gate
    voltages of the devices that set it, and the output current from the two translinear loops of the class-AB
    control, which share the branch current between the class-AB devices. While BOOST is high, the boost device beside
    each fold source and beside the source of the NMOS class-AB stack adds the table current of its own size at the
    same gate and drain voltages, and each fold sink shares its current with its boost sink at one gate voltage. The
    points of those sources and sinks are of the plain devices alone.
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

    def beside(size, drain):
        """The current of the boost device of size beside a PMOS source with its drain at drain, zero unless boosted."""
        return source(size, drain)["id"] if boosted else 0.0

    def gates(name, source_size, n_rail, n_stacked, p_rail, p_stacked, n_start, p_start, boost_size=None):
        """The gate of two NMOS diodes fed from a PMOS source and the boost device beside it, if any, that of the
        lower one, and that of two PMOS diodes on a sink that mirrors the lower NMOS diode."""
        upper = n_start
        for _ in range(4):
            point[f"{name}_n_source"] = source(source_size, upper)
            flow = point[f"{name}_n_source"]["id"] + (beside(boost_size, upper) if boost_size else 0.0)
            lower, upper = stack(n_rail, n_stacked, flow)
        level = p_start
        for _ in range(4):
            point[f"{name}_p_sink"] = devices.point(n_rail, lower, level)
            level = vdd - stack(p_rail, p_stacked, point[f"{name}_p_sink"]["id"])[1]
        return upper, lower, level, flow

    # cascode gates, and the class-AB gate stacks, each a class-AB replica over an output replica
    high, _, level, _ = gates("cascode", s["cascode_source"], s["cascode_n_stack"], s["cascode_n_stack"],
                              s["cascode_p_upper"], s["cascode_p_lower"], 1.0, vdd - 1.3)
    node["CASCODE_N"], node["CASCODE_P"] = high, level
    gate_n, class_low, gate_p, class_stack = gates("class", s["class_source"], s["output_n_replica"],
                                                   s["class_n_stack"], s["output_p_replica"], s["class_p_stack"], 1.4,
                                                   vdd - 1.8, s["boost_class_source"])
    node["CLASS_N"], node["CLASS_N_LOW"], node["CLASS_P"] = gate_n, class_low, gate_p

    # the current switch's gate stack, a copy of the NMOS class-AB stack that the boost leaves alone
    switch_gate = 1.4
    for _ in range(4):
        switch_stack = source(s["class_source"], switch_gate)["id"]
        switch_gate = stack(s["output_n_replica"], s["class_n_stack"], switch_stack)[1]
    node["SWITCH_GATE"] = switch_gate

    # tail through the current switch into the NMOS tail mirror
    tail_p = switch_gate + 1.0
    for _ in range(6):
        point["tail_p"] = source(s["tail_p"], tail_p)
        tail = point["tail_p"]["id"]
        switch = devices.diode(s["tail_n"], tail)
        tail_p = switch_gate + devices.gate(s["current_switch"], tail, max(tail_p - switch, 0.05), vdd - tail_p)
    node["TAIL_P"] = tail_p
    point["tail_n"] = devices.point(s["tail_n"], switch, switch)
    each = tail / 2

    # The gates of the output devices can leave the cascodes of the output branch less drain voltage than the 0.3 V
    # taken at first, so the summing stage is solved again at the drain voltages that those gates give them.
    drop_p = drop_n = 0.3
    for _ in range(3):
        # input NMOS at half the tail, its source following VSYN, and the fold source and cascode above it
        upper, vgs = vdd - 0.5, 0.9
        for _ in range(6):
            vgs = devices.gate(s["input_nmos"], each, upper - (vsyn - vgs), vsyn - vgs)
            point["fold_source_output"] = source(s["fold_source"], upper)
            fold = point["fold_source_output"]["id"] + beside(s["boost_source"], upper)
            branch = fold - each
            upper = level + devices.gate(s["cascode_p"], branch, drop_p, vdd - upper)
        node["TAIL_N"], node["UPPER_OUTPUT"] = vsyn - vgs, upper
        point["input_n_signal"] = devices.point(s["input_nmos"], vgs, upper - node["TAIL_N"], node["TAIL_N"])

        # fold sink at the branch current, below the NMOS cascode
        lower = 0.4
        for _ in range(6):
            lower = high - devices.gate(s["cascode_n"], branch, drop_n, lower)
        node["LOWER_OUTPUT"] = lower
        if boosted:
            share = common.solve(lambda at: devices.current(s["fold_sink"], at, lower)
                                 + devices.current(s["boost_sink"], at, lower) - branch, 0.2, vdd / 2, True)
        else:
            share = devices.gate(s["fold_sink"], branch, lower)
        point["fold_sink_output"] = devices.point(s["fold_sink"], share, lower)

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
        drop_p, drop_n = max(upper - gate_pmos, LOWEST_DRAIN), max(gate_nmos - lower, LOWEST_DRAIN)
    node["GATE_N"], node["GATE_P"] = gate_nmos, gate_pmos
    across = gate_pmos - gate_nmos
    point["class_n"] = devices.point(s["class_n"], gate_n - gate_nmos, across, gate_nmos)
    point["class_p"] = devices.point(s["class_p"], gate_pmos - gate_p, across, vdd - gate_pmos)
    point["output_n"] = devices.point(s["output_n"], gate_nmos, vsyn)
    point["output_p"] = devices.point(s["output_p"], vdd - gate_pmos, vdd - vsyn)
    point["cascode_p_output"] = devices.point(s["cascode_p"], upper - level, drop_p, vdd - upper)
    point["cascode_n_output"] = devices.point(s["cascode_n"], high - lower, drop_n, lower)

    # limit_sense, a replica of output_p, into limit_sink, which holds LIMIT near VSS
    def sense(limit):
        return devices.current(s["output_p_replica"], vdd - gate_pmos, vdd - limit)

    def excess(limit):
        return devices.current(s["limit_sink"], class_low, limit) - sense(limit)

    limit = node["LIMIT"] = common.solve(excess, LOWEST_DRAIN, vdd / 2, True)
    limit_current = sense(limit)

    # supply current: the bias, the five bias branches, the tail, both fold sources, the output and limit_sense
    supply = (bias + point["cascode_n_source"]["id"] + point["cascode_p_sink"]["id"] + switch_stack + class_stack
              + point["class_p_sink"]["id"] + tail + 2 * fold + quiescent + limit_current)
    return {"node": node, "point": point, "bias": bias, "supply": supply, "quiescent": quiescent, "branch": branch,
            "tail": tail, "limit": limit_current, "vsyn": vsyn}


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


def _comparable(hand, simulated):
    if not hand > 0 or not simulated > 0 or not math.isfinite(hand) or not math.isfinite(simulated):
        raise RetabError(f"a hand value of {hand!r} and a simulated value of {simulated!r} cannot be compared")


def agreement(hand, simulated, factor=NOISE_FACTOR):
    """Simulated over hand, and whether they agree within factor either way. A value that is not positive never agrees."""
    _comparable(hand, simulated)
    ratio = simulated / hand
    return ratio, 1 / factor <= ratio <= factor


def loop_agreement(hand, simulated):
    """Of a hand and a simulated (phase margin, unity-gain frequency): the simulated margin less the hand one in
    degrees and whether it is within MARGIN_DEGREES, and the simulated frequency over the hand one and whether it is
    within UNITY_FACTOR either way. A margin or frequency that is not positive cannot be compared."""
    if len(hand) != 2 or len(simulated) != 2:
        raise RetabError(f"{hand!r} and {simulated!r} are not each a phase margin and a unity-gain frequency")
    for pair in zip(hand, simulated):
        _comparable(*pair)
    difference = simulated[0] - hand[0]
    return (difference, abs(difference) <= MARGIN_DEGREES, *agreement(hand[1], simulated[1], UNITY_FACTOR))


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


def loop_gain(gm, compensation, zero, mirror, output, frequency, lead=math.inf, cascode=math.inf):
    """Magnitude and phase in degrees of T(j 2 pi f) = gm (1 - s/zero) (1 + M(s)) / 2 / (s Cc) / (1 + s/output)
    (1 + s/lead) / (1 + s/cascode), with M(s) = 1 / (1 + s/mirror), for poles and zeros in rad/s. A pole or zero at
    infinity drops out.

    The phase is the sum of the phases of the factors, each within 90 degrees, so that it does not wrap."""
    omega = 2 * math.pi * frequency
    x, y, u, v, c = omega / zero, omega / output, omega / mirror, omega / lead, omega / cascode
    magnitude = (gm / (omega * compensation) * math.hypot(1, x) / math.hypot(1, y)
                 * math.hypot(2, u) / (2 * math.hypot(1, u)) * math.hypot(1, v) / math.hypot(1, c))
    phase = -90 - math.degrees(math.atan(x) + math.atan(y) + math.atan(u) - math.atan(u / 2) - math.atan(v)
                               + math.atan(c))
    return magnitude, phase


def unity_gain(gm, compensation, zero, mirror, output, lead=math.inf, cascode=math.inf):
    """Unity-gain frequency in Hz and phase margin in degrees of loop_gain(), by bisection on the logarithm of f."""
    def excess(frequency):
        return loop_gain(gm, compensation, zero, mirror, output, frequency, lead, cascode)[0] - 1

    low, high = UNITY_SEARCH_HZ
    if not excess(low) > 0 > excess(high):
        raise RetabError(f"the loop gain does not fall through 1 between {low:g} Hz and {high:g} Hz")
    frequency = common.solve(excess, low, high, False, logarithmic=True)
    return frequency, 180 + loop_gain(gm, compensation, zero, mirror, output, frequency, lead, cascode)[1]


def loop_point(sizes, tableset, corner, loop_values, pulse):
    """The operating point at the loop bench's level VSYN = VDD - V_SG(I_peak), with V_SG that of M_in at I_peak, at
    quiescent bias or with the pulse-time setting, which boosts it."""
    devices = common.Devices(tableset, corner["process"], corner["temp"])
    below = devices.diode(sizes["synapse_input"], loop_values["ipeak"])
    return operating_point(sizes, tableset, corner, {"below": below, "iptat": loop_values["iptat"]}, boosted=pulse)


def loop(sizes, tableset, corner, loop_values, load, pulse):
    """The parts of the loop gain and its unity-gain frequency and phase margin at the loop bench's level, into a load
    in F, at quiescent bias or with the pulse-time setting.

    The gm1 of one NMOS input device at half the tail charges the Miller capacitance Cc of both sides, 2 (Cf + Cs) at
    quiescent bias and 2 Cf with the pulse-time setting. Half of the signal reaches the output through the fold-sink
    mirror, whose pole is the gm of its diode side, with the boost sink beside it while boosted, over the gates of
    both fold sinks and both boost sinks on MIRROR. The gate-drain overlap Cx of the input device, taken as half of
    its cgg - cgb, gives a right-half-plane zero at gm1 / Cx. The output pole is that of two-stage pole splitting,
    gm_out Cc / (Cg CL + Cc (Cg + CL)), with gm_out and Cg those of both output devices and CL the load with the FB
    gate and, with the pulse-time setting, the two switched capacitors parked at the rails. The Miller current of
    each side reaches its gate node through a cascode, which gives the left-half-plane zero gm_c / Cc of one side
    and the pole gm_c / Cs of the cascode's source node, Cs being the overlap of the input device and the cascode's
    own gate. Both are taken on the PMOS side, whose cascode carries the smaller gm. The resistance of the track,
    200 ohm on the loop bench, is neglected.
    """
    s = sizes["buffer"]
    devices = common.Devices(tableset, corner["process"], corner["temp"])
    found = loop_point(sizes, tableset, corner, loop_values, pulse)
    point = found["point"]
    case = corner.get("cap", "typ")
    fixed = common.cmim(tableset, s["compensation_capacitor"], case)
    switched = common.cmim(tableset, s["switched_capacitor"], case)
    compensation = 2 * fixed if pulse else 2 * (fixed + switched)

    # input device and its gate-drain overlap
    pair = point["input_n_signal"]
    gm = pair["gm"]
    overlap = (pair["cgg"] - devices.value("cgb", s["input_nmos"], pair["vgs"], pair["vds"], pair["vsb"])) / 2

    # fold-sink mirror, with the boost sinks on MIRROR, parked at VSS unless the pulse-time setting switches them in
    sink = point["fold_sink_output"]
    parked = sink["vds"] if pulse else LOWEST_DRAIN
    boost_sink = devices.point(s["boost_sink"], sink["vgs"], parked)
    mirror_gm = sink["gm"] + (boost_sink["gm"] if pulse else 0.0)
    mirror_capacitance = 2 * sink["cgg"] + 2 * boost_sink["cgg"]

    # output pole
    output_gm = point["output_n"]["gm"] + point["output_p"]["gm"]
    gates = point["output_n"]["cgg"] + point["output_p"]["cgg"]
    loaded = load + pair["cgg"] + (2 * switched if pulse else 0.0)
    output = output_gm * compensation / (gates * loaded + compensation * (gates + loaded))

    # cascode of the Miller current
    cascode = point["cascode_p_output"]
    cascode_node = overlap + cascode["cgg"]

    parts = {"gm": gm, "compensation": compensation, "zero": gm / overlap, "mirror": mirror_gm / mirror_capacitance,
             "output": output, "lead": cascode["gm"] / (compensation / 2), "cascode": cascode["gm"] / cascode_node}
    frequency, margin = unity_gain(**parts)
    return parts | {"unity_hz": frequency, "margin_deg": margin, "tail": found["tail"], "fixed": fixed,
                    "switched": switched}


def settling(sizes, tableset, corner, loop_values, step_values):
    """Phase margins, unity-gain frequencies and time constants of the two cases of the rows, and the settling of the
    step bench with the pulse-time setting, in the units of quantities().

    The step slews at the tail current into both fixed Miller capacitors until it is within 10% of the drop, and
    then settles with the time constant of the light case to within SETTLED_MV.
    """
    full = loop(sizes, tableset, corner, loop_values, loop_values["track"], pulse=False)
    light = loop(sizes, tableset, corner, loop_values, loop_values["light"], pulse=True)
    tau_cl, tau_pulse = (1 / (2 * math.pi * case["unity_hz"]) for case in (full, light))
    drop = step_values["drop"]
    slew = 0.9 * drop / (light["tail"] / (2 * light["fixed"]))
    settle = slew + tau_pulse * math.log(0.1 * drop / (SETTLED_MV * 1e-3))
    return {"phase_margin_light_deg": light["margin_deg"], "unity_gain_light_mhz": light["unity_hz"] * 1e-6,
            "phase_margin_full_deg": full["margin_deg"], "unity_gain_full_mhz": full["unity_hz"] * 1e-6,
            "tau_cl_ns": tau_cl * 1e9, "slew_ns": slew * 1e9, "time_constant_ns": tau_pulse * 1e9,
            "settle_ns": settle * 1e9}


def tau_cl(sizes, tableset, corner, loop_values):
    """Closed-loop time constant in s of the follower at quiescent bias into the full load, 1 / (2 pi f_unity)."""
    return 1 / (2 * math.pi * loop(sizes, tableset, corner, loop_values, loop_values["track"], pulse=False)["unity_hz"])


def hand(sizes, tableset, corner, bench_values, loop_values, step_values):
    """Every hand figure of the buffer at one corner, under the keys of quantities(), from the conditions of the noise,
    loop and step benches."""
    found = operating_point(sizes, tableset, corner, bench_values)
    boosted = operating_point(sizes, tableset, corner, bench_values, boosted=True)
    figures = {"static_ua": found["supply"] * 1e6, "boosted_ua": boosted["supply"] * 1e6,
               "quiescent_ua": found["quiescent"] * 1e6, "extension_ns": extension(sizes, tableset, corner, corner["vdd"])}
    figures |= {f"node_{name}": found["node"][name] for name in NODES}
    for name in DEVICES:
        figures[f"id_{name}"] = found["point"][name]["id"] * 1e9
        figures[f"gm_{name}"] = found["point"][name]["gm"] * 1e6
    terms = noise(found)
    figures |= {f"noise_{group}": terms[group] for group in (*NOISE_GROUPS, "flicker")}
    figures["noise_total"] = terms["total"]
    figures |= settling(sizes, tableset, corner, loop_values, step_values)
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
    return found + list(LOOP_QUANTITIES)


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


def simulated_settling(loop_text, step_text, loop_log, step_log):
    """The simulated counterpart of each figure of LOOP_QUANTITIES, from the output of the loop and step benches."""
    loop_figures = ngspice.figures(loop_text, loop_log)
    found = {name: ngspice.once(loop_figures, name, loop_log) for name in LOOP_FIGURES}
    step_figures = ngspice.figures(step_text, step_log)
    found |= {name: ngspice.once(step_figures, name, step_log) for name in STEP_FIGURES}
    if not found["unity_gain_full_mhz"] > 0:
        raise RetabError(f"{loop_log}: the unity-gain frequency with the track is not positive")
    found["tau_cl_ns"] = 1e3 / (2 * math.pi * found["unity_gain_full_mhz"])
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


def _run_settling(corner, decks, folder, kit, line, record):
    def work():
        texts = [ngspice.batch(text, folder / name, name, kit) for name, text in zip(("loop", "step"), decks)]
        found = simulated_settling(*texts, folder / "loop" / "loop.log", folder / "step" / "step.log")
        return found, {"simulated": found}

    return common.recorded(record, line | {"corner": corner["name"], "folder": str(folder)}, work)


def _run_sample(text, folder, kit, line, record, seed):
    def work():
        value = ngspice.once(ngspice.run(text, folder, "offset", kit), "offset_mv", folder / "offset.log")
        return value, {"offset_mv": value}

    return common.recorded(record, line | {"corner": OFFSET_CORNER, "seed": seed, "folder": str(folder)}, work)


def run(sizing_path=sizing.SIZING, table_folder=tables.TABLES, out=OUT, record=RECORD, workers=None, kit=KIT,
        spec_path=spec.SPEC, bench_path=BENCH, offset_path=ROOT / "benches" / "offset.sp",
        static_path=ROOT / "benches" / "static.sp", loop_path=LOOP_BENCH, step_path=STEP_BENCH, samples=OFFSET_SAMPLES,
        stream=None, corners=None, configuration=None, loop_corners=None):
    """Hand figures at the named corners of the specification, or of a signoff configuration when one is given, every
    one unless named, beside fresh runs of the noise, static and extension benches on the written netlist, and of the
    loop and step benches at those of loop_corners that are run, all of them unless named. The hand offset is given at
    tt_27, beside the sigma of fresh mismatch runs of the offset bench when tt_27 is among the corners."""
    sizing_path, out, record = Path(sizing_path), Path(out), Path(record)
    sizes = sizing.load(sizing_path)
    corners = spec.corners(corners, spec_path, configuration)
    bench_found = bench(bench_path)
    loop_found, step_found = bench(loop_path, LOOP_PARAMETERS), bench(step_path, STEP_PARAMETERS)
    conditions = (bench_found.values, loop_found.values, step_found.values)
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
        figures[corner["name"]], points[corner["name"]] = hand(sizes, tableset, corner, *conditions)
    if not sampled:
        points[OFFSET_CORNER] = hand(sizes, tableset, spec.corners([OFFSET_CORNER], spec_path)[0], *conditions)[1]
    offset_terms = offset(points[OFFSET_CORNER], sizes, constants)

    written, digest = common.write_netlist("retab_buffer", sizes, sizing_path, out)
    entry = common.entry("retab estimate buffer", written, digest, sizing_path, sizes["buffer"], tableset, table_folder,
                         bench_path, kit)
    jobs = [(_run_corner, (corner, (deck(bench_found, written, corner, sizes),
                                    static_deck(texts[static_path], static_path, written, corner),
                                    extension_deck(bench_found, written, corner)),
                           out / corner["name"], kit, entry | {"hand": figures[corner["name"]]}, record))
            for corner in corners]
    looped = [corner for corner in corners if loop_corners is None or corner["name"] in loop_corners]
    settling_line = entry | {"bench": str(loop_path), "step_bench": str(step_path)}
    for corner in looped:
        decks = tuple(_corner_deck(found.text, found.path, written, corner) for found in (loop_found, step_found))
        jobs.append((_run_settling, (corner, decks, out / corner["name"], kit,
                                     settling_line | {"hand": figures[corner["name"]]}, record)))
    if sampled:
        jobs += [(_run_sample, (offset_deck(texts[offset_path], offset_path, written, by_name[OFFSET_CORNER], seed),
                                out / "offset" / f"seed_{seed}", kit, entry | {"hand_offset_mv": offset_terms}, record,
                                seed)) for seed in range(1, samples + 1)]
    done = run_all(jobs, workers, f"retab estimate buffer ({workers} workers)", stream)
    names = [corner["name"] for corner in corners]
    simulated = dict(zip(names, done[:len(corners)]))
    for corner, found in zip(looped, done[len(corners):len(corners) + len(looped)]):
        simulated[corner["name"]] |= found
    offsets = done[len(corners) + len(looped):]
    return {"corners": names, "hand": figures, "simulated": simulated,
            "offset": {"hand": offset_terms, "samples": offsets, "sigma": statistics.stdev(offsets) if sampled else None,
                       "mean": statistics.fmean(offsets) if sampled else None, "corner": OFFSET_CORNER},
            "bounds": bounds(sizes, offset_terms), "netlist_sha256": digest, "sizing": str(relative(sizing_path)),
            "record": str(record), "time": entry["time"], "ngspice": entry["ngspice"], "tables_grid": entry["tables"]["grid"]}


def _loop_cases(found):
    """(corner, case, hand, simulated, agreement) of each case of CASES at the corners whose loop bench was run."""
    cases = []
    for name in found["corners"]:
        hand, simulated = found["hand"][name], found["simulated"][name]
        for case in CASES:
            keys = (f"phase_margin_{case}_deg", f"unity_gain_{case}_mhz")
            if all(key in simulated for key in keys):
                pair = tuple(hand[key] for key in keys), tuple(simulated[key] for key in keys)
                cases.append((name, case, *pair, loop_agreement(*pair)))
    return cases


def text(found):
    lines = []
    for name in found["corners"]:
        lines += common.corner_lines(found, name, quantities(), "figure", 34, 5)
        for key, label, unit in IDLE_LABELS:
            lines.append(f"  {label:34s} {unit:5s} {'-':>10s} {common.cell(found['simulated'][name][key]):>10s} {'-':>9s}")
    for name in found["corners"]:
        ratio, agrees = agreement(found["hand"][name]["noise_total"], found["simulated"][name]["noise_total"])
        lines.append(f"noise at {name}: {ratio:.3f} of the model, {'within' if agrees else 'outside'} {NOISE_FACTOR:g}")
    for name, case, hand, simulated, (difference, margin, ratio, unity) in _loop_cases(found):
        lines.append(f"loop at {name}, {CASES[case]}: phase margin {hand[0]:.1f} deg by hand and {simulated[0]:.1f} "
                     f"simulated, {'within' if margin else 'outside'} {MARGIN_DEGREES:g} deg; unity gain "
                     f"{hand[1]:.3f} MHz by hand and {simulated[1]:.3f} simulated, ratio {ratio:.3f}, "
                     f"{'within' if unity else 'outside'} {UNITY_FACTOR:g}")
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
    cases = _loop_cases(found)
    if keys is None and cases:
        title = "Loop gain against the loop bench"
        out += [title, "~" * len(title), ""]
        lines = [(name, CASES[case], f"{hand[0]:.1f}", f"{simulated[0]:.1f}", f"{difference:+.1f}",
                  "yes" if margin else "no", f"{hand[1]:.3f}", f"{simulated[1]:.3f}", f"{ratio:.3f}",
                  "yes" if unity else "no")
                 for name, case, hand, simulated, (difference, margin, ratio, unity) in cases]
        header = ("Corner", "Case", "Margin, hand (deg)", "Margin, simulated (deg)", "Difference (deg)",
                  f"Within {MARGIN_DEGREES:g} deg", "Unity gain, hand (MHz)", "Unity gain, simulated (MHz)", "Ratio",
                  f"Within {UNITY_FACTOR:g}")
        out += results.list_table(header, lines)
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
