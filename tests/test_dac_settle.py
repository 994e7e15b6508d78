import math

import numpy as np
import pytest

from tool_runner import run_tool

HEADER = "time v(clk) v(cmp_en) unit v(rep_gate)"
POWER_UP = 500e-9  # supply valid, first clock edge
END = 1.95e-6
UNIT = 5e-6
NDAC = 0.9


def run(path):
    return run_tool("dac_settle.py", path)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(values) == ["dac_decision_ns", "dac_full_scale_ua", "ndac_left_mv", "dac_error_pct",
                            "dac_settle_pct"]
    return {name: float(value) for name, value in values.items()}


def fails(result):
    return result.returncode != 0 and "dac_settle_pct" not in result.stdout


def clock(time, supply, stop=END):
    # 50 MHz from POWER_UP with 100 ps edges, high for 9.9 ns after each rising edge
    phase = np.mod(time - POWER_UP, 20e-9)
    level = np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 10e-9) / 100e-12, 0, 1)
    return np.where((time >= POWER_UP) & (time < stop), level * supply, 0.0)


def settled(time, start, tau, share):
    return 1 - share * np.exp(-np.clip(time - start, 0, None) / tau)


def write_wave(path, tau=150e-9, share=1.0, unit=UNIT, enable_at=1190.2e-9, supply=1.8,
               clock_stop=END, sign=1):
    # ndac and the unit current settle exponentially from POWER_UP; cmp_en rises 0.2 ns after
    # the falling clock edge at enable_at - 0.2 ns, so the first decision is at enable_at + 9.8 ns
    time = np.arange(0.0, END + 1e-15, 50e-12)
    shape = settled(time, POWER_UP, tau, share)
    enable = np.clip((time - enable_at) / 100e-12, 0, 1) * supply
    columns = [time, clock(time, supply, clock_stop), enable, sign * unit * shape, NDAC - 0.05 * (1 - shape)]
    np.savetxt(path, np.column_stack(columns), fmt="% .12e", header=HEADER, comments=" ")
    return path


def edge(at, supply=1.8):
    return at + 100e-12 * 0.8 / supply


def expected(decision, tau=150e-9, share=1.0):
    at = 1 - share * math.exp(-(decision - POWER_UP) / tau)
    end = 1 - share * math.exp(-(END - POWER_UP) / tau)
    return 100 * (at / end - 1)


# KNOWN ANSWERS
def test_still_settling_at_the_decision(tmp_path):
    values = figures(run(write_wave(tmp_path / "w.txt")))
    decision = edge(1200e-9)
    assert values["dac_decision_ns"] == pytest.approx(decision * 1e9, abs=0.01)
    assert values["dac_error_pct"] == pytest.approx(expected(decision), rel=1e-3)
    assert values["dac_error_pct"] == pytest.approx(-0.9338, abs=1e-3)
    assert values["dac_settle_pct"] == pytest.approx(-values["dac_error_pct"], abs=1e-5)
    assert values["dac_full_scale_ua"] == pytest.approx(63 * 5.0, rel=1e-4)
    assert values["ndac_left_mv"] == pytest.approx(-0.4669, abs=1e-3)


def test_slower_reference(tmp_path):
    values = figures(run(write_wave(tmp_path / "w.txt", tau=300e-9)))
    assert values["dac_error_pct"] == pytest.approx(expected(edge(1200e-9), tau=300e-9), rel=1e-3)


def test_twice_the_unit_current(tmp_path):
    single = figures(run(write_wave(tmp_path / "a.txt")))
    double = figures(run(write_wave(tmp_path / "b.txt", unit=2 * UNIT)))
    assert double["dac_full_scale_ua"] == pytest.approx(2 * single["dac_full_scale_ua"], rel=1e-6)
    assert double["dac_error_pct"] == pytest.approx(single["dac_error_pct"], rel=1e-6)


def test_twice_the_step_left(tmp_path):
    single = figures(run(write_wave(tmp_path / "a.txt", share=0.5)))
    double = figures(run(write_wave(tmp_path / "b.txt", share=1.0)))
    assert double["dac_settle_pct"] == pytest.approx(2 * single["dac_settle_pct"], rel=0.01)


def test_settling_from_above(tmp_path):
    values = figures(run(write_wave(tmp_path / "w.txt", share=-1.0)))
    assert values["dac_error_pct"] == pytest.approx(expected(edge(1200e-9), share=-1.0), rel=1e-3)
    assert values["dac_error_pct"] > 0.9
    assert values["dac_settle_pct"] == pytest.approx(values["dac_error_pct"], abs=1e-5)


def test_later_enable_moves_the_decision(tmp_path):
    values = figures(run(write_wave(tmp_path / "w.txt", enable_at=1290.2e-9)))
    decision = edge(1300e-9)
    assert values["dac_decision_ns"] == pytest.approx(decision * 1e9, abs=0.01)
    assert values["dac_error_pct"] == pytest.approx(expected(decision), rel=1e-3)


def test_low_supply(tmp_path):
    values = figures(run(write_wave(tmp_path / "w.txt", supply=1.62)))
    decision = edge(1200e-9, 1.62)
    assert values["dac_decision_ns"] == pytest.approx(decision * 1e9, abs=0.01)
    assert values["dac_error_pct"] == pytest.approx(expected(decision), rel=1e-3)


# REFUSED INPUTS
def test_enable_never_rises_fails(tmp_path):
    assert fails(run(write_wave(tmp_path / "w.txt", enable_at=3e-6)))


def test_no_clock_edge_after_enable_fails(tmp_path):
    assert fails(run(write_wave(tmp_path / "w.txt", clock_stop=1.19e-6)))


def test_reversed_current_fails(tmp_path):
    result = run(write_wave(tmp_path / "w.txt", sign=-1))
    assert fails(result) and "not positive" in result.stderr


def test_missing_file_fails(tmp_path):
    assert fails(run(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = write_wave(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert fails(run(path))


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(clk) v(cmp_en) unit\n 0 0 0 5e-6\n 1e-9 0 0 5e-6\n 2e-9 0 0 5e-6\n")
    assert fails(run(path))
