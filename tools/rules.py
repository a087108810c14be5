#!/usr/bin/env python3
# Latch-up and wide-metal spacing check
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from collections import namedtuple

import klayout.db as db

KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                          "sg13g2.lyp")

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "cont": "Cont.drawing",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
    "ind": "IND.drawing",
}

# SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25 (space, width above, run above, in um)
SpacingRule = namedtuple("SpacingRule", "name layer space width run")
SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.22, 0.3, 1.0), SpacingRule("M1.f", "Metal1", 0.60, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [SpacingRule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                      SpacingRule(f"M{number}.f", f"Metal{number}", 0.60, 10.0, 10.0)]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# SG13G2 Layout Rules, section 7.2.2
LU_B_REACH = 20.0

# Size the ties with a circle, since the octagon of the kit's deck reaches 21.6 um at its corners. The 256 vertices lie
# on the radius, so a distance never reads low (at most 1.5 nm high at 20 um).
CIRCLE_VERTICES = 256
DISTANCE_STEP = 0.01

Violation = namedtuple("Violation", "rule layer x y value limit run")


class RuleError(Exception):
    pass


# Read the kit's layer table
def read_layer_table(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"layer table {path}: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name.strip()] = source.strip()
    table = {}
    for key, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleError(f"layer table {path}: no layer {name}")
        try:
            layer, datatype = (int(field) for field in sources[name].split("@")[0].split("/"))
        except ValueError:
            raise RuleError(f"layer table {path}: cannot read {name} = {sources[name]}") from None
        table[key] = (layer, datatype)
    return table


# Read one GDS
def read_layout(path, table):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None

    # Pick the top cell
    tops = list(layout.top_cells())
    stem = os.path.splitext(os.path.basename(path))[0]
    named = [cell for cell in tops if cell.name == stem]
    if len(tops) == 1:
        top = tops[0]
    elif len(named) == 1:
        top = named[0]
    else:
        raise RuleError(f"{path}: {len(tops)} top cells and none named {stem}")

    # Flatten each checked layer
    regions = {}
    for key, (layer, datatype) in table.items():
        index = layout.find_layer(layer, datatype)
        regions[key] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[key].merge()
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"{path}: top cell {top.name} has no shape on any checked layer")
    return top.name, layout.dbu, regions


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES)))
                       for k in range(CIRCLE_VERTICES)])


def uncovered(part, ties, radius):
    near = ties & db.Region(part.bbox().enlarged(radius, radius))
    return part - near.minkowski_sum(circle(radius))


# Measure the farthest N+ point
def farthest(part, ties, reach, dbu):
    if ties.is_empty():
        return math.inf, part.bbox().center()
    low, high = reach, 2 * reach
    while not uncovered(part, ties, high).is_empty():
        low, high = high, 2 * high
    step = max(1, round(DISTANCE_STEP / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(part, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high, uncovered(part, ties, low).bbox().center()


# Check rule LU.b
def check_latchup(regions, dbu):
    # Leave ThickGateOx out, as the kit's deck does, so that hv devices and their ties count like any other.
    wells = regions["nwell"] + regions["pwell_block"]
    nplus = (regions["activ"] - regions["psd"] - regions["nsd_block"]) - wells

    # Count a tie only where it holds a contact, although the kit's deck takes every p+ area in PWell.
    ties = ((regions["activ"] & regions["psd"]) - wells).interacting(regions["cont"])
    reach = round(LU_B_REACH / dbu)

    # Report every part of N+ beyond the reach, because the kit's deck passes a whole N+ shape once any of it is near
    # a tie.
    violations = []
    for polygon in uncovered(nplus, ties, reach).each():
        distance, place = farthest(db.Region(polygon), ties, reach, dbu)
        violations.append(Violation("LU.b", "Activ", place.x * dbu, place.y * dbu, distance * dbu, LU_B_REACH, None))
    return violations, nplus.count(), ties.count()


# Check spacing beside wide lines
def check_spacing(rule, regions, dbu):
    metal = regions[rule.layer]
    lines = metal - regions["ind"] if rule.layer == "TopMetal2" else metal
    half = round(rule.width / 2 / dbu)
    wide = lines.sized(-half).sized(half)

    # Add 1 nm to the run limit, as the kit's deck does, because the check keeps runs equal to its lower limit.
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Region.Euclidian, None,
                                   round((rule.run + 0.001) / dbu), None)

    violations = []
    for pair in pairs.each():
        center = pair.bbox().center()
        violations.append(Violation(rule.name, rule.layer, center.x * dbu, center.y * dbu, pair.distance() * dbu,
                                    rule.space, run_length(pair) * dbu))
    return violations, wide.count()


def run_length(pair):
    first, second = pair.first, pair.second
    direction = db.DVector(first.d()) * (1.0 / first.length())
    ends = sorted(direction.sprod(db.DVector(point - first.p1)) for point in (second.p1, second.p2))
    return max(0.0, min(first.length(), ends[1]) - max(0.0, ends[0]))


def worst(violations):
    if not violations:
        return None
    if violations[0].rule == "LU.b":
        return max(violations, key=lambda violation: violation.value)
    return min(violations, key=lambda violation: violation.value)


def describe(violation):
    place = f"{violation.rule:7s} {violation.layer:9s} at ({violation.x:.3f}, {violation.y:.3f}) um"
    if violation.rule == "LU.b":
        if math.isinf(violation.value):
            return f"{place}: N+ with no substrate tie in the cell"
        return f"{place}: N+ {violation.value:.2f} um from a substrate tie, max {violation.limit:.2f} um"
    return (f"{place}: space {violation.value:.3f} um over a run of {violation.run:.3f} um, "
            f"min {violation.limit:.2f} um")


# Check one GDS
def check_file(path, table):
    print(f"rules: {path}")
    top, dbu, regions = read_layout(path, table)
    print(f"rules:   top cell {top}, dbu {dbu} um")
    found = []

    violations, nplus, ties = check_latchup(regions, dbu)
    print(f"rules:   LU.b    {nplus} N+ areas in PWell, {ties} substrate ties, {len(violations)} violations")
    found += violations

    for rule in SPACING_RULES:
        violations, wide = check_spacing(rule, regions, dbu)
        print(f"rules:   {rule.name:7s} {rule.layer} wider than {rule.width} um: {wide} wide parts, "
              f"{len(violations)} violations")
        found += violations

    for rule in ["LU.b"] + [rule.name for rule in SPACING_RULES]:
        violations = [violation for violation in found if violation.rule == rule]
        for violation in violations:
            print(f"rules:     {describe(violation)}")
        if len(violations) > 1:
            print(f"rules:     worst {describe(worst(violations))}")
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="rules.py", description="Check LU.b and the wide-metal spacing rules.")
    parser.add_argument("gds", nargs="+", help="GDS files, one top cell each")
    parser.add_argument("--layers", default=KIT_LAYERS, help="KLayout layer properties of the kit")
    args = parser.parse_args(argv[1:])

    try:
        table = read_layer_table(args.layers)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    print(f"rules: layer table {args.layers}")

    failed, total = [], 0
    for path in args.gds:
        try:
            total += len(check_file(path, table))
        except RuleError as error:
            print(f"rules: error: {error}", file=sys.stderr)
            failed.append(path)

    if failed:
        print(f"rules: FAIL, {len(failed)} of {len(args.gds)} files not checked, {total} violations in the others")
        return 2
    if total:
        print(f"rules: FAIL, {total} violations in {len(args.gds)} files")
        return 1
    print(f"rules: PASS, {len(args.gds)} files, no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
