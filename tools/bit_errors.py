import os
import sys

import numpy as np

import prbs7

DONE_HIGH = 0.8  # V, below half of the lowest supply (1.62 V)


def wave_path(name):
    # Sign-off starts post scripts in the project root and leaves the deck's files in
    # its run folder, so a relative name is taken from there when it is set.
    run_folder = os.environ.get("SIGNOFF_DIR")
    if run_folder and not os.path.isabs(name):
        return os.path.join(run_folder, name)
    return name


def read_wave(path):
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    header, rows = lines[0], lines[1:]
    if len(header) != 3 or header[0] != "time":
        raise ValueError(f"{path}: expected columns time, output, done, found {header}")
    if any(len(row) != 3 for row in rows):
        raise ValueError(f"{path}: a row does not have 3 columns")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")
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
