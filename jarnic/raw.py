"""ngspice raw files, read with spicelib's RawRead."""

from __future__ import annotations

import logging
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

import numpy as np
from spicelib import RawRead

from jarnic.errors import MeasurementError

logging.getLogger("spicelib").setLevel(logging.ERROR)


def vector_key(name: str) -> str:
    """Lower-case a vector name and drop its blanks."""
    return "".join(name.split()).lower()


def _other_form(key: str) -> str | None:
    # v(out) may be written as plain out, and the other way round
    match = re.fullmatch(r"v\(([^,()]+)\)", key)
    if match:
        return match.group(1)
    if "(" not in key:
        return f"v({key})"
    return None


@dataclass
class Plot:
    """One plot of a raw file. Vectors are looked up by name, case-insensitive."""

    path: Path
    title: str
    name: str
    is_complex: bool
    names: list[str]
    data: dict[str, np.ndarray]

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        """The first vector (time or frequency), as real numbers."""
        return np.real(self.vector(self.scale_name))

    def _find(self, name: str) -> str | None:
        key = vector_key(name)
        if key in self.data:
            return key
        other = _other_form(key)
        if other in self.data:
            return other
        return None

    def __contains__(self, name: str) -> bool:
        return self._find(name) is not None

    def vector(self, name: str) -> np.ndarray:
        """Values of a vector. A missing vector or one holding NaN raises MeasurementError."""
        key = self._find(name)
        if key is None:
            raise MeasurementError(
                f"{self.path}: plot '{self.name}' has no vector '{name}'"
                f" (it holds {', '.join(self.names)})"
            )
        values = self.data[key]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(
                f"{self.path}: vector '{name}' of plot '{self.name}' holds NaN or infinite values"
            )
        return values


def _plot(path: Path, raw) -> Plot:
    name = raw.get_plot_name()
    flags = [flag.lower() for flag in raw.flags]
    is_complex = "complex" in flags
    names = list(raw.get_trace_names())
    points = raw.get_len()
    if points < 1 or not names:
        raise MeasurementError(f"{path}: plot '{name}' holds no points")

    data = {}
    for trace in names:
        values = np.asarray(raw.get_wave(trace))
        if values.size != points:
            raise MeasurementError(
                f"{path}: plot '{name}' is truncated: vector '{trace}' has {values.size} of {points} points"
            )
        if not is_complex:
            values = np.real(values).astype(float)
        data[vector_key(trace)] = values.copy()
    return Plot(path, raw.get_raw_property("Title") or "", name, is_complex, names, data)


def read_raw(path: str | os.PathLike) -> list[Plot]:
    """Read every plot of an ngspice raw file, ascii or binary, real or complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if not path.read_bytes().strip():
        raise MeasurementError(f"{path}: file is empty")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        plots = [_plot(path, plot) for plot in raw.plots]
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None
    if not plots:
        raise MeasurementError(f"{path}: holds no plot with data")
    return plots


def find_plot(plots: list[Plot], names: Iterable[str], scale: str | None = "time") -> Plot:
    """The one plot with the given scale (time by default) that holds every named vector."""
    names = list(names)
    candidates = [
        plot for plot in plots if scale is None or vector_key(plot.scale_name) == vector_key(scale)
    ]
    path = plots[0].path if plots else "raw file"
    if not candidates:
        raise MeasurementError(f"{path}: holds no plot with a '{scale}' scale")

    holding = [plot for plot in candidates if all(name in plot for name in names)]
    if not holding:
        plot = candidates[-1]
        missing = next(name for name in names if name not in plot)
        plot.vector(missing)
    if len(holding) > 1:
        listed = ", ".join(f"'{plot.name}'" for plot in holding)
        raise MeasurementError(f"{path}: several plots hold {', '.join(names)}: {listed}")
    return holding[0]
