import json
import math

import numpy as np
import pytest

from tdc import blocks, mapping, model

TAU = 2.3e-9
T_RST = 0.3e-9
CONSTANT = mapping.MAP_CONSTANT["fine"]


def ideal_parameters(**changes):
    """Parameters whose M equals the fine map constant, with every random term at zero."""
    values = dict(vref=1.2, tau_p=TAU, tau_n=TAU, t_rst=T_RST, skew=0.0,
                  ratio=CONSTANT * math.exp(T_RST / TAU), unit_farad=9.5e-15, offset=0.0,
                  noise_estimate=0.0, temperature=0.0, coupling=0.0, mismatch=False, thermal=True)
    values.update(changes)
    return model.Parameters(**values)


def converter(**changes):
    return model.Converter(ideal_parameters(**changes), np.random.default_rng(1))


def expected_code(delay):
    level = math.floor(CONSTANT * (1 - math.exp(-abs(delay) / TAU)))
    return 128 + level if delay > 0 else 127 - level


# SNDR

@pytest.mark.parametrize("bits", [6, 8])
def test_ideal_quantizer_sndr(bits):
    samples, cycles = 4096, 67
    wave = 0.999 * np.sin(2 * math.pi * cycles * np.arange(samples) / samples)
    codes = np.floor((wave + 1) / 2 * 2**bits)
    assert model.sndr_db(codes, cycles) == pytest.approx(6.02 * bits + 1.76, abs=0.5)


def test_sndr_needs_coherent_sampling():
    with pytest.raises(ValueError):
        model.sndr_db(np.sin(np.arange(4096)), 64)


def test_sndr_of_an_ideal_model_follows_the_codes_used():
    value = model.sine_sndr(converter(), "fine")
    used = 2 * CONSTANT * (1 - math.exp(-model.SINE_AMPLITUDE["fine"] / TAU))
    assert value == pytest.approx(6.02 * math.log2(used) + 1.76, abs=1.5)


# gain and sign

def test_known_codes_on_both_sides():
    delays = [0.5e-9, -0.5e-9, 0.95e-9, -0.02e-9]
    codes = converter().convert(delays)
    assert list(codes) == [expected_code(delay) for delay in delays]
    assert codes[0] > 127 and codes[1] < 128


def test_doubled_tau_is_caught():
    codes = converter(tau_p=2 * TAU, tau_n=2 * TAU).convert([0.5e-9])
    assert codes[0] != expected_code(0.5e-9)


def test_map_returns_the_delay():
    delays = np.linspace(-0.9e-9, 0.9e-9, 7)
    codes = converter().convert(delays)
    estimate = model.code_table("fine")[codes] * TAU
    width = TAU / CONSTANT / (1 - 0.9e-9 / TAU)
    assert np.all(np.abs(estimate - delays) < 2 * width)


def test_slower_p_side_lowers_positive_codes():
    nominal = converter().convert([0.5e-9])[0]
    slow = converter(tau_p=1.1 * TAU).convert([0.5e-9])[0]
    assert slow < nominal


def test_offset_sign():
    # a comparator that needs P 10 mV above N reads a zero delay as negative
    assert converter(offset=0.01).convert([0.0])[0] < 128
    assert converter(offset=-0.01).convert([0.0])[0] > 127


def test_supply_difference_between_edges():
    still = converter(coupling=-1e-9).convert([0.2e-9], times=np.array([0.0]))[0]
    assert still == expected_code(0.2e-9)

    # STOP 0.1 ns into a 0.1 V edge sees 10 mV more or less than START, so 10 ps less or more
    rippled = converter(coupling=-1e-9, ripple=0.1)
    rising = 1 / model.stimulus.RIPPLE_FREQUENCY - 0.1e-9
    falling = 0.5 / model.stimulus.RIPPLE_FREQUENCY - 0.1e-9
    assert rippled.convert([0.2e-9], times=np.array([rising]))[0] == expected_code(0.19e-9)
    assert rippled.convert([0.2e-9], times=np.array([falling]))[0] == expected_code(0.21e-9)


# random terms

def test_random_terms_at_zero_give_the_quantizer():
    delays = np.linspace(-0.95e-9, 0.95e-9, 301)
    codes = converter(mismatch=False, temperature=0.0, noise_estimate=0.0).convert(delays)
    assert list(codes) == [expected_code(delay) for delay in delays]


def test_random_terms_move_codes():
    delays = np.linspace(-0.95e-9, 0.95e-9, 301)
    quiet = converter().convert(delays)
    noisy = converter(noise_estimate=2e-3, temperature=300.0, mismatch=True).convert(delays)
    assert np.any(quiet != noisy)


# DNL and INL

def synthetic_codes(wide_code):
    """Codes of a fine ramp in dt/tau whose edges are the map's, with one code twice as wide."""
    widths = model.map_widths("fine").copy()
    widths[wide_code] *= 2
    edges = np.cumsum(widths)
    ramp = np.linspace(edges[40], edges[215], 200000)
    return np.searchsorted(edges, ramp)


def test_dnl_of_a_doubled_code():
    codes, dnl, inl = model.linearity(synthetic_codes(150), "fine")
    assert dnl[list(codes).index(150)] == pytest.approx(1.0, abs=0.05)
    others = np.delete(dnl, list(codes).index(150))
    assert np.max(np.abs(others)) < 0.05
    assert model.worst(inl) > 0.4


def test_ideal_model_has_small_dnl():
    codes = converter().convert(model.ramp("fine"))
    _, dnl, _ = model.linearity(codes, "fine")
    assert model.worst(dnl) < 0.1


def test_linearity_needs_a_ramp():
    with pytest.raises(ValueError):
        model.linearity([128, 128, 129], "fine")


# worst of several figures

def test_worst_in_both_orders():
    assert model.worst([1.2, 0.7]) == 1.2
    assert model.worst([0.7, 1.2]) == 1.2
    assert model.worst([-1.3, 0.2]) == 1.3


def test_worst_needs_figures():
    with pytest.raises(ValueError):
        model.worst([])
    with pytest.raises(ValueError):
        model.worst([0.5, float("nan")])


def test_dense_error_of_an_ideal_model():
    # quantization alone, so the error is bounded by the widest code used, at the ends
    value = model.dense_error(converter(), "fine")
    end = 0.95e-9
    widest = TAU / (CONSTANT * math.exp(-end / TAU)) / model.stimulus.LSB["fine"]
    assert 0.6 * widest < value <= 1.05 * widest


def test_centre_error_of_an_ideal_model():
    # the code centres of an ideal converter lie on the map within a small fraction of an LSB
    assert model.centre_error(converter(), "fine") < 0.2


def test_centre_error_sees_a_doubled_tau_on_one_side():
    assert model.centre_error(converter(tau_p=2 * TAU), "fine") > 5


def test_code_difference_in_both_orders():
    assert model.code_difference([100, 120], [101, 125]) == 5
    assert model.code_difference([120, 100], [125, 101]) == 5
    assert model.code_difference([125, 101], [120, 100]) == 5


def test_code_difference_with_a_missing_conversion():
    with pytest.raises(ValueError):
        model.code_difference([100, 120], [100, None])
    with pytest.raises(ValueError):
        model.code_difference([100, 120], [100])


# block-run outputs

def test_figures_are_read():
    log = "noise\noffset_mv = -0.039\nnoise_estimate_uv_rms = 129.7\n"
    found = blocks.figures_in(log, ("offset_mv", "noise_estimate_uv_rms"), "comparator")
    assert found == {"offset_mv": -0.039, "noise_estimate_uv_rms": 129.7}


@pytest.mark.parametrize("log", [
    "offset_mv = -0.039\n",
    "offset_mv = -0.039\nnoise_estimate_uv_rms = abc\n",
    "offset_mv = nan\nnoise_estimate_uv_rms = 129.7\n",
    "offset_mv = 1\noffset_mv = 2\nnoise_estimate_uv_rms = 129.7\n",
    "",
])
def test_missing_or_garbled_figures_fail(log):
    with pytest.raises(blocks.BlockError):
        blocks.figures_in(log, ("offset_mv", "noise_estimate_uv_rms"), "comparator")


def test_missing_frontend_samples_fail(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.frontend_parameters(str(tmp_path))


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    with pytest.raises(blocks.BlockError):
        blocks.load(str(path))
    path.write_text('{"ranges": {}}')
    with pytest.raises(blocks.BlockError):
        blocks.load(str(path))


def test_unknown_include_fails():
    deck = "title\n.include /somewhere/else.spice\n"
    with pytest.raises(blocks.BlockError):
        blocks.rewrite_deck(deck, "/header.spice", "/cells.spice", set())


def test_deck_rewrite():
    deck = ("title\n.param vdd=1.8 vref=1.2\n.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            ".include ../spice/tdc_comp.spice\nX1 a b sky130_fd_sc_hd__inv_1\n")
    text = blocks.rewrite_deck(deck, "/header.spice", "/cells.spice", {"tdc_comp"})
    assert ".include /header.spice" in text and ".include /cells.spice" in text
    assert "vdd=1.8" not in text and "tdc_comp.spice" not in text and ".lib" not in text
    assert "tdc_hd__inv_1" in text


# front-end residual

def test_charged_plates_known_values():
    plate_p, plate_n = model.charged_plates([0.5e-9, -0.5e-9], 1.2, TAU, 2 * TAU, T_RST, 0.1e-9)
    assert plate_p[0] == pytest.approx(1.2 * (1 - math.exp(-(T_RST + 0.4e-9) / TAU)))
    assert plate_n[0] == pytest.approx(1.2 * (1 - math.exp(-T_RST / (2 * TAU))))
    assert plate_p[1] == pytest.approx(1.2 * (1 - math.exp(-T_RST / TAU)))
    assert plate_n[1] == pytest.approx(1.2 * (1 - math.exp(-(T_RST + 0.6e-9) / (2 * TAU))))


def test_residual_is_linear_between_points_and_held_beyond():
    values = ideal_parameters(residual_delays=(-1e-9, 0.0, 1e-9), residual=(2e-3, -4e-3, 1e-3))
    seen = values.residual_at([-2e-9, -1e-9, -0.25e-9, 0.5e-9, 1e-9, 3e-9])
    assert seen == pytest.approx([2e-3, 2e-3, -2.5e-3, -1.5e-3, 1e-3, 1e-3])
    assert np.all(ideal_parameters().residual_at([-1e-9, 0.3e-9]) == 0.0)


@pytest.mark.parametrize("delays, values", [
    ((-1e-9, 0.0, 1e-9), (1e-3, 2e-3)),
    ((0.0,), (1e-3,)),
    ((-1e-9, 1e-9, 0.0), (1e-3, 2e-3, 3e-3)),
    ((-1e-9, 0.0, 1e-9), (1e-3, float("nan"), 3e-3)),
    ((-1e-9, -1e-9, 1e-9), (1e-3, 2e-3, 3e-3)),
])
def test_garbled_residual_fails(delays, values):
    with pytest.raises(ValueError):
        ideal_parameters(residual_delays=delays, residual=values)


def test_residual_moves_the_held_difference_and_the_code():
    # one unit step of residual at 0.5 ns moves the held difference by one code, either sign
    step = 1.2 / ideal_parameters().ratio
    plain = converter(thermal=False)
    delays = [0.5e-9, -0.3e-9]
    for sign in (1, -1):
        shifted = converter(thermal=False, residual_delays=(-1e-9, 1e-9), residual=(sign * step, sign * step))
        assert shifted.held(delays) - plain.held(delays) == pytest.approx([sign, sign])
        assert list(shifted.convert(delays) - plain.convert(delays)) == [sign, sign]


def test_held_difference_in_unit_steps():
    delay = 0.5e-9
    held = converter(thermal=False).held([delay, -delay])
    level = CONSTANT * (1 - math.exp(-delay / TAU))
    assert held == pytest.approx([level, -level])


def frontend_rows(tau_p, tau_n, t_rst, skew, bump, full_scale, vref=1.2, lsb=4e-3):
    rows = []
    for index in range(16):
        delay = (-0.95 + index * 1.9 / 15) * full_scale
        plate_p, plate_n = model.charged_plates([delay], vref, tau_p, tau_n, t_rst, skew)
        hold_p, hold_n = float(plate_p[0]) + bump(delay), float(plate_n[0])
        step_p = hold_p + (127 * lsb if delay < 0 else 0.0)
        step_n = hold_n + (127 * lsb if delay > 0 else 0.0)
        rows.append([delay, hold_p, hold_n, vref, step_p, step_n, 0.0, 0.0, 5.0, t_rst, 80e-12])
    return rows


def write_frontend(folder, bump):
    lines = []
    for number, (tau, full_scale) in enumerate(((2.3e-9, 1e-9), (10.5e-9, 4e-9))):
        for index, row in enumerate(frontend_rows(tau, 1.01 * tau, 0.35e-9, 2e-12, bump, full_scale)):
            lines.append(f"{number} {index} " + " ".join(f"{value:.12g}" for value in row))
    (folder / "frontend_samples.txt").write_text("\n".join(lines) + "\n")


def test_residual_against_known_exponentials():
    fitted = {"tau_p": 2.3e-9, "tau_n": 2.4e-9, "t_rst": 0.35e-9, "skew": 2e-12}
    bump = lambda delay: 1e-3 * math.sin(3e9 * delay)
    rows = frontend_rows(2.3e-9, 2.4e-9, 0.35e-9, 2e-12, bump, 1e-9)
    samples = [dict(zip(("delay", "hold_p", "hold_n", "vref"), row)) for row in rows]
    delays, residual = blocks.front_end_residual(samples, 1.2, fitted)
    assert delays == pytest.approx([row[0] for row in rows])
    assert residual == pytest.approx([bump(delay) for delay in delays], abs=1e-12)
    # the same samples against a tau 1% off leave a residual of the wrong shape
    wrong = dict(fitted, tau_p=1.01 * fitted["tau_p"])
    _, off = blocks.front_end_residual(samples, 1.2, wrong)
    assert max(abs(a - bump(d)) for a, d in zip(off, delays)) > 1e-3


@pytest.mark.parametrize("size", [0.0, 1.5e-3])
def test_model_holds_the_measured_difference_at_the_front_end_delays(tmp_path, size):
    write_frontend(tmp_path, lambda delay: size * math.cos(2.5e9 * delay))
    ranges = blocks.frontend_parameters(str(tmp_path))
    for name in ("fine", "coarse"):
        side = ranges[name]
        parameters = {"unit_farad": 9e-15, "offset": 0.0, "noise_estimate": 0.0, "temperature": 300.0,
                      "coupling": 0.0, "ranges": ranges}
        values = blocks.model_parameters(parameters, name, mismatch=False, thermal=False)
        held = model.Converter(values, np.random.default_rng(1)).held(side["residual_delays"])
        rows = [line.split() for line in (tmp_path / "frontend_samples.txt").read_text().splitlines()
                if line.split()[0] == str(("fine", "coarse").index(name))]
        measured = [float(row[3]) - float(row[4]) for row in rows]
        assert held * values.unit_step() == pytest.approx(measured, abs=1e-9)
        worst = max(abs(value) for value in side["residual_v"])
        assert (worst < 1e-6) if size == 0 else (worst > 0.3 * size)


# agreement of held differences

def test_held_difference_in_both_orders():
    assert model.held_difference([10.2, -30.0], [10.0, -30.5]) == pytest.approx(0.5)
    assert model.held_difference([-30.0, 10.2], [-30.5, 10.0]) == pytest.approx(0.5)
    assert model.held_difference([10.0, -30.5], [10.2, -30.0]) == pytest.approx(0.5)
    assert model.held_difference([10.0, -30.9], [10.7, -30.5]) == pytest.approx(0.7)


@pytest.mark.parametrize("transistors", [[10.0], [10.0, None], [10.0, float("nan")], []])
def test_held_difference_with_a_missing_value_fails(transistors):
    with pytest.raises(ValueError):
        model.held_difference([10.0, 20.0] if transistors else [], transistors)


# ideal quantizer at the corner's gain

def corner_parameters(**side_changes):
    side = {"vref": 1.2, "tau_p": 2.2e-9, "tau_n": 2.4e-9, "t_rst": 0.4e-9, "skew": 5e-12, "ratio": 320.0,
            "lsb_v": 1.2 / 320, "side_ratio": 2.2 / 2.4, "tau": math.sqrt(2.2e-9 * 2.4e-9),
            "m": 270.0, "fit_residual_v": 1e-3,
            "residual_delays": list(np.linspace(-0.95e-9, 0.95e-9, 16)),
            "residual_v": list(1e-3 * np.sin(np.arange(16)))}
    side.update(side_changes)
    return {"corner": "tt", "temperature": 300.0, "offset": 2e-3, "noise_estimate": 1e-4, "coupling": -1e-11,
            "unit_farad": 9.2e-15, "ranges": {"fine": side, "coarse": dict(side)}}


def test_ideal_quantizer_has_the_gain_alone():
    parameters = corner_parameters()
    tau = parameters["ranges"]["fine"]["tau"]
    ideal = model.Converter(blocks.ideal_parameters(parameters, "fine"), np.random.default_rng(3))
    delays = np.linspace(-0.95e-9, 0.95e-9, 41)
    levels = 270.0 * (1 - np.exp(-np.abs(delays) / tau))
    expected = np.where(delays > 0, 128 + np.floor(levels), 127 - np.floor(levels))
    assert list(ideal.convert(delays)) == list(expected.astype(int))

    # skew, offset, noise, residual and mismatch leave it as it is; M does not
    plain = corner_parameters(skew=0.0, residual_v=[0.0] * 16)
    plain.update(offset=0.0, noise_estimate=0.0)
    same = model.sine_sndr(model.Converter(blocks.ideal_parameters(plain, "fine"), np.random.default_rng(3)), "fine")
    assert model.sine_sndr(ideal, "fine") == pytest.approx(same)
    halved = corner_parameters(m=135.0)
    lower = model.sine_sndr(model.Converter(blocks.ideal_parameters(halved, "fine"), np.random.default_rng(3)), "fine")
    assert lower < same - 4


def test_ideal_sndr_of_the_model_bench():
    from tdc import model_bench
    parameters = corner_parameters()
    ideal = model.sine_sndr(model.Converter(blocks.ideal_parameters(parameters, "fine"),
                                            np.random.default_rng(1)), "fine")
    assert model_bench.ideal_sndr(parameters, "fine") == pytest.approx(ideal)
    figures = model_bench.figures(parameters)
    assert figures["sndr_ideal_db"] == pytest.approx(ideal)
    assert figures["sndr_db"] != pytest.approx(ideal)


# parameter file

def test_complete_parameters_load(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(corner_parameters()))
    loaded = blocks.load(str(path))
    assert blocks.model_parameters(loaded, "fine").residual == tuple(loaded["ranges"]["fine"]["residual_v"])


@pytest.mark.parametrize("change", [
    lambda p: p["ranges"]["fine"].pop("residual_v"),
    lambda p: p["ranges"]["coarse"].pop("residual_delays"),
    lambda p: p["ranges"]["fine"].update(residual_v=p["ranges"]["fine"]["residual_v"][:15]),
    lambda p: p["ranges"]["fine"].update(residual_delays=p["ranges"]["fine"]["residual_delays"][:15],
                                         residual_v=p["ranges"]["fine"]["residual_v"][:15]),
    lambda p: p["ranges"]["fine"].update(residual_delays=p["ranges"]["fine"]["residual_delays"][::-1]),
    lambda p: p["ranges"]["fine"]["residual_v"].__setitem__(3, "x"),
    lambda p: p["ranges"]["fine"].pop("m"),
    lambda p: p["ranges"]["coarse"].update(tau=None),
    lambda p: p.pop("corner"),
    lambda p: p.update(unit_farad=float("inf")),
])
def test_incomplete_or_garbled_parameters_fail(tmp_path, change):
    parameters = corner_parameters()
    change(parameters)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(blocks.BlockError):
        blocks.load(str(path))


# DAC step of the plate difference

def step_samples(lsb, share, delays=(-0.5e-9, 0.3e-9)):
    samples = []
    for delay in delays:
        lower, other = 127 * lsb * (1 + share), 127 * lsb * share
        rise_p, rise_n = (lower, other) if delay < 0 else (other, lower)
        samples.append({"delay": delay, "hold_p": 0.2, "hold_n": 0.3,
                        "step_p": 0.2 + rise_p, "step_n": 0.3 + rise_n})
    return samples


def test_differential_step_takes_off_the_other_plate():
    assert blocks.differential_step(step_samples(3.67e-3, 0.005)) == pytest.approx(3.67e-3, rel=1e-9)
    assert blocks.differential_step(step_samples(3.67e-3, 0.0)) == pytest.approx(3.67e-3, rel=1e-9)
    # the lower plate's rise alone would be 0.5% high
    assert blocks.differential_step(step_samples(3.67e-3, 0.005)) < 0.999 * 127 * 3.67e-3 * 1.005 / 127


def test_differential_step_with_swapped_plates_fails():
    samples = step_samples(3.67e-3, 0.005)
    for sample in samples:
        sample["step_p"], sample["step_n"] = sample["step_n"] - 0.1, sample["step_p"] + 0.1
        sample["hold_p"], sample["hold_n"] = sample["hold_n"] - 0.1, sample["hold_p"] + 0.1
    with pytest.raises(blocks.BlockError):
        blocks.differential_step(samples)
