import math

import numpy as np
import pytest

from tool_runner import run_tool

RELEASE = 500e-9
ENABLE = 1.2e-6


def run(path):
    return run_tool("settle_margin.py", path)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert set(values) == {"settle_ns", "wait_margin_ns"}
    return float(values["settle_ns"]), float(values["wait_margin_ns"])


def fails(result):
    return result.returncode != 0 and "settle_ns" not in result.stdout


def write_wave(path, cm_tau=50e-9, cm_step=1.3, diff_tau=20e-9, diff_step=10e-3,
               enable_at=ENABLE, supply=1.8, release=RELEASE):
    # Both outputs settle exponentially from RELEASE; the enable steps up at enable_at and
    # reset ramps up over 1 ns to its end at release, crossing 0.8 V a little before it
    time = np.arange(0.0, 1.4e-6, 0.5e-9)
    after = np.clip(time - RELEASE, 0.0, None)
    common = 1.3 - cm_step * np.exp(-after / cm_tau)
    differential = -0.5e-3 + diff_step * np.exp(-after / diff_tau)
    enable = np.where(time >= enable_at, supply, 0.0)
    reset = np.clip((time - release + 1e-9) / 1e-9, 0.0, 1.0) * supply
    np.savetxt(path, np.column_stack([time, common, differential, enable, reset]), fmt="% .10e",
               header="time cm vdiff v(cmp_en) v(rst_n)", comments=" ")
    return path


def expected_ns(tau, step, band):
    # the band is taken about the value at enable, which still carries a small tail
    tail = abs(step) * math.exp(-(ENABLE - RELEASE) / tau)
    return tau * math.log(abs(step) / (band + tail)) * 1e9


def test_common_mode_sets_the_time(tmp_path):
    settle, margin = figures(run(write_wave(tmp_path / "w.txt")))
    assert settle == pytest.approx(expected_ns(50e-9, 1.3, 5e-3), rel=0.01)
    assert margin == pytest.approx((ENABLE - RELEASE) * 1e9 - settle, abs=1.0)


def test_differential_sets_the_time(tmp_path):
    path = write_wave(tmp_path / "w.txt", cm_tau=10e-9, diff_tau=100e-9)
    settle, _ = figures(run(path))
    assert settle == pytest.approx(expected_ns(100e-9, 10e-3, 0.2e-3), rel=0.01)


def test_slower_loop_doubles_the_time(tmp_path):
    fast, _ = figures(run(write_wave(tmp_path / "a.txt", cm_tau=40e-9)))
    slow, _ = figures(run(write_wave(tmp_path / "b.txt", cm_tau=80e-9)))
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_falling_common_mode(tmp_path):
    settle, _ = figures(run(write_wave(tmp_path / "w.txt", cm_step=-0.4)))
    assert settle == pytest.approx(expected_ns(50e-9, 0.4, 5e-3), rel=0.01)


def test_low_supply_enable(tmp_path):
    settle, _ = figures(run(write_wave(tmp_path / "w.txt", supply=1.62)))
    assert settle == pytest.approx(expected_ns(50e-9, 1.3, 5e-3), rel=0.01)


def test_still_moving_at_enable(tmp_path):
    # 0.56 mV/ns at enable leaves the 5 mV band 9 ns before it
    _, margin = figures(run(write_wave(tmp_path / "w.txt", cm_tau=400e-9)))
    assert margin == pytest.approx(8.8, abs=1.0)


def test_no_enable_fails(tmp_path):
    assert fails(run(write_wave(tmp_path / "w.txt", enable_at=2e-6)))


def test_enable_before_release_fails(tmp_path):
    assert fails(run(write_wave(tmp_path / "w.txt", release=1.3e-6)))


def test_release_read_from_reset(tmp_path):
    # a release 100 ns later leaves the same settling after it and 100 ns less margin
    _, early = figures(run(write_wave(tmp_path / "a.txt")))
    path = write_wave(tmp_path / "b.txt")
    data = np.loadtxt(path, skiprows=1)
    data[:, 4] = np.clip((data[:, 0] - RELEASE - 100e-9 + 1e-9) / 1e-9, 0.0, 1.0) * 1.8
    np.savetxt(path, data, fmt="% .10e", header="time cm vdiff v(cmp_en) v(rst_n)", comments=" ")
    settle, late = figures(run(path))
    assert late == pytest.approx(early, abs=0.5)
    assert settle == pytest.approx(expected_ns(50e-9, 1.3, 5e-3) - 100, rel=0.02)


def test_reset_never_released_fails(tmp_path):
    assert fails(run(write_wave(tmp_path / "w.txt", release=2e-6)))


def test_missing_file_fails(tmp_path):
    assert fails(run(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time cm vdiff v(cmp_en) v(rst_n)\n 0 1.2 x 0 0\n 1e-9 1.2 0 0 0\n")
    assert fails(run(path))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time cm vdiff v(cmp_en)\n 0 1.2 0 0\n 1e-9 1.2 0 0\n")
    assert fails(run(path))
