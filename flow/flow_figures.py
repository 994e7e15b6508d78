import argparse
import json
import math
import re
import sys

CORNERS = ["slow", "fast"]
SLACK_LIMIT_S = 1e-6  # the timer gives 1e30 when no path is constrained


def read_count(metrics, path, key):
    if key not in metrics:
        raise ValueError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
        raise ValueError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def read_metrics(path):
    with open(path) as file:
        metrics = json.load(file)
    if not isinstance(metrics, dict):
        raise ValueError(f"{path}: not a table of metrics")
    return metrics


def read_antenna(path, log_path):
    # The count returned by check_antennas must agree with the count in its own log
    with open(path) as file:
        match = re.fullmatch(r"violating_nets (\d+)\s*", file.read())
    if not match:
        raise ValueError(f"{path}: no violating_nets count")
    with open(log_path) as file:
        logged = re.findall(r"ANT-0002\] Found (\d+) net violations", file.read())
    if len(logged) != 1:
        raise ValueError(f"{log_path}: expected one ANT-0002 line, found {len(logged)}")
    if int(logged[0]) != int(match.group(1)):
        raise ValueError(f"{path}: {match.group(1)} violating nets, the log says {logged[0]}")
    return int(match.group(1))


def read_slacks(path, corner):
    values = {}
    with open(path) as file:
        for line in file:
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2 or fields[0] in values:
                raise ValueError(f"{path}: unexpected line {line.strip()!r}")
            values[fields[0]] = fields[1]
    if values.get("corner") != corner:
        raise ValueError(f"{path}: corner {values.get('corner')!r}, expected {corner}")
    slacks = []
    for name in ["setup_slack_s", "hold_slack_s"]:
        if name not in values:
            raise ValueError(f"{path}: no {name}")
        try:
            slack = float(values[name])
        except ValueError:
            raise ValueError(f"{path}: {name} is {values[name]!r}") from None
        if not math.isfinite(slack) or abs(slack) >= SLACK_LIMIT_S:
            raise ValueError(f"{path}: {name} is {slack:g}, the path is unconstrained")
        slacks.append(slack * 1e9)
    return tuple(slacks)


def violations(drc_errors, route_antenna_nets, final_antenna_nets):
    # The final check sees again the nets that the router left in violation,
    # so the two antenna counts are not added
    return drc_errors + max(route_antenna_nets, final_antenna_nets)


def figures(route_metrics, final_metrics, antenna, antenna_log, slack_files):
    route = read_metrics(route_metrics)
    final = read_metrics(final_metrics)
    drc_errors = read_count(route, route_metrics, "detailedroute__route__drc_errors")
    route_antenna = read_count(route, route_metrics, "detailedroute__antenna__violating__nets")
    final_antenna = read_antenna(antenna, antenna_log)
    cells = read_count(final, final_metrics, "finish__design__instance__count__stdcell")
    taps = read_count(final, final_metrics, "finish__design__instance__count__class:tap_cell")
    flops = read_count(final, final_metrics, "finish__design__instance__count__class:sequential_cell")
    if taps > cells:
        raise ValueError(f"{final_metrics}: more tap cells than cells")

    slacks = {corner: read_slacks(path, corner) for corner, path in zip(CORNERS, slack_files)}

    lines = [
        ("violations", violations(drc_errors, route_antenna, final_antenna)),
        ("setup_slack_ns", min(setup for setup, _ in slacks.values())),
        ("hold_slack_ns", min(hold for _, hold in slacks.values())),
        ("routing_drc", drc_errors),
        ("antenna_nets_route", route_antenna),
        ("antenna_nets_final", final_antenna),
    ]
    for corner, (setup, hold) in slacks.items():
        lines += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    lines += [("cells", cells - taps), ("flops", flops)]
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="flow_figures.py")
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--final-metrics", required=True)
    parser.add_argument("--antenna", required=True)
    parser.add_argument("--antenna-log", required=True)
    parser.add_argument("slack_files", nargs=len(CORNERS), metavar="SLACK_FILE",
                        help="one for each corner: " + ", ".join(CORNERS))
    options = parser.parse_args(argv[1:])
    try:
        lines = figures(options.route_metrics, options.final_metrics, options.antenna,
                        options.antenna_log, options.slack_files)
    except (OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
