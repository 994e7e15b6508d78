import sys

import numpy as np

import prbs7
from wavefile import read_table, wave_path

DONE_HIGH = 0.8  # V, below half of the lowest supply (1.62 V)


def read_wave(path):
    header, data = read_table(path, 3, "time")
    return data[:, 0], data[:, 1], data[:, 2]


def output_delay(time, output, bits):
    # The receiver samples at the centres of the output's bits, which lag the input's by the
    # amplifier's delay. That delay is the median lag of the output's zero crossings behind
    # the input edges that they follow, within one bit.
    edges = np.array([prbs7.PATTERN_START + k * prbs7.BIT_TIME
                      for k in range(1, len(bits)) if bits[k] != bits[k - 1]])
    stop = prbs7.PATTERN_START + len(bits) * prbs7.BIT_TIME
    inside = (time >= prbs7.PATTERN_START) & (time <= stop)
    t, v = time[inside], output[inside]
    change = np.flatnonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))
    crossings = t[change] - v[change] * (t[change + 1] - t[change]) / (v[change + 1] - v[change])
    lags = []
    for crossing in crossings:
        before = edges[edges <= crossing]
        if len(before) and crossing - before[-1] < prbs7.BIT_TIME:
            lags.append(crossing - before[-1])
    return float(np.median(lags)) if lags else 0.0


def count_errors(time, output, done):
    bits = np.array(prbs7.pattern_bits())
    if time[0] > prbs7.PATTERN_START:
        raise ValueError(f"wave starts at {time[0]:.4g} s, after the pattern")

    # Until calibration is done every bit counts as wrong.
    if np.interp(prbs7.PATTERN_START, time, done) <= DONE_HIGH:
        return len(bits)

    centres = np.array(prbs7.bit_centres()) + output_delay(time, output, bits)
    if time[-1] < centres[-1]:
        raise ValueError(f"wave ends at {time[-1]:.4g} s, before the last bit centre "
                         f"at {centres[-1]:.4g} s")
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
