"""Controller testbench in Icarus, on the RTL and on the synthesised cells."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ["benches/logic/controller_model.sv", "benches/logic/tdc_ctrl_tb.sv"]
RTL = "rtl/tdc_ctrl.sv"
NETLIST = "build/rtl/tdc_ctrl.v"
CONVERSIONS = 4000
MINUTES = 5


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


def passes():
    # The kit's functional models give sequential cells UNIT_DELAY and gates none. A 10 ps
    # unit keeps a chain of cells well inside the 50 ps that the bench lets them settle.
    return [
        ("rtl", 1, [], [RTL]),
        ("gates", 2, ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.01"], [NETLIST] + cell_models()),
    ]


def parse_summary(text, label):
    """Failing checks of one pass, from the bench's last summary line."""
    found = re.findall(rf"^{label}: (\d+) checks, (\d+) failing:", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{label}: no single summary line in the bench output")
    checks, failures = (int(value) for value in found[0])
    if checks == 0:
        raise ValueError(f"{label}: the bench ran no checks")
    return failures


def stale_netlist():
    netlist = ROOT / NETLIST
    return not netlist.exists() or netlist.stat().st_mtime < (ROOT / RTL).stat().st_mtime


def run_pass(label, seed, defines, sources, folder):
    image = folder / f"{label}.vvp"
    compile_command = ["iverilog", "-g2012", *defines, "-o", str(image), *BENCH, *sources]
    compiled = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise RuntimeError(f"{label}: iverilog failed")

    run_command = ["vvp", "-n", str(image), f"+seed={seed}", f"+conversions={CONVERSIONS}", f"+label={label}"]
    ran = subprocess.run(run_command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60)
    (folder / f"{label}.log").write_text(ran.stdout + ran.stderr)
    sys.stdout.write(ran.stdout)
    if ran.returncode != 0:
        raise RuntimeError(f"{label}: vvp exited with {ran.returncode}")
    return parse_summary(ran.stdout, label)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    if stale_netlist():
        print(f"{NETLIST} is missing or older than {RTL}: run make rtl")
        return 1

    total = 0
    try:
        for label, seed, defines, sources in passes():
            total += run_pass(label, seed, defines, sources, folder)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(error)
        return 1

    print("passes: rtl and the synthesised cells")
    print(f"failures = {total}")

    # make logic asks for a clean bench; signoff judges the figure itself
    if "--require-pass" in sys.argv[1:] and total:
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
