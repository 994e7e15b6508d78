import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import lane_blocks  # noqa: E402
import tia_fit  # noqa: E402

MODEL_SOURCES = ["model/grunion_rx_model.sv", "model/harmonic_meter.sv", "model/grunion_rx_hd_tb.sv"]

SMALL_SIGNAL = 4e-6     # A peak, a tenth of the linearity drive
CHECK_FREQUENCIES = [100e6, 300e6]
STEP_PS = 10            # harmonics and node ratios
SLOW_STEP_PS = 100      # transimpedance at 10 MHz


class ModelError(RuntimeError):
    pass


# MODEL RUNS
def build(folder, step_ps):
    image = folder / f"model_{step_ps}ps.vvp"
    result = subprocess.run(["iverilog", "-g2012", f"-Pgrunion_rx_hd_tb.STEP_PS={step_ps}", "-o", str(image),
                             *[str(ROOT / source) for source in MODEL_SOURCES]],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return image


def run_model(image, coefficients, frequency, amplitude, settle=10, periods=10):
    result = subprocess.run(["vvp", "-n", str(image), f"+coefficients={coefficients}", f"+f0={frequency:.12g}",
                             f"+amplitude={amplitude:.6g}", f"+settle={settle}", f"+periods={periods}"],
                            capture_output=True, text=True, timeout=600)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    wanted = ["vi_amplitude", "vm_amplitude", "vo_amplitude", "zt_ohm", "hd3_dbc", "hd5_dbc"]
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or any(w not in values for w in wanted):
        raise ModelError(f"model run at {frequency:.4g} Hz failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return values


def on_grid(frequency, step_ps):
    """The frequency nearest the one asked whose period is a whole number of steps."""
    steps = max(4, round(1.0 / (frequency * step_ps * 1e-12)))
    return 1.0 / (steps * step_ps * 1e-12)


def model_bandwidth(image, coefficients, zt_low, step_ps):
    """-3 dB frequency of the model's transimpedance, by bisection on the step grid."""
    target = zt_low / 10 ** (3 / 20)

    def zt(steps):
        frequency = 1.0 / (steps * step_ps * 1e-12)
        settle = max(10, int(np.ceil(20e-9 * frequency)))
        return run_model(image, coefficients, frequency, SMALL_SIGNAL, settle, 4)["zt_ohm"]

    # periods of 1000 and 50 steps: 100 MHz and 2 GHz
    long_steps, short_steps = 1000, 50
    if zt(long_steps) < target or zt(short_steps) > target:
        raise ModelError("the model's -3 dB point lies outside 100 MHz to 2 GHz")
    while long_steps - short_steps > 1:
        middle = (long_steps + short_steps) // 2
        if zt(middle) >= target:
            long_steps = middle
        else:
            short_steps = middle
    return 2.0 / ((long_steps + short_steps) * step_ps * 1e-12)


# TRANSISTOR REFERENCE
def lane_figures(response):
    frequency = response["frequency"]
    zt_db = 20 * np.log10(np.abs(response["vo"]))
    zt_low = float(np.interp(np.log(10e6), np.log(frequency), zt_db))
    below = np.flatnonzero(zt_db < zt_low - 3)
    below = below[frequency[below] > 10e6]
    if below.size == 0:
        raise ModelError("the lane's transimpedance stays within 3 dB up to the last AC point")
    k = below[0]
    fraction = (zt_db[k - 1] - (zt_low - 3)) / (zt_db[k - 1] - zt_db[k])
    bandwidth = float(np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1]))))
    return zt_low, bandwidth


def worst(errors):
    if not errors:
        raise ModelError("no agreement figure to judge")
    return max(abs(error) for error in errors)


def lane_ratio_db(response, node, frequency):
    ratio = 20 * np.log10(np.abs(response[node] / response["vo"]))
    return float(np.interp(np.log(frequency), np.log(response["frequency"]), ratio))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set", file=sys.stderr)
        return 1

    try:
        # TRANSISTORS
        extraction = tia_fit.extract(folder, header, netlist)
        values, response = extraction["values"], extraction["response"]
        reference, spans = extraction["reference"], extraction["spans"]

        coefficients = folder / "coefficients.txt"
        tia_fit.write_coefficients(coefficients, values,
                                   f"grunion_rx_model coefficients at {os.environ.get('SIGNOFF_CORNER', '?')}, "
                                   "written by benches/model_bench.py")

        # MODEL
        image = build(folder, STEP_PS)
        slow_image = build(folder, SLOW_STEP_PS)
        ratio_errors = []
        for asked in CHECK_FREQUENCIES:
            frequency = on_grid(asked, STEP_PS)
            run = run_model(image, coefficients, frequency, SMALL_SIGNAL)
            for node, amplitude in (("vi", run["vi_amplitude"]), ("vm", run["vm_amplitude"])):
                model_db = 20 * np.log10(amplitude / run["vo_amplitude"])
                error = model_db - lane_ratio_db(response, node, frequency)
                print(f"{node}_vo_error_{asked / 1e6:.0f}meg_db = {error:.3f}")
                ratio_errors.append(error)

        linearity = run_model(image, coefficients, 100e6, 40e-6)
        zt_model = run_model(slow_image, coefficients, 10e6, SMALL_SIGNAL, 2, 2)["zt_ohm"]
        bw_model = model_bandwidth(image, coefficients, zt_model, STEP_PS)
    except (lane_blocks.MeasurementError, ModelError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # FIGURES
    zt_lane, bw_lane = lane_figures(response)
    zt_model_db = 20 * np.log10(zt_model)
    print(f"span_stage1_mv = {spans[1] * 1e3:.2f}")
    print(f"span_stage2_mv = {spans[2] * 1e3:.2f}")
    print(f"vos_mv = {values['vos'] * 1e3:.4f}")
    print(f"pole_fit_rms = {extraction['fit_rms']:.4f}")
    print(f"ratio_error_db = {worst(ratio_errors):.3f}")
    print(f"zt_dbohm = {zt_model_db:.3f}")
    print(f"transistor_zt_dbohm = {zt_lane:.3f}")
    print(f"zt_error_db = {abs(zt_model_db - zt_lane):.3f}")
    print(f"bw_mhz = {bw_model / 1e6:.1f}")
    print(f"transistor_bw_mhz = {bw_lane / 1e6:.1f}")
    print(f"bw_error_pct = {abs(bw_model / bw_lane - 1) * 100:.2f}")
    print(f"hd3_dbc = {linearity['hd3_dbc']:.2f}")
    print(f"hd5_dbc = {linearity['hd5_dbc']:.2f}")
    print(f"transistor_hd3_dbc = {reference[3]:.2f}")
    print(f"transistor_hd5_dbc = {reference[5]:.2f}")
    print(f"hd3_error_db = {abs(linearity['hd3_dbc'] - reference[3]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
