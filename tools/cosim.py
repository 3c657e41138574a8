"""Write the controller as an event-driven model for the whole-converter decks.

Usage: python3 tools/cosim.py NETLIST.v OUT_DIR

The synthesised netlist runs in Icarus inside ngspice (d_cosim), on the kit's functional
cell models, each cell output behind an inertial delay taken from the kit's Liberty at the
typical corner for its load. A chain of the kit's cells, simulated as transistors beside the
model, times the rising edge of RST_N; its delay over the chain's own Liberty delay scales
every cell delay, so the model follows the corner, supply and temperature of the run.
Writes OUT_DIR/tdc_ctrl_cosim.v, its compiled image tdc_ctrl_cosim.vvp and the subcircuit
tdc_ctrl in tdc_ctrl_cosim.spice, with the ports of the transistor netlist.
"""
import os
import subprocess
import sys

from cells import KIT_PREFIX, KIT_SPICE, PREFIX
from liberty import LibertyError, read_cells
from netlist import NetlistError, instance_nodes, kit_ports, parse, resolve_aliases

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODULE = "tdc_ctrl_cosim"

# table lookups
SLEW_NS = 0.06
WIRE_PF = 0.001
PORT_LOAD_PF = 0.005

# reference chain, six inverting stages
CHAIN = ("nand2_1", "nor2_1") * 3

# Ports whose driving cell stays transistors. The comparator clock follows the delay cell's
# DLY through one gate sixteen times a conversion; through the bridges each edge would wait
# for a time point past the crossing and for the bridge delay below.
TRANSISTOR_PORTS = ("clkc",)

# d_cosim holds every output for a fixed delay. At the decks' 100 ps maximum step an
# output then never lands behind an accepted time point, which would make ngspice back
# up past the Verilog time; the cell delays below pay it back where they are longer.
BRIDGE_DELAY_PS = 100

# Each output steps once into an RC that gives the driving cell's 20 to 80 % edge, so an
# edge sets one breakpoint where a ramp would set two.
EDGE_LOAD_FF = 7.0
EDGE_RATIO = 1.386
EDGE_MIDPOINT = 0.693


class CosimError(Exception):
    pass


def fanout_loads(instances, find, cells):
    """Input pin capacitance on each net, with a wire estimate for each pin (pF)."""
    loads = {}
    for cell, _, connections in instances:
        for pin, net in connections.items():
            if net and pin in cells[cell].inputs:
                loads[find(net)] = loads.get(find(net), 0.0) + cells[cell].inputs[pin] + WIRE_PF
    return loads


def cell_delays(instances, find, cells, outputs, loads):
    """Rise and fall delay (ps) of every net that a cell output of these instances drives."""
    delays = {}
    for cell, inst, connections in instances:
        for pin in cells[cell].outputs:
            net = connections.get(pin)
            if not net:
                continue
            net = find(net)
            if net in delays:
                raise CosimError(f"net {net} has two drivers")
            load = loads.get(net, 0.0) + (PORT_LOAD_PF if net in outputs else 0.0)
            timing = cells[cell].delays(pin, SLEW_NS, load)
            delays[net] = None if timing is None else (
                timing["cell_rise"] * 1e3, timing["cell_fall"] * 1e3,
                timing["rise_transition"] * 1e3, timing["fall_transition"] * 1e3)
    return delays


def chain_delay(cells):
    """Liberty delay (ps) of the reference chain for a rising input, each stage loaded by
    the next one's input A and a wire, the last by one more A pin."""
    names = [KIT_PREFIX + stage for stage in CHAIN]
    total = 0.0
    rising = True
    for index, name in enumerate(names):
        following = names[index + 1] if index + 1 < len(names) else names[0]
        load = cells[following].inputs["A"] + WIRE_PF
        timing = cells[name].delays("Y", SLEW_NS, load)
        total += timing["cell_fall" if rising else "cell_rise"] * 1e3
        rising = not rising
    if not rising:
        raise CosimError("the reference chain must have an even number of stages")
    return total


def split(instances, ports, directions, find, cells):
    """The cells kept as transistors, the rest, and the logic model's inputs, the ports it
    drives and the internal nets that the kept cells read (taps)."""
    kept = [item for item in instances
            if any(find(net) in TRANSISTOR_PORTS for pin, net in item[2].items()
                   if net and pin in cells[item[0]].outputs)]
    digital = [item for item in instances if item not in kept]
    missing = set(TRANSISTOR_PORTS) - {find(net) for _, _, connections in kept for net in connections.values() if net}
    if missing:
        raise CosimError(f"no cell drives {' '.join(sorted(missing))}")
    inputs = [port for port in ports if directions[port] == "input"]
    outputs = [port for port in ports if directions[port] == "output" and port not in TRANSISTOR_PORTS]
    driven = {find(net) for cell, _, connections in digital for pin, net in connections.items()
              if net and pin in cells[cell].outputs}
    taps = sorted({find(net) for cell, _, connections in kept for pin, net in connections.items()
                   if net and pin in cells[cell].inputs and find(net) in driven})
    return kept, digital, inputs, outputs, taps


def write_verilog(name, inputs, outputs, taps, instances, find, cells, delays, chain_ps):
    lines = [
        f"// {MODULE}: generated by tools/cosim.py from the Yosys netlist of {name}; do not edit",
        "`timescale 1ps/1ps",
        f"module {MODULE} (",
        ",\n".join([f"  input {port}" for port in inputs + ["chain"]] +
                   [f"  output {port}__out" for port in outputs + taps]),
        ");",
        "",
        "  // delay scale from the reference chain",
        "  real scale;",
        "  realtime released;",
        "  initial begin",
        "    scale = 1.0;",
        "    released = 0.0;",
        "  end",
        "  always @(posedge rst_n) released = $realtime;",
        "  always @(posedge chain) begin",
        f"    scale = ($realtime - released) / {chain_ps:.3f};",
        '    $display("controller model: delay scale %.3f", scale);',
        "  end",
        "",
        "  // the part of an output's delay left after the bridge and its edge",
        "  function real later(input real delay, input real lead);",
        "    later = delay > lead ? delay - lead : 0.0;",
        "  endfunction",
        "",
    ]
    nets = sorted({find(net) for _, _, connections in instances for net in connections.values() if net}
                  - set(inputs))
    lines += [f"  wire {net};" for net in nets]
    lines += [f"  wire {net}__raw;" for net, timing in sorted(delays.items()) if timing]
    lines.append("")

    for cell, inst, connections in instances:
        pins = []
        for pin, net in sorted(connections.items()):
            if not net:
                pins.append(f".{pin}()")
            elif pin in cells[cell].outputs and delays.get(find(net)):
                pins.append(f".{pin}({find(net)}__raw)")
            else:
                pins.append(f".{pin}({find(net)})")
        label = "u" + inst.strip("\\").strip("_")
        lines.append(f"  {cell} {label} ({', '.join(pins)});")

    lines.append("")
    for net, timing in sorted(delays.items()):
        if timing is None:
            continue
        rise, fall = timing[0], timing[1]
        lines.append(f"  assign #({rise:.1f} * scale, {fall:.1f} * scale) {net} = {net}__raw;")
        lead_rise = BRIDGE_DELAY_PS + EDGE_MIDPOINT * timing[2] / EDGE_RATIO
        lead_fall = BRIDGE_DELAY_PS + EDGE_MIDPOINT * timing[3] / EDGE_RATIO
        if net in outputs:
            lines.append(f"  assign #(later({rise:.1f} * scale, {lead_rise:.1f}), "
                         f"later({fall:.1f} * scale, {lead_fall:.1f})) {net}__out = {net}__raw;")
        elif net in taps:
            lines.append(f"  assign #(later({fall:.1f} * scale, {lead_fall:.1f}), "
                         f"later({rise:.1f} * scale, {lead_rise:.1f})) {net}__out = ~{net}__raw;")
    lines.append("")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_spice(name, ports, inputs, outputs, taps, kept, find, cells, loads, delays, image,
                cell_ports):
    lines = [
        f"* {name} as an event-driven model: generated by tools/cosim.py; do not edit",
        f".subckt {name} {' '.join(ports)} VDD VSS",
        "",
        "* input pins",
    ]
    for port in inputs:
        lines.append(f"CPIN_{port} {port} VSS {loads.get(port, 0.0) * 1e3:.2f}f")
        lines.append(f"AIN_{port} [{port}] [d_{port}] {name}_in")

    lines += ["", "* delay reference, timed from the rising RST_N"]
    previous = "rst_n"
    for index, stage in enumerate(CHAIN, start=1):
        tie = "VDD" if stage.startswith("nand") else "VSS"
        lines.append(f"XREF{index} {previous} {tie} VSS VSS VDD VDD ref{index} {PREFIX}{stage}")
        lines.append(f"CREF{index} ref{index} VSS {WIRE_PF * 1e3:.1f}f")
        previous = f"ref{index}"
    lines.append(f"CREFEND {previous} VSS {cells[KIT_PREFIX + CHAIN[0]].inputs['A'] * 1e3:.2f}f")
    lines.append(f"AIN_chain [{previous}] [d_chain] {name}_in")

    lines += ["", "* cells kept as transistors"]
    for number, (cell, inst, connections) in enumerate(kept):
        nodes = instance_nodes(number, cell, inst, connections, cell_ports, find)
        lines.append(f"XKEPT{number} {' '.join(nodes)} {PREFIX}{cell.removeprefix(KIT_PREFIX)}")

    lines += ["", "* logic"]
    lines.append(f"ALOGIC [{' '.join('d_' + port for port in inputs + ['chain'])}] "
                 f"[{' '.join('d_' + port for port in outputs + taps)}] {name}_logic")
    lines += ["", "* outputs, each with the edge of its driving cell"]
    lines += ["* The taps are sent inverted: the bridges start low at the operating point, and the",
              "* kept gate then sees its inputs high and holds the comparator clock low."]
    for port in outputs + taps:
        timing = delays.get(port)
        if not timing:
            raise CosimError(f"output {port} is not driven by a timed cell")
        edge_ps = (timing[2] + timing[3]) / 2 / EDGE_RATIO
        model = "tap" if port in taps else "out"
        lines.append(f"AOUT_{port} [d_{port}] [{port}__step] {name}_{model}")
        lines.append(f"REDGE_{port} {port}__step {port} {edge_ps * 1e3 / EDGE_LOAD_FF:.0f}")
        lines.append(f"CEDGE_{port} {port} VSS {EDGE_LOAD_FF:.0f}f")
    lines += [
        "",
        f".model {name}_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1e-12 t_fall=1e-12",
        f".model {name}_tap dac_bridge out_low={{vdd}} out_high=0 out_undef={{vdd/2}} t_rise=1e-12 t_fall=1e-12",
        f".model {name}_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={BRIDGE_DELAY_PS}p',
        f".ends {name}",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 tools/cosim.py NETLIST.v OUT_DIR")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")
    out_dir = os.path.abspath(argv[2])
    verilog_path = os.path.join(out_dir, MODULE + ".v")
    image = os.path.join(out_dir, MODULE + ".vvp")
    spice_path = os.path.join(out_dir, MODULE + ".spice")
    try:
        with open(argv[1]) as handle:
            name, ports, directions, instances, aliases = parse(handle.read())
        if directions.get("rst_n") != "input":
            raise CosimError("the controller has no rst_n input to time the reference chain from")
        find = resolve_aliases(ports, aliases)
        used = sorted({cell for cell, _, _ in instances} | {KIT_PREFIX + stage for stage in CHAIN})
        cells = read_cells(os.path.join(pdk_root, LIBERTY), used)
        cell_ports = kit_ports(os.path.join(pdk_root, KIT_SPICE))
        kept, digital, inputs, outputs, taps = split(instances, ports, directions, find, cells)
        loads = fanout_loads(instances, find, cells)
        delays = cell_delays(digital, find, cells, set(outputs), loads)
        chain_ps = chain_delay(cells)
        verilog = write_verilog(name, inputs, outputs, taps, digital, find, cells, delays, chain_ps)
        spice = write_spice(name, ports, inputs, outputs, taps, kept, find, cells, loads, delays, image,
                            cell_ports)
    except (OSError, NetlistError, LibertyError, CosimError) as error:
        sys.exit(f"cosim: {error}")

    os.makedirs(out_dir, exist_ok=True)
    with open(verilog_path, "w") as handle:
        handle.write(verilog)
    models = os.path.join(pdk_root, VERILOG)
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", MODULE, "-o", image,
                       verilog_path, os.path.join(models, "primitives.v"),
                       os.path.join(models, "sky130_fd_sc_hd.v")]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"cosim: iverilog failed\n{compiled.stdout}{compiled.stderr}")
    with open(spice_path, "w") as handle:
        handle.write(spice)
    print(f"{spice_path}: {len(digital)} cells in Icarus, {len(kept)} kept as transistors, "
          f"reference chain {chain_ps:.1f} ps at typical")


if __name__ == "__main__":
    main(sys.argv)
