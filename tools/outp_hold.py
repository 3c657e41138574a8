"""How long OUTP holds after each rising VALID, by decision, from a whole-converter trace.

Usage: python3 tools/outp_hold.py TRACE [TRACE ...]
TRACE is the trace.txt of a whole-converter bench (fine, coarse, speed) with ARM, VALID, OUTP
and CLKC. Decisions are counted from the fall of ARM. Only a decision that read 1 counts,
because OUTP then falls when the comparator resets, and after a 0 it stays low.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tdc.conversions import TraceError, crossings, logic_threshold, read_trace  # noqa: E402

DECISIONS = 8


def column(trace, name):
    """A converter node, saved at the top level or inside the converter instance."""
    for key in (name, f"xtdc.{name}"):
        if key in trace:
            return trace[key]
    raise TraceError(f"trace has no {name} column")


def hold_times(trace):
    """Per decision 1 to 8, a list of (VALID rise to OUTP fall, CLKC fall to OUTP fall) in s."""
    time = trace["time"]
    arm, valid, outp, clkc = (column(trace, name) for name in ("arm", "valid", "outp", "clkc"))
    level = logic_threshold(trace)
    arm_falls = crossings(time, arm, level, rising=False)
    valid_rises = crossings(time, valid, level)
    outp_falls = crossings(time, outp, level, rising=False)
    clkc_falls = crossings(time, clkc, level, rising=False)

    holds = {decision: [] for decision in range(1, DECISIONS + 1)}
    for start, end in zip(arm_falls, list(arm_falls[1:]) + [time[-1]]):
        edges = valid_rises[(valid_rises > start) & (valid_rises < end)]
        for decision, edge in enumerate(edges[:DECISIONS], start=1):
            if np.interp(edge, time, outp) < level:
                continue
            fall = outp_falls[outp_falls > edge]
            if not fall.size:
                raise TraceError(f"OUTP never falls after decision {decision} at {edge:.4e} s")
            reset = clkc_falls[(clkc_falls > edge) & (clkc_falls < fall[0])]
            if not reset.size:
                raise TraceError(f"OUTP fell without CLKC after decision {decision} at {edge:.4e} s")
            holds[decision].append((float(fall[0] - edge), float(fall[0] - reset[-1])))
    return holds


def main(paths):
    if not paths:
        print(__doc__.strip())
        return 2
    holds = {decision: [] for decision in range(1, DECISIONS + 1)}
    try:
        for path in paths:
            for decision, times in hold_times(read_trace(path)).items():
                holds[decision].extend(times)
    except TraceError as error:
        print(f"outp_hold: {error}", file=sys.stderr)
        return 1
    if not holds[DECISIONS] or not any(holds[d] for d in range(1, DECISIONS)):
        print("outp_hold: too few decisions that read 1", file=sys.stderr)
        return 1

    for decision, times in holds.items():
        if times:
            after_valid = [t[0] * 1e9 for t in times]
            after_clkc = [t[1] * 1e9 for t in times]
            print(f"decision {decision}: {len(times)} ones, OUTP falls {min(after_valid):.3f} to "
                  f"{max(after_valid):.3f} ns after VALID and {min(after_clkc):.3f} to "
                  f"{max(after_clkc):.3f} ns after CLKC")
    earlier = [t[0] for d in range(1, DECISIONS) for t in holds[d]]
    every = [t[1] for d in holds for t in holds[d]]
    print(f"outp_hold_ns = {min(earlier) * 1e9:.3f}")
    print(f"outp_hold_last_ns = {min(t[0] for t in holds[DECISIONS]) * 1e9:.3f}")
    print(f"reset_to_outp_ns = {min(every) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
