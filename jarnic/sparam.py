"""Rollett K and |Delta| over a band from a two-port Touchstone file."""

from __future__ import annotations

import argparse
import math
import os
import sys

from jarnic import figure_lines, input_path
from jarnic.errors import MeasurementError
from jarnic.stability import delta_max, k_min, rollett
from jarnic.touchstone import read_two_port


def measure(path: str | os.PathLike, fmin: float, fmax: float) -> dict[str, float]:
    """Least K and greatest |Delta| in [fmin, fmax], with their frequencies."""
    network = read_two_port(path)
    k, delta = rollett(network.s)
    k_value, k_frequency = k_min(network.f, k, fmin, fmax)
    delta_value, delta_frequency = delta_max(network.f, delta, fmin, fmax)

    # K is infinite only where S12 S21 vanishes, which no real amplifier does
    if not math.isfinite(k_value):
        raise MeasurementError(f"{path}: S12 S21 is zero in the band, so K is undefined")
    return {
        "k_min": k_value,
        "k_min_freq_hz": k_frequency,
        "delta_max": delta_value,
        "delta_max_freq_hz": delta_frequency,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m jarnic.sparam",
        description="Print the least Rollett K and greatest |Delta| of a two-port over a band.",
    )
    parser.add_argument("file", help="Touchstone .s2p file, relative names are read in $SIGNOFF_DIR")
    parser.add_argument("--fmin", type=float, required=True, help="band start in Hz")
    parser.add_argument("--fmax", type=float, required=True, help="band stop in Hz")
    args = parser.parse_args(argv)

    try:
        figures = measure(input_path(args.file), args.fmin, args.fmax)
    except MeasurementError as error:
        print(f"jarnic.sparam: error: {error}", file=sys.stderr)
        return 1
    print(figure_lines(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
