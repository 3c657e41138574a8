"""Codes and junction bias of the power-up bench.

Each conversion after a ramp is compared with the code of the same delay once the converter
has settled, taken from the settled samples between the two ramps. The junction vectors
that the deck folds are judged over each ramp and the conversions after it.
"""
import glob
import os

from tdc import conversions, junctions, stimulus
from tdc.mapping import ideal_code

RAMP_NAMES = {0: "fast ramp", 1: "slow ramp"}


class PowerUpError(Exception):
    pass


def by_period(results, periods):
    """The conversions whose DONE falls in each sample period, in the periods' order."""
    out = [[] for _ in periods]
    for result in results:
        for index, (start, _) in enumerate(periods):
            if start <= result[0] < start + stimulus.PERIOD:
                out[index].append(result)
    return out


def settled_code(periods, found):
    """The code of the last settled sample. Every settled sample must read once, in range."""
    codes = []
    for (_, label), results in zip(periods, found):
        if label != "settled":
            continue
        if len(results) != 1 or results[0][2]:
            raise PowerUpError(f"a settled sample gave {[(r[1], r[2]) for r in results]}, "
                               "so there is no code to compare with")
        codes.append(results[0][1])
    if not codes:
        raise PowerUpError("the bench has no settled sample")
    return codes[-1], codes


def code_errors(periods, found, reference):
    """Samples after a ramp that did not read exactly once, without OVR, within one code of
    the settled code."""
    errors = 0
    for (_, label), results in zip(periods, found):
        if label == "settled":
            continue
        ok = len(results) == 1 and not results[0][2] and abs(results[0][1] - reference) <= 1
        errors += not ok
    return errors


def junction_groups(run_dir):
    """Body groups of the simulated netlist, checked against the lines that the deck folds."""
    decks = glob.glob(os.path.join(run_dir, "*.sp"))
    if len(decks) != 1:
        raise PowerUpError(f"{run_dir}: expected one simulated deck, found {len(decks)}")
    texts = []
    with open(decks[0]) as handle:
        deck = handle.read()
    texts.append(deck)
    for name in ("cells.spice",):
        path = os.path.join(run_dir, name)
        if os.path.exists(path):
            with open(path) as handle:
                texts.append(handle.read())
    subckts, top = junctions.parse(texts)
    found = [instance for instance in top if instance[0] == "xtdc"]
    if len(found) != 1:
        raise PowerUpError("the simulated deck has no single XTDC instance")
    groups = junctions.body_groups(junctions.flatten(subckts, found[0]))
    folded = [line for line in junctions.control_lines(groups) if not line.startswith("*")]
    simulated = " ".join(line.strip().lower() for line in deck.splitlines() if line.strip().lower().startswith("let "))
    if " ".join(folded) not in simulated:
        raise PowerUpError("the deck's junction lines do not match its netlist; regenerate the benches")
    return groups


def main(bench_name, run_dir):
    powerup = stimulus.POWERUP
    try:
        trace = conversions.read_trace(os.path.join(run_dir, "trace.txt"))
        results = conversions.read_outputs(trace)
        held, _ = conversions.held_differences(trace, results)
        groups = junction_groups(run_dir)
        each = junctions.each_worst(trace, groups, powerup.junction_windows())
    except (conversions.TraceError, junctions.NetlistError, PowerUpError) as error:
        raise SystemExit(f"{bench_name}: {error}")
    held_of = dict(zip((result[0] for result in results), held))

    periods = powerup.periods()
    found = by_period(results, periods)
    for (start, label), items in zip(periods, found):
        name = RAMP_NAMES.get(label, label)
        shown = ", ".join(f"{code}{' OVR' if ovr else ''}{conversions.held_text(held_of[t])}"
                          for t, code, ovr, _ in items) or "none"
        print(f"{name}, sample at {start * 1e9:.0f} ns: code {shown}")
    try:
        reference, settled = settled_code(periods, found)
    except PowerUpError as error:
        raise SystemExit(f"{bench_name}: {error}")
    print(f"settled code {reference} (settled samples {settled}), "
          f"ideal {ideal_code(powerup.delay, powerup.range_name)} at tt")
    print(f"RST_N held low for {powerup.reset * 1e9:.0f} ns after each ramp")
    for value, label, at in each:
        print(f"junctions, {label}: worst forward bias {value * 1e3:.0f} mV at {at * 1e9:.1f} ns")
    bias, group, when = max(each, key=lambda item: item[0])
    print(f"worst junction: {group}, {bias * 1e3:.0f} mV at {when * 1e9:.1f} ns")
    print(f"code_errors = {code_errors(periods, found, reference)}")
    print(f"forward_mv = {bias * 1e3:.1f}")
