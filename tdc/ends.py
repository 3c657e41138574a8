"""Range-end figures from the samples that benches/ends.spice writes.

At one full scale late or early the SAR must still find a code inside 1 to 254. The plate
difference held there, in DAC steps of the plate difference, is h; the code is
floor(128 + h), so h must stay below 127 in size, or the converter reads 255 or 0 with OVR.

Each side also has a sample at half of full scale. Through zero, the charging curve
h(t) = A (1 - exp(-t/tau)) gives h(FS) / h(FS/2) = 1 + exp(-FS / (2 tau)), so the two samples
give tau and A, and where A exceeds 127 steps, the delay at which the codes end:
t = -tau ln(1 - 127/A). The skew and the step at zero (a few picoseconds and a fraction of
a code) are left out, which the end sample itself does not need.
"""
import math
import os
import sys

from tdc.frontend import FULL_SCALE, RANGES, FrontendError, lsb_volts

SAMPLES_FILE = "ends_samples.txt"
SIDES = {-1: "low", 1: "high"}
SHARES = (1.0, 0.5)
ALLOWED = {side * share for side in SIDES for share in SHARES}
FIELDS = ("range", "share", "delay", "hold_p", "hold_n", "step_p", "step_n")
LAST_STEP = 127


class EndsError(Exception):
    pass


def read_samples(path):
    """The eight samples by (range name, share of full scale), each a dict of FIELDS[2:]."""
    if not os.path.isfile(path):
        raise EndsError(f"no sample file {path}")
    samples = {}
    with open(path) as handle:
        for line in handle:
            row = line.split()
            if not row:
                continue
            text = " ".join(row)
            if len(row) != len(FIELDS):
                raise EndsError(f"expected {len(FIELDS)} fields: {text}")
            try:
                values = [float(word) for word in row[1:]]
            except ValueError:
                raise EndsError(f"bad number: {text}") from None
            if not all(math.isfinite(value) for value in values):
                raise EndsError(f"value not finite: {text}")
            share = values.pop(0)
            if row[0] not in ("0", "1") or share not in ALLOWED:
                raise EndsError(f"bad range or share: {text}")
            key = (RANGES[int(row[0])], share)
            if key in samples:
                raise EndsError(f"{key[0]} at {row[1]} of full scale given twice")
            sample = dict(zip(FIELDS[2:], values))
            expected = key[1] * FULL_SCALE[key[0]]
            if not math.isclose(sample["delay"], expected, rel_tol=1e-6):
                raise EndsError(f"{key[0]} at {row[1]} of full scale is {sample['delay']:.4g} s, "
                                f"not {expected:.4g} s")
            samples[key] = sample
    missing = [f"{name} {side * share:g}" for name in RANGES for side in SIDES
               for share in SHARES if (name, side * share) not in samples]
    if missing:
        raise EndsError(f"samples missing: {', '.join(missing)}")
    return samples


def held_steps(sample):
    """Plate difference at the hold time in DAC steps of the plate difference, signed as the
    code moves: positive when STOP is later."""
    try:
        lsb = lsb_volts([sample])
    except FrontendError as error:
        raise EndsError(str(error)) from None
    return (sample["hold_p"] - sample["hold_n"]) / lsb


def code(steps):
    """The code that a held difference of this many steps reads, with 0 and 255 the ends."""
    return min(255, max(0, math.floor(128 + steps)))


def charging(full_scale, end_steps, half_steps):
    """tau (s) and the asymptote A (steps, in size) of the curve through zero and both samples."""
    ratio = end_steps / half_steps
    if not 1 < ratio < 2:
        raise EndsError(f"the end holds {ratio:.3f} times the half-scale sample, "
                        "not between 1 and 2 as a charging curve does")
    decay = ratio - 1
    tau = full_scale / (2 * -math.log(decay))
    return tau, abs(end_steps) / (1 - decay * decay)


def onset(tau, asymptote):
    """Delay (s) from which the held difference exceeds the last step, or None if it never does."""
    if asymptote <= LAST_STEP:
        return None
    return -tau * math.log(1 - LAST_STEP / asymptote)


def figures(samples):
    result = {}
    for name in RANGES:
        for side, label in SIDES.items():
            steps = held_steps(samples[(name, side)])
            half = held_steps(samples[(name, side * SHARES[1])])
            for value, where in ((steps, "end"), (half, "half-scale sample")):
                if value * side <= 0:
                    raise EndsError(f"{name} {label} {where} holds {value:.2f} steps, "
                                    "on the wrong side")
            tau, asymptote = charging(FULL_SCALE[name], steps, half)
            result[f"{name}_{label}_steps"] = steps
            result[f"{name}_{label}_code"] = code(steps)
            result[f"{name}_{label}_tau_ns"] = tau * 1e9
            start = onset(tau, asymptote)
            if start is not None:
                result[f"{name}_{label}_overrange_from_ns"] = start * 1e9
    result["fs_steps"] = max(abs(result[f"{name}_{label}_steps"])
                             for name in RANGES for label in SIDES.values())
    return result


def main(run_dir):
    try:
        result = figures(read_samples(os.path.join(run_dir, SAMPLES_FILE)))
    except EndsError as error:
        sys.exit(f"ends: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR", "."))
