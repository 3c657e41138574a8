"""Input timing of the whole-converter benches, shared by the deck generator and the post-processing."""
from dataclasses import dataclass

PERIOD = 100e-9
FIRST = 50e-9
EDGE = 50e-12
WIDTH = 50e-9
RESET_END = 20e-9

FULL_SCALE = {"fine": 1e-9, "coarse": 4e-9}
LSB = {"fine": 2e-9 / 256, "coarse": 8e-9 / 256}

# ripple on VDD: 50 mV pp, 23 MHz square with 1 ns edges
RIPPLE_PP = 50e-3
RIPPLE_FREQUENCY = 23e6
RIPPLE_EDGE = 1e-9


@dataclass
class Case:
    """One sample period: edge times are counted from the period's start."""
    start: list
    stop: list
    expect: tuple
    reset: tuple = ()
    stop_width: float = WIDTH

    @property
    def delay(self):
        if len(self.start) == 1 and len(self.stop) >= 1:
            return self.stop[0] - self.start[0]
        return None


# Sampling windows. The held plate difference is made between a sample's first edge and its
# first decision, which comes at most 4.8 ns after the later edge (slow corner). The decks
# place a breakpoint every 35 ps there, which keeps the simulator's step under 20 ps; the
# rest of a conversion runs at the 100 ps maximum step.
WINDOW_LEAD = 0.1e-9
WINDOW_TAIL = 5.0e-9
WINDOW_SPACING = 35e-12


def merged(intervals):
    out = []
    for low, high in sorted(intervals):
        if out and low <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], high))
        else:
            out.append((low, high))
    return out


@dataclass
class Bench:
    name: str
    range_name: str
    cases: list
    ripple: bool = False
    ramp: bool = False

    @property
    def stop_time(self):
        return FIRST + PERIOD * len(self.cases) + 10e-9

    def period_start(self, index):
        return FIRST + PERIOD * index

    def windows(self):
        """Sampling windows in absolute time: from WINDOW_LEAD before each rising input edge
        to WINDOW_TAIL after it, overlapping ones merged."""
        edges = [self.period_start(index) + t for index, case in enumerate(self.cases)
                 for t in case.start + case.stop]
        return merged((t - WINDOW_LEAD, t + WINDOW_TAIL) for t in edges)


# Edges are placed 2 ns into each period so that negative delays stay inside it.
OFFSET = 2e-9


def sample(delay, expect=("monotonic",)):
    if delay >= 0:
        return Case([OFFSET], [OFFSET + delay], expect)
    return Case([OFFSET - delay], [OFFSET], expect)


def ramp(range_name):
    full_scale = FULL_SCALE[range_name]
    return [(-0.95 + 1.9 * k / 15) * full_scale for k in range(16)]


def ringing_stop(delay):
    """STOP with three rising edges within 2 ns, as a ringing switch node gives."""
    first = OFFSET + delay
    return Case([OFFSET], [first, first + 0.7e-9, first + 1.4e-9], ("near", 0), stop_width=0.35e-9)


def edges_cases():
    return [
        sample(0.5e-9, ("reference", +1)),
        sample(-0.5e-9, ("reference", -1)),
        ringing_stop(0.5e-9),
        Case([OFFSET], [], ("forced", [255])),
        Case([], [OFFSET], ("forced", [0])),
        Case([OFFSET], [OFFSET + 30e-9], ("forced", [255, 0])),
        Case([OFFSET + 30e-9], [OFFSET], ("forced", [0, 255])),
        Case([OFFSET], [OFFSET + 0.5e-9], ("none",), reset=(15e-9, 25e-9)),
        sample(-0.5e-9, ("near", 1)),
        # The release runs the end phase again, three delay-cell periods (about 10 ns at
        # slow), so the pulse ends 17 ns ahead of the sample.
        Case([OFFSET], [OFFSET + 0.5e-9], ("same", 0), reset=(-19e-9, -15e-9)),
    ]


BENCHES = {
    "fine": Bench("fine", "fine", [sample(d) for d in ramp("fine")], ramp=True),
    "coarse": Bench("coarse", "coarse", [sample(d) for d in ramp("coarse")], ramp=True),
    "ripple": Bench("ripple", "fine", [sample(0.5e-9, ("fixed",)) for _ in range(16)], ripple=True),
    "speed": Bench("speed", "fine", [sample(d, ("timed",)) for d in (2e-12, -2e-12, 0.9e-9)]),
    "edges": Bench("edges", "fine", edges_cases()),
}


# Power-up bench. VDD and VREF ramp from 0 V through the package, RST_N is held low for
# POWERUP_RESET after VDD reaches its level, and a few conversions of one delay follow. The
# fast ramp comes first, then settled conversions of the same delay, a power-down (RST_N low,
# then VDD and VREF fall in POWER_DOWN), a rest at 0 V and the slow ramp. POWERUP_RESET is the
# datasheet's RST_N time after VDD.
POWERUP_RESET = 0.2e-6
POWERUP_RAMPS = (10e-9, 1e-6)
POWERUP_DELAY = 0.5e-9
POWERUP_CONVERSIONS = 2
SETTLED_CONVERSIONS = 1
SETTLE_WAIT = 1.5e-6
POWER_DOWN = 10e-9
REST = 1e-6

# first period after a RST_N release, as in the other decks (FIRST - RESET_END)
RELEASE_TO_FIRST = FIRST - RESET_END

# Outside the sampling windows the step is held to 100 ps or less from 1 ns before each
# sample's first edge to ACTIVE_TAIL after it, past ARM rising (at most 74 ns at slow), and
# from each RST_N release to its first period; the ramps, the resets and the waits are left
# to the simulator. ngspice cuts the step after a breakpoint to a tenth of the gap to the
# next one and at most doubles it from there, so breakpoints every 250 ps give steps of
# 25, 50, 100 and 75 ps. A 100 ps grid would take about four steps every 100 ps instead.
ACTIVE_LEAD = 1e-9
ACTIVE_TAIL = 82e-9
ACTIVE_SPACING = 250e-12


@dataclass
class PowerUp:
    reset: float = POWERUP_RESET
    ramps: tuple = POWERUP_RAMPS
    delay: float = POWERUP_DELAY
    conversions: int = POWERUP_CONVERSIONS
    settled: int = SETTLED_CONVERSIONS

    name = "powerup"
    range_name = "fine"

    def first_release(self):
        return self.ramps[0] + self.reset

    def settled_periods(self):
        first = self.first_release() + SETTLE_WAIT
        return [first + PERIOD * k for k in range(self.settled)]

    def power_down_start(self):
        return self.settled_periods()[-1] + PERIOD

    def ramp_starts(self):
        return (0.0, self.power_down_start() + 2 * POWER_DOWN + REST)

    def releases(self):
        return tuple(start + ramp + self.reset for start, ramp in zip(self.ramp_starts(), self.ramps))

    def burst(self, release, count):
        return [release + RELEASE_TO_FIRST + PERIOD * k for k in range(count)]

    def periods(self):
        """Start of every sample period with its label: the ramp's index, or 'settled'."""
        fast, slow = self.releases()
        out = [(t, 0) for t in self.burst(fast, self.conversions)]
        out += [(t, "settled") for t in self.settled_periods()]
        out += [(t, 1) for t in self.burst(slow, self.conversions)]
        return out

    @property
    def stop_time(self):
        return self.periods()[-1][0] + PERIOD

    def edges(self):
        """(START, STOP) rise times of each period, in absolute time."""
        case = sample(self.delay)
        return [(start + case.start[0], start + case.stop[0]) for start, _ in self.periods()]

    def windows(self):
        edges = [t for pair in self.edges() for t in pair]
        return merged((t - WINDOW_LEAD, t + WINDOW_TAIL) for t in edges)

    def active(self):
        spans = [(min(pair) - ACTIVE_LEAD, min(pair) + ACTIVE_TAIL) for pair in self.edges()]
        spans += [(release - ACTIVE_LEAD, release + RELEASE_TO_FIRST) for release in self.releases()]
        return merged(spans)

    def junction_windows(self):
        """Spans over which the junctions are judged: each ramp to the end of its run, without
        the power-down between them."""
        return [(0.0, self.power_down_start()), (self.ramp_starts()[1], self.stop_time)]


POWERUP = PowerUp()
