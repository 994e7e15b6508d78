import csv
import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from tool_runner import run_tool

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
import prbs7  # noqa: E402
from datasheet_tables import (SheetError, build_table, corner_figures, eye_opening, fold_eye, load_config,  # noqa: E402
                              load_report, load_values, pick_worst, tied_worst)

CASE = ROOT / "tests" / "cases" / "datasheet_lane"
CORNERS = ["tt", "slow", "fast"]

# Run folders as signoff leaves them: which bench folders hold an extracted cell
RUN_FOLDERS = {"ac": ("extracted", CORNERS), "cal": ("extracted", ["tt_sample_1"]),
               "comp": ("schematic", ["tt_sample_1"])}


@pytest.fixture
def lane(tmp_path):
    for name in ("lane.toml", "lane.limits.toml"):
        shutil.copy(CASE / name, tmp_path / name)
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASE / "report.json", run / "report.json")
    shutil.copy(CASE / "values.csv", run / "spec" / "values.csv")
    for bench, (kind, folders) in RUN_FOLDERS.items():
        header = (CASE / f"cells_{kind}.spice").read_text().replace("BENCH", bench)
        for folder in folders:
            (run / "spec" / bench / folder).mkdir(parents=True)
            (run / "spec" / bench / folder / "cells.spice").write_text(header)
    return tmp_path


def table_of(folder):
    config = load_config(folder / "lane.toml", folder)
    run = folder / "run"
    table, others = build_table(config, load_report(run), load_values(run), run)
    return {row["name"]: row for row in table}, others, config


def swap_corners(folder, row, first, second):
    path = folder / "run" / "spec" / "values.csv"
    with open(path, newline="") as file:
        records = list(csv.DictReader(file))
    values = {r["where"]: r["value"] for r in records if r["row"] == row}
    for record in records:
        if record["row"] == row:
            where = record["where"]
            swapped = where.replace(first, "@").replace(second, first).replace("@", second)
            record["value"] = values[swapped]
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(records[0]))
        writer.writeheader()
        writer.writerows(records)


# WORST PICKING
@pytest.mark.parametrize("figures, minimum, maximum, worst", [
    ({"a": 1.0, "b": 2.0}, 0, None, "a"),
    ({"a": 2.0, "b": 1.0}, 0, None, "b"),
    ({"a": 1.0, "b": 2.0}, None, 5, "b"),
    ({"a": 2.0, "b": 1.0}, None, 5, "a"),
    ({"a": -9.0, "b": 9.5}, -10, 10, "b"),
    ({"a": 9.5, "b": -9.0}, -10, 10, "a"),
    ({"a": -9.5, "b": 9.0}, -10, 10, "a"),
    ({"a": 1.0, "b": 3.0}, None, None, "b"),
    ({"a": 3.0, "b": 1.0}, None, None, "a"),
    ({"a": -4.0, "b": -6.0}, None, -40, "a"),
])
def test_pick_worst(figures, minimum, maximum, worst):
    assert pick_worst(figures, minimum, maximum) == worst


def test_pick_worst_of_nothing():
    assert pick_worst({}, 0, 1) is None


@pytest.mark.parametrize("figures, minimum, bold", [
    ({"a": 1.0, "b": 2.0, "c": 1.0}, 0, ["a", "c"]),
    ({"a": 2.0, "b": 1.0, "c": 2.0}, 0, ["b"]),
    ({"a": 0.0, "b": 0.0, "c": 0.0}, 0, []),
    ({"a": 3.0}, 0, ["a"]),
])
def test_ties_for_worst(figures, minimum, bold):
    assert tied_worst(figures, minimum) == bold


# TABLE
def test_known_table(lane):
    rows, others, config = table_of(lane)
    assert config["corners"] == CORNERS
    assert list(rows) == ["gain", "noise", "offset", "comparator", "idd", "model_hd3",
                          "window", "gain_tight", "noise_stretch", "untrimmed"]

    gain = rows["gain"]
    assert (gain["label"], gain["limit"], gain["unit"]) == ("gain", ">= 60", "dB")
    assert gain["cells"] == {"tt": "62.00", "slow": "61.50", "fast": "63.00"}
    assert (gain["worst"], gain["source"], gain["status"]) == ("slow", "extracted layout", "met")

    assert rows["noise"]["worst"] == "slow" and rows["noise"]["limit"] == "<= 100"
    assert rows["noise"]["cells"]["slow"] == "55.25"

    offset = rows["offset"]
    assert offset["label"] == "offset, greatest of 2 samples"
    assert offset["figures"] == {"tt": 5, "slow": 7, "fast": 4}
    assert offset["cells"] == {"tt": "5", "slow": "7", "fast": "4"}
    assert offset["worst"] == "slow"

    comparator = rows["comparator"]
    assert comparator["label"] == "comparator, sigma of 2 samples"
    assert comparator["worst"] == "slow" and comparator["source"] == "schematic"

    idd = rows["idd"]
    assert idd["cells"] == {"tt": "2.700", "slow": "not required", "fast": "not required"}
    assert idd["worst"] == "tt" and idd["source"] == "none"

    model = rows["model_hd3"]
    assert model["status"] == "pending" and model["worst"] is None
    assert model["source"] == "model"
    assert model["detail"] == "there is no [[bench]] named model yet. Pending: not built: the model bench"
    assert model["cells"] == {corner: "no figure" for corner in CORNERS}

    window = rows["window"]
    assert window["label"] == "window (own)" and window["limit"] == ">= -10, <= 10"
    assert window["worst"] == "fast"

    tight = rows["gain_tight"]
    assert tight["status"] == "not met" and "at least 62" in tight["detail"]
    assert tight["label"] == "gain_tight (own)"

    stretch = rows["noise_stretch"]
    assert stretch["label"] == "noise_stretch (stretch)"
    assert stretch["status"] == "stretch, missed" and stretch["worst"] == "slow"
    assert stretch["detail"].startswith("55.25 nA (at most 45) at slow")

    untrimmed = rows["untrimmed"]
    assert untrimmed["label"] == "untrimmed, greatest of 2 samples (stretch)"
    assert untrimmed["status"] == "stretch, reported" and untrimmed["limit"] == "reported"
    assert untrimmed["figures"] == {"tt": 6, "slow": 5, "fast": 3}
    assert untrimmed["worst"] == "tt"
    assert others == []


def test_markdown_marks_worst(lane):
    config = load_config(lane / "lane.toml", lane)
    run = lane / "run"
    table, _ = build_table(config, load_report(run), load_values(run), run)
    text = datasheet.markdown_table(config, table)
    line = next(line for line in text.splitlines() if line.startswith("| gain |"))
    assert line == "| gain | >= 60 | dB | 62.00 | **61.50** | 63.00 | extracted layout | met |"


@pytest.mark.parametrize("row, first, second, before, after", [
    ("gain", "tt", "slow", "slow", "tt"),
    ("noise", "slow", "fast", "slow", "fast"),
    ("window", "slow", "fast", "fast", "slow"),
    ("comparator", "tt", "slow", "slow", "tt"),
])
def test_worst_in_both_orders(lane, row, first, second, before, after):
    assert table_of(lane)[0][row]["worst"] == before
    swap_corners(lane, row, first, second)
    assert table_of(lane)[0][row]["worst"] == after


def test_worst_sample_in_both_orders(lane):
    # The corner's figure is its worst sample, whichever seed it came from
    swap_corners(lane, "offset", "sample 1", "sample 2")
    assert table_of(lane)[0]["offset"]["figures"] == {"tt": 5, "slow": 7, "fast": 4}


@pytest.mark.parametrize("bounds, how, figures", [
    ({"min": 1}, "least of 2 samples", {"tt": 20, "slow": 30}),
    ({"max": 8}, "greatest of 2 samples", {"tt": 25, "slow": 31}),
    ({"min": 0, "max": 28}, "worst of 2 samples", {"tt": 25, "slow": 31}),
])
def test_samples_at_each_corner(bounds, how, figures):
    samples = [("tt", 1, 25.0), ("tt", 2, 20.0), ("slow", 1, 30.0), ("slow", 2, 31.0)]
    values = [{"row": "code", "corner": c, "sample": n, "statistic": None, "value": v}
              for c, n, v in samples]
    assert corner_figures(dict(bounds, name="code"), values, ["tt", "slow"]) == (figures, how)


# MISSING OR GARBLED RUNS
def test_missing_report(lane):
    (lane / "run" / "report.json").unlink()
    with pytest.raises(SheetError, match="report.json"):
        table_of(lane)


def test_truncated_report(lane):
    path = lane / "run" / "report.json"
    path.write_text(path.read_text()[:300])
    with pytest.raises(SheetError, match="report.json"):
        table_of(lane)


def test_report_without_spec(lane):
    path = lane / "run" / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    with pytest.raises(SheetError, match="no spec check"):
        table_of(lane)


def test_report_missing_a_row(lane):
    path = lane / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "noise"]
    path.write_text(json.dumps(report))
    with pytest.raises(SheetError, match="no item for row noise"):
        table_of(lane)


def test_report_of_another_configuration(lane):
    path = lane / "run" / "report.json"
    path.write_text(path.read_text().replace('"name": "lane"', '"name": "other"'))
    with pytest.raises(SheetError, match="not lane"):
        table_of(lane)


def test_missing_values(lane):
    (lane / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(SheetError, match="values.csv"):
        table_of(lane)


@pytest.mark.parametrize("line", ["gain,tt,sixty,dB,schematic", "gain,tt;slow,62,dB,schematic",
                                  "gain,nowhere,62,dB,schematic", "gain,tt,nan,dB,schematic"])
def test_garbled_values(lane, line):
    path = lane / "run" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain,tt,62,dB,schematic", line))
    with pytest.raises(SheetError):
        table_of(lane)


def test_stretch_row_without_note(lane):
    path = lane / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["notes"] = report["checks"]["spec"]["notes"][1:]
    path.write_text(json.dumps(report))
    with pytest.raises(SheetError, match="noise_stretch"):
        table_of(lane)


# GENERATED TEXT
def test_markers_rewrite_only_between(tmp_path):
    path = tmp_path / "doc.md"
    path.write_text(f"before\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    assert datasheet.replace_generated(path, "new") == \
        f"before\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nafter\n"


@pytest.mark.parametrize("text", ["no markers\n", f"{datasheet.END}\n{datasheet.BEGIN}\n",
                                  f"{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n"])
def test_markers_wrong(tmp_path, text):
    path = tmp_path / "doc.md"
    path.write_text(text)
    with pytest.raises(SheetError):
        datasheet.replace_generated(path, "new")


def test_missing_runs_fail_and_write_nothing(tmp_path):
    doc, readme = tmp_path / "datasheet.md", tmp_path / "README.md"
    for path in (doc, readme):
        path.write_text(f"{datasheet.BEGIN}\nold\n{datasheet.END}\n")
    result = run_tool("datasheet.py", "--runs", tmp_path / "none", "--doc", doc, "--readme", readme)
    assert result.returncode == 1
    assert "report.json" in result.stderr
    assert "old" in doc.read_text() and "old" in readme.read_text()


# EYE
BIT_TIME = prbs7.BIT_TIME
AMPLITUDE = 5e-3


def chain_wave(bit_time=BIT_TIME, start=prbs7.PATTERN_START, delay=0.3e-9):
    # Received PRBS7 late by delay, with 0.4 ns edges and no noise; it runs on past the
    # pattern so that a wrong bit time finds bits in every window
    time = np.arange(0.0, prbs7.PATTERN_START + 140e-9, 37e-12)
    bits = np.array(prbs7.prbs7(int((time[-1] - start) / bit_time) + 1))
    index = np.floor((time - start - delay) / bit_time).astype(int)
    level = np.where(bits[np.clip(index, 0, len(bits) - 1)] == 1, AMPLITUDE, -AMPLITUDE)
    level[(index < 0) | (index >= len(bits))] = 0.0
    return time, np.convolve(level, np.ones(11) / 11, mode="same")


def test_eye_of_known_wave():
    delay, traces, samples = fold_eye(*chain_wave())
    assert delay == pytest.approx(0.3e-9, abs=0.05e-9)
    assert len(traces) == prbs7.BIT_COUNT
    assert eye_opening(samples) == pytest.approx(2 * AMPLITUDE, rel=0.02)

    # Every trace spans one bit time either side of its instant and crosses zero half a bit out
    for x, y in traces:
        assert x.min() == pytest.approx(-1, abs=0.02) and x.max() == pytest.approx(1, abs=0.02)
        change = np.flatnonzero(y[:-1] * y[1:] < 0)
        for crossing in x[change]:
            assert abs(abs(crossing) - 0.5) < 0.06


def test_eye_closes_at_half_the_bit_time():
    # The instants fall on the edges of the faster wave
    _, _, samples = fold_eye(*chain_wave(bit_time=BIT_TIME / 2))
    assert eye_opening(samples) < 0


def test_eye_closes_at_twice_the_bit_time():
    _, _, samples = fold_eye(*chain_wave(bit_time=BIT_TIME * 2))
    assert eye_opening(samples) == pytest.approx(-2 * AMPLITUDE, rel=0.02)


@pytest.mark.parametrize("shift", [BIT_TIME, -BIT_TIME, 3 * BIT_TIME])
def test_eye_closes_when_the_pattern_starts_whole_bits_off(shift):
    _, _, samples = fold_eye(*chain_wave(start=prbs7.PATTERN_START + shift))
    assert eye_opening(samples) == pytest.approx(-2 * AMPLITUDE, rel=0.02)


def test_eye_follows_a_late_output():
    # Within one bit a later start is the amplifier's delay, which the instants follow
    delay, _, samples = fold_eye(*chain_wave(start=prbs7.PATTERN_START + BIT_TIME / 2))
    assert delay == pytest.approx(1.3e-9, abs=0.05e-9)
    assert eye_opening(samples) == pytest.approx(2 * AMPLITUDE, rel=0.02)


def test_eye_of_inverted_wave():
    time, output = chain_wave()
    _, _, samples = fold_eye(time, -output)
    assert eye_opening(samples) == pytest.approx(-2 * AMPLITUDE, rel=0.02)


def test_eye_of_short_wave():
    time, output = chain_wave()
    keep = time < prbs7.PATTERN_START + 100e-9
    with pytest.raises(ValueError, match="bit window"):
        fold_eye(time[keep], output[keep])


# TRANSIMPEDANCE CURVE
def test_curve_read(tmp_path):
    path = tmp_path / "ac_zt.txt"
    path.write_text(" 1.0e+06  7.0e+01 \n 2.0e+06  6.9e+01 \n 4.0e+06  6.5e+01 \n")
    frequency, level = datasheet.read_curve(path)
    assert list(frequency) == [1e6, 2e6, 4e6] and list(level) == [70, 69, 65]


@pytest.mark.parametrize("text", ["", "frequency zt_db\n1e6 70\n2e6 69\n4e6 68\n",
                                  "1e6 70 0\n2e6 69 0\n4e6 68 0\n", "1e6 70\n4e6 69\n2e6 68\n",
                                  "1e6 70\n2e6 nan\n4e6 68\n"])
def test_curve_garbled(tmp_path, text):
    path = tmp_path / "ac_zt.txt"
    path.write_text(text)
    with pytest.raises(SheetError):
        datasheet.read_curve(path)


def test_curve_missing(tmp_path):
    with pytest.raises(SheetError):
        datasheet.read_curve(tmp_path / "ac_zt.txt")


# MODEL FIGURES
class Lane:
    def __init__(self, folder, benches):
        self.folder = folder
        self.path = "lane.toml"
        self.config = {"corners": CORNERS, "benches": benches, "rows": []}


MODEL_LOG = """model tt: coefficients written
hd3_dbc = -56.25
hd5_dbc = -71.5
transistor_hd3_dbc = -57.0
transistor_hd5_dbc = -69.75
hd3_error_db = 0.75
"""


def test_model_figures_read(tmp_path):
    (tmp_path / "command.log").write_text(MODEL_LOG)
    assert datasheet.model_figures(tmp_path) == {
        "hd3_dbc": -56.25, "hd5_dbc": -71.5, "transistor_hd3_dbc": -57.0, "transistor_hd5_dbc": -69.75}


@pytest.mark.parametrize("log", [MODEL_LOG.replace("transistor_hd5_dbc = -69.75\n", ""),
                                 MODEL_LOG.replace("-71.5", "-71.5x"),
                                 MODEL_LOG + "hd3_dbc = -50\n"])
def test_model_figures_missing_or_garbled(tmp_path, log):
    (tmp_path / "command.log").write_text(log)
    with pytest.raises(SheetError):
        datasheet.model_figures(tmp_path)


def test_model_plot_skipped_without_bench(tmp_path):
    source, reason = datasheet.plot_model(Lane(tmp_path, {}), "0000000", tmp_path / "m.png")
    assert source is None and "no model bench" in reason
    assert not (tmp_path / "m.png").exists()


def test_model_plot_fails_without_its_run(tmp_path):
    lane = Lane(tmp_path, {"model": {"name": "model", "command": "make model"}})
    with pytest.raises(SheetError, match="no log of the model bench"):
        datasheet.plot_model(lane, "0000000", tmp_path / "m.png")


def test_model_plot_drawn(tmp_path):
    lane = Lane(tmp_path, {"model": {"name": "model", "command": "make model"}})
    lane.config["rows"] = [{"name": "hd3", "max": -40}, {"name": "hd5_model", "max": -55}]
    for corner in CORNERS:
        (tmp_path / "spec" / "model" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "model" / corner / "command.log").write_text(MODEL_LOG)
    source, reason = datasheet.plot_model(lane, "0000000", tmp_path / "m.png")
    assert (source, reason) == ("model against transistors", None)
    assert 0 < (tmp_path / "m.png").stat().st_size < datasheet.LARGEST_PNG


# LANE MACRO
MACRO_LEF = """MACRO grunion_rx
  ORIGIN 10.000 5.000 ;
  SIZE 40.000 BY 30.000 ;
  PIN inp
    PORT
      LAYER met4 ;
        RECT 1.800 -5.000 2.200 -4.200 ;
    END
  END inp
  PIN vss
    PORT
      LAYER met2 ;
        RECT -10.000 3.000 -9.200 4.000 ;
    END
  END vss
END grunion_rx
"""


class FakeRun:
    path = "signoff/grunion_rx.toml"

    def __init__(self, figures):
        self.report = {"figures": figures}


def test_macro_pins_and_area(tmp_path):
    lef = tmp_path / "grunion_rx.lef"
    lef.write_text(MACRO_LEF)
    lines = datasheet.macro_section(FakeRun({"grunion_rx.area_um2": 1234.4}), lef)
    text = "\n".join(lines)
    assert "40.00 x 30.00 um" in text and "1234 um2" in text
    assert "| inp | bottom | met4 | 12.00 | 0.40 |" in lines
    assert "| vss | left | met2 | 0.40 | 8.50 |" in lines


def test_macro_without_area_fails(tmp_path):
    lef = tmp_path / "grunion_rx.lef"
    lef.write_text(MACRO_LEF)
    with pytest.raises(SheetError):
        datasheet.macro_section(FakeRun({}), lef)


def test_macro_without_lef_fails(tmp_path):
    with pytest.raises(SheetError):
        datasheet.macro_section(FakeRun({"grunion_rx.area_um2": 1.0}), tmp_path / "none.lef")
