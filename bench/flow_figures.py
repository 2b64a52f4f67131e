import json
import re
import sys
from pathlib import Path

STAGE = "sky130hd/guevo_cal/base"
CORNERS = ["slow", "fast"]


class Failure(Exception):
    pass


def metrics(path):
    if not path.is_file():
        raise Failure(f"missing {path}")
    return json.loads(path.read_text())


def metric(table, key, path):
    if key not in table:
        raise Failure(f"{path.name} has no {key}")
    return float(table[key])


def session_figures(path):
    if not path.is_file():
        raise Failure(f"missing {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (-?[0-9.eE+-]+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    needed = [f"{check}_slack_{corner}" for check in ("setup", "hold") for corner in CORNERS] + ["unrouted_nets"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise Failure(f"{path.name} lacks {', '.join(missing)}")
    return found


def drc_entries(path):
    if not path.is_file():
        raise Failure(f"missing {path}")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type"))


def cpu_time(path):
    if not path.is_file():
        raise Failure(f"missing {path}")
    fields = path.read_text().split()
    if len(fields) < 3:
        raise Failure(f"{path.name} is not 'wall user system'")
    return float(fields[0]), float(fields[1]) + float(fields[2])


def main(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE

    final_path = logs / "6_report.json"
    route_path = logs / "5_2_route.json"
    final = metrics(final_path)
    route = metrics(route_path)
    session = session_figures(work / "checks.log")

    # SLACK
    # The flow's final report gives the worst over its corners. The
    # per-corner session reads the same SPEF, and the lower value is kept.
    setup = min(metric(final, "finish__timing__setup__ws", final_path),
                *(session[f"setup_slack_{corner}"] for corner in CORNERS))
    hold = min(metric(final, "finish__timing__hold__ws", final_path),
               *(session[f"hold_slack_{corner}"] for corner in CORNERS))

    # VIOLATIONS
    drc = metric(route, "detailedroute__route__drc_errors", route_path)
    listed = drc_entries(reports / "5_route_drc.rpt")
    if listed != drc:
        raise Failure(f"the router counts {drc:.0f} DRC errors and its report lists {listed}")
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)
    unrouted = session["unrouted_nets"]

    wall, cpu = cpu_time(work / "time.txt")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {session[f'setup_slack_{corner}']:.4f}")
        print(f"hold_slack_{corner}_ns = {session[f'hold_slack_{corner}']:.4f}")
    print(f"violations = {drc + antenna + unrouted:.0f}")
    print(f"drc_violations = {drc:.0f}")
    print(f"antenna_nets = {antenna:.0f}")
    print(f"unrouted_nets = {unrouted:.0f}")
    print(f"cells = {metric(final, 'finish__design__instance__count__stdcell', final_path):.0f}")
    print(f"cell_area_um2 = {metric(final, 'finish__design__instance__area__stdcell', final_path):.1f}")
    print(f"die_area_um2 = {metric(final, 'finish__design__die__area', final_path):.1f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: flow_figures.py WORK_HOME")
    try:
        main(Path(sys.argv[1]))
    except (Failure, ValueError, json.JSONDecodeError) as error:
        sys.exit(f"flow_figures: {error}")
