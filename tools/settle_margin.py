import argparse
import sys

import numpy as np

from wavefile import read_table, wave_path

ENABLE_HIGH = 0.8  # V, below half of the lowest supply (1.62 V), for cmp_en and rst_n
CM_BAND = 5e-3     # V, output common mode against its value at enable
DIFF_BAND = 0.2e-3 # V, differential output, a fifth of a trim step


def read_wave(path):
    header, data = read_table(path, 5, "time")
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]


def first_rise(time, level, name):
    rising = np.flatnonzero((level[:-1] <= ENABLE_HIGH) & (level[1:] > ENABLE_HIGH))
    if len(rising) == 0:
        raise ValueError(f"{name} never rises")
    k = rising[0]
    share = (ENABLE_HIGH - level[k]) / (level[k + 1] - level[k])
    return k + 1, time[k] + share * (time[k + 1] - time[k])


def last_outside(time, value, band):
    # The last sample outside the band, and the crossing into it after that sample
    outside = np.flatnonzero(np.abs(value - value[-1]) > band)
    if len(outside) == 0:
        return time[0]
    index = outside[-1]
    if index == len(value) - 1:
        return time[index]
    before, after = abs(value[index] - value[-1]), abs(value[index + 1] - value[-1])
    share = (before - band) / (before - after) if before != after else 0.0
    return time[index] + share * (time[index + 1] - time[index])


def settle_times(time, common, differential, enable, reset):
    _, release = first_rise(time, reset, "rst_n")
    stop, _ = first_rise(time, enable, "cmp_en")
    if time[stop] <= release:
        raise ValueError("cmp_en rises before reset is released")
    window = slice(0, stop + 1)
    settled = max(last_outside(time[window], common[window], CM_BAND),
                  last_outside(time[window], differential[window], DIFF_BAND))
    return settled - release, time[stop] - settled


def main(argv):
    parser = argparse.ArgumentParser(prog="settle_margin.py")
    parser.add_argument("wave", help="time, output common mode, differential output, cmp_en, rst_n")
    args = parser.parse_args(argv[1:])
    try:
        time, common, differential, enable, reset = read_wave(wave_path(args.wave))
        settle, margin = settle_times(time, common, differential, enable, reset)
    except (OSError, ValueError) as error:
        print(f"settle_margin: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.1f}")
    print(f"wait_margin_ns = {margin * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
