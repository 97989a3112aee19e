"""Table of the package rows over the rail inductance, from the logs of make package-sweep."""

from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path

from jarnic.errors import MeasurementError

BENCHES = ("ac_package", "noise_package", "sparam_package", "chain_package")

# Figures shown beside the rows, with their column titles
EXTRA = {
    "ac_package.rail_peak_mhz": "rail peak (MHz)",
    "ac_package.rail_band_ohm": "rail in band (ohm)",
    "chain_package.rail_tone_mv": "rail ripple (mV)",
}

# signoff sim prints one line for each run: "BENCH CORNER lbond=VALUE: name=value, ..."
RUN_LINE = re.compile(r"^(\w+) (\w+) lbond=(\S+): (.*)$")


def read_runs(folder: Path) -> dict[tuple[str, str], dict[str, float]]:
    """Figures of every run, keyed by corner and inductance, under BENCH.NAME."""
    runs: dict[tuple[str, str], dict[str, float]] = {}
    for bench in BENCHES:
        log = folder / f"{bench}.txt"
        if not log.exists():
            raise MeasurementError(f"{log} is missing")
        found = 0
        for line in log.read_text(errors="replace").splitlines():
            match = RUN_LINE.match(line)
            if not match or match.group(1) != bench:
                continue
            found += 1
            figures = runs.setdefault((match.group(2), match.group(3)), {})
            for item in match.group(4).split(", "):
                name, _, value = item.partition("=")
                figures[f"{bench}.{name}"] = float(value)
        if found == 0:
            raise MeasurementError(f"{log} holds no figures of {bench}")
    return runs


def package_rows(config: Path) -> list[dict]:
    """The rows of the configuration whose figures come from the package benches."""
    rows = tomllib.loads(config.read_text()).get("spec", [])
    return [row for row in rows if row["figure"].split(".")[0] in BENCHES]


def cell(value: float | None, row: dict | None = None) -> str:
    if value is None:
        return "no figure"
    text = f"{value:.5g}"
    if row is None:
        return text
    missed = ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])
    return f"{text} (missed)" if missed else text


def table(runs: dict[tuple[str, str], dict[str, float]], rows: list[dict]) -> str:
    titles = ["Corner", "L a rail"] + [row["name"] for row in rows] + list(EXTRA.values())
    lines = ["| " + " | ".join(titles) + " |", "|" + " --- |" * len(titles)]
    limits = ["limit", ""]
    for row in rows:
        limits.append(f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}")
    lines.append("| " + " | ".join(limits + [""] * len(EXTRA)) + " |")
    for (corner, inductance), figures in runs.items():
        values = [cell(figures.get(row["figure"]), row) for row in rows]
        values += [cell(figures.get(name)) for name in EXTRA]
        lines.append("| " + " | ".join([corner, inductance] + values) + " |")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m jarnic.package_sweep",
        description="Print the package rows at each corner and rail inductance as a Markdown table.",
    )
    parser.add_argument("folder", help="folder with one BENCH.txt log of signoff sim for each package bench")
    parser.add_argument("config", help="the configuration whose rows are tabled")
    args = parser.parse_args(argv)

    try:
        runs = read_runs(Path(args.folder))
    except MeasurementError as error:
        print(f"jarnic.package_sweep: error: {error}", file=sys.stderr)
        return 1
    rows = package_rows(Path(args.config))
    print(table(runs, rows))
    missing = [key for key, figures in runs.items() if any(row["figure"] not in figures for row in rows)]
    if missing:
        print(f"jarnic.package_sweep: error: runs without every figure: {missing}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
