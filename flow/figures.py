"""Figures of a finished sequencer flow run, read from the flow's own logs, reports and results."""

import json
import re
import sys
from pathlib import Path

STAGE = Path("ihp-sg13g2") / "sequencer" / "base"
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", re.M)


class Missing(Exception):
    pass


def read(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return path.read_text()


def metric(path, key):
    value = json.loads(read(path)).get(key)
    if not isinstance(value, (int, float)):
        raise Missing(f"{key} is not in {path}")
    return value


def slack(path, key):
    value = metric(path, key)
    if abs(value) > 1e29:
        raise Missing(f"{key} in {path} is {value}: no constrained path")
    return value


def clock_period(sdc):
    match = re.search(r"^create_clock -name CLK -period (\S+)", sdc, re.M)
    if not match:
        raise Missing("no create_clock for CLK in the final SDC")
    return float(match.group(1))


def derate_pct(sdc):
    # a line with no delay type derates cells and nets alike
    factors = {}
    for line in re.findall(r"^set_timing_derate .*$", sdc, re.M):
        words = line.split()
        if "[" in line:
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        for side in sides:
            for kind in kinds or ["cell_delay", "net_delay"]:
                factors.setdefault((side, kind), []).append(float(words[-1]))
    margins = []
    for kind in ("cell_delay", "net_delay"):
        early = factors.get(("early", kind))
        late = factors.get(("late", kind))
        if not early or not late:
            raise Missing(f"the final SDC has no early and late derate on {kind}")
        margins += [(1 - factor) * 100 for factor in early]
        margins += [(factor - 1) * 100 for factor in late]
    return round(min(margins), 3)


def klayout_errors(log, lyrdb):
    match = re.search(r"^Number of DRC errors: (\d+)$", read(log), re.M)
    if not match:
        raise Missing(f"no error count in {log}")
    if "<report-database>" not in read(lyrdb):
        raise Missing(f"{lyrdb} is not a KLayout report")
    return int(match.group(1))


def check_kept_cells(listing, netlist):
    kept = [line.split()[:2] for line in read(listing).splitlines() if line.strip()]
    if not any(master.startswith("sg13g2_dlygate") for _, master in kept):
        raise Missing(f"{listing} names no delay cell")
    placed = {name.lstrip("\\"): master for master, name in INSTANCE.findall(read(netlist))}
    for name, master in kept:
        if placed.get(name) != master:
            found = placed.get(name, "missing")
            raise Missing(f"kept cell {name} ({master}) is {found} in {netlist}")
    return len(kept)


def main(work):
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE

    kept = check_kept_cells(reports / "kept_cells.txt", results / "6_final.v")

    route = logs / "5_2_route.json"
    drc = metric(route, "detailedroute__route__drc_errors")
    antennas = metric(route, "detailedroute__antenna__violating__nets")
    klayout = klayout_errors(logs / "6_drc.log", reports / "6_drc.lyrdb")

    finish = logs / "6_report.json"
    setup = slack(finish, "finish__timing__setup__ws")
    hold = slack(finish, "finish__timing__hold__ws")

    sdc = read(results / "6_final.sdc")
    period = clock_period(sdc)
    derate = derate_pct(sdc)

    print(f"{kept} kept cells as drawn; detailed route {drc}, antenna nets {antennas}, "
          f"KLayout DRC {klayout} (density rules off)")
    print(f"route_violations = {drc + antennas + klayout}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"clock_period_ns = {period:g}")
    print(f"derate_pct = {derate:g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py WORK_HOME")
    try:
        main(Path(sys.argv[1]))
    except (Missing, ValueError, OSError) as error:
        sys.exit(f"error: {error}")
