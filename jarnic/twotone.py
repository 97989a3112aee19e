"""Input third-order intercept from two-tone transient records at two levels."""

from __future__ import annotations

import argparse
import math
import os
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from jarnic import figure_lines, input_path
from jarnic.errors import MeasurementError
from jarnic.raw import find_plot, read_raw
from jarnic.tone import checked_record

# Extrapolation to the intercept holds only where the IM3 grows at 3 dB per dB
SLOPE_NOMINAL = 3.0
SLOPE_TOLERANCE = 0.3

# Checks that the records hold the tones they are said to hold
TONE_BALANCE_DB = 1.0
INPUT_IM3_MARGIN_DB = 20.0
LEVEL_STEP_TOLERANCE_DB = 0.5

MIN_RECORD_POINTS_PER_CYCLE = 8


def beat_period(first: float, second: float) -> float:
    """The period of the tone pair, checked so that both tones fall on its bins."""
    if not 0 < first < second:
        raise MeasurementError(f"tones must satisfy 0 < f1 < f2, not {first:g} and {second:g} Hz")
    period = 1.0 / (second - first)
    for frequency in (first, second):
        harmonic = frequency * period
        if abs(harmonic - round(harmonic)) > 1e-6:
            raise MeasurementError(
                f"{frequency:g} Hz is not a whole multiple of the {second - first:g} Hz spacing"
            )
    return period


def spectrum(time, signal, period: float, points: int, highest: float) -> np.ndarray:
    """Complex peak amplitudes of the last whole period of a record, bin k at k / period.

    The record is resampled uniformly over exactly one period, so every tone
    falls on a bin, and no window is applied.
    """
    time, signal = checked_record(time, signal, 4)

    end = time[-1]
    start = end - period
    if start < time[0] - 1e-9 * period:
        raise MeasurementError(
            f"record spans {(end - time[0]) * 1e9:.3f} ns, shorter than the beat period of"
            f" {period * 1e9:.3f} ns"
        )

    # Two points ahead of the window keep the spline free there
    first = max(int(np.searchsorted(time, start)) - 2, 0)
    window_time = time[first:]
    density = (window_time.size - 1) / ((window_time[-1] - window_time[0]) * highest)
    if density < MIN_RECORD_POINTS_PER_CYCLE:
        raise MeasurementError(
            f"record holds {density:.1f} points a cycle of {highest:g} Hz,"
            f" fewer than {MIN_RECORD_POINTS_PER_CYCLE}"
        )
    if points / period < 4 * highest:
        raise MeasurementError(f"{points} points a beat period alias {highest:g} Hz")

    grid = start + np.arange(points) * (period / points)
    samples = CubicSpline(window_time, signal[first:])(grid)
    values = 2.0 * np.fft.rfft(samples) / points
    values[0] /= 2
    return values


def _bin(frequency: float, period: float) -> int:
    return int(round(frequency * period))


def _db(value: float) -> float:
    return 20 * math.log10(value)


def _levels(path, input_name, output_name, first, second, period, points) -> dict[str, float]:
    """Tone and IM3 amplitudes at the input and output of one record, in volts."""
    lower = 2 * first - second
    upper = 2 * second - first
    if lower <= 0:
        raise MeasurementError(f"the lower IM3 product of {first:g} and {second:g} Hz is not positive")

    plot = find_plot(read_raw(path), [input_name, output_name], scale="time")
    try:
        source = np.abs(spectrum(plot.scale, plot.vector(input_name), period, points, upper))
        result = np.abs(spectrum(plot.scale, plot.vector(output_name), period, points, upper))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error

    tones = [_bin(first, period), _bin(second, period)]
    products = [_bin(lower, period), _bin(upper, period)]

    # The input must carry two equal tones at f1 and f2 and nothing much at the products
    for name, spectra in ((input_name, source), (output_name, result)):
        if min(spectra[tones]) == 0:
            raise MeasurementError(f"{path}: {name} holds no tone at {first:g} or {second:g} Hz")
    balance = abs(_db(source[tones[0]]) - _db(source[tones[1]]))
    if balance > TONE_BALANCE_DB:
        raise MeasurementError(
            f"{path}: the tones at {first:g} and {second:g} Hz on {input_name} differ by {balance:.2f} dB,"
            f" more than {TONE_BALANCE_DB:g} dB"
        )
    input_margin = _db(min(source[tones])) - _db(max(max(source[products]), 1e-300))
    if input_margin < INPUT_IM3_MARGIN_DB:
        raise MeasurementError(
            f"{path}: {input_name} holds {lower:g} or {upper:g} Hz only {input_margin:.1f} dB under its tones,"
            " so the record does not hold the two tones asked for"
        )

    # The two tones must be the strongest lines at the output
    strongest = set(np.argsort(result[1:])[-2:] + 1)
    if strongest != set(tones):
        found = ", ".join(f"{index / period:g}" for index in sorted(strongest))
        raise MeasurementError(
            f"{path}: the strongest lines on {output_name} are at {found} Hz, not at the tones"
        )
    if min(result[products]) == 0:
        raise MeasurementError(f"{path}: {output_name} holds no IM3 at {lower:g} or {upper:g} Hz")

    return {
        "input_first": source[tones[0]],
        "input_second": source[tones[1]],
        "output_first": result[tones[0]],
        "output_second": result[tones[1]],
        "im3_lower": result[products[0]],
        "im3_upper": result[products[1]],
    }


def _tone_db(levels: dict[str, float], side: str) -> float:
    # geometric mean of the two tones
    return (_db(levels[f"{side}_first"]) + _db(levels[f"{side}_second"])) / 2


def _im3_db(levels: dict[str, float]) -> float:
    return (_db(levels["im3_lower"]) + _db(levels["im3_upper"])) / 2


def measure(
    low_path: str | os.PathLike,
    high_path: str | os.PathLike,
    low_dbm: float,
    high_dbm: float,
    first: float,
    second: float,
    input_name: str,
    output_name: str,
    points: int = 4096,
) -> dict[str, float]:
    """IIP3 in dBm of available power per tone, IM3 slope, gain and IM3 level.

    iip3_dbm is taken at the higher level, where the IM3 stands furthest above
    the simulator's numerical noise; the lower level gives the slope and its own
    iip3_low_dbm. gain_db is RFOUT over RFIN (the output over the input vector)
    at the higher level, and im3_dbc is the IM3 under the tones at the output
    at the higher level. Tones and products are geometric means of their pair.
    """
    if not high_dbm > low_dbm:
        raise MeasurementError(f"the higher level ({high_dbm:g} dBm) must exceed the lower ({low_dbm:g} dBm)")
    period = beat_period(first, second)
    low = _levels(low_path, input_name, output_name, first, second, period, points)
    high = _levels(high_path, input_name, output_name, first, second, period, points)
    step = high_dbm - low_dbm

    measured_step = _tone_db(high, "input") - _tone_db(low, "input")
    if abs(measured_step - step) > LEVEL_STEP_TOLERANCE_DB:
        raise MeasurementError(
            f"{input_name} rises by {measured_step:.2f} dB from {low_path} to {high_path}, not by the"
            f" {step:g} dB between {low_dbm:g} and {high_dbm:g} dBm, so the records are swapped or mislabelled"
        )

    slopes = [
        (_db(high[key]) - _db(low[key])) / step for key in ("im3_lower", "im3_upper")
    ]
    worst = max(slopes, key=lambda slope: abs(slope - SLOPE_NOMINAL))
    if abs(worst - SLOPE_NOMINAL) > SLOPE_TOLERANCE:
        raise MeasurementError(
            f"the IM3 at {output_name} grows by {slopes[0]:.2f} and {slopes[1]:.2f} dB per dB"
            f" between {low_dbm:g} and {high_dbm:g} dBm, outside {SLOPE_NOMINAL:g} +/- {SLOPE_TOLERANCE:g},"
            " so the intercept cannot be extrapolated"
        )

    low_dbc = _im3_db(low) - _tone_db(low, "output")
    high_dbc = _im3_db(high) - _tone_db(high, "output")
    return {
        "iip3_dbm": high_dbm - high_dbc / 2,
        "iip3_low_dbm": low_dbm - low_dbc / 2,
        "im3_slope": worst,
        "gain_db": _tone_db(high, "output") - _tone_db(high, "input"),
        "im3_dbc": high_dbc,
    }


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m jarnic.twotone",
        description="Print the input intercept of two-tone records at two levels.",
    )
    parser.add_argument("low", help="raw file at the lower level, relative names are read in $SIGNOFF_DIR")
    parser.add_argument("high", help="raw file at the higher level")
    parser.add_argument("--pin", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"),
                        help="available power per tone of each file in dBm")
    parser.add_argument("--f1", type=float, required=True, help="lower tone in Hz")
    parser.add_argument("--f2", type=float, required=True, help="upper tone in Hz")
    parser.add_argument("--input", required=True, help="input vector, for example 'v(rfin)'")
    parser.add_argument("--output", required=True, help="output vector, for example 'v(rfout)'")
    parser.add_argument("--points", type=int, default=4096, help="uniform samples over the beat period")
    args = parser.parse_args(argv)

    try:
        figures = measure(
            input_path(args.low),
            input_path(args.high),
            args.pin[0],
            args.pin[1],
            args.f1,
            args.f2,
            args.input,
            args.output,
            args.points,
        )
    except MeasurementError as error:
        print(f"jarnic.twotone: error: {error}", file=sys.stderr)
        return 1
    print(figure_lines(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
