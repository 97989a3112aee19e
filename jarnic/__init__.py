"""Measurements on Jarnic simulation results."""

from __future__ import annotations

import os
from pathlib import Path


def input_path(name: str | os.PathLike) -> Path:
    """Resolve a bench input, reading a relative name in $SIGNOFF_DIR when it is set."""
    path = Path(name)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) / path if folder else path


def figure_lines(figures: dict[str, float]) -> str:
    """Format figures as "name = number" lines."""
    return "\n".join(f"{name} = {value:.9g}" for name, value in figures.items())
