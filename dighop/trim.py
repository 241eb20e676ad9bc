"""The trim procedure: one fixed-mode measurement at 27 C, then the code."""
import math

DEFAULT_CODE = 16
CODES = 32
TARGET_MHZ = 2.5

# The DAC's base is 36.63 units, so one code is 1.9% of I(16)
BASE_UNITS = 36.63

# Comparator and latch delays that do not scale with the charge current (t_H + t_u at tt)
DELAY_NS = 20.0

# Frequency drift from 27 C to the ends of the range, untrimmed (percent). The trim aims
# 27 C at the centre of the two, so hot and cold keep equal margins. From the trim bench at
# tt, untrimmed_freq_mhz: 2.6012 at -20 C, 2.5857 at 27 C and 2.5470 at 85 C.
DRIFT_COLD_PCT = 0.60
DRIFT_HOT_PCT = -1.50


def units(code):
    """Charge current of a trim code, in DAC units (I(16) is 52.63 units)."""
    if not (isinstance(code, int) and 0 <= code < CODES):
        raise ValueError(f"trim code {code!r} is outside 0..31")
    return BASE_UNITS + code


def aim_mhz(target_mhz=TARGET_MHZ, drift_cold_pct=DRIFT_COLD_PCT, drift_hot_pct=DRIFT_HOT_PCT):
    """Frequency to set at 27 C so that the drift over temperature is centred on the target."""
    return target_mhz / (1 + (drift_cold_pct + drift_hot_pct) / 200)


def code_for(measured_mhz, measured_code=DEFAULT_CODE, target_mhz=None, delay_ns=DELAY_NS):
    """Trim code that moves a measured fixed-mode frequency to the aim.

    The period is a part that scales as 1/I (the ramp and the discharge) plus delays that
    do not. Returns the nearest code and whether it had to be clipped to 0..31.
    """
    if target_mhz is None:
        target_mhz = aim_mhz()
    if not (math.isfinite(measured_mhz) and measured_mhz > 0):
        raise ValueError(f"measured frequency {measured_mhz!r} is not a positive number")
    if not (math.isfinite(target_mhz) and target_mhz > 0):
        raise ValueError(f"target frequency {target_mhz!r} is not a positive number")
    scaled_ns = 1e3 / measured_mhz - delay_ns
    wanted_ns = 1e3 / target_mhz - delay_ns
    if scaled_ns <= 0 or wanted_ns <= 0:
        raise ValueError("the delays exceed the period")
    exact = units(measured_code) * scaled_ns / wanted_ns - BASE_UNITS
    code = int(math.floor(exact + 0.5))
    clipped = min(max(code, 0), CODES - 1)
    return clipped, clipped != code
