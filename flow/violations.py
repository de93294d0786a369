#!/usr/bin/env python3
"""Detailed-routing and antenna violations of the routed block, from the route log and antenna report."""

import re
import sys
from pathlib import Path

ROUTE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations")
PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations")
REPORTED_NET = re.compile(r"^Net[: ]\s*(\S+)")


def last(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ValueError(f"no {what} in the route log")
    return int(found[-1])


def count(route_log, antenna_report):
    """Route violations, antenna net and pin violations and their sum; fails on a missing or odd report.

    The antenna figures are the last check's in the route log, which is the check that writes the
    report after the repair passes; the report must name as many nets as that check counts.
    """
    route_log, antenna_report = Path(route_log), Path(antenna_report)
    if not route_log.is_file():
        raise ValueError(f"missing route log {route_log}")
    if not antenna_report.is_file():
        raise ValueError(f"missing antenna report {antenna_report}")
    text = route_log.read_text(errors="replace")
    route = last(ROUTE, text, "detailed-routing violation count")
    nets = last(NETS, text, "antenna net violation count")
    pins = last(PINS, text, "antenna pin violation count")
    reported = {match.group(1) for line in antenna_report.read_text(errors="replace").splitlines()
                if (match := REPORTED_NET.match(line))}
    if len(reported) != nets:
        raise ValueError(f"the antenna report names {len(reported)} nets, the check counted {nets}")
    if pins < nets:
        raise ValueError(f"{pins} antenna pin violations on {nets} violating nets")
    return {"route_drc_violations": route, "antenna_net_violations": nets, "antenna_pin_violations": pins,
            "route_violations": route + nets + pins}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: violations.py ROUTE_LOG ANTENNA_REPORT")
    try:
        figures = count(*sys.argv[1:])
    except ValueError as error:
        raise SystemExit(f"flow: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
