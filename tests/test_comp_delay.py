import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from spice_runner import ROOT, deck_folder, run_deck, variant as deck_variant

KNOWN = ROOT / "tests" / "cases" / "comp_delay_known.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S*)\s*$", re.M)
DELAYS = ["delay_plain_above_ns", "delay_plain_below_ns", "delay_swapped_above_ns",
          "delay_swapped_below_ns"]
TOLERANCE_NS = 0.02
TRIP_TOLERANCE_MV = 0.02

# Clock delay plus half the output ramp; the stand-in rises with swap low and inp above its trip
ORDERS = {
    "swapped slower, rising slower": (
        {},
        {"delay_plain_above_ns": 1.5, "delay_plain_below_ns": 1.3,
         "delay_swapped_above_ns": 2.1, "delay_swapped_below_ns": 2.3}),
    "plain slower, falling slower": (
        {"clock_plain": "2n", "clock_swapped": "1.2n", "ramp_rise": "0.2n", "ramp_fall": "0.6n"},
        {"delay_plain_above_ns": 2.1, "delay_plain_below_ns": 2.3,
         "delay_swapped_above_ns": 1.5, "delay_swapped_below_ns": 1.3}),
}


class DelayFailed(Exception):
    pass


def figures_from_log(returncode, text):
    error = re.search(r"^\s*error.*$", text, re.I | re.M)
    if error:
        raise DelayFailed(error[0].strip())
    if returncode != 0:
        raise DelayFailed(f"ngspice exit code {returncode}")
    found = {}
    for name, value in FIGURE.findall(text):
        if not (name.startswith("delay") or name.startswith("trip")):
            continue
        if name in found:
            raise DelayFailed(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise DelayFailed(f"{name} is not a number: {value}") from None
    if "delay_ns" not in found:
        raise DelayFailed("no delay_ns")
    return found


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return deck_folder(tmp_path_factory, "comp_delay")


def variant(folder, name, **changes):
    return deck_variant(KNOWN, folder, name, **changes)


def simulate(folder, deck):
    return figures_from_log(*run_deck(folder, deck))


@pytest.fixture(scope="module")
def known_runs(run_folder):
    decks = [variant(run_folder, f"order{n}", **changes)
             for n, (changes, _) in enumerate(ORDERS.values())]
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(ORDERS, pool.map(lambda deck: simulate(run_folder, deck), decks)))


# KNOWN ANSWER
@pytest.mark.parametrize("order", ORDERS)
def test_known_delays(known_runs, order):
    found, expected = known_runs[order], ORDERS[order][1]
    for name in DELAYS:
        assert found[name] == pytest.approx(expected[name], abs=TOLERANCE_NS), name


@pytest.mark.parametrize("order", ORDERS)
def test_worst_of_four(known_runs, order):
    assert known_runs[order]["delay_ns"] == pytest.approx(2.3, abs=TOLERANCE_NS)


def test_worst_comes_from_other_case_in_each_order(known_runs):
    slowest = [max(DELAYS, key=known_runs[order].get) for order in ORDERS]
    assert slowest == ["delay_swapped_below_ns", "delay_plain_below_ns"]


@pytest.mark.parametrize("order", ORDERS)
def test_trip_points(known_runs, order):
    assert known_runs[order]["trip_plain_mv"] == pytest.approx(1.0, abs=TRIP_TOLERANCE_MV)
    assert known_runs[order]["trip_swapped_mv"] == pytest.approx(-1.5, abs=TRIP_TOLERANCE_MV)


def test_tolerance_rejects_factor_two_and_sign():
    for expected in (1.3, 2.3):
        for wrong in (2 * expected, expected / 2, -expected):
            assert abs(wrong - expected) > TOLERANCE_NS


# BROKEN INPUTS
def test_first_decision_on_same_side_fails(run_folder):
    # The first decision trips 20 mV lower, so it already leaves cmp where the timed one would.
    deck = variant(run_folder, "no_edge")
    text = deck.read_text().replace("> trip_plain ?", "> trip_plain + (time < 20n ? -20m : 0) ?")
    deck.write_text(text)
    with pytest.raises(DelayFailed, match="left cmp where the first put it"):
        simulate(run_folder, deck)


def test_trip_point_out_of_range_fails(run_folder):
    with pytest.raises(DelayFailed, match="outside"):
        simulate(run_folder, variant(run_folder, "far", trip_plain="40m"))


def test_missing_comparator_fails(run_folder):
    deck = variant(run_folder, "missing")
    deck.write_text(deck.read_text().replace(".subckt strongarm", ".subckt other")
                    .replace(".ends strongarm", ".ends other"))
    with pytest.raises(DelayFailed):
        simulate(run_folder, deck)


@pytest.mark.parametrize("text", [
    "",
    "delay_ns = \n",
    "delay_ns = 1.2.3\n",
    "delay_ns = 1.5\ndelay_ns = 1.7\n",
    "Error: the timed decision left cmp where the first put it\ndelay_ns = 1.5\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(DelayFailed):
        figures_from_log(0, text)


def test_exit_code_fails():
    with pytest.raises(DelayFailed):
        figures_from_log(1, "delay_ns = 1.5\n")


def test_parser_reads_figures():
    found = figures_from_log(0, "delay_plain_above_ns = 1.25\ndelay_ns = 1.25\n")
    assert found == {"delay_plain_above_ns": 1.25, "delay_ns": 1.25}
