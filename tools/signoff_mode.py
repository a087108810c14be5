#!/usr/bin/env python3
# Sign-off mode from the pending list
import sys


class PendingError(Exception):
    pass


# Read the keys of the pending list, binding ones apart
def read_pending(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise PendingError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise PendingError(f"{path}: a folder, not a pending list") from None
    except UnicodeDecodeError:
        raise PendingError(f"{path}: not a text file") from None

    binding, own = [], []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key = text.split()[0]
        if ":" not in key:
            own.append(key)
            continue

        # Stop on an empty NAME, CHECK or ITEM, because such a key is mistyped and names no signoff item
        if not all(key.split(":")):
            raise PendingError(f"{path}, line {number}: cannot read the key '{key}'")
        binding.append(key)
    return binding, own


# Pick the release run when no row binds signoff
def choose(path):
    binding, own = read_pending(path)
    if binding:
        rows = "row" if len(binding) == 1 else "rows"
        return "ordinary", f"{path} holds {len(binding)} binding {rows} ({', '.join(binding)}), so no release run is possible"
    rows = "row" if len(own) == 1 else "rows"
    return "release", f"{path} holds no binding row and {len(own)} {rows} of the project's own"


def main(argv):
    if len(argv) != 2:
        print("usage: signoff_mode.py PENDING", file=sys.stderr)
        return 2
    print(f"signoff_mode: reading {argv[1]}", file=sys.stderr)
    mode, reason = choose(argv[1])
    print(f"signoff_mode: {reason}", file=sys.stderr)
    print(mode)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except PendingError as error:
        print(f"signoff_mode: error: {error}", file=sys.stderr)
        sys.exit(2)
