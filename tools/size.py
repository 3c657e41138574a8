#!/usr/bin/env python3
"""gm/ID and FO4 tables for the 1.8 V devices, then the sizes used in spice/*.spice."""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

LENGTHS = (0.15, 0.5, 1.0)
WIDTH = 2.0
VDS = 0.9
VGS_STEP = 0.025
VGS_PRINTED = np.round(np.arange(0.2, 1.8001, 0.1), 3)
RATIOS = (1.0, 1.5, 2.0, 3.0)
FO4_WN = 0.65
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
WIDTH_SUFFIX = re.compile(r"_(\d+)p(\d+)$")


class SizeError(RuntimeError):
    pass


# instance lines

@dataclass
class Instance:
    file: str
    line: int
    subckt: str
    name: str
    device: str
    w: str
    l: str
    comment: str


def spice_number(text):
    """Value of a SPICE number such as 2.5, 1e-6 or 40f."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1) + (match.group(2) or ""))
    suffix = (match.group(3) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def check_value(text, where):
    if text.startswith("{") and text.endswith("}") and len(text) > 2:
        return text
    try:
        spice_number(text)
    except ValueError:
        raise ValueError(f"{where}: bad value {text!r}") from None
    return text


def split_comment(line):
    match = re.search(r"\s[$;]", line)
    if match is None:
        return line, ""
    return line[:match.start()], line[match.end():].strip()


def logical_lines(text):
    """Lines with '+' continuations joined, each with the number of its first line."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: continuation with nothing to continue")
            first, body, comment = joined[-1]
            extra_body, extra_comment = split_comment(" " + stripped[1:])
            joined[-1] = (first, body + " " + extra_body.strip(),
                          " ".join(c for c in (comment, extra_comment) if c))
            continue
        body, comment = split_comment(stripped)
        joined.append((number, body.strip(), comment))
    return joined


def parse_params(tokens, where):
    params = {}
    for token in tokens:
        key, _, value = token.partition("=")
        if not key or not value:
            raise ValueError(f"{where}: malformed parameter {token!r}")
        params[key.lower()] = check_value(value, where)
    return params


def kit_instance(name, tokens, where):
    """An X line: returns (device, W, L), or None when it calls no kit device."""
    positional = [t for t in tokens if "=" not in t]
    params = parse_params([t for t in tokens if "=" in t], where)
    if not positional:
        raise ValueError(f"{where}: {name} has no nodes or subcircuit")
    model = positional[-1]
    nodes = positional[:-1]
    if not model.lower().startswith("sky130_fd_pr__"):
        return None
    device = model[len("sky130_fd_pr__"):]
    if "fet" in device:
        needed, keys = 4, ("w", "l")
    elif device.startswith("res_"):
        needed, keys = 3, ("l",)
    elif device.startswith("cap_"):
        needed, keys = 2, ("w", "l")
    else:
        return None
    if len(nodes) != needed:
        raise ValueError(f"{where}: {name} has {len(nodes)} nodes, {device} needs {needed}")
    missing = [k.upper() for k in keys if k not in params]
    if missing:
        raise ValueError(f"{where}: {name} has no {' or '.join(missing)}")
    width = params.get("w")
    if width is None:
        suffix = WIDTH_SUFFIX.search(device)
        if suffix is None:
            raise ValueError(f"{where}: {name} gives no width")
        width = f"{suffix.group(1)}.{suffix.group(2)}"
    return device, width, params["l"]


def parse_instances(text, filename="-"):
    """Every MOSFET, resistor and capacitor instance in a SPICE text."""
    instances = []
    subckt = "(top)"
    for number, body, comment in logical_lines(text):
        if not body or body.startswith("*"):
            continue
        tokens = body.split()
        where = f"{filename}:{number}"
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            subckt = tokens[1]
            continue
        if head.startswith(".ends"):
            subckt = "(top)"
            continue
        if head.startswith("."):
            continue
        kind = head[0]
        name = tokens[0]
        if kind == "x":
            found = kit_instance(name, tokens[1:], where)
            if found is None:
                continue
            device, width, length = found
        elif kind == "m":
            if len(tokens) < 6:
                raise ValueError(f"{where}: {name} needs four nodes and a model")
            params = parse_params([t for t in tokens[6:] if "=" in t], where)
            if "w" not in params or "l" not in params:
                raise ValueError(f"{where}: {name} has no W or L")
            device, width, length = tokens[5], params["w"], params["l"]
        elif kind in "rc":
            if len(tokens) < 4:
                raise ValueError(f"{where}: {name} needs two nodes and a value")
            value = tokens[3]
            if "=" in value:
                value = parse_params([value], where).popitem()[1]
            device = f"{kind.upper()} {check_value(value, where)}"
            width = length = ""
        else:
            continue
        instances.append(Instance(filename, number, subckt, name, device, width, length, comment))
    return instances


def format_instances(instances):
    header = ("file", "subckt", "instance", "device", "W", "L", "comment")
    rows = [(Path(i.file).name, i.subckt, i.name, i.device, i.w, i.l, i.comment) for i in instances]
    widths = [max(len(r[k]) for r in rows + [header]) for k in range(len(header) - 1)]
    lines = []
    for row in [header] + rows:
        cells = [cell.ljust(width) for cell, width in zip(row, widths)]
        lines.append("  ".join(cells + [row[-1]]).rstrip())
    return "\n".join(lines)


# ngspice decks

def mos(name, kind, drain, gate, source, width, length):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {source} {DEVICES[kind]} W={width:g} L={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def probe(kind, index, quantity):
    return f"@m.x{kind[0]}{index}.m{DEVICES[kind]}[{quantity}]"


def deck():
    lines = ["* size: gm/ID sweeps and FO4 delay", f".lib {MODELS} tt", ".temp 27", ""]

    # gm/ID sweeps, pfet mirrored into negative voltages
    lines += ["VGN gn 0 0", f"VDN dn 0 {VDS}", "VGP gp 0 0", f"VDP dp 0 {-VDS}"]
    for index, length in enumerate(LENGTHS):
        lines.append(mos(f"XN{index}", "nfet", "dn", "gn", "0", WIDTH, length))
        lines.append(mos(f"XP{index}", "pfet", "dp", "gp", "0", WIDTH, length))

    # FO4 chains, one per PMOS/NMOS ratio
    lines += ["", ".subckt inv a y vdd wn=1 wp=1",
              "XN y a 0 0 sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} "
              "pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
              "XP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={wp*0.29} as={wp*0.29} "
              "pd={2*(wp+0.29)} ps={2*(wp+0.29)}",
              ".ends inv", "", "VDD vdd 0 1.8",
              "VIN src 0 PWL(0 0 0.5n 0 0.55n 1.8 2.5n 1.8 2.55n 0)"]
    for index, ratio in enumerate(RATIOS):
        sizes = f"wn={FO4_WN} wp={FO4_WN * ratio:g}"
        lines.append(f"XS{index} src a{index} vdd inv {sizes}")
        for load in range(3):
            lines.append(f"XSL{index}_{load} a{index} sa{index}_{load} vdd inv {sizes}")
        lines.append(f"XD{index} a{index} b{index} vdd inv {sizes}")
        for load in range(4):
            lines.append(f"XL{index}_{load} b{index} c{index}_{load} vdd inv {sizes}")
            lines.append(f"XLL{index}_{load} c{index}_{load} d{index}_{load} vdd inv {sizes}")

    saves = []
    for kind in DEVICES:
        for index in range(len(LENGTHS)):
            saves += [probe(kind, index, q) for q in ("id", "gm", "gds")]
    nodes = " ".join(f"v(a{i}) v(b{i})" for i in range(len(RATIOS)))
    nfet_vectors = " ".join(probe("nfet", i, q) for i in range(len(LENGTHS)) for q in ("id", "gm", "gds"))
    pfet_vectors = " ".join(probe("pfet", i, q) for i in range(len(LENGTHS)) for q in ("id", "gm", "gds"))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saves)} {nodes}",
              f"dc VGN 0 1.8 {VGS_STEP}", f"wrdata nfet.txt {nfet_vectors}",
              f"dc VGP 0 -1.8 {-VGS_STEP}", f"wrdata pfet.txt {pfet_vectors}",
              "tran 1p 4n"]
    for index in range(len(RATIOS)):
        lines += [f"meas tran fo4_{index}_hl trig v(a{index}) val=0.9 rise=1 targ v(b{index}) val=0.9 fall=1",
                  f"meas tran fo4_{index}_lh trig v(a{index}) val=0.9 fall=1 targ v(b{index}) val=0.9 rise=1"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(work, ngspice):
    path = work / "size.spice"
    path.write_text(deck())
    for stale in ("nfet.txt", "pfet.txt"):
        (work / stale).unlink(missing_ok=True)
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=work, capture_output=True,
                                text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizeError(f"ngspice did not run: {error}") from None
    output = result.stdout + result.stderr
    (work / "size.log").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SizeError(f"ngspice failed ({detail}); see {work / 'size.log'}")
    return output


# tables

def read_sweep(path, kind):
    if not path.exists():
        raise SizeError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 1 + 3 * len(LENGTHS):
        raise SizeError(f"{path.name} holds {data.shape} values")
    vgs = np.abs(data[:, 0])
    sweeps = {}
    for index, length in enumerate(LENGTHS):
        current, gm, gds = (np.abs(data[:, 1 + 3 * index + k]) for k in range(3))
        sweeps[length] = gm_id_table(vgs, current, gm, gds, WIDTH)
    return sweeps


def gm_id_table(vgs, current, gm, gds, width):
    """gm/ID (1/V), ID/W (uA/um) and gm/gds at VGS_PRINTED, from one sweep."""
    vgs = np.asarray(vgs, dtype=float)
    order = np.argsort(vgs)
    vgs = vgs[order]
    current, gm, gds = (np.asarray(a, dtype=float)[order] for a in (current, gm, gds))
    if len(vgs) < 2 or np.any(current <= 0) or np.any(gds <= 0):
        raise SizeError("sweep is empty or has a zero current or conductance")
    if VGS_PRINTED[0] < vgs[0] - 1e-9 or VGS_PRINTED[-1] > vgs[-1] + 1e-9:
        raise SizeError("sweep does not cover the printed VGS range")
    table = np.column_stack([np.interp(VGS_PRINTED, vgs, gm / current),
                             np.interp(VGS_PRINTED, vgs, current / width * 1e6),
                             np.interp(VGS_PRINTED, vgs, gm / gds)])
    if not np.all(np.isfinite(table)):
        raise SizeError("table has undefined entries")
    return table


def format_sweeps(kind, sweeps):
    lines = [f"{DEVICES[kind]}, tt, 27 C, |VDS| = {VDS} V, W = {WIDTH:g} um "
             "(gm/ID in 1/V, ID/W in uA/um)"]
    top = "  |VGS|" + "".join(f" | {f'L = {length:g} um':^26}" for length in LENGTHS)
    sub = "       " + " | {:>7} {:>9} {:>8}".format("gm/ID", "ID/W", "gm/gds") * len(LENGTHS)
    lines += [top, sub]
    for row, vgs in enumerate(VGS_PRINTED):
        cells = "".join(" | {:7.2f} {:9.3g} {:8.1f}".format(*sweeps[length][row]) for length in LENGTHS)
        lines.append(f"  {vgs:5.2f}{cells}")
    return "\n".join(lines)


def read_delays(output):
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(fo4_\d+_(?:hl|lh))\s*=\s*([-+0-9.eE]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    rows = []
    for index, ratio in enumerate(RATIOS):
        try:
            fall, rise = values[f"fo4_{index}_hl"], values[f"fo4_{index}_lh"]
        except KeyError:
            raise SizeError(f"no FO4 delay for ratio {ratio:g}") from None
        if not (0 < fall < 1e-9 and 0 < rise < 1e-9):
            raise SizeError(f"FO4 delay for ratio {ratio:g} out of range")
        rows.append((ratio, fall * 1e12, rise * 1e12))
    return rows


def format_delays(rows):
    lines = [f"FO4 inverter delay, tt, 27 C, 1.8 V, Wn = {FO4_WN} um, L = 0.15 um",
             "  Wp/Wn   tpHL ps   tpLH ps   mean ps"]
    for ratio, fall, rise in rows:
        lines.append(f"  {ratio:5.2g}   {fall:7.1f}   {rise:7.1f}   {(fall + rise) / 2:7.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "size",
                        help="scratch folder for the deck, data and log")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--spice", type=Path, default=ROOT / "spice", help="folder of *.spice blocks")
    args = parser.parse_args(argv)

    try:
        files = sorted(args.spice.glob("*.spice"))
        if not files:
            raise SizeError(f"no *.spice in {args.spice}")
        instances = []
        for path in files:
            instances += parse_instances(path.read_text(), str(path))
        if not instances:
            raise SizeError("no device instances found")

        args.work.mkdir(parents=True, exist_ok=True)
        output = run_ngspice(args.work, args.ngspice)
        for kind in DEVICES:
            print(format_sweeps(kind, read_sweep(args.work / f"{kind}.txt", kind)), end="\n\n")
        print(format_delays(read_delays(output)), end="\n\n")
        print(format_instances(instances))
    except (SizeError, ValueError, OSError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
