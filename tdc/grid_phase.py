"""Pass fraction of a quantized transfer over the phase of the code grid."""
import math

import numpy as np

from tdc import mapping

PHASES = 64
LIMIT_LSB = 1.5


def sar_codes(transfer, phase):
    """Codes of an exact SAR for held differences in codes, shifted by a grid phase."""
    shifted = np.asarray(transfer, dtype=float) + phase
    return np.clip(128 + np.floor(shifted), 0, 255).astype(int)


def worst_error(delays, transfer, phase, constant, lsb):
    """Worst error in LSB of the codes at one grid phase, after the inverse map and an
    endpoint fit."""
    codes = sar_codes(transfer, phase)
    estimate = [mapping.inverse_map(int(code), constant) for code in codes]
    errors = mapping.endpoint_fit(estimate, delays, lsb)
    return float(np.max(np.abs(errors)))


def phase_errors(delays, transfer, constant, lsb, phases=PHASES):
    """Worst error at each of `phases` evenly spaced grid phases in [0, 1)."""
    delays = np.asarray(delays, dtype=float)
    transfer = np.asarray(transfer, dtype=float)
    if delays.ndim != 1 or len(delays) < 2 or delays.shape != transfer.shape:
        raise ValueError("the transfer needs one value for each of at least two delays")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(transfer))):
        raise ValueError("a delay or a transfer value is not finite")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("the delays are not increasing")
    if not (isinstance(phases, int) and phases >= 1):
        raise ValueError(f"phases must be a positive count, not {phases!r}")
    if not (constant > 0 and lsb > 0 and math.isfinite(constant) and math.isfinite(lsb)):
        raise ValueError("the map constant and the LSB must be positive")
    return np.array([worst_error(delays, transfer, step / phases, constant, lsb)
                     for step in range(phases)])


def pass_fraction(delays, transfer, constant, lsb, phases=PHASES, limit=LIMIT_LSB):
    """Share of the grid phases whose worst error is at most `limit` LSB."""
    errors = phase_errors(delays, transfer, constant, lsb, phases)
    return float(np.mean(errors <= limit))


def ideal_transfer(delays, constant, tau):
    """Held difference in codes of an exact single-exponential front end with no skew."""
    if not (constant > 0 and tau > 0):
        raise ValueError("the gain and tau of the ideal front end must be positive")
    delays = np.asarray(delays, dtype=float)
    return constant * np.sign(delays) * (1.0 - np.exp(-np.abs(delays) / tau))
