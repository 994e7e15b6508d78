import sys

import numpy as np

import prbs7
from wavefile import read_table, wave_path

DONE_HIGH = 0.8  # V, below half of the lowest supply (1.62 V)


def read_wave(path):
    header, data = read_table(path, 3, "time")
    return data[:, 0], data[:, 1], data[:, 2]


def count_errors(time, output, done):
    bits = np.array(prbs7.pattern_bits())
    centres = np.array(prbs7.bit_centres())
    if time[0] > prbs7.PATTERN_START or time[-1] < centres[-1]:
        raise ValueError(f"wave covers {time[0]:.4g} to {time[-1]:.4g} s, "
                         f"not {prbs7.PATTERN_START:.4g} to {centres[-1]:.4g} s")

    # Until calibration is done every bit counts as wrong.
    if np.interp(prbs7.PATTERN_START, time, done) <= DONE_HIGH:
        return len(bits)

    sampled = np.interp(centres, time, output)
    calibrated = np.interp(centres, time, done) > DONE_HIGH
    right = np.where(bits == 1, sampled > 0, sampled < 0) & calibrated
    return int(len(bits) - right.sum())


def main(argv):
    if len(argv) != 2:
        print("usage: bit_errors.py WAVE_FILE", file=sys.stderr)
        return 2
    try:
        errors = count_errors(*read_wave(wave_path(argv[1])))
    except (OSError, ValueError) as error:
        print(f"bit_errors: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
