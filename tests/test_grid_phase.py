import math

import numpy as np
import pytest

from tdc import grid_phase

# With a map constant this large the inverse map is linear to about 1e-8, so the
# endpoint fit of a few codes can be worked by hand.
LINEAR = 1e9
DELAYS = [0.0, 1.0, 2.0, 3.0]


def test_codes_round_down_and_clip():
    assert list(grid_phase.sar_codes([-0.5, 0.0, 0.99, 1.0], 0.0)) == [127, 128, 128, 129]
    assert list(grid_phase.sar_codes([-0.5, 0.0, 0.49], 0.5)) == [128, 128, 128]
    assert list(grid_phase.sar_codes([-300.0, 300.0], 0.0)) == [0, 255]


def test_worst_error_known_answer():
    # codes 128 129 130 132 lie on a line through the ends but for the third, half a
    # delay step low, which is 2 LSB of 0.25
    transfer = [0.5, 1.5, 2.5, 4.0]
    assert grid_phase.worst_error(DELAYS, transfer, 0.0, LINEAR, 0.25) == pytest.approx(2.0, rel=1e-6)
    assert grid_phase.worst_error(DELAYS, transfer, 0.0, LINEAR, 0.5) == pytest.approx(1.0, rel=1e-6)
    assert grid_phase.worst_error(DELAYS, transfer, 0.5, LINEAR, 0.25) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("transfer", [[0.5, 2.0, 2.5, 3.5], [0.5, 1.5, 1.99, 3.5]])
def test_worst_error_either_sign_and_place(transfer):
    # one code a delay step off, early and high or late and low
    assert grid_phase.worst_error(DELAYS, transfer, 0.0, LINEAR, 0.25) == pytest.approx(4.0, rel=1e-6)


def test_pass_fraction_counts_phases():
    transfer = [0.5, 1.5, 2.5, 4.0]
    assert grid_phase.pass_fraction(DELAYS, transfer, LINEAR, 0.25, phases=2) == 0.5
    assert grid_phase.pass_fraction(DELAYS, transfer, LINEAR, 0.25, phases=1) == 0.0
    assert grid_phase.pass_fraction(DELAYS, transfer, LINEAR, 0.25, phases=2, limit=2.5) == 1.0


def test_exact_codes_pass_at_zero_phase():
    # delays placed where an exact exponential sits on code centres
    constant, tau = 270.0, 2.5e-9
    centres = np.arange(-67.5, 68, 9.0)
    delays = -tau * np.sign(centres) * np.log(1 - np.abs(centres) / constant)
    transfer = grid_phase.ideal_transfer(delays, constant, tau)
    assert grid_phase.worst_error(delays, transfer, 0.0, constant, 2e-9 / 256) < 1e-6
    assert grid_phase.worst_error(delays, transfer, 0.0, constant * 0.6, 2e-9 / 256) > 1.5


def test_ideal_transfer_known_values():
    tau = 2e-9
    values = grid_phase.ideal_transfer([-tau, 0.0, tau], 100.0, tau)
    assert list(values) == pytest.approx([-100 * (1 - math.exp(-1)), 0.0, 100 * (1 - math.exp(-1))])


def test_fewer_codes_pass_less_often():
    # an exact converter over +-0.95 ns with +-51 codes passes at about half the phases,
    # with +-76 codes at nine in ten
    delays = (-0.95 + np.arange(16) * 1.9 / 15) * 1e-9
    fractions = []
    for codes in (51, 76):
        constant = codes / (1 - math.exp(-0.95 / 2.5))
        transfer = grid_phase.ideal_transfer(delays, constant, 2.5e-9)
        fractions.append(grid_phase.pass_fraction(delays, transfer, constant, 2e-9 / 256))
    assert 0.35 < fractions[0] < 0.55
    assert fractions[1] > 0.85


@pytest.mark.parametrize("delays, transfer", [
    ([0.0, 1.0, 2.0], [0.5, 1.5]),
    ([0.0], [0.5]),
    ([0.0, 1.0, 1.0, 3.0], [0.5, 1.5, 2.5, 3.5]),
    ([0.0, 1.0, 2.0, 3.0], [0.5, float("nan"), 2.5, 3.5]),
    ([0.0, 1.0, 2.0, 3.0], [0.5, 0.6, 0.7, 0.8]),
])
def test_garbled_transfer_fails(delays, transfer):
    with pytest.raises(ValueError):
        grid_phase.pass_fraction(delays, transfer, LINEAR, 0.25)


@pytest.mark.parametrize("options", [{"phases": 0}, {"phases": 2.5}, {"constant": 0.0}, {"lsb": -1.0}])
def test_bad_settings_fail(options):
    arguments = {"constant": LINEAR, "lsb": 0.25}
    arguments.update(options)
    with pytest.raises(ValueError):
        grid_phase.pass_fraction(DELAYS, [0.5, 1.5, 2.5, 3.5], **arguments)


def test_ideal_needs_positive_gain():
    with pytest.raises(ValueError):
        grid_phase.ideal_transfer([0.0, 1.0], 0.0, 1.0)
