"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import json
import sys

SUPPLIES = ["VDD", "VSS"]
CONSTANTS = {"0": "VSS", "1": "VDD"}


def read_kit_ports(path):
    ports = {}
    with open(path) as spice:
        for line in spice:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def bit_name(name, index, width):
    return name if width == 1 else f"{name}_{index}"


def name_nets(module):
    names = {}
    for port, entry in module["ports"].items():
        for index, bit in enumerate(entry["bits"]):
            if bit in names:
                sys.exit(f"port {port} shares a net with {names[bit]}, buffer one of them")
            names[bit] = bit_name(port, index, len(entry["bits"]))

    public = [(name, net) for name, net in module["netnames"].items() if not net["hide_name"]]
    for name, net in sorted(public):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = bit_name(name, index, len(net["bits"]))
    return names


def net(names, bit):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            sys.exit(f"undefined constant '{bit}' in the netlist")
        return CONSTANTS[bit]
    if bit not in names:
        name = f"n{bit}"
        if name in names.values():
            sys.exit(f"net name {name} is taken by a signal of the design")
        names[bit] = name
    return names[bit]


def convert(netlist, kit_ports, top, header):
    module = netlist["modules"].get(top)
    if module is None:
        sys.exit(f"module {top} not found")
    names = name_nets(module)

    instances = []
    for cell in module["cells"].values():
        kind = cell["type"]
        if kind not in kit_ports:
            sys.exit(f"cell type {kind} is not in the kit's SPICE")
        pins = [pin for pin in kit_ports[kind] if pin not in SUPPLIES]
        if sorted(pins) != sorted(cell["connections"]):
            sys.exit(f"pins of {kind} do not match the kit's SPICE")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            else:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"pin {pin} of {kind} is not one bit wide")
                nodes.append(net(names, bits[0]))
        instances.append((kind, nodes))

    # sorted so that the text does not depend on the order of Yosys's cell table
    instances.sort()
    ports = [names[bit] for entry in module["ports"].values() for bit in entry["bits"]]
    lines = [f"* {header}", f".subckt {top} {' '.join(ports + SUPPLIES)}"]
    for number, (kind, nodes) in enumerate(instances, start=1):
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("--kit-spice", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("--header", required=True, help="text of the first comment line")
    args = parser.parse_args()

    with open(args.netlist) as source:
        netlist = json.load(source)
    sys.stdout.write(convert(netlist, read_kit_ports(args.kit_spice), args.top, args.header))


if __name__ == "__main__":
    main()
