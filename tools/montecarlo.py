import argparse
import csv
import math
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from datasheet import LARGEST_PNG, write_png  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZE = (12, 4)  # inches at 100 dpi


class MonteCarloError(Exception):
    pass


# SWEEPS
@dataclass(frozen=True)
class Plan:
    name: str
    bench: str
    corner: str
    mode: str  # swap, single or comparator


PLANS = [
    Plan("cal_tt", "cal", "tt", "swap"),
    Plan("cal_ss_cold", "cal", "ss_cold", "swap"),
    Plan("cal_ff_cold", "cal", "ff_cold", "swap"),
    Plan("cal_single_tt", "cal_single", "tt", "single"),
    Plan("comp_tt", "comp", "tt", "comparator"),
]

# Residual above which a calibrated sample is a failure: the swap search's budget and the
# specification's limit for the single search
BUDGET_MV = {"swap": 1.0, "single": 8.0}

CALIBRATION_FIGURES = ["untrimmed", "residual", "offset_untrimmed_mv", "offset_residual_mv",
                       "code", "code_margin"]
FIGURES = {"swap": CALIBRATION_FIGURES, "single": CALIBRATION_FIGURES,
           "comparator": ["offset_mv"]}

VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>[^,\s]+)(?:, (?P<statistic>.+)| sample (?P<sample>\d+))?$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
TROUBLE = re.compile(r"^\s*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation\(s\) aborted"
                     r"|\bfailed!).*$", re.I | re.M)
COMMIT = re.compile(r"^[0-9a-f]{40}$")


@dataclass
class Sample:
    seed: int
    figures: dict = None
    reason: str = ""
    started: float = None
    finished: float = None

    @property
    def failed(self):
        return self.figures is None

    @property
    def seconds(self):
        # run.sp is written just before ngspice starts, and run.log last written as it ends
        if self.started is None or self.finished is None:
            return None
        return self.finished - self.started


@dataclass
class Sweep:
    plan: Plan
    command: str
    commit: str
    exit_status: int
    config: str
    count: int
    seed: int
    samples: list = field(default_factory=list)

    @property
    def good(self):
        return [sample for sample in self.samples if not sample.failed]

    @property
    def failed(self):
        return [sample for sample in self.samples if sample.failed]


def sample_seeds(seed, count):
    # signoff's numbering of the samples drawn by --seed
    return [abs(seed) % 100_000 * 10_000 + number + 1 for number in range(count)]


# RECORD OF A SWEEP
def read_record(folder, plan):
    path = folder / f"{plan.name}.sweep"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MonteCarloError(f"{path}: {error}") from error
    record = {"changed": []}
    for line in filter(str.strip, lines):
        key, _, rest = line.partition(" ")
        if key == "changed":
            record["changed"].append(rest.strip())
        elif key in ("command", "commit", "exit") and key not in record:
            record[key] = rest.strip()
        else:
            raise MonteCarloError(f"{path}: cannot read the line '{line}'")
    if "command" not in record:
        raise MonteCarloError(f"{path}: no command")
    if "exit" not in record:
        raise MonteCarloError(f"{path}: no exit status, so the sweep did not finish")
    try:
        record["exit"] = int(record["exit"])
    except ValueError:
        raise MonteCarloError(f"{path}: exit status '{record['exit']}' is not a number") from None
    if not COMMIT.match(record.get("commit", "")):
        raise MonteCarloError(f"{path}: the commit of the sweep cannot be named: "
                              f"'{record.get('commit', '')}' is not a full commit hash")
    if record["changed"]:
        raise MonteCarloError(f"{path}: the sweep ran with uncommitted changes to "
                              f"{', '.join(record['changed'])}, so its commit cannot be named")
    return record


class CommandParser(argparse.ArgumentParser):
    def error(self, message):
        raise MonteCarloError(message)


def read_command(command, plan, path):
    parser = CommandParser(add_help=False)
    parser.add_argument("sim")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("-j", type=int)
    parser.add_argument("--out", required=True)
    try:
        words = shlex.split(command)
        options = parser.parse_args(words[1:])
    except (ValueError, MonteCarloError) as error:
        raise MonteCarloError(f"{path}: cannot read the command '{command}': {error}") from None
    expected = (plan.bench, plan.corner, plan.name)
    found = (options.bench, options.corner, Path(options.out).name)
    if options.sim != "sim" or found != expected:
        raise MonteCarloError(f"{path}: the command runs {found[0]} at {found[1]} into {found[2]}, "
                              f"not {expected[0]} at {expected[1]} into {expected[2]}")
    if options.samples < 2:
        raise MonteCarloError(f"{path}: the command draws {options.samples} samples")
    return options


def git(*args):
    result = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise MonteCarloError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout


def name_commit(sweeps):
    commits = {sweep.commit for sweep in sweeps}
    if len(commits) > 1:
        raise MonteCarloError("the sweeps ran at different commits: " + ", ".join(sorted(commits)))
    commit = commits.pop()
    try:
        git("cat-file", "-e", f"{commit}^{{commit}}")
    except MonteCarloError:
        raise MonteCarloError(f"the sweeps ran at {commit}, which this repository does not have, "
                              "so their commit cannot be named") from None
    return git("rev-parse", "--short=7", commit).strip()


# CONFIGURATION AT THE COMMIT OF THE RUN
def row_figures(commit, config):
    """Each row's figure in the configuration and the files it includes, as committed."""
    figures, todo = {}, [config]
    while todo:
        name = todo.pop()
        try:
            table = tomllib.loads(git("show", f"{commit}:{name}"))
        except tomllib.TOMLDecodeError as error:
            raise MonteCarloError(f"{name} at {commit[:7]}: {error}") from error
        included = table.get("include", [])
        todo += [included] if isinstance(included, str) else included
        for row in table.get("spec", []):
            figures[row.get("name")] = row.get("figure", "")
    return figures


# VALUES FILE
def read_values(folder):
    path = folder / "spec" / "values.csv"
    try:
        with open(path, newline="") as file:
            reader = csv.reader(file)
            header = next(reader, None)
            lines = list(reader)
    except OSError as error:
        raise MonteCarloError(f"{path}: {error}") from error
    if header != VALUES_COLUMNS:
        raise MonteCarloError(f"{path}: the columns are {header}, not {VALUES_COLUMNS}")
    values = []
    for number, line in enumerate(lines, start=2):
        if len(line) != len(VALUES_COLUMNS):
            raise MonteCarloError(f"{path}: line {number} has {len(line)} columns")
        record = dict(zip(VALUES_COLUMNS, line))
        where = WHERE.match(record["where"])
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        if not record["row"] or where is None or not math.isfinite(value):
            raise MonteCarloError(f"{path}: line {number} cannot be read: {','.join(line)}")
        values.append({"row": record["row"], "corner": where["corner"], "value": value,
                       "sample": int(where["sample"]) if where["sample"] else None})
    return values


def check_values(sweep, folder, values, figures):
    # Where the values file gives a sample's figure, it must be the one read from that run's log.
    path = folder / "spec" / "values.csv"
    samples = {sample.seed: sample for sample in sweep.samples}
    for value in values:
        if value["corner"] != sweep.plan.corner:
            raise MonteCarloError(f"{path}: a value at {value['corner']}, not {sweep.plan.corner}")
        if value["sample"] is None:
            continue
        if value["sample"] not in samples:
            raise MonteCarloError(f"{path}: sample {value['sample']} is not one of the sweep's")
        bench, _, name = figures.get(value["row"], "").partition(".")
        if bench != sweep.plan.bench:
            raise MonteCarloError(f"{path}: row {value['row']} is not a figure of {sweep.plan.bench}")
        sample = samples[value["sample"]]
        if not sample.failed and name in sample.figures and not math.isclose(
                sample.figures[name], value["value"], rel_tol=1e-6, abs_tol=1e-9):
            raise MonteCarloError(f"{path}: {value['row']} of sample {sample.seed} is {value['value']}, "
                                  f"its log says {sample.figures[name]}")


# ONE RUN
def read_sample(folder, plan, seed):
    sample = Sample(seed)
    run = folder / "spec" / plan.bench / f"{plan.corner}_sample_{seed}"
    log = run / "run.log"
    if not run.is_dir():
        sample.reason = "no run folder"
        return sample
    try:
        text = log.read_text(errors="replace")
        sample.finished = log.stat().st_mtime
        sample.started = (run / "run.sp").stat().st_mtime
    except OSError as error:
        sample.reason = f"run.log or run.sp cannot be read ({error.strerror})"
        return sample

    trouble = TROUBLE.search(text)
    if trouble:
        sample.reason = " ".join(trouble[0].split())
        return sample
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1] in FIGURES[plan.mode]:
            printed.setdefault(match[1], []).append(match[2])
    figures = {}
    for name in FIGURES[plan.mode]:
        words = printed.get(name)
        if not words:
            sample.reason = f"no {name} printed"
            return sample
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            sample.reason = f"{name} is not a number: {', '.join(words)}"
            return sample
        if not all(map(math.isfinite, numbers)) or max(numbers) - min(numbers) > 1e-6 * max(map(abs, numbers)):
            sample.reason = f"{name} printed as {', '.join(words)}"
            return sample
        figures[name] = numbers[0]
    if plan.mode != "comparator":
        for signed, magnitude in (("untrimmed", "offset_untrimmed_mv"), ("residual", "offset_residual_mv")):
            if not math.isclose(abs(figures[signed]) * 1e3, figures[magnitude], rel_tol=1e-4, abs_tol=1e-5):
                sample.reason = f"{signed} {figures[signed]} V does not match {magnitude} {figures[magnitude]}"
                return sample
    sample.figures = figures
    return sample


def read_sweep(folder, plan):
    record = read_record(folder, plan)
    command = read_command(record["command"], plan, folder / f"{plan.name}.sweep")
    run = folder / plan.name
    if not run.is_dir():
        raise MonteCarloError(f"{run}: no such folder")
    sweep = Sweep(plan, record["command"], record["commit"], record["exit"], command.config,
                  command.samples, command.seed)
    seeds = sample_seeds(command.seed, command.samples)
    expected = {f"{plan.corner}_sample_{seed}" for seed in seeds}
    benches = run / "spec" / plan.bench
    found = {path.name for path in benches.iterdir()} if benches.is_dir() else set()
    if found - expected:
        raise MonteCarloError(f"{benches}: runs that the command does not draw: "
                              + ", ".join(sorted(found - expected)))
    sweep.samples = [read_sample(run, plan, seed) for seed in seeds]
    return sweep


def read_sweeps(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MonteCarloError(f"{folder}: no such folder")
    sweeps = [read_sweep(folder, plan) for plan in PLANS]
    commit = name_commit(sweeps)
    for sweep in sweeps:
        figures = row_figures(sweep.commit, sweep.config)
        check_values(sweep, folder / sweep.plan.name, read_values(folder / sweep.plan.name), figures)
    return sweeps, commit


# STATISTICS
def largest(samples, value):
    """The sample of greatest magnitude; the first in seed order on a tie."""
    return max(samples, key=lambda sample: abs(value(sample)), default=None)


def rms(numbers):
    return math.sqrt(sum(x * x for x in numbers) / len(numbers)) if numbers else None


def mean(numbers):
    return sum(numbers) / len(numbers) if numbers else None


def sigma(numbers):
    # sample standard deviation, n - 1
    if len(numbers) < 2:
        return None
    centre = mean(numbers)
    return math.sqrt(sum((x - centre) ** 2 for x in numbers) / (len(numbers) - 1))


def further_from_zero(samples):
    return [sample for sample in samples
            if sample.figures["offset_residual_mv"] > sample.figures["offset_untrimmed_mv"]]


def calibration_summary(sweep):
    good = sweep.good
    residuals = [sample.figures["residual"] * 1e3 for sample in good]
    untrimmed = [sample.figures["untrimmed"] * 1e3 for sample in good]
    budget = BUDGET_MV[sweep.plan.mode]
    return {
        "samples": len(sweep.samples),
        "failed": len(sweep.failed),
        "worst_residual": largest(good, lambda sample: sample.figures["offset_residual_mv"]),
        "rms_residual": rms(residuals),
        "mean_residual": mean(residuals),
        "worst_untrimmed": largest(good, lambda sample: sample.figures["offset_untrimmed_mv"]),
        "rms_untrimmed": rms(untrimmed),
        "further": further_from_zero(good),
        "least_margin": min(good, key=lambda sample: sample.figures["code_margin"], default=None),
        "over_budget": [sample for sample in good if sample.figures["offset_residual_mv"] > budget],
        "budget": budget,
    }


def comparator_summary(sweep):
    good = sweep.good
    offsets = [sample.figures["offset_mv"] for sample in good]
    return {
        "samples": len(sweep.samples),
        "failed": len(sweep.failed),
        "mean": mean(offsets),
        "sigma": sigma(offsets),
        "worst": largest(good, lambda sample: sample.figures["offset_mv"]),
    }


# TEXT
def number(value, digits=3):
    return "none" if value is None else f"{value:.{digits}f}"


def at_seed(sample, name, digits=3):
    if sample is None:
        return "none"
    value = sample.figures[name]
    text = f"{value:g}" if name == "code_margin" else f"{value:.{digits}f}"
    return f"{text} (seed {sample.seed})"


def run_dates(sweeps):
    runs = [sample for sweep in sweeps for sample in sweep.samples if sample.seconds is not None]
    if not runs:
        raise MonteCarloError("no run left its run.sp and run.log, so the date of the run cannot be read")
    first = datetime.fromtimestamp(min(sample.started for sample in runs), timezone.utc)
    last = datetime.fromtimestamp(max(sample.finished for sample in runs), timezone.utc)
    if first.date() == last.date():
        return f"on {first:%Y-%m-%d}, {first:%H:%M} to {last:%H:%M} UTC"
    return f"from {first:%Y-%m-%d %H:%M} to {last:%Y-%m-%d %H:%M} UTC"


def run_seconds(sweep):
    seconds = [sample.seconds for sample in sweep.samples if sample.seconds is not None]
    return f"{mean(seconds):.0f} s" if seconds else "none"


def seed_range(sweep):
    seeds = [sample.seed for sample in sweep.samples]
    return f"{seeds[0]} to {seeds[-1]}"


def sweeps_table(sweeps):
    lines = ["| sweep | bench | corner | samples | seeds | run time per sample | signoff exit status | command |",
             "|---|---|---|---|---|---|---|---|"]
    for sweep in sweeps:
        plan = sweep.plan
        lines.append(f"| {plan.name} | {plan.bench} | {plan.corner} | {sweep.count} | {seed_range(sweep)} "
                     f"| {run_seconds(sweep)} | {sweep.exit_status} | `{sweep.command}` |")
    return lines


def calibration_table(sweeps):
    lines = ["| corner | mode | samples | runs failed | over budget | worst residual, mV | rms residual, mV "
             "| mean residual, mV | worst untrimmed, mV | rms untrimmed, mV | further from zero "
             "| least code margin |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for sweep in sweeps:
        summary = calibration_summary(sweep)
        good = len(sweep.good)
        lines.append(
            f"| {sweep.plan.corner} | {sweep.plan.mode} | {summary['samples']} | {summary['failed']} "
            f"| {len(summary['over_budget'])} of {good} (above {number(summary['budget'], 1)} mV) "
            f"| {at_seed(summary['worst_residual'], 'offset_residual_mv')} "
            f"| {number(summary['rms_residual'])} | {number(summary['mean_residual'])} "
            f"| {at_seed(summary['worst_untrimmed'], 'offset_untrimmed_mv')} "
            f"| {number(summary['rms_untrimmed'])} | {len(summary['further'])} of {good} "
            f"| {at_seed(summary['least_margin'], 'code_margin')} |")
    return lines


def comparator_table(sweep):
    summary = comparator_summary(sweep)
    return ["| corner | samples | runs failed | mean, mV | sigma, mV | worst, mV |",
            "|---|---|---|---|---|---|",
            f"| {sweep.plan.corner} | {summary['samples']} | {summary['failed']} | {number(summary['mean'])} "
            f"| {number(summary['sigma'])} | {at_seed(summary['worst'], 'offset_mv')} |"]


def failure_rows(sweeps):
    rows = []
    for sweep in sweeps:
        over = []
        if sweep.plan.mode in BUDGET_MV:
            over = calibration_summary(sweep)["over_budget"]
        for sample in sweep.samples:
            if sample.failed:
                rows.append(f"| {sweep.plan.name} | {sample.seed} | run failed: {sample.reason} "
                            "| | | | |")
            elif sample in over:
                figures = sample.figures
                rows.append(f"| {sweep.plan.name} | {sample.seed} | residual above "
                            f"{number(BUDGET_MV[sweep.plan.mode], 1)} mV "
                            f"| {figures['untrimmed'] * 1e3:.3f} | {figures['residual'] * 1e3:.3f} "
                            f"| {int(figures['code'])} | {int(figures['code_margin'])} |")
    return rows


def comparison(sweeps):
    # The two modes at tt are set side by side only when they ran on the same seeds.
    swap = next(sweep for sweep in sweeps if sweep.plan.name == "cal_tt")
    single = next(sweep for sweep in sweeps if sweep.plan.name == "cal_single_tt")
    if [s.seed for s in swap.samples] != [s.seed for s in single.samples]:
        return []
    both = calibration_summary(swap), calibration_summary(single)
    if any(summary["rms_residual"] is None for summary in both):
        return []
    untrimmed = {sample.seed: sample.figures["untrimmed"] for sample in swap.good}
    apart = max((abs(sample.figures["untrimmed"] - untrimmed[sample.seed]) * 1e3
                 for sample in single.good if sample.seed in untrimmed), default=None)
    lines = [f"At tt both modes ran on the same seeds. The swap search leaves "
             f"{number(both[0]['rms_residual'])} mV rms and the single search "
             f"{number(both[1]['rms_residual'])} mV rms, from {number(both[0]['rms_untrimmed'])} mV rms "
             "untrimmed."]
    if apart is not None:
        lines[0] += (f" On the seeds that both finished, the untrimmed offsets of the two modes differ "
                     f"by {number(apart)} mV at most.")
    return lines + [""]


def document(sweeps, commit, picture):
    calibrations = [sweep for sweep in sweeps if sweep.plan.mode in BUDGET_MV]
    comparator = next(sweep for sweep in sweeps if sweep.plan.mode == "comparator")
    lines = [
        "Generated by tools/montecarlo.py from the sweeps of `make montecarlo` in build/montecarlo. "
        "Do not edit this file, run the target again.",
        "",
        "# Mismatch sweeps",
        "",
        f"The sweeps ran at commit {commit} {run_dates(sweeps)}, as read from the times of their run logs. "
        f"Each sweep is one `signoff sim` command on {', '.join(sorted({s.config for s in sweeps}))} with "
        "fixed seeds, one ngspice run a sample. The run time per sample is the mean time of one such run "
        "on one core.",
        "",
        *sweeps_table(sweeps),
        "",
        "signoff numbers the samples of `--seed S` from 10000 S + 1. It exits non-zero when a run fails "
        "or a row of the configuration is missed on the samples. The failures below are read from the "
        "runs themselves.",
        "",
        "## Calibration",
        "",
        "The cal bench calibrates the lane from its operating point in swap mode, and cal_single with one "
        "search. The untrimmed offset is read at the reset code just before the comparator is enabled, "
        "and the residual 100 ns after done. A residual counts as a failure above "
        f"{number(BUDGET_MV['swap'], 1)} mV in swap mode, the budget of the swap search, and above "
        f"{number(BUDGET_MV['single'], 1)} mV with one search, the specification's limit. "
        "A seed ends further from zero when its residual is larger than its untrimmed offset.",
        "",
        *calibration_table(calibrations),
        "",
        *comparison(sweeps),
        f"![Residual and untrimmed offset at tt, and the comparator's offset]({picture})",
        "",
        "## Comparator",
        "",
        "The comp bench finds the comparator's trip point alone by bisection. Sigma is taken with n - 1.",
        "",
        *comparator_table(comparator),
        "",
        "## Failures",
        "",
    ]
    rows = failure_rows(sweeps)
    if rows:
        lines += ["Every run that failed or printed no figure, and every residual above its budget:", "",
                  "| sweep | seed | failure | untrimmed, mV | residual, mV | code | code margin |",
                  "|---|---|---|---|---|---|---|", *rows]
    else:
        lines += ["Every run ended with its figures, and no residual exceeded its budget."]
    return "\n".join(lines) + "\n"


# PICTURE
def histogram(axes, series, unit):
    numbers = [value for _, values in series for value in values]
    if not numbers:
        axes.text(0.5, 0.5, "no samples", ha="center", va="center", transform=axes.transAxes)
        return
    reach = max(abs(value) for value in numbers) * 1.05 or 1.0
    bins = np.linspace(-reach, reach, 41)
    for label, values in series:
        axes.hist(values, bins=bins, histtype="step", linewidth=1.2, label=f"{label} ({len(values)})")
    axes.set_xlabel(unit)
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)


def draw(sweeps, commit, path):
    by_name = {sweep.plan.name: sweep for sweep in sweeps}
    swap, single, comparator = by_name["cal_tt"], by_name["cal_single_tt"], by_name["comp_tt"]
    figure, (before, after, alone) = plt.subplots(1, 3, figsize=SIZE, dpi=100)
    histogram(before, [("cal_tt", [s.figures["untrimmed"] * 1e3 for s in swap.good])], "outp - outn, mV")
    before.set_title("Untrimmed offset at tt", fontsize=10)
    histogram(after, [("swap search", [s.figures["residual"] * 1e3 for s in swap.good]),
                      ("single search", [s.figures["residual"] * 1e3 for s in single.good])],
              "outp - outn, mV")
    for side in (-1, 1):
        after.axvline(side * BUDGET_MV["swap"], color="grey", linestyle="--", linewidth=0.8)
    after.set_title(f"Residual at tt, swap budget {number(BUDGET_MV['swap'], 1)} mV dashed", fontsize=10)
    histogram(alone, [("comparator", [s.figures["offset_mv"] for s in comparator.good])], "trip point, mV")
    alone.set_title("Comparator offset at tt", fontsize=10)
    figure.suptitle(f"Mismatch sweeps at commit {commit}", fontsize=10)
    figure.tight_layout()

    size = write_png(figure, path)
    if size > LARGEST_PNG:
        raise MonteCarloError(f"{path} is {size // 1000} kB, above {LARGEST_PNG // 1000} kB")


# MAIN
def main(argv):
    parser = argparse.ArgumentParser(prog="montecarlo.py")
    parser.add_argument("folder", type=Path, help="the sweeps of make montecarlo")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "montecarlo.md")
    parser.add_argument("--png", type=Path, default=ROOT / "doc" / "montecarlo.png")
    arguments = parser.parse_args(argv[1:])
    picture = Path(arguments.png)
    try:
        sweeps, commit = read_sweeps(arguments.folder)
        text = document(sweeps, commit, picture.name)
        draw(sweeps, commit, picture)
    except MonteCarloError as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    arguments.doc.write_text(text)
    for sweep in sweeps:
        print(f"montecarlo: {sweep.plan.name}: {len(sweep.samples)} samples, {len(sweep.failed)} failed")
    print(f"montecarlo: wrote {arguments.doc} and {picture}, run of {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
