"""Touchstone two-port reader."""

from __future__ import annotations

import os
import warnings
from pathlib import Path

import numpy as np
import skrf

from jarnic.errors import MeasurementError


def read_two_port(path: str | os.PathLike, reference_ohm: float = 50.0) -> skrf.Network:
    """Read a two-port Touchstone file (as ngspice's wrs2p writes it) into a Network.

    Anything that keeps the file from giving a complete, finite two-port at the
    expected reference impedance raises MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise MeasurementError(f"{path}: file is empty")

    # skrf only warns about unsorted frequencies, so we check them below
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({error})") from error

    if network.nports != 2:
        raise MeasurementError(f"{path}: holds {network.nports} ports, expected 2")
    if network.f.size == 0:
        raise MeasurementError(f"{path}: holds no frequency points")
    if not np.all(np.isfinite(network.f)) or not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: holds NaN or infinite values")
    if np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies are not strictly increasing")
    if not np.allclose(network.z0, reference_ohm, rtol=1e-9, atol=0):
        found = ", ".join(f"{value:g}" for value in np.unique(network.z0))
        raise MeasurementError(
            f"{path}: reference impedance is {found} ohm, expected {reference_ohm:g} ohm"
        )
    return network
