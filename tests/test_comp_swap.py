import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from spice_runner import ROOT, deck_folder, run_deck, variant as deck_variant

KNOWN = ROOT / "tests" / "cases" / "comp_swap_known.sp"
SHIFT = ROOT / "tests" / "cases" / "comp_swap_shift.sp"
FIGURE = re.compile(r"^(\w+_mv)\s*=\s*(\S*)\s*$", re.M)
NAMES = ["offset_mv", "offset_swap_mv", "a_minus_b_mv", "swap_error_mv"]
TOLERANCE_MV = 0.01
SHIFT_MV = -0.5     # a - b of the comparator with 0.25 mV ahead of its crossbar
SHIFT_TOLERANCE_MV = 0.03

# Trip points of the stand-in: the first pair lies inside the swapped search's first bracket,
# the second outside it, so that search must fall back to the full range
CASES = {
    "near, a above b": {"trip_plain": 0.4, "trip_swapped": -0.2},
    "far, b above a": {"trip_plain": -0.5, "trip_swapped": 2.5},
}


class SwapBenchFailed(Exception):
    pass


def figures_from_log(returncode, text):
    error = re.search(r"^\s*error.*$", text, re.I | re.M)
    if error:
        raise SwapBenchFailed(error[0].strip())
    if returncode != 0:
        raise SwapBenchFailed(f"ngspice exit code {returncode}")
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise SwapBenchFailed(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SwapBenchFailed(f"{name} is not a number: {value}") from None
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise SwapBenchFailed(f"missing {', '.join(missing)}")
    return found


def simulate(folder, deck):
    return figures_from_log(*run_deck(folder, deck, timeout=300))


@pytest.fixture(scope="module")
def stand_in_folder(tmp_path_factory):
    return deck_folder(tmp_path_factory, "comp_swap")


def variant(folder, name, **trips_mv):
    return deck_variant(KNOWN, folder, name, **{key: f"{value}m" for key, value in trips_mv.items()})


@pytest.fixture(scope="module")
def known_runs(stand_in_folder):
    decks = [variant(stand_in_folder, f"case{n}", **trips) for n, trips in enumerate(CASES.values())]
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(CASES, pool.map(lambda deck: simulate(stand_in_folder, deck), decks)))


# KNOWN ANSWER
@pytest.mark.parametrize("case", CASES)
def test_known_trip_points(known_runs, case):
    found, trips = known_runs[case], CASES[case]
    difference = trips["trip_plain"] - trips["trip_swapped"]
    assert found["offset_mv"] == pytest.approx(trips["trip_plain"], abs=TOLERANCE_MV)
    assert found["offset_swap_mv"] == pytest.approx(trips["trip_swapped"], abs=TOLERANCE_MV)
    assert found["a_minus_b_mv"] == pytest.approx(difference, abs=TOLERANCE_MV)
    assert found["swap_error_mv"] == pytest.approx(abs(difference), abs=TOLERANCE_MV)


def test_difference_keeps_its_sign(known_runs):
    signs = [known_runs[case]["a_minus_b_mv"] > 0 for case in CASES]
    assert signs == [True, False]


def test_tolerance_rejects_factor_two_and_sign():
    for trips in CASES.values():
        expected = trips["trip_plain"] - trips["trip_swapped"]
        for wrong in (2 * expected, expected / 2, -expected):
            assert abs(wrong - expected) > TOLERANCE_MV
    for wrong in (2 * SHIFT_MV, SHIFT_MV / 2, -SHIFT_MV):
        assert abs(wrong - SHIFT_MV) > SHIFT_TOLERANCE_MV


# COMPARATOR AT THE TYPICAL CORNER
# Without mismatch the two states are mirror images, so only the known offset is left in a - b.
@pytest.fixture(scope="module")
def kit_folder(tmp_path_factory):
    return deck_folder(tmp_path_factory, "comp_swap_kit", kit=True)


def test_known_offset_ahead_of_crossbar(kit_folder):
    deck = kit_folder / "shift.sp"
    deck.write_text(SHIFT.read_text().replace("../../", f"{ROOT}/"))
    found = simulate(kit_folder, deck)
    assert found["a_minus_b_mv"] == pytest.approx(SHIFT_MV, abs=SHIFT_TOLERANCE_MV)
    assert found["swap_error_mv"] == pytest.approx(-SHIFT_MV, abs=SHIFT_TOLERANCE_MV)


# BROKEN INPUTS
def test_plain_trip_point_out_of_range_fails(stand_in_folder):
    with pytest.raises(SwapBenchFailed, match="outside"):
        simulate(stand_in_folder, variant(stand_in_folder, "far_plain", trip_plain=40))


def test_swapped_trip_point_out_of_range_fails(stand_in_folder):
    with pytest.raises(SwapBenchFailed, match="outside"):
        simulate(stand_in_folder, variant(stand_in_folder, "far_swapped", trip_swapped=-40))


def test_crossbar_that_does_not_swap_fails(stand_in_folder):
    # With the pins left uncrossed the reversed drive inverts every decision of the second search.
    deck = variant(stand_in_folder, "no_swap", trip_plain=1.0)
    deck.write_text(deck.read_text().replace("(v(swap) > v(vdd)/2)", "(0 > 1)"))
    with pytest.raises(SwapBenchFailed, match="outside"):
        simulate(stand_in_folder, deck)


def test_missing_comparator_fails(stand_in_folder):
    deck = variant(stand_in_folder, "missing")
    deck.write_text(deck.read_text().replace(".subckt strongarm", ".subckt other")
                    .replace(".ends strongarm", ".ends other"))
    with pytest.raises(SwapBenchFailed):
        simulate(stand_in_folder, deck)


@pytest.mark.parametrize("text", [
    "",
    "offset_mv = 0.4\noffset_swap_mv = -0.2\na_minus_b_mv = 0.6\n",
    "offset_mv = 0.4\noffset_swap_mv = -0.2\na_minus_b_mv = 0.6\nswap_error_mv = \n",
    "offset_mv = 0.4\noffset_swap_mv = -0.2\na_minus_b_mv = 0.6\nswap_error_mv = 0.6.1\n",
    "offset_mv = 0.4\noffset_swap_mv = -0.2\na_minus_b_mv = 0.6\nswap_error_mv = 0.6\nswap_error_mv = 0.7\n",
    "Error: comparator trip point outside +-30 mV, swap state 1\noffset_mv = 0.4\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(SwapBenchFailed):
        figures_from_log(0, text)


def test_exit_code_fails():
    with pytest.raises(SwapBenchFailed):
        figures_from_log(1, "offset_mv = 0.4\noffset_swap_mv = -0.2\na_minus_b_mv = 0.6\nswap_error_mv = 0.6\n")


def test_parser_reads_figures():
    found = figures_from_log(0, "offset_mv = 0.4\noffset_swap_mv = -0.2\na_minus_b_mv = 0.6\n"
                                "swap_error_mv = 0.6\n")
    assert found == {"offset_mv": 0.4, "offset_swap_mv": -0.2, "a_minus_b_mv": 0.6,
                     "swap_error_mv": 0.6}
