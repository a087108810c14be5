#!/usr/bin/env python3
# Simulation cost of a sign-off run
# Each deck's analysis time is summed per bench beside the time points that the deck echoes, so that
# the cost of two runs can be compared on machines of different speed: the points follow the circuit
# and the decks, the seconds also follow the machine.
import os
import re
import sys

LINE = re.compile(r"^Total analysis time \(seconds\) = (.*)$")
# "points = N", "points_cm0 = N", "points_gain_cm0_pos = N", and the model edge deck's "edge run R: N points"
POINTS = re.compile(r"^points(?:_\w+)? = (.*)$")
EDGE_POINTS = re.compile(r"^edge run \S+: (.*) points$")
# ngspice goes on to rusage after a transient that stopped early, so such a run prints a time and points
ABORTED = re.compile(r"simulation\(s\) aborted|Timestep too small")


class CostError(Exception):
    pass


def read_lines(path):
    with open(path, errors="replace") as handle:
        return [line.strip() for line in handle]


# Read the analysis time that rusage printed at the end of one ngspice log
def analysis_seconds(path, lines=None):
    lines = read_lines(path) if lines is None else lines
    values = [match.group(1) for match in map(LINE.match, lines) if match]
    if not values:
        return None
    try:
        seconds = float(values[-1])
    except ValueError:
        raise CostError(f"{path}: unreadable analysis time '{values[-1]}'") from None
    if not seconds >= 0:
        raise CostError(f"{path}: analysis time {seconds} is not a time")
    return seconds


# Sum the time points that one ngspice log echoes, one line per transient run; None when it echoes none
def time_points(path, lines=None):
    lines = read_lines(path) if lines is None else lines
    values = [match.group(1) for line in lines for match in (POINTS.match(line), EDGE_POINTS.match(line)) if match]
    if not values:
        return None
    total = 0
    for value in values:
        try:
            points = float(value)
        except ValueError:
            raise CostError(f"{path}: unreadable time points '{value}'") from None
        if not (points >= 1 and points == int(points)):
            raise CostError(f"{path}: time points '{value}' is not a count")
        total += int(points)
    return total


# Sum every ngspice log under the folders, grouped by bench
# Returns a Cost: per bench its seconds, its runs, its points (over the runs that echo them) and its runs
# without a points line, and the logs without an analysis time (failed runs).
class Cost:
    def __init__(self):
        self.seconds, self.runs, self.points, self.pointless = {}, {}, {}, {}
        self.missing, self.aborted = [], []

    @property
    def count(self):
        return sum(self.runs.values())


def collect(folders):
    cost = Cost()
    for folder in folders:
        if not os.path.isdir(folder):
            raise CostError(f"{folder}: no such folder")
        for root, _, files in sorted(os.walk(folder)):
            for name in sorted(files):
                if name != "run.log" and not name.endswith(".run.log"):
                    continue
                path = os.path.join(root, name)
                lines = read_lines(path)
                seconds = analysis_seconds(path, lines)
                if seconds is None:
                    cost.missing.append(path)
                    continue
                bench = os.path.basename(os.path.dirname(os.path.dirname(path)))
                cost.seconds[bench] = cost.seconds.get(bench, 0.0) + seconds
                cost.runs[bench] = cost.runs.get(bench, 0) + 1
                cost.points.setdefault(bench, 0)
                if any(ABORTED.search(line) for line in lines):
                    cost.aborted.append(path)
                run_points = time_points(path, lines)
                if run_points is None:
                    cost.pointless.setdefault(bench, []).append(path)
                else:
                    cost.points[bench] += run_points
    if cost.count == 0:
        raise CostError("no ngspice log with an analysis time was found")
    return cost


# Points column of one bench: the sum, and plainly how many of its runs printed no points line
def points_text(cost, bench):
    runs, without = cost.runs[bench], len(cost.pointless.get(bench, []))
    if without == runs:
        return f"no points line in {'its one run' if runs == 1 else f'any of its {runs} runs'}"
    text = f"{cost.points[bench]:11,d} points"
    if without:
        text += f", {without} of its {runs} runs printed no points line and are not in the sum"
    return text


def main(argv):
    cost = collect(argv[1:])
    for bench, seconds in sorted(cost.seconds.items(), key=lambda item: -item[1]):
        print(f"{bench:24s} {seconds:9.0f} s {points_text(cost, bench)}")
    for path in cost.missing:
        print(f"not counted, no analysis time (a failed run): {path}")
    for path in cost.aborted:
        print(f"counted, but an analysis stopped early (timestep too small): {path}")
    counted = cost.count - sum(len(paths) for paths in cost.pointless.values())
    print(f"simulation cost: {sum(cost.seconds.values()):.0f} core-seconds in {cost.count} ngspice runs, "
          f"{sum(cost.points.values()):,d} time points in the {counted} runs that print them")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except CostError as error:
        print(f"sim_cost: error: {error}", file=sys.stderr)
        sys.exit(2)
