import argparse
import math
import re
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from datasheet import LARGEST_PNG, write_png  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# SWEEPS OF MAKE MONTECARLO
SWEEPS = [("cal_tt", "cal", "tt"), ("cal_ss_cold", "cal", "ss_cold"), ("cal_ff_cold", "cal", "ff_cold"),
          ("cal_single_tt", "cal_single", "tt"), ("comp_swap_tt", "comp_swap", "tt")]
BUDGET_MV = {"cal": 1.0, "cal_single": 8.0}  # the swap search's budget, the specification's limit
CALIBRATION = ["untrimmed", "residual", "code_margin"]
FIGURES = {"cal": CALIBRATION, "cal_single": CALIBRATION,
           "comp_swap": ["offset_mv", "offset_swap_mv", "a_minus_b_mv"]}
OPTIONS = {"--corner", "--samples", "--seed", "-j", "--out"}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
TROUBLE = re.compile(r"^\s*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation\(s\) aborted"
                     r"|\bfailed!).*$", re.I | re.M)


class MonteCarloError(Exception):
    pass


# RECORD OF A SWEEP
def read_record(folder, name, bench, corner):
    path = folder / f"{name}.sweep"
    try:
        lines = [line.partition(" ")[::2] for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MonteCarloError(f"{path}: {error}") from error
    keys = sorted(key for key, _ in lines)
    changed = [rest.strip() for key, rest in lines if key == "changed"]
    if changed:
        raise MonteCarloError(f"{path}: the sweep ran with uncommitted changes to {', '.join(changed)}")
    if keys != ["command", "commit", "exit"]:
        raise MonteCarloError(f"{path}: one line each of command, commit and exit status wanted, not {keys}")
    record = {key: rest.strip() for key, rest in lines}
    try:
        words = shlex.split(record.get("command", ""))
        options = dict(zip(words[4::2], words[5::2]))
        record["exit"], samples, seed = int(record["exit"]), int(options["--samples"]), int(options["--seed"])
        if len(words) % 2 or set(options) - OPTIONS:
            raise ValueError
    except (KeyError, ValueError):
        raise MonteCarloError(f"{path}: cannot read the exit status or the command") from None
    if (words[1], words[3], options.get("--corner"), Path(options.get("--out", "")).name) != (
            "sim", bench, corner, name) or samples < 2:
        raise MonteCarloError(f"{path}: the command does not draw samples of {bench} at {corner} into {name}")
    record["seeds"] = [abs(seed) % 100_000 * 10_000 + k + 1 for k in range(samples)]  # signoff's numbering
    return record


# ONE SAMPLE
def read_sample(run, bench):
    """The sample's figures, or None and the reason it failed."""
    try:
        text = (run / "run.log").read_text(errors="replace")
    except OSError as error:
        return None, f"run.log cannot be read ({error.strerror})" if run.is_dir() else "no run folder"
    trouble = TROUBLE.search(text)
    if trouble:
        return None, " ".join(trouble[0].split())
    printed, figures = {}, {}
    for match in filter(None, map(PRINTED.match, text.splitlines())):
        printed.setdefault(match[1], []).append(match[2])
    for name in FIGURES[bench]:
        words = printed.get(name, [])
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            return None, f"{name} is not a number: {', '.join(words)}"
        if not numbers:
            return None, f"no {name} printed"
        if not all(map(math.isfinite, numbers)) or max(numbers) - min(numbers) > 1e-6 * max(map(abs, numbers)):
            return None, f"{name} printed as {', '.join(words)}"
        figures[name] = numbers[0]
    return figures, ""


def read_sweeps(folder):
    folder, sweeps = Path(folder), []
    if not folder.is_dir():
        raise MonteCarloError(f"{folder}: no such folder")
    for name, bench, corner in SWEEPS:
        record, runs = read_record(folder, name, bench, corner), folder / name / "spec" / bench
        if not runs.is_dir():
            raise MonteCarloError(f"{runs}: no such folder")
        extra = {run.name for run in runs.glob("*")} - {f"{corner}_sample_{seed}" for seed in record["seeds"]}
        if extra:
            raise MonteCarloError(f"{runs}: runs that the command does not draw: {', '.join(sorted(extra))}")
        samples = {seed: read_sample(runs / f"{corner}_sample_{seed}", bench) for seed in record["seeds"]}
        sweeps.append(dict(record, name=name, bench=bench, corner=corner, samples=samples))

    commits = {sweep.get("commit", "") for sweep in sweeps}
    if len(commits) > 1:
        raise MonteCarloError("the sweeps ran at different commits: " + ", ".join(sorted(commits)))
    commit = commits.pop()
    named = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "--verify", "--quiet",
                            f"{commit}^{{commit}}"], capture_output=True, text=True)
    if named.returncode != 0 or not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise MonteCarloError(f"the commit '{commit}' of the sweeps cannot be named")
    return sweeps, named.stdout.strip()


# STATISTICS
def good(sweep, name, scale=1.0):
    return {seed: figures[name] * scale for seed, (figures, _) in sweep["samples"].items() if figures}


def worst(values):
    """Seed and value of greatest magnitude, the first seed on a tie, as text."""
    seed, value = max(values.items(), key=lambda item: abs(item[1]), default=(None, None))
    return "none" if seed is None else f"{value:.3f} (seed {seed})"


def rms(values):
    return f"{math.sqrt(sum(x * x for x in values.values()) / len(values)):.3f}" if values else "none"


def sigma(values):
    return f"{statistics.stdev(values.values()):.3f}" if len(values) > 1 else "none"  # n - 1


def further_from_zero(sweep):
    residual, untrimmed = good(sweep, "residual"), good(sweep, "untrimmed")
    return [seed for seed in residual if abs(residual[seed]) > abs(untrimmed[seed])]


# DOCUMENT
def document(sweeps, commit, picture):
    calibrations, comparator = sweeps[:-1], sweeps[-1]
    lines = ["Generated by tools/montecarlo.py from the sweeps of `make montecarlo` in build/montecarlo. "
             "Do not edit this file, run the target again.", "", "# Mismatch sweeps", "",
             f"The sweeps ran at commit {commit}, each as one `signoff sim` command with fixed seeds and one "
             "ngspice run a sample. signoff numbers the samples of `--seed S` from 10000 S + 1, and exits "
             "non-zero when a run fails or a row is missed on the samples.", "",
             "| sweep | samples | seeds | signoff exit status | command |", "|---|---|---|---|---|"]
    lines += [f"| {s['name']} | {len(s['seeds'])} | {s['seeds'][0]} to {s['seeds'][-1]} | {s['exit']} "
              f"| `{s['command']}` |" for s in sweeps]
    lines += ["", "## Calibration", "",
              "The cal bench calibrates the lane from its operating point in swap mode, and cal_single with "
              "one search. The untrimmed offset is read at the reset code before the comparator is enabled, "
              "and the residual 100 ns after done. A seed ends further from zero when its residual is larger "
              "than its untrimmed offset.", "",
              "| corner | mode | samples | runs failed | worst residual, mV | rms residual, mV "
              "| worst untrimmed, mV | rms untrimmed, mV | least code margin | further from zero |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for sweep in calibrations:
        residual, untrimmed = good(sweep, "residual", 1e3), good(sweep, "untrimmed", 1e3)
        margin = min(good(sweep, "code_margin").items(), key=lambda item: item[1], default=None)
        lines.append(f"| {sweep['corner']} | {'swap' if sweep['bench'] == 'cal' else 'single'} "
                     f"| {len(sweep['seeds'])} | {len(sweep['seeds']) - len(residual)} | {worst(residual)} "
                     f"| {rms(residual)} | {worst(untrimmed)} | {rms(untrimmed)} "
                     f"| {'none' if margin is None else f'{margin[1]:g} (seed {margin[0]})'} "
                     f"| {', '.join(map(str, further_from_zero(sweep))) or 'none'} |")

    difference = good(comparator, "a_minus_b_mv")
    lines += ["", f"![Offsets at tt]({picture})", "", "## Comparator", "",
              "The comp_swap bench finds the comparator's trip point alone by bisection, once with swap low (a) "
              "and once with swap high and the drive reversed (b). Sigma is taken with n - 1.", "",
              "| corner | samples | runs failed | sigma of a, mV | sigma of b, mV | worst a - b, mV "
              "| rms a - b, mV |", "|---|---|---|---|---|---|---|",
              f"| {comparator['corner']} | {len(comparator['seeds'])} "
              f"| {len(comparator['seeds']) - len(difference)} | {sigma(good(comparator, 'offset_mv'))} "
              f"| {sigma(good(comparator, 'offset_swap_mv'))} | {worst(difference)} | {rms(difference)} |",
              "", "## Failures", ""]

    rows = [f"| {sweep['name']} | {seed} | run failed: {reason} |" for sweep in sweeps
            for seed, (figures, reason) in sweep["samples"].items() if figures is None]
    rows += [f"| {sweep['name']} | {seed} | residual {value:.3f} mV, above {BUDGET_MV[sweep['bench']]:.1f} mV |"
             for sweep in calibrations for seed, value in good(sweep, "residual", 1e3).items()
             if abs(value) > BUDGET_MV[sweep["bench"]]]
    if rows:
        lines += ["| sweep | seed | failure |", "|---|---|---|", *rows]
    else:
        lines.append("Every run ended with its figures, and no residual exceeded its budget.")
    return "\n".join(lines) + "\n"


# HISTOGRAMS
def draw(sweeps, commit, path):
    swap, single, comparator = sweeps[0], sweeps[3], sweeps[-1]
    figure, panes = plt.subplots(1, 2, figsize=(10, 4), dpi=100)
    groups = [("Calibration at tt, outp - outn", [("untrimmed, swap mode", good(swap, "untrimmed", 1e3)),
                                                  ("residual, swap mode", good(swap, "residual", 1e3)),
                                                  ("residual, single search", good(single, "residual", 1e3))]),
              ("Comparator at tt, trip point", [("a, swap low", good(comparator, "offset_mv")),
                                                ("a - b", good(comparator, "a_minus_b_mv"))])]
    for pane, (title, group) in zip(panes, groups):
        for label, values in group:
            pane.hist(list(values.values()), bins=40, histtype="step", label=f"{label} ({len(values)})")
        pane.set(title=title, xlabel="mV", ylabel="samples")
        pane.legend(fontsize=8)
    figure.suptitle(f"Mismatch sweeps at commit {commit}", fontsize=10)
    figure.tight_layout()
    if write_png(figure, path) > LARGEST_PNG:
        raise MonteCarloError(f"{path} is above {LARGEST_PNG // 1000} kB")


def main(argv):
    parser = argparse.ArgumentParser(prog="montecarlo.py")
    parser.add_argument("folder", type=Path, help="the sweeps of make montecarlo")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "montecarlo.md")
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "montecarlo.png")
    arguments = parser.parse_args(argv[1:])
    try:
        sweeps, commit = read_sweeps(arguments.folder)
        text = document(sweeps, commit, arguments.png.name)
        draw(sweeps, commit, arguments.png)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    arguments.doc.write_text(text)
    print(f"montecarlo: wrote {arguments.doc} and {arguments.png}, run of {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
