import math

import numpy as np
import pytest

from tdc import agree_bench, blocks, mapping, model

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


def test_missing_trace_fails(tmp_path):
    with pytest.raises(model_trace_error()):
        agree_bench.transistor_codes(str(tmp_path))


def model_trace_error():
    from tdc.conversions import TraceError
    return TraceError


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
