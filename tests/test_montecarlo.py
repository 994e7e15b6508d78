import math
import os
import shutil
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import pytest

from tool_runner import run_tool

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import montecarlo  # noqa: E402
from montecarlo import MonteCarloError, Sample  # noqa: E402

CASE = ROOT / "tests" / "cases" / "montecarlo"
PLACEHOLDER = "0" * 40
START = datetime(2026, 1, 5, 8, 0, tzinfo=timezone.utc).timestamp()
RUN_SECONDS = {"comp_tt": 10}  # the others 75 s
TIGHT = 1e-4  # mV


def head():
    return subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()


@pytest.fixture
def folder(tmp_path):
    # The cases keep each sweep's spec folder flat, since the project ignores folders named spec.
    sweeps = tmp_path / "montecarlo"
    sweeps.mkdir()
    commit = head()
    for number, plan in enumerate(montecarlo.PLANS):
        record = (CASE / f"{plan.name}.sweep").read_text()
        (sweeps / f"{plan.name}.sweep").write_text(record.replace(PLACEHOLDER, commit))
        shutil.copytree(CASE / plan.name, sweeps / plan.name / "spec")
        runs = sorted((sweeps / plan.name / "spec" / plan.bench).iterdir())
        for index, run in enumerate(runs):
            began = START + 1000 * number + 100 * index
            os.utime(run / "run.sp", (began, began))
            ended = began + RUN_SECONDS.get(plan.name, 75)
            os.utime(run / "run.log", (ended, ended))
    return sweeps


def read(folder):
    sweeps, commit = montecarlo.read_sweeps(folder)
    return {sweep.plan.name: sweep for sweep in sweeps}, commit


def run_log(folder, sweep, seed):
    plan = next(plan for plan in montecarlo.PLANS if plan.name == sweep)
    return folder / sweep / "spec" / plan.bench / f"{plan.corner}_sample_{seed}" / "run.log"


def set_offset(folder, sweep, seed, millivolts, name="residual"):
    log = run_log(folder, sweep, seed)
    lines = []
    for line in log.read_text().splitlines():
        if line.startswith(f"{name} "):
            line = f"{name:<20}=  {millivolts * 1e-3:.6e}"
        elif line.startswith(f"offset_{name}_mv"):
            line = f"offset_{name}_mv = {abs(millivolts):g}"
        lines.append(line)
    log.write_text("\n".join(lines) + "\n")


class Result:
    def __init__(self, returncode, stderr):
        self.returncode, self.stderr = returncode, stderr


def generate(folder, tmp_path, capsys):
    # In the test's own process, which spares a matplotlib start-up for each case
    doc, png = tmp_path / "montecarlo.md", tmp_path / "montecarlo.png"
    capsys.readouterr()
    returncode = montecarlo.main(["montecarlo.py", str(folder), "--doc", str(doc), "--png", str(png)])
    return Result(returncode, capsys.readouterr().err), doc, png


def refused(folder, tmp_path, message, capsys):
    result, doc, png = generate(folder, tmp_path, capsys)
    assert result.returncode != 0
    assert message in result.stderr
    assert not doc.exists() and not png.exists()


def table_row(text, start):
    rows = [line for line in text.splitlines() if line.startswith(start)]
    assert len(rows) == 1, start
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


# KNOWN ANSWERS
def test_swap_mode_at_tt(folder):
    summary = montecarlo.calibration_summary(read(folder)[0]["cal_tt"])
    assert summary["samples"] == 4 and summary["failed"] == 1
    assert summary["rms_residual"] == pytest.approx(math.sqrt((0.09 + 0.81 + 1.96) / 3), abs=TIGHT)
    assert summary["mean_residual"] == pytest.approx(0.8 / 3, abs=TIGHT)
    assert summary["rms_untrimmed"] == pytest.approx(math.sqrt((1.44 + 0.25 + 9.0) / 3), abs=TIGHT)
    assert (summary["worst_residual"].seed, summary["worst_residual"].figures["offset_residual_mv"]) == (10003, 1.4)
    assert summary["worst_untrimmed"].seed == 10003
    assert [s.seed for s in summary["further"]] == [10002]
    assert summary["least_margin"].seed == 10003
    assert [s.seed for s in summary["over_budget"]] == [10003]


def test_single_mode_at_tt(folder):
    summary = montecarlo.calibration_summary(read(folder)[0]["cal_single_tt"])
    assert summary["failed"] == 0
    assert summary["rms_residual"] == pytest.approx(math.sqrt(24.1 / 4), abs=TIGHT)
    assert summary["mean_residual"] == pytest.approx(-0.1, abs=TIGHT)
    assert summary["worst_residual"].seed == 10001
    assert [s.seed for s in summary["further"]] == [10001, 10004]
    assert summary["least_margin"].seed == 10001
    assert summary["over_budget"] == []  # 4.1 mV is within the single search's 8 mV


def test_worst_first_in_seed_order(folder):
    summary = montecarlo.calibration_summary(read(folder)[0]["cal_ss_cold"])
    assert summary["worst_untrimmed"].seed == 10001
    assert summary["worst_residual"].seed == 10001
    assert summary["least_margin"].figures["code_margin"] == 18
    assert summary["rms_residual"] == pytest.approx(math.sqrt(0.26), abs=TIGHT)
    assert summary["mean_residual"] == pytest.approx(-0.1, abs=TIGHT)


def test_comparator(folder):
    summary = montecarlo.comparator_summary(read(folder)[0]["comp_tt"])
    assert summary["mean"] == pytest.approx(-1 / 3, abs=TIGHT)
    assert summary["sigma"] == pytest.approx(math.sqrt((16 / 9 + 169 / 36 + 25 / 36) / 2), abs=TIGHT)
    assert (summary["worst"].seed, summary["worst"].figures["offset_mv"]) == (10002, -2.5)


def test_tolerance_rejects_factor_two_and_sign():
    for expected in (math.sqrt(0.26), 0.8 / 3, -1 / 3, math.sqrt(43 / 12)):
        for wrong in (2 * expected, expected / 2, -expected):
            assert abs(wrong - expected) > TIGHT


def test_failed_runs_are_kept(folder):
    sweeps = read(folder)[0]
    reasons = {(name, s.seed): s.reason for name, sweep in sweeps.items() for s in sweep.failed}
    assert set(reasons) == {("cal_tt", 10004), ("cal_ff_cold", 10001), ("cal_ff_cold", 10003)}
    assert "Timestep too small" in reasons["cal_tt", 10004]
    assert reasons["cal_ff_cold", 10001] == "no code_margin printed"
    assert reasons["cal_ff_cold", 10003] == "no run folder"


# PICKING THE WORST
def samples(*pairs, name="offset_mv"):
    return [Sample(seed, {name: value}) for seed, value in pairs]


@pytest.mark.parametrize("pairs, seed", [
    (((1, 1.0), (2, -3.0), (3, 2.0)), 2),
    (((1, -3.0), (2, 1.0), (3, 2.0)), 1),
    (((1, 2.0), (2, 1.0), (3, 3.0)), 3),
    (((1, 2.0), (2, -2.0)), 1),
])
def test_largest_in_any_order(pairs, seed):
    assert montecarlo.largest(samples(*pairs), lambda s: s.figures["offset_mv"]).seed == seed


def calibrated(seed, untrimmed, residual):
    return Sample(seed, {"offset_untrimmed_mv": untrimmed, "offset_residual_mv": residual})


def test_further_from_zero_both_orders():
    assert [s.seed for s in montecarlo.further_from_zero(
        [calibrated(1, 1.0, 2.0), calibrated(2, 2.0, 1.0), calibrated(3, 1.5, 1.5)])] == [1]
    assert [s.seed for s in montecarlo.further_from_zero(
        [calibrated(1, 2.0, 1.0), calibrated(2, 1.0, 2.0)])] == [2]


def test_statistics_of_nothing():
    assert montecarlo.rms([]) is None and montecarlo.mean([]) is None
    assert montecarlo.sigma([1.0]) is None
    assert montecarlo.largest([], abs) is None


# THE DOCUMENT
def test_document(folder, tmp_path, capsys):
    result, doc, png = generate(folder, tmp_path, capsys)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    assert text.splitlines()[0].startswith("Generated by tools/montecarlo.py")
    assert "Do not edit" in text.splitlines()[0]
    assert f"commit {head()[:7]}" in text
    assert "on 2026-01-05, 08:00 to 09:10 UTC" in text
    assert table_row(text, "| cal_tt | cal |")[5] == "75 s"
    assert table_row(text, "| comp_tt | comp |")[5] == "10 s"

    swap = table_row(text, "| tt | swap |")
    assert swap[2:5] == ["4", "1", "1 of 3 (above 1.0 mV)"]
    assert swap[5:10] == ["1.400 (seed 10003)", "0.976", "0.267", "3.000 (seed 10003)", "1.888"]
    assert swap[10:] == ["1 of 3", "23 (seed 10003)"]
    single = table_row(text, "| tt | single |")
    assert single[4:8] == ["0 of 4 (above 8.0 mV)", "4.100 (seed 10001)", "2.455", "-0.100"]
    assert table_row(text, "| ss_cold | swap |")[5] == "0.600 (seed 10001)"
    assert table_row(text, "| tt | 3 |")[3:] == ["-0.333", "1.893", "-2.500 (seed 10002)"]
    assert png.stat().st_size < montecarlo.LARGEST_PNG


def test_document_lists_every_failure(folder, tmp_path, capsys):
    result, doc, _ = generate(folder, tmp_path, capsys)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    assert "run failed: doAnalyses: TRAN: Timestep too small" in table_row(text, "| cal_tt | 10004 |")[2]
    assert table_row(text, "| cal_ff_cold | 10001 |")[2] == "run failed: no code_margin printed"
    assert table_row(text, "| cal_ff_cold | 10003 |")[2] == "run failed: no run folder"
    assert table_row(text, "| cal_tt | 10003 |")[2:] == ["residual above 1.0 mV", "3.000", "1.400", "40", "23"]
    assert "| cal_single_tt |" not in text.split("## Failures")[1]


def test_single_mode_failure_above_eight(folder, tmp_path, capsys):
    set_offset(folder, "cal_single_tt", 10002, -8.5)
    result, doc, _ = generate(folder, tmp_path, capsys)
    assert result.returncode == 0, result.stderr
    assert table_row(doc.read_text(), "| cal_single_tt | 10002 |")[2:5] == [
        "residual above 8.0 mV", "0.500", "-8.500"]


def test_worst_follows_values_swapped(folder, tmp_path, capsys):
    set_offset(folder, "cal_tt", 10001, 1.4)
    set_offset(folder, "cal_tt", 10003, 0.3)
    result, doc, _ = generate(folder, tmp_path, capsys)
    assert result.returncode == 0, result.stderr
    swap = table_row(doc.read_text(), "| tt | swap |")
    assert swap[5] == "1.400 (seed 10001)"
    assert swap[10] == "2 of 3"  # 10001 now ends at 1.4 mV from 1.2, 10002 as before


def test_same_seeds_compared(folder, tmp_path, capsys):
    result, doc, _ = generate(folder, tmp_path, capsys)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    assert "swap search leaves 0.976 mV rms and the single search 2.455 mV rms" in text
    assert "untrimmed offsets of the two modes differ by 0.000 mV at most" in text


def test_modes_apart(folder, tmp_path, capsys):
    set_offset(folder, "cal_single_tt", 10002, 0.6, "untrimmed")
    result, doc, _ = generate(folder, tmp_path, capsys)
    assert result.returncode == 0, result.stderr
    assert "untrimmed offsets of the two modes differ by 0.100 mV at most" in doc.read_text()


def test_other_seeds_not_compared(folder, tmp_path, capsys):
    path = folder / "cal_single_tt.sweep"
    path.write_text(path.read_text().replace("--samples 4", "--samples 5"))
    result, doc, _ = generate(folder, tmp_path, capsys)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    assert "same seeds" not in text
    assert table_row(text, "| cal_single_tt | 10005 |")[2] == "run failed: no run folder"


def test_nothing_failed(folder, tmp_path, capsys):
    shutil.rmtree(folder)
    folder.mkdir()
    commit = head()
    for plan in montecarlo.PLANS:
        (folder / f"{plan.name}.sweep").write_text(
            (CASE / "cal_ss_cold.sweep").read_text().replace(PLACEHOLDER, commit)
            .replace("cal --corner ss_cold", f"{plan.bench} --corner {plan.corner}")
            .replace("cal_ss_cold", plan.name))
        source = CASE / ("comp_tt" if plan.mode == "comparator" else "cal_ss_cold")
        target = folder / plan.name / "spec"
        target.mkdir(parents=True)
        shutil.copy(source / "values.csv" if plan.mode == "comparator" else CASE / "cal_tt" / "values.csv",
                    target / "values.csv")
        for seed in (10001, 10002):
            run = target / plan.bench / f"{plan.corner}_sample_{seed}"
            shutil.copytree(source / source.name.split("_")[0] / f"{source.name.split('_', 1)[1]}_sample_{seed}", run)
            if plan.mode != "comparator":
                for name in ("run.log", "run.sp"):
                    (run / name).write_text((run / name).read_text().replace("ss_cold", plan.corner))
    (folder / "comp_tt" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    result, doc, _ = generate(folder, tmp_path, capsys)
    assert result.returncode == 0, result.stderr
    assert "Every run ended with its figures, and no residual exceeded its budget." in doc.read_text()


# GARBLED RUN LOGS: THE SAMPLE FAILS
@pytest.mark.parametrize("old, new, reason", [
    ("offset_residual_mv = 0.3", "offset_residual_mv = 0.3x", "offset_residual_mv is not a number"),
    ("offset_residual_mv = 0.3", "offset_residual_mv = 0.3\noffset_residual_mv = 0.5", "printed as 0.3, 0.5"),
    ("offset_residual_mv = 0.3", "offset_residual_mv = 0.6", "does not match offset_residual_mv"),
    ("offset_residual_mv = 0.3", "offset_residual_mv = nan", "printed as nan"),
    ("offset_residual_mv = 0.3", "", "no offset_residual_mv printed"),
    ("No. of Data Rows", "Error: measure t_done failed\nNo. of Data Rows", "Error: measure t_done failed"),
])
def test_garbled_log_fails_the_sample(folder, old, new, reason):
    log = run_log(folder, "cal_tt", 10001)
    log.write_text(log.read_text().replace(old, new))
    sample = next(s for s in read(folder)[0]["cal_tt"].samples if s.seed == 10001)
    assert sample.failed and reason in sample.reason


def test_missing_log_fails_the_sample(folder):
    run_log(folder, "comp_tt", 10002).unlink()
    sweep = read(folder)[0]["comp_tt"]
    assert [s.seed for s in sweep.failed] == [10002]
    assert montecarlo.comparator_summary(sweep)["mean"] == pytest.approx(0.75, abs=TIGHT)


# REFUSED INPUTS
def test_missing_top_folder(tmp_path, capsys):
    refused(tmp_path / "absent", tmp_path, "no such folder", capsys)


@pytest.mark.parametrize("name", ["comp_tt", "cal_single_tt"])
def test_missing_sweep_folder(folder, tmp_path, name, capsys):
    shutil.rmtree(folder / name)
    refused(folder, tmp_path, "no such folder", capsys)


def test_missing_record(folder, tmp_path, capsys):
    (folder / "cal_ss_cold.sweep").unlink()
    refused(folder, tmp_path, "cal_ss_cold.sweep", capsys)


def test_missing_values_file(folder, tmp_path, capsys):
    (folder / "cal_tt" / "spec" / "values.csv").unlink()
    refused(folder, tmp_path, "values.csv", capsys)


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,netlist", "the columns are"),
    ("row,where,value,unit,netlist", "row,where,number,unit,netlist", "the columns are"),
    (",0.6,mV,", ",0.6x,mV,", "cannot be read"),
    ("ss_cold sample 10001,0.6", "ss_cold sampel 10001,0.6", "cannot be read"),
    (",0.6,mV,schematic", ",0.6,mV", "columns"),
    ("ss_cold sample 10001,0.6", "ss_cold sample 10001,0.7", "its log says"),
    ("ss_cold sample 10002,0.4", "tt sample 10002,0.4", "not ss_cold"),
    ("ss_cold sample 10002,0.4", "ss_cold sample 10009,0.4", "not one of the sweep's"),
    ("offset_residual,ss_cold sample 10001", "nothing,ss_cold sample 10001", "not a figure of cal"),
])
def test_garbled_values_file(folder, tmp_path, old, new, message, capsys):
    path = folder / "cal_ss_cold" / "spec" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    refused(folder, tmp_path, message, capsys)


def test_unknown_commit(folder, tmp_path, capsys):
    for plan in montecarlo.PLANS:
        shutil.copy(CASE / f"{plan.name}.sweep", folder / f"{plan.name}.sweep")
    refused(folder, tmp_path, "cannot be named", capsys)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("commit ", "changed  M spice/strongarm.sp\ncommit "), "uncommitted changes"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("commit")),
     "cannot be named"),
    (lambda text: text.replace("commit ", "commit 1"), "cannot be named"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("exit")),
     "did not finish"),
    (lambda text: text.replace("exit 0", "exit zero"), "not a number"),
    (lambda text: text.replace("--corner ss_cold", "--corner tt"), "not cal at ss_cold"),
    (lambda text: text.replace("--samples 2", "--samples x"), "cannot read the command"),
    (lambda text: text.replace(" -j 2", " --fast"), "cannot read the command"),
    (lambda text: text + "note ran twice\n", "cannot read the line"),
])
def test_garbled_record(folder, tmp_path, change, message, capsys):
    path = folder / "cal_ss_cold.sweep"
    path.write_text(change(path.read_text()))
    refused(folder, tmp_path, message, capsys)


def test_commits_differ(folder, tmp_path, capsys):
    path = folder / "comp_tt.sweep"
    path.write_text(path.read_text().replace(head(), "1" * 40))
    refused(folder, tmp_path, "different commits", capsys)


def test_run_not_drawn(folder, tmp_path, capsys):
    extra = folder / "cal_tt" / "spec" / "cal" / "tt_sample_10009"
    shutil.copytree(folder / "cal_tt" / "spec" / "cal" / "tt_sample_10001", extra)
    refused(folder, tmp_path, "tt_sample_10009", capsys)


def test_fewer_samples_drawn_than_present(folder, tmp_path, capsys):
    path = folder / "cal_tt.sweep"
    path.write_text(path.read_text().replace("--samples 4", "--samples 3"))
    refused(folder, tmp_path, "tt_sample_10004", capsys)


def test_command_line_refuses(tmp_path):
    result = run_tool("montecarlo.py", tmp_path / "absent", "--doc", tmp_path / "doc.md",
                      "--png", tmp_path / "doc.png", cwd=tmp_path)
    assert result.returncode == 1 and "no such folder" in result.stderr


def test_command_line_writes(folder, tmp_path):
    doc, png = tmp_path / "doc.md", tmp_path / "doc.png"
    result = run_tool("montecarlo.py", folder, "--doc", doc, "--png", png, cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert doc.is_file() and png.is_file()


def test_no_run_left_a_log(folder, tmp_path, capsys):
    for log in folder.glob("*/spec/*/*/run.log"):
        log.unlink()
    refused(folder, tmp_path, "date of the run cannot be read", capsys)
