#!/usr/bin/env python3
# Routed controller to SPICE

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_sc_hd"
PORTS = ["clk", "rst_n", "speed", "fast", "ready"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Cells with no transistors, left out of the netlist
EMPTY_CELLS = re.compile(rf"{KIT}__(fill_\d+|tapvpwrvgnd_1)$")


class NetlistError(ValueError):
    pass


def kit_file(*parts):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(pdk, "sky130A", "libs.ref", KIT, *parts)
    if not path.exists():
        raise NetlistError(f"{path} is missing")
    return path


def cell_ports(path):
    """{cell: [ports]} from the kit's SPICE library."""
    found = {}
    for words in (line.split() for line in path.read_text().splitlines()):
        if words and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    return found


def cell_outputs(path):
    """{cell: {output pins}} from the kit's LEF."""
    found, cell, pin = {}, None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            cell, pin = words[1], None
            found[cell] = set()
        elif words[:1] == ["PIN"] and cell:
            pin = words[1]
        elif words[:2] == ["DIRECTION", "OUTPUT"] and cell and pin:
            found[cell].add(pin)
    return found


def tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    for match in re.finditer(r"\\(\S+)|([A-Za-z_][\w$]*)|(\S)", text):
        yield match[1] or match[2] or match[3]


def read_verilog(path):
    """(ports, [(cell, instance, {pin: net})]) of a flat structural netlist."""
    words = list(tokens(path.read_text()))
    ports, instances, position = [], [], 0

    def take(expected=None):
        nonlocal position
        if position >= len(words):
            raise NetlistError(f"{path} ends early")
        word = words[position]
        position += 1
        if expected and word != expected:
            raise NetlistError(f"{path}: '{expected}' expected, '{word}' found")
        return word

    take("module")
    take()
    take("(")
    while (word := take()) != ")":
        if word != ",":
            ports.append(word)
    take(";")
    while (word := take()) != "endmodule":
        if word in ("input", "output", "wire"):
            name = take()
            if name == "[":
                raise NetlistError(f"{path}: bus declarations are not read")
            take(";")
        elif word.startswith(KIT + "__"):
            cell, instance, pins = word, take(), {}
            take("(")
            while (mark := take()) != ")":
                if mark == ",":
                    continue
                if mark != ".":
                    raise NetlistError(f"{path}: {instance} has a connection by order")
                pin = take()
                take("(")
                net = take()
                if net == ")":
                    net = None
                else:
                    take(")")
                pins[pin] = net
            take(";")
            instances.append((cell, instance, pins))
        else:
            raise NetlistError(f"{path}: '{word}' is not read")
    return ports, instances


def read_def_masters(path):
    text = path.read_text()
    section = re.search(r"(?ms)^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text)
    if not section:
        raise NetlistError(f"{path} has no COMPONENTS")
    return dict(re.findall(r"(?m)^\s*-\s+(\S+)\s+(\S+)", section[1]))


def read_spef_caps(path):
    """{net: total capacitance in F} of the extracted wires."""
    text = path.read_text()
    unit = re.search(r"(?m)^\*C_UNIT\s+(\S+)\s+(PF|FF)\s*$", text)
    if not unit:
        raise NetlistError(f"{path} has no *C_UNIT in PF or FF")
    scale = float(unit[1]) * (1e-12 if unit[2] == "PF" else 1e-15)
    names = {key: re.sub(r"\\(.)", r"\1", name) for key, name in re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text)}
    caps = {}
    for key, total in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)", text):
        caps[names.get(key, key)] = float(total) * scale
    if not caps:
        raise NetlistError(f"{path} has no *D_NET")
    return caps


def node(net):
    if net.lower() in PORTS:
        return net.upper()
    return re.sub(r"\W", "_", net)


def ready_periods():
    match = re.search(r"parameter\s+int\s+READY_PERIODS\s*=\s*(\d+)", (ROOT / "rtl" / "fresma_ctrl.sv").read_text())
    if not match:
        raise NetlistError("rtl/fresma_ctrl.sv sets no READY_PERIODS")
    return int(match[1])


def convert(results, output):
    library = cell_ports(kit_file("spice", f"{KIT}.spice"))
    outputs = cell_outputs(kit_file("lef", f"{KIT}.lef"))
    ports, instances = read_verilog(results / "6_final.v")
    masters = read_def_masters(results / "6_final.def")
    caps = read_spef_caps(results / "6_final.spef")

    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"the routed controller has the ports {ports}, not {PORTS}")

    # Check the netlist against the layout
    placed = {name.replace("\\", ""): master for name, master in masters.items()}
    for cell, instance, _ in instances:
        if placed.get(instance) != cell:
            raise NetlistError(f"{instance} ({cell}) is not placed as such in 6_final.def")
    listed = {instance for _, instance, _ in instances}
    left_out = Counter(master for name, master in placed.items() if name not in listed)
    if unknown := [master for master in left_out if not EMPTY_CELLS.match(master)]:
        raise NetlistError(f"6_final.def holds cells that 6_final.v lacks: {sorted(unknown)}")

    # Write one line a cell, pins in the kit's order
    lines = []
    for cell, instance, pins in sorted(instances, key=lambda item: node(item[1])):
        if cell not in library:
            raise NetlistError(f"{cell} is not in the kit's SPICE library")
        nodes = []
        for pin in library[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(node(pins[pin]))
            elif pin in outputs.get(cell, ()):
                nodes.append(node(f"{instance}_{pin}_open"))
            else:
                raise NetlistError(f"{instance} ({cell}) leaves its input {pin} open")
        if extra := set(pins) - set(library[cell]):
            raise NetlistError(f"{instance} ({cell}) connects pins that the kit's subcircuit lacks: {sorted(extra)}")
        lines.append(f"X{node(instance)} {' '.join(nodes)} {cell}")

    used = {node(net) for _, _, pins in instances for net in pins.values() if net}
    wires = [f"CW{name} {name} VSS {value * 1e15:.3f}f" for name, value in sorted((node(net), cap) for net, cap in caps.items())
             if name in used and value > 0]
    if unnamed := sorted(set(map(node, caps)) - used - {port.upper() for port in PORTS}):
        raise NetlistError(f"6_final.spef names nets that 6_final.v lacks: {unnamed[:5]}")

    shown = ", ".join(f"{count} {master.removeprefix(KIT + '__')}" for master, count in sorted(left_out.items()))
    text = "\n".join([
        "* Fresma controller, gate netlist",
        "* Generated by flow/gates_to_spice.py from the routed controller of flow/ctrl_flow.sh (6_final.v, 6_final.def and",
        "* 6_final.spef). Do not edit: run both again after any change to the RTL, its count or the flow.",
        f"* READY_PERIODS {ready_periods()}, as set in rtl/fresma_ctrl.sv when this file was written.",
        f"* Left out: {shown} cells, whose subcircuits in the kit hold no device.",
        "* Each net carries its extracted wire capacitance, lumped to VSS.",
        "",
        ".subckt fresma_ctrl VDD VSS CLK RST_N SPEED FAST READY",
        "",
        "* Cells",
        *lines,
        "",
        "* Wires",
        *wires,
        ".ends fresma_ctrl",
        "",
    ])
    output.write_text(text)
    return len(lines), len(wires), shown


def main():
    parser = argparse.ArgumentParser(description="Type the routed controller into SPICE with the kit's cells.")
    parser.add_argument("--results", type=Path, default=ROOT / "build/ctrl/flow/results/sky130hd/fresma_ctrl/base",
                        help="the flow's results folder")
    parser.add_argument("--output", type=Path, default=ROOT / "spice/levels/fresma_ctrl.spice")
    arguments = parser.parse_args()
    print(f"gates_to_spice: reading {arguments.results}")
    try:
        cells, wires, shown = convert(arguments.results, arguments.output)
    except (NetlistError, OSError) as error:
        sys.exit(f"gates_to_spice: {error}")
    print(f"gates_to_spice: wrote {arguments.output} with {cells} cells and {wires} wire capacitors; left out {shown}")


if __name__ == "__main__":
    main()
