#!/usr/bin/env python3
# Simulation cost of a sign-off run
import os
import re
import sys

LINE = re.compile(r"^Total analysis time \(seconds\) = (.*)$")


class CostError(Exception):
    pass


# Read the analysis time that rusage printed at the end of one ngspice log
def analysis_seconds(path):
    with open(path, errors="replace") as handle:
        values = [LINE.match(line.strip()) for line in handle]
    values = [match.group(1) for match in values if match]
    if not values:
        return None
    try:
        seconds = float(values[-1])
    except ValueError:
        raise CostError(f"{path}: unreadable analysis time '{values[-1]}'") from None
    if not seconds >= 0:
        raise CostError(f"{path}: analysis time {seconds} is not a time")
    return seconds


# Sum every ngspice log under the folders, grouped by bench
def collect(folders):
    totals, missing, count = {}, [], 0
    for folder in folders:
        if not os.path.isdir(folder):
            raise CostError(f"{folder}: no such folder")
        for root, _, files in os.walk(folder):
            for name in files:
                if name != "run.log" and not name.endswith(".run.log"):
                    continue
                path = os.path.join(root, name)
                seconds = analysis_seconds(path)
                if seconds is None:
                    missing.append(path)
                    continue
                bench = os.path.basename(os.path.dirname(os.path.dirname(path)))
                totals[bench] = totals.get(bench, 0.0) + seconds
                count += 1
    if count == 0:
        raise CostError("no ngspice log with an analysis time was found")
    return totals, missing, count


def main(argv):
    totals, missing, count = collect(argv[1:])
    for bench, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{bench:24s} {seconds:9.0f} s")
    for path in missing:
        print(f"not counted, no analysis time (a failed run): {path}")
    print(f"simulation cost: {sum(totals.values()):.0f} core-seconds in {count} ngspice runs")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CostError as error:
        print(f"sim_cost: error: {error}", file=sys.stderr)
        sys.exit(2)
