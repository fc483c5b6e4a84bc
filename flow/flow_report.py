"""Reads the reports of the decoder's stock OpenROAD flow (flow/logic_flow.sh) and prints

    violations = N       detailed-routing DRC markers + antenna violations + KLayout DRC items
    slack_slow_ns = X    worst slack (setup or hold) at the slow corner, 5 % derate
    slack_fast_ns = Y    the same at the fast corner

Every source must be present and read in full: a missing report, a line it cannot read, a corner
with no constrained path ("No paths found."), an infinite slack, a final SDC without the 5 %
derate, or a routed netlist whose logic cells differ from the simulated gate netlist is an error
(message on stderr, exit status 1, and none of the three lines printed).

Usage: flow_report.py --netlist build/rtl/thr_decoder.v --reports DIR --results DIR --logs DIR
"""
import argparse
import math
import re
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATE = {"early": 0.95, "late": 1.05}
# Cells that the flow adds for the layout alone (no logic): well taps, fillers, decaps.
PHYSICAL = re.compile(r"^sky130_fd_sc_hd__(tapvpwrvgnd|fill|decap|tap)_")


class ReportError(Exception):
    """A report is missing, or holds something this reader does not know."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def route_drc_count(text, name="5_route_drc.rpt"):
    """Markers in the detailed router's DRC report: one 'violation type:' line each, followed by
    indented detail lines (srcs, comment, bbox). An empty report is a clean route."""
    count = 0
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0] in " \t" and re.match(r"\s+(srcs|comment|bbox|type)\b", line):
            continue
        else:
            raise ReportError(f"{name}:{n}: unread line: {line!r}")
    return count


def route_log_counts(text, name="5_2_route.log"):
    """From the detailed route's log: the router's last violation count (DRT-0199), and the last
    antenna check's net and pin violations (ANT-0002, ANT-0001)."""
    drt = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise ReportError(f"{name}: no 'Complete detail routing' line")
    if not drt:
        raise ReportError(f"{name}: no DRT-0199 violation count")
    if not nets or not pins:
        raise ReportError(f"{name}: no antenna check (ANT-0001/ANT-0002) after routing")
    return int(drt[-1]), int(nets[-1]), int(pins[-1])


def klayout_drc_count(text, name="6_drc.lyrdb"):
    """Items in KLayout's marker database (each one a DRC violation of the GDS)."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise ReportError(f"{name}: not a marker database: {e}") from None
    if root.tag != "report-database":
        raise ReportError(f"{name}: root is <{root.tag}>, not <report-database>")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{name}: no <items> section")
    bad = [child.tag for child in items if child.tag != "item"]
    if bad:
        raise ReportError(f"{name}: unknown entries in <items>: {sorted(set(bad))}")
    return len(items)


SLACK_NUM = r"(-?(?:\d+\.\d*|\.\d+|\d+)|-?INF)"
END_ROW = re.compile(r"^(\S+) \((output|input|internal)\)\s+" + SLACK_NUM + r"\s+" + SLACK_NUM
                     + r"\s+" + SLACK_NUM + r" \((MET|VIOLATED)\)$")
KNOWN = [
    re.compile(r"^#"),
    re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$"),
    re.compile(r"^Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
]


def corner_slacks(text, name="6_corner_slack.rpt"):
    """Worst slack (ns) of each corner and check from report_checks -format end, as written by
    flow/corner_slack.tcl: {(corner, check): slack}. Every corner and check must have one."""
    slacks = {}
    key = None
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        m = re.match(r"^== corner (\S+) (\S+)$", s)
        if m:
            key = (m.group(1), m.group(2))
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise ReportError(f"{name}:{n}: unknown corner or check: {s!r}")
            if key in slacks:
                raise ReportError(f"{name}:{n}: {key} reported twice")
            slacks[key] = None
            continue
        if s == "No paths found.":
            raise ReportError(f"{name}:{n}: no constrained path at {key}: the slack is infinite")
        m = END_ROW.match(s)
        if m:
            if key is None:
                raise ReportError(f"{name}:{n}: a path before any corner heading")
            value = m.group(5)
            if "INF" in value:
                raise ReportError(f"{name}:{n}: infinite slack at {key}")
            value = float(value)
            if not math.isfinite(value):
                raise ReportError(f"{name}:{n}: slack {value} at {key}")
            if slacks[key] is not None:
                value = min(value, slacks[key])
            slacks[key] = value
            continue
        if any(p.match(s) for p in KNOWN):
            continue
        raise ReportError(f"{name}:{n}: unread line: {line!r}")
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if slacks.get((c, k)) is None]
    if missing:
        raise ReportError(f"{name}: no slack for {', '.join(missing)}")
    return slacks


def sdc_derates(text, name="6_final.sdc"):
    """The timing derates in the flow's final SDC, as write_sdc gives them: {'early': x, 'late': y}."""
    found = {}
    for m in re.finditer(r"^set_timing_derate\s+-(early|late)\s+([0-9.]+)\s*$", text, re.M):
        found[m.group(1)] = float(m.group(2))
    return found


def cells(text, name):
    """Logic instances of a flat gate-level Verilog netlist: Counter of cell names, layout-only
    cells left out."""
    found = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", text, re.M)
    if not found:
        raise ReportError(f"{name}: no sky130_fd_sc_hd cell instances")
    return Counter(c for c in found if not PHYSICAL.match(c))


def figures(netlist, reports, results, logs):
    """All figures and their parts; raises ReportError on anything missing or unread."""
    reports, results, logs = Path(reports), Path(results), Path(logs)
    drc_rpt = route_drc_count(read(reports / "5_route_drc.rpt"))
    drt_log, ant_nets, ant_pins = route_log_counts(read(logs / "5_2_route.log"))
    if drt_log != drc_rpt:
        raise ReportError(f"5_route_drc.rpt holds {drc_rpt} markers, the route log says {drt_log}")
    klayout = klayout_drc_count(read(reports / "6_drc.lyrdb"))
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    derates = sdc_derates(read(results / "6_final.sdc"))
    if derates != DERATE:
        raise ReportError(f"6_final.sdc: derates {derates}, not {DERATE}")
    simulated = cells(read(netlist), str(netlist))
    routed = cells(read(results / "6_final.v"), "6_final.v")
    if routed != simulated:
        diff = (routed - simulated) + Counter({f"-{k}": v for k, v in (simulated - routed).items()})
        raise ReportError(f"the routed netlist is not the simulated one: {dict(diff)}")
    return {
        "route_drc": drc_rpt, "antenna_nets": ant_nets, "antenna_pins": ant_pins,
        "klayout_drc": klayout, "cells": sum(routed.values()), "slacks": slacks,
        "violations": drc_rpt + ant_nets + ant_pins + klayout,
        "slack_slow_ns": min(slacks[("slow", k)] for k in CHECKS),
        "slack_fast_ns": min(slacks[("fast", k)] for k in CHECKS),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", required=True, help="the simulated gate netlist")
    ap.add_argument("--reports", required=True, help="the flow's REPORTS_DIR")
    ap.add_argument("--results", required=True, help="the flow's RESULTS_DIR")
    ap.add_argument("--logs", required=True, help="the flow's LOG_DIR")
    a = ap.parse_args(argv)
    try:
        f = figures(a.netlist, a.reports, a.results, a.logs)
    except ReportError as e:
        print(f"flow_report: error: {e}", file=sys.stderr)
        return 1
    s = f["slacks"]
    print(f"logic_flow: routed {f['cells']} logic cells, the same as {a.netlist}; "
          f"route DRC {f['route_drc']}, antenna nets {f['antenna_nets']} pins {f['antenna_pins']}, "
          f"KLayout DRC {f['klayout_drc']}")
    for c in CORNERS:
        print(f"logic_flow: {c}: setup slack {s[(c, 'setup')]:.4f} ns, hold slack {s[(c, 'hold')]:.4f} ns")
    print(f"violations = {f['violations']}")
    print(f"slack_slow_ns = {f['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {f['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
