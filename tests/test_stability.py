import numpy as np
import pytest

from jarnic.errors import MeasurementError
from jarnic.stability import delta_max, k_min, worst_in_band

FREQUENCY = np.array([1e7, 1e8, 1e9, 1e10])


def test_k_worst_at_first_point():
    assert k_min(FREQUENCY, [0.9, 1.5, 1.7, 2.0], 1e7, 1e10) == (0.9, 1e7)


def test_k_worst_at_last_point():
    assert k_min(FREQUENCY, [2.0, 1.7, 1.5, 0.9], 1e7, 1e10) == (0.9, 1e10)


def test_delta_worst_at_first_point():
    assert delta_max(FREQUENCY, [0.95, 0.5, 0.4, 0.3], 1e7, 1e10) == (0.95, 1e7)


def test_delta_worst_at_last_point():
    assert delta_max(FREQUENCY, [0.3, 0.4, 0.5, 0.95], 1e7, 1e10) == (0.95, 1e10)


def test_points_outside_band_are_ignored():
    frequency = np.array([1e6, 1e7, 1e9, 1e10, 2e10])

    assert k_min(frequency, [0.1, 1.4, 1.2, 1.3, 0.2], 1e7, 1e10) == (1.2, 1e9)
    assert delta_max(frequency, [0.99, 0.5, 0.7, 0.6, 0.98], 1e7, 1e10) == (0.7, 1e9)


def test_band_edge_keeps_a_rounded_end_point():
    frequency = np.array([9.999999e6, 1e9, 1.0000001e10, 1.01e10])

    assert k_min(frequency, [1.1, 1.5, 1.2, 0.5], 1e7, 1e10) == (1.1, 9.999999e6)
    assert delta_max(frequency, [0.1, 0.2, 0.3, 0.9], 1e7, 1e10) == (0.3, 1.0000001e10)


def test_empty_band():
    with pytest.raises(MeasurementError, match="no frequency point lies in the band"):
        k_min(FREQUENCY, [1.1, 1.2, 1.3, 1.4], 2e10, 3e10)


def test_reversed_band():
    with pytest.raises(MeasurementError, match="is empty"):
        delta_max(FREQUENCY, [0.1, 0.2, 0.3, 0.4], 1e10, 1e7)


def test_nan_in_band():
    with pytest.raises(MeasurementError, match="NaN"):
        k_min(FREQUENCY, [1.1, np.nan, 1.3, 1.4], 1e7, 1e10)


def test_length_mismatch():
    with pytest.raises(MeasurementError, match="do not match"):
        worst_in_band(FREQUENCY, [1.1, 1.2], 1e7, 1e10, "min")
