import math

import numpy as np
import pytest

from tdc import frontend, mapping

VREF = 1.2
RATIO = 300.0
LSB = VREF / RATIO
UNITS_V = frontend.UNITS * LSB


def synthetic(name, tau, trst, skew=0.0, residue=(0.0, 0.0), share=5.0, bend=None):
    """Sixteen ideal samples of one range, written as the deck would."""
    full_scale = frontend.FULL_SCALE[name]
    amplitude = VREF * math.exp(-trst / tau)
    rows = []
    for index in range(frontend.DELAYS):
        delay = (-0.95 + index * 1.9 / 15) * full_scale
        difference = float(frontend.charging_curve(delay, amplitude, tau, skew))
        if bend is not None:
            difference += bend(delay / full_scale)
        lower = 0.05
        hold_p, hold_n = (lower + difference, lower) if difference > 0 else (lower, lower - difference)
        step_p = hold_p + (UNITS_V if delay < 0 else 0.0)
        step_n = hold_n + (UNITS_V if delay > 0 else 0.0)
        rows.append({"delay": delay, "hold_p": hold_p, "hold_n": hold_n, "vref": VREF,
                     "step_p": step_p, "step_n": step_n, "residue_p": residue[0],
                     "residue_n": residue[1], "share": share, "trst_gate": trst,
                     "reset_edge": 80e-12})
    return rows



def write(path, ranges):
    lines = []
    for number, name in enumerate(frontend.RANGES):
        for index, row in enumerate(ranges[name]):
            values = " ".join(f"{row[field]:.9g}" for field in frontend.FIELDS[2:])
            lines.append(f"{number} {index} {values}")
    path.write_text("\n".join(lines) + "\n")


def both(**options):
    return {"fine": synthetic("fine", 2.5e-9, 150e-12, **options),
            "coarse": synthetic("coarse", 10e-9, 150e-12, **options)}


# known answers

def test_fit_recovers_tau_amplitude_and_skew():
    delays = np.linspace(-0.95e-9, 0.95e-9, 16)
    differences = frontend.charging_curve(delays, 1.1, 2.5e-9, 4e-12)
    amplitude, tau, skew = frontend.fit_exponential(delays, differences)
    assert amplitude == pytest.approx(1.1, rel=1e-6)
    assert tau == pytest.approx(2.5e-9, rel=1e-6)
    assert skew == pytest.approx(4e-12, abs=1e-15)


def test_fit_tells_tau_from_twice_tau():
    delays = np.linspace(-3.8e-9, 3.8e-9, 16)
    for tau in (10e-9, 20e-9):
        differences = frontend.charging_curve(delays, 1.0, tau, 0.0)
        assert frontend.fit_exponential(delays, differences)[1] == pytest.approx(tau, rel=1e-6)


def test_range_figures_known_answer():
    figures = frontend.range_figures("fine", synthetic("fine", 2.5e-9, 150e-12))
    constant = RATIO * math.exp(-150e-12 / 2.5e-9)
    assert figures["tau_fine_ns"] == pytest.approx(2.5, rel=1e-5)
    assert figures["trst_fine_ps"] == pytest.approx(150, rel=1e-3)
    assert figures["m_fine"] == pytest.approx(constant, rel=1e-6)
    assert figures["ratio_fine"] == pytest.approx(RATIO, rel=1e-9)
    assert figures["lsb_fine_mv"] == pytest.approx(4.0, rel=1e-9)
    assert figures["codes_fs_fine"] == pytest.approx(constant * (1 - math.exp(-0.4)), rel=1e-5)
    assert figures["fit_residual_fine_lsb"] < 1e-4


def test_map_error_zero_when_constant_matches():
    tau = 2.5e-9
    constant = mapping.MAP_CONSTANT["fine"]
    delays = np.linspace(-0.95e-9, 0.95e-9, 16)
    codes = constant * np.sign(delays) * (1 - np.exp(-np.abs(delays) / tau))
    errors = frontend.map_errors(delays, codes, constant, 2e-9 / 256)
    assert np.max(np.abs(errors)) < 1e-9


def test_map_error_of_a_wrong_constant():
    # codes made with M = 300 and mapped with M = 150 bend by a known amount
    tau = 2.5e-9
    delays = np.linspace(-0.95e-9, 0.95e-9, 16)
    codes = 300 * np.sign(delays) * (1 - np.exp(-np.abs(delays) / tau))
    errors = frontend.map_errors(delays, codes, 150, 2e-9 / 256)
    estimate = np.array([-math.copysign(1, c) * math.log(1 - abs(c) / 150) for c in codes])
    gain = (delays[-1] - delays[0]) / (estimate[-1] - estimate[0])
    offset = delays[0] - gain * estimate[0]
    expected = (gain * estimate + offset - delays) / (2e-9 / 256)
    assert np.allclose(errors, expected)
    assert np.max(np.abs(errors)) > 1


def test_continuous_inverse_matches_project_map():
    for code in (0, 1, 64, 127, 128, 200, 255):
        expected = mapping.inverse_map(code, 267.0)
        assert frontend.continuous_inverse(code - 127.5, 267.0) == pytest.approx(expected, rel=1e-12)


def test_fit_residual_sees_a_bend():
    # a 2 LSB bump at the fine end points is not an exponential
    bend = lambda fraction: 2 * LSB * fraction**8
    figures = frontend.range_figures("fine", synthetic("fine", 2.5e-9, 150e-12, bend=bend))
    assert 0.5 < figures["fit_residual_fine_lsb"] < 2


def test_sign_of_difference_follows_stop():
    # STOP later charges TOPP longer, so the plate difference rises with the delay
    rows = synthetic("fine", 2.5e-9, 150e-12)
    assert rows[15]["hold_p"] > rows[15]["hold_n"]
    swapped = [dict(row, hold_p=row["hold_n"], hold_n=row["hold_p"]) for row in rows]
    with pytest.raises(frontend.FrontendError):
        frontend.range_figures("fine", swapped)


# the worst is picked wherever it sits

@pytest.mark.parametrize("residue, worst", [((300e-6, -100e-6), 400), ((-100e-6, 300e-6), 400),
                                           ((450e-6, 100e-6), 450), ((100e-6, -450e-6), 550)])
def test_residue_worst_in_both_orders(residue, worst):
    ranges = both()
    ranges["coarse"][7]["residue_p"], ranges["coarse"][7]["residue_n"] = residue
    assert frontend.shared_figures(ranges)["residue_uv"] == pytest.approx(worst, rel=1e-9)


def test_share_worst_in_both_ranges():
    for name in frontend.RANGES:
        ranges = both()
        ranges[name][14]["share"] = 7.5
        assert frontend.shared_figures(ranges)["switch_share_pct"] == pytest.approx(7.5)


# the deck's file

def test_main_prints_figures(tmp_path, capsys):
    write(tmp_path / frontend.SAMPLES_FILE, both())
    frontend.main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(printed["tau_fine_ns"]) == pytest.approx(2.5, rel=1e-4)
    assert float(printed["tau_coarse_ns"]) == pytest.approx(10, rel=1e-4)
    assert float(printed["tau_ratio"]) == pytest.approx(4, rel=1e-4)
    assert float(printed["switch_share_pct"]) == pytest.approx(5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        frontend.main(str(tmp_path))


@pytest.mark.parametrize("damage", ["word", "short", "missing", "twice", "nan", "range", "empty", "order"])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / frontend.SAMPLES_FILE
    write(path, both())
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[3] = lines[3].replace(lines[3].split()[4], "$&holdn")
    elif damage == "short":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif damage == "missing":
        del lines[20]
    elif damage == "twice":
        lines[20] = lines[19]
    elif damage == "nan":
        words = lines[5].split()
        words[6] = "nan"
        lines[5] = " ".join(words)
    elif damage == "range":
        lines[0] = "2" + lines[0][1:]
    elif damage == "empty":
        lines = []
    elif damage == "order":
        first, second = lines[2].split(), lines[3].split()
        first[2], second[2] = second[2], first[2]
        lines[2], lines[3] = " ".join(first), " ".join(second)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        frontend.main(str(tmp_path))


def test_flat_dac_step_fails():
    rows = synthetic("fine", 2.5e-9, 150e-12)
    flat = [dict(row, step_p=row["hold_p"], step_n=row["hold_n"]) for row in rows]
    with pytest.raises(frontend.FrontendError):
        frontend.range_figures("fine", flat)


def test_code_beyond_constant_fails():
    with pytest.raises(frontend.FrontendError):
        frontend.continuous_inverse(270.0, 267.0)


# step at zero and grid phase

@pytest.mark.parametrize("step", [0.3, -0.3])
def test_step_at_zero_known_answer(step):
    bend = lambda fraction: step * LSB * np.sign(fraction)
    figures = frontend.range_figures("fine", synthetic("fine", 2.5e-9, 150e-12, bend=bend))
    assert figures["step_zero_fine_codes"] == pytest.approx(step, abs=0.01)


def test_no_step_on_an_exponential():
    figures = frontend.range_figures("fine", synthetic("fine", 2.5e-9, 150e-12))
    assert abs(figures["step_zero_fine_codes"]) < 0.01


def test_step_at_zero_costs_phases():
    # a clean exponential at the map constant passes as often as its ideal; a step of 1.5
    # codes a side fails at every phase, while the ideal of the same gain still passes
    trst = 2.5e-9 * math.log(RATIO / mapping.MAP_CONSTANT["fine"])
    clean = frontend.range_figures("fine", synthetic("fine", 2.5e-9, trst))
    bend = lambda fraction: 1.5 * LSB * np.sign(fraction)
    stepped = frontend.range_figures("fine", synthetic("fine", 2.5e-9, trst, bend=bend))
    assert clean["pass_fraction_fine"] == clean["pass_fraction_ideal_fine"] > 0.75
    assert stepped["pass_fraction_fine"] == 0.0
    assert stepped["pass_fraction_ideal_fine"] > 0.5


def test_step_fit_with_a_skew_beyond_the_range_fails():
    delays = np.linspace(-0.95e-9, 0.95e-9, 16)
    differences = frontend.charging_curve(delays, 1.0, 2.5e-9, 0.0)
    with pytest.raises(frontend.FrontendError):
        frontend.step_at_zero(delays, differences, 1.0, 2.5e-9, 2e-9)
