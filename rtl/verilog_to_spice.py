"""Gate-level Verilog from Yosys to a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Pins a cell may leave open, such as the unused side of conb_1
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "SUM", "COUT"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"


class NetlistError(Exception):
    pass


def kit_subcircuits(path):
    pins = {}
    text = Path(path).read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = match.group(2).split()
    if not pins:
        raise NetlistError(f"{path} holds no .subckt")
    return pins


def plain_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name):
        raise NetlistError(f"net or instance name {name!r} is not a plain identifier (bit-blast buses first)")
    return name


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if statement:
            yield statement


def parse_module(text):
    module = None
    ports = []
    directions = {}
    wires = set()
    instances = []
    aliases = []

    for statement in statements(text):
        # endmodule has no semicolon, so it opens the statement after it
        if statement.split()[0] == "endmodule":
            if module is None:
                raise NetlistError("endmodule without module")
            statement = statement[len("endmodule"):].strip()
            if not statement:
                continue

        keyword = statement.split()[0]
        if keyword == "module":
            if module is not None:
                raise NetlistError("more than one module in the netlist")
            match = re.fullmatch(rf"module ({IDENTIFIER}) ?\((.*)\)", statement)
            if not match:
                raise NetlistError(f"cannot read module header: {statement}")
            module = plain_name(match.group(1))
            ports = [plain_name(port) for port in match.group(2).split(",") if port.strip()]
        elif keyword in ("input", "output", "inout", "wire"):
            match = re.fullmatch(rf"{keyword} ({IDENTIFIER})", statement)
            if not match:
                raise NetlistError(f"cannot read declaration (vectors are not mapped): {statement}")
            name = plain_name(match.group(1))
            if keyword == "wire":
                wires.add(name)
            else:
                directions[name] = keyword
        elif keyword == "assign":
            match = re.fullmatch(rf"assign ({IDENTIFIER}) = ({IDENTIFIER})", statement)
            if not match:
                raise NetlistError(f"cannot map assign: {statement}")
            aliases.append((plain_name(match.group(1)), plain_name(match.group(2))))
        else:
            match = re.fullmatch(rf"({IDENTIFIER}) ({IDENTIFIER}) ?\((.*)\)", statement)
            if not match:
                raise NetlistError(f"cannot read statement: {statement}")
            connections = {}
            body = match.group(3).strip()
            for item in re.split(r"\s*,\s*", body) if body else []:
                pin = re.fullmatch(rf"\.({IDENTIFIER}) ?\( ?({IDENTIFIER})? ?\)", item)
                if not pin:
                    raise NetlistError(f"cannot map connection {item!r} of {match.group(2)}")
                if pin.group(2) is not None:
                    connections[plain_name(pin.group(1))] = plain_name(pin.group(2))
            instances.append((match.group(1), plain_name(match.group(2)), connections))

    if module is None:
        raise NetlistError("no module in the netlist")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, directions, instances, aliases


def resolve_aliases(ports, aliases):
    rename = {}
    for left, right in aliases:
        left = rename.get(left, left)
        right = rename.get(right, right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise NetlistError(f"assign {left} = {right} joins two ports, which needs a buffer cell")
        kept, dropped = (left, right) if left in ports else (right, left)
        for name, target in list(rename.items()):
            if target == dropped:
                rename[name] = kept
        rename[dropped] = kept
    return rename


def convert(verilog_text, kit_pins, port_order, header):
    module, ports, directions, instances, aliases = parse_module(verilog_text)
    if sorted(port_order) != sorted(ports):
        raise NetlistError(f"port list {port_order} does not match the module's ports {ports}")
    if any(direction == "inout" for direction in directions.values()):
        raise NetlistError("inout ports are not mapped")
    rename = resolve_aliases(ports, aliases)

    lines = [header, "", f".subckt {module} VDD VSS {' '.join(port_order)}"]
    driven = set()
    used_names = set()
    for cell, instance, connections in instances:
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} (instance {instance}) is not in the kit's SPICE")
        pins = kit_pins[cell]
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{cell} has no pin {', '.join(sorted(unknown))} (instance {instance})")
        name = f"x{instance}"
        if name in used_names:
            raise NetlistError(f"instance name {name} appears twice")
        used_names.add(name)

        nodes = []
        for pin in pins:
            if pin in connections:
                if pin in SUPPLIES:
                    raise NetlistError(f"supply pin {pin} of {instance} is connected in the Verilog")
                net = rename.get(connections[pin], connections[pin])
                if net in ("VDD", "VSS"):
                    raise NetlistError(f"net {net} of {instance} collides with a supply name")
                nodes.append(net)
                if pin in OUTPUT_PINS:
                    driven.add(net)
            elif pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in OUTPUT_PINS:
                nodes.append(f"{instance}_{pin}_open")
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        lines.append(f"{name} {' '.join(nodes)} {cell}")

    for port in ports:
        if directions[port] == "output" and port not in driven:
            raise NetlistError(f"output {port} is driven by no cell")
    lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="gate-level Verilog written by Yosys")
    parser.add_argument("output", type=Path, help="SPICE subcircuit to write")
    parser.add_argument("--ports", required=True, help="signal ports of the .subckt line, in order")
    parser.add_argument("--source", default=None, help="RTL that the gate-level Verilog was synthesised from")
    parser.add_argument("--kit-spice", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    args = parser.parse_args(argv)

    source = f" (synthesised by Yosys from {args.source})" if args.source else ""
    header = (f"* Generated by rtl/verilog_to_spice.py from {args.verilog}{source}; do not edit\n"
              f"* Cells and pin order from {args.kit_spice.name}, VPWR and VPB on VDD, VGND and VNB on VSS")
    try:
        text = convert(args.verilog.read_text(), kit_subcircuits(args.kit_spice), args.ports.split(), header)
    except (NetlistError, OSError) as error:
        print(f"error: {args.verilog}: {error}", file=sys.stderr)
        return 1

    partial = args.output.with_name(args.output.name + ".partial")
    partial.write_text(text)
    partial.replace(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
