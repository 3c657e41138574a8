"""Behavioural model of the converter: RC charging, top-plate sampling and the monotonic SAR."""
import math
from dataclasses import dataclass

import numpy as np

from tdc import mapping, stimulus

BOLTZMANN = 1.380649e-23
BITS = 8
PLATE_UNITS = (64, 32, 16, 8, 4, 2, 1)

# cap_mim_m3_1 matching, typed from the kit's combined models. The subcircuit
# sky130_fd_pr__cap_mim_m3_1 scales its capacitance by 1 + AGAUSS(0, 1, 1) sw_mm_cmim /
# sqrt(wc lc), with sw_mm_cmim = 4.7e-3 (models_global.spice) and wc = w + sw_cap_mim_dw,
# sw_cap_mim_dw = 0.15 um (models_capacitors.spice). For the 2 x 2 um unit this is 0.22%.
MIM_MATCHING_UM = 4.7e-3
MIM_WIDTH_GROWTH_UM = 0.15
UNIT_SIDE_UM = 2.0
UNIT_SIGMA = MIM_MATCHING_UM / (UNIT_SIDE_UM + MIM_WIDTH_GROWTH_UM)

FIXED_SEED = 20260
SINE_SAMPLES = 4096
SINE_CYCLES = 67
SINE_AMPLITUDE = {"fine": 0.9e-9, "coarse": 3.6e-9}
RAMP_POINTS_PER_LSB = 64
RAMP_SPAN = 0.95


@dataclass
class Parameters:
    """One range at one corner. Times in s, voltages in V, coupling in s/V. The comparator
    noise is the .noise estimate of its input-referred noise, drawn at every decision, and
    thermal turns it and kT/C on together. The residual is what the front end's measured
    plate difference leaves over the two exponentials, in V at the front end's delays;
    empty, it is zero."""
    vref: float
    tau_p: float
    tau_n: float
    t_rst: float
    skew: float
    ratio: float
    unit_farad: float
    offset: float
    noise_estimate: float
    temperature: float
    coupling: float
    ripple: float = 0.0
    mismatch: bool = True
    thermal: bool = True
    residual_delays: tuple = ()
    residual: tuple = ()

    def __post_init__(self):
        delays = np.asarray(self.residual_delays, dtype=float)
        values = np.asarray(self.residual, dtype=float)
        if len(delays) != len(values) or len(values) == 1:
            raise ValueError("the residual needs one value at each of at least two delays")
        if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(values)) and np.all(np.diff(delays) > 0)):
            raise ValueError("the residual's delays must increase and its values be finite")

    def total_farad(self):
        return self.ratio * self.unit_farad

    def unit_step(self):
        """VREF C_u/C_T, the DAC step of a converter without mismatch."""
        return self.vref / self.ratio

    def residual_at(self, delays):
        """The front end's residual, linear in delay between its points and held beyond them."""
        delays = np.asarray(delays, dtype=float)
        if not len(self.residual):
            return np.zeros_like(delays)
        return np.interp(delays, self.residual_delays, self.residual)


def charged_plates(delays, vref, tau_p, tau_n, t_rst, skew):
    """Both plates at the hold time: the leading side connects at its edge, and both open
    t_rst after the later edge."""
    lead = np.asarray(delays, dtype=float) - skew
    plate_p = vref * (1.0 - np.exp(-(t_rst + np.maximum(0.0, lead)) / tau_p))
    plate_n = vref * (1.0 - np.exp(-(t_rst + np.maximum(0.0, -lead)) / tau_n))
    return plate_p, plate_n


class Converter:
    """One die: its capacitor units are drawn once, its noise at every conversion."""

    def __init__(self, parameters, rng):
        self.parameters = parameters
        self.rng = rng
        self.steps_p, self.totals_p = self._draw_array()
        self.steps_n, self.totals_n = self._draw_array()

    def _draw_array(self):
        p = self.parameters
        sigma = UNIT_SIGMA if p.mismatch else 0.0
        units = [1.0 + sigma * self.rng.standard_normal(count) for count in PLATE_UNITS]
        weights = np.array([group.sum() for group in units])

        # ballast, parasitics and the comparator input do not match the units, so only
        # the 127 switched units carry a draw
        total = p.ratio - sum(PLATE_UNITS) + weights.sum()
        return p.vref * weights / total, total

    def supply(self, time):
        """Square ripple at the die, with the ripple bench's frequency and edges."""
        amplitude = self.parameters.ripple / 2
        if amplitude == 0:
            return np.zeros_like(time)
        within = np.mod(time * stimulus.RIPPLE_FREQUENCY, 1.0) / stimulus.RIPPLE_FREQUENCY
        half = 0.5 / stimulus.RIPPLE_FREQUENCY
        rising = np.clip(within / stimulus.RIPPLE_EDGE, 0, 1)
        falling = np.clip((within - half) / stimulus.RIPPLE_EDGE, 0, 1)
        return amplitude * (2 * (rising - falling) - 1)

    def plates(self, delays, times):
        """Top-plate voltages at the hold time for each delay (STOP minus START)."""
        p = self.parameters
        delays = np.asarray(delays, dtype=float)
        start = times + np.maximum(0.0, -delays)
        stop = times + np.maximum(0.0, delays)
        seen = delays + p.coupling * (self.supply(stop) - self.supply(start))

        plate_p, plate_n = charged_plates(seen, p.vref, p.tau_p, p.tau_n, p.t_rst, p.skew)

        # the residual was measured on the difference alone, so each plate takes half
        residual = p.residual_at(seen)
        plate_p = plate_p + residual / 2
        plate_n = plate_n - residual / 2

        if p.thermal:
            temperature = BOLTZMANN * p.temperature
            plate_p = plate_p + self.rng.normal(0.0, math.sqrt(temperature / (self.totals_p * p.unit_farad)), len(delays))
            plate_n = plate_n + self.rng.normal(0.0, math.sqrt(temperature / (self.totals_n * p.unit_farad)), len(delays))
        return plate_p, plate_n

    def held(self, delays, times=None):
        """Plate difference before the first decision, in codes of the unit step."""
        delays = np.asarray(delays, dtype=float)
        if times is None:
            times = stimulus.PERIOD * np.arange(len(delays))
        plate_p, plate_n = self.plates(delays, times)
        return (plate_p - plate_n) / self.parameters.unit_step()

    def convert(self, delays, times=None):
        """8-bit offset-binary codes. Each decision raises the lower side's next plate."""
        p = self.parameters
        delays = np.asarray(delays, dtype=float)
        if times is None:
            times = stimulus.PERIOD * np.arange(len(delays))
        plate_p, plate_n = self.plates(delays, times)
        difference = plate_p - plate_n
        codes = np.zeros(len(delays), dtype=int)
        for decision in range(BITS):
            noise = self.rng.normal(0.0, p.noise_estimate, len(delays)) if p.thermal else 0.0
            above = difference - p.offset + noise > 0
            codes |= above.astype(int) << (BITS - 1 - decision)
            if decision < len(PLATE_UNITS):
                difference = np.where(above, difference - self.steps_n[decision],
                                      difference + self.steps_p[decision])
        return codes


def code_table(range_name):
    """dt/tau of every code under the range's fixed inverse map."""
    constant = mapping.MAP_CONSTANT[range_name]
    return np.array([mapping.inverse_map(code, constant) for code in range(256)])


def map_widths(range_name):
    """Width of every code in dt/tau, as the inverse map assigns it."""
    constant = mapping.MAP_CONSTANT[range_name]
    distance = np.abs(np.arange(256) - 127.5)
    return np.array([mapping.map_centred(d + 0.5, constant) - mapping.map_centred(d - 0.5, constant)
                     for d in distance])


def sndr_db(samples, cycles):
    """SNDR of a coherently sampled sinusoid of the given cycles, over every bin but DC
    and the signal's."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 8 or not 0 < cycles < len(samples) // 2:
        raise ValueError("the record is too short for its number of cycles")
    if math.gcd(cycles, len(samples)) != 1:
        raise ValueError("the cycles and the record length are not coprime, so the sampling is not coherent")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not rest > 0:
        raise ValueError("no noise or distortion left in the record")
    return 10.0 * math.log10(signal / rest)


def sine_sndr(converter, range_name, samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    """SNDR of the mapped codes for a sinusoidal delay of the range's amplitude."""
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    delays = SINE_AMPLITUDE[range_name] * np.sin(phase)
    codes = converter.convert(delays)
    return sndr_db(code_table(range_name)[codes], cycles)


def ramp(range_name):
    full_scale = stimulus.FULL_SCALE[range_name]
    step = stimulus.LSB[range_name] / RAMP_POINTS_PER_LSB
    count = int(round(2 * RAMP_SPAN * full_scale / step)) + 1
    return np.linspace(-RAMP_SPAN * full_scale, RAMP_SPAN * full_scale, count)


def linearity(codes, range_name):
    """DNL and INL of a slow ramp, in LSB of each code's own width under the map.

    A code's width is the delay span over which the ramp reads it. Its DNL is that width
    against the width that the inverse map assigns to the code, once the measured widths
    are scaled to the same total, minus one. Its INL is the distance between the centres
    of the code in the two scales, counted from the lower edge of the first full code, in
    the same LSB. The ramp's first and last codes are partial and left out, and a code
    inside that is never read has a DNL of -1.
    """
    codes = np.asarray(codes, dtype=int)
    low, high = int(codes.min()) + 1, int(codes.max()) - 1
    if high - low < 2:
        raise ValueError("the ramp reads fewer than three full codes")
    inside = np.arange(low, high + 1)
    measured = np.bincount(codes, minlength=256)[inside].astype(float)
    assigned = map_widths(range_name)[inside]
    measured *= assigned.sum() / measured.sum()
    dnl = measured / assigned - 1.0
    centre_measured = np.cumsum(measured) - measured / 2
    centre_assigned = np.cumsum(assigned) - assigned / 2
    inl = (centre_measured - centre_assigned) / assigned
    return inside, dnl, inl


def dense_error(converter, range_name):
    """Worst error in LSB of the range over a sweep that reads every code used, after the
    inverse map and an endpoint fit through the sweep's first and last points."""
    delays = ramp(range_name)
    codes = converter.convert(delays)
    errors = mapping.endpoint_fit(code_table(range_name)[codes], delays, stimulus.LSB[range_name])
    return float(np.max(np.abs(errors)))


def centre_error(converter, range_name):
    """As dense_error, for the centre of each full code (the mean delay that reads it), so
    that the quantization within a code is left out."""
    delays = ramp(range_name)
    codes = converter.convert(delays)
    inside = np.arange(codes.min() + 1, codes.max())
    counts = np.bincount(codes, minlength=256)[inside]
    if np.any(counts == 0):
        raise ValueError("a code inside the sweep is never read, so it has no centre")
    centres = np.bincount(codes, weights=delays, minlength=256)[inside] / counts
    errors = mapping.endpoint_fit(code_table(range_name)[inside], centres, stimulus.LSB[range_name])
    return float(np.max(np.abs(errors)))


def worst(values):
    """The largest magnitude of a set of figures that must all be small."""
    values = [abs(float(value)) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite figure to pick the worst of")
    return max(values)


def code_difference(model_codes, transistor_codes):
    """Worst |code difference| between the model and the transistors at the same delays."""
    if len(model_codes) != len(transistor_codes) or not len(model_codes):
        raise ValueError("the two code lists differ in length")
    if any(code is None for code in transistor_codes):
        raise ValueError("a transistor conversion is missing")
    return int(worst(np.asarray(model_codes) - np.asarray(transistor_codes)))


def held_difference(model_held, transistor_held):
    """Worst |difference| between the held differences of the model and the transistors
    at the same delays, in codes."""
    if len(model_held) != len(transistor_held) or not len(model_held):
        raise ValueError("the two lists of held differences differ in length")
    if any(value is None or not math.isfinite(value) for value in transistor_held):
        raise ValueError("a transistor conversion has no held difference")
    return worst(np.asarray(model_held, dtype=float) - np.asarray(transistor_held, dtype=float))
