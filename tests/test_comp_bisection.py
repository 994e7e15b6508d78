import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "comp.sp"
KNOWN = ROOT / "tests" / "cases" / "comp_known_offset.sp"
KNOWN_SHIFT_MV = -5.0  # 5 mV added to the comparator's inp
TOLERANCE_MV = 0.05
FIGURE = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$", re.M)

# Typical corner as sign-off loads it
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
PARAMETERS = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
              "mismatch_factor=1"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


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
    kit = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    assert kit.is_dir(), f"no sky130A kit under {kit}"
    folder = tmp_path_factory.mktemp("comp_bisection")
    header = ["* typical corner"] + [f".param {line}" for line in PARAMETERS]
    header += [f".include {kit / name}" for name in MODEL_FILES]
    header += [".option seed=1 reltol=1e-4", ".temp 27", ".param vdd=1.8"]
    (folder / "header.sp").write_text("\n".join(header) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder


def simulate(folder, deck):
    result = subprocess.run(["ngspice", "-b", "header.sp", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return offset_from_log(result.returncode, result.stdout + result.stderr)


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
