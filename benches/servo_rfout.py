"""Jarnic RFOUT servo bench: loop gain of the servo on M3's gate, broken at VB3 by Middlebrook's two injections."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jarnic import figure_lines  # noqa: E402
from jarnic.errors import MeasurementError  # noqa: E402
from jarnic.loopbreak import find_net, instance_path, margins, middlebrook, split_output  # noqa: E402
from jarnic.oplog import check as check_operating_point  # noqa: E402
from jarnic.raw import find_plot, read_raw  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The servo holds SLQ at VREF, and RLQ (L = 10) over RLQ2 (L = 30) put SLQ at 3/4 of RFOUT by their
# lengths. The resistor heads pull the true ratio to about 0.74, so the set point is VREF over the ratio
# read at the operating point, and the error against 4/3 VREF is printed beside it. VREF itself is
# I R plus a share of VDD, made in the bias block; the bench reads it as a node.
NOMINAL_SET_POINT_OVER_VREF = 4 / 3

SWEEP = "dec 20 1 1e9"

# normal mode with the surroundings of benches/servo.sp
SURROUNDINGS = """
xdut vdd 0 rfin rfout test pd tsel1 tsel0 jarnic
vdd vdd 0 {vdd}

rs 0 blk 50
cblk blk rfin 100p
cpad rfin 0 0.5p
cmix rfout 0 150f
rtester test 0 1meg
ctester test 0 10.5p
rpd 0 pd 1k
rtsel1 0 tsel1 1k
rtsel0 0 tsel0 1k
"""

_ERROR = re.compile(r"\berror\b|timestep too small|singular matrix|no such vector", re.IGNORECASE)
_PRINTED = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def control(path: list[str], broken, sense: str) -> str:
    inner = ".".join(path)
    driver = f"v({inner}.{broken.driver})".lower()
    junction = f"v({inner}.{broken.junction})".lower()
    load = f"v({inner}.{broken.net})".lower()
    # ngspice names an element inside a subcircuit by its letter, then the instance path
    voltage_source = f"@{broken.voltage_source[0]}.{inner}.{broken.voltage_source}[acmag]".lower()
    current_source = f"@{broken.current_source[0]}.{inner}.{broken.current_source}[acmag]".lower()
    return f"""
.control
op
let vdd_op_v = v(vdd)
let vb3_op_v = {load}
let rfout_op_v = v(rfout)
let vref_op_v = v(xdut.xcore.vref)
let sense_op_v = v({inner}.{sense})
let d2_op_v = v(xdut.xcore.d2)
print vdd_op_v vb3_op_v rfout_op_v vref_op_v sense_op_v d2_op_v

* voltage injection
ac {SWEEP}
let loop_voltage = -{driver} / {junction}
let injected_voltage = {driver} - {junction}
write voltage.raw loop_voltage injected_voltage

* current injection, read across the 1 ohm sense resistor
alter {voltage_source} = 0
alter {current_source} = 1
ac {SWEEP}
let load_current = ({junction} - {load}) / 1
let loop_current = -(load_current - 1) / load_current
let injected_voltage = {driver} - {junction}
write current.raw loop_current injected_voltage
.endc
.end
"""


def write_deck(folder: Path, corner_netlist: Path, header: str) -> Path:
    broken = split_output(corner_netlist.read_text())
    (folder / "cells_loopbreak.spice").write_text(broken.text)
    top = (ROOT / "cells" / "jarnic.spice").read_text()
    path = ["xdut"] + instance_path(broken.text + "\n" + top, "jarnic", broken.subckt)
    sense = find_net(broken.text, broken.subckt, "slq")
    print(f"loop broken at {'.'.join(path + [broken.net])}, devices {' '.join(broken.devices)}", file=sys.stderr)

    deck = folder / "servo_rfout.sp"
    deck.write_text(
        "Jarnic RFOUT servo: loop gain at VB3 by Middlebrook's two injections\n"
        f".include {header}\n.include cells_loopbreak.spice\n{top}\n{SURROUNDINGS}{control(path, broken, sense)}"
    )
    return deck


def simulate(folder: Path, deck: Path) -> dict[str, float]:
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck.name} (see {log})")
    errors = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0][:160]}")
    check_operating_point(log)
    printed = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    return printed


def loop_gain(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    voltage = find_plot(read_raw(folder / "voltage.raw"), ["loop_voltage"], scale="frequency")
    current = find_plot(read_raw(folder / "current.raw"), ["loop_current"], scale="frequency")
    frequency = voltage.scale
    if not np.array_equal(frequency, current.scale):
        raise MeasurementError("the two injections were swept over different frequencies")
    # the alter between the runs must have moved the injection from the source to the current
    if np.max(np.abs(voltage.vector("injected_voltage") - 1)) > 1e-6:
        raise MeasurementError("the voltage injection did not carry 1 V")
    if np.max(np.abs(current.vector("injected_voltage"))) > 1e-9:
        raise MeasurementError("the voltage injection was still on during the current injection")
    return frequency, middlebrook(voltage.vector("loop_voltage"), current.vector("loop_current"))


def run(folder: Path) -> dict[str, float]:
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = write_deck(folder, Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_HEADER"])
    printed = simulate(folder, deck)
    for name in ("vdd_op_v", "vb3_op_v", "rfout_op_v", "vref_op_v", "sense_op_v", "d2_op_v"):
        if name not in printed:
            raise BenchError(f"{deck.name} printed no {name}")

    frequency, loop = loop_gain(folder)
    figures = margins(frequency, loop)
    if "phase_margin_deg" not in figures:
        print(
            f"the loop gain never crosses 0 dB (DC {figures['dc_gain_db']:.1f} dB), so there is no phase margin",
            file=sys.stderr,
        )
    figures["vb3_headroom_v"] = printed["vdd_op_v"] - printed["vb3_op_v"]
    ratio = printed["sense_op_v"] / printed["rfout_op_v"]
    figures["rfout_servo_error_mv"] = 1000 * (printed["rfout_op_v"] - printed["vref_op_v"] / ratio)
    # signoff fails a lone max that is met only by a negative figure, so the row reads this one
    figures["rfout_servo_error_abs_mv"] = abs(figures["rfout_servo_error_mv"])
    figures["rfout_nominal_error_mv"] = 1000 * (
        printed["rfout_op_v"] - NOMINAL_SET_POINT_OVER_VREF * printed["vref_op_v"]
    )
    figures["divider_ratio"] = ratio
    # M2C's drain to source voltage, net level so that it reads the same on the extracted core
    figures["rfout_cascode_room_v"] = printed["rfout_op_v"] - printed["d2_op_v"]
    figures["rfout_op_v"] = printed["rfout_op_v"]
    figures["vref_op_v"] = printed["vref_op_v"]
    return figures


def main() -> int:
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"benches/servo_rfout.py: error: {name} is not set", file=sys.stderr)
            return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        figures = run(folder)
    except (BenchError, MeasurementError) as error:
        print(f"benches/servo_rfout.py: error: {error}", file=sys.stderr)
        return 1
    print(figure_lines(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
