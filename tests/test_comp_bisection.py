import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from spice_runner import ROOT, deck_folder, run_deck

BENCH = ROOT / "benches" / "comp.sp"
KNOWN = ROOT / "tests" / "cases" / "comp_known_offset.sp"
KNOWN_SHIFT_MV = -5.0  # 5 mV added to the comparator's inp
TOLERANCE_MV = 0.05
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)


class BisectionFailed(Exception):
    pass


def offset_from_log(returncode, text):
    if returncode != 0:
        raise BisectionFailed(f"ngspice exit code {returncode}")
    if re.search(r"^\s*error", text, re.I | re.M):
        raise BisectionFailed("ngspice reported an error")
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise BisectionFailed(f"{len(found)} offset_mv lines")
    try:
        return float(found[0])
    except ValueError:
        raise BisectionFailed(f"offset_mv is not a number: {found[0]}") from None


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return deck_folder(tmp_path_factory, "comp_bisection", kit=True)


def simulate(folder, deck):
    return offset_from_log(*run_deck(folder, deck))


@pytest.fixture(scope="module")
def trip_points(run_folder):
    with ThreadPoolExecutor(2) as pool:
        bench, known = pool.map(lambda deck: simulate(run_folder, deck), [BENCH, KNOWN])
    return bench, known


# KNOWN ANSWER
def test_known_offset_moves_trip_point(trip_points):
    bench, known = trip_points
    assert known - bench == pytest.approx(KNOWN_SHIFT_MV, abs=TOLERANCE_MV)


def test_tolerance_rejects_factor_two_and_sign():
    for wrong in (2 * KNOWN_SHIFT_MV, KNOWN_SHIFT_MV / 2, -KNOWN_SHIFT_MV):
        assert abs(wrong - KNOWN_SHIFT_MV) > TOLERANCE_MV


def test_nominal_trip_point_near_zero(trip_points):
    assert abs(trip_points[0]) < 0.1


# BROKEN INPUTS
def test_swapped_inputs_fail(run_folder):
    deck = run_folder / "swapped.sp"
    deck.write_text(KNOWN.read_text()
                    .replace("../../", f"{ROOT}/")
                    .replace("xdut shifted_p inn", "xdut inn shifted_p"))
    with pytest.raises(BisectionFailed):
        simulate(run_folder, deck)


def test_missing_comparator_fails(run_folder):
    deck = run_folder / "missing.sp"
    deck.write_text(KNOWN.read_text()
                    .replace("../../spice/strongarm.sp", f"{run_folder}/nothing.sp")
                    .replace("../../", f"{ROOT}/"))
    with pytest.raises(BisectionFailed):
        simulate(run_folder, deck)


def test_missing_deck_fails(run_folder):
    with pytest.raises(BisectionFailed):
        simulate(run_folder, run_folder / "absent.sp")


@pytest.mark.parametrize("text", [
    "",
    "offset_mv = \n",
    "offset_mv = 1.2.3\n",
    "offset_mv = 0.5\noffset_mv = 0.7\n",
    "Error: comparator trip point outside +-30 mV\noffset_mv = 0.5\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(BisectionFailed):
        offset_from_log(0, text)


def test_parser_reads_figure():
    assert offset_from_log(0, "Reset re-loads circuit\noffset_mv = -1.25\n") == -1.25
