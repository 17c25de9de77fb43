import operator

import numpy as np

# ARRAY
CELLS = 23
UNARY_CELLS = 15
LINES = 8
GROUP_A = tuple(range(15, 19))
GROUP_B = tuple(range(19, 23))
UNITS = np.array([16] * UNARY_CELLS + [1, 2, 4, 8] * 2)
FULL_UNITS = int(UNITS.sum())
LINE_PHASORS = np.exp(-1j * np.pi / 4 * np.arange(LINES))

# AMPLITUDE SCALE
SCALE = np.cos(np.pi / 8)
MAX_COUNT = 255
STEP_DEGREES = 5.625

# AM-PM LINE BENCH
# Unit counts on line 0 alone, and on line 0 beside line 7 (45 degrees ahead) with the same count,
# in rising order of the units on, so each window follows a smaller output than its own.
AMPM_COUNTS = (1, 4, 15, 30, 92, 236)
AMPM_STEPS = tuple((count, paired) for count in AMPM_COUNTS for paired in (False, True)
                   if not (paired and 2 * count > MAX_COUNT))

# The per-offset factors are held in unsigned Q0.18, the same table as the RTL. With 18 bits
# the fixed-point product rounds exactly as the real one for every amplitude and offset, and the
# only ties (offset 4, odd amplitude, factor 0.5) round upwards.
FACTOR_BITS = 18
FACTORS = tuple(
    int(np.floor(SCALE * np.sin(step * np.pi / 32) / np.sin(np.pi / 4) * 2**FACTOR_BITS + 0.5))
    for step in range(9)
)


def _code(value, name, top):
    value = operator.index(value)
    if not 0 <= value <= top:
        raise ValueError(f"{name} {value} is outside 0..{top}")
    return value


def _scaled(amp, step):
    return (amp * FACTORS[step] + (1 << (FACTOR_BITS - 1))) >> FACTOR_BITS


def counts(amp, phase):
    """Unit counts and phase lines for one amplitude and phase code.

    Line La leads line 0 by 45 degrees times the sector and Lb by one sector more. Both counts
    are rounded to nearest, ties upwards. When a + b exceeds 255, b is cut to 255 - a. Only amp
    255 at offset 4 reaches that (128 + 128 becomes 128 + 127), and the cut keeps the sixteens
    within the 15 unary cells.
    """
    amp = _code(amp, "amp", 255)
    phase = _code(phase, "phase", 63)
    sector, offset = phase >> 3, phase & 7

    a = _scaled(amp, 8 - offset)
    b = _scaled(amp, offset)
    if a + b > MAX_COUNT:
        b = MAX_COUNT - a

    return a, b, (8 - sector) % 8, (7 - sector) % 8


def selections(full, amp, phase):
    """Line selects (23 x 8) and off flags (23) of the array for one code."""
    full = _code(full, "full", 1)
    a, b, line_a, line_b = counts(amp, phase)
    if full:
        sel = np.zeros((CELLS, LINES), dtype=np.uint8)
        sel[:, line_a] = 1
        return sel, np.zeros(CELLS, dtype=np.uint8)
    return placement(a, b, line_a, line_b)


def placement(a, b, line_a, line_b):
    """Line selects and off flags that put a units on line_a and b units on line_b."""
    if not (0 <= a and 0 <= b and a + b <= MAX_COUNT):
        raise ValueError(f"counts {a} and {b} do not fit the array")
    sel = np.zeros((CELLS, LINES), dtype=np.uint8)
    off = np.ones(CELLS, dtype=np.uint8)

    def place(cell, line):
        sel[cell, line] = 1
        off[cell] = 0

    # unary cells, a first
    sixteens_a, sixteens_b = a >> 4, b >> 4
    for cell in range(sixteens_a):
        place(cell, line_a)
    for cell in range(sixteens_a, sixteens_a + sixteens_b):
        place(cell, line_b)

    # binary groups
    for bit in range(4):
        if (a >> bit) & 1:
            place(GROUP_A[bit], line_a)
        if (b >> bit) & 1:
            place(GROUP_B[bit], line_b)

    return sel, off


def units_vector(sel, off):
    """Sum of the unit phasors of every cell that is on, in units.

    Leading axes are taken as a batch of codes, and an array of sums is returned for them.
    """
    sel = np.asarray(sel)
    off = np.asarray(off)
    if sel.shape[-2:] != (CELLS, LINES) or off.shape != sel.shape[:-1]:
        raise ValueError(f"expected sel (..., {CELLS}, {LINES}) and off (..., {CELLS}), got {sel.shape} and {off.shape}")
    active = (off == 0)[..., None] & (sel != 0)
    total = np.einsum("...cl,c,l->...", active, UNITS, LINE_PHASORS)
    return complex(total) if total.ndim == 0 else total


def commanded_vector(full, amp, phase):
    """The vector the code asks for, in units."""
    full = _code(full, "full", 1)
    amp = _code(amp, "amp", 255)
    phase = _code(phase, "phase", 63)
    if full:
        line_a = (8 - (phase >> 3)) % 8
        return complex(FULL_UNITS * LINE_PHASORS[line_a])
    return complex(amp * SCALE * np.exp(1j * np.deg2rad(phase * STEP_DEGREES)))
