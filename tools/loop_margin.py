import sys

import numpy as np

from wavefile import read_table, wave_path

LOOPS = ["main", "cmfb1", "cmfb2", "bias"]


def read_probes(path):
    # wrdata writes a complex vector as two columns under one name, real then imaginary
    header, data = read_table(path, 5, "frequency")
    if header[1] != header[2] or header[3] != header[4]:
        raise ValueError(f"{path}: expected frequency and two complex vectors, found {header}")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency not positive and rising")
    return data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def loop_gain(voltage_ratio, current_ratio):
    # Middlebrook's double injection, with the closed loop as 1/(1+T)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margins(gain):
    level = np.log(np.abs(gain))
    if not np.all(np.isfinite(level)):
        raise ValueError("loop gain is zero or not finite")
    margins = []
    for i in np.flatnonzero((level[:-1] > 0) != (level[1:] > 0)):
        fraction = level[i] / (level[i] - level[i + 1])
        phase = np.angle(gain[i]) + fraction * np.angle(gain[i + 1] / gain[i])
        margins.append(180.0 - (-np.degrees(phase)) % 360.0)
    if not margins:
        raise ValueError("|T| never crosses 1")
    return margins


def main(argv):
    if len(argv) != 1 + len(LOOPS):
        print("usage: loop_margin.py MAIN_FILE CMFB1_FILE CMFB2_FILE BIAS_FILE", file=sys.stderr)
        return 2
    results = []
    for loop, name in zip(LOOPS, argv[1:]):
        try:
            voltage_ratio, current_ratio = read_probes(wave_path(name))
            margins = phase_margins(loop_gain(voltage_ratio, current_ratio))
        except (OSError, ValueError) as error:
            print(f"loop_margin: {loop}: {error}", file=sys.stderr)
            return 1
        results.append((loop, min(margins)))
    for loop, margin in results:
        print(f"pm_{loop}_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
