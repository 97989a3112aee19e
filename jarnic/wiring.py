"""Wiring capacitance of chosen nets in an extracted netlist (doc/layout.md, Wiring)."""
import argparse
import sys
from pathlib import Path

from .errors import MeasurementError
from .fingers import _statements, number

_MIM = "sky130_fd_pr__cap_mim_m3_1"


def wiring(text, nets):
    """Each net's extracted capacitance to every other net, in farads.

    The coupling between the two plates of a MIM capacitor on the net is left out, because the kit's
    capacitor model already holds that fringe. Net names compare without case, as Magic writes them.
    """
    return {net: sum(parts.values()) for net, parts in breakdown(text, nets).items()}


def breakdown(text, nets):
    """Each net's extracted capacitance split by the net on the other side, in farads."""
    wanted = {net.lower() for net in nets}
    plates = {net: set() for net in wanted}
    couplings = []
    for line in _statements(text):
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0][0] in "Cc" and len(tokens) >= 4:
            couplings.append((tokens[1].lower(), tokens[2].lower(), number(tokens[3])))
        elif tokens[0][0] in "Xx" and len(tokens) >= 4 and tokens[3] == _MIM:
            top, bottom = tokens[1].lower(), tokens[2].lower()
            for net, other in ((top, bottom), (bottom, top)):
                if net in wanted:
                    plates[net].add(other)
    parts = {net: {} for net in wanted}
    found = set()
    for a, b, value in couplings:
        for net, other in ((a, b), (b, a)):
            if net in wanted and net != other:
                found.add(net)
                if other not in plates[net]:
                    parts[net][other] = parts[net].get(other, 0.0) + value
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise MeasurementError(f"no capacitance on {', '.join(missing)}")
    return {net: parts[net.lower()] for net in nets}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--parts", type=int, default=0, metavar="N",
                        help="also print the N largest parts of each net, by the net on the other side")
    args = parser.parse_args(argv)
    try:
        split = breakdown(args.netlist.read_text(), args.nets)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for net, parts in split.items():
        line = f"{net} {sum(parts.values()) * 1e15:.0f} fF"
        largest = sorted(parts.items(), key=lambda item: -item[1])[:args.parts]
        if largest:
            line += ": " + ", ".join(f"{other} {value * 1e15:.1f}" for other, value in largest)
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
