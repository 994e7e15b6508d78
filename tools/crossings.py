import itertools
import re
import sys

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PASSIVES = ["low", "nominal", "high"]
SUPPLIES = [1.62, 1.98]
TEMPERATURES = [-40, 85]

COMPARATOR = '''[[bench]]
name = "comp"
deck = "benches/comp.sp"

[[spec]]
name = "comparator_offset"
figure = "comp.offset_mv"
min = -2
max = 2
unit = "mV"
about = "systematic offset of the StrongARM comparator, no mismatch"
'''


def corners():
    for process, passives, vdd, temp in itertools.product(PROCESSES, PASSIVES, SUPPLIES, TEMPERATURES):
        supply = f"{vdd:.2f}".replace(".", "v")
        name = f"{process}_{supply}_{temp}c_r{passives}".replace("-", "m")
        lines = [f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n']
        if passives != "nominal":
            lines.append(f'res = "{passives}"\ncap = "{passives}"\n')
        yield "".join(lines)


def sweep(config):
    # Every crossing of the specification's ranges, with the crossed configuration's cells,
    # benches and rows, less its hd3 bench and plus the comparator's
    head, body = config.split("# CORNERS", 1)
    body = body[body.index("# CELLS"):]
    blocks = re.split(r"\n(?=\[\[)", body)
    kept = [block for block in blocks if "hd3" not in block]
    return head + "# CORNERS\n" + "\n".join(corners()) + "\n" + "\n".join(kept) + "\n\n" + COMPARATOR


if __name__ == "__main__":
    with open(sys.argv[1]) as file:
        sys.stdout.write(sweep(file.read()))
