"""Pin capacitances and NLDM delay tables of single cells, read from a Liberty file."""
import re

import numpy as np

GROUP = re.compile(r'(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{')
ATTRIBUTE = re.compile(r'(\w+)\s*:\s*"?([^";]*)"?\s*;')
TABLE = re.compile(r'(index_1|index_2|values)\s*\(\s*(.*?)\s*\)\s*;', re.S)
ASYNCHRONOUS = ("clear", "preset")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibertyError(Exception):
    pass


def block_end(text, start):
    """Index just past the brace that closes the group opened at text[start - 1]."""
    depth = 1
    position = start
    while depth:
        opening = text.find("{", position)
        closing = text.find("}", position)
        if closing < 0:
            raise LibertyError("unbalanced braces")
        if 0 <= opening < closing:
            depth += 1
            position = opening + 1
        else:
            depth -= 1
            position = closing + 1
    return position


def groups(text, kind):
    """(argument, body) of each group of one kind directly inside text."""
    found = []
    position = 0
    while True:
        match = GROUP.search(text, position)
        if not match:
            return found
        end = block_end(text, match.end())
        if match.group(1) == kind:
            found.append((match.group(2), text[match.end():end - 1]))
        position = end


def own_attributes(body):
    """The simple attributes of a group, without those of its subgroups."""
    flat = []
    position = 0
    while True:
        match = GROUP.search(body, position)
        if not match:
            flat.append(body[position:])
            break
        flat.append(body[position:match.start()])
        position = block_end(body, match.end())
    return dict(ATTRIBUTE.findall("".join(flat)))


def numbers(text):
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", text.replace("\\", " "))]


class Table:
    """One NLDM table: input transition (ns) by load (pF)."""

    def __init__(self, body):
        parts = dict(TABLE.findall(body))
        if "values" not in parts or "index_1" not in parts:
            raise LibertyError("table without index_1 or values")
        self.slews = np.array(numbers(parts["index_1"]))
        self.loads = np.array(numbers(parts.get("index_2", "0")))
        self.values = np.array(numbers(parts["values"])).reshape(len(self.slews), len(self.loads))

    def __call__(self, slew, load):
        by_load = [np.interp(load, self.loads, row) for row in self.values]
        return float(np.interp(slew, self.slews, by_load))


class Cell:
    def __init__(self, name, body):
        self.name = name
        self.inputs = {}
        self.outputs = {}
        for pin, pin_body in groups(body, "pin"):
            attributes = own_attributes(pin_body)
            direction = attributes.get("direction")
            if direction == "input":
                self.inputs[pin] = float(attributes["capacitance"])
            elif direction == "output":
                self.outputs[pin] = self.arcs(pin_body)
            else:
                raise LibertyError(f"{name} pin {pin}: direction {direction!r}")

    @staticmethod
    def arcs(pin_body):
        arcs = []
        for _, timing in groups(pin_body, "timing"):
            attributes = own_attributes(timing)
            tables = {kind: Table(table) for kind, table in
                      ((kind, body) for kind in DELAY_TABLES for _, body in groups(timing, kind))}
            if attributes.get("related_pin") and tables:
                arcs.append((attributes.get("timing_type", "combinational"), tables))
        return arcs

    def delays(self, pin, slew, load):
        """Mean rise and fall delay and transition (ns) over the timing arcs of an output.
        An asynchronous clear or preset only acts in reset, so it counts only where the
        output has no other arc."""
        arcs = [arc for arc in self.outputs[pin] if arc[0] not in ASYNCHRONOUS] or self.outputs[pin]
        if not arcs:
            return None
        result = {}
        for kind in DELAY_TABLES:
            values = [tables[kind](slew, load) for _, tables in arcs if kind in tables]
            if not values:
                raise LibertyError(f"{self.name} pin {pin} has no {kind}")
            result[kind] = sum(values) / len(values)
        return result


def read_cells(path, names):
    """The named cells of a Liberty file."""
    with open(path) as handle:
        text = handle.read()
    cells = {}
    for name in names:
        match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
        if not match:
            raise LibertyError(f"{path} has no cell {name}")
        cells[name] = Cell(name, text[match.end():block_end(text, match.end()) - 1])
    return cells
