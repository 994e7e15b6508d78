import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sar_bench  # noqa: E402
import tia_fit  # noqa: E402
from sar_bench import BenchError  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.coef"

FAULTS = ROOT / "tests" / "faults"
FAST_STEP_PS = 1000  # the model's results at 1 ns match those at 100 ps for these cases
UNITS = [1, 2, 4, 8, 16, 32]
CASES = 100          # the testbench's calibrations, the last SWAP_CASES of them with cal_swap high
SWAP_CASES = 50


def binary_steps(unit=0.3e-6, units=UNITS):
    steps = {"dac_zero": sum(units) * unit}
    steps.update({f"dac_bit{bit}": -2 * count * unit for bit, count in enumerate(units)})
    return steps


def measured_values():
    return {**binary_steps(), "cmp_offset": 1e-4, "cmp_offset_swap": -1e-4}


# COEFFICIENT FILES
def test_reads_coefficients(tmp_path):
    path = tmp_path / "a.coef"
    path.write_text("# amplifier\nrf 1750  # ohm\n\nc_in 2.6e-13\n")
    assert sar_bench.read_coefficients(path) == {"rf": 1750.0, "c_in": 2.6e-13}


@pytest.mark.parametrize("text", [
    "",
    "# only a comment\n",
    "rf 1750 ohm\n",
    "rf\n",
    "rf 17x0\n",
    "rf nan\n",
    "rf 1750\nrf 1800\n",
])
def test_garbled_coefficients_fail(tmp_path, text):
    path = tmp_path / "a.coef"
    path.write_text(text)
    with pytest.raises(BenchError):
        sar_bench.read_coefficients(path)


def test_missing_coefficients_fail(tmp_path):
    with pytest.raises(BenchError):
        sar_bench.read_coefficients(tmp_path / "absent.coef")


def test_nominal_file_has_the_amplifier():
    amplifier = sar_bench.read_coefficients(NOMINAL)
    assert set(tia_fit.KEYS) == set(amplifier)


# DAC LINEARITY
def test_currents_add():
    currents = sar_bench.code_currents(binary_steps(unit=1e-6))
    assert currents[0] == pytest.approx(63e-6)
    assert currents[32] == pytest.approx(-1e-6)
    assert currents[63] == pytest.approx(-63e-6)


def test_binary_dac_has_no_dnl():
    assert sar_bench.worst_dnl(binary_steps()) == pytest.approx(0.0, abs=1e-9)


def test_wide_top_step():
    # 34 units in bit 5: the step from 31 to 32 moves 3 units against a mean of 65/63
    dnl = sar_bench.worst_dnl(binary_steps(units=[1, 2, 4, 8, 16, 34]))
    assert dnl == pytest.approx(3 * 63 / 65 - 1, rel=1e-9)


def test_worst_dnl_keeps_its_sign():
    # 33 units in bit 5: +0.97 at code 31 against -0.016 elsewhere; 31 units: -1 against +0.016
    assert sar_bench.worst_dnl(binary_steps(units=[1, 2, 4, 8, 16, 33])) == pytest.approx(
        4 * 63 / 128 - 1, rel=1e-9)
    assert sar_bench.worst_dnl(binary_steps(units=[1, 2, 4, 8, 16, 31])) == pytest.approx(
        -1.0, abs=1e-9)


def test_worst_dnl_in_either_order():
    # Bit 0 at 0.5 units: -0.496 at code 0, then +0.512 at code 1.
    # Bit 0 at 1.5 units: +0.488 at code 0, then -0.504 at code 1.
    assert sar_bench.worst_dnl(binary_steps(units=[0.5, 2, 4, 8, 16, 32])) == pytest.approx(
        3 * 63 / 125 - 1, rel=1e-9)
    assert sar_bench.worst_dnl(binary_steps(units=[1.5, 2, 4, 8, 16, 32])) == pytest.approx(
        63 / 127 - 1, rel=1e-9)


def test_crossed_bits_show():
    # bits 3 and 4 exchanged: from code 15 to 16 the current rises by 15 units
    dnl = sar_bench.worst_dnl(binary_steps(units=[1, 2, 4, 16, 8, 32]))
    assert dnl == pytest.approx(-15 - 1, rel=1e-9)


def test_dac_without_span_fails():
    with pytest.raises(BenchError):
        sar_bench.worst_dnl(binary_steps(unit=0.0))


# ICARUS OUTPUT
def test_reads_count():
    assert sar_bench.read_count("tb", "cases = 3\nfailures = 2\n", "failures") == 2


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 2.5\n", "failures = 1\nfailures = 0\n"])
def test_garbled_count_fails(text):
    with pytest.raises(BenchError):
        sar_bench.read_count("tb", text, "failures")


@pytest.mark.parametrize("text, counts", [
    ("cases = 100\nfailed_cases = 0\nfailures = 0\n", (100, 0, 0)),
    ("cases = 100\nfailed_cases = 3\nfailures = 7\n", (100, 7, 3)),
])
def test_reads_the_testbench_counts(monkeypatch, tmp_path, text, counts):
    monkeypatch.setattr(sar_bench, "run_icarus", lambda *args, **kwargs: text)
    assert sar_bench.run_sar(tmp_path, NOMINAL) == counts


@pytest.mark.parametrize("text", [
    "cases = 0\nfailed_cases = 0\nfailures = 0\n",
    "cases = 100\nfailures = 0\n",
    "cases = 100\nfailed_cases = 3\nfailures = 0\n",
    "cases = 100\nfailed_cases = 0\nfailures = 2\n",
    "cases = 10\nfailed_cases = 11\nfailures = 20\n",
])
def test_inconsistent_testbench_counts_fail(monkeypatch, tmp_path, text):
    monkeypatch.setattr(sar_bench, "run_icarus", lambda *args, **kwargs: text)
    with pytest.raises(BenchError):
        sar_bench.run_sar(tmp_path, NOMINAL)


# BENCHES IN ICARUS
def coefficient_file(folder):
    path = folder / "coefficients.txt"
    values = {**sar_bench.read_coefficients(NOMINAL), **measured_values()}
    tia_fit.write_coefficients(path, values, "nominal amplifier, binary DAC of 0.3 uA units")
    return path


def run_sar(folder, coefficients, sar=sar_bench.SAR):
    return sar_bench.run_sar(folder, coefficients, logic=(sar,), step_ps=FAST_STEP_PS)


def test_gate_mode_refuses_a_short_coefficient_file(tmp_path):
    path = tmp_path / "short.coef"
    path.write_text("rf 1750\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sar_bench.py"), "--netlist",
                             str(sar_bench.SAR), "--coefficients", str(path), "--folder", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "gate_failures" not in result.stdout


def faulted_sar(folder, patch):
    copy = folder / "faulted"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(sar_bench.SAR, copy / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, check=True,
                   capture_output=True)
    return copy / "rtl" / "sar_cal.sv"


def slipped_sar(folder, old, new, count=1):
    sar = folder / "sar_cal.sv"
    text = sar_bench.SAR.read_text()
    assert text.count(old) == count
    sar.write_text(text.replace(old, new))
    return sar


def test_sar_bench_passes_the_design(tmp_path):
    assert run_sar(tmp_path, coefficient_file(tmp_path)) == (CASES, 0, 0)


def test_sar_bench_fails_every_case_of_five_decisions(tmp_path):
    sar = faulted_sar(tmp_path, "sar_five_decisions.patch")
    cases, failures, failed_cases = run_sar(tmp_path, coefficient_file(tmp_path), sar)
    assert cases == CASES and failed_cases == CASES and failures >= CASES


def test_sar_bench_fails_every_swap_case_of_an_uninverted_decision(tmp_path):
    sar = faulted_sar(tmp_path, "sar_swap_uninverted.patch")
    cases, failures, failed_cases = run_sar(tmp_path, coefficient_file(tmp_path), sar)
    assert cases == CASES and failed_cases == SWAP_CASES and failures >= SWAP_CASES


def test_sar_bench_sees_a_mean_without_rounding(tmp_path):
    # (a + b) >> 1 is half a code low whenever a + b is odd, in both candidate means
    sar = slipped_sar(tmp_path, " + 7'd1) >> 1", ") >> 1", count=2)
    _, failures, failed_cases = run_sar(tmp_path, coefficient_file(tmp_path), sar)
    assert 0 < failed_cases <= SWAP_CASES and failures >= failed_cases


def test_sar_bench_fails_without_a_key(tmp_path):
    path = coefficient_file(tmp_path)
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("dac_bit2 ")))
    with pytest.raises(BenchError):
        run_sar(tmp_path, path)


def test_sar_bench_fails_without_a_file(tmp_path):
    with pytest.raises(BenchError):
        run_sar(tmp_path, tmp_path / "absent.txt")


def test_reset_test_passes_the_design(tmp_path):
    assert sar_bench.run_reset(tmp_path) == 0


@pytest.mark.parametrize("line", ["      done   <= 1'b0;\n", "      swap   <= 1'b0;\n"])
def test_reset_test_counts_an_unreset_flop(tmp_path, line):
    sar = slipped_sar(tmp_path, line, "")
    result = sar_bench.run_icarus(tmp_path, "sar_cal_reset_tb", [sar_bench.RESET_BENCH, sar])
    assert sar_bench.read_count("tb", result, "reset_unknowns") > 100


def test_bench_fails_outside_signoff(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sar_bench.py")], cwd=tmp_path,
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "failures" not in result.stdout
