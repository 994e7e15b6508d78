import csv
import hashlib
import json
import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np

import bit_errors
import prbs7


class SheetError(Exception):
    pass


# SOURCES OF COMMAND BENCHES
# A deck bench's source is read from the cells.spice of its run folders; a command bench
# writes none, so its source is stated here.
COMMAND_SOURCES = {
    "model": "model",
    "sar": "model",
    "flow": "routed layout",
}

WHERE = re.compile(r"^(?P<corner>[^,\s]+)(?:, (?P<statistic>.+)| sample (?P<sample>\d+))?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\S+), (?P<status>[^:]+?)(?: on the [^:]+)?(?::|$)")
EXTRACTED = re.compile(r"^\* (?P<cell>\S+), extracted by ")
NOT_REQUIRED = "not required"


# CONFIGURATION
def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SheetError(f"{path}: {error}") from error


def load_config(path, root):
    """Corners, rows and benches of a configuration and the files it includes.

    A row is locked when it comes from an included file and own when the
    configuration itself states it."""
    path = Path(path)
    top = read_toml(path)
    parts = [(top, False)]
    includes = top.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        parts.append((read_toml(Path(root) / name), True))

    corners, rows, benches = [], [], {}
    for table, locked in parts:
        corners += [corner["name"] for corner in table.get("corner", [])]
        for spec in table.get("spec", []):
            if not isinstance(spec.get("name"), str) or "." not in str(spec.get("figure", "")):
                raise SheetError(f"{path}: a row without a name or a BENCH.NAME figure")
            rows.append(dict(spec, locked=locked))
        for bench in table.get("bench", []):
            benches[bench["name"]] = bench
    if not corners:
        raise SheetError(f"{path}: no corners")
    if len({row["name"] for row in rows}) != len(rows):
        raise SheetError(f"{path}: a row name is used twice")

    # Locked rows first, then own rows, stretch rows last
    rows.sort(key=lambda row: (bool(row.get("stretch")), not row["locked"]))
    return {"name": top.get("name", path.stem), "path": str(path), "corners": corners,
            "rows": rows, "benches": benches, "own_only": not any(row["locked"] for row in rows)}


# RUN FOLDER
def load_report(run):
    path = Path(run) / "report.json"
    try:
        with open(path) as file:
            report = json.load(file)
    except (OSError, json.JSONDecodeError) as error:
        raise SheetError(f"{path}: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise SheetError(f"{path}: no checks")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise SheetError(f"{path}: no spec check with items")
    for key in ("name", "verdict"):
        if not isinstance(report.get(key), str):
            raise SheetError(f"{path}: no {key}")
    return report


def load_values(run):
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            records = list(csv.DictReader(file))
    except OSError as error:
        raise SheetError(f"{path}: {error}") from error
    values = []
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
            where = WHERE.match(record["where"])
        except (KeyError, TypeError, ValueError):
            raise SheetError(f"{path}: line {number} is not row,where,value,unit,netlist") from None
        if where is None or not math.isfinite(value) or not record.get("row"):
            raise SheetError(f"{path}: line {number} cannot be read: {record}")
        values.append({"row": record["row"], "corner": where["corner"], "value": value,
                       "statistic": where["statistic"],
                       "sample": int(where["sample"]) if where["sample"] else None})
    return values


def deck_source(run, bench):
    # The first lines of a run's cells.spice name each cell, with ", extracted by ..." when
    # the run took its layout.
    found = set()
    for cells in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        extracted = False
        with open(cells) as file:
            for line in file:
                if not line.startswith("*"):
                    break
                extracted |= EXTRACTED.match(line) is not None
        found.add("extracted layout" if extracted else "schematic")
    if len(found) > 1:
        raise SheetError(f"{run}: bench {bench} ran on both schematic and extracted layout")
    return found.pop() if found else None


def row_source(config, run, row):
    bench = row["figure"].split(".")[0]
    definition = config["benches"].get(bench)
    if definition is None or "command" in definition:
        if definition is not None and bench not in COMMAND_SOURCES:
            raise SheetError(f"no source is known for command bench {bench}")
        return COMMAND_SOURCES.get(bench)
    return deck_source(run, bench)


# WORST CORNER
def margin(value, minimum, maximum):
    # Distance inside the nearer bound; with no bound the greatest value counts as worst
    distances = [value - minimum if minimum is not None else None,
                 maximum - value if maximum is not None else None]
    distances = [d for d in distances if d is not None]
    return min(distances) if distances else -value


def pick_worst(figures, minimum=None, maximum=None):
    """Key of the worst of a dict of figures; the first in order on a tie."""
    if not figures:
        return None
    return min(figures, key=lambda key: margin(figures[key], minimum, maximum))


def tied_worst(figures, minimum=None, maximum=None):
    # Every key as bad as the worst, or none when all figures are equal
    if len(set(figures.values())) == 1 and len(figures) > 1:
        return []
    worst = pick_worst(figures, minimum, maximum)
    if worst is None:
        return []
    level = margin(figures[worst], minimum, maximum)
    return [key for key in figures if margin(figures[key], minimum, maximum) == level]


# ROW TABLE
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {format_value(row['min'])}")
    if "max" in row:
        parts.append(f"<= {format_value(row['max'])}")
    return ", ".join(parts) if parts else "reported"


def format_value(value, whole=None):
    # Four significant figures, or a whole number where every figure of the row is one
    if whole is None:
        whole = value == round(value)
    if whole and abs(value) < 1e6:
        return str(int(round(value)))
    digits = max(0, min(4, 3 - math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def corner_figures(row, values, corners):
    """The row's figure at each corner, and how it was taken from the samples."""
    minimum, maximum = row.get("min"), row.get("max")
    mine = [v for v in values if v["row"] == row["name"]]
    for v in mine:
        if v["corner"] not in corners:
            raise SheetError(f"row {row['name']}: corner {v['corner']} is not in the configuration")
    kinds = {"sample" if v["sample"] is not None else "statistic" if v["statistic"] else "plain"
             for v in mine}
    if len(kinds) > 1:
        raise SheetError(f"row {row['name']}: values of more than one kind")

    figures, how = {}, None
    if kinds == {"sample"}:
        for corner in corners:
            samples = {v["sample"]: v["value"] for v in mine if v["corner"] == corner}
            if samples:
                figures[corner] = samples[pick_worst(samples, minimum, maximum)]
        counts = {sum(1 for v in mine if v["corner"] == c) for c in figures}
        count = "/".join(str(n) for n in sorted(counts))
        if minimum is not None and maximum is not None:
            how = f"worst of {count} samples"
        else:
            how = f"{'least' if minimum is not None else 'greatest'} of {count} samples"
    else:
        for v in mine:
            if v["corner"] in figures:
                raise SheetError(f"row {row['name']}: two values at {v['corner']}")
            figures[v["corner"]] = v["value"]
        statistics = {v["statistic"] for v in mine if v["statistic"]}
        if len(statistics) > 1:
            raise SheetError(f"row {row['name']}: statistics differ between corners")
        how = statistics.pop() if statistics else None
    return figures, how


def stretch_statuses(spec):
    statuses = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            statuses[match["name"]] = (match["status"], note)
    return statuses


def row_status(row, items, stretch):
    if row.get("stretch"):
        if row["name"] not in stretch:
            raise SheetError(f"report.json says nothing of stretch row {row['name']}")
        status, note = stretch[row["name"]]
        word = {"met": "met", "missed": "missed", "measured": "reported"}.get(status, status)
        detail = note.split(": ", 1)[1] if ": " in note else note
        return f"stretch, {word}", (detail if word not in ("met", "reported") else None)
    item = items.get(row["name"])
    if item is None:
        raise SheetError(f"report.json has no item for row {row['name']}")
    if item.get("status") == "pass":
        return "met", None
    if "pending" in item:
        return "pending", f"{item.get('text', '')}. Pending: {item['pending']}"
    if item.get("status") == "fail":
        return "not met", item.get("text", "")
    return str(item.get("status")), item.get("text", "")


def build_table(config, report, values, run):
    """Every row of one configuration's run: figures at each corner, the worst, source and status."""
    if report["name"] != config["name"]:
        raise SheetError(f"{run}: report.json is of {report['name']}, not {config['name']}")
    spec = report["checks"]["spec"]
    items = {item.get("name"): item for item in spec["items"]}
    stretch = stretch_statuses(spec)
    names = {row["name"] for row in config["rows"]}
    for name in items:
        if name != "corners" and "/" not in name and name not in names:
            raise SheetError(f"report.json row {name} is not in {config['path']}")

    table = []
    for row in config["rows"]:
        corners = row.get("corners", config["corners"])
        figures, how = corner_figures(row, values, config["corners"])
        status, detail = row_status(row, items, stretch)
        whole = all(value == round(value) for value in figures.values())
        cells = {}
        for corner in config["corners"]:
            if corner not in corners:
                cells[corner] = NOT_REQUIRED
            elif corner in figures:
                cells[corner] = format_value(figures[corner], whole)
            else:
                cells[corner] = "no figure"
        worst = pick_worst(figures, row.get("min"), row.get("max"))
        bold = tied_worst(figures, row.get("min"), row.get("max"))
        label = row["name"]
        if how:
            label += f", {how}"
        if row.get("stretch"):
            label += " (stretch)"
        elif not row["locked"] and not config["own_only"]:
            label += " (own)"
        table.append({"name": row["name"], "label": label, "limit": limit_text(row),
                      "unit": row.get("unit", ""), "figures": figures, "cells": cells,
                      "worst": worst, "bold": bold, "source": row_source(config, run, row) or "none",
                      "status": status, "detail": detail})
    others = [f"{item['name']}: {item.get('text', '')}" for name, item in items.items()
              if "/" in str(name) and item.get("status") != "pass"]
    return table, others


def markdown_table(config, table):
    corners = config["corners"]
    lines = ["| row | limit | unit | " + " | ".join(corners) + " | source | status |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in table:
        cells = [f"**{row['cells'][c]}**" if c in row["bold"] else row["cells"][c] for c in corners]
        lines.append(f"| {row['label']} | {row['limit']} | {row['unit']} | " + " | ".join(cells)
                     + f" | {row['source']} | {row['status']} |")
    return "\n".join(lines)


# INPUTS OF THE RUN
def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as file:
        for block in iter(lambda: file.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def changed_inputs(report, root):
    """Inputs of the run that differ from the files now in root, and those no longer there."""
    changed, gone = [], []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = Path(root) / os.path.normpath(name)
        if not path.is_file():
            gone.append(name)
        elif sha256(path) != digest:
            changed.append(os.path.normpath(name))
    return changed, gone


# EYE
def fold_eye(time, output, bits=None, start=prbs7.PATTERN_START, bit_time=prbs7.BIT_TIME):
    """Two-bit windows of the output around each bit's sampling instant.

    The instants are the bit centres that the bit-error count samples, late by the output's
    own delay. Returns the delay, a list of (x, y) traces with x in bit times from the
    instant, and the output at each instant."""
    bits = np.array(prbs7.pattern_bits() if bits is None else bits)
    delay = bit_errors.output_delay(time, output, bits)
    centres = start + (np.arange(len(bits)) + 0.5) * bit_time + delay
    if time[0] > centres[0] - bit_time or time[-1] < centres[-1] + bit_time:
        raise ValueError(f"wave covers {time[0]:.4g} to {time[-1]:.4g} s, not every bit window")
    traces = []
    for centre in centres:
        inside = (time >= centre - bit_time) & (time <= centre + bit_time)
        traces.append(((time[inside] - centre) / bit_time, output[inside]))
    return delay, traces, np.interp(centres, time, output)


def eye_opening(samples, bits=None):
    # Least one less greatest zero at the sampling instants; negative when any bit is wrong
    bits = np.array(prbs7.pattern_bits() if bits is None else bits)
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ValueError("the pattern needs both ones and zeros")
    return float(ones.min() - zeros.max())
