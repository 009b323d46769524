#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spice_netlist.py  Yosys JSON netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Write a mapped Yosys netlist as a SPICE subcircuit of standard cells.

Usage: spice_netlist.py NETLIST.json CELLS.spice TOP OUT.spice
"""
import json
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def cell_ports(spice_text):
    """Port order of every .subckt in a cell library's SPICE."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?=[ \t]|$))*)", spice_text):
        ports[match[1]] = match[2].split()
    return ports


def net_names(module):
    """Name each bit: a port's name where it has one, else its net's name."""
    names = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to the constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are one net")
            if len(port["bits"]) > 1:
                raise NetlistError(f"port {name} is a bus; the loop takes single bits")
            names[bit] = name
    for name, net in sorted(module["netnames"].items()):
        if len(net["bits"]) == 1 and isinstance(net["bits"][0], int):
            names.setdefault(net["bits"][0], re.sub(r"[^\w]", "_", name).strip("_") or "n")
    return names


def subcircuit(netlist, library, top, supplies=("VDD", "VSS")):
    if top not in netlist.get("modules", {}):
        raise NetlistError(f"module {top} is not in the netlist")
    module = netlist["modules"][top]
    names = net_names(module)
    ports = list(module["ports"])
    lines = [f".subckt {top} {' '.join(ports + list(supplies))}"]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"cell {kind} of {instance} is not in the cell library")
        nodes = []
        for pin in library[kind]:
            if pin in supplies:
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is not one net")
            nodes.append(names[bits[0]])
        label = re.sub(r"[^\w]", "", instance) or "cell"
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        raise NetlistError(__doc__.strip())
    netlist = json.loads(Path(argv[1]).read_text())
    library = cell_ports(Path(argv[2]).read_text())
    banner = ("* " + "-" * 76 + f"\n* {argv[3]}.spice  generated standard-cell netlist\n* " + "-" * 76 + "\n"
              f"* Written by flow/spice_netlist.py from the Yosys netlist of rtl/{argv[3]}.sv\n"
              "* (make logic). Do not edit.\n")
    Path(argv[4]).write_text(banner + subcircuit(netlist, library, argv[3]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        sys.exit(f"spice_netlist: {error}")
