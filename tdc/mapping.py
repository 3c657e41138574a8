"""Inverse of the RC charging curve, applied to the codes downstream of the converter.

The plates charge as V_P - V_N = VREF e^(-t_rst/tau) (1 - e^(-dt/tau)) and the SAR step
is VREF C_u/C_T, so a code c = code - 127.5 maps back to dt/tau = -sign(c) ln(1 - |c|/M)
with M = (C_T/C_u) e^(-t_rst/tau). The endpoint fit then removes tau, which only scales.
"""
import math

import numpy as np

# Map constants, one per range, between the typical and slow values of
# M = (C_T/C_u) exp(-t_rst/tau). See doc/map_constant.rst for the block runs behind them.
MAP_CONSTANT = {"fine": 272.0, "coarse": 313.0}

# Time constant of each range at tt, for the ideal codes that the benches print beside
# the measured ones. It only scales, so the linearity figures do not use it.
TAU_TYPICAL = {"fine": 2.27e-9, "coarse": 10.8e-9}


def map_centred(centred, constant):
    """dt/tau for a code counted from mid-scale, quantized or not."""
    if abs(centred) >= constant:
        raise ValueError(f"code {centred:+.2f} from mid-scale lies beyond the map constant {constant}")
    return -math.copysign(1.0, centred) * math.log(1.0 - abs(centred) / constant)


def inverse_map(code, constant):
    """dt/tau for an 8-bit offset-binary code."""
    if not 0 <= code <= 255 or int(code) != code:
        raise ValueError(f"code {code} is not an 8-bit code")
    return map_centred(code - 127.5, constant)


def endpoint_fit(estimate, delays, lsb):
    """Error of each mapped estimate in LSB after a gain and offset fit through the first
    and last points."""
    estimate = np.asarray(estimate, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if len(estimate) < 2 or estimate[-1] == estimate[0]:
        raise ValueError("endpoint fit needs two distinct end codes")
    gain = (delays[-1] - delays[0]) / (estimate[-1] - estimate[0])
    offset = delays[0] - gain * estimate[0]
    return (gain * estimate + offset - delays) / lsb


def ideal_code(delay, range_name):
    """Code of an ideal converter with the range's map constant and typical tau."""
    constant = MAP_CONSTANT[range_name]
    level = constant * (1.0 - math.exp(-abs(delay) / TAU_TYPICAL[range_name]))
    code = 128 + math.floor(level) if delay >= 0 else 127 - math.floor(level)
    return min(max(code, 0), 255)

