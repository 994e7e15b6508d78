import math
import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")
SUMMED = ("w", "ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_mosfet(words):
    name, drain, gate, source, bulk, model = words[:6]
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"{name}: parameter without a value: {word}")
        values[key.lower()] = float(value)
    for key in ("w", "l"):
        if key not in values:
            raise ValueError(f"{name}: no {key}")
    if values.get("m", 1) != 1:
        raise ValueError(f"{name}: m is not supported")
    return name, drain, gate, source, bulk, model, values


def merge(text):
    """Joins parallel fingers of one device (same model, l, finger width and nets, either way
    round) into one instance with nf fingers, total w and summed junctions."""
    out, groups = [], {}
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not MOSFET.match(words[5]):
            if words and words[0].lower() == ".ends":
                out.extend(emit(groups))
                groups = {}
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, values = parse_mosfet(words)
        fingers = int(values.get("nf", 1))
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        key = (model, drain, gate, source, bulk, values["l"], values["w"] / fingers)
        group = groups.setdefault(key, {"name": name, "nf": 0, **{item: 0.0 for item in SUMMED}})
        group["nf"] += fingers
        for item in SUMMED:
            group[item] += values.get(item, 0.0)
    if groups:
        raise ValueError("devices after the last .ends")
    return "\n".join(out) + "\n"


def emit(groups):
    for (model, drain, gate, source, bulk, length, _), group in groups.items():
        sizes = " ".join(f"{item}={group[item]:.6g}" for item in SUMMED)
        yield f"{group['name']} {drain} {gate} {source} {bulk} {model} l={length:.6g} nf={group['nf']} {sizes}"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as file:
            text = file.read()
        if ".subckt" not in text.lower():
            raise ValueError("no subcircuit")
        merged = merge(text)
    except (OSError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as file:
        file.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
