import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim_smoke.sp"
VDD = 1.8
EXPECTED_CODES = [42, 24, 63, 0]  # +10.3 mV, -7.7 mV, +45 mV, -45 mV at 1 mV a code
OUTPUTS = ["cmp_en", "done", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]


def edges(time, level, rising):
    change = np.flatnonzero(np.diff(level.astype(int)) == (1 if rising else -1))
    return time[change + 1]


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    run = tmp_path_factory.mktemp("sar_cosim")
    (run / "build").mkdir()
    (run / "benches").mkdir()

    # BUILD AND STAGE
    # The include is copied with $ROOT pointing at this run folder, as sign-off does
    # for the project root, so the test runs the RTL as it stands.
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(run / "build" / "sar_cal.vvp"),
         str(ROOT / "rtl" / "sar_cal_cosim.sv"), str(ROOT / "rtl" / "sar_cal.sv")],
        check=True, timeout=120)
    include = (ROOT / "benches" / "sar_cosim.inc").read_text()
    (run / "benches" / "sar_cosim.inc").write_text(include.replace("$ROOT", str(run)))
    shutil.copy(DECK, run / DECK.name)

    # SIMULATE
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=run, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M)

    # LOAD
    path = run / "sar_smoke.txt"
    header = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    columns = {re.sub(r"^v\((.*)\)$", r"\1", name): data[:, i] for i, name in enumerate(header)}
    assert len(columns["time"]) > 1000
    return columns


@pytest.fixture(scope="module")
def windows(wave):
    time = wave["time"]
    high = wave["rst_n"] > VDD / 2
    starts = edges(time, high, rising=True)
    ends = list(edges(time, high, rising=False)) + [time[-1]]
    return list(zip(starts, ends))


def logic(wave, name):
    return wave[name] > VDD / 2


def code(wave):
    bits = np.array([logic(wave, f"trim{k}") for k in range(6)])
    return (bits * (2 ** np.arange(6))[:, None]).sum(axis=0)


def at(wave, values, when):
    return values[np.searchsorted(wave["time"], when)]


def test_four_searches(windows):
    assert len(windows) == len(EXPECTED_CODES)


def test_codes_found(wave, windows):
    found = [int(at(wave, code(wave), end - 1e-9)) for _, end in windows]
    assert found == EXPECTED_CODES


def test_reset_state(wave, windows):
    time = wave["time"]
    resets = [(1e-9, windows[0][0])] + [(end + 1e-9, start) for (_, end), (start, _) in
                                         zip(windows, windows[1:])]
    for begin, end in resets:
        inside = (time > begin) & (time < end)
        assert inside.sum() > 10
        assert np.all(code(wave)[inside] == 32)
        assert not logic(wave, "cmp_en")[inside].any()
        assert not logic(wave, "done")[inside].any()


def test_done_rises_once(wave, windows):
    rises = edges(wave["time"], logic(wave, "done"), rising=True)
    for start, end in windows:
        assert ((rises > start) & (rises < end)).sum() == 1


def test_enable_falls_with_done(wave, windows):
    time = wave["time"]
    done_rises = edges(time, logic(wave, "done"), rising=True)
    enable_rises = edges(time, logic(wave, "cmp_en"), rising=True)
    enable_falls = edges(time, logic(wave, "cmp_en"), rising=False)
    for start, end in windows:
        assert ((enable_rises > start) & (enable_rises < end)).sum() == 1
        fall = enable_falls[(enable_falls > start) & (enable_falls < end)]
        rise = done_rises[(done_rises > start) & (done_rises < end)]
        assert len(fall) == 1 and len(rise) == 1
        assert abs(fall[0] - rise[0]) < 50e-12


def test_six_decisions(wave, windows):
    time = wave["time"]
    clock_rises = edges(time, logic(wave, "clk"), rising=True)
    decisions = clock_rises[at(wave, logic(wave, "cmp_en"), clock_rises)]
    for start, end in windows:
        assert ((decisions > start) & (decisions < end)).sum() == 6


def test_enable_moves_while_clock_low(wave):
    time = wave["time"]
    enable = logic(wave, "cmp_en")
    for when in np.concatenate([edges(time, enable, True), edges(time, enable, False)]):
        assert not at(wave, logic(wave, "clk"), when)


def test_code_held_after_done(wave, windows):
    time = wave["time"]
    done_rises = edges(time, logic(wave, "done"), rising=True)
    for start, end in windows:
        rise = done_rises[(done_rises > start) & (done_rises < end)][0]
        held = code(wave)[(time > rise + 1e-9) & (time < end)]
        assert held.size > 10 and np.all(held == held[0])


def test_no_unknown_level(wave):
    # The output bridge drives an unknown bit to half the supply, so a mid level
    # that lasts longer than an edge means an unknown output.
    time = wave["time"]
    for name in OUTPUTS:
        middle = np.abs(wave[name] - VDD / 2) < 0.2 * VDD
        run_start = None
        for i in np.flatnonzero(np.diff(np.concatenate([[0], middle.astype(int), [0]]))):
            if run_start is None:
                run_start = i
            else:
                assert time[i - 1] - time[run_start] < 200e-12, name
                run_start = None
