"""Inverse of the RC charging curve, applied to the codes downstream of the converter.

The plates charge as V_P - V_N = VREF e^(-t_rst/tau) (1 - e^(-dt/tau)) and the SAR step
is VREF C_u/C_T, so a code c = code - 127.5 maps back to dt/tau = -sign(c) ln(1 - |c|/M)
with M = (C_T/C_u) e^(-t_rst/tau). The endpoint fit then removes tau, which only scales.
"""
import math

# Map constants, one per range, between the typical and slow values of
# M = (C_T/C_u) exp(-t_rst/tau). See doc/map_constant.rst for the block runs behind them.
MAP_CONSTANT = {"fine": 267.0, "coarse": 289.0}


def inverse_map(code, constant):
    """dt/tau for an 8-bit offset-binary code."""
    if not 0 <= code <= 255 or int(code) != code:
        raise ValueError(f"code {code} is not an 8-bit code")
    centred = code - 127.5
    if abs(centred) >= constant:
        raise ValueError(f"code {code} lies beyond the map constant {constant}")
    return -math.copysign(1.0, centred) * math.log(1.0 - abs(centred) / constant)
