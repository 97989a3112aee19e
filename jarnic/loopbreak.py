"""Breaks a servo loop at the output of its amplifier in a SPICE netlist, for Middlebrook's two injections."""

from __future__ import annotations

import re
from dataclasses import dataclass

import numpy as np

from jarnic.errors import MeasurementError

_MOS_MODEL = re.compile(r"[np]fet", re.IGNORECASE)


class LoopBreakError(MeasurementError):
    """The netlist does not hold exactly the devices that the break needs."""


@dataclass
class LoopBreak:
    """A netlist with its loop broken, and the names a deck needs to probe the break."""

    text: str
    subckt: str | None
    net: str
    driver: str
    junction: str
    devices: list[str]
    voltage_source: str
    current_source: str


def net_matches(net: str, name: str) -> bool:
    """True when net is the named net, alone or as the last part of a flattened name (xlna_vb3, xlna.vb3)."""
    return re.fullmatch(rf"(?:.*[._/:])?{re.escape(name)}", net, re.IGNORECASE) is not None


def _logical_lines(lines: list[str]) -> list[tuple[int, str]]:
    """(first physical line, whole text) of every statement, with continuation lines joined."""
    joined: list[tuple[int, str]] = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined:
            start, text = joined[-1]
            joined[-1] = (start, f"{text} {line[1:]}")
        else:
            joined.append((index, line))
    return joined


def _mos_terminals(tokens: list[str]) -> tuple[int, int, int] | None:
    """Token indices of drain, gate and source when the statement is a MOS (M element or kit fet subckt)."""
    if len(tokens) < 6:
        return None
    letter = tokens[0][0].lower()
    if letter == "m" or (letter == "x" and _MOS_MODEL.search(tokens[5])):
        return 1, 2, 3
    return None


def _replace_token(line: str, position: int, value: str) -> str:
    parts = re.split(r"(\s+)", line)
    seen = -1
    for index, part in enumerate(parts):
        if part and not part.isspace():
            seen += 1
            if seen == position:
                parts[index] = value
                return "".join(parts)
    raise LoopBreakError(f"no token {position} on line: {line.strip()}")


def split_output(
    text: str,
    net: str = "vb3",
    gates: tuple[str, ...] = ("ne", "nd"),
    count: int = 2,
    tag: str = "loopbreak",
) -> LoopBreak:
    """Move the output of the amplifier that drives net onto a new node and join it back through
    a series voltage source and a 1 ohm sense resistor, with a current source into the junction.

    The output devices are the MOS whose drain or source lies on net and whose gate lies on one
    of gates. Extraction may write a drain in the source position, so both are looked at. Exactly
    count of them must be found, all in one subcircuit, or LoopBreakError is raised.
    """
    lines = text.splitlines()

    # candidates, with the subcircuit that holds each
    found = []
    subckt = None
    for start, statement in _logical_lines(lines):
        tokens = statement.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            subckt = tokens[1]
            continue
        if keyword == ".ends":
            subckt = None
            continue
        terminals = _mos_terminals(tokens)
        if terminals is None:
            continue
        drain, gate, source = terminals
        if not any(net_matches(tokens[gate], name) for name in gates):
            continue
        on_net = [position for position in (drain, source) if net_matches(tokens[position], net)]
        if not on_net:
            continue
        if len(on_net) > 1:
            raise LoopBreakError(f"{tokens[0]} has both drain and source on {tokens[on_net[0]]}")
        found.append((start, tokens[0], on_net[0], tokens[on_net[0]], subckt))

    described = ", ".join(f"{name} ({owner or 'top level'})" for _, name, _, _, owner in found) or "none"
    if len(found) != count:
        raise LoopBreakError(
            f"expected {count} devices with a drain on {net} and a gate on {' or '.join(gates)}, found {described}"
        )
    owners = {owner for *_, owner in found}
    nets = {spelled.lower() for _, _, _, spelled, _ in found}
    if len(owners) != 1 or len(nets) != 1:
        raise LoopBreakError(f"the output devices do not share one net in one subcircuit: {described}")
    owner = owners.pop()
    spelled = found[0][3]

    # new nodes, which must not clash with a net of the netlist
    driver = f"{spelled}_{tag}_driver"
    junction = f"{spelled}_{tag}_junction"
    words = {word.lower() for word in re.split(r"\s+", text)}
    for name in (driver, junction):
        if name.lower() in words:
            raise LoopBreakError(f"the netlist already holds a net named {name}")

    # drains onto the driver node
    for start, _, position, _, _ in found:
        lines[start] = _replace_token(lines[start], position, driver)

    # injection inside the owner, just before its .ends
    voltage_source = f"v{tag}"
    current_source = f"i{tag}"
    injection = [
        f"{voltage_source} {driver} {junction} dc 0 ac 1",
        f"r{tag} {junction} {spelled} 1",
        f"{current_source} 0 {junction} dc 0 ac 0",
    ]
    if owner is None:
        at = len(lines)
        for index, line in enumerate(lines):
            if line.strip().lower() == ".end":
                at = index
        lines[at:at] = injection
    else:
        inside = False
        for index, line in enumerate(lines):
            tokens = line.split()
            if tokens and tokens[0].lower() == ".subckt":
                inside = tokens[1] == owner
            elif tokens and tokens[0].lower() == ".ends" and inside:
                lines[index:index] = injection
                break

    ending = "\n" if text.endswith("\n") else ""
    return LoopBreak(
        "\n".join(lines) + ending,
        owner,
        spelled,
        driver,
        junction,
        [name for _, name, _, _, _ in found],
        voltage_source,
        current_source,
    )


def find_net(text: str, subckt: str | None, name: str) -> str:
    """The one net of subckt (None for the top level) that matches name, as the netlist spells it."""
    nets = set()
    inside = subckt is None
    for _, statement in _logical_lines(text.splitlines()):
        tokens = statement.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            inside = subckt is not None and tokens[1].lower() == subckt.lower()
            candidates = tokens[2:]
        elif keyword == ".ends":
            inside = subckt is None
            continue
        else:
            candidates = [token for token in tokens[1:] if "=" not in token]
        if inside:
            nets.update(token for token in candidates if net_matches(token, name))
    if len({net.lower() for net in nets}) != 1:
        where = subckt or "the top level"
        raise LoopBreakError(f"expected one net {name} in {where}, found {', '.join(sorted(nets)) or 'none'}")
    return sorted(nets)[0]


def instance_path(text: str, top: str, target: str | None) -> list[str]:
    """Instance names from subcircuit top down to subcircuit target, from the X lines of text."""
    children: dict[str, list[tuple[str, str]]] = {}
    subckt = None
    for _, statement in _logical_lines(text.splitlines()):
        tokens = statement.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            subckt = tokens[1].lower()
            children.setdefault(subckt, [])
        elif keyword == ".ends":
            subckt = None
        elif subckt and keyword.startswith("x"):
            positional = []
            for token in tokens[1:]:
                if "=" in token:
                    break
                positional.append(token)
            if positional:
                children[subckt].append((tokens[0], positional[-1].lower()))

    if target is None or target.lower() == top.lower():
        return []
    paths = []

    def walk(name: str, path: list[str]) -> None:
        for instance, model in children.get(name, []):
            if model == target.lower():
                paths.append(path + [instance])
            elif model in children and len(path) < 16:
                walk(model, path + [instance])

    walk(top.lower(), [])
    if len(paths) != 1:
        raise LoopBreakError(f"{target} sits {len(paths)} times under {top}, so its nodes have no one name")
    return paths[0]


def middlebrook(voltage_ratio: np.ndarray, current_ratio: np.ndarray) -> np.ndarray:
    """Loop gain from the voltage and current injection ratios, Tv and Ti."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency: np.ndarray, loop: np.ndarray) -> dict[str, float]:
    """DC gain, and the least phase margin over the 0 dB crossings where the gain falls.

    The gain at the first frequency stands for the DC gain. Where the gain never falls through
    0 dB, only dc_gain_db is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 2:
        raise MeasurementError(f"{frequency.shape} frequencies do not match {loop.shape} loop gains")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasurementError("the loop gain holds zero, NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError("the frequencies do not rise from above 0 Hz")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    figures = {"dc_gain_db": float(magnitude[0])}

    falling = np.where((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    worst = None
    for index in falling:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = frequency[index] * (frequency[index + 1] / frequency[index]) ** share
        at_crossing = phase[index] + share * (phase[index + 1] - phase[index])
        margin = (180 + at_crossing + 180) % 360 - 180
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    if worst is not None:
        figures["phase_margin_deg"] = float(worst[0])
        figures["crossing_hz"] = float(worst[1])
    return figures
