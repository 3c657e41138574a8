import math
import os

import numpy as np
import pytest

from tdc import conversions, stimulus
from tdc.mapping import inverse_map

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal_code(delay, tau, constant):
    """Code of an ideal converter: floor of the charged difference in LSB, offset binary."""
    level = constant * (1 - math.exp(-abs(delay) / tau))
    return 128 + math.floor(level) if delay > 0 else 127 - math.floor(level)


def test_inverse_map_known_values():
    assert inverse_map(128, 270.0) == pytest.approx(-math.log(1 - 0.5 / 270.0))
    assert inverse_map(127, 270.0) == pytest.approx(math.log(1 - 0.5 / 270.0))
    assert inverse_map(255, 270.0) == pytest.approx(-math.log(1 - 127.5 / 270.0))


@pytest.mark.parametrize("code", [-1, 256, 12.5])
def test_inverse_map_rejects_bad_codes(code):
    with pytest.raises(ValueError):
        inverse_map(code, 270.0)


def test_endpoint_fit_of_ideal_codes_is_within_quantization():
    tau, constant = 2.5e-9, 267.0
    delays = stimulus.ramp("fine")
    codes = [ideal_code(d, tau, constant) for d in delays]
    errors = conversions.endpoint_errors(codes, delays, constant, stimulus.LSB["fine"])
    assert np.max(np.abs(errors)) < 1.5
    # Without the map the bend of the curve stays in: a linear fit is far worse.
    linear = conversions.endpoint_errors(codes, delays, 1e9, stimulus.LSB["fine"])
    assert np.max(np.abs(linear)) > 2 * np.max(np.abs(errors))


def test_endpoint_fit_catches_gain_and_sign_slips():
    delays = np.linspace(-0.95e-9, 0.95e-9, 16)
    lsb = stimulus.LSB["fine"]
    codes = [int(round(127.5 + d / lsb * 0.4)) for d in delays]
    base = np.max(np.abs(conversions.endpoint_errors(codes, delays, 1e9, lsb)))
    assert base < 1.5
    # one code read at twice its distance from mid-scale
    doubled = list(codes)
    doubled[10] = int(round(127.5 + 2 * (codes[10] - 127.5)))
    assert np.max(np.abs(conversions.endpoint_errors(doubled, delays, 1e9, lsb))) > 10
    # one code on the wrong side
    flipped = list(codes)
    flipped[12] = 255 - codes[12]
    assert np.max(np.abs(conversions.endpoint_errors(flipped, delays, 1e9, lsb))) > 10


def periods_of(codes):
    return [[(0.0, code, False, False)] if code is not None else [] for code in codes]


def test_bad_codes_counts_each_kind_once():
    delays = [-2, -1, 1, 2, 3]
    assert conversions.bad_codes(periods_of([100, 110, 140, 150, 160]), delays) == 0
    assert conversions.bad_codes(periods_of([100, 110, 140, None, 160]), delays) == 1
    assert conversions.bad_codes(periods_of([100, 130, 140, 150, 160]), delays) == 1
    assert conversions.bad_codes(periods_of([100, 110, 150, 140, 160]), delays) == 1
    assert conversions.bad_codes(periods_of([110, 100, 140, 150, 160]), delays) == 1
    doubled = periods_of([100, 110, 140, 150, 160])
    doubled[2].append((1.0, 141, False, False))
    assert conversions.bad_codes(doubled, delays) == 1


def test_worst_error_counts_a_missing_conversion():
    delays = stimulus.ramp("fine")
    codes = [ideal_code(d, 2.5e-9, 267.0) for d in delays]
    codes[7] = None
    assert conversions.worst_error(periods_of(codes), delays, "fine") == conversions.MISSING_ERROR_LSB


def test_worst_error_picks_the_largest_in_either_order():
    delays = stimulus.ramp("fine")
    codes = [ideal_code(d, 2.5e-9, 267.0) for d in delays]
    base = conversions.worst_error(periods_of(codes), delays, "fine")
    low, high = list(codes), list(codes)
    low[4] -= 3
    low[11] += 1
    high[4] -= 1
    high[11] += 3
    assert conversions.worst_error(periods_of(low), delays, "fine") > base + 1.5
    assert conversions.worst_error(periods_of(high), delays, "fine") > base + 1.5


def test_spread_in_either_order_and_missing():
    assert conversions.spread(periods_of([140, 141, 139, 140])) == 2
    assert conversions.spread(periods_of([139, 140, 141, 140])) == 2
    assert conversions.spread(periods_of([140, None, 141])) is None


def write_trace(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(n if n == "time" else f"v({n})" for n in names) + "\n")
        for row in zip(*(columns[n] for n in names)):
            handle.write(" ".join(f"{x:.6e}" for x in row) + "\n")


def synthetic_trace(path, events, stop=400e-9, step=50e-12, vdd=1.8):
    """Outputs change at each (time, code, ovr) and DONE pulses 0.5 ns later."""
    time = np.arange(0, stop, step)
    columns = {"time": time}
    done = np.zeros_like(time)
    bits = {f"dout{b}": np.zeros_like(time) for b in range(8)}
    ovr = np.zeros_like(time)
    for when, code, flag in events:
        after = time >= when
        for b in range(8):
            bits[f"dout{b}"][after] = vdd * ((code >> b) & 1)
        ovr[after] = vdd * flag
        done[(time >= when + 0.5e-9) & (time < when + 20e-9)] = vdd
    columns.update({"done": done, **bits, "ovr": ovr, "rng": np.zeros_like(time),
                    "vddd": np.full_like(time, vdd)})
    columns.pop("time")
    write_trace(path, {"time": time, **columns})


def test_read_outputs_on_a_known_trace(tmp_path):
    path = tmp_path / "trace.txt"
    synthetic_trace(path, [(90e-9, 0b10110001, False), (190e-9, 0x00, True), (290e-9, 0x7E, False)])
    results = conversions.read_outputs(conversions.read_trace(str(path)))
    assert [(code, ovr) for _, code, ovr, _ in results] == [(0b10110001, False), (0, True), (0x7E, False)]
    assert results[0][0] == pytest.approx(90.5e-9, abs=60e-12)
    periods = conversions.by_period(results, stimulus.BENCHES["fine"])
    assert [len(p) for p in periods[:4]] == [1, 1, 1, 0]


def test_missing_and_garbled_traces_fail(tmp_path):
    with pytest.raises(conversions.TraceError):
        conversions.read_trace(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(done)\n0 0\n1e-9 x\n")
    with pytest.raises(conversions.TraceError):
        conversions.read_trace(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("time v(done)\n0 0 1\n")
    with pytest.raises(conversions.TraceError):
        conversions.read_trace(str(short))
    with pytest.raises(SystemExit):
        conversions.main("fine", str(tmp_path))


def test_edges_expectations():
    bench = stimulus.BENCHES["edges"]
    good = [[(0, 170, False, False)], [(0, 85, False, False)], [(0, 171, False, False)],
            [(0, 255, True, False)], [(0, 0, True, False)],
            [(0, 255, True, False), (1, 0, True, False)], [(0, 0, True, False), (1, 255, True, False)],
            [], [(0, 84, False, False)], [(0, 170, False, False)]]
    assert conversions.edge_failures(good, bench) == []
    bad = [list(p) for p in good]
    bad[2] = [(0, 175, False, False)]
    bad[5] = [(0, 255, True, False), (1, 12, False, False)]
    bad[7] = [(0, 170, False, False)]
    assert [f[0] for f in conversions.edge_failures(bad, bench)] == [2, 5, 7]
    # the repeat after a reset pulse has its own figure and does not count here
    moved = [list(p) for p in good]
    moved[9] = [(0, 169, False, False)]
    assert conversions.edge_failures(moved, bench) == []


def test_repeat_difference_after_a_reset():
    bench = stimulus.BENCHES["edges"]
    periods = [[] for _ in bench.cases]
    periods[0] = [(0, 170, False, False)]
    periods[9] = [(0, 170, False, False)]
    assert conversions.repeat_difference(periods, bench) == 0
    for first, repeat in ((170, 168), (168, 170)):
        periods[0] = [(0, first, False, False)]
        periods[9] = [(0, repeat, False, False)]
        assert conversions.repeat_difference(periods, bench) == 2
    periods[9] = []
    assert conversions.repeat_difference(periods, bench) == 256
    periods[9] = [(0, 255, True, False)]
    assert conversions.repeat_difference(periods, bench) == 256


def test_ideal_code_is_odd_symmetric_and_monotonic():
    from tdc.mapping import ideal_code
    delays = stimulus.ramp("fine")
    codes = [ideal_code(d, "fine") for d in delays]
    assert codes == sorted(codes) and len(set(codes)) == len(codes)
    assert all(a + b == 255 for a, b in zip(codes, reversed(codes)))
    assert ideal_code(1e-12, "fine") == 128 and ideal_code(-1e-12, "fine") == 127



def decision_trace(bench, plates=None, words=None, step=10e-12):
    """A trace on a 10 ps grid: plate levels held over each period, and for each period a
    word sent MSB first as OUTP at eight rising VALIDs, then DONE."""
    stop = bench.stop_time
    time = np.arange(0.0, stop, step)
    trace = {name: np.zeros_like(time) for name in ("xtdc.topp", "xtdc.topn", "xtdc.valid", "xtdc.outp", "done")}
    trace["time"] = time
    trace["vddd"] = np.full_like(time, 1.8)
    for index in range(len(bench.cases)):
        base = bench.period_start(index)
        inside = (time >= base) & (time < base + stimulus.PERIOD)
        if plates is not None:
            trace["xtdc.topp"][inside] = plates[index][0]
            trace["xtdc.topn"][inside] = plates[index][1]
        if words is not None and words[index] is not None:
            for k in range(8):
                rise = base + 10e-9 + 5e-9 * k
                bit = (words[index] >> (7 - k)) & 1
                trace["xtdc.outp"][(time >= rise - 0.3e-9) & (time < rise + 2e-9)] = 1.8 * bit
                trace["xtdc.valid"][(time >= rise) & (time < rise + 2e-9)] = 1.8
    return trace


def results_of(bench, codes, ovr=None):
    return [(bench.period_start(i) + 60e-9, code, bool(ovr and ovr[i]), False)
            for i, code in enumerate(codes)]


def test_plate_residue_is_the_worst_plate_or_difference():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9), stimulus.sample(-0.2e-9)])
    quiet = [(0.0, 0.0), (0.0, 0.0)]
    assert conversions.plate_residue(decision_trace(bench, quiet), bench) == pytest.approx(0.0)
    assert conversions.plate_residue(decision_trace(bench, [(0.0, 0.0), (3e-4, 1e-4)]), bench) == pytest.approx(3e-4)
    assert conversions.plate_residue(decision_trace(bench, [(1e-4, 3e-4), (0.0, 0.0)]), bench) == pytest.approx(3e-4)
    # opposite signs: the difference is the worst
    assert conversions.plate_residue(decision_trace(bench, [(2e-4, -2e-4), (0.0, 0.0)]), bench) == pytest.approx(4e-4)
    assert conversions.plate_residue(decision_trace(bench, [(-2e-4, 2e-4), (0.0, 0.0)]), bench) == pytest.approx(4e-4)


def test_plate_residue_is_read_before_the_first_edge():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.5e-9)])
    trace = decision_trace(bench, [(0.0, 0.0)])
    edge = bench.period_start(0) + stimulus.OFFSET
    trace["xtdc.topp"][trace["time"] >= edge] = 0.3
    assert conversions.plate_residue(trace, bench) == pytest.approx(0.0)
    trace["xtdc.topp"][trace["time"] >= edge - 1.5e-9] = 0.3
    assert conversions.plate_residue(trace, bench) == pytest.approx(0.3)


def test_plate_residue_needs_the_plates():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9)])
    trace = decision_trace(bench, [(0.0, 0.0)])
    del trace["xtdc.topn"]
    with pytest.raises(conversions.TraceError):
        conversions.plate_residue(trace, bench)


def test_dout_mismatch_compares_each_decision_in_order():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9), stimulus.sample(-0.2e-9)])
    words = [0b10110010, 0b01001101]
    trace = decision_trace(bench, words=words)
    assert conversions.dout_mismatches(trace, results_of(bench, words), bench) == 0
    # one lost bit, the first conversion then the second
    assert conversions.dout_mismatches(trace, results_of(bench, [0b10110000, words[1]]), bench) == 1
    assert conversions.dout_mismatches(trace, results_of(bench, [words[0], 0b01001100]), bench) == 1
    # the decisions read LSB first would give the bit-reversed word
    assert conversions.dout_mismatches(trace, results_of(bench, [0b01001101, 0b10110010]), bench) == 2


def test_dout_mismatch_counts_a_missing_decision_and_skips_a_forced_result():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9), stimulus.sample(-0.2e-9)])
    trace = decision_trace(bench, words=[0b10000001, None])
    assert conversions.dout_mismatches(trace, results_of(bench, [0b10000001, 0], [False, True]), bench) == 0
    assert conversions.dout_mismatches(trace, results_of(bench, [0b10000001, 0], [False, False]), bench) == 1
    seven = decision_trace(bench, words=[0b10000001, None])
    last = bench.period_start(0) + 10e-9 + 5e-9 * 7
    seven["xtdc.valid"][(seven["time"] >= last)] = 0.0
    assert conversions.dout_mismatches(seven, results_of(bench, [0b10000001, 0], [False, True]), bench) == 1


def test_dout_mismatch_needs_valid_and_outp():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9)])
    trace = decision_trace(bench, words=[5])
    del trace["xtdc.valid"]
    with pytest.raises(conversions.TraceError):
        conversions.dout_mismatches(trace, results_of(bench, [5]), bench)


def sar_trace(bench, held, lsb, step=10e-12, short=None):
    """A trace on a 10 ps grid in which an exact SAR converts each held difference (V): the
    comparator clock rises 1 ns before each VALID, and after decision k the lower side's
    plates rise by UNITS[k] steps of lsb. short maps (conversion, k) to codes that step k
    falls short by, as an unsettled DAC would."""
    short = short or {}
    time = np.arange(0.0, bench.stop_time, step)
    trace = {name: np.zeros_like(time) for name in
             ("xtdc.topp", "xtdc.topn", "xtdc.valid", "xtdc.outp", "xtdc.clkc", "done")}
    trace["time"] = time
    trace["vddd"] = np.full_like(time, 1.8)
    trace["xtdc.arm"] = np.full_like(time, 1.8)
    codes = []
    for index, value in enumerate(held):
        base = bench.period_start(index)
        trace["xtdc.arm"][(time >= base + 5e-9) & (time < base + 70e-9)] = 0.0
        difference, word = value, 0
        for k in range(8):
            rise = base + 10e-9 + 5e-9 * k
            bit = int(difference > 0)
            word = word << 1 | bit
            after = time >= (base if k == 0 else rise - 5e-9 + 0.5e-9)
            trace["xtdc.topp"][after & (time < base + stimulus.PERIOD)] = 0.3 + difference / 2
            trace["xtdc.topn"][after & (time < base + stimulus.PERIOD)] = 0.3 - difference / 2
            trace["xtdc.clkc"][(time >= rise - 1e-9) & (time < rise + 1e-9)] = 1.8
            trace["xtdc.outp"][(time >= rise - 0.3e-9) & (time < rise + 2e-9)] = 1.8 * bit
            trace["xtdc.valid"][(time >= rise) & (time < rise + 2e-9)] = 1.8
            if k < 7:
                units = conversions.UNITS[k] - short.get((index, k), 0.0)
                difference -= (1 if bit else -1) * units * lsb
        codes.append(word)
    return trace, codes


def test_held_difference_and_dac_step_of_an_exact_sar():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(d) for d in (0.1e-9, -0.2e-9, 0.5e-9)])
    lsb = 4.1e-3
    held = [37.4 * lsb, -12.6 * lsb, 101.2 * lsb]
    trace, codes = sar_trace(bench, held, lsb)
    assert codes == [128 + 37, 128 - 13, 128 + 101]
    values, measured = conversions.held_differences(trace, results_of(bench, codes))
    assert measured == pytest.approx(lsb, rel=1e-6)
    assert values == pytest.approx([37.4, -12.6, 101.2], abs=1e-6)
    assert conversions.conversion_errors(codes, values) == 0


def test_dac_step_catches_swapped_plates():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9), stimulus.sample(-0.2e-9)])
    trace, codes = sar_trace(bench, [20.3e-3, -50.7e-3], 4e-3)
    trace["xtdc.topp"], trace["xtdc.topn"] = trace["xtdc.topn"], trace["xtdc.topp"]
    with pytest.raises(conversions.TraceError):
        conversions.held_differences(trace, results_of(bench, codes))


def test_conversion_errors_against_the_held_difference():
    assert conversions.expected_code(37.4) == 165
    assert conversions.expected_code(-0.2) == 127
    assert conversions.expected_code(-140.0) == 0 and conversions.expected_code(131.0) == 255
    held = [37.4, -12.6, 101.2]
    assert conversions.conversion_errors([165, 115, 229], held) == 0
    # one code off is allowed, two are not, in either direction and either conversion
    assert conversions.conversion_errors([166, 114, 229], held) == 0
    assert conversions.conversion_errors([167, 115, 229], held) == 1
    assert conversions.conversion_errors([165, 115, 227], held) == 1
    # a result forced by a time-out has no decisions to judge; incomplete ones count
    assert conversions.conversion_errors([165, 255, 229], [37.4, None, 101.2]) == 0
    assert conversions.conversion_errors([165, 115, 229], [37.4, math.nan, 101.2]) == 1
    with pytest.raises(ValueError):
        conversions.conversion_errors([165, 115], held)


def test_held_difference_needs_the_comparator_clock_and_a_complete_conversion():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9), stimulus.sample(-0.2e-9)])
    trace, codes = sar_trace(bench, [20.3e-3, -50.7e-3], 4e-3)
    del trace["xtdc.clkc"]
    with pytest.raises(conversions.TraceError):
        conversions.held_differences(trace, results_of(bench, codes))
    trace, codes = sar_trace(bench, [20.3e-3, -50.7e-3], 4e-3)
    last = bench.period_start(1) + 10e-9 + 5e-9 * 7
    for name in ("xtdc.clkc", "xtdc.valid"):
        trace[name][(trace["time"] >= last - 1.5e-9) & (trace["time"] < bench.period_start(2))] = 0.0
    values, _ = conversions.held_differences(trace, results_of(bench, codes))
    assert values[0] == pytest.approx(20.3 / 4, abs=1e-6) and math.isnan(values[1])
    assert conversions.conversion_errors(codes, values) == 1


def test_sampling_windows_cover_each_edge_and_merge():
    bench = stimulus.BENCHES["fine"]
    windows = bench.windows()
    assert len(windows) == len(bench.cases)
    for index, (low, high) in enumerate(windows):
        case = bench.cases[index]
        first = bench.period_start(index) + min(case.start + case.stop)
        later = bench.period_start(index) + max(case.start + case.stop)
        assert low == pytest.approx(first - stimulus.WINDOW_LEAD)
        assert high == pytest.approx(later + stimulus.WINDOW_TAIL)
    # ten edges cases: the ringing STOP merges into one window, and each of the two
    # +-30 ns cases has one window for each of its lone edges
    edges = stimulus.BENCHES["edges"]
    assert len(edges.windows()) == 12


def test_held_difference_leaves_out_a_conversion_cut_short_and_a_forced_one():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(d) for d in (0.1e-9, -0.2e-9, 0.3e-9)])
    lsb = 4e-3
    trace, codes = sar_trace(bench, [20.3e-3, -50.7e-3, 80.1e-3], lsb)
    time = trace["time"]

    # the second conversion is cut by a reset after three clocks and gives no result; the
    # third starts at its own ARM fall, so those clocks are not counted with it
    second = bench.period_start(1)
    for name in ("xtdc.clkc", "xtdc.valid"):
        trace[name][(time >= second + 23e-9) & (time < second + 100e-9)] = 0.0
    trace["xtdc.arm"][(time >= second + 23e-9) & (time < second + 70e-9)] = 1.8
    results = [result for index, result in enumerate(results_of(bench, codes)) if index != 1]
    values, _ = conversions.held_differences(trace, results)
    assert values == pytest.approx([20.3 / 4, 80.1 / 4], abs=1e-6)

    # a result forced by a time-out with one stray clock is left out, not counted
    forced = results_of(bench, [codes[0], 255, codes[2]], [False, True, False])
    trace, _ = sar_trace(bench, [20.3e-3, -50.7e-3, 80.1e-3], lsb)
    for name in ("xtdc.clkc", "xtdc.valid"):
        trace[name][(trace["time"] >= second + 13e-9) & (trace["time"] < second + 100e-9)] = 0.0
    values, _ = conversions.held_differences(trace, forced)
    assert values[1] is None
    assert conversions.conversion_errors([r[1] for r in forced], values) == 0


def test_held_difference_needs_arm():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9)])
    trace, codes = sar_trace(bench, [20.3e-3], 4e-3)
    del trace["xtdc.arm"]
    with pytest.raises(conversions.TraceError):
        conversions.held_differences(trace, results_of(bench, codes))


def test_step_errors_of_an_exact_sar_are_zero():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(d) for d in (0.1e-9, -0.2e-9)])
    trace, codes = sar_trace(bench, [37.4 * 4e-3, -12.6 * 4e-3], 4e-3)
    results = results_of(bench, codes)
    errors = conversions.step_errors(conversions.conversion_steps(trace, results), 4e-3)
    assert errors == pytest.approx([0.0] * 7, abs=1e-6)


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_step_errors_pick_the_worst_short_step_in_either_order(order):
    bench = stimulus.Bench("t", "fine", [stimulus.sample(d) for d in (0.1e-9, -0.2e-9)])
    # the one-unit step short by 0.3 code in one conversion and 0.1 in the other
    short = {(0, 6): order[0], (1, 6): order[1]}
    trace, codes = sar_trace(bench, [37.4 * 4e-3, -12.6 * 4e-3], 4e-3, short=short)
    results = results_of(bench, codes)
    steps = conversions.conversion_steps(trace, results)
    errors = conversions.step_errors(steps, 4e-3)
    assert errors[6] == pytest.approx(-0.3, abs=1e-6)
    assert errors[:6] == pytest.approx([0.0] * 6, abs=1e-6)


def test_step_errors_read_a_long_step_as_positive_on_either_side():
    bench = stimulus.Bench("t", "fine", [stimulus.sample(0.1e-9)])
    for held in (37.4, -12.6):
        trace, codes = sar_trace(bench, [held * 4e-3], 4e-3, short={(0, 5): -0.25})
        steps = conversions.conversion_steps(trace, results_of(bench, codes))
        errors = conversions.step_errors(steps, 4e-3)
        assert errors[5] == pytest.approx(0.25, abs=1e-6)


def test_step_errors_need_a_complete_conversion():
    with pytest.raises(conversions.TraceError):
        conversions.step_errors([None, None], 4e-3)
