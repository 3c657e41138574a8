import math

import pytest

from tdc import dac

UNIT_V = 4.0e-3


def binary_steps(errors=None):
    """Step voltages indexed by bit, with optional relative errors per bit."""
    errors = errors or {}
    return [UNIT_V * 2**bit * (1 + errors.get(bit, 0.0)) for bit in range(dac.BITS)]


def write_steps(path, sides, start=0.01):
    lines = []
    for side in dac.SIDES:
        level = start
        for bit in range(dac.BITS - 1, -1, -1):
            lines.append(f"{side} {bit} {level:.9f} {level + sides[side][bit]:.9f}")
            level += sides[side][bit]
    path.write_text("\n".join(lines) + "\n")


# known answers

def test_ideal_weights_give_zero():
    assert dac.worst_step_error(binary_steps()) == pytest.approx(0, abs=1e-12)


def test_msb_two_percent_high_at_major_carry():
    steps = binary_steps({6: 0.02})
    expected = (65.28 - 63) * 127 / 128.28 - 1
    assert dac.worst_step_error(steps) == pytest.approx(expected, rel=1e-9)
    levels = dac.code_levels(steps)
    assert levels[64] - levels[63] - 1 == pytest.approx(expected, rel=1e-9)


def test_bit5_two_percent_high():
    # worse at the major carry (0.36 unit) than at 31 -> 32 (1.64 units)
    expected = 1 - (64 - 63.64) * 127 / 127.64
    assert dac.worst_step_error(binary_steps({5: 0.02})) == pytest.approx(expected, rel=1e-9)


def test_half_unit_on_lsb_catches_factor_two():
    # bit 0 at 1.5 units: the carry 1 -> 2 is 0.5 unit short, scaled by 127/127.5
    expected = 1 - 0.5 * 127 / 127.5
    assert dac.worst_step_error(binary_steps({0: 0.5})) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.50196, abs=1e-5)


def test_error_independent_of_scale():
    steps = binary_steps({4: -0.03})
    scaled = [step * 7.3 for step in steps]
    assert dac.worst_step_error(scaled) == pytest.approx(dac.worst_step_error(steps), rel=1e-12)


def test_msb_low_has_sign_of_magnitude_only():
    high = dac.worst_step_error(binary_steps({6: 0.01}))
    low = dac.worst_step_error(binary_steps({6: -0.01}))
    assert high == pytest.approx((64.64 - 63) * 127 / 127.64 - 1, rel=1e-9)
    assert low == pytest.approx(1 - (63.36 - 63) * 127 / 126.36, rel=1e-9)


# the worst is picked wherever it sits

def test_worst_side_in_both_orders():
    small = binary_steps({3: 0.01})
    large = binary_steps({5: 0.03})
    expected = dac.worst_step_error(large)
    assert expected > dac.worst_step_error(small)
    assert dac.step_error_lsb({"P": small, "N": large}) == pytest.approx(expected)
    assert dac.step_error_lsb({"P": large, "N": small}) == pytest.approx(expected)


def reference_error(steps):
    lsb = sum(steps) / 127
    levels = []
    for code in range(128):
        digits = format(code, "07b")[::-1]
        levels.append(sum(steps[bit] for bit in range(7) if digits[bit] == "1") / lsb)
    return max(abs(b - a - 1) for a, b in zip(levels, levels[1:]))


def test_worst_position_in_both_orders():
    # 0.3 unit on bit 0 and 0.9 unit on bit 6, then swapped
    first = binary_steps({0: 0.3, 6: 0.9 / 64})
    second = binary_steps({0: 0.9, 6: 0.3 / 64})
    assert dac.worst_step_error(first) == pytest.approx((64.9 - 63.3) * 127 / 128.2 - 1, rel=1e-9)
    assert dac.worst_step_error(second) == pytest.approx(1 - (2 - 1.9) * 127 / 128.2, rel=1e-9)
    for steps in (first, second):
        assert dac.worst_step_error(steps) == pytest.approx(reference_error(steps), rel=1e-12)


# the deck's file

def test_main_reads_file(tmp_path, capsys):
    sides = {"P": binary_steps({6: 0.02}), "N": binary_steps({1: 0.05})}
    write_steps(tmp_path / dac.STEPS_FILE, sides)
    dac.main("dac", str(tmp_path))
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "step_error_lsb"
    assert float(value) == pytest.approx((65.28 - 63) * 127 / 128.28 - 1, abs=1e-4)


def test_missing_file_raises(tmp_path):
    with pytest.raises(SystemExit):
        dac.main("dac", str(tmp_path))


@pytest.mark.parametrize("damage", ["word", "short", "missing", "twice", "nan", "side", "empty"])
def test_garbled_file_raises(tmp_path, damage):
    sides = {"P": binary_steps(), "N": binary_steps()}
    path = tmp_path / dac.STEPS_FILE
    write_steps(path, sides)
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[3] = "P 3 0.1 $&vp04"
    elif damage == "short":
        lines[3] = "P 3 0.1"
    elif damage == "missing":
        del lines[9]
    elif damage == "twice":
        lines[9] = lines[8]
    elif damage == "nan":
        lines[2] = "P 4 nan 0.2"
    elif damage == "side":
        lines[0] = "Q 6 0.0 0.25"
    elif damage == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        dac.read_steps(str(path))


def test_flat_side_raises(tmp_path):
    sides = {"P": binary_steps(), "N": [0.0] * dac.BITS}
    write_steps(tmp_path / dac.STEPS_FILE, sides)
    with pytest.raises(SystemExit):
        dac.read_steps(str(tmp_path / dac.STEPS_FILE))


def test_step_count_checked():
    with pytest.raises(ValueError):
        dac.worst_step_error(binary_steps()[:6])
    assert math.isfinite(dac.worst_step_error(binary_steps({0: 0.2})))
