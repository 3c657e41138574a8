"""Forward bias of every MOSFET's source and drain junction against its body.

The deck's netlist is flattened below one instance to the kit's MOSFETs, with node names as
ngspice gives them (xtdc.xcomp.well). The devices are grouped by type and body, and for each
group the deck folds the highest diffusion voltage (PMOS) or the lowest (NMOS) into one
vector against the body, so the trace holds a few vectors instead of every node.
"""
import re

import numpy as np

MOSFET = re.compile(r"sky130_fd_pr__\w*?([np])fet\w*$")
GROUND = {"0", "gnd"}
KIT_PREFIX = "sky130_fd_pr__"


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with comments dropped and continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def words(line):
    """Tokens of an instance line without its parameters (key=value, braces allowed)."""
    line = re.sub(r"\{[^}]*\}", "{}", line)
    line = re.sub(r"\s*=\s*", "=", line)
    return [word for word in line.split() if "=" not in word]


def parse(texts):
    """Subcircuits of one or more netlist texts: name -> (ports, instances), and the
    top-level instances. An instance is (name, nodes, target)."""
    subckts, top, current = {}, [], None
    for text in texts:
        for line in logical_lines(text):
            tokens = words(line)
            if not tokens:
                continue
            head = tokens[0]
            if head == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {tokens[1]} opens inside {current}")
                if len(tokens) < 2:
                    raise NetlistError(f"unnamed subcircuit: {line!r}")
                current = tokens[1]
                subckts[current] = (tokens[2:], [])
            elif head == ".ends":
                if current is None:
                    raise NetlistError(f".ends with no open subcircuit: {line!r}")
                current = None
            elif head.startswith("x"):
                if len(tokens) < 3:
                    raise NetlistError(f"instance with no nodes: {line!r}")
                instance = (head, tokens[1:-1], tokens[-1])
                (subckts[current][1] if current is not None else top).append(instance)
        if current is not None:
            raise NetlistError(f"subcircuit {current} is not closed")
    return subckts, top


def flatten(subckts, instance):
    """Every MOSFET below one instance: (path, type 'n' or 'p', drain, source, body)."""
    devices = []

    def walk(path, nodes, target, mapping):
        found = MOSFET.match(target)
        if found:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a MOSFET needs four nodes, has {len(nodes)}")
            drain, _, source, body = (mapping(node) for node in nodes)
            devices.append((path, found.group(1), drain, source, body))
            return
        if target not in subckts:
            # the kit's resistors and capacitors hold no junction of their own
            if target.startswith(KIT_PREFIX):
                return
            raise NetlistError(f"{path}: subcircuit {target} is not defined")
        ports, children = subckts[target]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {target} has {len(ports)} ports, instance gives {len(nodes)}")
        outer = {port: mapping(node) for port, node in zip(ports, nodes)}

        def inner(node, outer=outer, path=path):
            if node in outer:
                return outer[node]
            if node in GROUND:
                return "0"
            return f"{path}.{node}"

        for name, child_nodes, child_target in children:
            walk(f"{path}.{name}", child_nodes, child_target, inner)

    name, nodes, target = instance
    if target not in subckts:
        raise NetlistError(f"{name}: subcircuit {target} is not defined")
    walk(name, nodes, target, lambda node: "0" if node in GROUND else node)
    if not devices:
        raise NetlistError(f"{name}: no MOSFET found")
    return devices


def body_groups(devices):
    """(type, body) -> sorted diffusion nodes other than the body itself."""
    groups = {}
    for _, kind, drain, source, body in devices:
        nodes = groups.setdefault((kind, body), set())
        nodes.update(node for node in (drain, source) if node != body)
    return {key: sorted(nodes) for key, nodes in sorted(groups.items()) if nodes}


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def group_vector(index):
    return f"junction{index}"


def control_lines(groups):
    """ngspice lines that leave one vector a group, the group's worst forward bias at each
    time point. The pointwise maximum is (a + b + |a - b|) / 2."""
    lines = []
    for index, ((kind, body), nodes) in enumerate(groups.items()):
        sign = "" if kind == "p" else "-"
        lines.append(f"* group {index}: {'PMOS' if kind == 'p' else 'NMOS'} body {body}, {len(nodes)} nodes")
        lines.append(f"let fold = {sign}{voltage(nodes[0])}")
        for node in nodes[1:]:
            lines.append(f"let next = {sign}{voltage(node)}")
            lines.append("let fold = 0.5 * (fold + next + abs(fold - next))")
        body_term = f"- {voltage(body)}" if kind == "p" else f"+ {voltage(body)}"
        lines.append(f"let {group_vector(index)} = fold {body_term}")
    return lines


def describe(groups):
    return [f"{'PMOS' if kind == 'p' else 'NMOS'} body {body}" for kind, body in groups]


def each_worst(trace, groups, windows):
    """Worst forward bias of each group inside the windows: [(volts, group label, time)].
    Each group's vector must be in the trace, and every window must hold trace points."""
    if "time" not in trace:
        raise NetlistError("trace has no time column")
    time = trace["time"]
    inside = np.zeros(len(time), dtype=bool)
    for low, high in windows:
        span = (time >= low) & (time <= high)
        if not span.any():
            raise NetlistError(f"no trace point between {low * 1e9:.1f} ns and {high * 1e9:.1f} ns")
        inside |= span
    out = []
    for index, label in enumerate(describe(groups)):
        name = group_vector(index)
        if name not in trace:
            raise NetlistError(f"trace lacks {name} ({label})")
        values = np.where(inside, trace[name], -np.inf)
        at = int(np.argmax(values))
        out.append((float(values[at]), label, float(time[at])))
    if not out:
        raise NetlistError("no junction group to judge")
    return out


def worst(trace, groups, windows):
    """The worst of each_worst: (volts, group label, time)."""
    return max(each_worst(trace, groups, windows), key=lambda item: item[0])
