import argparse
import sys

import numpy as np

from wavefile import read_table, wave_path

TOP = 2e-3           # A, end of the sweep and height of the pulse
LEAST_FROM = 10e-6   # A, start of the reversal check
FOLD_FROM = 200e-6   # A, start of the fold-back check
BAND = 2e-3          # V, recovery band about the settled output
TAIL = 80e-9         # s, least record after the pulse, so that its last value is settled
NODES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]


def read_sweep(path):
    header, data = read_table(path, 5, "i-sweep")
    if header[1:] != NODES:
        raise ValueError(f"{path}: expected i-sweep {' '.join(NODES)}, found {' '.join(header)}")
    current = data[:, 0]
    if np.any(np.diff(current) <= 0):
        raise ValueError(f"{path}: sweep current not rising")
    if abs(current[0]) > 1e-9 or current[-1] < TOP * (1 - 1e-6):
        raise ValueError(f"{path}: sweep covers {current[0]:.4g} to {current[-1]:.4g} A, "
                         f"not 0 to {TOP:g} A")
    return current, data[:, 1:]


def read_pulse(path):
    header, data = read_table(path, 6, "time")
    if header[1:] != ["iin"] + NODES:
        raise ValueError(f"{path}: expected time iin {' '.join(NODES)}, found {' '.join(header)}")
    return data[:, 0], data[:, 1], data[:, 2:]


def span(x, y, start, stop):
    # Samples inside [start, stop] with the values at both ends interpolated
    inside = (x > start) & (x < stop)
    ends = np.interp([start, stop], x, y)
    return np.concatenate([ends[:1], y[inside], ends[1:]])


def sweep_figures(current, nodes):
    output = nodes[:, 2] - nodes[:, 3]
    peak = span(current, output, 0.0, TOP).max()
    if peak <= 0:
        raise ValueError("sweep: the output is never positive")
    least = span(current, output, LEAST_FROM, TOP).min()
    fold = span(current, output, FOLD_FROM, TOP).min()
    return least, 100 * fold / peak


def pulse_end(time, current):
    half = TOP / 2
    high = current > half
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise ValueError("pulse: the input is not one pulse")
    height = current[rises[0] + 1:falls[0] + 1].max()
    if abs(height - TOP) > 0.01 * TOP:
        raise ValueError(f"pulse: height {height:.4g} A, not {TOP:g} A")
    k = falls[0]
    return time[k] + (current[k] - half) / (current[k] - current[k + 1]) * (time[k + 1] - time[k])


def recovery(time, output, end):
    if time[-1] - end < TAIL:
        raise ValueError(f"pulse: record ends {(time[-1] - end) * 1e9:.1f} ns after the pulse, "
                         f"under {TAIL * 1e9:.0f} ns")
    error = np.abs(output - output[-1])
    outside = np.flatnonzero((time >= end) & (error > BAND))
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    share = (error[k] - BAND) / (error[k] - error[k + 1])
    return time[k] + share * (time[k + 1] - time[k]) - end


def main(argv):
    parser = argparse.ArgumentParser(prog="overload.py")
    parser.add_argument("sweep", help="DC sweep: i-sweep and the four pin voltages")
    parser.add_argument("pulse", help="pulse run: time, input current and the four pin voltages")
    args = parser.parse_args(argv[1:])
    try:
        current, sweep_nodes = read_sweep(wave_path(args.sweep))
        least, fold = sweep_figures(current, sweep_nodes)
        time, pulse_current, pulse_nodes = read_pulse(wave_path(args.pulse))
        end = pulse_end(time, pulse_current)
        settle = recovery(time, pulse_nodes[:, 2] - pulse_nodes[:, 3], end)
    except (OSError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    pins = np.concatenate([sweep_nodes, pulse_nodes])
    print(f"least_out_mv = {least * 1e3:.2f}")
    print(f"fold_pct = {fold:.2f}")
    print(f"pin_max_v = {pins.max():.4f}")
    print(f"pin_min_v = {pins.min():.4f}")
    print(f"dc_pin_max_v = {sweep_nodes.max():.4f}")
    print(f"dc_pin_min_v = {sweep_nodes.min():.4f}")
    print(f"recovery_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
