import collections
import math
from pathlib import Path

from . import RetabError
from . import schematic

SUPPLIES = ("VDD", "VSS")

# the largest couplings to other nets that a report names
LISTED = 3


def capacitances(path):
    """Wiring capacitance in fF between each pair of nets, from the capacitor cards of an extracted netlist.

    Net names are upper case, since SPICE does not tell cases apart and Magic writes internal nets in lower case.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RetabError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    found = collections.defaultdict(lambda: collections.defaultdict(float))
    cards = 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise RetabError(f"{path}:{number}: a capacitor card needs a name, two nets and a value: {line.strip()}")
        try:
            value = schematic.value(words[3]) * 1e15
        except ValueError:
            raise RetabError(f"{path}:{number}: {words[3]!r} is not a capacitance") from None
        if not math.isfinite(value) or value < 0:
            raise RetabError(f"{path}:{number}: {words[3]!r} is not a capacitance")
        first, second = words[1].upper(), words[2].upper()
        found[first][second] += value
        found[second][first] += value
        cards += 1
    if not cards:
        raise RetabError(f"{path}: holds no capacitor card, so it carries no extracted wiring")
    return found


def report(path, nets):
    """For each net, its wiring capacitance in all, to each supply, and the largest couplings to other nets."""
    found = capacitances(path)
    rows = []
    for net in nets:
        others = found.get(net.upper())
        if not others:
            raise RetabError(f"{path}: no capacitor card names {net}")
        couplings = sorted(((value, other) for other, value in others.items() if other not in SUPPLIES), reverse=True)
        rows.append({"net": net, "total": sum(others.values()), **{supply: others.get(supply, 0.0) for supply in SUPPLIES},
                     "largest": [(other, value) for value, other in couplings[:LISTED]]})
    return rows


def text(rows):
    lines = [f"{'Net':8s} {'Wiring fF':>10s} " + " ".join(f"{'To ' + supply:>8s}" for supply in SUPPLIES) + "  Largest to other nets, fF"]
    for row in rows:
        largest = ", ".join(f"{other} {value:.3f}" for other, value in row["largest"])
        lines.append(f"{row['net']:8s} {row['total']:10.2f} " + " ".join(f"{row[supply]:8.2f}" for supply in SUPPLIES) + f"  {largest}")
    return "\n".join(lines) + "\n"
