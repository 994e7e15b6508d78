import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tool_runner import run_tool

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import montecarlo  # noqa: E402

CASE = ROOT / "tests" / "cases" / "montecarlo"
PLACEHOLDER = "0" * 40


def head():
    return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()


@pytest.fixture
def folder(tmp_path):
    # The cases keep each sweep's spec folder flat, since the project ignores folders named spec.
    sweeps = tmp_path / "montecarlo"
    sweeps.mkdir()
    for name, _, _ in montecarlo.SWEEPS:
        record = (CASE / f"{name}.sweep").read_text()
        (sweeps / f"{name}.sweep").write_text(record.replace(PLACEHOLDER, head()))
        shutil.copytree(CASE / name, sweeps / name / "spec")
    return sweeps


def run_log(folder, sweep, seed):
    _, bench, corner = next(entry for entry in montecarlo.SWEEPS if entry[0] == sweep)
    return folder / sweep / "spec" / bench / f"{corner}_sample_{seed}" / "run.log"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def set_residual(folder, sweep, seed, millivolts):
    log = run_log(folder, sweep, seed)
    lines = [f"residual            =  {millivolts * 1e-3:.6e}" if line.startswith("residual ") else line
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


def generate(folder, tmp_path, capsys):
    # In the test's own process, which spares a matplotlib start-up for each case
    doc, png = tmp_path / "montecarlo.md", tmp_path / "montecarlo.png"
    capsys.readouterr()
    returncode = montecarlo.main(["montecarlo.py", str(folder), "--doc", str(doc), "--png", str(png)])
    error = capsys.readouterr().err
    assert returncode == 0, error
    return doc.read_text(), png


def refused(folder, tmp_path, message, capsys):
    doc, png = tmp_path / "montecarlo.md", tmp_path / "montecarlo.png"
    capsys.readouterr()
    assert montecarlo.main(["montecarlo.py", str(folder), "--doc", str(doc), "--png", str(png)]) != 0
    assert message in capsys.readouterr().err
    assert not doc.exists() and not png.exists()


def row(text, start):
    rows = [line for line in text.splitlines() if line.startswith(start)]
    assert len(rows) == 1, start
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# KNOWN ANSWERS
def test_calibration_table(folder, tmp_path, capsys):
    text, png = generate(folder, tmp_path, capsys)
    assert row(text, "| tt | swap |")[2:] == [
        "4", "1", "1.400 (seed 10003)", f"{math.sqrt((0.09 + 0.81 + 1.96) / 3):.3f}", "3.000 (seed 10003)",
        f"{math.sqrt((1.44 + 0.25 + 9.0) / 3):.3f}", "23 (seed 10003)", "10002"]
    assert row(text, "| tt | single |")[2:] == [
        "4", "0", "-4.100 (seed 10001)", f"{math.sqrt(24.1 / 4):.3f}", "3.000 (seed 10003)",
        f"{math.sqrt((1.44 + 0.25 + 9.0 + 0.64) / 4):.3f}", "25 (seed 10001)", "10001, 10004"]
    assert row(text, "| ss_cold | swap |")[4:] == [
        "-0.600 (seed 10001)", "0.510", "4.000 (seed 10001)", "3.162", "18 (seed 10001)", "none"]
    assert row(text, "| ff_cold | swap |")[2:5] == ["3", "2", "-0.700 (seed 10002)"]
    assert png.stat().st_size < montecarlo.LARGEST_PNG


def test_comparator_table(folder, tmp_path, capsys):
    text, _ = generate(folder, tmp_path, capsys)
    # a: 1.0, -2.5, 0.5; b: 0.6, -1.7, 0.9; a - b: 0.4, -0.8, -0.4
    assert row(text, "| tt | 3 |")[2:] == ["0", "1.893", "1.422", "-0.800 (seed 10002)", "0.566"]


def test_sweeps_table(folder, tmp_path, capsys):
    text, _ = generate(folder, tmp_path, capsys)
    assert f"commit {head()[:7]}" in text
    assert row(text, "| cal_tt | 4 |")[1:4] == ["4", "10001 to 10004", "1"]
    assert row(text, "| comp_swap_tt | 3 |")[1:4] == ["3", "10001 to 10003", "0"]
    assert "`signoff sim signoff/grunion.toml comp_swap --corner tt --samples 3" in text


def test_failures_listed(folder, tmp_path, capsys):
    text, _ = generate(folder, tmp_path, capsys)
    failures = text.split("## Failures")[1]
    assert "run failed: doAnalyses: TRAN: Timestep too small" in row(failures, "| cal_tt | 10004 |")[2]
    assert row(failures, "| cal_ff_cold | 10001 |")[2] == "run failed: no code_margin printed"
    assert row(failures, "| cal_ff_cold | 10003 |")[2] == "run failed: no run folder"
    assert row(failures, "| cal_tt | 10003 |")[2] == "residual 1.400 mV, above 1.0 mV"
    assert "cal_single_tt" not in failures and "comp_swap_tt" not in failures


def test_tolerance_rejects_factor_two_and_sign():
    # every figure above is printed to 0.001 mV
    for expected in (0.976, 1.888, 2.455, 0.510, 1.893, 1.422, 0.566):
        for wrong in (2 * expected, expected / 2, -expected):
            assert f"{wrong:.3f}" != f"{expected:.3f}"


# PICKING THE WORST
@pytest.mark.parametrize("values, expected", [
    ({1: 1.0, 2: -3.0, 3: 2.0}, "-3.000 (seed 2)"),
    ({1: -3.0, 2: 1.0, 3: 2.0}, "-3.000 (seed 1)"),
    ({1: 2.0, 2: 1.0, 3: 3.0}, "3.000 (seed 3)"),
    ({1: 2.0, 2: -2.0}, "2.000 (seed 1)"),
    ({}, "none"),
])
def test_worst_in_any_order(values, expected):
    assert montecarlo.worst(values) == expected


def calibrated(*pairs):
    return {"samples": {seed: ({"untrimmed": untrimmed, "residual": residual}, "")
                        for seed, untrimmed, residual in pairs}}


def test_further_from_zero_both_orders():
    assert montecarlo.further_from_zero(calibrated((1, 1e-3, -2e-3), (2, 2e-3, 1e-3), (3, 1.5e-3, 1.5e-3))) == [1]
    assert montecarlo.further_from_zero(calibrated((1, -2e-3, 1e-3), (2, 1e-3, 2e-3))) == [2]


def test_statistics_of_nothing():
    assert montecarlo.rms({}) == "none" and montecarlo.sigma({1: 1.0}) == "none"


def test_worst_follows_values_swapped(folder, tmp_path, capsys):
    set_residual(folder, "cal_tt", 10001, -1.4)
    set_residual(folder, "cal_tt", 10003, 0.3)
    text, _ = generate(folder, tmp_path, capsys)
    assert row(text, "| tt | swap |")[4] == "-1.400 (seed 10001)"
    assert row(text, "| tt | swap |")[9] == "10001, 10002"
    assert row(text, "| cal_tt | 10001 |")[2] == "residual -1.400 mV, above 1.0 mV"


def test_single_search_fails_above_eight(folder, tmp_path, capsys):
    set_residual(folder, "cal_single_tt", 10002, -8.5)
    text, _ = generate(folder, tmp_path, capsys)
    assert row(text, "| cal_single_tt | 10002 |")[2] == "residual -8.500 mV, above 8.0 mV"


def test_nothing_failed(folder, tmp_path, capsys):
    shutil.rmtree(run_log(folder, "cal_tt", 10004).parent)
    edit(folder / "cal_tt.sweep", "--samples 4", "--samples 3")
    set_residual(folder, "cal_tt", 10003, 0.9)
    shutil.rmtree(run_log(folder, "cal_ff_cold", 10001).parent)
    shutil.copytree(run_log(folder, "cal_ss_cold", 10001).parent, run_log(folder, "cal_ff_cold", 10001).parent)
    edit(folder / "cal_ff_cold.sweep", "--samples 3", "--samples 2")
    text, _ = generate(folder, tmp_path, capsys)
    assert "Every run ended with its figures, and no residual exceeded its budget." in text


# GARBLED RUN LOGS: THE SAMPLE FAILS
@pytest.mark.parametrize("old, new, reason", [
    ("code_margin = 30", "code_margin = 3O", "code_margin is not a number"),
    ("code_margin = 30", "code_margin = 30\ncode_margin = 31", "printed as 30, 31"),
    ("code_margin = 30", "code_margin = nan", "printed as nan"),
    ("code_margin = 30", "", "no code_margin printed"),
    ("No. of Data Rows", "Error: measure t_done failed\nNo. of Data Rows", "Error: measure t_done failed"),
])
def test_garbled_log_fails_the_sample(folder, old, new, reason):
    edit(run_log(folder, "cal_tt", 10001), old, new)
    figures, why = montecarlo.read_sample(run_log(folder, "cal_tt", 10001).parent, "cal")
    assert figures is None and reason in why


def test_garbled_comparator_log_fails_the_sample(folder, tmp_path, capsys):
    edit(run_log(folder, "comp_swap_tt", 10002), "a_minus_b_mv = -0.8", "a_minus_b_mv = -0.8 mV")
    text, _ = generate(folder, tmp_path, capsys)
    assert row(text, "| comp_swap_tt | 10002 |")[2] == "run failed: no a_minus_b_mv printed"
    assert row(text, "| tt | 3 |")[2:] == ["1", f"{math.sqrt(0.125):.3f}", f"{math.sqrt(0.045):.3f}",
                                           "0.400 (seed 10001)", "0.400"]


def test_missing_log_fails_the_sample(folder, tmp_path, capsys):
    run_log(folder, "comp_swap_tt", 10002).unlink()
    text, _ = generate(folder, tmp_path, capsys)
    assert row(text, "| comp_swap_tt | 10002 |")[2] == ("run failed: run.log cannot be read "
                                                         "(No such file or directory)")


# REFUSED INPUTS
def test_missing_top_folder(tmp_path, capsys):
    refused(tmp_path / "absent", tmp_path, "no such folder", capsys)


@pytest.mark.parametrize("name", ["comp_swap_tt", "cal_single_tt"])
def test_missing_sweep_folder(folder, tmp_path, name, capsys):
    shutil.rmtree(folder / name)
    refused(folder, tmp_path, "no such folder", capsys)


def test_missing_record(folder, tmp_path, capsys):
    (folder / "cal_ss_cold.sweep").unlink()
    refused(folder, tmp_path, "cal_ss_cold.sweep", capsys)


@pytest.mark.parametrize("old, new, message", [
    ("commit ", "changed  M spice/strongarm.sp\ncommit ", "uncommitted changes"),
    ("commit ", "note ", "one line each"),
    ("exit 0", "", "one line each"),
    ("exit 0", "exit 0\nexit 0", "one line each"),
    ("exit 0", "exit zero", "cannot read the exit status"),
    ("--samples 2", "--samples x", "cannot read the exit status or the command"),
    (" -j 2", " --fast", "cannot read the exit status or the command"),
    (" -j 2", " --fast 2", "cannot read the exit status or the command"),
    ("--corner ss_cold", "--corner tt", "does not draw samples of cal at ss_cold"),
    ("--samples 2", "--samples 1", "does not draw samples"),
    (" cal ", " cal_single ", "does not draw samples"),
    ("cal_ss_cold\n", "cal_tt\n", "does not draw samples"),
])
def test_garbled_record(folder, tmp_path, old, new, message, capsys):
    edit(folder / "cal_ss_cold.sweep", old, new)
    refused(folder, tmp_path, message, capsys)


def test_comparator_sweep_must_run_comp_swap(folder, tmp_path, capsys):
    edit(folder / "comp_swap_tt.sweep", "comp_swap --corner", "comp --corner")
    refused(folder, tmp_path, "does not draw samples of comp_swap", capsys)


@pytest.mark.parametrize("commit", [PLACEHOLDER, "HEAD", "1" * 39])
def test_commit_not_named(folder, tmp_path, commit, capsys):
    for name, _, _ in montecarlo.SWEEPS:
        edit(folder / f"{name}.sweep", head(), commit)
    refused(folder, tmp_path, "cannot be named", capsys)


def test_commits_differ(folder, tmp_path, capsys):
    edit(folder / "comp_swap_tt.sweep", head(), "1" * 40)
    refused(folder, tmp_path, "different commits", capsys)


def test_run_not_drawn(folder, tmp_path, capsys):
    shutil.copytree(run_log(folder, "cal_tt", 10001).parent, run_log(folder, "cal_tt", 10009).parent)
    refused(folder, tmp_path, "tt_sample_10009", capsys)


def test_fewer_samples_drawn_than_present(folder, tmp_path, capsys):
    edit(folder / "cal_tt.sweep", "--samples 4", "--samples 3")
    refused(folder, tmp_path, "tt_sample_10004", capsys)


def test_command_line(folder, tmp_path):
    doc, png = tmp_path / "doc.md", tmp_path / "doc.png"
    result = run_tool("montecarlo.py", tmp_path / "absent", "--doc", doc, "--png", png, cwd=tmp_path)
    assert result.returncode == 1 and "no such folder" in result.stderr and not doc.exists()
    result = run_tool("montecarlo.py", folder, "--doc", doc, "--png", png, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert doc.read_text().startswith("Generated by tools/montecarlo.py") and png.is_file()
