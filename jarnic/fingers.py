"""Merges the parallel fingers of an extracted netlist, so that the whole IP simulates in minutes."""
import argparse
import re
import sys
from pathlib import Path

from .errors import MeasurementError

_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
_JUNCTION = ("ad", "as", "pd", "ps")


def number(text):
    """A SPICE number with an optional scale suffix (1.5k, 2e-15, 3meg)."""
    found = _NUMBER.match(text)
    if not found:
        raise MeasurementError(f"'{text}' is not a number")
    value = float(found.group(1))
    return value * _SCALE[found.group(2).lower()] if found.group(2) else value


def _statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _mos(line):
    tokens = line.split()
    if len(tokens) < 6 or not _MOS.match(tokens[5]):
        return None
    params = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise MeasurementError(f"'{token}' in '{line[:60]}' is not a key=value pair")
        params[key.lower()] = value
    for key in ("w", "l", *_JUNCTION):
        if key not in params:
            raise MeasurementError(f"'{line[:60]}' has no {key}")
    if "m" in params or "mult" in params:
        raise MeasurementError(f"'{line[:60]}' is already a multiple")
    return dict(name=tokens[0], drain=tokens[1], gate=tokens[2], source=tokens[3], body=tokens[4],
                model=tokens[5], params=params)


def merge(text):
    """The netlist with every set of equal MOS fingers on the same nets as one instance of m fingers.

    Fingers are equal when model, gate, body, W, L and every other parameter but the junction areas and
    perimeters agree, and their drain and source join the same two nets in either order. A finger drawn
    the other way round gives its source junction to the drain side. The merged instance carries the mean
    junction of its fingers, and mult as well as m, so that the kit's mismatch sees the whole area.
    """
    statements = _statements(text)
    if not any(line.lower().startswith(".subckt") for line in statements):
        raise MeasurementError("the netlist has no .subckt")
    if not any(line.lower().startswith(".ends") for line in statements):
        raise MeasurementError("the netlist has no .ends")

    groups = {}
    order = []
    for line in statements:
        device = _mos(line) if line[:1] in "Xx" else None
        if device is None:
            order.append(line)
            continue
        shape = tuple(sorted((key, value) for key, value in device["params"].items() if key not in _JUNCTION))
        key = (device["model"], device["gate"], device["body"], frozenset((device["drain"], device["source"])), shape)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        fingers = groups[item]
        first = fingers[0]
        totals = dict.fromkeys(_JUNCTION, 0.0)
        for finger in fingers:
            same_way = finger["drain"] == first["drain"]
            junction = {key: number(finger["params"][key]) for key in _JUNCTION}
            totals["ad"] += junction["ad" if same_way else "as"]
            totals["as"] += junction["as" if same_way else "ad"]
            totals["pd"] += junction["pd" if same_way else "ps"]
            totals["ps"] += junction["ps" if same_way else "pd"]
        count = len(fingers)
        shape = " ".join(f"{key}={value}" for key, value in first["params"].items() if key not in _JUNCTION)
        junction = " ".join(f"{key}={totals[key] / count:.6g}" for key in _JUNCTION)
        out.append(f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['body']} "
                   f"{first['model']} {shape} {junction} mult={count} m={count}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jarnic.fingers", description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args(argv)
    source = Path(arguments.extracted)
    try:
        text = source.read_text()
        merged = merge(text)
    except OSError as error:
        print(f"jarnic.fingers: error: {source}: {error.strerror}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"jarnic.fingers: error: {source}: {error}", file=sys.stderr)
        return 1
    header = f"* generated by python3 -m jarnic.fingers from {source.name}: parallel fingers merged\n"
    Path(arguments.merged).write_text(header + merged)
    before = sum(1 for line in _statements(text) if line[:1] in "Xx")
    after = sum(1 for line in merged.splitlines() if line[:1] in "Xx")
    print(f"{source.name}: {before} instances, {after} after merging")
    return 0


if __name__ == "__main__":
    sys.exit(main())
