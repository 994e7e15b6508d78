import argparse
import sys
from collections import defaultdict

# BLOCK PORTS ON THE LANE'S NETS
# As spice/grunion_rx.sp joins them, with the loops closed.
LANE = {
    "tia_core": {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "fbp": "outp",
                 "fbn": "outn", "cmc1": "cmc1", "cmg1": "cmc1", "cmc2": "cmc2", "cmg2": "cmc2",
                 "nbias": "nbias", "vref1": "vref1", "vref2": "vref2"},
    "beta_bias": {"nbias": "nbias", "ndac": "ndac", "vref1": "vref1", "vref2": "vref2",
                  "vx": "vx", "vxg": "vx"},
    "trim_dac": {"inp": "inp", "inn": "inn", "ndac": "ndac", "trim5": "trim5", "trim4": "trim4",
                 "trim3": "trim3", "trim2": "trim2", "trim1": "trim1", "trim0": "trim0"},
    "strongarm": {"inp": "outp", "inn": "outn", "clk": "clk", "cmp_en": "cmp_en",
                  "swap": "swap", "cmp": "cmp"},
}


def net_capacitance(path):
    """Total capacitance in fF on each net of an extracted netlist, coupling included."""
    total = defaultdict(float)
    found = False
    with open(path) as file:
        for line in file:
            words = line.split()
            if not words or words[0][0] not in "Cc":
                continue
            if len(words) < 4:
                raise ValueError(f"{path}: garbled capacitor: {line.strip()}")
            try:
                value = float(words[3])
            except ValueError:
                raise ValueError(f"{path}: garbled capacitor: {line.strip()}") from None
            for net in words[1:3]:
                total[net] += value * 1e15
            found = True
    if not found:
        raise ValueError(f"{path}: no capacitor")
    return total


def lane_net(name):
    """The lane's name of a net of the macro's extraction: a port, or xlane_NET."""
    return name[len("xlane_"):] if name.startswith("xlane_") else name


def wire_loads(macro_path, block_paths):
    macro = defaultdict(float)
    for net, value in net_capacitance(macro_path).items():
        macro[lane_net(net)] += value
    blocks = defaultdict(float)
    for block, path in block_paths.items():
        capacitance = net_capacitance(path)
        for port, net in LANE[block].items():
            if port not in capacitance:
                raise ValueError(f"{path}: no capacitance on port {port}")
            blocks[net] += capacitance[port]
    nets = sorted({net for ports in LANE.values() for net in ports.values()})
    missing = [net for net in nets if net not in macro]
    if missing:
        raise ValueError(f"{macro_path}: no capacitance on {' '.join(missing)}")
    return {net: macro[net] - blocks[net] for net in nets}


def main(argv):
    parser = argparse.ArgumentParser(prog="wire_loads.py")
    parser.add_argument("macro", help="extracted macro netlist")
    parser.add_argument("blocks", nargs=4, metavar="BLOCK=PATH", help="extracted block netlists")
    args = parser.parse_args(argv[1:])
    try:
        paths = dict(item.split("=", 1) for item in args.blocks)
        if sorted(paths) != sorted(LANE):
            raise ValueError(f"blocks must be {' '.join(sorted(LANE))}")
        loads = wire_loads(args.macro, paths)
    except (OSError, ValueError) as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    for net, value in loads.items():
        print(f"{net} {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
