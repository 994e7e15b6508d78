import argparse
import math
import sys

from wavefile import wave_path


def read_margins(path):
    """Saturation margin |vds| - |vdsat| in volts of each 'headroom NAME VDS VDSAT' line."""
    margins = {}
    with open(path) as file:
        for line in file:
            words = line.split()
            if not words or words[0] != "headroom":
                continue
            if len(words) != 4:
                raise ValueError(f"{path}: garbled line: {line.strip()}")
            name = words[1]
            try:
                vds, vdsat = float(words[2]), float(words[3])
            except ValueError:
                raise ValueError(f"{path}: garbled line: {line.strip()}") from None
            if not (math.isfinite(vds) and math.isfinite(vdsat)):
                raise ValueError(f"{path}: value not finite for {name}")
            if name in margins:
                raise ValueError(f"{path}: {name} appears twice")
            margins[name] = abs(vds) - abs(vdsat)
    return margins


def main(argv):
    parser = argparse.ArgumentParser(prog="headroom.py")
    parser.add_argument("log")
    parser.add_argument("--expect", type=int, required=True, help="number of devices the deck lists")
    args = parser.parse_args(argv[1:])
    try:
        margins = read_margins(wave_path(args.log))
        if len(margins) != args.expect:
            raise ValueError(f"{len(margins)} devices found, {args.expect} expected")
    except (OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    name = min(margins, key=margins.get)
    print(f"least margin at {name}", file=sys.stderr)
    print(f"sat_margin_mv = {margins[name] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
