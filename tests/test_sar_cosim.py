import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim_smoke.sp"
VDD = 1.8
OUTPUTS = ["cmp_en", "swap", "done", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]

# Offsets of +10.3 mV, -7.7 mV, +45 mV and -45 mV at 1 mV a code. A comparator trip of
# 3.2 mV moves a single search down by three codes, and the swapped search takes it out.
MODES = {
    "single": {"cal_swap": 0, "trip": "0", "codes": [42, 24, 63, 0], "decisions": 6},
    "single_tripped": {"cal_swap": 0, "trip": "3.2m", "codes": [39, 21, 63, 0], "decisions": 6},
    "swapped": {"cal_swap": 1, "trip": "3.2m", "codes": [42, 24, 63, 0], "decisions": 12},
}


def edges(time, level, rising):
    change = np.flatnonzero(np.diff(level.astype(int)) == (1 if rising else -1))
    return time[change + 1]


@pytest.fixture(scope="module", params=sorted(MODES))
def mode(request):
    return MODES[request.param]


@pytest.fixture(scope="module")
def wave(tmp_path_factory, mode):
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
    deck = DECK.read_text()
    deck = deck.replace(".param cal_swap=0", f".param cal_swap={mode['cal_swap']}")
    deck = deck.replace(".param trip=0", f".param trip={mode['trip']}")
    (run / DECK.name).write_text(deck)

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


def test_four_searches(windows, mode):
    assert len(windows) == len(mode["codes"])


def test_codes_found(wave, windows, mode):
    found = [int(at(wave, code(wave), end - 1e-9)) for _, end in windows]
    assert found == mode["codes"]


def test_reset_state(wave, windows):
    time = wave["time"]
    resets = [(1e-9, windows[0][0])] + [(end + 1e-9, start) for (_, end), (start, _) in
                                         zip(windows, windows[1:])]
    for begin, end in resets:
        inside = (time > begin) & (time < end)
        assert inside.sum() > 10
        assert np.all(code(wave)[inside] == 32)
        assert not logic(wave, "cmp_en")[inside].any()
        assert not logic(wave, "swap")[inside].any()
        assert not logic(wave, "done")[inside].any()


def test_done_rises_once(wave, windows):
    rises = edges(wave["time"], logic(wave, "done"), rising=True)
    for start, end in windows:
        assert ((rises > start) & (rises < end)).sum() == 1


def test_enable_falls_with_done(wave, windows, mode):
    time = wave["time"]
    searches = mode["decisions"] // 6
    done_rises = edges(time, logic(wave, "done"), rising=True)
    enable_rises = edges(time, logic(wave, "cmp_en"), rising=True)
    enable_falls = edges(time, logic(wave, "cmp_en"), rising=False)
    for start, end in windows:
        assert ((enable_rises > start) & (enable_rises < end)).sum() == searches
        fall = enable_falls[(enable_falls > start) & (enable_falls < end)]
        rise = done_rises[(done_rises > start) & (done_rises < end)]
        assert len(fall) == searches and len(rise) == 1
        assert abs(fall[-1] - rise[0]) < 50e-12


def test_decisions_counted(wave, windows, mode):
    time = wave["time"]
    clock_rises = edges(time, logic(wave, "clk"), rising=True)
    decisions = clock_rises[at(wave, logic(wave, "cmp_en"), clock_rises)]
    for start, end in windows:
        assert ((decisions > start) & (decisions < end)).sum() == mode["decisions"]


def test_swap_between_searches(wave, windows, mode):
    # swap rises as the first search's enable falls and falls with done, and the
    # second search starts again from the reset code.
    time = wave["time"]
    swap = logic(wave, "swap")
    swap_rises = edges(time, swap, rising=True)
    swap_falls = edges(time, swap, rising=False)
    enable_falls = edges(time, logic(wave, "cmp_en"), rising=False)
    enable_rises = edges(time, logic(wave, "cmp_en"), rising=True)
    done_rises = edges(time, logic(wave, "done"), rising=True)
    if mode["cal_swap"] == 0:
        assert not swap.any()
        return
    for start, end in windows:
        inside = lambda times: times[(times > start) & (times < end)]
        rise, fall = inside(swap_rises), inside(swap_falls)
        assert len(rise) == 1 and len(fall) == 1
        assert abs(rise[0] - inside(enable_falls)[0]) < 50e-12
        assert abs(fall[0] - inside(done_rises)[0]) < 50e-12
        assert at(wave, code(wave), inside(enable_rises)[1] - 1e-9) == 32


def test_outputs_move_while_clock_low(wave):
    time = wave["time"]
    for name in ("cmp_en", "swap"):
        level = logic(wave, name)
        for when in np.concatenate([edges(time, level, True), edges(time, level, False)]):
            assert not at(wave, logic(wave, "clk"), when), name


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
