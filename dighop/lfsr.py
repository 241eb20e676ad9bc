"""Reference model of the sequencer: the code of every period after reset, as rtl/sequencer.sv makes it."""

LENGTH = 20
TAPS = (20, 17)
SEED = 0x5EED5
STAGES = (2, 1, 3)
FIXED_CODE = 3
UNITS = 7


def step(state):
    """Next state of the register, with stage k held in bit k - 1."""
    bit = lambda stage: (state >> (stage - 1)) & 1
    feedback = bit(TAPS[0]) ^ bit(TAPS[1])

    # Without this term the all-zero state maps to itself.
    if state & ((1 << (LENGTH - 1)) - 1) == 0:
        feedback ^= 1

    return ((state << 1) | feedback) & ((1 << LENGTH) - 1)


def code(state, stages=STAGES):
    """Three-bit code of a state, the first stage giving the most significant bit."""
    value = 0
    for stage in stages:
        value = (value << 1) | ((state >> (stage - 1)) & 1)
    return value


def thermometer(value):
    """Unit enables T6..T0 as an integer, bit k for T[k]: units k < 7 - code are on."""
    if not 0 <= value <= UNITS:
        raise ValueError(f"code {value} is out of range")
    return (1 << (UNITS - value)) - 1


def codes(count, seed=SEED, stages=STAGES, fixed=None):
    """Codes registered on the first count clock edges after reset.

    fixed is None (hopping throughout) or a sequence of count levels of the fixed pin, one per edge.
    """
    if not 0 < seed < (1 << LENGTH):
        raise ValueError(f"seed {seed:#x} must be a nonzero {LENGTH}-bit value")
    return run(seed, count, stages, fixed)


def run(state, count, stages=STAGES, fixed=None):
    """As codes, from any state of the register, all zeros included."""
    if not 0 <= state < (1 << LENGTH):
        raise ValueError(f"state {state:#x} is not a {LENGTH}-bit value")
    result = []
    for index in range(count):
        state = step(state)
        held = fixed is not None and fixed[index]
        result.append(FIXED_CODE if held else code(state, stages))
    return result


def visits(count=128, seed=SEED, stages=STAGES):
    """How often each of the eight codes comes up in the first count edges."""
    tally = [0] * (1 << len(stages))
    for value in codes(count, seed, stages):
        tally[value] += 1
    return tally
