import sys
from pathlib import Path

import numpy as np
import pytest

from tool_runner import run_tool

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import prbs7  # noqa: E402

BIT_TIME = 2e-9
BIT_COUNT = 64


def run(*args, cwd, signoff_dir=None):
    return run_tool("bit_errors.py", *args, cwd=cwd, signoff_dir=signoff_dir)


def figure(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("bit_errors = ")
    return int(lines[0].split("=")[1])


def fails(result):
    return result.returncode != 0 and "bit_errors" not in result.stdout


def write_wave(path, bits=None, flipped=(), sign=1.0, done_at=1.0e-6, supply=1.8, stop=None,
               bit_time=BIT_TIME, delay=0.3e-9):
    # A received wave late by delay with a 0.4 ns edge, 5 mV of noise-free swing
    bits = np.array(prbs7.prbs7(BIT_COUNT) if bits is None else bits)
    bits[list(flipped)] ^= 1
    stop = prbs7.PATTERN_START + BIT_COUNT * bit_time + 50e-9 if stop is None else stop
    time = np.arange(0.0, stop, 37e-12)
    index = np.floor((time - prbs7.PATTERN_START - delay) / bit_time).astype(int)
    level = np.where(bits[np.clip(index, 0, BIT_COUNT - 1)] == 1, 5e-3, -5e-3)
    level[(index < 0) | (index >= BIT_COUNT)] = 0.0
    output = sign * np.convolve(level, np.ones(11) / 11, mode="same")
    done = np.where(time >= done_at, supply, 0.0)
    np.savetxt(path, np.column_stack([time, output, done]), fmt="% .8e",
               header="time v(outp)-v(outn) v(done)", comments=" ")
    return path


def test_clean_wave(tmp_path):
    assert figure(run(write_wave(tmp_path / "w.txt"), cwd=tmp_path)) == 0


def test_three_flipped_bits(tmp_path):
    path = write_wave(tmp_path / "w.txt", flipped=(0, 17, 63))
    assert figure(run(path, cwd=tmp_path)) == 3


@pytest.mark.parametrize("delay", [1.0e-9, 1.5e-9])
def test_late_output_sampled_at_its_own_centres(tmp_path, delay):
    # At 1 ns the output's edges fall on the input's bit centres
    path = write_wave(tmp_path / "w.txt", delay=delay, stop=prbs7.PATTERN_START + 140e-9)
    assert figure(run(path, cwd=tmp_path)) == 0


def test_late_output_with_flipped_bits(tmp_path):
    path = write_wave(tmp_path / "w.txt", delay=1.0e-9, flipped=(5, 40, 41),
                      stop=prbs7.PATTERN_START + 140e-9)
    assert figure(run(path, cwd=tmp_path)) == 3


def test_late_inverted_wave(tmp_path):
    path = write_wave(tmp_path / "w.txt", delay=1.0e-9, sign=-1.0, stop=prbs7.PATTERN_START + 140e-9)
    assert figure(run(path, cwd=tmp_path)) == 64


def test_inverted_wave(tmp_path):
    assert figure(run(write_wave(tmp_path / "w.txt", sign=-1.0), cwd=tmp_path)) == 64


def test_half_bit_rate(tmp_path):
    path = write_wave(tmp_path / "w.txt", bit_time=2 * BIT_TIME)
    assert figure(run(path, cwd=tmp_path)) > 10


def test_low_supply(tmp_path):
    assert figure(run(write_wave(tmp_path / "w.txt", supply=1.62), cwd=tmp_path)) == 0


def test_done_after_pattern_start(tmp_path):
    path = write_wave(tmp_path / "w.txt", done_at=prbs7.PATTERN_START + 1e-9)
    assert figure(run(path, cwd=tmp_path)) == 64


def test_done_never_rises(tmp_path):
    path = write_wave(tmp_path / "w.txt", done_at=1.0)
    assert figure(run(path, cwd=tmp_path)) == 64


def test_read_from_run_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    write_wave(folder / "chain_wave.txt", flipped=(5,))
    assert figure(run("chain_wave.txt", cwd=tmp_path, signoff_dir=folder)) == 1


def test_short_wave(tmp_path):
    last_centre = prbs7.bit_centres()[-1]
    path = write_wave(tmp_path / "w.txt", stop=last_centre - 0.2e-9)
    assert fails(run(path, cwd=tmp_path))


def test_missing_file(tmp_path):
    assert fails(run(tmp_path / "none.txt", cwd=tmp_path))


def test_empty_file(tmp_path):
    (tmp_path / "w.txt").write_text("")
    assert fails(run(tmp_path / "w.txt", cwd=tmp_path))


@pytest.mark.parametrize("change", ["text", "column", "header", "nan"])
def test_garbled_file(tmp_path, change):
    path = write_wave(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    if change == "text":
        lines[500] = lines[500].replace("e", "x", 1)
    elif change == "column":
        lines[500] = " ".join(lines[500].split()[:2])
    elif change == "header":
        lines = lines[1:]
    else:
        lines[500] = " ".join(lines[500].split()[:2] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    assert fails(run(path, cwd=tmp_path))


def test_no_argument(tmp_path):
    assert fails(run(cwd=tmp_path))
