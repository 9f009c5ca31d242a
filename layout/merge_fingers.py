import re
import sys

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """Name, drain, gate, source, bulk, model and parameters of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or not TRANSISTOR.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"not a parameter: {word} in {words[0]}")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"not a number: {word} in {words[0]}") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]} has no {key}")
    return words[0], *words[1:6], parameters


def merge(text):
    """The netlist with each set of parallel fingers as one instance.

    Fingers are parallel when model, gate, bulk, width, length and every other size agree
    and their channels join the same two nets in either order. The merged instance has the
    count in m and mult, which the kit's mismatch also reads, and the mean junction areas
    and perimeters, so that its junctions sum to those of the fingers.
    """
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no subcircuit in the netlist")
    order, groups = [], {}
    for line in lines:
        device = transistor(line)
        if device is None:
            order.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        m, mult = parameters.pop("m", None), parameters.pop("mult", None)
        if m is not None and mult is not None and m != mult:
            raise NetlistError(f"{name} has m={m:g} and mult={mult:g}")
        count = m or mult or 1.0
        if drain > source:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                parameters[a], parameters[b] = parameters.get(b, 0.0), parameters.get(a, 0.0)
        sizes = tuple(sorted((key, value) for key, value in parameters.items() if key not in JUNCTIONS))
        key = (model.lower(), drain, gate, source, bulk, sizes)
        if key not in groups:
            groups[key] = {"name": name, "model": model, "nets": (drain, gate, source, bulk),
                           "sizes": sizes, "count": 0.0, "junctions": dict.fromkeys(JUNCTIONS, 0.0)}
            order.append(key)
        group = groups[key]
        group["count"] += count
        for junction in JUNCTIONS:
            group["junctions"][junction] += count * parameters.get(junction, 0.0)
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        count = group["count"]
        words = [group["name"], *group["nets"], group["model"]]
        words += [f"{junction}={group['junctions'][junction] / count:.6g}" for junction in JUNCTIONS]
        words += [f"{key}={value:g}" for key, value in group["sizes"]]
        words += [f"mult={count:g}", f"m={count:g}"]
        out.append(" ".join(words))
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    try:
        with open(sys.argv[1]) as source:
            merged = merge(source.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    with open(sys.argv[2], "w") as target:
        target.write(merged)
