"""Icarus benches of jarnic_ctrl on the RTL and on the synthesised gate netlist."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "jarnic_ctrl.sv"
GATES = ROOT / "build" / "jarnic_ctrl.v"
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

# bench, and the counts it must print
BENCHES = {
    "jarnic_ctrl_tb": ["failures"],
    "jarnic_ctrl_reset_tb": ["unknown_outputs", "failures"],
}


class BenchError(Exception):
    pass


def sources(design):
    if design == "rtl":
        return [], [RTL]
    if not GATES.is_file():
        raise BenchError(f"{GATES} is missing: run make netlists")
    for source in (RTL, ROOT / "rtl" / "synth.tcl"):
        if source.stat().st_mtime > GATES.stat().st_mtime:
            raise BenchError(f"{GATES} is older than {source}: run make netlists")
    models = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit model {model} is missing")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], models + [GATES]


def run(command, work):
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not run: {error}")
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def counts(output, names, label):
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{label} printed {len(values)} lines of {name}, not one:\n{output}")
        found[name] = int(values[0])
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="jarnic_logic_", dir="/tmp"))
    work.mkdir(parents=True, exist_ok=True)
    totals = {"failures": 0, "unknown_outputs": 0}

    try:
        for design in ("rtl", "gates"):
            defines, files = sources(design)
            for bench, names in BENCHES.items():
                label = f"{bench} on the {design}"
                image = work / f"{design}_{bench}.vvp"
                run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *defines, "-s", bench, "-o", str(image),
                     *map(str, files), str(ROOT / "tb" / f"{bench}.sv")], work)
                output = run(["vvp", "-n", str(image)], work)
                (work / f"{design}_{bench}.log").write_text(output)
                found = counts(output, names, label)
                for name, value in found.items():
                    totals[name] += value
                print(f"{label}: " + ", ".join(f"{name} {value}" for name, value in found.items()), file=sys.stderr)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in totals.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
