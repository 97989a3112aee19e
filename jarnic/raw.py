"""ngspice raw file reader, ascii and binary."""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

import numpy as np

from jarnic.errors import MeasurementError

HEADER_KEYS = (
    "title",
    "date",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "command",
    "option",
    "variables",
    "binary",
    "values",
)
KNOWN_FLAGS = ("real", "complex", "padded", "unpadded")

# An ascii values section runs up to the next line that starts a header
HEADER_LINE = re.compile(
    rb"^[ \t]*(" + b"|".join(re.escape(key.encode()) for key in HEADER_KEYS) + rb")[ \t]*:",
    re.IGNORECASE | re.MULTILINE,
)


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


class _Reader:
    def __init__(self, path: Path, content: bytes):
        self.path = path
        self.content = content
        self.position = 0

    def fail(self, what: str) -> MeasurementError:
        return MeasurementError(f"{self.path}: {what}")

    def skip_blank(self) -> None:
        while self.position < len(self.content) and self.content[self.position] in b" \t\r\n":
            self.position += 1

    def at_end(self) -> bool:
        return self.position >= len(self.content)

    def garbled(self, start: int, shown: str, previous: Plot | None) -> MeasurementError:
        if previous is not None:
            return self.fail(f"unexpected data after plot '{previous.name}' at byte {start}: {shown}")
        return self.fail(f"garbled header at byte {start}: {shown}")

    def line(self, plot_name: str | None, previous: Plot | None = None) -> str:
        if self.at_end():
            where = f"the header of plot '{plot_name}'" if plot_name else "a header"
            raise self.fail(f"file ends inside {where}")
        end = self.content.find(b"\n", self.position)
        end = len(self.content) if end < 0 else end
        raw_line = self.content[self.position : end]
        start = self.position
        self.position = end + 1
        try:
            return raw_line.decode("utf-8").rstrip("\r")
        except UnicodeDecodeError:
            raise self.garbled(start, "not text", previous) from None

    def plot(self, previous: Plot | None) -> Plot:
        title = ""
        plot_name = None
        flags = None
        variable_count = None
        point_count = None
        names: list[str] = []

        after = previous
        while True:
            start = self.position
            text = self.line(plot_name, after)
            key, colon, value = text.partition(":")
            key = " ".join(key.split()).lower()
            value = value.strip()
            if not colon or key not in HEADER_KEYS:
                shown = text if len(text) <= 60 else text[:57] + "..."
                raise self.garbled(start, repr(shown), after)
            after = None

            if key == "title":
                title = value
            elif key == "plotname":
                plot_name = value
            elif key == "flags":
                flags = value.lower().split()
                unknown = [flag for flag in flags if flag not in KNOWN_FLAGS]
                if unknown:
                    raise self.fail(f"unknown flag '{unknown[0]}' in plot '{plot_name}'")
                if ("real" in flags) == ("complex" in flags):
                    raise self.fail(f"plot '{plot_name}' is flagged neither real nor complex")
            elif key in ("no. variables", "no. points"):
                try:
                    number = int(value)
                except ValueError:
                    raise self.fail(f"garbled header at byte {start}: {text!r}") from None
                if key == "no. variables":
                    variable_count = number
                else:
                    point_count = number
            elif key == "variables":
                if variable_count is None or variable_count < 1:
                    raise self.fail(f"plot '{plot_name}' lists variables without a valid count")
                names = self.variables(value, variable_count, plot_name)
            elif key in ("binary", "values"):
                break

        missing = [
            label
            for label, found in (
                ("Plotname", plot_name is not None),
                ("Flags", flags is not None),
                ("No. Points", point_count is not None),
                ("Variables", bool(names)),
            )
            if not found
        ]
        if missing:
            raise self.fail(
                f"header of plot '{plot_name}' lacks {', '.join(missing)} before its data"
            )
        if point_count < 1:
            raise self.fail(f"plot '{plot_name}' holds no points")

        is_complex = "complex" in flags
        if key == "binary":
            table = self.binary(plot_name, len(names), point_count, is_complex)
        else:
            table = self.ascii(plot_name, len(names), point_count, is_complex)

        data = {}
        for index, name in enumerate(names):
            data[vector_key(name)] = table[:, index].copy()
        return Plot(self.path, title, plot_name, is_complex, names, data)

    def variables(self, first: str, count: int, plot_name: str | None) -> list[str]:
        lines = [first] if first else []
        while len(lines) < count:
            lines.append(self.line(plot_name))

        names = []
        seen = set()
        for index, text in enumerate(lines):
            fields = text.split()
            if len(fields) < 3 or fields[0] != str(index):
                raise self.fail(f"garbled variable line in plot '{plot_name}': {text!r}")
            key = vector_key(fields[1])
            if key in seen:
                raise self.fail(f"vector '{fields[1]}' is listed twice in plot '{plot_name}'")
            seen.add(key)
            names.append(fields[1])
        return names

    def binary(self, plot_name: str, variables: int, points: int, is_complex: bool) -> np.ndarray:
        width = 2 if is_complex else 1
        count = points * variables * width
        needed = 8 * count
        available = len(self.content) - self.position
        if available < needed:
            raise self.fail(
                f"plot '{plot_name}' is truncated: {needed} bytes of data expected, {available} found"
            )
        values = np.frombuffer(self.content, dtype="<f8", count=count, offset=self.position)
        self.position += needed
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        return values.reshape(points, variables)

    def ascii(self, plot_name: str, variables: int, points: int, is_complex: bool) -> np.ndarray:
        match = HEADER_LINE.search(self.content, self.position)
        end = match.start() if match else len(self.content)
        try:
            tokens = self.content[self.position : end].decode("ascii").split()
        except UnicodeDecodeError:
            raise self.fail(f"values of plot '{plot_name}' are not text") from None
        self.position = end

        expected = points * (variables + 1)
        if len(tokens) < expected:
            raise self.fail(
                f"plot '{plot_name}' is truncated: {points} points expected,"
                f" {len(tokens) // (variables + 1)} found"
            )
        if len(tokens) > expected:
            raise self.fail(f"plot '{plot_name}' holds more values than its {points} points")

        rows = [tokens[row * (variables + 1) : (row + 1) * (variables + 1)] for row in range(points)]
        table = np.empty((points, variables), dtype=complex if is_complex else float)
        for row, fields in enumerate(rows):
            if fields[0] != str(row):
                raise self.fail(
                    f"plot '{plot_name}' is garbled: point {row} is numbered {fields[0]!r}"
                )
            try:
                if is_complex:
                    table[row] = [self.complex_value(field) for field in fields[1:]]
                else:
                    table[row] = [float(field) for field in fields[1:]]
            except ValueError:
                raise self.fail(
                    f"plot '{plot_name}' is garbled: point {row} holds {' '.join(fields[1:])!r}"
                ) from None
        return table

    @staticmethod
    def complex_value(field: str) -> complex:
        real, comma, imaginary = field.partition(",")
        if not comma:
            raise ValueError(field)
        return complex(float(real), float(imaginary))


def read_raw(path: str | os.PathLike) -> list[Plot]:
    """Read every plot of an ngspice raw file, ascii or binary, real or complex."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    content = path.read_bytes()
    if not content.strip():
        raise MeasurementError(f"{path}: file is empty")

    reader = _Reader(path, content)
    plots: list[Plot] = []
    while True:
        reader.skip_blank()
        if reader.at_end():
            return plots
        plots.append(reader.plot(plots[-1] if plots else None))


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
