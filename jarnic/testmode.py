"""Error budget of the test-mode gain, from the figures that testmode runs print."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from jarnic.errors import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice puts the plot name in front when one print mixes plots (tran1.dv_mv)
FIGURE_LINE = re.compile(r"^\s*(?:[A-Za-z_]\w*\.)?([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# signoff titles each deck with its conditions and names each run folder after its corner
TITLE_LINE = re.compile(r"^\*\s*run at\s+(\w+),\s*([\d.]+)\s*V,\s*(-?[\d.]+)\s*C\b", re.IGNORECASE)
FOLDER_NAME = re.compile(r"^([a-z]\w*?)_pin_dbm_")

# Figures of the testmode deck that the budget reads
RUN_FIGURES = (
    "pin_dbm",
    "amp_pin",
    "dv_mv",
    "gain_ac_db",
    "gain_test_db",
    "gain_err_db",
    "gain_err_nominal_db",
    "term_detector_db",
    "term_detector_nominal_db",
    "term_pin_db",
    "term_match_db",
    "term_gain_db",
    "term_bus_db",
)

# The small-signal reference of the square law
REFERENCE_DBM = -40.0


def read_figures(path: str | os.PathLike) -> dict[str, float]:
    """Every "name = number" line of an ngspice log. A name printed twice must agree with itself."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the log ({error.strerror})") from None

    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        field = match.group(2)
        if not re.fullmatch(NUMBER, field):
            raise MeasurementError(f"{path}: '{name}' is printed as {field!r}, not a number")
        value = float(field)
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: '{name}' is {value}")
        if name in figures and figures[name] != value:
            raise MeasurementError(f"{path}: '{name}' is printed as {figures[name]:g} and as {value:g}")
        figures[name] = value
    if not figures:
        raise MeasurementError(f"{path}: the log prints no figures")
    return figures


def need(figures: dict[str, float], names, where) -> None:
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{where}: the log does not print {', '.join(missing)}")


@dataclass
class Run:
    """One testmode run: where it ran and what it printed."""

    folder: Path
    corner: str
    temp: float
    figures: dict[str, float]

    @property
    def pin_dbm(self) -> float:
        return self.figures["pin_dbm"]


def read_run(folder: str | os.PathLike) -> Run:
    """A run folder of signoff: its deck's title line names the corner, its log holds the figures."""
    folder = Path(folder)
    deck = folder / "run.sp"
    try:
        title = deck.read_text(errors="replace").splitlines()[0]
    except (OSError, IndexError):
        raise MeasurementError(f"{deck}: cannot read the deck's title line") from None
    match = TITLE_LINE.match(title)
    if not match:
        raise MeasurementError(f"{deck}: title line {title!r} names no process and temperature")
    process, temp = match.group(1), float(match.group(3))
    named = FOLDER_NAME.match(folder.name)
    if not named or not named.group(1).startswith(process):
        raise MeasurementError(f"{folder}: the folder names no corner of process {process}")
    figures = read_figures(folder / "run.log")
    need(figures, RUN_FIGURES, folder / "run.log")
    return Run(folder, named.group(1), temp, figures)


def find_runs(out: str | os.PathLike) -> list[Run]:
    """Every run under an output folder of `signoff sim`, in a fixed order."""
    out = Path(out)
    logs = sorted(out.glob("**/run.log"))
    if not logs:
        raise MeasurementError(f"{out}: holds no run.log")
    return [read_run(log.parent) for log in logs]


@dataclass
class Budget:
    """Terms of one corner and level in dB, signed, test-mode gain over .ac gain."""

    corner: str
    pin_dbm: float
    detector: float
    pin: float
    match: float
    square_law: float
    gain: float
    bus: float
    row: float

    @property
    def total(self) -> float:
        # the match is the small-signal part of the pin term, so it is not added again
        return self.detector + self.pin + self.square_law + self.gain + self.bus

    @property
    def residual(self) -> float:
        return self.row - abs(self.total)


def budgets(runs: list[Run], nominal: bool = False) -> list[Budget]:
    """The terms of each run. The detector term of a corner is its value at -40 dBm, and the
    square-law term is what the detector term gains from there. With nominal, the terms are
    taken against the typical design constant in place of the calibration."""
    suffix = "_nominal" if nominal else ""
    by_corner: dict[str, dict[float, Run]] = {}
    for run in runs:
        levels = by_corner.setdefault(run.corner, {})
        if run.pin_dbm in levels:
            raise MeasurementError(
                f"{run.folder} and {levels[run.pin_dbm].folder} are both {run.corner} at {run.pin_dbm:g} dBm"
            )
        levels[run.pin_dbm] = run

    rows = []
    for corner in sorted(by_corner, key=lambda name: (name != "tt", name)):
        levels = by_corner[corner]
        if REFERENCE_DBM not in levels:
            raise MeasurementError(f"{corner} has no run at {REFERENCE_DBM:g} dBm, which the square law is taken against")
        reference = levels[REFERENCE_DBM].figures[f"term_detector{suffix}_db"]
        for pin_dbm in sorted(levels):
            figures = levels[pin_dbm].figures
            rows.append(
                Budget(
                    corner=corner,
                    pin_dbm=pin_dbm,
                    detector=reference,
                    pin=figures["term_pin_db"],
                    match=figures["term_match_db"],
                    square_law=figures[f"term_detector{suffix}_db"] - reference,
                    gain=figures["term_gain_db"],
                    bus=figures["term_bus_db"],
                    row=figures[f"gain_err{suffix}_db"],
                )
            )
    return rows


def worst(rows: list[Budget]) -> Budget:
    """The row of the largest test-mode error."""
    if not rows:
        raise MeasurementError("no budget rows")
    return max(rows, key=lambda row: row.row)


def table(rows: list[Budget]) -> str:
    """Markdown table of the terms, in dB."""
    lines = [
        "| Corner | Pin | (a) detector | (b) pin | (c) match | (d) square law | (e) bus | (f) LNA gain | Sum | Row | Residual |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row in rows:
        values = (row.detector, row.pin, row.match, row.square_law, row.bus, row.gain, row.total, row.row, row.residual)
        # rounded first so that a residual of -0.0001 prints as 0.000
        values = [round(value, 3) + 0.0 for value in values]
        cells = " | ".join(f"{value:+.3f}" if index < 7 else f"{value:.3f}" for index, value in enumerate(values))
        lines.append(f"| {row.corner} | {row.pin_dbm:g} dBm | {cells} |")
    return "\n".join(lines)


SAMPLE_NAME = re.compile(r"_sample_(\d+)$")


def sample_table(runs: list[Run]) -> str:
    """Markdown table of the row's figure over the mismatch samples, one line a level."""
    levels: dict[float, list[tuple[int, float]]] = {}
    for run in runs:
        match = SAMPLE_NAME.search(run.folder.name)
        if not match:
            continue
        levels.setdefault(run.pin_dbm, []).append((int(match.group(1)), run.figures["gain_err_db"]))
    if not levels:
        raise MeasurementError("no run folder of a mismatch sample")

    lines = [
        "| Pin | Samples | Mean | Sigma | Worst | Worst sample |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for pin_dbm in sorted(levels):
        samples = sorted(levels[pin_dbm])
        values = [value for _, value in samples]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1))
        number, worst_value = max(samples, key=lambda sample: sample[1])
        lines.append(
            f"| {pin_dbm:g} dBm | {len(values)} | {mean:.3f} dB | {sigma:.3f} dB | {worst_value:.3f} dB | {number} |"
        )
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m jarnic.testmode",
        description="Print the error terms of testmode runs as a table.",
    )
    parser.add_argument("out", help="output folder of signoff sim with the testmode runs")
    parser.add_argument("--nominal", action="store_true", help="against the typical design constant, not the calibration")
    parser.add_argument("--samples", action="store_true", help="the row's figure over mismatch samples, not the terms")
    args = parser.parse_args(argv)

    if args.samples:
        try:
            print(sample_table(find_runs(args.out)))
        except MeasurementError as error:
            print(f"jarnic.testmode: error: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        rows = budgets(find_runs(args.out), nominal=args.nominal)
        print(table(rows))
        largest = worst(rows)
    except MeasurementError as error:
        print(f"jarnic.testmode: error: {error}", file=sys.stderr)
        return 1
    print(f"\nworst: {largest.corner} at {largest.pin_dbm:g} dBm, {largest.row:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
