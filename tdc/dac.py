"""Code-step error of the capacitor DAC from the settled top-plate steps of benches/dac.spice.

The deck writes dac_steps.txt, one line per bottom-plate step, in the order it ran them:

    SIDE BIT BEFORE AFTER

SIDE is P or N, BIT is 6 to 0, and BEFORE and AFTER are the settled top-plate
voltages in volts just before the step and at the end of its window. Each side
has each bit exactly once.
"""
import math
import os

BITS = 7
CODES = 2**BITS
STEPS_FILE = "dac_steps.txt"
SIDES = ("P", "N")


def code_levels(steps):
    """Level of every code in LSB, from the step voltages indexed by bit."""
    if len(steps) != BITS:
        raise ValueError(f"need {BITS} steps, got {len(steps)}")
    lsb = sum(steps) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("the steps add up to no positive full scale")
    weights = [step / lsb for step in steps]
    return [sum(weights[bit] for bit in range(BITS) if code >> bit & 1) for code in range(CODES)]


def worst_step_error(steps):
    """Largest |V(j+1) - V(j) - 1 LSB| over the 127 transitions, with LSB = full scale / 127."""
    levels = code_levels(steps)
    return max(abs(levels[code + 1] - levels[code] - 1) for code in range(CODES - 1))


def step_error_lsb(sides):
    """Worst code-step error over both sides, each a list of step voltages indexed by bit."""
    return max(worst_step_error(steps) for steps in sides.values())


def read_steps(path):
    """Step voltages per side, indexed by bit, from the deck's file."""
    if not os.path.isfile(path):
        raise SystemExit(f"dac: no step file {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]

    sides = {side: [None] * BITS for side in SIDES}
    for row in rows:
        if len(row) != 4 or row[0] not in SIDES or row[1] not in [str(bit) for bit in range(BITS)]:
            raise SystemExit(f"dac: bad line in {path}: {' '.join(row)}")
        try:
            before, after = float(row[2]), float(row[3])
        except ValueError:
            raise SystemExit(f"dac: bad voltage in {path}: {' '.join(row)}")
        if not (math.isfinite(before) and math.isfinite(after)):
            raise SystemExit(f"dac: voltage not finite in {path}: {' '.join(row)}")
        bit = int(row[1])
        if sides[row[0]][bit] is not None:
            raise SystemExit(f"dac: side {row[0]} bit {bit} given twice in {path}")
        sides[row[0]][bit] = after - before

    missing = [f"{side}{bit}" for side in SIDES for bit in range(BITS) if sides[side][bit] is None]
    if missing:
        raise SystemExit(f"dac: steps missing in {path}: {' '.join(missing)}")
    for side in SIDES:
        if not sum(sides[side]) > 0:
            raise SystemExit(f"dac: side {side} has no positive full scale in {path}")
    return sides


def main(bench, run_dir):
    sides = read_steps(os.path.join(run_dir, STEPS_FILE))
    print(f"step_error_lsb = {step_error_lsb(sides):.4f}")
