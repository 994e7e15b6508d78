import re
import sys

NUMBER = r"[-+]?\d+(?:\.\d*)?"
EDGE_TOLERANCE = 0.01  # um


class LefError(Exception):
    pass


def read_macro(path):
    """Size in um and pins of the one macro of a LEF, each pin as (name, layer, rectangle) in the
    frame whose origin is the macro's lower left corner."""
    try:
        text = open(path).read()
    except OSError as error:
        raise LefError(f"{path}: {error}") from error
    size = re.search(rf"^\s*SIZE ({NUMBER}) BY ({NUMBER}) ;", text, re.M)
    origin = re.search(rf"^\s*ORIGIN ({NUMBER}) ({NUMBER}) ;", text, re.M)
    if not size:
        raise LefError(f"{path}: no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    dx, dy = (float(origin.group(1)), float(origin.group(2))) if origin else (0.0, 0.0)

    pins = []
    for match in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.M | re.S):
        name, body = match.groups()
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                if layer is None or len(words) != 6 or words[5] != ";":
                    raise LefError(f"{path}: pin {name}: garbled line: {line.strip()}")
                try:
                    x1, y1, x2, y2 = (float(word) for word in words[1:5])
                except ValueError:
                    raise LefError(f"{path}: pin {name}: garbled line: {line.strip()}") from None
                pins.append((name, layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy)))
    if not pins:
        raise LefError(f"{path}: no pin")
    return width, height, pins


def side(rect, width, height):
    """The boundary edge a pin shape touches: left, right, bottom or top."""
    x1, y1, x2, y2 = rect
    touching = [name for name, distance in (("left", x1), ("right", width - x2), ("bottom", y1),
                                             ("top", height - y2)) if abs(distance) <= EDGE_TOLERANCE]
    if len(touching) != 1:
        raise LefError(f"pin shape {rect} touches {len(touching)} edges of {width} x {height}")
    return touching[0]


def pin_table(path):
    """One row a pin shape: name, side, layer, centre x and y in um from the lower left corner."""
    width, height, pins = read_macro(path)
    rows = []
    for name, layer, rect in pins:
        x1, y1, x2, y2 = rect
        rows.append((name, side(rect, width, height), layer, (x1 + x2) / 2, (y1 + y2) / 2))
    return width, height, rows


def main(argv):
    if len(argv) != 2:
        print("usage: lef_pins.py MACRO.lef", file=sys.stderr)
        return 2
    try:
        width, height, rows = pin_table(argv[1])
    except LefError as error:
        print(f"lef_pins: {error}", file=sys.stderr)
        return 1
    print(f"size {width:.2f} x {height:.2f} um")
    for name, edge, layer, x, y in rows:
        print(f"{name} {edge} {layer} {x:.2f} {y:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
