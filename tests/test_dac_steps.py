import pytest

from spice_runner import ROOT, deck_folder, read_figures, run_deck, variant

BENCH = ROOT / "benches" / "dac_steps.sp"
KNOWN = ROOT / "tests" / "cases" / "dac_steps_known.sp"
NAMES = ("step_error_pct", "least_step_lsb")
BINARY = [1, 2, 4, 8, 16, 32]
ERROR_TOLERANCE_PCT = 0.01
STEP_TOLERANCE_LSB = 1e-4


class StepsFailed(Exception):
    pass


def figures_from_log(returncode, text):
    return read_figures(returncode, text, NAMES, StepsFailed)


# REFERENCE ARITHMETIC
# The bench's definitions applied to ideal bit weights: the differential current is the set
# bits' weight less the clear bits' weight, and the unit is its full-scale swing over 63.
def expected(weights, swapped=False):
    sign = -1 if swapped else 1
    diff = [sign * sum(w if code >> k & 1 else -w for k, w in enumerate(weights))
            for code in range(64)]
    unit = abs(diff[63] - diff[0]) / 63
    error = max(abs((diff[1 << k] - diff[0]) / ((1 << k) * unit) - 1) * 100 for k in range(6))
    least = min(b - a for a, b in zip(diff, diff[1:])) / unit
    return error, least


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    return deck_folder(tmp_path_factory, "dac_steps")


def simulate(folder, deck):
    return figures_from_log(*run_deck(folder, deck))


def stand_in(folder, name, **weights):
    return simulate(folder, variant(KNOWN, folder, name, **weights))


def assert_known(figures, weights, swapped=False):
    error, least = expected(weights, swapped)
    assert figures["step_error_pct"] == pytest.approx(error, abs=ERROR_TOLERANCE_PCT)
    assert figures["least_step_lsb"] == pytest.approx(least, abs=STEP_TOLERANCE_LSB)


# KNOWN ANSWERS
def test_binary_weights_give_no_error(run_folder):
    figures = stand_in(run_folder, "binary")
    assert abs(figures["step_error_pct"]) < ERROR_TOLERANCE_PCT
    assert figures["least_step_lsb"] == pytest.approx(1, abs=STEP_TOLERANCE_LSB)


def test_lsb_ten_percent_heavy(run_folder):
    figures = stand_in(run_folder, "lsb_heavy", w0=1.1)
    assert figures["step_error_pct"] == pytest.approx(9.83, abs=0.01)
    assert_known(figures, [1.1] + BINARY[1:])


def test_middle_bit_ten_percent_light(run_folder):
    weights = BINARY[:3] + [7.2] + BINARY[4:]
    assert_known(stand_in(run_folder, "bit3_light", w3=7.2), weights)


def test_light_msb_is_not_monotonic(run_folder):
    figures = stand_in(run_folder, "msb_light", w5=30)
    assert figures["least_step_lsb"] < 0
    assert_known(figures, BINARY[:5] + [30])


def test_steering_the_wrong_way_fails_both_rows(run_folder):
    deck = run_folder / "swapped.sp"
    deck.write_text(KNOWN.read_text()
                    .replace("../../", f"{ROOT}/")
                    .replace("xdut inp inn", "xdut inn inp"))
    figures = simulate(run_folder, deck)
    assert figures["step_error_pct"] > 5
    assert figures["least_step_lsb"] < 0
    assert_known(figures, BINARY, swapped=True)


def test_tolerances_reject_factor_two_and_sign():
    error, least = expected([1.1] + BINARY[1:])
    for wrong in (2 * error, error / 2):
        assert abs(wrong - error) > ERROR_TOLERANCE_PCT
    error, least = expected(BINARY[:5] + [30])
    assert abs(-least - least) > STEP_TOLERANCE_LSB


# DRAWN DAC'S SCHEMATIC
def test_schematic_dac_at_typical(tmp_path_factory):
    folder = deck_folder(tmp_path_factory, "dac_steps_kit", kit=True)
    figures = simulate(folder, BENCH)
    assert figures["step_error_pct"] < 1
    assert 0.9 < figures["least_step_lsb"] < 1.1


# BROKEN INPUTS
def test_dead_dac_fails(run_folder):
    zero = {f"w{k}": 0 for k in range(6)}
    with pytest.raises(StepsFailed):
        stand_in(run_folder, "dead", **zero)


def test_missing_dac_fails(run_folder):
    deck = run_folder / "missing.sp"
    text = KNOWN.read_text().replace("../../", f"{ROOT}/")
    start = text.index(".subckt trim_dac")
    end = text.index(".ends trim_dac") + len(".ends trim_dac")
    deck.write_text(text[:start] + text[end:])
    with pytest.raises(StepsFailed):
        simulate(run_folder, deck)


def test_missing_deck_fails(run_folder):
    with pytest.raises(StepsFailed):
        simulate(run_folder, run_folder / "absent.sp")


@pytest.mark.parametrize("text", [
    "",
    "step_error_pct = 0.3\n",
    "least_step_lsb = 0.95\n",
    "step_error_pct = \nleast_step_lsb = 0.95\n",
    "step_error_pct = 0.3.1\nleast_step_lsb = 0.95\n",
    "step_error_pct = nan\nleast_step_lsb = 0.95\n",
    "step_error_pct = 0.3\nstep_error_pct = 0.4\nleast_step_lsb = 0.95\n",
    "Error: the DAC steers no current\nstep_error_pct = 0.3\nleast_step_lsb = 0.95\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(StepsFailed):
        figures_from_log(0, text)


def test_parser_reads_figures():
    figures = figures_from_log(0, "unit_na = 312\nstep_error_pct = 0.27\nleast_step_lsb = -0.5\n")
    assert figures == {"step_error_pct": 0.27, "least_step_lsb": -0.5}
