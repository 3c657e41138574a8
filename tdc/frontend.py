"""Front-end figures from the samples that benches/frontend.spice writes."""
import math
import os
import statistics
import sys

import numpy as np
from scipy.optimize import least_squares

from tdc import grid_phase, mapping
from tdc.mapping import MAP_CONSTANT

SAMPLES_FILE = "frontend_samples.txt"
RANGES = ("fine", "coarse")
FULL_SCALE = {"fine": 1e-9, "coarse": 4e-9}
DELAYS = 16
UNITS = 127
FIELDS = ("range", "index", "delay", "hold_p", "hold_n", "vref", "step_p", "step_n",
          "residue_p", "residue_n", "share", "trst_gate", "reset_edge")
SHARE_FROM = 0.5


class FrontendError(Exception):
    pass


def read_samples(path):
    """Rows of the deck's file by range name, each a dict of FIELDS, in delay order."""
    if not os.path.isfile(path):
        raise FrontendError(f"no sample file {path}")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]

    ranges = {name: [None] * DELAYS for name in RANGES}
    for row in rows:
        text = " ".join(row)
        if len(row) != len(FIELDS):
            raise FrontendError(f"expected {len(FIELDS)} fields: {text}")
        if row[0] not in ("0", "1") or not row[1].isdigit() or int(row[1]) >= DELAYS:
            raise FrontendError(f"bad range or delay index: {text}")
        try:
            values = [float(word) for word in row[2:]]
        except ValueError:
            raise FrontendError(f"bad number: {text}")
        if not all(math.isfinite(value) for value in values):
            raise FrontendError(f"value not finite: {text}")
        name = RANGES[int(row[0])]
        index = int(row[1])
        if ranges[name][index] is not None:
            raise FrontendError(f"{name} delay {index} given twice")
        ranges[name][index] = dict(zip(FIELDS[2:], values))

    for name in RANGES:
        missing = [str(index) for index, sample in enumerate(ranges[name]) if sample is None]
        if missing:
            raise FrontendError(f"{name} delays missing: {' '.join(missing)}")
        delays = [sample["delay"] for sample in ranges[name]]
        if any(later <= earlier for earlier, later in zip(delays, delays[1:])):
            raise FrontendError(f"{name} delays are not increasing")
    return ranges


def charging_curve(delay, amplitude, tau, skew):
    """Plate difference for a delay: amplitude sign(u) (1 - exp(-|u|/tau)), u = delay - skew."""
    shifted = np.asarray(delay, dtype=float) - skew
    return amplitude * np.sign(shifted) * (1.0 - np.exp(-np.abs(shifted) / tau))


def fit_exponential(delays, differences, iterations=200):
    """Least-squares amplitude, tau and skew of the charging curve (Levenberg-Marquardt)."""
    delays = np.asarray(delays, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if len(delays) < 4 or len(delays) != len(differences):
        raise FrontendError("the fit needs at least four delays with one difference each")
    scale = float(np.max(np.abs(delays)))
    if not scale > 0:
        raise FrontendError("the delays span nothing")
    if np.max(differences) <= 0 or np.min(differences) >= 0:
        raise FrontendError("the plate difference does not change sign over the delays")

    # in units of the largest delay, so the three parameters are of order one
    time = delays / scale
    tau = 2.0
    amplitude = float(np.max(np.abs(differences))) / (1.0 - math.exp(-1.0 / tau))
    params = np.array([amplitude, tau, 0.0])
    damping = 1e-3

    def residuals(p):
        return charging_curve(time, *p) - differences

    cost = float(np.sum(residuals(params) ** 2))
    for _ in range(iterations):
        amplitude, tau, skew = params
        shifted = time - skew
        sign = np.sign(shifted)
        decay = np.exp(-np.abs(shifted) / tau)
        jacobian = np.column_stack([
            sign * (1.0 - decay),
            -amplitude * sign * decay * np.abs(shifted) / tau**2,
            -amplitude * decay / tau,
        ])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residuals(params)
        step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = params + step
        trial_cost = float(np.sum(residuals(trial) ** 2)) if trial[1] > 0 else math.inf
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-15 * max(cost, 1e-30) or np.max(np.abs(step)) < 1e-12
            params, cost = trial, trial_cost
            damping = max(damping / 10, 1e-12)
            if converged:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    amplitude, tau, skew = params
    if not (amplitude > 0 and tau > 0 and math.isfinite(cost)):
        raise FrontendError("the exponential fit did not converge")
    return float(amplitude), float(tau * scale), float(skew * scale)


def step_at_zero(delays, differences, amplitude, tau, skew):
    """Step a side at zero delay: the fit of amplitude sign(u) (1 - exp(-|u|/tau)) + step sign(u),
    started from the single exponential's own fit."""
    delays = np.asarray(delays, dtype=float)
    differences = np.asarray(differences, dtype=float)
    scale = float(np.max(np.abs(delays)))
    level = float(np.max(np.abs(differences)))

    def residuals(p):
        shifted = delays / scale - p[2]
        curve = charging_curve(delays / scale, p[0], p[1], p[2])
        return (curve + p[3] * np.sign(shifted)) / level - differences / level

    try:
        fit = least_squares(residuals, [amplitude, tau / scale, skew / scale, 0.0],
                            bounds=([0, 1e-3, -0.5, -level], [np.inf, np.inf, 0.5, level]))
    except ValueError as error:
        raise FrontendError(f"the fit with a step at zero cannot start: {error}") from None
    if not fit.success:
        raise FrontendError("the fit with a step at zero did not converge")
    return float(fit.x[3])


def lsb_volts(samples):
    """Mean DAC step of the plate difference in volts, from the rise of both plates when the
    lower side's 127 units went to VREF.

    The plates couple through about 14 fF, so the other plate follows the lower one by about
    0.5% of its rise. The SAR decides on the difference, so that share is taken off."""
    steps = []
    for sample in samples:
        rise_p = sample["step_p"] - sample["hold_p"]
        rise_n = sample["step_n"] - sample["hold_n"]
        steps.append((rise_n - rise_p if sample["delay"] > 0 else rise_p - rise_n) / UNITS)
    lsb = statistics.fmean(steps)
    if not lsb > 0:
        raise FrontendError("the bottom plates moved the plate difference the wrong way")
    return lsb


def continuous_inverse(centred, constant):
    """dt/tau for an unquantized code centred on mid-scale."""
    try:
        return mapping.map_centred(centred, constant)
    except ValueError as error:
        raise FrontendError(str(error)) from None


def map_errors(delays, centred_codes, constant, lsb_time):
    """Error of each delay in LSB after the inverse map and an endpoint fit for gain and offset."""
    estimate = [continuous_inverse(code, constant) for code in centred_codes]
    try:
        return mapping.endpoint_fit(estimate, delays, lsb_time)
    except ValueError as error:
        raise FrontendError(str(error)) from None


def pass_fractions(delays, transfer, map_constant, constant, tau, lsb_time):
    """Share of grid phases that pass, for the measured transfer under the product's map
    and for an exact exponential of the same gain and tau under its own constant."""
    try:
        measured = grid_phase.pass_fraction(delays, transfer, map_constant, lsb_time)
        ideal = grid_phase.pass_fraction(delays, grid_phase.ideal_transfer(delays, constant, tau),
                                         constant, lsb_time)
    except ValueError as error:
        raise FrontendError(str(error)) from None
    return measured, ideal


def range_figures(name, samples):
    delays = np.array([sample["delay"] for sample in samples])
    differences = np.array([sample["hold_p"] - sample["hold_n"] for sample in samples])
    vref = statistics.fmean(sample["vref"] for sample in samples)
    lsb = lsb_volts(samples)
    amplitude, tau, skew = fit_exponential(delays, differences)
    fit_residual = np.max(np.abs(differences - charging_curve(delays, amplitude, tau, skew))) / lsb
    if amplitude >= vref:
        raise FrontendError(f"{name}: fitted amplitude {amplitude:.4f} V is not below VREF")
    full_scale = FULL_SCALE[name]
    lsb_time = 2 * full_scale / 256
    transfer = differences / lsb
    errors = map_errors(delays, transfer, MAP_CONSTANT[name], lsb_time)
    constant = amplitude / lsb
    step = step_at_zero(delays, differences, amplitude, tau, skew) / lsb
    passing, passing_ideal = pass_fractions(delays, transfer, MAP_CONSTANT[name], constant, tau, lsb_time)
    return {
        f"tau_{name}_ns": tau * 1e9,
        f"trst_{name}_ps": tau * math.log(vref / amplitude) * 1e12,
        f"trst_gate_{name}_ps": max(sample["trst_gate"] for sample in samples) * 1e12,
        f"m_{name}": constant,
        f"ratio_{name}": vref / lsb,
        f"lsb_{name}_mv": lsb * 1e3,
        f"codes_fs_{name}": constant * (1.0 - math.exp(-full_scale / tau)),
        f"skew_{name}_ps": skew * 1e12,
        f"fit_residual_{name}_lsb": float(fit_residual),
        f"step_zero_{name}_codes": step,
        f"map_error_{name}_lsb": float(np.max(np.abs(errors))),
        f"pass_fraction_{name}": passing,
        f"pass_fraction_ideal_{name}": passing_ideal,
    }


def shared_figures(ranges):
    """Plate residue, switch share and reset edge, worst over both ranges."""
    samples = [sample for name in RANGES for sample in ranges[name]]
    plate = max(max(abs(sample["residue_p"]), abs(sample["residue_n"])) for sample in samples)
    difference = max(abs(sample["residue_p"] - sample["residue_n"]) for sample in samples)
    shares = [sample["share"] for name in RANGES for sample in ranges[name]
              if abs(sample["delay"]) >= SHARE_FROM * FULL_SCALE[name]]
    if not all(share > 0 for share in shares):
        raise FrontendError("a switch share is not positive, so no switch was seen closed")
    return {
        "residue_uv": max(plate, difference) * 1e6,
        "residue_plate_uv": plate * 1e6,
        "residue_diff_uv": difference * 1e6,
        "switch_share_pct": max(shares),
        "reset_edge_ps": max(sample["reset_edge"] for sample in samples) * 1e12,
    }


def figures(ranges):
    result = {}
    for name in RANGES:
        result.update(range_figures(name, ranges[name]))
    result.update(shared_figures(ranges))
    result["tau_ratio"] = result["tau_coarse_ns"] / result["tau_fine_ns"]
    return result


def main(run_dir):
    try:
        result = figures(read_samples(os.path.join(run_dir, SAMPLES_FILE)))
    except FrontendError as error:
        sys.exit(f"frontend: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
