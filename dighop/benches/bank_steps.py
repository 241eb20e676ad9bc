"""bank_steps bench: the bank's capacitance on SAW at each code, and its steps against nominal."""
import os
import sys

import numpy as np

from dighop import waveform

CODES = 8
REFERENCE_CODE = 3

# t_H + t_u, the fixed delays that the capacitance table allows for
FIXED_DELAY_S = 20e-9

# Im(Y)/(2 pi f) must agree over the swept frequencies, or the switches are not closed
CAPACITANCE_SPREAD = 0.01


def frequency_hz(code):
    return 2.125e6 + 0.125e6 * code


def capacitances(path):
    """SAW's capacitance at each code, from the admittance columns that the deck wrote."""
    data = waveform.load(path)
    frequency = data[list(data)[0]]
    if not np.all(frequency > 0):
        raise ValueError(f"{path}: the first column is not a frequency")
    values = []
    for code in range(CODES):
        column = f"admittance_code{code}"
        if column not in data:
            raise ValueError(f"{path}: no column {column}")
        capacitance = data[column] / (2 * np.pi * frequency)
        if not np.all(np.isfinite(capacitance)) or not np.all(capacitance > 0):
            raise ValueError(f"{path}: code {code} shows no capacitance on SAW")
        if capacitance.max() / capacitance.min() - 1 > CAPACITANCE_SPREAD:
            raise ValueError(f"{path}: code {code} moves with frequency "
                             f"({capacitance.min():.4g} to {capacitance.max():.4g} F)")
        values.append(capacitance.mean())
    return np.array(values)


def nominal(reference):
    """Nominal C_on at each code, scaled to the reference code's measured capacitance."""
    if not np.isfinite(reference) or reference <= 0:
        raise ValueError("the reference capacitance must be positive")
    ramp = np.array([1 / frequency_hz(code) - FIXED_DELAY_S for code in range(CODES)])
    return reference * ramp / ramp[REFERENCE_CODE]


def step_errors(values):
    """Each step from code c to c + 1 over its nominal, less one."""
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,):
        raise ValueError(f"{values.size} capacitances, {CODES} expected")
    if not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise ValueError("every capacitance must be positive")
    expected = nominal(values[REFERENCE_CODE])
    return (values[:-1] - values[1:]) / (expected[:-1] - expected[1:]) - 1


def worst_step(errors):
    """Code at which the worst step starts, and that step's error in percent."""
    errors = np.asarray(errors, dtype=float)
    if errors.size != CODES - 1 or not np.all(np.isfinite(errors)):
        raise ValueError(f"{CODES - 1} finite step errors expected")
    code = int(np.argmax(np.abs(errors)))
    return code, 100 * abs(errors[code])


def main():
    try:
        values = capacitances(os.path.join(waveform.run_dir(), "bank_steps.txt"))
        code, error_pct = worst_step(step_errors(values))
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"bank_steps: {error}")
    for index, value in enumerate(values):
        waveform.emit(f"cap_pf_code{index}", value * 1e12)
    waveform.emit("step_error_pct", error_pct)
    print(f"worst_step_code = {code}")


if __name__ == "__main__":
    main()
