# ===========================================================================
# netlist.py    deck assembly and capacitor counts from SPICE text
# ===========================================================================

import re
from pathlib import Path

from measure.waveform import MeasureError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# role: subcircuit, top-plate net, bottom-plate net, and the same on the other side
CAPACITORS = {
    "cin":    ("biquad",     ("tinp", "binp"), ("tinn", "binn")),
    "c1":     ("biquad",     ("t1p", "b1p"),   ("t1n", "b1n")),
    "c2":     ("biquad",     ("t2p", "b2p"),   ("t2n", "b2n")),
    "cq":     ("biquad",     ("tqp", "bqp"),   ("tqn", "bqn")),
    "ca1_in": ("biquad",     ("a1p", "caip"),  ("a1n", "cain")),
    "ca1_fb": ("biquad",     ("a1p", "cafp"),  ("a1n", "cafn")),
    "ca2_in": ("biquad",     ("a2p", "cbp"),   ("a2n", "cbn")),
    "ca2_fb": ("biquad",     ("a2p", "cqp"),   ("a2n", "cqn")),
    "cint":   ("integrator", ("xp", "outp"),   ("xn", "outn")),
}

# wire loads on the integrator's summing node and output
WIRE_LOADS = {"csum": ("integrator", "xp", "xn"), "cout": ("integrator", "outp", "outn")}


def value(text):
    """A SPICE number with its scale suffix (10f, 1.2p, 3meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lines(text):
    """Logical lines of SPICE text: continuations joined, comments and blank lines dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name: (ports, element lines)} of every subcircuit in the text."""
    found, name = {}, None
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            if name is None:
                raise MeasureError(".ends without .subckt")
            name = None
        elif name is not None:
            found[name][1].append(line)
    if name is not None:
        raise MeasureError(f"subcircuit {name} is never closed")
    return found


# ---------------------------------------------------------------------------
# Deck assembly
# ---------------------------------------------------------------------------

def flatten(path, cells, seen=None):
    """The text of a deck with its .include files inlined, leaving out every file that defines
    one of the cells, which come from the sign-off netlist."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text()
    if set(subcircuits(text)) & cells:
        return f"* {path.name} from the sign-off netlist\n"
    result = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            result.append(flatten(path.parent / words[1].strip("'\""), cells, seen))
        else:
            result.append(line)
    return "\n".join(result) + "\n"


def deck(body, header, netlist):
    """A deck that includes the sign-off header and netlist ahead of the flattened body."""
    cells = set(subcircuits(Path(netlist).read_text()))
    if not cells:
        raise MeasureError(f"{netlist} defines no subcircuit")
    text = flatten(body, cells)
    title, _, rest = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

def unit_counts(found):
    """Units of each capacitor array subcircuit (ports top and bottom), where the unit is the
    subcircuit that holds one MIM device between them."""
    counts = {}

    def count(name, depth=0):
        if name in counts:
            return counts[name]
        if depth > 20:
            raise MeasureError(f"capacitor array {name} nests too deep")
        ports, elements = found[name]
        total = 0
        for element in elements:
            words = element.lower().split()
            if not words[0].startswith("x"):
                continue
            model = next((word for word in reversed(words) if "=" not in word), "")
            if model == MIM and words[1:3] == ports[:2]:
                total += 1
            elif model in found and words[1:3] == ports[:2] and found[model][0][:2] == ["top", "bottom"]:
                total += count(model, depth + 1)
        counts[name] = total
        return total

    for name, (ports, _) in found.items():
        if ports[:2] == ["top", "bottom"]:
            count(name)
    return {name: total for name, total in counts.items() if total > 0}


def capacitors(text):
    """Unit counts of every role in CAPACITORS, and wire loads in farads, from SPICE text.

    Both sides of the differential circuit must hold the same count."""
    found = subcircuits(text)
    arrays = unit_counts(found)
    if not arrays:
        raise MeasureError("no capacitor array of MIM units was found")
    result = {}
    for role, (owner, positive, negative) in CAPACITORS.items():
        if owner not in found:
            raise MeasureError(f"subcircuit {owner} is missing")
        sides = []
        for top, bottom in (positive, negative):
            total = 0
            for element in found[owner][1]:
                words = element.lower().split()
                if words[0].startswith("x") and len(words) >= 4 and words[1:3] == [top, bottom]:
                    model = next((word for word in reversed(words) if "=" not in word), "")
                    total += arrays.get(model, 0)
            sides.append(total)
        if sides[0] == 0:
            raise MeasureError(f"{role} ({top} to {bottom} in {owner}) holds no capacitor units")
        if sides[0] != sides[1]:
            raise MeasureError(f"{role} holds {sides[0]} units on one side and {sides[1]} on the other")
        result[role] = sides[0]
    for role, (owner, positive, negative) in WIRE_LOADS.items():
        sides = []
        for net in (positive, negative):
            sides.append(sum(value(words[3]) for words in (element.lower().split() for element in found[owner][1])
                             if words[0].startswith("c") and len(words) >= 4 and net in words[1:3]))
        if sides[0] != sides[1]:
            raise MeasureError(f"{role} is {sides[0]:.3g} F on one side and {sides[1]:.3g} F on the other")
        result[role] = sides[0]
    return result
