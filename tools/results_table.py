#!/usr/bin/env python3
# Results table for the README
import csv
import re
import sys

BEGIN = "<!-- results: written by tools/results_table.py from spec/values.csv of a signoff run -->"
END = "<!-- results end -->"
CORNERS = ["tt", "slow", "fast"]


class TableError(Exception):
    pass


# Collect the worst value per row and corner
def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(str(error)) from None
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise TableError(f"{path}: not a values table")
    table = {}
    for row in rows:
        match = re.match(r"[a-z]+", row["where"])
        if not match:
            raise TableError(f"{path}: no corner in {row['where']!r}")
        corner = match.group(0)
        try:
            value = float(row["value"])
        except ValueError:
            raise TableError(f"{path}: value {row['value']!r} of {row['row']} is not a number") from None
        entry = table.setdefault(row["row"], {"unit": row["unit"], "netlist": row["netlist"], "corners": {}})
        entry["corners"].setdefault(corner, []).append(value)
    return table


def worst(values, low, high):
    if low is not None and high is not None:
        return max(values, key=abs)
    if high is not None:
        return max(values)
    return min(values)


def render(table, limits, run):
    lines = [BEGIN, "", f"Figures from {run}.", "",
             "| Row | Limit | tt | slow | fast | Unit |", "|---|---|---|---|---|---|"]
    for name, (low, high, unit, *rest) in limits.items():
        corners = rest[0] if rest and rest[0] else CORNERS
        entry = table.get(name)
        if low is not None and high is not None:
            limit = f"{low:g} to {high:g}"
        elif high is not None:
            limit = f"at most {high:g}"
        else:
            limit = f"at least {low:g}"
        cells = []
        for corner in CORNERS:
            values = entry["corners"].get(corner) if entry else None
            if corner not in corners:
                cells.append("not a row here")
            else:
                cells.append(f"{worst(values, low, high):.4g}" if values else "not run")
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + f" | {unit} |")
    lines += ["", END]
    return "\n".join(lines)


# Read the rows of the limits file and of the configurations that add their own
def read_limits(paths):
    import tomllib
    limits = {}
    for path in paths.split(","):
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        if not data.get("spec"):
            raise TableError(f"{path}: no [[spec]] rows")
        limits.update({spec["name"]: (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("corners"))
                       for spec in data["spec"]})
    return limits


def main(argv):
    if len(argv) != 5:
        print("usage: results_table.py VALUES_CSV LIMITS_TOML[,CONFIG_TOML] README 'RUN'", file=sys.stderr)
        return 2
    values, limits, readme, run = argv[1:]
    try:
        try:
            text = open(readme).read()
        except OSError as error:
            raise TableError(str(error)) from None
        if BEGIN not in text or END not in text:
            raise TableError(f"{readme}: results markers missing")
        table = render(read_values(values), read_limits(limits), run)
    except TableError as error:
        print(f"results table: error: {error}", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    with open(readme, "w") as handle:
        handle.write(head + table + tail)
    print(f"results table: wrote {len(table.splitlines())} lines into {readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
