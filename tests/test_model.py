import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import tia_fit  # noqa: E402
import model_bench  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.coef"
TYPICAL = ROOT / "tests" / "cases" / "model_tt.coef"
INPUTS_TB = ROOT / "tests" / "cases" / "model_inputs_tb.sv"
SAR_TB = ROOT / "tests" / "cases" / "model_sar_tb.sv"


def nominal():
    values = {}
    for line in NOMINAL.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value = line.split()
            values[key] = float(value)
    return values


# FITS
def test_odd_fit_recovers_known_polynomial():
    x = np.linspace(-0.3, 0.3, 601)
    y = 2e-3 * x - 6e-3 * x ** 3 + 1e-2 * x ** 5
    coefficients = tia_fit.fit_odd(x, y, 0.2)
    assert coefficients[0] == pytest.approx(2e-3, rel=1e-6)
    assert coefficients[1] == pytest.approx(-6e-3, rel=1e-4)
    assert coefficients[2] == pytest.approx(1e-2, rel=1e-3)


def test_odd_fit_needs_points_in_span():
    x = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(ValueError):
        tia_fit.fit_odd(x, x, 0.01)


def synthetic_stage(gm1, gm3, g1, g3):
    # loaded output solves gm1 u + gm3 u^3 = g1 v + g3 v^3, by Newton from the linear answer
    u = np.linspace(-0.3, 0.3, 601)
    held = gm1 * u + gm3 * u ** 3
    v = held / g1
    for _ in range(50):
        v -= (g1 * v + g3 * v ** 3 - held) / (g1 + 3 * g3 * v ** 2)
    return {"u": u, "v": v, "i": held}


def test_stage_split_keeps_each_sign():
    irn, orn = tia_fit.stage_coefficients(synthetic_stage(4e-3, -8e-3, 1e-3, -5e-5), 0.2)
    assert irn[0] == pytest.approx(4e-3, rel=1e-6)
    assert irn[1] == pytest.approx(-8e-3, rel=1e-4)
    assert orn[0] == pytest.approx(1e-3, rel=1e-6)
    assert orn[1] == pytest.approx(-5e-5, rel=1e-3)

    irn, orn = tia_fit.stage_coefficients(synthetic_stage(4e-3, 8e-3, 1e-3, 5e-5), 0.2)
    assert irn[1] == pytest.approx(8e-3, rel=1e-4)
    assert orn[1] == pytest.approx(5e-5, rel=1e-3)


def test_stage_split_rejects_folded_output():
    sweep = synthetic_stage(4e-3, -8e-3, 1e-3, 0.0)
    sweep["v"] = -sweep["v"]
    with pytest.raises(ValueError):
        tia_fit.stage_coefficients(sweep, 0.2)


# LINEAR NETWORK
def test_linear_response_meets_dc_transfer():
    values = nominal()
    per_current, _ = tia_fit.dc_transfer(values)
    vo = tia_fit.linear_response(values, [1.0])[0, 2]
    assert vo.real == pytest.approx(2 * per_current, rel=1e-6)
    # the loop gain of about 20 leaves the transimpedance a few percent short of 2 Rf
    assert 0.85 * 2 * values["rf"] < vo.real < 2 * values["rf"]


def test_dc_transfer_offset_passes_through_once():
    _, per_offset = tia_fit.dc_transfer(nominal())
    assert 0.9 < per_offset < 1.0


def test_capacitance_fit_recovers_known_network():
    values = nominal()
    frequency = np.logspace(6, np.log10(3e9), 150)
    lane = tia_fit.linear_response(values, frequency)
    response = {"frequency": frequency, "vi": lane[:, 0], "vm": lane[:, 1], "vo": lane[:, 2]}
    start = {key: value for key, value in values.items() if key not in tia_fit.CAPACITANCES}
    fitted = tia_fit.node_capacitances(response, start)
    for key in tia_fit.CAPACITANCES:
        assert fitted[key] == pytest.approx(values[key], rel=0.02, abs=0.3e-15)


def test_capacitance_fit_refuses_a_thin_band():
    values = nominal()
    frequency = np.array([1e6, 2e6, 3e6])
    lane = tia_fit.linear_response(values, frequency)
    response = {"frequency": frequency, "vi": lane[:, 0], "vm": lane[:, 1], "vo": lane[:, 2]}
    with pytest.raises(ValueError):
        tia_fit.node_capacitances(response, values)


# LANE FIGURES
def single_pole(bandwidth):
    frequency = np.logspace(6, 10, 401)
    vo = 3000 / (1 + 1j * frequency / bandwidth)
    return {"frequency": frequency, "vo": vo, "vi": vo / 10, "vm": vo / 3}


def test_lane_figures_on_one_pole():
    zt, bandwidth = model_bench.lane_figures(single_pole(400e6))
    assert zt == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert bandwidth == pytest.approx(400e6, rel=0.01)
    _, half = model_bench.lane_figures(single_pole(200e6))
    assert half == pytest.approx(200e6, rel=0.01)


def test_lane_figures_need_the_edge():
    with pytest.raises(model_bench.ModelError):
        model_bench.lane_figures(single_pole(50e9))


def test_worst_error_either_order():
    assert model_bench.worst([0.1, -0.25, 0.2]) == pytest.approx(0.25)
    assert model_bench.worst([0.2, 0.25, -0.1]) == pytest.approx(0.25)
    with pytest.raises(model_bench.ModelError):
        model_bench.worst([])


def test_grid_frequency_has_whole_steps():
    frequency = model_bench.on_grid(300e6, 10)
    steps = 1 / (frequency * 10e-12)
    assert steps == pytest.approx(round(steps), abs=1e-9)
    assert frequency == pytest.approx(300e6, rel=0.002)


# SYSTEMVERILOG
@pytest.fixture(scope="module")
def meter_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("meter")
    image = folder / "meter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "harmonic_meter.sv"),
                    str(ROOT / "tests" / "cases" / "harmonic_meter_known.sv")], check=True, timeout=120)
    return image


def printed(text):
    return {words[0]: float(words[2]) for words in (line.split() for line in text.splitlines())
            if len(words) == 3 and words[1] == "="}


def test_meter_known_answer(meter_image):
    run = subprocess.run(["vvp", "-n", str(meter_image)], capture_output=True, text=True, timeout=60)
    values = printed(run.stdout)
    assert values["fundamental"] == pytest.approx(0.5, rel=1e-6)
    assert values["second"] == pytest.approx(0.0, abs=1e-9)
    assert values["hd3_dbc"] == pytest.approx(-40.0, abs=1e-3)
    assert values["hd5_dbc"] == pytest.approx(-60.0, abs=1e-3)
    assert values["phase3"] == pytest.approx(0.3, abs=1e-4)


def test_meter_sees_a_swapped_sign(meter_image):
    run = subprocess.run(["vvp", "-n", str(meter_image), "+sign=-1"], capture_output=True, text=True, timeout=60)
    values = printed(run.stdout)
    assert values["hd3_dbc"] == pytest.approx(-40.0, abs=1e-3)
    assert values["phase3"] == pytest.approx(0.3 - math.pi, abs=1e-4)


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return model_bench.build(folder, 50)


def test_model_matches_its_linear_network(model_image):
    values = nominal()
    for frequency in (10e6, 100e6, 400e6):
        frequency = model_bench.on_grid(frequency, 50)  # trapezoid at 50 ps: 0.2% at 400 MHz
        run = model_bench.run_model(model_image, NOMINAL, frequency, 1e-7)
        node = tia_fit.linear_response(values, [frequency])[0]
        assert run["zt_ohm"] == pytest.approx(abs(node[2]), rel=5e-3)
        assert run["vi_amplitude"] / run["vo_amplitude"] == pytest.approx(abs(node[0] / node[2]), rel=5e-3)
        assert run["vm_amplitude"] / run["vo_amplitude"] == pytest.approx(abs(node[1] / node[2]), rel=5e-3)


def test_model_distorts_at_full_drive(model_image):
    run = model_bench.run_model(model_image, NOMINAL, 100e6, 40e-6)
    assert -80 < run["hd3_dbc"] < -30


def test_model_needs_its_coefficient_file(model_image):
    run = subprocess.run(["vvp", "-n", str(model_image)], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0 and "zt_ohm" not in run.stdout


@pytest.mark.parametrize("change", ["missing", "garbled", "unknown", "dropped"])
def test_model_refuses_a_bad_coefficient_file(model_image, tmp_path, change):
    text = NOMINAL.read_text()
    path = tmp_path / "coefficients.txt"
    if change == "garbled":
        path.write_text(text.replace("rf 1750", "rf 1750 1751"))
    elif change == "unknown":
        path.write_text(text + "s3_gm1 1e-3\n")
    elif change == "dropped":
        path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("s2_g9")))
    with pytest.raises(model_bench.ModelError):
        model_bench.run_model(model_image, path, 100e6, 40e-6)


# INPUTS
@pytest.fixture(scope="module")
def inputs_images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inputs")
    images = {}
    for open_port in (0, 1, 2):
        image = folder / f"inputs_{open_port}.vvp"
        subprocess.run(["iverilog", "-g2012", f"-Pmodel_inputs_tb.OPEN={open_port}", "-o", str(image),
                        str(ROOT / "model" / "grunion_rx_model.sv"), str(INPUTS_TB)], check=True, timeout=120)
        images[open_port] = image
    return images


def run_inputs(image, *plusargs):
    run = subprocess.run(["vvp", "-n", str(image), f"+coefficients={NOMINAL}", *plusargs],
                         capture_output=True, text=True, timeout=60)
    return run, printed(run.stdout)


def test_clean_inputs_run(inputs_images):
    run, values = run_inputs(inputs_images[0])
    assert run.returncode == 0 and values["ran"] == 1


@pytest.mark.parametrize("broken, message", [
    ("trim", "trim is unknown"),
    ("iin_nan", "iin is not a finite number"),
    ("iin_inf", "iin is not a finite number"),
    ("clk", "clk is unknown"),
    ("cmp_en", "cmp_en is unknown"),
    ("swap", "swap is unknown"),
])
def test_broken_input_stops_the_model(inputs_images, broken, message):
    # every break comes after the model has started and printed vout
    run, values = run_inputs(inputs_images[0], f"+break={broken}")
    assert run.returncode != 0 and "ran" not in values and "vout" in values
    assert message in run.stdout + run.stderr


def test_trim_never_known_stops_the_model(inputs_images):
    run, values = run_inputs(inputs_images[0], "+break=trim_start")
    assert run.returncode != 0 and "vout" not in values
    assert "trim is unknown (xxxxxx) at 50000 ps" in run.stdout + run.stderr


@pytest.mark.parametrize("open_port, message", [(1, "iin is not a finite number"), (2, "swap is unknown")])
def test_open_input_stops_the_model(inputs_images, open_port, message):
    run, values = run_inputs(inputs_images[open_port])
    assert run.returncode != 0 and "vout" not in values
    assert message in run.stdout + run.stderr


@pytest.mark.parametrize("current", [1e-6, -1e-6])
def test_comparator_decides_on_minus_vout_when_swapped(inputs_images, current):
    # Trip points half a millivolt either side of the output: swap low reads vout > cmp_offset,
    # swap high reads -vout > -cmp_offset_swap
    _, values = run_inputs(inputs_images[0], f"+iin={current}")
    vout = values["vout"]
    assert abs(vout) > 2e-3
    below, above = vout - 0.5e-3, vout + 0.5e-3
    _, values = run_inputs(inputs_images[0], f"+iin={current}", f"+offset={below}", f"+offset_swap={above}")
    assert (values["cmp_swap0"], values["cmp_swap1"]) == (1, 1)
    _, values = run_inputs(inputs_images[0], f"+iin={current}", f"+offset={above}", f"+offset_swap={below}")
    assert (values["cmp_swap0"], values["cmp_swap1"]) == (0, 0)


# SAR_CAL WIRED STRAIGHT TO THE MODEL
@pytest.fixture(scope="module")
def sar_images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sar")
    images = {}
    for reset, known_by in ((0, None), (1, None), (1, 3_000_000)):
        image = folder / f"sar_{reset}_{known_by}.vvp"
        settings = [f"-Pmodel_sar_tb.RESET={reset}"]
        if known_by is not None:
            settings.append(f"-Pmodel_sar_tb.KNOWN_BY_PS={known_by}")
        sources = [ROOT / "model" / "grunion_rx_model.sv", ROOT / "rtl" / "sar_cal.sv", SAR_TB]
        subprocess.run(["iverilog", "-g2012", *settings, "-o", str(image), *map(str, sources)], check=True,
                       timeout=120)
        images[reset, known_by] = image
    return images


def run_sar(image, *plusargs):
    run = subprocess.run(["vvp", "-n", str(image), f"+coefficients={TYPICAL}", *plusargs],
                         capture_output=True, text=True, timeout=60)
    return run, printed(run.stdout)


@pytest.mark.parametrize("reset, first_step", [(0, 100), (1, 20_100)])
def test_sar_cal_wired_straight_calibrates(sar_images, reset, first_step):
    # Driven low at time 0, rst_n resets sar_cal after the model's first look; low from its
    # declaration, it resets sar_cal only at the first falling clock edge (20 ns).
    run, values = run_sar(sar_images[reset, None])
    assert run.returncode == 0, run.stdout + run.stderr
    assert values["start_ps"] == first_step
    assert 1_000_000 < values["done_ps"] < 1_100_000
    assert values["code"] == 31
    assert abs(values["vout_mv"]) < 0.45  # one LSB


def test_sar_cal_never_known_stops_at_the_bound(sar_images):
    run, values = run_sar(sar_images[1, None], "+stopped_clock")
    assert run.returncode != 0 and "start_ps" not in values and "code" not in values
    assert "cmp_en is unknown (x) at 1000000 ps" in run.stdout + run.stderr


def test_run_ending_before_start_fails(sar_images):
    run, values = run_sar(sar_images[1, 3_000_000], "+stopped_clock")
    assert run.returncode != 0 and "start_ps" not in values
    assert "ended at 2000000 ps, before the model started (clk 0, cmp_en x," in run.stdout + run.stderr


def test_sar_cal_unknown_after_start_stops(sar_images):
    run, values = run_sar(sar_images[0, None], "+unknown_at=500000")
    assert run.returncode != 0 and values["start_ps"] == 100 and "code" not in values
    assert "trim is unknown" in run.stdout + run.stderr and "at 500000 ps" in run.stdout + run.stderr
