"""Inverse of the RC charging curve, applied to the codes downstream of the converter.

The plates charge as V_P - V_N = VREF e^(-t_rst/tau) (1 - e^(-dt/tau)) and the SAR step
is VREF C_u/C_T, so a code c = code - 127.5 maps back to dt/tau = -sign(c) ln(1 - |c|/M)
with M = (C_T/C_u) e^(-t_rst/tau). The endpoint fit then removes tau, which only scales.
"""
import math

# Map constants, one per range, between the typical and slow values of
# M = (C_T/C_u) exp(-t_rst/tau). See doc/map_constant.rst for the block runs behind them.
MAP_CONSTANT = {"fine": 264.0, "coarse": 313.0}

# Time constant of each range at tt, for the ideal codes that the benches print beside
# the measured ones. It only scales, so the linearity figures do not use it.
TAU_TYPICAL = {"fine": 2.27e-9, "coarse": 10.8e-9}


def inverse_map(code, constant):
    """dt/tau for an 8-bit offset-binary code."""
    if not 0 <= code <= 255 or int(code) != code:
        raise ValueError(f"code {code} is not an 8-bit code")
    centred = code - 127.5
    if abs(centred) >= constant:
        raise ValueError(f"code {code} lies beyond the map constant {constant}")
    return -math.copysign(1.0, centred) * math.log(1.0 - abs(centred) / constant)


def ideal_code(delay, range_name):
    """Code of an ideal converter with the range's map constant and typical tau."""
    constant = MAP_CONSTANT[range_name]
    level = constant * (1.0 - math.exp(-abs(delay) / TAU_TYPICAL[range_name]))
    code = 128 + math.floor(level) if delay >= 0 else 127 - math.floor(level)
    return min(max(code, 0), 255)

