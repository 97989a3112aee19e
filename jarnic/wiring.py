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
    totals = {net: 0.0 for net in wanted}
    found = set()
    for a, b, value in couplings:
        for net, other in ((a, b), (b, a)):
            if net in wanted and net != other:
                found.add(net)
                if other not in plates[net]:
                    totals[net] += value
    missing = [net for net in nets if net.lower() not in found]
    if missing:
        raise MeasurementError(f"no capacitance on {', '.join(missing)}")
    return {net: totals[net.lower()] for net in nets}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    try:
        totals = wiring(args.netlist.read_text(), args.nets)
    except (OSError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for net, value in totals.items():
        print(f"{net} {value * 1e15:.0f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
