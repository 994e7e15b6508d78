import pytest

from tool_runner import run_tool


def run(path, expect):
    return run_tool("headroom.py", path, "--expect", expect)


def margin(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "sat_margin_mv"
    return float(value)


def fails(result):
    return result.returncode != 0 and "sat_margin_mv" not in result.stdout


def write_log(path, lines):
    path.write_text("ngspice output\ncm1_error_mv = 0.3\n" + "".join(line + "\n" for line in lines))
    return path


TAIL = "headroom xr_s1tb 0.3487 0.1935"      # 155.2 mV
STEERED = "headroom xr_s1tc 0.3486 0.2109"   # 137.7 mV
PMOS = "headroom xr_c1o -0.8269 -0.2306"     # 596.3 mV


@pytest.mark.parametrize("order", [(TAIL, STEERED, PMOS), (PMOS, STEERED, TAIL), (STEERED, TAIL, PMOS)])
def test_least_margin_in_any_order(tmp_path, order):
    assert margin(run(write_log(tmp_path / "run.log", order), 3)) == pytest.approx(137.7)


def test_pmos_magnitudes(tmp_path):
    assert margin(run(write_log(tmp_path / "run.log", [PMOS]), 1)) == pytest.approx(596.3)


def test_triode_is_negative(tmp_path):
    path = write_log(tmp_path / "run.log", [TAIL, "headroom xr_s2tb 0.1000 0.2000"])
    assert margin(run(path, 2)) == pytest.approx(-100.0)


def test_millivolts(tmp_path):
    path = write_log(tmp_path / "run.log", ["headroom xbias.xp5 0.2623 0.2500"])
    assert margin(run(path, 1)) == pytest.approx(12.3)


def test_run_folder(tmp_path):
    write_log(tmp_path / "run.log", [TAIL])
    assert margin(run_tool("headroom.py", "run.log", "--expect", 1, signoff_dir=tmp_path)) == pytest.approx(155.2)


@pytest.mark.parametrize("lines", [
    [TAIL, "headroom xr_s1tc 0.3486"],
    [TAIL, "headroom xr_s1tc 0.3486 vdsat"],
    [TAIL, "headroom xr_s1tc nan 0.2109"],
    [TAIL, TAIL],
])
def test_garbled_lines_fail(tmp_path, lines):
    assert fails(run(write_log(tmp_path / "run.log", lines), 2))


def test_missing_device_fails(tmp_path):
    assert fails(run(write_log(tmp_path / "run.log", [TAIL, STEERED]), 3))


def test_no_lines_fail(tmp_path):
    assert fails(run(write_log(tmp_path / "run.log", []), 1))


def test_missing_file_fails(tmp_path):
    assert fails(run(tmp_path / "absent.log", 1))
