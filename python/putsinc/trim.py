"""Q-gain trim code from a measured gain ratio"""

import math

from putsinc.ringmodel import FIXED_CODE, TRIM_CODES, TRIM_MAIN_LSB


def pick_code(gain_ratio, measured_code=FIXED_CODE):
    """Trim code that brings Q's gain closest to I's

    gain_ratio is Q over I measured at measured_code. Q's share of its switch current is
    (185 + code) LSB, so the code that matches is (185 + measured_code) / g - 185.
    """
    if not math.isfinite(gain_ratio) or gain_ratio <= 0:
        raise ValueError(f"gain ratio {gain_ratio} cannot be trimmed")
    if not 0 <= measured_code < TRIM_CODES:
        raise ValueError(f"trim code {measured_code} outside 0 to {TRIM_CODES - 1}")
    ideal = (TRIM_MAIN_LSB + measured_code) / gain_ratio - TRIM_MAIN_LSB
    code = int(math.floor(ideal + 0.5))
    return min(max(code, 0), TRIM_CODES - 1)
