#!/usr/bin/env python3
"""Device area of every block of the converter, from its netlists."""

import argparse
import ast
import operator
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cells import KIT_PREFIX, PREFIX  # noqa: E402
from size import logical_lines, spice_number  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DEVICE_PREFIX = "sky130_fd_pr__"
TOP = "tdc"
DRAWN = {"tdc_carray": ROOT / "build" / "layout" / "tdc_carray.gds"}
CONTROLLER = ROOT / "build" / "rtl" / "tdc_ctrl.spice"

# Wiring, spacing, wells and taps of a block that is not drawn, as a share of its device area
WIRING = 1.0

WIDTH_SUFFIX = re.compile(r"_(\d+)p(\d+)$")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(RuntimeError):
    pass


@dataclass
class Subckt:
    name: str
    defaults: dict
    instances: list = field(default_factory=list)


# netlists

def split_params(tokens, where):
    params = {}
    positional = []
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise AreaError(f"{where}: malformed parameter {token!r}")
            params[key.lower()] = value
        else:
            positional.append(token)
    return positional, params


def parse_subckts(text, filename="-"):
    """Every subcircuit in a SPICE text with its X instances: (where, model, params)."""
    subckts = {}
    current = None
    for number, body, _ in logical_lines(text):
        if not body or body.startswith("*"):
            continue
        tokens = body.split()
        where = f"{filename}:{number}"
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2 or current is not None:
                raise AreaError(f"{where}: bad or nested .subckt")
            _, defaults = split_params(tokens[2:], where)
            current = Subckt(tokens[1], defaults)
            continue
        if head.startswith(".ends"):
            if current is None:
                raise AreaError(f"{where}: .ends without .subckt")
            subckts[current.name] = current
            current = None
            continue
        if current is None or head.startswith("."):
            continue
        if head[0] == "x":
            positional, params = split_params(tokens[1:], where)
            if len(positional) < 2:
                raise AreaError(f"{where}: {tokens[0]} has no nodes or model")
            current.instances.append((where, tokens[0], positional[-1], len(positional) - 1, params))
        elif head[0] == "m":
            raise AreaError(f"{where}: {tokens[0]} is a bare MOSFET, the blocks call kit devices")
    if current is not None:
        raise AreaError(f"{filename}: .subckt {current.name} has no .ends")
    return subckts


def evaluate(text, scope, where):
    """A SPICE number or a {expression} over the parameters in scope."""
    if not (text.startswith("{") and text.endswith("}")):
        try:
            return spice_number(text)
        except ValueError:
            raise AreaError(f"{where}: bad value {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise AreaError(f"{where}: unknown parameter {node.id!r}")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AreaError(f"{where}: unsupported expression {text!r}")

    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError:
        raise AreaError(f"{where}: bad expression {text!r}") from None
    return walk(tree)


# areas

def device_area(device, nodes, values, where):
    """Area in um2 of one kit device: channel and diffusion, resistor body or capacitor plate."""
    def need(*keys):
        missing = [key for key in keys if key not in values]
        if missing:
            raise AreaError(f"{where}: {device} has no {', '.join(missing)}")
        return [values[key] for key in keys]

    if "fet" in device:
        expected = 4
        width, length, drain, source = need("w", "l", "ad", "as")
        area = width * length + drain + source
    elif device.startswith("res_"):
        expected = 3
        (length,) = need("l")
        suffix = WIDTH_SUFFIX.search(device)
        if "w" in values:
            width = values["w"]
        elif suffix:
            width = float(f"{suffix.group(1)}.{suffix.group(2)}")
        else:
            raise AreaError(f"{where}: {device} gives no width")
        area = width * length
    elif device.startswith("cap_"):
        expected = 2
        width, length = need("w", "l")
        area = width * length
    else:
        raise AreaError(f"{where}: no area rule for {device}")
    if nodes != expected:
        raise AreaError(f"{where}: {device} has {nodes} nodes, it needs {expected}")
    if area <= 0:
        raise AreaError(f"{where}: {device} has no area")
    return area * values.get("m", 1.0)


def cell_areas(path):
    """Area of every cell in a Liberty file, by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from None
    areas = {}
    headers = list(re.finditer(r'\bcell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', text))
    for index, header in enumerate(headers):
        end = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        match = re.search(r"\barea\s*:\s*([-+0-9.eE]+)\s*;", text[header.end():end])
        if match is not None:
            areas[header.group(1)] = float(match.group(1))
    if not areas:
        raise AreaError(f"{path}: no cell with an area")
    return areas


def subckt_area(name, library, cells, params=None, stack=()):
    """Device area of one subcircuit with its instance parameters, through its hierarchy."""
    if name in stack:
        raise AreaError(f"{name} instantiates itself")
    subckt = library[name]
    scope = {}
    for key, value in subckt.defaults.items():
        scope[key] = evaluate(value, scope, f".subckt {name}")
    scope.update(params or {})

    total = 0.0
    for where, instance, model, nodes, raw in subckt.instances:
        values = {key: evaluate(value, scope, where) for key, value in raw.items()}
        if model.lower().startswith(DEVICE_PREFIX):
            total += device_area(model[len(DEVICE_PREFIX):].lower(), nodes, values, where)
        elif model in library:
            total += values.pop("m", 1.0) * subckt_area(model, library, cells, values, stack + (name,))
        elif kit_cell(model) in cells:
            total += values.get("m", 1.0) * cells[kit_cell(model)]
        else:
            raise AreaError(f"{where}: {instance} calls {model}, which is neither a block nor a cell")
    return total


def kit_cell(model):
    return KIT_PREFIX + model[len(PREFIX):] if model.startswith(PREFIX) else model


def drawn_area(path):
    import gdstk

    if not Path(path).is_file():
        raise AreaError(f"no layout {path}; run make gds")
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise AreaError(f"{path} holds {len(tops)} top cells")
    box = tops[0].bounding_box()
    if box is None:
        raise AreaError(f"{path} is empty")
    (left, bottom), (right, top) = box
    return (right - left) * (top - bottom)


def block_table(library, cells, drawn, top=TOP):
    """Rows (block, instances, device area, estimate, drawn) for the instances of the top level."""
    if top not in library:
        raise AreaError(f"no .subckt {top}")
    rows = {}
    scope = {}
    for where, _, model, nodes, raw in library[top].instances:
        values = {key: evaluate(value, scope, where) for key, value in raw.items()}
        if model.lower().startswith(DEVICE_PREFIX):
            name = "devices"
            area = device_area(model[len(DEVICE_PREFIX):].lower(), nodes, values, where)
        elif model in library:
            name, area = model, subckt_area(model, library, cells, values, (top,))
        elif kit_cell(model) in cells:
            name, area = "buffers", cells[kit_cell(model)]
        else:
            raise AreaError(f"{where}: {model} is neither a block nor a cell")
        count, total = rows.get(name, (0, 0.0))
        rows[name] = (count + 1, total + area)

    table = []
    for name, (count, total) in rows.items():
        layout = drawn.get(name)
        estimate = layout if layout is not None else total * (1 + WIRING)
        table.append((name, count, total, estimate, layout is not None))
    return table


def format_table(table):
    lines = [f"{'block':<12} {'count':>5} {'device um2':>11} {'area um2':>10}  source"]
    for name, count, device, estimate, drawn in table:
        source = "drawn" if drawn else f"devices + {WIRING:.0%} wiring"
        lines.append(f"{name:<12} {count:>5} {device:>11.0f} {estimate:>10.0f}  {source}")
    device = sum(row[2] for row in table)
    estimate = sum(row[3] for row in table)
    lines.append(f"{'total':<12} {'':>5} {device:>11.0f} {estimate:>10.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path, default=ROOT / "spice", help="folder of *.spice blocks")
    parser.add_argument("--controller", type=Path, default=CONTROLLER)
    parser.add_argument("--liberty", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY)
    args = parser.parse_args(argv)

    try:
        files = sorted(args.spice.glob("*.spice"))
        if not files:
            raise AreaError(f"no *.spice in {args.spice}")
        if not args.controller.is_file():
            raise AreaError(f"no controller netlist {args.controller}; run make rtl")
        library = {}
        for path in files + [args.controller]:
            library.update(parse_subckts(path.read_text(), str(path)))
        cells = cell_areas(args.liberty)
        drawn = {name: drawn_area(path) for name, path in DRAWN.items()}
        print(format_table(block_table(library, cells, drawn)))
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
