import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
READER = ROOT / "flow" / "flow_figures.py"

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 9,
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}
FINAL = {
    "finish__design__instance__count__stdcell": 103,
    "finish__design__instance__count__class:tap_cell": 31,
    "finish__design__instance__count__class:sequential_cell": 21,
}
ANTENNA_LOG = "[INFO ANT-0002] Found {nets} net violations.\n[INFO ANT-0001] Found 7 pin violations.\n"


def write_run(folder, route=None, final=None, antenna_nets=0, logged_nets=None,
              slow=(1.75e-9, 5.7e-10), fast=(3.27e-9, 1.73e-10)):
    (folder / "route.json").write_text(json.dumps(ROUTE if route is None else route))
    (folder / "final.json").write_text(json.dumps(FINAL if final is None else final))
    (folder / "antenna.txt").write_text(f"violating_nets {antenna_nets}\n")
    logged = antenna_nets if logged_nets is None else logged_nets
    (folder / "antenna.log").write_text(ANTENNA_LOG.format(nets=logged))
    for corner, (setup, hold) in [("slow", slow), ("fast", fast)]:
        (folder / f"slack_{corner}.txt").write_text(
            f"corner {corner}\nsetup_slack_s {setup!r}\nhold_slack_s {hold!r}\n")
    return folder


def run(folder, slack_files=("slack_slow.txt", "slack_fast.txt")):
    command = [sys.executable, str(READER), "--route-metrics", "route.json",
               "--final-metrics", "final.json", "--antenna", "antenna.txt",
               "--antenna-log", "antenna.log", *slack_files]
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.strip().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def fails(result):
    return result.returncode != 0 and result.stdout == ""


# KNOWN ANSWERS
def test_clean_run(tmp_path):
    values = figures(run(write_run(tmp_path)))
    assert values["violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(1.75, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.173, abs=1e-4)
    assert values["setup_slack_fast_ns"] == pytest.approx(3.27, abs=1e-4)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.57, abs=1e-4)
    assert values["cells"] == 72
    assert values["flops"] == 21


def test_negative_slack_keeps_its_sign(tmp_path):
    values = figures(run(write_run(tmp_path, slow=(-2.5e-10, 4e-10), fast=(1e-9, -3e-11))))
    assert values["setup_slack_ns"] == pytest.approx(-0.25, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(-0.03, abs=1e-4)


def test_figures_lead(tmp_path):
    names = [line.split(" = ")[0] for line in run(write_run(tmp_path)).stdout.splitlines()]
    assert names[:3] == ["violations", "setup_slack_ns", "hold_slack_ns"]


def test_drc_errors_count_from_the_last_iteration(tmp_path):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3})
    values = figures(run(write_run(tmp_path, route=route)))
    assert values["routing_drc"] == 3
    assert values["violations"] == 3


def test_antennas_add_to_drc_errors(tmp_path):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 2,
                           "detailedroute__antenna__violating__nets": 1})
    values = figures(run(write_run(tmp_path, route=route, antenna_nets=1)))
    assert values["violations"] == 3


# WORST OF TWO, BOTH ORDERS
@pytest.mark.parametrize("route_nets, final_nets", [(1, 4), (4, 1)])
def test_antenna_nets_not_counted_twice(tmp_path, route_nets, final_nets):
    route = dict(ROUTE, **{"detailedroute__antenna__violating__nets": route_nets})
    values = figures(run(write_run(tmp_path, route=route, antenna_nets=final_nets)))
    assert values["violations"] == 4


@pytest.mark.parametrize("slow, fast", [((1e-9, 2e-10), (3e-9, 1e-10)),
                                        ((3e-9, 1e-10), (1e-9, 2e-10))])
def test_worst_slack_of_both_corners(tmp_path, slow, fast):
    values = figures(run(write_run(tmp_path, slow=slow, fast=fast)))
    assert values["setup_slack_ns"] == pytest.approx(1.0, abs=1e-4)
    assert values["hold_slack_ns"] == pytest.approx(0.1, abs=1e-4)


# MISSING OR GARBLED INPUT
def test_missing_route_metrics(tmp_path):
    write_run(tmp_path)
    (tmp_path / "route.json").unlink()
    assert fails(run(tmp_path))


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_route_metric(tmp_path, key):
    route = {name: value for name, value in ROUTE.items() if name != key}
    assert fails(run(write_run(tmp_path, route=route)))


@pytest.mark.parametrize("value", ["ERR", None, -1, 1.5, True])
def test_garbled_route_metric(tmp_path, value):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": value})
    assert fails(run(write_run(tmp_path, route=route)))


def test_truncated_metrics(tmp_path):
    write_run(tmp_path)
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    assert fails(run(tmp_path))


def test_missing_final_metric(tmp_path):
    final = {name: value for name, value in FINAL.items() if "tap_cell" not in name}
    assert fails(run(write_run(tmp_path, final=final)))


def test_antenna_count_disagrees_with_log(tmp_path):
    assert fails(run(write_run(tmp_path, antenna_nets=0, logged_nets=2)))


def test_antenna_log_without_count(tmp_path):
    write_run(tmp_path)
    (tmp_path / "antenna.log").write_text("[INFO ANT-0001] Found 0 pin violations.\n")
    assert fails(run(tmp_path))


def test_antenna_file_empty(tmp_path):
    write_run(tmp_path)
    (tmp_path / "antenna.txt").write_text("")
    assert fails(run(tmp_path))


def test_missing_slack_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / "slack_fast.txt").unlink()
    assert fails(run(tmp_path))


def test_one_slack_file_only(tmp_path):
    assert fails(run(write_run(tmp_path), slack_files=("slack_slow.txt",)))


def test_slack_files_swapped(tmp_path):
    assert fails(run(write_run(tmp_path), slack_files=("slack_fast.txt", "slack_slow.txt")))


def test_unconstrained_slack(tmp_path):
    assert fails(run(write_run(tmp_path, fast=(1e30, 1e30))))


@pytest.mark.parametrize("text", [
    "corner slow\nsetup_slack_s 1e-9\n",
    "corner slow\nsetup_slack_s 1e-9\nhold_slack_s nan\n",
    "corner slow\nsetup_slack_s 1e-9\nhold_slack_s INF\n",
    "corner slow\nsetup_slack_s 1e-9\nhold_slack_s -\n",
    "corner slow\nsetup_slack_s 1e-9\nhold_slack_s 1e-10\nhold_slack_s 2e-10\n",
    "corner slow\nsetup_slack_s 1e-9 extra\nhold_slack_s 1e-10\n",
])
def test_garbled_slack_file(tmp_path, text):
    write_run(tmp_path)
    (tmp_path / "slack_slow.txt").write_text(text)
    assert fails(run(tmp_path))
