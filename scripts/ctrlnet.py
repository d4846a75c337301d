#!/usr/bin/env python3
"""Type out cp_ctrl as built: the flow's final gate-level Verilog as a SPICE subcircuit of the
kit's sky130_fd_sc_hd cells, with vdd and vss on every cell's power and body pins.

    scripts/ctrlnet.py FINAL.v KIT_CELLS.spice OUT.spice

The port order is the one that cells/cenboost.spice instantiates. Cells without signal pins
(taps, fill) have no devices and are not in the flow's Verilog.
"""
import re
import sys

PORTS = ["clk", "rst_n", "en", "regulate", "skip", "pump_en", "rdy"]
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def fail(message):
    sys.exit(f"ctrlnet: {message}")


def kit_pins(path):
    """Pin order of each .subckt in the kit's cell netlist."""
    pins = {}
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def net_name(word):
    """A Verilog net as a SPICE node: escaped names lose the backslash, brackets become underscores."""
    word = word.strip()
    if word.startswith("\\"):
        word = word[1:]
    name = re.sub(r"[\[\]$.]", "_", word).strip("_")
    if not name:
        fail(f"empty net name from '{word}'")
    # the flow's numbered nets (_00_) would read as SPICE's ground
    return f"n{name}" if name[0].isdigit() else name


def parse(path):
    text = open(path).read()
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module or module.group(1) != "cp_ctrl":
        fail(f"{path} holds no module cp_ctrl")
    ports = [p.strip() for p in module.group(2).split(",")]
    if sorted(ports) != sorted(PORTS):
        fail(f"cp_ctrl's ports are {ports}, not {PORTS}")
    body = module.group(3)
    # statements end at ';', and escaped names end at a space, never at ';'
    instances = []
    for statement in re.split(r";\s*\n", body):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        if statement.startswith("assign"):
            fail(f"an assign is not typed out: '{statement}'")
        cell = re.match(r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", statement)
        if not cell:
            fail(f"unparsed statement '{statement}'")
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]+)\s*\)", cell.group(3)))
        # a pin starts the list or follows a comma; a dot inside an escaped name does neither
        if len(re.findall(r"(?:^|,)\s*\.\w+\s*\(", cell.group(3))) != len(pins):
            fail(f"unparsed connections in '{statement}'")
        instances.append((cell.group(1), net_name(cell.group(2)), pins))
    return instances


def main():
    if len(sys.argv) != 4:
        fail("usage: ctrlnet.py FINAL.v KIT_CELLS.spice OUT.spice")
    final, kit, out = sys.argv[1:]
    pins = kit_pins(kit)
    instances = parse(final)
    if not instances:
        fail(f"no cells in {final}")
    lines = [
        f"* cp_ctrl as built: typed out by scripts/ctrlnet.py from {final}",
        "* cells from the kit's sky130_fd_sc_hd spice library; wires are not extracted",
        "",
        f".subckt cp_ctrl {' '.join(PORTS)} vdd vss",
    ]
    for cell, name, connections in instances:
        if cell not in pins:
            fail(f"{cell} is not in {kit}")
        nodes = []
        for pin in pins[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in connections:
                nodes.append(net_name(connections[pin]))
            else:
                # an output left open (clkload cells have none; a flop's unused Q_N has a pin)
                nodes.append(f"open_{name}_{pin}")
        extra = set(connections) - set(pins[cell])
        if extra:
            fail(f"{name} connects {sorted(extra)}, which {cell} has no pin for")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
    lines += [".ends cp_ctrl", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"ctrlnet: {len(instances)} cells into {out}")


if __name__ == "__main__":
    main()
