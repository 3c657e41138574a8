"""Codes of the whole-converter benches, and the figures made from them.

The deck writes trace.txt (ngspice wrdata with one time column and a header); this module
reads the code at each rising DONE, assigns it to the sample period it fell in, and prints
the bench's figures.
"""
import math
import os

import numpy as np

from tdc import stimulus
from tdc.mapping import MAP_CONSTANT, endpoint_fit, ideal_code, inverse_map

# plates are read this long before each comparator clock, after the DAC has settled
HOLD_LEAD = 50e-12
UNITS = (64, 32, 16, 8, 4, 2, 1)

# A conversion that never came has no error to report. It is counted as this many LSB,
# so the linearity row fails and says why.
MISSING_ERROR_LSB = 1000.0


class TraceError(Exception):
    pass


def read_trace(path):
    if not os.path.exists(path):
        raise TraceError(f"{path}: no trace was written")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise TraceError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
            try:
                rows.append([float(w) for w in words])
            except ValueError:
                raise TraceError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two samples")
    data = np.array(rows)
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    trace = {name: data[:, i] for i, name in enumerate(names)}
    if "time" not in trace:
        raise TraceError(f"{path}: no time column")
    return trace


def crossings(time, value, level, rising=True):
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def logic_threshold(trace):
    supply = trace.get("vddd")
    if supply is None:
        raise TraceError("trace has no vddd column for the logic threshold")
    return 0.5 * float(np.median(supply))


def read_outputs(trace, settle=2e-9):
    """Every conversion in the trace: (DONE time, code, OVR, RNG), sampled settle after DONE."""
    needed = ["done", "ovr", "rng"] + [f"dout{bit}" for bit in range(8)]
    missing = [name for name in needed if name not in trace]
    if missing:
        raise TraceError(f"trace lacks {', '.join(missing)}")
    time = trace["time"]
    level = logic_threshold(trace)
    results = []
    for when in crossings(time, trace["done"], level):
        sample = min(when + settle, time[-1])
        code = sum((value_at(time, trace[f"dout{bit}"], sample) > level) << bit for bit in range(8))
        ovr = value_at(time, trace["ovr"], sample) > level
        rng = value_at(time, trace["rng"], sample) > level
        results.append((float(when), int(code), bool(ovr), bool(rng)))
    return results


def by_period(results, bench):
    periods = [[] for _ in bench.cases]
    for result in results:
        index = math.floor((result[0] - stimulus.FIRST) / stimulus.PERIOD)
        if 0 <= index < len(periods):
            periods[index].append(result)
    return periods


def bad_codes(periods, delays):
    """Conversions with no DONE (or more than one), a code not above the previous
    delay's, or a code on the wrong side of mid-scale."""
    bad = 0
    previous = None
    for results, delay in zip(periods, delays):
        if len(results) != 1:
            bad += 1
            previous = None
            continue
        code = results[0][1]
        wrong_side = (delay > 0 and code < 128) or (delay < 0 and code > 127)
        not_above = previous is not None and code <= previous
        if wrong_side or not_above:
            bad += 1
        previous = code
    return bad


def endpoint_errors(codes, delays, constant, lsb):
    """Error of each delay in LSB after the inverse map and a gain and offset fit
    through the first and last points."""
    return endpoint_fit([inverse_map(code, constant) for code in codes], delays, lsb)


def worst_error(periods, delays, range_name):
    if any(len(results) != 1 for results in periods):
        return MISSING_ERROR_LSB
    codes = [results[0][1] for results in periods]
    try:
        errors = endpoint_errors(codes, delays, MAP_CONSTANT[range_name], stimulus.LSB[range_name])
    except ValueError:
        return MISSING_ERROR_LSB
    return float(np.max(np.abs(errors)))


def spread(periods):
    if any(len(results) != 1 for results in periods):
        return None
    codes = [results[0][1] for results in periods]
    return max(codes) - min(codes)


def plate_residue(trace, bench, lead=1e-9):
    """Worst plate voltage left 1 ns before each sample's first edge, in V: each plate
    against VSS and the two against each other."""
    missing = [name for name in ("xtdc.topp", "xtdc.topn") if name not in trace]
    if missing:
        raise TraceError(f"trace lacks {', '.join(missing)}")
    time = trace["time"]
    worst = 0.0
    for index, case in enumerate(bench.cases):
        edges = case.start + case.stop
        if not edges:
            continue
        when = bench.period_start(index) + min(edges) - lead
        if not time[0] <= when <= time[-1]:
            raise TraceError(f"sample {index}: {when * 1e9:.2f} ns lies outside the trace")
        plate_p = value_at(time, trace["xtdc.topp"], when)
        plate_n = value_at(time, trace["xtdc.topn"], when)
        worst = max(worst, abs(plate_p), abs(plate_n), abs(plate_p - plate_n))
    return worst


def decisions(trace):
    """Time of each rising VALID and the OUTP that it stores, in order."""
    missing = [name for name in ("xtdc.valid", "xtdc.outp") if name not in trace]
    if missing:
        raise TraceError(f"trace lacks {', '.join(missing)}")
    time = trace["time"]
    level = logic_threshold(trace)
    edges = crossings(time, trace["xtdc.valid"], level)
    bits = np.array([value_at(time, trace["xtdc.outp"], when) > level for when in edges], dtype=int)
    return edges, bits


def comparator_clocks(trace):
    """Time of each rising comparator clock (CLKC), in order."""
    if "xtdc.clkc" not in trace:
        raise TraceError("trace lacks xtdc.clkc")
    return crossings(trace["time"], trace["xtdc.clkc"], logic_threshold(trace))


def plate_difference(trace, when):
    missing = [name for name in ("xtdc.topp", "xtdc.topn") if name not in trace]
    if missing:
        raise TraceError(f"trace lacks {', '.join(missing)}")
    time = trace["time"]
    return value_at(time, trace["xtdc.topp"], when) - value_at(time, trace["xtdc.topn"], when)


def conversion_steps(trace, results):
    """For each conversion: the plate difference read HOLD_LEAD before each of its comparator
    clocks and the decision stored at each rising VALID, both in order. A conversion starts
    at the last fall of ARM before its DONE, so a conversion cut short by RST_N is not
    counted with the next one. A forced result (OVR without eight clocks) gives None."""
    if "xtdc.arm" not in trace:
        raise TraceError("trace lacks xtdc.arm")
    clocks = comparator_clocks(trace)
    valid, outp = decisions(trace)
    arm_falls = crossings(trace["time"], trace["xtdc.arm"], logic_threshold(trace), rising=False)
    steps = []
    previous = -math.inf
    for when, _, ovr, _ in results:
        starts = arm_falls[(arm_falls > previous) & (arm_falls < when)]
        start = starts[-1] if len(starts) else previous
        previous = when
        inside = (clocks > start) & (clocks <= when)
        bits = outp[(valid > start) & (valid <= when)]
        if ovr and inside.sum() != 8:
            steps.append(None)
            continue
        differences = np.array([plate_difference(trace, clock - HOLD_LEAD) for clock in clocks[inside]])
        steps.append((differences, np.array(bits, dtype=int)))
    return steps


def complete(step):
    return step is not None and len(step[0]) == 8 and len(step[1]) == 8


def dac_lsb(steps):
    """The DAC step in volts: a least-squares fit of every switched step of every complete
    conversion. After decision k the lower side rises by UNITS[k], so the difference falls
    by that many steps when the decision was 1 and rises when it was 0."""
    moved, weight = 0.0, 0.0
    for step in steps:
        if not complete(step):
            continue
        differences, bits = step
        for k, units in enumerate(UNITS):
            sign = 1 if bits[k] else -1
            moved += -sign * units * (differences[k + 1] - differences[k])
            weight += units * units
    if not weight:
        raise TraceError("no complete conversion to take the DAC step from")
    lsb = moved / weight
    if not lsb > 0:
        raise TraceError("the DAC steps move the plates the wrong way")
    return lsb


def step_errors(steps, lsb):
    """Worst error of each DAC step over the complete conversions, in codes: how far the
    plate difference moved by the next comparator clock beyond (positive) or short of
    (negative) the step's units. A step that has not settled by then reads short."""
    worst = [0.0] * len(UNITS)
    seen = False
    for step in steps:
        if not complete(step):
            continue
        seen = True
        differences, bits = step
        for k, units in enumerate(UNITS):
            sign = 1 if bits[k] else -1
            error = -sign * (differences[k + 1] - differences[k]) / lsb - units
            if abs(error) > abs(worst[k]):
                worst[k] = float(error)
    if not seen:
        raise TraceError("no complete conversion to take the DAC steps from")
    return worst


def expected_code(held_codes):
    """The code of an exact SAR for a held difference in codes: 128 + floor, within 0 to 255."""
    return min(max(128 + math.floor(held_codes), 0), 255)


def conversion_errors(codes, held):
    """Conversions whose code is more than one code from the one their held difference
    gives. A forced result (None) has no decision to judge; one with incomplete
    decisions (NaN) counts."""
    if len(codes) != len(held):
        raise ValueError("one held difference is needed for each code")
    count = 0
    for code, value in zip(codes, held):
        if value is None:
            continue
        if math.isnan(value) or abs(code - expected_code(value)) > 1:
            count += 1
    return count


def held_differences(trace, results):
    """Held plate difference of each conversion before its first decision, in codes of the
    run's own DAC step, and that step in volts. None for a forced result; NaN for a
    conversion whose decisions are incomplete."""
    steps = conversion_steps(trace, results)
    lsb = dac_lsb(steps)
    held = []
    for step in steps:
        if step is None:
            held.append(None)
        elif complete(step):
            held.append(float(step[0][0] / lsb))
        else:
            held.append(math.nan)
    return held, lsb


def dout_mismatches(trace, results, bench):
    """Conversions whose DOUT is not the eight decisions read at each rising VALID.
    A forced result (OVR with no decision at all) has nothing to compare."""
    edges, outp = decisions(trace)
    count = 0
    previous = bench.period_start(0)
    for when, code, ovr, _ in results:
        period = math.floor((when - stimulus.FIRST) / stimulus.PERIOD)
        inside = (edges > max(previous, bench.period_start(period))) & (edges <= when)
        bits = outp[inside]
        previous = when
        if not len(bits) and ovr:
            continue
        word = sum(int(bit) << (7 - k) for k, bit in enumerate(bits))
        if len(bits) != 8 or word != code:
            count += 1
    return count


def conversion_times(trace, bench):
    """Later input edge to ARM rising again, for each sample."""
    time = trace["time"]
    level = logic_threshold(trace)
    arm_rises = crossings(time, trace["xtdc.arm"], level)
    times = []
    for index, case in enumerate(bench.cases):
        later = bench.period_start(index) + max(case.start + case.stop) + stimulus.EDGE / 2
        after = arm_rises[arm_rises > later]
        if len(after) == 0 or after[0] > bench.period_start(index + 1):
            times.append(None)
        else:
            times.append(float(after[0] - later))
    return times


def edge_failures(periods, bench):
    """Cases of the edges bench whose outcome is not the expected one."""
    failures = []
    references = {}
    for index, (results, case) in enumerate(zip(periods, bench.cases)):
        kind = case.expect[0]
        valid = [r for r in results if not r[2]]
        if kind == "reference":
            side = case.expect[1]
            ok = len(results) == 1 and not results[0][2] and (results[0][1] >= 128) == (side > 0)
            if ok:
                references[index] = results[0][1]
        elif kind == "near":
            reference = references.get(case.expect[1])
            ok = (len(results) == 1 and not results[0][2] and reference is not None
                  and abs(results[0][1] - reference) <= 1)
        elif kind == "same":
            continue
        elif kind == "forced":
            ok = [r[1] for r in results] == case.expect[1] and all(r[2] for r in results)
        elif kind == "none":
            ok = not valid
        else:
            raise ValueError(f"unknown expectation {kind}")
        if not ok:
            failures.append((index, kind, [(r[1], r[2]) for r in results]))
    return failures


def repeat_difference(periods, bench):
    """Worst code difference between a delay repeated right after a RST_N pulse and the
    first conversion of the same delay; a repeat that is missing or over-range counts as 256."""
    worst = None
    for results, case in zip(periods, bench.cases):
        if case.expect[0] != "same":
            continue
        first = periods[case.expect[1]]
        if len(results) != 1 or len(first) != 1 or results[0][2] or first[0][2]:
            difference = 256
        else:
            difference = abs(results[0][1] - first[0][1])
        worst = difference if worst is None else max(worst, difference)
    return worst


def held_text(value):
    if value is None:
        return ""
    if math.isnan(value):
        return " (decisions incomplete)"
    return f" (held {value:+.2f})"


def main(bench_name, run_dir):
    bench = stimulus.BENCHES[bench_name]
    try:
        trace = read_trace(os.path.join(run_dir, "trace.txt"))
        results = read_outputs(trace)
    except TraceError as error:
        raise SystemExit(f"{bench_name}: {error}")
    try:
        held, lsb = held_differences(trace, results)
        settling = step_errors(conversion_steps(trace, results), lsb)
        mismatches = dout_mismatches(trace, results, bench)
        residue = plate_residue(trace, bench)
    except TraceError as error:
        raise SystemExit(f"{bench_name}: {error}")
    held_of = dict(zip((result[0] for result in results), held))

    periods = by_period(results, bench)
    delays = [case.delay for case in bench.cases]
    for index, items in enumerate(periods):
        shown = ", ".join(f"{code}{' OVR' if ovr else ''}{held_text(held_of[when])}"
                          for when, code, ovr, _ in items) or "none"
        if delays[index] is None:
            print(f"sample {index:2d}: lone edge, code {shown}")
            continue
        ideal = ideal_code(delays[index], bench.range_name)
        print(f"sample {index:2d}: delay {delays[index] * 1e12:+.1f} ps, code {shown}, ideal {ideal}")

    print(f"dac_lsb_mv = {lsb * 1e3:.4f}")
    print(f"conversion_errors = {conversion_errors([r[1] for r in results], held)}")
    print(f"dout_mismatch = {mismatches}")
    print(f"residue_mv = {residue * 1e3:.3f}")
    print("DAC step errors, bit 6 to bit 0 (codes): " + " ".join(f"{error:+.3f}" for error in settling))
    print(f"settle_codes = {max(abs(error) for error in settling):.3f}")

    if bench.ramp:
        print(f"bad_codes = {bad_codes(periods, delays)}")
        print(f"error_lsb = {worst_error(periods, delays, bench.range_name):.3f}")
    elif bench_name == "ripple":
        value = spread(periods)
        if value is None:
            print("note: a conversion is missing, so the spread counts as 256 LSB")
            value = 256
        print(f"spread_lsb = {value}")
    elif bench_name == "speed":
        times = conversion_times(trace, bench)
        if any(t is None for t in times):
            raise SystemExit("speed: a conversion did not re-arm within its period")
        print(f"conv_ns = {max(times) * 1e9:.2f}")
    elif bench_name == "edges":
        failures = edge_failures(periods, bench)
        for index, kind, seen in failures:
            print(f"note: edges case {index} ({kind}) gave {seen}")
        print(f"bad_codes = {len(failures)}")
        repeat = repeat_difference(periods, bench)
        if repeat is None:
            raise SystemExit("edges: the bench has no repeated delay after a reset")
        print(f"repeat_codes = {repeat}")
