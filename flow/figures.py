# Usage: figures.py WORK. A missing report or a line that does not parse exits 1, never a zero
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "ormtia_seq"
DRC_RULES = {"poly.1a", "m5.1", "m1_OFFGRID"}   # one of each group: front end, back end, grid


class Missing(Exception):
    pass


def text(path):
    if not path.is_file():
        raise Missing(f"no report {path}")
    return path.read_text(errors="replace")


def number(pattern, body, where, last=False):
    found = re.findall(pattern, body, re.M)
    if not found:
        raise Missing(f"{where}: no line matching {pattern!r}")
    if len(found) > 1 and not last:
        raise Missing(f"{where}: {len(found)} lines matching {pattern!r}")
    return found[-1]


# TIMING: flow/reports.tcl on 6_final.odb with its SPEF, both Liberty corners
def timing(work):
    path = work / "reports" / "timing.rpt"
    body = text(path)
    value = r"(-?\d+\.\d+)"
    return {"clock_period_ns": float(number(rf"^clock_period_ns {value}$", body, path)),
            "setup_slack_ns": float(number(rf"^setup_slack_slow_ns {value}$", body, path)),
            "hold_slack_ns": float(number(rf"^hold_slack_fast_ns {value}$", body, path))}


# DRC: KLayout's sky130A_mr.drc, front end, back end and grid, one thread
def drc(work):
    log, report = work / "drc" / "drc.log", work / "drc" / "drc.lyrdb"
    if not re.search(r"^release 20", text(log), re.M):
        raise Missing(f"{log}: the deck did not reach its end")
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise Missing(f"{report}: {error}") from None
    if root.findtext("top-cell") != DESIGN or root.find("items") is None:
        raise Missing(f"{report} is no report on {DESIGN}")
    rules = {entry.findtext("name") for entry in root.iterfind(".//categories/category")}
    if DRC_RULES - rules:
        raise Missing(f"{report}: the rules {sorted(DRC_RULES - rules)} did not run")
    return {"drc_violations": len(root.findall("items/item"))}


# LVS: netgen, Magic's extraction of the GDS against the flow's netlist
def lvs(work):
    report, data = work / "lvs" / "lvs.rpt", work / "lvs" / "lvs.json"
    final = number(r"^Final result:\s*\n?(.*)$", text(report), report, last=True).strip()
    try:
        cells = json.loads(text(data))
    except json.JSONDecodeError as error:
        raise Missing(f"{data}: {error}") from None
    if not cells or cells[-1].get("name") != [DESIGN, DESIGN]:
        raise Missing(f"{data}: the last circuit compared is not {DESIGN}")
    errors = 0
    for at, cell in enumerate(cells):
        errors += len(cell.get("properties", []))
        if at < len(cells) - 1:
            continue   # a failing cell is flattened into the top and counted there
        errors += len(cell.get("badnets", [])) + len(cell.get("badelements", []))
        if "nets" in cell:
            errors += abs(cell["nets"][0] - cell["nets"][1])
        if "devices" in cell:
            one, two = (dict(map(tuple, side)) for side in cell["devices"])
            errors += sum(abs(one.get(name, 0) - two.get(name, 0)) for name in one.keys() | two.keys())
        if "pins" in cell:
            errors += sum(a.lower().rstrip("!") != b.lower().rstrip("!") for a, b in zip(*cell["pins"]))
            errors += abs(len(cell["pins"][0]) - len(cell["pins"][1]))
    matched = final.startswith("Circuits match uniquely")
    if matched != (errors == 0):
        raise Missing(f"{report} says '{final}' but {data} holds {errors} errors")
    return {"lvs_errors": errors}


# ANTENNAS: the flow's check_antennas after detailed routing, and again on 6_final.odb
def antennas(work):
    log = next((work / "logs").glob(f"*/{DESIGN}/base/5_2_route.log"), None)
    if log is None:
        raise Missing(f"no 5_2_route.log under {work / 'logs'}")
    body = text(log)
    nets = int(number(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", body, log, last=True))
    pins = int(number(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$", body, log, last=True))
    flow_report = next((work / "reports").glob(f"*/{DESIGN}/base/drt_antennas.log"), None)
    if flow_report is None:
        raise Missing(f"no drt_antennas.log under {work / 'reports'}")
    listed = bool(text(flow_report).strip())
    path = work / "reports" / "antenna.rpt"
    again = int(number(r"^antenna_violating_nets (\d+)$", text(path), path))
    if (nets > 0) != (pins > 0) or (nets > 0) != listed or nets != again:
        raise Missing(f"antenna reports disagree: {log} {nets} nets and {pins} pins, "
                      f"{flow_report} {'lists' if listed else 'is empty'}, {path} {again} nets")
    return {"antenna_violations": nets}


def main(work):
    figures = {}
    for part in (timing, drc, lvs, antennas):
        figures |= part(work)
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (Missing, IndexError) as error:
        sys.exit(f"seq_flow: {error}")
