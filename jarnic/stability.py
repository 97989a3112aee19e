"""Rollett stability factor and |Delta| of a two-port."""

from __future__ import annotations

import numpy as np

from jarnic.errors import MeasurementError

# Band edges are widened by this fraction because a sweep written with seven
# digits can place its end point a hair outside the band it was meant to cover.
EDGE_TOLERANCE = 1e-6


def rollett(s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Return K and |Delta| for S-parameters of shape (2, 2) or (points, 2, 2).

    K is infinite where S12 S21 is zero.
    """
    s = np.asarray(s, dtype=complex)
    if s.shape[-2:] != (2, 2):
        raise ValueError(f"expected two-port S-parameters, got shape {s.shape}")
    s11, s12 = s[..., 0, 0], s[..., 0, 1]
    s21, s22 = s[..., 1, 0], s[..., 1, 1]

    delta = np.abs(s11 * s22 - s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2
    feedback = 2 * np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(feedback > 0, numerator / np.where(feedback > 0, feedback, 1), np.inf)
    return k, delta


def worst_in_band(
    frequency: np.ndarray, values: np.ndarray, fmin: float, fmax: float, worst: str
) -> tuple[float, float]:
    """Return the worst value within [fmin, fmax] and its frequency.

    worst is "min" (for K) or "max" (for |Delta|). On a tie the first
    point is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.ndim != 1:
        raise MeasurementError(
            f"{frequency.shape} frequencies do not match {values.shape} values"
        )
    if worst not in ("min", "max"):
        raise ValueError(f"worst must be 'min' or 'max', not {worst!r}")
    if not fmin <= fmax:
        raise MeasurementError(f"band {fmin:g} to {fmax:g} Hz is empty")

    low = fmin * (1 - EDGE_TOLERANCE)
    high = fmax * (1 + EDGE_TOLERANCE)
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise MeasurementError(f"no frequency point lies in the band {fmin:g} to {fmax:g} Hz")
    if np.isnan(values[inside]).any():
        raise MeasurementError(f"NaN values in the band {fmin:g} to {fmax:g} Hz")

    band_frequency = frequency[inside]
    band_values = values[inside]
    index = np.argmin(band_values) if worst == "min" else np.argmax(band_values)
    return float(band_values[index]), float(band_frequency[index])


def k_min(frequency, k, fmin: float, fmax: float) -> tuple[float, float]:
    """Least K in the band and its frequency."""
    return worst_in_band(frequency, k, fmin, fmax, "min")


def delta_max(frequency, delta, fmin: float, fmax: float) -> tuple[float, float]:
    """Greatest |Delta| in the band and its frequency."""
    return worst_in_band(frequency, delta, fmin, fmax, "max")
