"""Reads an ngspice log and fails when an operating point was found by a transient run."""
import argparse
import re
import sys

from . import input_path
from .errors import MeasurementError

_TRANSIENT_OP = re.compile(r"transient op|optran", re.IGNORECASE)
_ANALYSIS = re.compile(r"Doing analysis at TEMP", re.IGNORECASE)


def check(path):
    """The number of operating-point runs in the log; raises if any of them was a transient one."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the log ({error.strerror})") from None
    runs = len(_ANALYSIS.findall(text))
    if runs == 0:
        raise MeasurementError(f"{path}: no analysis in the log, so no operating point to judge")
    found = [line.strip() for line in text.splitlines() if _TRANSIENT_OP.search(line)]
    if found:
        raise MeasurementError(f"{path}: the operating point came from a transient run ({found[0][:80]})")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jarnic.oplog", description=__doc__)
    parser.add_argument("log")
    arguments = parser.parse_args(argv)
    try:
        runs = check(input_path(arguments.log))
    except MeasurementError as error:
        print(f"jarnic.oplog: error: {error}", file=sys.stderr)
        return 1
    print(f"analyses = {runs}")
    print("transient_op = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
