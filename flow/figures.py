"""Figures of a finished flow run of the sequencer."""
import argparse
import math
import re
import sys


def route_violations(report, log):
    """Count the router's final violations, and check the count against its log."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith("\t"):
            raise ValueError(f"unexpected line in the router's report: {line!r}")

    # An empty report also results from a run that stopped early, so the log must agree.
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not totals:
        raise ValueError("the router's log gives no violation count")
    if int(totals[-1]) != count:
        raise ValueError(f"the router's report lists {count} violations, its log {totals[-1]}")
    return count


def slacks(log):
    """Setup and hold slack, in ns, from one corner's timing log."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("setup", "hold"):
            if words[0] in found:
                raise ValueError(f"{words[0]} slack given twice")
            found[words[0]] = float(words[1])
            if not math.isfinite(found[words[0]]):
                raise ValueError(f"{words[0]} slack is {words[1]}")
    for check in ("setup", "hold"):
        if check not in found:
            raise ValueError(f"no {check} slack in the timing log")
    return found


def worst_slack(log):
    """The worse of setup and hold slack, in ns."""
    return min(slacks(log).values())


def read(path):
    with open(path) as handle:
        return handle.read()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the router's violation report")
    parser.add_argument("--route-log", required=True, help="the detailed routing log")
    parser.add_argument("--slow", required=True, help="timing log at the slow corner")
    parser.add_argument("--fast", required=True, help="timing log at the fast corner")
    args = parser.parse_args()

    try:
        violations = route_violations(read(args.drc), read(args.route_log))
        corners = {corner: read(getattr(args, corner)) for corner in ("slow", "fast")}
        found = {corner: slacks(log) for corner, log in corners.items()}
        worst = {corner: worst_slack(log) for corner, log in corners.items()}
    except (OSError, ValueError) as error:
        sys.exit(f"figures: {error}")

    for corner, checks in found.items():
        print(f"{corner}: setup slack {checks['setup']:.3f} ns, hold slack {checks['hold']:.3f} ns")
    print(f"route_violations = {violations}")
    for corner, slack in worst.items():
        print(f"slack_{corner}_ns = {slack:.4f}")


if __name__ == "__main__":
    main()
