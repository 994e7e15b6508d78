import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from spice_runner import ROOT, deck_folder, read_figures, run_deck, variant

BENCH = ROOT / "benches" / "bias_startup.sp"
STANDIN = ROOT / "tests" / "cases" / "bias_standin.sp"
CONFIG = ROOT / "signoff" / "beta_bias.toml"
CELL_INCLUDE = ".include ../spice/beta_bias.sp"
FIGURES = ["bias_ua", "bias_min_ua", "dac_unit_na", "vref1_v", "vref2_v"]

# The stand-in's currents and levels at the bench's 1.8 V
KNOWN = {"bias_ua": 20.0, "bias_min_ua": 20.0, "dac_unit_na": 150.0, "vref1_v": 1.3, "vref2_v": 1.4}
DIP_UA = 5.0
TOLERANCE = 0.005  # relative


class StartupFailed(Exception):
    pass


def figures_from_log(returncode, text):
    return read_figures(returncode, text, FIGURES, StartupFailed, error=r"^\s*error.*$|^.*\bfailed!?\s*$")


def startup_limit():
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "startup"]
    assert row["figure"] == "bias_startup.bias_ua"
    return row["min"]


def bench_with(folder, name, cell, bench_text=None):
    text = bench_text if bench_text is not None else BENCH.read_text()
    assert text.count(CELL_INCLUDE) == 1
    deck = folder / f"{name}_bench.sp"
    deck.write_text(text.replace(CELL_INCLUDE, f".include {cell}"))
    return deck


def standin(folder, name, **changes):
    return variant(STANDIN, folder, f"{name}_cell", **changes)


def simulate(folder, deck):
    return figures_from_log(*run_deck(folder, deck, timeout=300))


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return deck_folder(tmp_path_factory, "bias_startup", kit=True)


@pytest.fixture(scope="module")
def runs(run_folder):
    decks = {
        "started": bench_with(run_folder, "started", standin(run_folder, "started")),
        "dip": bench_with(run_folder, "dip", standin(run_folder, "dip", dip_current=f"{DIP_UA}u")),
        "dead": bench_with(run_folder, "dead", standin(run_folder, "dead", unit_current="0")),
    }
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(decks, pool.map(lambda deck: simulate(run_folder, deck), decks.values())))


# KNOWN ANSWER
def test_started_standin_gives_known_figures(runs):
    for name, value in KNOWN.items():
        assert runs["started"][name] == pytest.approx(value, rel=TOLERANCE), name


def test_dip_in_last_part_sets_least_current(runs):
    assert runs["dip"]["bias_min_ua"] == pytest.approx(KNOWN["bias_ua"] - DIP_UA, rel=TOLERANCE)
    assert runs["dip"]["bias_ua"] == pytest.approx(KNOWN["bias_ua"], rel=TOLERANCE)


def test_tolerance_rejects_factor_two_and_sign():
    value = KNOWN["bias_ua"]
    for wrong in (2 * value, value / 2, -value):
        assert wrong != pytest.approx(value, rel=TOLERANCE)


def test_started_standin_meets_row(runs):
    assert runs["started"]["bias_ua"] >= startup_limit()


def test_dead_standin_fails_row(runs):
    assert runs["dead"]["bias_ua"] < startup_limit()
    assert runs["dead"]["bias_min_ua"] < startup_limit()


# BROKEN INPUTS
def test_missing_cell_fails(run_folder):
    deck = bench_with(run_folder, "missing", run_folder / "nothing.sp")
    with pytest.raises(StartupFailed):
        simulate(run_folder, deck)


def test_run_ending_before_measures_fails(run_folder):
    text = BENCH.read_text()
    assert text.count("tran 100n 1.2m") == 1
    deck = bench_with(run_folder, "short", standin(run_folder, "short"),
                      text.replace("tran 100n 1.2m", "tran 100n 1m"))
    with pytest.raises(StartupFailed, match="failed"):
        simulate(run_folder, deck)


def test_missing_deck_fails(run_folder):
    with pytest.raises(StartupFailed):
        simulate(run_folder, run_folder / "absent.sp")


@pytest.mark.parametrize("text", [
    "",
    "bias_ua = 20\n",
    "bias_ua = \nbias_min_ua = 20\ndac_unit_na = 150\nvref1_v = 1.3\nvref2_v = 1.4\n",
    "bias_ua = 2.0.1\nbias_min_ua = 20\ndac_unit_na = 150\nvref1_v = 1.3\nvref2_v = 1.4\n",
    "bias_ua = 20\nbias_ua = 20\nbias_min_ua = 20\ndac_unit_na = 150\nvref1_v = 1.3\nvref2_v = 1.4\n",
    "Error: measure bias_end failed\nbias_ua = 20\nbias_min_ua = 20\ndac_unit_na = 150\n"
    "vref1_v = 1.3\nvref2_v = 1.4\n",
    " meas tran bias_end find bias at=1.2m failed!\nbias_ua = 20\nbias_min_ua = 20\n"
    "dac_unit_na = 150\nvref1_v = 1.3\nvref2_v = 1.4\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(StartupFailed):
        figures_from_log(0, text)


def test_parser_reads_figures():
    text = "bias_end = 1.8e+01\nbias_ua = 18.5\nbias_min_ua = 18.4\ndac_unit_na = 147\n" \
           "vref1_v = 1.31\nvref2_v = 1.39\n"
    assert figures_from_log(0, text) == {"bias_ua": 18.5, "bias_min_ua": 18.4, "dac_unit_na": 147.0,
                                         "vref1_v": 1.31, "vref2_v": 1.39}
