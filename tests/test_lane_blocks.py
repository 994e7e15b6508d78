import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import lane_blocks  # noqa: E402
from lane_blocks import MeasurementError  # noqa: E402

FAKE_CELLS = ROOT / "tests" / "cases" / "sar_fake_cells.sp"
UNIT = 1e-6        # A, one DAC unit of the fake cells
TRIP = 3e-3        # V, their comparator's trip point
TRIP_SWAP = 2e-3   # V, the same with its inputs crossed, so cmp_offset_swap is -2 mV
LEAK = 0.5e-6      # A, leaking out of inp


def write_header(folder, unit=UNIT, trip=TRIP, leak=LEAK, trip_swap=TRIP_SWAP):
    header = folder / "header.spice"
    header.write_text(f"* fake corner\n.param vdd=1.8\n.param fake_unit={unit}\n"
                      f".param fake_trip={trip}\n.param fake_trip_swap={trip_swap}\n"
                      f".param fake_leak={leak}\n")
    return header


@pytest.fixture
def fake(tmp_path):
    return tmp_path, write_header(tmp_path), FAKE_CELLS


# KNOWN ANSWERS
def test_lane_levels(fake):
    levels = lane_blocks.lane_levels(*fake)
    assert levels["input_cm"] == pytest.approx(1.24, abs=1e-6)
    assert levels["output_cm"] == pytest.approx(1.41, abs=1e-6)


def test_dac_steps_known_answer(fake):
    steps = lane_blocks.dac_steps(lane_blocks.dac_currents(*fake, 1.24))
    # A set bit sinks from inp, so its step is negative; the leak stays in dac_zero alone
    assert steps["dac_zero"] == pytest.approx(63 * UNIT - LEAK, abs=1e-12)
    for bit in range(6):
        assert steps[f"dac_bit{bit}"] == pytest.approx(-2 ** (bit + 1) * UNIT, abs=1e-12)


def test_dac_steps_follow_the_unit(tmp_path):
    header = write_header(tmp_path, unit=2 * UNIT)
    steps = lane_blocks.dac_steps(lane_blocks.dac_currents(tmp_path, header, FAKE_CELLS, 1.24))
    assert steps["dac_bit0"] == pytest.approx(-4 * UNIT, abs=1e-12)


def test_dac_steps_from_currents():
    # inp and inn swapped in the table give every step the opposite sign
    currents = {0: (0.0, -63e-6), 1: (-1e-6, -62e-6), 2: (-2e-6, -61e-6), 4: (-4e-6, -59e-6),
                8: (-8e-6, -55e-6), 16: (-16e-6, -47e-6), 32: (-32e-6, -31e-6)}
    steps = lane_blocks.dac_steps(currents)
    assert steps["dac_zero"] == pytest.approx(63e-6)
    assert steps["dac_bit5"] == pytest.approx(-64e-6)
    swapped = lane_blocks.dac_steps({code: (n, p) for code, (p, n) in currents.items()})
    assert swapped["dac_bit5"] == pytest.approx(64e-6)


@pytest.mark.parametrize("trip", [TRIP, -2 * TRIP])
def test_comparator_offset(tmp_path, trip):
    header = write_header(tmp_path, trip=trip)
    offset = lane_blocks.comparator_offset(tmp_path, header, FAKE_CELLS, 1.41)["cmp_offset"]
    assert offset == pytest.approx(trip, abs=10e-6)


@pytest.mark.parametrize("trip_swap", [TRIP_SWAP, -2 * TRIP_SWAP])
def test_comparator_offset_swapped(tmp_path, trip_swap):
    # Crossed inputs: the decision flips where vout = -trip_swap, whatever the uncrossed trip
    header = write_header(tmp_path, trip_swap=trip_swap)
    offset = lane_blocks.comparator_offset(tmp_path, header, FAKE_CELLS, 1.41, swap=True)
    assert set(offset) == {"cmp_offset_swap"}
    assert offset["cmp_offset_swap"] == pytest.approx(-trip_swap, abs=10e-6)


def test_measure_all(fake):
    values = lane_blocks.measure(*fake)
    assert set(values) == {"input_cm", "output_cm", "cmp_offset", "cmp_offset_swap", *lane_blocks.DAC_KEYS}
    assert values["cmp_offset"] == pytest.approx(TRIP, abs=10e-6)
    assert values["cmp_offset_swap"] == pytest.approx(-TRIP_SWAP, abs=10e-6)


# BROKEN INPUTS
@pytest.mark.parametrize("swap", [False, True])
def test_trip_point_outside_the_search_fails(tmp_path, swap):
    header = write_header(tmp_path, trip=40e-3, trip_swap=-40e-3)
    with pytest.raises(MeasurementError):
        lane_blocks.comparator_offset(tmp_path, header, FAKE_CELLS, 1.41, swap)


def test_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FAKE_CELLS.read_text().split("* TRIM DAC")[0])
    with pytest.raises(MeasurementError):
        lane_blocks.dac_currents(tmp_path, write_header(tmp_path), netlist, 1.24)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError):
        lane_blocks.lane_levels(tmp_path, write_header(tmp_path), tmp_path / "absent.spice")


def test_missing_paths_fail():
    with pytest.raises(MeasurementError):
        lane_blocks.signoff_paths({"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h.spice"})


def test_missing_codes_fail():
    with pytest.raises(MeasurementError):
        lane_blocks.dac_steps({0: (0.0, -63e-6), 1: (-1e-6, -62e-6)})


@pytest.mark.parametrize("text", [
    "",
    "input_cm = \n",
    "input_cm = 1.2.3\n",
    "input_cm = nan\n",
    "input_cm = 1.2\ninput_cm = 1.3\n",
])
def test_garbled_values_fail(text):
    with pytest.raises(MeasurementError):
        lane_blocks.read_values("deck", text, ["input_cm"])


@pytest.mark.parametrize("code, text", [
    (1, "input_cm = 1.2\n"),
    (0, "Error: unknown subckt: xdac\ninput_cm = 1.2\n"),
    (0, "doAnalyses: TRAN:  Timestep too small\ninput_cm = 1.2\n"),
    (0, "Warning from checkvalid: vector step is not available\n"),
])
def test_troubled_log_fails(code, text):
    with pytest.raises(MeasurementError):
        lane_blocks.check_log("deck", code, text)


def test_reads_a_clean_log():
    lane_blocks.check_log("deck", 0, "Note: gmin stepping\ninput_cm = 1.2\n")
    assert lane_blocks.read_values("deck", "input_cm = 1.25e+00\n", ["input_cm"]) == {"input_cm": 1.25}


def test_top_loses_its_includes():
    text = lane_blocks.top_wrappers()
    assert ".subckt grunion_rx " in text
    assert ".include" not in text.lower()
