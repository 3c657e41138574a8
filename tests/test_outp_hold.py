import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("outp_hold", Path(__file__).parents[1] / "tools/outp_hold.py")
outp_hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(outp_hold)

VDD = 1.8
STEP = 5e-12
EDGE = 20e-12


def wave(time, edges, start=0.0):
    """A logic signal from (time, level) steps with 20 ps ramps."""
    value = np.full_like(time, start)
    for at, level in edges:
        ramp = np.clip((time - at) / EDGE, 0.0, 1.0)
        value = np.where(time >= at, value + (level - value) * ramp, value)
    return value


def write_trace(path, bits, hold=3.0e-9, hold_last=0.7e-9, reset=0.2e-9, columns=None):
    """One conversion: ARM falls at 10 ns, VALID rises every 8 ns from 20 ns, and OUTP is
    high from 2 ns before each VALID of a 1 until CLKC has fallen for reset."""
    time = np.arange(0.0, 100e-9, STEP)
    valid, outp, clkc = [], [], []
    for decision, bit in enumerate(bits, start=1):
        edge = 20e-9 + 8e-9 * (decision - 1)
        valid += [(edge, VDD), (edge + 2e-9, 0.0)]
        fall = edge + (hold_last if decision == 8 else hold)
        clkc += [(edge - 4e-9, VDD), (fall - reset, 0.0)]
        if bit:
            outp += [(edge - 2e-9, VDD), (fall, 0.0)]
    signals = {
        "v(vddd)": np.full_like(time, VDD),
        "v(xtdc.arm)": wave(time, [(10e-9, 0.0), (90e-9, VDD)], start=VDD),
        "v(xtdc.valid)": wave(time, valid),
        "v(xtdc.outp)": wave(time, outp),
        "v(xtdc.clkc)": wave(time, clkc),
    }
    names = columns or list(signals)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in range(len(time)):
            handle.write(" ".join(f"{x:.6e}" for x in [time[row]] + [signals[n][row] for n in names]) + "\n")
    return path


def test_known_hold_of_each_decision(tmp_path):
    trace = outp_hold.read_trace(write_trace(tmp_path / "trace.txt", [1, 0, 1, 1, 0, 1, 1, 1]))
    holds = outp_hold.hold_times(trace)
    assert [len(holds[d]) for d in range(1, 9)] == [1, 0, 1, 1, 0, 1, 1, 1]
    assert holds[1][0][0] == pytest.approx(3.0e-9, abs=20e-12)
    assert holds[8][0][0] == pytest.approx(0.7e-9, abs=20e-12)
    assert holds[8][0][1] == pytest.approx(0.2e-9, abs=20e-12)


def test_figures_printed(tmp_path, capsys):
    path = write_trace(tmp_path / "trace.txt", [1] * 8, hold=2.9e-9, hold_last=0.6e-9, reset=0.25e-9)
    assert outp_hold.main([str(path)]) == 0
    text = capsys.readouterr().out
    assert "outp_hold_ns = 2.900" in text
    assert "outp_hold_last_ns = 0.600" in text
    assert "reset_to_outp_ns = 0.250" in text


def test_last_decision_of_zero_gives_no_figure(tmp_path):
    path = write_trace(tmp_path / "trace.txt", [1, 1, 1, 1, 1, 1, 1, 0])
    assert outp_hold.main([str(path)]) == 1


def test_missing_column_fails(tmp_path):
    path = write_trace(tmp_path / "trace.txt", [1] * 8,
                       columns=["v(vddd)", "v(xtdc.arm)", "v(xtdc.valid)", "v(xtdc.outp)"])
    with pytest.raises(outp_hold.TraceError):
        outp_hold.hold_times(outp_hold.read_trace(path))
    assert outp_hold.main([str(path)]) == 1


def test_missing_or_garbled_trace_fails(tmp_path):
    assert outp_hold.main([str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vddd)\n0.0 1.8\n1e-12 high\n")
    assert outp_hold.main([str(garbled)]) == 1
