"""The trim procedure: a fixed-mode measurement at 27 C at code 16, a second one at the computed code."""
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


def exact_code(measured_mhz, measured_code=DEFAULT_CODE, target_mhz=None, delay_ns=DELAY_NS):
    """Unrounded trim code that moves a measured fixed-mode frequency to the aim.

    The period is a part that scales as 1/I (the ramp and the discharge) plus delays that
    do not.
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
    return units(measured_code) * scaled_ns / wanted_ns - BASE_UNITS


def code_for(measured_mhz, measured_code=DEFAULT_CODE, target_mhz=None, delay_ns=DELAY_NS):
    """Nearest trim code to the aim, and whether it had to be clipped to 0..31."""
    exact = exact_code(measured_mhz, measured_code, target_mhz, delay_ns)
    code = int(math.floor(exact + 0.5))
    clipped = min(max(code, 0), CODES - 1)
    return clipped, clipped != code


def predicted_mhz(measured_mhz, measured_code, code, delay_ns=DELAY_NS):
    """Frequency at another code, from a measurement and the DAC's nominal weights."""
    scaled_ns = 1e3 / measured_mhz - delay_ns
    return 1e3 / (scaled_ns * units(measured_code) / units(code) + delay_ns)


class Trim:
    """Outcome of the procedure: the code, whether the aim lay outside 0..31, the measurements."""

    def __init__(self, code, clipped, measured):
        self.code = code
        self.clipped = clipped
        self.measured = measured

    def __repr__(self):
        return f"Trim(code={self.code}, clipped={self.clipped}, measured={self.measured})"


def two_step(measure, target_mhz=None, delay_ns=DELAY_NS):
    """The product's trim: measure at code 16, then at the computed code, keep the best neighbour.

    measure(code) returns the fixed-mode frequency at 27 C in MHz. The formula's code can be
    one off where the DAC or the delays bend away from it (one too high at ff_hot), so the
    second measurement at that code predicts its two neighbours, and the code whose
    frequency lands closest to the aim is kept.
    """
    if target_mhz is None:
        target_mhz = aim_mhz()
    measured = {DEFAULT_CODE: measure(DEFAULT_CODE)}
    first, _ = code_for(measured[DEFAULT_CODE], DEFAULT_CODE, target_mhz, delay_ns)
    if first not in measured:
        measured[first] = measure(first)
    here = measured[first]
    candidates = [code for code in (first - 1, first, first + 1) if 0 <= code < CODES]
    landing = {code: predicted_mhz(here, first, code, delay_ns) for code in candidates}
    code = min(candidates, key=lambda code: (abs(landing[code] - target_mhz), code))
    exact = exact_code(here, first, target_mhz, delay_ns)
    clipped = exact < -0.5 or exact > CODES - 0.5
    return Trim(code, clipped, measured)
