import numpy as np
import pytest

from tool_runner import run_tool

F0 = 100e6
START = 100e-9
WINDOW = ["--f0", "100e6", "--start", "100e-9", "--periods", "10"]


def run(*args, cwd):
    return run_tool("harmonics.py", *args, cwd=cwd)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(values) == ["hd3_dbc", "hd5_dbc"]
    return {name: float(value) for name, value in values.items()}


def fails(result):
    return result.returncode != 0 and "_dbc" not in result.stdout


def uneven_time(stop, seed=7):
    # steps between 2 and 20 ps, as a simulator with breakpoints would take
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(stop / 5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write_wave(path, hd3=-50.0, hd5=-65.0, stop=START + 10.5 / F0, before=0.0, f0=F0):
    time = uneven_time(stop)
    w = 2 * np.pi * f0 * time
    output = (0.2 * np.sin(w + 0.3)
              + 0.2 * 10 ** (hd3 / 20) * np.sin(3 * w - 1.1)
              + 0.2 * 10 ** (hd5 / 20) * np.cos(5 * w)
              + 0.05)
    output[time < START] = before
    np.savetxt(path, np.column_stack([time, output]), fmt="% .10e",
               header="time v(outp)-v(outn)", comments=" ")
    return path


def test_known_third_and_fifth(tmp_path):
    values = figures(run(write_wave(tmp_path / "w.txt"), *WINDOW, cwd=tmp_path))
    assert values["hd3_dbc"] == pytest.approx(-50.0, abs=0.1)
    assert values["hd5_dbc"] == pytest.approx(-65.0, abs=0.2)


def test_unequal_levels_swapped(tmp_path):
    path = write_wave(tmp_path / "w.txt", hd3=-62.0, hd5=-45.0)
    values = figures(run(path, *WINDOW, cwd=tmp_path))
    assert values["hd3_dbc"] == pytest.approx(-62.0, abs=0.2)
    assert values["hd5_dbc"] == pytest.approx(-45.0, abs=0.1)


def test_start_of_window(tmp_path):
    # A large step before the window must not reach the result.
    path = write_wave(tmp_path / "w.txt", before=1.0)
    values = figures(run(path, *WINDOW, cwd=tmp_path))
    assert values["hd3_dbc"] == pytest.approx(-50.0, abs=0.1)


def test_other_f0(tmp_path):
    path = write_wave(tmp_path / "w.txt", hd3=-44.0, f0=F0 / 2, stop=START + 4 / F0)
    values = figures(run(path, "--f0", "50e6", "--start", "100e-9", "--periods", "1",
                         cwd=tmp_path))
    assert values["hd3_dbc"] == pytest.approx(-44.0, abs=0.1)


def test_window_not_covered(tmp_path):
    path = write_wave(tmp_path / "w.txt", stop=START + 9.5 / F0)
    assert fails(run(path, *WINDOW, cwd=tmp_path))


def test_window_starts_before_wave(tmp_path):
    path = write_wave(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) > 150e-9]
    path.write_text("\n".join(kept) + "\n")
    assert fails(run(path, *WINDOW, cwd=tmp_path))


def test_missing_file(tmp_path):
    assert fails(run(tmp_path / "none.txt", *WINDOW, cwd=tmp_path))


def test_empty_file(tmp_path):
    (tmp_path / "w.txt").write_text("")
    assert fails(run(tmp_path / "w.txt", *WINDOW, cwd=tmp_path))


@pytest.mark.parametrize("change", ["text", "column", "header", "backwards"])
def test_garbled_file(tmp_path, change):
    path = write_wave(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    if change == "text":
        lines[4000] = lines[4000].replace("e", "x", 1)
    elif change == "column":
        lines[4000] += " 1.0"
    elif change == "header":
        lines = lines[1:]
    else:
        lines[4000], lines[4001] = lines[4001], lines[4000]
    path.write_text("\n".join(lines) + "\n")
    assert fails(run(path, *WINDOW, cwd=tmp_path))


def test_missing_option(tmp_path):
    assert fails(run(write_wave(tmp_path / "w.txt"), "--f0", "100e6", cwd=tmp_path))
