import pytest

from tdc import junctions, powerup, stimulus
from tdc.powerup import PowerUpError

PERIODS = [(0.0, 0), (100e-9, 0), (200e-9, "settled"), (300e-9, "settled"), (400e-9, 1)]


def done(period, code, ovr=False):
    return (PERIODS[period][0] + 75e-9, code, ovr, False)


def test_periods_and_settled_code():
    results = [done(0, 170), done(1, 171), done(2, 169), done(3, 170), done(4, 171)]
    found = powerup.by_period(results, PERIODS)
    assert [len(items) for items in found] == [1, 1, 1, 1, 1]
    assert powerup.settled_code(PERIODS, found) == (170, [169, 170])
    assert powerup.code_errors(PERIODS, found, 170) == 0


@pytest.mark.parametrize("first, last", [(172, 170), (170, 168)])
def test_two_codes_off_count_on_either_side(first, last):
    results = [done(0, first), done(1, 170), done(2, 170), done(3, 170), done(4, last)]
    found = powerup.by_period(results, PERIODS)
    assert powerup.code_errors(PERIODS, found, 170) == 1


def test_missing_extra_and_overrange_conversions_count():
    results = [done(1, 170), done(1, 170), done(2, 170), done(3, 170), done(4, 255, ovr=True)]
    found = powerup.by_period(results, PERIODS)
    assert powerup.code_errors(PERIODS, found, 170) == 3


def test_settled_samples_must_read():
    found = powerup.by_period([done(0, 170), done(3, 170)], PERIODS)
    with pytest.raises(PowerUpError, match="settled sample"):
        powerup.settled_code(PERIODS, found)
    found = powerup.by_period([done(2, 170), done(3, 255, ovr=True)], PERIODS)
    with pytest.raises(PowerUpError, match="settled sample"):
        powerup.settled_code(PERIODS, found)
    with pytest.raises(PowerUpError, match="no settled"):
        powerup.settled_code(PERIODS[:2], [[], []])


def test_bench_timing():
    bench = stimulus.POWERUP
    fast, slow = bench.releases()
    assert fast == pytest.approx(bench.ramps[0] + bench.reset)
    assert slow == pytest.approx(bench.ramp_starts()[1] + bench.ramps[1] + bench.reset)
    labels = [label for _, label in bench.periods()]
    assert labels.count(0) == labels.count(1) == bench.conversions
    # the power-down lies outside the junction windows, and every sample inside them
    (_, first_end), (second_start, _) = bench.junction_windows()
    assert first_end < second_start
    for start, label in bench.periods():
        assert start + stimulus.PERIOD <= first_end or start >= second_start


NETLIST = """.subckt inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inv
XTDC a b vddd 0 inv
"""


def write_run(tmp_path, lines):
    (tmp_path / "run.sp").write_text(NETLIST + ".control\n" + "\n".join(lines) + "\n.endc\n")
    return str(tmp_path)


def test_junction_groups_match_the_deck(tmp_path):
    subckts, top = junctions.parse([NETLIST])
    groups = junctions.body_groups(junctions.flatten(subckts, top[0]))
    run = write_run(tmp_path, junctions.control_lines(groups))
    assert powerup.junction_groups(run) == groups


def test_stale_junction_lines_fail(tmp_path):
    subckts, top = junctions.parse([NETLIST.replace("XN y a vss vss", "XN y a vss vdd")])
    groups = junctions.body_groups(junctions.flatten(subckts, top[0]))
    run = write_run(tmp_path, junctions.control_lines(groups))
    with pytest.raises(PowerUpError, match="do not match"):
        powerup.junction_groups(run)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(PowerUpError, match="one simulated deck"):
        powerup.junction_groups(str(tmp_path))
