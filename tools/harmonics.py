import argparse
import sys

import numpy as np

from wavefile import read_table, wave_path

HARMONICS = [3, 5]


def read_wave(path):
    header, data = read_table(path, 2, "time")
    return data[:, 0], data[:, 1]


def window(time, value, start, stop):
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"wave covers {time[0]:.4g} to {time[-1]:.4g} s, "
                         f"not {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate([[start], time[inside], [stop]]),
            np.concatenate([edges[:1], value[inside], edges[1:]]))


def fourier_amplitude(time, value, frequency):
    # Exact integral of the piecewise-linear wave against exp(-j w t), so the
    # simulator's uneven time steps need no resampling. Each segment weighs its
    # two end values by the transforms of the two halves of a hat function.
    width = np.diff(time)
    keep = width > 0
    t0, width = time[:-1][keep], width[keep]
    v0, v1 = value[:-1][keep], value[1:][keep]
    theta = 2 * np.pi * frequency * width

    small = np.abs(theta) < 1e-3
    safe = np.where(small, 1.0, theta)
    turn = np.exp(-1j * safe)
    mean = (1 - turn) / (1j * safe)
    late = (mean - turn) / (1j * safe)
    early = mean - late
    early = np.where(small, 0.5 - 1j * theta / 6 - theta ** 2 / 24, early)
    late = np.where(small, 0.5 - 1j * theta / 3 - theta ** 2 / 8, late)

    integral = np.sum(width * np.exp(-2j * np.pi * frequency * t0) * (v0 * early + v1 * late))
    return 2 * abs(integral) / (time[-1] - time[0])


def distortion(time, value, f0, start, periods):
    time, value = window(time, value, start, start + periods / f0)
    fundamental = fourier_amplitude(time, value, f0)
    if fundamental == 0:
        raise ValueError("no fundamental in the window")
    return {h: 20 * np.log10(fourier_amplitude(time, value, h * f0) / fundamental)
            for h in HARMONICS}


def main(argv):
    parser = argparse.ArgumentParser(prog="harmonics.py")
    parser.add_argument("wave")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--periods", type=int, required=True)
    arguments = parser.parse_args(argv[1:])
    if arguments.f0 <= 0 or arguments.periods < 1 or arguments.start < 0:
        parser.error("f0 and periods must be positive, start not negative")
    try:
        time, value = read_wave(wave_path(arguments.wave))
        levels = distortion(time, value, arguments.f0, arguments.start, arguments.periods)
    except (OSError, ValueError) as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1
    for h, level in levels.items():
        print(f"hd{h}_dbc = {level:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
