#!/usr/bin/env python3
# Parallel finger merge of an extracted cell
import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def device(words):
    if len(words) < 6:
        raise MergeError(f"short device line: {' '.join(words)}")
    nets, model, values = words[1:5], words[5], {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"parameter without a value: {word}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"{words[0]}: no {key}")
    return nets, model, values


# Merge MOS fingers that share every net, length and setting; drop fully shorted dummies
def merge(lines):
    out, groups, order, kept, dropped = [], {}, [], 0, 0
    subcircuit = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuit = words[1]
        if not words or subcircuit is None or words[0][0] not in "xX" or words[5:6] == [] or words[5] not in MOS:
            if words and words[0].lower() == ".ends":
                out.extend(write(groups, order))
                groups, order = {}, []
            out.append(line.rstrip("\n"))
            continue
        (drain, gate, source, bulk), model, values = device(words)
        if drain == gate == source:
            dropped += 1
            continue
        ends = tuple(sorted((drain, source)))
        others = tuple(sorted((key, value) for key, value in values.items()
                              if key not in ("w", "l", "ng", "ad", "as", "pd", "ps")))
        key = (model, ends, gate, bulk, values["l"], others)
        if key not in groups:
            groups[key] = {"name": words[0], "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            order.append(key)
        group = groups[key]
        group["w"] += number(values["w"])
        group["ng"] += int(number(values.get("ng", "1")))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + number(values.get(area, "0"))
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(values.get(perimeter, "0"))
        kept += 1
    if subcircuit is None:
        raise MergeError("no .subckt in the netlist")
    if groups:
        raise MergeError("missing .ends")
    return out, kept, dropped


def write(groups, order):
    lines = []
    for key in order:
        model, (drain, source), gate, bulk, length, others = key
        group = groups[key]
        words = [group["name"], drain, gate, source, bulk, model,
                 f"ad={group['area'][drain]:.6g}", f"pd={group['perimeter'][drain]:.6g}",
                 f"as={group['area'][source]:.6g}", f"ps={group['perimeter'][source]:.6g}",
                 f"w={group['w']:.6g}", f"l={length}", f"ng={group['ng']}"]
        words += [f"{name}={value}" for name, value in others]
        lines.append(" ".join(words))
    return lines


def main(argv):
    if len(argv) != 3:
        raise MergeError("usage: merge.py EXTRACTED MERGED")
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MergeError(str(error)) from None
    out, kept, dropped = merge(lines)
    devices = sum(1 for line in out if line[:1] in "xX" and any(model in line for model in MOS))
    with open(argv[2], "w") as handle:
        handle.write(f"* written by layout/merge.py from {argv[1]}\n")
        handle.write("\n".join(out) + "\n")
    print(f"merge: {argv[1]}: {kept} fingers into {devices} devices, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MergeError as error:
        print(f"merge: error: {error}", file=sys.stderr)
        sys.exit(1)
