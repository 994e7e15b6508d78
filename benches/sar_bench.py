import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import lane_blocks  # noqa: E402
import tia_fit  # noqa: E402

MODEL = ROOT / "model" / "grunion_rx_model.sv"
SAR = ROOT / "rtl" / "sar_cal.sv"
BENCH = ROOT / "rtl" / "sar_cal_tb.sv"
RESET_BENCH = ROOT / "rtl" / "sar_cal_reset_tb.sv"
TIMEOUT = 600  # s, one Icarus compile or run

# the kit's cell models, for the routed netlist
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]

# The 100 calibrations took 198 s in Icarus at a 100 ps step and 75 s at 250 ps, and the
# model's own 10 ps would take many minutes. Each decision comes 10 ns after its code and the
# loop settles in a few ns. Runs at 100 ps, 250 ps and 1 ns printed the same codes and the same
# residuals to the microvolt.
STEP_PS = 250

COUNT = r"^{key} = (-?\d+)\s*$"
TROUBLE = re.compile(r"^\s*(fatal|error)", re.I | re.M)


class BenchError(Exception):
    pass


# COEFFICIENT FILES
def read_coefficients(path):
    """'key value' lines, '#' comments, each key once."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise BenchError(f"{path}:{number}: garbled line: {line.strip()}")
        key, text = words
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{path}:{number}: {key} is not a number: {text}") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}:{number}: {key} is not finite")
        if key in values:
            raise BenchError(f"{path}:{number}: {key} appears twice")
        values[key] = value
    if not values:
        raise BenchError(f"{path}: no coefficients")
    return values


# DAC LINEARITY
def code_currents(steps):
    """Differential DAC current of every code, by superposition of the bit steps."""
    return [steps["dac_zero"] + sum(steps[f"dac_bit{bit}"] for bit in range(lane_blocks.BITS)
                                    if code >> bit & 1)
            for code in range(1 << lane_blocks.BITS)]


def worst_dnl(steps):
    """The code step furthest from the mean step, in mean steps less one, with its sign."""
    currents = code_currents(steps)
    mean = (currents[-1] - currents[0]) / (len(currents) - 1)
    if mean == 0:
        raise BenchError("DAC has no span")
    errors = [(after - before) / mean - 1 for before, after in zip(currents, currents[1:])]
    return max(errors, key=abs)


# ICARUS
def read_count(name, text, key):
    found = re.findall(COUNT.format(key=key), text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}: {key} printed {len(found)} times")
    return int(found[0])


def run_icarus(run_dir, name, sources, plusargs=(), parameters=(), flags=()):
    run_dir = Path(run_dir)
    image = run_dir / f"{name}.vvp"
    compile_line = ["iverilog", "-g2012", *flags, "-o", str(image), "-s", name]
    compile_line += [f"-P{name}.{key}={value}" for key, value in parameters]
    compile_line += [str(source) for source in sources]
    log = []
    for line in (compile_line, ["vvp", "-n", str(image), *plusargs]):
        try:
            result = subprocess.run(line, cwd=run_dir, capture_output=True, text=True,
                                    timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: {line[0]} ran past {TIMEOUT} s") from None
        except OSError as error:
            raise BenchError(f"{name}: {error}") from None
        log.append(result.stdout + result.stderr)
        (run_dir / f"{name}.log").write_text("".join(log))
        if result.returncode != 0:
            raise BenchError(f"{name}: {line[0]} exit code {result.returncode}, see {name}.log")
    text = log[-1]
    if TROUBLE.search(text):
        raise BenchError(f"{name}: Icarus reported an error, see {name}.log")
    return text


def run_sar(run_dir, coefficients, logic=(SAR,), flags=(), step_ps=STEP_PS):
    """Cases run, failed checks and cases with a failed check."""
    for source in (BENCH, MODEL, *logic):
        if not Path(source).is_file():
            raise BenchError(f"missing {source}")
    text = run_icarus(run_dir, "sar_cal_tb", [BENCH, *logic, MODEL],
                      plusargs=[f"+coefficients={coefficients}"],
                      parameters=[("STEP_PS", step_ps)], flags=flags)
    cases = read_count("sar_cal_tb", text, "cases")
    if cases < 1:
        raise BenchError("sar_cal_tb: no case ran")
    failures = read_count("sar_cal_tb", text, "failures")
    failed_cases = read_count("sar_cal_tb", text, "failed_cases")
    if failed_cases > cases or (failures == 0) != (failed_cases == 0):
        raise BenchError(f"sar_cal_tb: {failures} failures in {failed_cases} of {cases} cases")
    return cases, failures, failed_cases


def run_reset(run_dir):
    text = run_icarus(run_dir, "sar_cal_reset_tb", [RESET_BENCH, SAR])
    if read_count("sar_cal_reset_tb", text, "samples") < 1:
        raise BenchError("sar_cal_reset_tb: no sample taken")
    return read_count("sar_cal_reset_tb", text, "reset_unknowns")


# BENCH
def transistor_bench():
    try:
        run_dir, header, netlist = lane_blocks.signoff_paths()
        extraction = tia_fit.extract(run_dir, header, netlist)
        measured = extraction["blocks"]
        coefficients = run_dir / "coefficients.txt"
        tia_fit.write_coefficients(coefficients, extraction["values"],
                                   "grunion_rx_model coefficients at tt, written by benches/sar_bench.py")
        cases, failures, failed_cases = run_sar(run_dir, coefficients)
        unknowns = run_reset(run_dir)
        dnl = worst_dnl(measured)
    except (lane_blocks.MeasurementError, BenchError, ValueError) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"failed_cases = {failed_cases}")
    print(f"reset_unknowns = {unknowns}")
    for key in lane_blocks.DAC_KEYS:
        print(f"{key}_ua = {measured[key] * 1e6:.5f}")
    print(f"dac_dnl_lsb = {dnl:.4f}")
    print(f"cmp_offset_mv = {measured['cmp_offset'] * 1e3:.4f}")
    print(f"cmp_offset_swap_mv = {measured['cmp_offset_swap'] * 1e3:.4f}")
    print(f"input_cm_v = {measured['input_cm']:.4f}")
    print(f"output_cm_v = {measured['output_cm']:.4f}")
    return 0


def gate_bench(netlist, coefficients, run_dir):
    # The same cases around the routed netlist, simulated with the kit's cell models
    try:
        values = read_coefficients(coefficients)
        missing = [key for key in tia_fit.KEYS if key not in values]
        if missing:
            raise BenchError(f"{coefficients}: no {', '.join(missing)}")
        models = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
        logic = [Path(netlist).resolve(), *[models / name for name in CELL_MODELS]]
        cases, failures, failed_cases = run_sar(run_dir, Path(coefficients).resolve(), logic, GATE_DEFINES)
    except BenchError as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        return 1
    print(f"gate_cases = {cases}")
    print(f"gate_failed_cases = {failed_cases}")
    print(f"gate_failures = {failures}")
    return 0


def main(argv):
    if len(argv) == 1:
        return transistor_bench()
    parser = argparse.ArgumentParser(prog="sar_bench.py")
    parser.add_argument("--netlist", required=True, help="routed sar_cal netlist")
    parser.add_argument("--coefficients", required=True, help="model coefficient file")
    parser.add_argument("--folder", required=True, help="run folder")
    arguments = parser.parse_args(argv[1:])
    return gate_bench(arguments.netlist, arguments.coefficients, Path(arguments.folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
