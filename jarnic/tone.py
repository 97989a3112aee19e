"""Amplitude and phase of one tone in a transient record."""

from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import CubicSpline

from jarnic.errors import MeasurementError

# Below this many simulator points a cycle the interpolated sine itself is in error
MIN_RECORD_POINTS_PER_CYCLE = 8


def checked_record(time, signal, least: int) -> tuple[np.ndarray, np.ndarray]:
    """Time and signal as float arrays, refused unless they form a clean record of `least` points or more."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError(f"time {time.shape} and signal {signal.shape} do not match")
    if time.size < least:
        raise MeasurementError(f"record holds {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("record holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("record time is not strictly increasing")
    return time, signal


def phasor(
    time,
    signal,
    frequency: float,
    cycles: int,
    points_per_cycle: int = 64,
    kind: str = "cubic",
) -> complex:
    """Complex amplitude A exp(j phi) of the tone A cos(2 pi f t + phi) in a record.

    The window is the last whole number of cycles of the record. Its samples
    are interpolated onto a uniform grid and a single DFT bin is taken, so DC
    and harmonics fall out. The phase is referred to t = 0, not to the window.
    """
    time, signal = checked_record(time, signal, 2)
    if not frequency > 0:
        raise MeasurementError(f"frequency must be positive, not {frequency}")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of at least 1, not {cycles}")
    if kind not in ("cubic", "linear"):
        raise ValueError(f"kind must be 'cubic' or 'linear', not {kind!r}")
    cycles = int(cycles)

    period = 1.0 / frequency
    end = time[-1]
    start = end - cycles * period
    held = (end - time[0]) / period
    if start < time[0] - 1e-9 * period:
        raise MeasurementError(
            f"record spans {held:.2f} cycles of {frequency:g} Hz, fewer than the {cycles} asked"
        )

    # Keep two points ahead of the window so that the spline is not clamped there
    first = max(int(np.searchsorted(time, start)) - 2, 0)
    window_time = time[first:]
    window_signal = signal[first:]
    density = (window_time.size - 1) / ((window_time[-1] - window_time[0]) / period)
    if density < MIN_RECORD_POINTS_PER_CYCLE:
        raise MeasurementError(
            f"record holds {density:.1f} points a cycle of {frequency:g} Hz,"
            f" fewer than {MIN_RECORD_POINTS_PER_CYCLE}"
        )

    steps = np.arange(cycles * points_per_cycle)
    grid = start + steps * (period / points_per_cycle)
    if kind == "cubic":
        samples = CubicSpline(window_time, window_signal)(grid)
    else:
        samples = np.interp(grid, window_time, window_signal)

    # Phase of the first sample kept modulo one cycle to avoid losing digits
    offset = 2 * math.pi * math.fmod(frequency * start, 1.0)
    angle = offset + 2 * math.pi * (steps % points_per_cycle) / points_per_cycle
    return complex(2.0 / steps.size * np.sum(samples * np.exp(-1j * angle)))


def tone(
    time,
    signal,
    frequency: float,
    cycles: int,
    points_per_cycle: int = 64,
    kind: str = "cubic",
) -> tuple[float, float]:
    """Amplitude and phase in radians of A cos(2 pi f t + phi), as phasor() measures it."""
    value = phasor(time, signal, frequency, cycles, points_per_cycle, kind)
    return abs(value), math.atan2(value.imag, value.real)


def gain_db(
    time,
    output_signal,
    input_signal,
    frequency: float,
    cycles: int,
    points_per_cycle: int = 64,
    kind: str = "cubic",
) -> float:
    """Gain in dB from input_signal to output_signal at one frequency."""
    output_value = phasor(time, output_signal, frequency, cycles, points_per_cycle, kind)
    input_value = phasor(time, input_signal, frequency, cycles, points_per_cycle, kind)
    if input_value == 0:
        raise MeasurementError(f"input holds no tone at {frequency:g} Hz")
    return 20 * math.log10(abs(output_value) / abs(input_value))
