import numpy as np
import pytest

from tool_runner import run_tool

FREQUENCY = np.logspace(3, 10, 701)


def run(*args, cwd):
    return run_tool("loop_margin.py", *args, cwd=cwd)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.strip().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    assert list(values) == ["pm_main_deg", "pm_cmfb1_deg", "pm_cmfb2_deg", "pm_bias_deg"]
    return values


def fails(result):
    return result.returncode != 0 and "pm_" not in result.stdout


def write_probes(path, gain, current_ratio=None, frequency=FREQUENCY):
    # Ratios that give back the wanted T through the double-injection formula:
    # with Ti chosen, Tv = (T Ti + 2 T + 1)/(Ti - T).
    current_ratio = 3 * gain + 5 if current_ratio is None else current_ratio
    voltage_ratio = (gain * current_ratio + 2 * gain + 1) / (current_ratio - gain)
    columns = [frequency, voltage_ratio.real, voltage_ratio.imag,
               current_ratio.real, current_ratio.imag]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e",
               header="frequency tv tv ti ti", comments=" ")
    return path


def two_pole(dc_gain, pole1, pole2, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_margin(dc_gain, pole1, pole2):
    # |T| = 1 is a quadratic in f^2
    b = pole1 ** 2 + pole2 ** 2
    c = (pole1 * pole2) ** 2 * (1 - dc_gain ** 2)
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * c)) / 2)
    return 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))


def stepped_phase(first, second):
    # |T| crosses 1 three times (10, 40 and 126 MHz), and the phase steps from
    # first to second degrees between the first and the second crossing.
    level = np.interp(np.log10(FREQUENCY), [3, 7, 7.3, 7.9, 8.3, 10], [1, 0, -0.3, 0.3, -0.3, -2])
    phase = np.where(FREQUENCY < 2e7, first, second)
    return 10 ** level * np.exp(1j * np.radians(phase))


@pytest.fixture
def stable(tmp_path):
    return write_probes(tmp_path / "stable.txt", two_pole(1000, 1e4, 1e7))


def test_two_pole_loop(tmp_path, stable):
    main = write_probes(tmp_path / "main.txt", two_pole(100, 1e6, 1e8))
    values = figures(run(main, stable, stable, stable, cwd=tmp_path))
    expected = two_pole_margin(100, 1e6, 1e8)
    assert 50 < expected < 55
    assert values["pm_main_deg"] == pytest.approx(expected, abs=0.3)
    assert values["pm_cmfb1_deg"] == pytest.approx(two_pole_margin(1000, 1e4, 1e7), abs=0.3)


def test_equal_ratios(tmp_path, stable):
    gain = two_pole(100, 1e6, 1e8)
    main = write_probes(tmp_path / "main.txt", gain, current_ratio=2 * gain + 1)
    values = figures(run(main, stable, stable, stable, cwd=tmp_path))
    assert values["pm_main_deg"] == pytest.approx(two_pole_margin(100, 1e6, 1e8), abs=0.3)


def test_files_keep_their_names(tmp_path, stable):
    wide = write_probes(tmp_path / "wide.txt", two_pole(100, 1e6, 1e9))
    narrow = write_probes(tmp_path / "narrow.txt", two_pole(100, 1e6, 3e7))
    middle = write_probes(tmp_path / "middle.txt", two_pole(100, 1e6, 1e8))
    values = figures(run(stable, wide, narrow, middle, cwd=tmp_path))
    assert values["pm_cmfb1_deg"] == pytest.approx(two_pole_margin(100, 1e6, 1e9), abs=0.3)
    assert values["pm_cmfb2_deg"] == pytest.approx(two_pole_margin(100, 1e6, 3e7), abs=0.3)
    assert values["pm_bias_deg"] == pytest.approx(two_pole_margin(100, 1e6, 1e8), abs=0.3)


@pytest.mark.parametrize("first, second", [(-150, -120), (-120, -150)])
def test_worst_of_three_crossings(tmp_path, stable, first, second):
    main = write_probes(tmp_path / "main.txt", stepped_phase(first, second))
    values = figures(run(main, stable, stable, stable, cwd=tmp_path))
    assert values["pm_main_deg"] == pytest.approx(30.0, abs=1e-6)


def test_negative_margin(tmp_path, stable):
    main = write_probes(tmp_path / "main.txt", stepped_phase(-200, -200))
    values = figures(run(main, stable, stable, stable, cwd=tmp_path))
    assert values["pm_main_deg"] == pytest.approx(-20.0, abs=1e-6)


def test_no_crossing(tmp_path, stable):
    main = write_probes(tmp_path / "main.txt", 2 + 1e3 / (1 + 1j * FREQUENCY / 1e4))
    assert fails(run(main, stable, stable, stable, cwd=tmp_path))


def test_missing_file(tmp_path, stable):
    assert fails(run(stable, tmp_path / "none.txt", stable, stable, cwd=tmp_path))


def test_empty_file(tmp_path, stable):
    (tmp_path / "empty.txt").write_text("")
    assert fails(run(stable, stable, stable, tmp_path / "empty.txt", cwd=tmp_path))


def test_real_columns(tmp_path, stable):
    gain = two_pole(100, 1e6, 1e8)
    np.savetxt(tmp_path / "real.txt", np.column_stack([FREQUENCY, gain.real, gain.real]),
               header="frequency tv ti", comments=" ")
    assert fails(run(tmp_path / "real.txt", stable, stable, stable, cwd=tmp_path))


def test_garbled_row(tmp_path, stable):
    lines = stable.read_text().splitlines()
    lines[300] = lines[300][:20]
    (tmp_path / "cut.txt").write_text("\n".join(lines) + "\n")
    assert fails(run(stable, tmp_path / "cut.txt", stable, stable, cwd=tmp_path))


def test_wrong_count(tmp_path, stable):
    assert fails(run(stable, stable, stable, cwd=tmp_path))
