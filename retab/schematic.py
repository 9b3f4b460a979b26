import dataclasses
import re

from . import RetabError

KINDS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "cap_cmim": "cmim"}
TERMINALS = {"nmos": 4, "pmos": 4, "cmim": 2}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclasses.dataclass(frozen=True)
class Device:
    """One drawn device, sized in nm. Transistor nets are drain, gate, source and body; a cmim's are top and bottom plate."""

    name: str
    kind: str
    nets: tuple
    w: int
    l: int
    fingers: int = 1


@dataclasses.dataclass
class Circuit:
    name: str
    ports: list
    devices: list

    def of_kind(self, *kinds):
        return [device for device in self.devices if device.kind in kinds]


def value(text):
    """A SPICE number such as 0.45u, 2e-6 or 4meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALES.get(match[2], 1.0)


def nanometres(text):
    return round(value(text) * 1e9)


def cards(text):
    """The netlist's statements, with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read(text, cell, source):
    """The subcircuit cell of a netlist, as devices that the layout generator can draw."""
    circuit, spellings = None, {}
    for card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            circuit = Circuit(words[1], [word for word in words[2:] if "=" not in word], [])
        elif circuit and keyword == ".ends":
            break
        elif circuit:
            circuit.devices += _devices(words, source)
    if circuit is None:
        raise RetabError(f"{source}: has no .subckt {cell}")
    if not circuit.devices:
        raise RetabError(f"{source}: .subckt {cell} holds no device")

    # one spelling per net
    # SPICE names are blind to case, and each spelling would otherwise get a wire of its own.
    def spelled(net):
        return spellings.setdefault(net.upper(), net)

    circuit.ports = [spelled(port) for port in circuit.ports]
    circuit.devices = [dataclasses.replace(device, nets=tuple(map(spelled, device.nets))) for device in circuit.devices]
    return circuit


def _devices(words, source):
    name = words[0]
    if name[0].lower() != "x":
        raise RetabError(f"{source}: {name} is no kit device instance; the layout draws only X instances of {', '.join(KINDS)}")
    positional = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    model = positional[-1].lower() if positional else ""
    if model not in KINDS:
        raise RetabError(f"{source}: {name} is a {model or 'device with no model'}, which the layout generator cannot draw")
    kind, nets = KINDS[model], tuple(positional[:-1])
    if len(nets) != TERMINALS[kind]:
        raise RetabError(f"{source}: {name} has {len(nets)} nets where a {model} has {TERMINALS[kind]}")
    try:
        w, l = nanometres(parameters["w"]), nanometres(parameters["l"])
        fingers = round(value(parameters.get("ng", "1")))
        copies = round(value(parameters.get("m", "1")))
    except KeyError as missing:
        raise RetabError(f"{source}: {name} lacks its {missing.args[0]}") from None
    except ValueError as error:
        raise RetabError(f"{source}: {name} has a size that is no number: {error}") from None
    if kind != "cmim" and (fingers < 1 or w % fingers or (w // fingers) % 10 or w // fingers < 300):
        # The kit's PCells draw a finger without contacts when it is off the 10 nm grid or under 0.3 um.
        raise RetabError(f"{source}: {name} has fingers of {w / fingers / 1000:g} um; each must be 0.3 um or more, on a 10 nm grid")
    devices = [Device(name, kind, nets, w, l, fingers)]
    return [dataclasses.replace(devices[0], name=f"{name}_m{n + 1}") for n in range(copies)] if copies > 1 else devices
