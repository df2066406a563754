#!/usr/bin/env python3
import argparse
import math
import re
import sys


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise ReportError(f"{what}: {word!r} is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{what}: {word!r} is not a finite number")
    return value


# TIMING
def sta_slacks(text, name="report"):
    """Return (setup, hold) worst slacks of one corner's OpenSTA report."""
    unloaded = int(one_match(r"^unloaded drivers (\d+)$", text, f"{name}: unloaded drivers"))
    unannotated = int(one_match(r"^Found (\d+) unannotated drivers\.$", text, f"{name}: annotation"))
    partial = int(one_match(r"^Found (\d+) partially unannotated drivers\.$", text, f"{name}: annotation"))
    if unannotated != unloaded or partial:
        raise ReportError(
            f"{name}: {unannotated} drivers and {partial} partly without parasitics, "
            f"{unloaded} of them without loads")
    setup = number(one_match(r"^worst slack max (\S+)$", text, f"{name}: setup slack"), f"{name}: setup slack")
    hold = number(one_match(r"^worst slack min (\S+)$", text, f"{name}: hold slack"), f"{name}: hold slack")
    return setup, hold


def worst_slacks(reports):
    """Worst setup and hold slack over (name, text) reports, one per corner."""
    if not reports:
        raise ReportError("no timing report")
    slacks = [sta_slacks(text, name) for name, text in reports]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


# VIOLATIONS
def drc_count(report, log):
    """Violations of the last detailed routing; its report must agree with its log."""
    entries = len(re.findall(r"^violation type:", report, re.MULTILINE))
    logged = re.findall(r"Number of violations = (\d+)\.", log)
    if not logged:
        raise ReportError("route log: no violation count from detailed routing")
    if int(logged[-1]) != entries:
        raise ReportError(f"route log counts {logged[-1]} violations, the DRC report {entries}")
    return entries


def antenna_count(log):
    """Nets that break an antenna rule in the check after the last detailed routing."""
    routed = [match.end() for match in re.finditer(r"Number of violations = \d+\.", log)]
    checks = [(match.start(), int(match.group(1)))
              for match in re.finditer(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)]
    if not routed or not checks or checks[-1][0] < routed[-1]:
        raise ReportError("route log: no antenna check after detailed routing")
    return checks[-1][1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the routed control logic.")
    parser.add_argument("--sta", nargs="+", required=True, help="OpenSTA report of each corner")
    parser.add_argument("--drc", required=True, help="detailed routing's DRC report")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    args = parser.parse_args(argv)
    try:
        setup, hold = worst_slacks([(path, read(path)) for path in args.sta])
        log = read(args.route_log)
        violations = drc_count(read(args.drc), log) + antenna_count(log)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
