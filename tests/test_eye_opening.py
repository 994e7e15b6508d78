import sys
from pathlib import Path

import numpy as np
import pytest

from tool_runner import run_tool

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import prbs7  # noqa: E402

STEP = 50e-12
PER_BIT = 40     # rows a bit, 2 ns
BITS = 60


def write_wave(path, main=5e-3, echo=1e-3, delay=28, sign=1.0, weak=None, rows=None, bits=None):
    # Each bit holds main * s_k + echo * s_(k-1) (s = +-1), late by delay rows; weak = (bit, level)
    # puts one bit at its own level instead
    bits = np.array(prbs7.prbs7(BITS) if bits is None else bits)
    symbol = 2.0 * bits - 1.0
    level = main * symbol + echo * np.concatenate([[0.0], symbol[:-1]])
    if weak is not None:
        level[weak[0]] = weak[1]
    index = np.repeat(np.arange(BITS), PER_BIT)
    time = 1e-6 + STEP * np.arange(len(index))
    output = sign * np.concatenate([np.zeros(delay), np.repeat(level, PER_BIT)])[:len(index)]
    table = np.column_stack([time, output, bits[index], index])
    if rows is not None:
        table = table[rows]
    np.savetxt(path, table, fmt=["%.6e", "%.9e", "%d", "%d"], header="time vout bit index",
               comments="")
    return path


def run(path, *args, cwd):
    return run_tool("eye_opening.py", path, *args, cwd=cwd)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert set(values) == {"eye_opening_mv", "eye_phase_ps", "eye_bits"}
    return float(values["eye_opening_mv"]), float(values["eye_phase_ps"]), int(values["eye_bits"])


def fails(result):
    return result.returncode != 0 and "eye_opening_mv" not in result.stdout


# KNOWN ANSWERS
def test_open_eye_with_an_echo(tmp_path):
    # Worst one 5 - 1 mV, worst zero -5 + 1 mV: 8 mV open, sampled once the late output has begun
    opening, phase, count = figures(run(write_wave(tmp_path / "w.txt"), cwd=tmp_path))
    assert opening == pytest.approx(8.0, abs=1e-6)
    assert 28 <= round(phase / (STEP * 1e12)) < 28 + PER_BIT
    assert count == BITS - 1


def test_first_bit_skips_the_start(tmp_path):
    _, _, count = figures(run(write_wave(tmp_path / "w.txt"), "--first-bit", "20", cwd=tmp_path))
    assert count == BITS - 1 - 20


def test_inverted_output_closes_the_eye(tmp_path):
    opening, _, _ = figures(run(write_wave(tmp_path / "w.txt", sign=-1.0), cwd=tmp_path))
    assert opening == pytest.approx(-12.0, abs=1e-6)


@pytest.mark.parametrize("where", [3, BITS - 4])
def test_weak_one_early_or_late(tmp_path, where):
    bits = prbs7.prbs7(BITS)
    bits[where] = 1
    path = write_wave(tmp_path / "w.txt", bits=bits, weak=(where, 2e-3))
    opening, _, _ = figures(run(path, cwd=tmp_path))
    assert opening == pytest.approx(2.0 + 4.0, abs=1e-6)


@pytest.mark.parametrize("where", [3, BITS - 4])
def test_weak_zero_early_or_late(tmp_path, where):
    bits = prbs7.prbs7(BITS)
    bits[where] = 0
    path = write_wave(tmp_path / "w.txt", bits=bits, weak=(where, -1.5e-3))
    opening, _, _ = figures(run(path, cwd=tmp_path))
    assert opening == pytest.approx(4.0 + 1.5, abs=1e-6)


# BROKEN INPUTS
def test_missing_wave_fails(tmp_path):
    assert fails(run(tmp_path / "absent.txt", cwd=tmp_path))


def test_garbled_row_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert fails(run(path, cwd=tmp_path))


def test_bit_value_other_than_zero_or_one_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    words = lines[300].split()
    lines[300] = " ".join(words[:2] + ["2"] + words[3:])
    path.write_text("\n".join(lines) + "\n")
    assert fails(run(path, cwd=tmp_path))


def test_missing_rows_fail(tmp_path):
    keep = np.ones(BITS * PER_BIT, dtype=bool)
    keep[500:510] = False
    assert fails(run(write_wave(tmp_path / "w.txt", rows=keep), cwd=tmp_path))


def test_one_sided_pattern_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt", bits=[1] * BITS)
    assert fails(run(path, cwd=tmp_path))


def test_first_bit_beyond_the_wave_fails(tmp_path):
    assert fails(run(write_wave(tmp_path / "w.txt"), "--first-bit", str(BITS), cwd=tmp_path))
