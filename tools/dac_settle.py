import argparse
import sys

import numpy as np

from wavefile import read_table, wave_path

LOGIC_HIGH = 0.8  # V, below half of the lowest supply (1.62 V), for clk and cmp_en
UNITS = 63        # unit sinks of the trim DAC, all steered at full scale


def read_wave(path):
    _, data = read_table(path, 5, "time")
    return data.T


def rising_edges(time, level):
    below = np.flatnonzero((level[:-1] <= LOGIC_HIGH) & (level[1:] > LOGIC_HIGH))
    share = (LOGIC_HIGH - level[below]) / (level[below + 1] - level[below])
    return time[below] + share * (time[below + 1] - time[below])


def first_decision(time, clock, enable):
    enabled = rising_edges(time, enable)
    if len(enabled) == 0:
        raise ValueError("cmp_en never rises")
    for edge in rising_edges(time, clock):
        if edge > enabled[0] and np.interp(edge, time, enable) > LOGIC_HIGH:
            return edge
    raise ValueError("no rising clock edge while cmp_en is high")


def settling(time, clock, enable, unit, ndac):
    """The first decision, the unit current there and at the end of the run, and the ndac step left."""
    decision = first_decision(time, clock, enable)
    final = unit[-1]
    if final <= 0:
        raise ValueError(f"unit current {final:.4g} A at the end of the run, not positive")
    return decision, np.interp(decision, time, unit), final, np.interp(decision, time, ndac) - ndac[-1]


def main(argv):
    parser = argparse.ArgumentParser(prog="dac_settle.py")
    parser.add_argument("wave", help="time, clk, cmp_en, replica unit current, ndac")
    args = parser.parse_args(argv[1:])
    try:
        decision, first, final, ndac_left = settling(*read_wave(wave_path(args.wave)))
    except (OSError, ValueError) as error:
        print(f"dac_settle: {error}", file=sys.stderr)
        return 1
    error = 100 * (first / final - 1)
    print(f"dac_decision_ns = {decision * 1e9:.2f}")
    print(f"dac_full_scale_ua = {UNITS * final * 1e6:.4f}")
    print(f"ndac_left_mv = {ndac_left * 1e3:.4f}")
    print(f"dac_error_pct = {error:.5f}")
    print(f"dac_settle_pct = {abs(error):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
