# Phase-line coupling table
import re
import sys

PHASES = ("d1b", "d2b")
NETS = ("out1", "dio", "c1", "c2", "e1", "e2", "m1", "m2", "ga1", "ga2", "gb1", "gb2")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise NetlistError(f"cannot read the value {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


def couplings(path):
    """Capacitance in farads between each two nets of the subcircuits, summed over their capacitors."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    nets, found, inside = set(), {}, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            nets.update(words[2:])
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: a capacitor needs two nets and a value")
            try:
                capacitance = value(words[3])
            except NetlistError as error:
                raise NetlistError(f"{path}:{number}: {error}")
            pair = frozenset(words[1:3])
            found[pair] = found.get(pair, 0.0) + capacitance
            nets.update(words[1:3])
        elif inside and head.startswith(("x", "m")):
            nets.update(word for word in words[1:] if "=" not in word)
    absent = [net for net in PHASES + NETS if net not in nets]
    if absent:
        raise NetlistError(f"{path} has no net {', '.join(absent)}")
    return found


def table(found):
    """Rows of (net, coupling to each phase line in fF, first minus second)."""
    rows = []
    for net in NETS:
        first, second = (found.get(frozenset((phase, net)), 0.0) * 1e15 for phase in PHASES)
        rows.append((net, first, second, first - second))
    return rows


def largest_difference(rows):
    return max(rows, key=lambda row: abs(row[3]))


def main(path):
    print(f"coupling: reading {path}")
    try:
        rows = table(couplings(path))
    except NetlistError as error:
        print(f"coupling: error: {error}")
        return 1
    print(f"{'net':<6}{PHASES[0] + ' fF':>10}{PHASES[1] + ' fF':>10}{'difference':>12}")
    for net, first, second, difference in rows:
        print(f"{net:<6}{first:>10.4f}{second:>10.4f}{difference:>12.4f}")
    net, _, _, difference = largest_difference(rows)
    print(f"coupling: largest difference {difference:+.4f} fF, at {net}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/dda_in.spice"))
