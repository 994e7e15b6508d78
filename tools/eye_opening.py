import argparse
import sys

import numpy as np

from wavefile import read_table

PHASE_BITS = 2  # sampling instants searched, in bits after each bit's start


def bit_starts(index, bit):
    """First row of each bit and its value, from the index and bit columns. Every bit must come
    once, in order, with one value and the same number of rows."""
    if np.any(index != np.round(index)) or np.any(index < 0):
        raise ValueError("bit index is not a count")
    if np.any((bit != 0) & (bit != 1)):
        raise ValueError("bit column holds a value other than 0 and 1")
    steps = np.diff(index)
    if np.any((steps != 0) & (steps != 1)):
        raise ValueError("bit index skips or runs backwards")
    starts = np.flatnonzero(np.concatenate([[True], steps == 1]))
    lengths = np.diff(np.concatenate([starts, [len(index)]]))
    if np.any(lengths[:-1] != lengths[0]):
        raise ValueError("bits of unequal length")
    for start, length in zip(starts, lengths):
        if np.any(bit[start:start + length] != bit[start]):
            raise ValueError(f"bit {int(index[start])} changes value within itself")
    return starts, bit[starts].astype(int), int(lengths[0]), int(index[0])


def eye_opening(time, vout, index, bit, first_bit=0):
    """Widest vertical opening of the eye, V, and its sampling instant after each bit's start, s.

    Each bit from first_bit on is sampled at the same delay after its own start, over delays up
    to PHASE_BITS bits, and the opening at a delay is the lowest one less the highest zero."""
    steps = np.diff(time)
    if len(steps) == 0 or np.any(np.abs(steps - steps[0]) > 1e-6 * steps[0]) or steps[0] <= 0:
        raise ValueError("samples are not evenly spaced")
    starts, values, per_bit, first_index = bit_starts(index, bit)
    span = PHASE_BITS * per_bit
    judged = [k for k, start in enumerate(starts)
              if first_index + k >= first_bit and start + span <= len(vout)]
    if not judged:
        raise ValueError(f"no whole bit from bit {first_bit} on")
    ones = np.array([starts[k] for k in judged if values[k] == 1])
    zeros = np.array([starts[k] for k in judged if values[k] == 0])
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("the judged bits are not both ones and zeros")
    openings = np.array([vout[ones + m].min() - vout[zeros + m].max() for m in range(span)])
    best = int(np.argmax(openings))
    return float(openings[best]), best * float(steps[0]), len(judged)


def main(argv):
    parser = argparse.ArgumentParser(prog="eye_opening.py")
    parser.add_argument("wave", help="table of time, vout, bit and bit index, with a header line")
    parser.add_argument("--first-bit", type=int, default=0, help="first bit judged")
    options = parser.parse_args(argv[1:])
    try:
        _, data = read_table(options.wave, 4, "time")
        opening, phase, count = eye_opening(data[:, 0], data[:, 1], data[:, 3], data[:, 2],
                                            options.first_bit)
    except (OSError, ValueError) as error:
        print(f"eye_opening: {error}", file=sys.stderr)
        return 1
    print(f"eye_opening_mv = {opening * 1e3:.4f}")
    print(f"eye_phase_ps = {phase * 1e12:.1f}")
    print(f"eye_bits = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
