#!/usr/bin/env python3

import json
import sys

SUPPLIES = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vssd", "VNB": "vssd"}


def cell_ports(kit_spice):
    ports = {}
    with open(kit_spice) as lines:
        for line in lines:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def bit_names(module):
    """Name every net bit, preferring port names, then named wires over generated ones."""
    names = {}
    ranked = sorted(module["netnames"].items(),
                    key=lambda item: (item[0] not in module["ports"], item[1].get("hide_name", 0), item[0]))
    for name, net in ranked:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            # generated names hold $ and :, which SPICE reads as comments or separators
            if net.get("hide_name", 0):
                names[bit] = f"net{bit}"
            elif len(bits) == 1:
                names[bit] = name
            else:
                names[bit] = f"{name}[{index + net.get('offset', 0)}]"
    return names


def port_list(module):
    pins = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        if width == 1:
            pins.append(name)
        else:
            pins.extend(f"{name}[{index}]" for index in reversed(range(width)))
    return pins


def convert(json_path, kit_spice, top, spice_path):
    with open(json_path) as handle:
        module = json.load(handle)["modules"][top]
    kit = cell_ports(kit_spice)
    names = bit_names(module)

    # a port that is only a wire to another port, or a constant, has no cell to drive it
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            if not isinstance(bit, int):
                sys.exit(f"port {name} is tied to a constant; map constants to tie cells first")

    lines = [f".subckt {top} {' '.join(port_list(module) + ['vddd', 'vssd'])}"]
    unused = 0
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"cell {instance} of type {kind} is not in {kit_spice}")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1 or not isinstance(bits[0], int):
                    sys.exit(f"pin {pin} of {instance} is not a single net")
                nodes.append(names[bits[0]])
            else:
                unused += 1
                nodes.append(f"unused{unused}")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")

    with open(spice_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(module["cells"])


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: spice_netlist.py NETLIST.json KIT.spice TOP OUT.spice")
    count = convert(*sys.argv[1:])
    print(f"{sys.argv[3]}: {count} kit cells in {sys.argv[4]}")
