import math

import numpy as np
import pytest

from tdc import agree_bench, conversions, stimulus

BENCH = stimulus.BENCHES["fine"]
LSB = 3.9e-3
STEP = 50e-12


def sar_columns(held, drop=(), forced=(), incomplete=()):
    """A fine-bench trace in which an exact SAR converts each held difference (V) and DONE
    loads DOUT. Samples in drop have no conversion, those in forced a time-out's 255 with
    OVR and no decision, and those in incomplete lose their last decision."""
    time = np.arange(0.0, BENCH.stop_time, STEP)
    names = ["xtdc.topp", "xtdc.topn", "xtdc.valid", "xtdc.outp", "xtdc.clkc", "done", "ovr", "rng"]
    names += [f"dout{bit}" for bit in range(8)]
    trace = {name: np.zeros_like(time) for name in names}
    trace["vddd"] = np.full_like(time, 1.8)
    trace["xtdc.arm"] = np.full_like(time, 1.8)
    for index, value in enumerate(held):
        if index in drop:
            continue
        base = BENCH.period_start(index)
        inside = (time >= base) & (time < base + stimulus.PERIOD)
        trace["xtdc.arm"][(time >= base + 5e-9) & (time < base + 70e-9)] = 0.0
        word = 255
        if index not in forced:
            difference, word = value, 0
            for k in range(8 if index not in incomplete else 7):
                rise = base + 10e-9 + 5e-9 * k
                bit = int(difference > 0)
                word = word << 1 | bit
                after = inside & (time >= (base if k == 0 else rise - 4.5e-9))
                trace["xtdc.topp"][after] = 0.3 + difference / 2
                trace["xtdc.topn"][after] = 0.3 - difference / 2
                trace["xtdc.clkc"][(time >= rise - 1e-9) & (time < rise + 1e-9)] = 1.8
                trace["xtdc.outp"][(time >= rise - 0.3e-9) & (time < rise + 2e-9)] = 1.8 * bit
                trace["xtdc.valid"][(time >= rise) & (time < rise + 2e-9)] = 1.8
                if k < 7:
                    difference -= (1 if bit else -1) * conversions.UNITS[k] * LSB
            if index in incomplete:
                word <<= 1
        loaded = inside & (time >= base + 60e-9)
        for bit in range(8):
            trace[f"dout{bit}"][loaded] = 1.8 * ((word >> bit) & 1)
        trace["ovr"][loaded] = 1.8 * (index in forced)
        trace["done"][loaded & (time < base + 80e-9)] = 1.8
    return time, trace


def write(folder, held, **options):
    time, trace = sar_columns(held, **options)
    names = list(trace)
    with open(folder / "trace.txt", "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in names) + "\n")
        table = np.column_stack([time] + [trace[name] for name in names])
        np.savetxt(handle, table, fmt="%.6e")


HELD = [(-90.3 + 12.1 * k) for k in range(16)]


def test_codes_and_held_differences_per_sample(tmp_path):
    write(tmp_path, [value * LSB for value in HELD])
    codes, held, lsb = agree_bench.transistor_conversions(str(tmp_path))
    assert codes == [128 + math.floor(value) for value in HELD]
    assert held == pytest.approx(HELD, abs=1e-4)
    assert lsb == pytest.approx(LSB, rel=1e-6)


def test_a_sample_without_a_single_complete_conversion_has_no_held_difference(tmp_path):
    write(tmp_path, [value * LSB for value in HELD], drop=(2,), forced=(5,), incomplete=(9,))
    codes, held, _ = agree_bench.transistor_conversions(str(tmp_path))
    assert codes[2] is None and held[2] is None
    assert codes[5] is None and held[5] is None
    assert codes[9] is not None and held[9] is None
    assert held[0] == pytest.approx(HELD[0], abs=1e-4) and held[15] == pytest.approx(HELD[15], abs=1e-4)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(conversions.TraceError):
        agree_bench.transistor_conversions(str(tmp_path))


def test_trace_without_the_comparator_clock_fails(tmp_path):
    time, trace = sar_columns([value * LSB for value in HELD])
    del trace["xtdc.clkc"]
    names = list(trace)
    with open(tmp_path / "trace.txt", "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [trace[name] for name in names]), fmt="%.6e")
    with pytest.raises(conversions.TraceError):
        agree_bench.transistor_conversions(str(tmp_path))


def run_main(monkeypatch, capsys, codes, held):
    from tdc import blocks
    parameters = {"corner": "tt", "temperature": 300.0, "offset": 0.0, "noise_estimate": 0.0, "coupling": 0.0,
                  "unit_farad": 9e-15, "ranges": {"fine": {
                      "vref": 1.2, "tau_p": 2.3e-9, "tau_n": 2.3e-9, "t_rst": 0.0, "skew": 0.0, "ratio": 272.0,
                      "residual_delays": [-1e-9, 1e-9], "residual_v": [0.0, 0.0]}}}
    monkeypatch.setattr(blocks, "sign_off_files", lambda: ("run", "header", "netlist"))
    monkeypatch.setattr(blocks, "measure", lambda *arguments: parameters)
    monkeypatch.setattr(blocks, "run_deck", lambda *arguments: "")
    monkeypatch.setattr(agree_bench, "transistor_conversions", lambda folder: (codes, held, 4.4e-3))
    agree_bench.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


def ideal_held():
    delays = [case.delay for case in BENCH.cases]
    levels = [272.0 * (1 - math.exp(-abs(delay) / 2.3e-9)) for delay in delays]
    return [math.copysign(level, delay) for level, delay in zip(levels, delays)]


def test_main_prints_both_figures(monkeypatch, capsys):
    held = ideal_held()
    codes = [128 + math.floor(value) for value in held]
    figures = run_main(monkeypatch, capsys, codes, held)
    assert figures["error_lsb"] == 0 and figures["held_error_codes"] == pytest.approx(0.0, abs=2e-3)
    shifted = list(held)
    shifted[3] += 0.4
    figures = run_main(monkeypatch, capsys, codes, shifted)
    assert figures["held_error_codes"] == pytest.approx(0.4, abs=2e-3)


def test_main_counts_a_missing_conversion_as_the_whole_range(monkeypatch, capsys):
    held = ideal_held()
    codes = [128 + math.floor(value) for value in held]
    codes[6], held[6] = None, None
    figures = run_main(monkeypatch, capsys, codes, held)
    assert figures["error_lsb"] == agree_bench.MISSING_DIFFERENCE
    assert figures["held_error_codes"] == agree_bench.MISSING_DIFFERENCE
