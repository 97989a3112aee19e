"""Gain of one tone between two vectors of a transient raw file."""

from __future__ import annotations

import argparse
import math
import os
import sys

from jarnic import figure_lines, input_path
from jarnic.errors import MeasurementError
from jarnic.raw import find_plot, read_raw
from jarnic.tone import phasor


def measure(
    path: str | os.PathLike,
    frequency: float,
    cycles: int,
    input_name: str,
    output_name: str,
) -> dict[str, float]:
    """Gain in dB and both amplitudes in mV over the last cycles of the record."""
    plot = find_plot(read_raw(path), [input_name, output_name], scale="time")
    time = plot.scale
    try:
        input_value = phasor(time, plot.vector(input_name), frequency, cycles)
        output_value = phasor(time, plot.vector(output_name), frequency, cycles)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if input_value == 0:
        raise MeasurementError(f"{path}: {input_name} holds no tone at {frequency:g} Hz")
    if output_value == 0:
        raise MeasurementError(f"{path}: {output_name} holds no tone at {frequency:g} Hz")

    input_mv = 1e3 * abs(input_value)
    output_mv = 1e3 * abs(output_value)
    return {
        "gain_db": 20 * math.log10(output_mv / input_mv),
        "vin_mv": input_mv,
        "vout_mv": output_mv,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m jarnic.chain",
        description="Print the gain of one tone from an input to an output vector of a raw file.",
    )
    parser.add_argument("file", help="ngspice raw file, relative names are read in $SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--cycles", type=int, required=True, help="cycles measured at the record's end")
    parser.add_argument("--input", required=True, help="input vector, for example 'v(rfin)'")
    parser.add_argument("--output", required=True, help="output vector, for example 'v(rfout)'")
    args = parser.parse_args(argv)

    try:
        figures = measure(input_path(args.file), args.freq, args.cycles, args.input, args.output)
    except MeasurementError as error:
        print(f"jarnic.chain: error: {error}", file=sys.stderr)
        return 1
    print(figure_lines(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
