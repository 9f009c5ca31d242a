import re
from collections import defaultdict

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix, units after it ignored"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Lines between .subckt NAME and its .ends"""
    body, inside = [], False
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            if inside or body:
                raise NetlistError(f"subcircuit {name} is defined twice")
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
            if not body:
                raise NetlistError(f"subcircuit {name} is empty")
        elif inside:
            body.append(line)
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    if not body:
        raise NetlistError(f"no subcircuit {name}")
    return body


def capacitances(lines, mim_per_um2):
    """Capacitance between each pair of nets, MIM units at their area density and plain capacitors as written"""
    if not mim_per_um2 > 0:
        raise NetlistError("the MIM density must be positive")
    pairs = defaultdict(float)
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x") and any(word.lower() == MIM_MODEL for word in words):
            model = [word.lower() for word in words].index(MIM_MODEL)
            nets = words[1:model]
            parameters = _parameters(words[model + 1:], line)
            if len(nets) != 2 or "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"cannot read the MIM unit {line!r}")
            farads = mim_per_um2 * parameters["w"] * parameters["l"]
        elif name.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"cannot read the capacitor {line!r}")
            nets = words[1:3]
            parameters = _parameters(words[4:], line)
            farads = value(words[3])
        else:
            continue
        farads *= parameters.get("m", 1.0) * parameters.get("mf", 1.0)
        if nets[0] != nets[1]:
            pairs[frozenset(nets)] += farads
    return dict(pairs)


def couplings(pairs, node):
    """Capacitance from a node to every other net"""
    found = {}
    for nets, farads in pairs.items():
        if node in nets:
            (other,) = nets - {node}
            found[other] = found.get(other, 0.0) + farads
    if not found:
        raise NetlistError(f"no capacitor reaches {node}")
    return found


def _parameters(words, line):
    parameters = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"cannot read {word!r} in {line!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = value(text)
    return parameters
