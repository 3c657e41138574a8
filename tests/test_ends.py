import math

import pytest

from tdc import ends

LSB = 3.6e-3
COUPLING = 0.005


def row(range_number, share, held_steps, lsb=LSB, lower=0.05):
    """One line as the deck writes it: the plates at the hold time, then after the lower
    side's 127 units rose, with the other plate following by the coupling share."""
    name = ends.RANGES[range_number]
    delay = share * ends.FULL_SCALE[name]
    difference = held_steps * lsb
    rise = ends.LAST_STEP * lsb / (1 - COUPLING)
    if difference > 0:
        hold_p, hold_n = lower + difference, lower
        step_p, step_n = hold_p + COUPLING * rise, hold_n + rise
    else:
        hold_p, hold_n = lower, lower - difference
        step_p, step_n = hold_p + rise, hold_n + COUPLING * rise
    return f"{range_number} {share:g} {delay:.9g} {hold_p:.9g} {hold_n:.9g} {step_p:.9g} {step_n:.9g}"


def curve(asymptote, tau, share, full_scale):
    return math.copysign(asymptote * (1 - math.exp(-abs(share) * full_scale / tau)), share)


def write(path, ends_held, tau=None, skip=()):
    """ends_held: {(range number, side): steps at full scale}; the half-scale samples follow
    a charging curve of the given tau (s) through each end."""
    lines = []
    for (number, side), held in ends_held.items():
        full_scale = ends.FULL_SCALE[ends.RANGES[number]]
        time_constant = tau or 2 * full_scale
        asymptote = abs(held) / (1 - math.exp(-full_scale / time_constant))
        for share in (side, side * 0.5):
            if (number, share) in skip:
                continue
            lines.append(row(number, share, curve(asymptote, time_constant, share, full_scale)))
    path.write_text("\n".join(lines) + "\n")
    return path


NOMINAL = {(0, -1): -120.3, (0, 1): 121.5, (1, -1): -118.0, (1, 1): 119.0}


# known answers

def test_steps_and_codes_of_each_end(tmp_path):
    result = ends.figures(ends.read_samples(write(tmp_path / "s.txt", NOMINAL)))
    assert result["fine_low_steps"] == pytest.approx(-120.3, abs=1e-4)
    assert result["fine_high_steps"] == pytest.approx(121.5, abs=1e-4)
    assert result["coarse_low_steps"] == pytest.approx(-118.0, abs=1e-4)
    assert result["coarse_high_steps"] == pytest.approx(119.0, abs=1e-4)
    assert result["fine_low_code"] == 7
    assert result["fine_high_code"] == 249
    assert result["fs_steps"] == pytest.approx(121.5, abs=1e-4)


def test_tau_from_the_half_scale_sample(tmp_path):
    result = ends.figures(ends.read_samples(write(tmp_path / "s.txt", NOMINAL, tau=1.6e-9)))
    assert result["fine_high_tau_ns"] == pytest.approx(1.6, rel=1e-4)
    assert result["fine_low_tau_ns"] == pytest.approx(1.6, rel=1e-4)


def test_onset_beyond_full_scale(tmp_path):
    # tau of two full scales: 121.5 steps at the end is 309 steps of asymptote, so the codes
    # end beyond full scale
    result = ends.figures(ends.read_samples(write(tmp_path / "s.txt", NOMINAL)))
    assert result["fine_high_overrange_from_ns"] > 1.0
    asymptote = 121.5 / (1 - math.exp(-0.5))
    assert result["fine_high_overrange_from_ns"] == pytest.approx(
        -2.0 * math.log(1 - 127 / asymptote), rel=1e-4)


def test_onset_of_a_known_curve(tmp_path):
    # A = 283.5 steps, tau = 1.603 ns, as the front end at ff, -40 C and 1.98 V
    asymptote, tau = 283.5, 1.603e-9
    end = asymptote * (1 - math.exp(-1e-9 / tau))
    held = dict(NOMINAL)
    held[(0, 1)] = end
    held[(0, -1)] = -end
    result = ends.figures(ends.read_samples(write(tmp_path / "s.txt", held, tau=tau)))
    expected = -1.603 * math.log(1 - 127 / 283.5)
    assert result["fine_high_overrange_from_ns"] == pytest.approx(expected, rel=1e-4)
    assert result["fine_low_overrange_from_ns"] == pytest.approx(expected, rel=1e-4)
    assert 0.9 < expected < 1.0
    assert result["fine_high_code"] == 255


def test_no_onset_where_the_asymptote_fits():
    assert ends.onset(2e-9, 126.9) is None
    assert ends.onset(2e-9, 127.0) is None
    assert ends.onset(2e-9, 254.0) == pytest.approx(2e-9 * math.log(2))


def test_straight_or_upward_curve_fails():
    with pytest.raises(ends.EndsError, match="between 1 and 2"):
        ends.charging(1e-9, 120.0, 60.0)
    with pytest.raises(ends.EndsError, match="between 1 and 2"):
        ends.charging(1e-9, 120.0, 55.0)
    with pytest.raises(ends.EndsError, match="between 1 and 2"):
        ends.charging(1e-9, 120.0, 120.0)


def test_over_range_reads_the_end_codes(tmp_path):
    held = dict(NOMINAL)
    held[(0, 1)] = 131.6
    held[(1, -1)] = -127.4
    result = ends.figures(ends.read_samples(write(tmp_path / "s.txt", held)))
    assert result["fine_high_code"] == 255
    assert result["coarse_low_code"] == 0
    assert result["fs_steps"] == pytest.approx(131.6, abs=1e-4)


def test_codes_at_the_edges_of_the_range():
    assert ends.code(126.99) == 254
    assert ends.code(127.0) == 255
    assert ends.code(-127.0) == 1
    assert ends.code(-127.01) == 0


@pytest.mark.parametrize("key", sorted(NOMINAL))
def test_worst_end_is_found_wherever_it_is(tmp_path, key):
    held = dict(NOMINAL)
    held[key] = 125.0 * key[1]
    result = ends.figures(ends.read_samples(write(tmp_path / "s.txt", held)))
    assert result["fs_steps"] == pytest.approx(125.0, abs=1e-4)


def test_steps_are_counted_in_the_measured_lsb(tmp_path):
    lines = [row(number, share, steps, lsb=2 * LSB)
             for (number, side), held in NOMINAL.items()
             for share, steps in ((side, held), (side * 0.5, held * 0.6))]
    path = tmp_path / "s.txt"
    path.write_text("\n".join(lines) + "\n")
    # the same held steps at twice the LSB: the steps stay, the volts double
    assert ends.figures(ends.read_samples(path))["fs_steps"] == pytest.approx(121.5, abs=1e-4)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(ends.EndsError, match="no sample file"):
        ends.read_samples(tmp_path / "none.txt")


def test_missing_end_fails(tmp_path):
    held = dict(NOMINAL)
    del held[(1, 1)]
    with pytest.raises(ends.EndsError, match="coarse 1"):
        ends.read_samples(write(tmp_path / "s.txt", held))


def test_missing_half_scale_sample_fails(tmp_path):
    with pytest.raises(ends.EndsError, match="fine -0.5"):
        ends.read_samples(write(tmp_path / "s.txt", NOMINAL, skip=[(0, -0.5)]))


def test_sample_given_twice_fails(tmp_path):
    path = write(tmp_path / "s.txt", NOMINAL)
    first = path.read_text().splitlines()[0]
    path.write_text(path.read_text() + first + "\n")
    with pytest.raises(ends.EndsError, match="twice"):
        ends.read_samples(path)


def test_unknown_share_fails(tmp_path):
    path = write(tmp_path / "s.txt", NOMINAL)
    path.write_text(path.read_text() + row(0, 0.75, 100.0) + "\n")
    with pytest.raises(ends.EndsError, match="bad range or share"):
        ends.read_samples(path)


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "s.txt", NOMINAL)
    path.write_text(path.read_text() + "0 1 1e-9 0.5 nan 0.6 0.7\n")
    with pytest.raises(ends.EndsError):
        ends.read_samples(path)


def test_short_line_fails(tmp_path):
    path = write(tmp_path / "s.txt", NOMINAL)
    path.write_text(path.read_text().replace("\n", " \n", 1).splitlines()[0].rsplit(" ", 2)[0] + "\n")
    with pytest.raises(ends.EndsError, match="expected"):
        ends.read_samples(path)


def test_wrong_delay_fails(tmp_path):
    path = write(tmp_path / "s.txt", NOMINAL)
    text = path.read_text().replace("0 1 1e-09", "0 1 9.5e-10")
    assert text != path.read_text()
    path.write_text(text)
    with pytest.raises(ends.EndsError, match="not 1e-09"):
        ends.read_samples(path)


@pytest.mark.parametrize("line, message", [
    # STOP late, side N's units rose as they should, but TOPN held the higher plate
    ("0 1 1e-09 0.05 0.4 0.052 0.857", "wrong side"),
    # the higher side's units rose instead of the lower side's
    ("0 1 1e-09 0.5 0.05 0.95 0.06", "wrong way"),
])
def test_plates_on_the_wrong_side_fail(tmp_path, line, message):
    path = write(tmp_path / "s.txt", NOMINAL, skip=[(0, 1)])
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ends.EndsError, match=message):
        ends.figures(ends.read_samples(path))
