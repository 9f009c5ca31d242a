import ast
import math
import re
from collections import defaultdict

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with its scale suffix, units after it ignored"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def evaluate(text, values=None):
    """A SPICE number, or an expression in quotes or braces of numbers and the named values"""
    text = text.strip()
    if not (text[:1] == "'" and text[-1:] == "'" and len(text) > 1 or text[:1] == "{" and text[-1:] == "}"):
        return value(text)
    expression = re.sub(rf"(?<![\w.]){NUMBER}(?:meg|[tgkmunpf])?[a-z]*",
                        lambda match: repr(value(match[0])), text[1:-1].strip().lower())
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise NetlistError(f"cannot read the expression {text!r}") from None
    known = {name.lower(): number for name, number in (values or {}).items()}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in known:
                raise NetlistError(f"{text!r} needs {node.id}, which has no value")
            return float(known[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and node.args and not node.keywords):
            return float(FUNCTIONS[node.func.id](*(walk(argument) for argument in node.args)))
        raise NetlistError(f"cannot read the expression {text!r}")

    try:
        return walk(tree)
    except (ZeroDivisionError, ValueError, OverflowError):
        raise NetlistError(f"cannot evaluate {text!r}") from None


def split(line):
    """Words of a line, an expression in quotes or braces kept whole"""
    words = re.findall(r"(?:'[^']*'|\{[^}]*\}|[^\s'{])+", line)
    if "".join("".join(words).split()) != "".join(line.split()):
        raise NetlistError(f"unbalanced quotes or braces in {line!r}")
    return words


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


def defaults(text, name):
    """Parameters and their defaults on the .subckt line of a subcircuit"""
    found = [split(line) for line in logical_lines(text)
             if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} definitions of subcircuit {name}")
    return _parameters([word for word in found[0][2:] if "=" in word], found[0][0])


def instance(text, parent, name, values=None):
    """Subcircuit and parameters of one instance inside a parent subcircuit"""
    found = [split(line) for line in subcircuit(text, parent) if line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances {name} in {parent}")
    words = found[0]
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or any("=" not in word for word in words[len(nodes) + 1:]):
        raise NetlistError(f"cannot read the instance {' '.join(words)!r}")
    return nodes[-1].lower(), _parameters(words[len(nodes) + 1:], " ".join(words), values)


def capacitances(lines, mim_per_um2, values=None):
    """Capacitance between each pair of nets, MIM units at their area density and plain capacitors as written

    Values and expressions are taken at the named values given, for example a cell's scale.
    """
    if not mim_per_um2 > 0:
        raise NetlistError("the MIM density must be positive")
    pairs = defaultdict(float)
    for line in lines:
        words = split(line)
        name = words[0].lower()
        if name.startswith("x") and any(word.lower() == MIM_MODEL for word in words):
            model = [word.lower() for word in words].index(MIM_MODEL)
            nets = words[1:model]
            parameters = _parameters(words[model + 1:], line, values)
            if len(nets) != 2 or "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"cannot read the MIM unit {line!r}")
            farads = mim_per_um2 * parameters["w"] * parameters["l"]
        elif name.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"cannot read the capacitor {line!r}")
            nets = words[1:3]
            parameters = _parameters(words[4:], line, values)
            farads = evaluate(words[3], values)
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


def _parameters(words, line, values=None):
    parameters = {}
    for word in words:
        if "=" not in word:
            raise NetlistError(f"cannot read {word!r} in {line!r}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = evaluate(text, values)
    return parameters
