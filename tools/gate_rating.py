#!/usr/bin/env python3
# Gate-voltage rating check
import re
import sys

MOS = {"sg13_hv_nmos": ("nmos", 0.6e-6), "sg13_hv_pmos": ("pmos", 0.5e-6)}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


# Read subcircuits, joining continuation lines
def read_subcircuits(paths):
    lines = []
    for path in paths:
        try:
            with open(path) as handle:
                for raw in handle:
                    line = re.split(r";|\s\$", raw)[0].strip()
                    if line.startswith("+") and lines:
                        lines[-1] += " " + line[1:]
                    elif line and not line.startswith("*"):
                        lines.append(line)
        except OSError as error:
            raise NetlistError(str(error)) from None
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            current = {"ports": [w.lower() for w in words[2:] if "=" not in w], "items": []}
            cells[words[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            current["items"].append(words)
    if current is not None:
        raise NetlistError("missing .ends")
    return cells


# Flatten a cell into MOS devices with top-level net names
def flatten(cells, name, nets, prefix, devices):
    if name not in cells:
        raise NetlistError(f"unknown subcircuit {name}")
    cell = cells[name]
    if len(nets) != len(cell["ports"]):
        raise NetlistError(f"{prefix or name}: {len(nets)} nets for {len(cell['ports'])} ports")
    mapping = dict(zip(cell["ports"], nets))
    for words in cell["items"]:
        nodes = [w.lower() for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model = nodes[-1]
        local = [mapping.get(node, f"{prefix}{node}") for node in nodes[:-1]]
        path = f"{prefix}{words[0].lower()}"
        if model in MOS:
            if len(local) != 4 or "l" not in params:
                raise NetlistError(f"{path}: a MOS needs d g s b and l=")
            devices.append({"name": path, "kind": MOS[model][0], "limit": MOS[model][1],
                            "d": local[0], "g": local[1], "s": local[2], "l": number(params["l"])})
        elif model in cells:
            flatten(cells, model, local, f"{path}.", devices)
    return devices


# Nets that a PMOS channel path joins to a high net
def high_nets(devices, sources):
    high = set(sources)
    grown = True
    while grown:
        grown = False
        for device in devices:
            if device["kind"] != "pmos":
                continue
            for a, b in (("s", "d"), ("d", "s")):
                if device[a] in high and device[b] not in high:
                    high.add(device[b])
                    grown = True
    return high


def check(paths, top, ports, sources):
    cells = read_subcircuits(paths)
    devices = flatten(cells, top, ports, "", [])
    if not devices:
        raise NetlistError("no MOS device found")
    high = high_nets(devices, sources)
    short = [d for d in devices if d["g"] in high and d["l"] < d["limit"] - 1e-12]
    return devices, short


def main(argv):
    if len(argv) < 2:
        print("usage: gate_rating.py NETLIST ...", file=sys.stderr)
        return 2
    ports = ["vdd", "vss", "inp", "inn", "vref", "out", "ibias", "clk", "gsel"]
    try:
        devices, short = check(argv[1:], "csa", ports, {"vdd", "clk", "gsel"})
    except NetlistError as error:
        print(f"gate rating: error: {error}", file=sys.stderr)
        return 2
    print(f"gate rating: {len(devices)} MOS devices read")
    for device in short:
        print(f"  {device['name']}: {device['kind']} l={device['l'] * 1e6:.2f} um, gate {device['g']} can reach vdd")
    print(f"gate rating: {len(short)} below 0.6 um (nmos) or 0.5 um (pmos) with a gate that can reach vdd")
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
