import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import prbs7  # noqa: E402

FIRST_BITS = "0000001000001100001010001111"  # PRBS7 from the all-ones seed


def generated():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "prbs7.py")],
                            capture_output=True, text=True, check=True, timeout=60)
    return result.stdout


def pwl_points(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
    body = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    numbers = " ".join(body).split("PWL(", 1)[1].rsplit(")", 1)[0].split()
    points = np.array(numbers, dtype=float).reshape(-1, 2)
    return points[:, 0], points[:, 1]


def test_known_first_bits():
    assert "".join(map(str, prbs7.prbs7(len(FIRST_BITS)))) == FIRST_BITS


def test_recurrence_and_period():
    bits = prbs7.prbs7(3 * 127)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64


def test_zero_seed_refused():
    with pytest.raises(ValueError):
        prbs7.prbs7(8, seed=0)


def test_bit_timing():
    centres = np.array(prbs7.bit_centres())
    assert len(centres) == 64
    assert centres[0] == pytest.approx(prbs7.PATTERN_START + 1e-9)
    assert np.allclose(np.diff(centres), 2e-9)


def test_pattern_levels():
    text = generated()
    time, current = pwl_points(text, "ipd_p")
    bits = np.array(prbs7.pattern_bits())
    sampled = np.interp(prbs7.bit_centres(), time, current)
    assert np.allclose(sampled, np.where(bits == 1, 40e-6, -40e-6))
    assert np.all(np.diff(time) > 0)
    before = time < prbs7.PATTERN_START
    assert np.all(current[before] == 0)
    assert current[-1] == 0

    # every change of level takes exactly one edge time
    moving = np.flatnonzero(np.diff(current) != 0)
    assert np.allclose(np.diff(time)[moving], 100e-12)


def test_sources_are_opposite():
    text = generated()
    time_p, current_p = pwl_points(text, "ipd_p")
    time_n, current_n = pwl_points(text, "ipd_n")
    assert np.array_equal(time_p, time_n)
    assert np.array_equal(current_p, -current_n + 0.0)
    assert "ipd_p 0 inp PWL(" in text and "ipd_n 0 inn PWL(" in text


def test_header_and_committed_copy():
    text = generated()
    first = text.splitlines()[0]
    assert first.startswith("*") and "tools/prbs7.py" in first and "not edit" in first
    assert (ROOT / "benches" / "chain_pattern.inc").read_text() == text


def test_current_direction_in_ngspice(tmp_path):
    # A 1 kOhm load on each input: a 1 bit must pull inp up and inn down.
    (tmp_path / "pattern.inc").write_text(generated())
    (tmp_path / "deck.sp").write_text(
        "pattern direction\n.include pattern.inc\nrp inp 0 1k\nrn inn 0 1k\n"
        f".control\nset num_threads=1\ntran 10p {prbs7.bit_centres()[6] + 10e-9:.9g}\n"
        f"meas tran zero_p find v(inp) at={prbs7.bit_centres()[0]}\n"
        f"meas tran one_p find v(inp) at={prbs7.bit_centres()[6]}\n"
        f"meas tran one_n find v(inn) at={prbs7.bit_centres()[6]}\n"
        ".endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("zero_p", "one_p", "one_n"):
            figures[parts[0].strip()] = float(parts[1])
    assert prbs7.prbs7(7)[0] == 0 and prbs7.prbs7(7)[6] == 1
    assert figures["zero_p"] == pytest.approx(-40e-3, rel=1e-3)
    assert figures["one_p"] == pytest.approx(40e-3, rel=1e-3)
    assert figures["one_n"] == pytest.approx(-40e-3, rel=1e-3)
