"""Write a gate-level Verilog netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

Usage: python3 tools/netlist.py NETLIST.v OUT.spice

The cell port order comes from the kit's own SPICE library. Each instance names the copy of
its cell with junction areas that tools/cells.py writes (tdc_hd__NAME). Supplies are VDD and VSS
(wells on the rails).
"""
import os
import re
import sys

from cells import KIT_PREFIX, KIT_SPICE, PREFIX

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    if not ports:
        raise NetlistError(f"no subcircuits in {path}")
    return ports


def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    match = re.fullmatch(r"([A-Za-z_][\w$]*)\s*(?:\[(\d+)\])?", text)
    if not match:
        raise NetlistError(f"unsupported net expression: {text!r}")
    base, index = match.groups()
    base = base.strip("_") if base.startswith("_") else base
    if re.fullmatch(r"\d+", base):
        base = "n" + base
    return f"{base}_{index}" if index is not None else base


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)endmodule", text, re.S)
    if not module:
        raise NetlistError("no module found")
    name, port_list, body = module.groups()

    widths = {}
    directions = {}
    for direction, msb, lsb, names in re.findall(
        r"\b(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body
    ):
        for port in names.split(","):
            port = port.strip()
            directions[port] = direction
            widths[port] = (int(msb), int(lsb)) if msb else None

    ports = []
    scalar_directions = {}
    for port in (p.strip() for p in port_list.split(",")):
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        if widths[port] is None:
            bits = [port]
        else:
            msb, lsb = widths[port]
            step = -1 if msb >= lsb else 1
            bits = [f"{port}_{i}" for i in range(msb, lsb + step, step)]
        ports.extend(bits)
        scalar_directions.update((bit, directions[port]) for bit in bits)

    instances = []
    for cell, inst, pins in re.findall(r"\b(sky130_\w+)\s+(\S+)\s*\((.*?)\)\s*;", body, re.S):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            connections[pin] = net_name(net) if net.strip() else None
        instances.append((cell, inst, connections))

    aliases = [(net_name(a), net_name(b)) for a, b in re.findall(r"\bassign\s+([^=]+)=([^;]+);", body)]

    leftover = re.sub(r"\b(input|output|inout|wire)\b[^;]*;", "", body)
    leftover = re.sub(r"\bsky130_\w+\s+\S+\s*\(.*?\)\s*;", "", leftover, flags=re.S)
    leftover = re.sub(r"\bassign\s+[^;]+;", "", leftover)
    if leftover.strip():
        raise NetlistError(f"unparsed netlist text: {leftover.strip()[:80]!r}")
    if not instances:
        raise NetlistError("the module has no cell instances")
    return name, ports, scalar_directions, instances, aliases


def resolve_aliases(ports, aliases):
    """Map each aliased net onto one name, keeping port names."""
    rename = {}

    def find(net):
        while net in rename:
            net = rename[net]
        return net

    port_set = set(ports)
    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in port_set and b in port_set:
            raise NetlistError(f"ports {a} and {b} are joined by an assign; add a buffer")
        if a in port_set:
            rename[b] = a
        else:
            rename[a] = b
    return find


def instance_nodes(number, cell, inst, connections, cell_ports, find):
    """The nodes of one cell instance in the kit's port order, supplies on the rails."""
    if cell not in cell_ports:
        raise NetlistError(f"cell {cell} is not in the kit library")
    nodes = []
    for pin in cell_ports[cell]:
        if pin in SUPPLY:
            nodes.append(SUPPLY[pin])
        elif connections.get(pin):
            nodes.append(find(connections[pin]))
        elif pin in connections or pin in ("HI", "LO"):
            nodes.append(f"open_{number}_{pin}")
        else:
            raise NetlistError(f"{inst} ({cell}) leaves pin {pin} unconnected")
    unknown = set(connections) - set(cell_ports[cell])
    if unknown:
        raise NetlistError(f"{inst} ({cell}) has pins the kit cell lacks: {sorted(unknown)}")
    return nodes


def write_spice(name, ports, instances, aliases, cell_ports):
    find = resolve_aliases(ports, aliases)
    lines = [
        f"* {name}: generated by tools/netlist.py from the Yosys netlist; do not edit",
        f".subckt {name} {' '.join(ports)} VDD VSS",
    ]
    for number, (cell, inst, connections) in enumerate(instances):
        nodes = instance_nodes(number, cell, inst, connections, cell_ports, find)
        lines.append(f"X{number} {' '.join(nodes)} {PREFIX}{cell.removeprefix(KIT_PREFIX)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 tools/netlist.py NETLIST.v OUT.spice")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    try:
        cell_ports = kit_ports(os.path.join(pdk_root, KIT_SPICE))
        with open(argv[1]) as handle:
            name, ports, _, instances, aliases = parse(handle.read())
        text = write_spice(name, ports, instances, aliases, cell_ports)
    except (OSError, NetlistError) as error:
        sys.exit(f"netlist: {error}")
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"{argv[2]}: {len(instances)} cells, ports {' '.join(ports)}")


if __name__ == "__main__":
    main(sys.argv)
