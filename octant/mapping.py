import operator
from typing import NamedTuple

import numpy as np

from octant import amp_pm_table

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

# AM-PM TABLE
# Angles are in steps of 1/64 of a phase step (4096 to a turn). The fixed-point factors and
# ratios are generated with the table and included by the RTL, so both round alike.
class AmpPmTable(NamedTuple):
    own_phases: tuple   # angle steps for each count 0..255, lead positive
    off_rate: int       # rotation per unit of a + b below the reference, 1/1024 angle step


TABLE = AmpPmTable(tuple(amp_pm_table.OWN_PHASES), amp_pm_table.OFF_RATE)
ZERO_TABLE = AmpPmTable((0,) * (MAX_COUNT + 1), 0)
PASSES = 1
ANGLE_STEPS = amp_pm_table.STEPS_PER_PHASE_STEP
EIGHTH_TURN = 8 * ANGLE_STEPS
ANGLE_DEGREES = STEP_DEGREES / ANGLE_STEPS
COUNT_BITS = amp_pm_table.FACTOR_BITS + amp_pm_table.RATIO_BITS


def _code(value, name, top):
    value = operator.index(value)
    if not 0 <= value <= top:
        raise ValueError(f"{name} {value} is outside 0..{top}")
    return value


def _count(amp, angle, spread):
    """amp cos(22.5) sin(angle) / sin(spread), rounded to nearest, ties upwards, within 0..255."""
    if angle < 0:
        return 0
    factor = amp_pm_table.FACTORS[angle]
    ratio = amp_pm_table.RATIOS[spread - amp_pm_table.RATIO_FIRST]
    return min(MAX_COUNT, (amp * factor * ratio + (1 << (COUNT_BITS - 1))) >> COUNT_BITS)


def _solve(amp, target, angle_a, angle_b):
    """Counts whose components at angle_a and angle_b sum to amp cos(22.5) at the target angle."""
    spread = angle_b - angle_a
    a = _count(amp, angle_b - target, spread)
    b = _count(amp, target - angle_a, spread)
    if a + b > MAX_COUNT:
        b = MAX_COUNT - a
    return a, b


def rotation(table, a, b):
    """Common turn of both lines from the off count, in angle steps, zero at the reference."""
    bits = amp_pm_table.OFF_RATE_BITS
    return (table.off_rate * (amp_pm_table.REFERENCE_UNITS - a - b) + (1 << (bits - 1))) >> bits


def counts(amp, phase, table=TABLE, passes=PASSES):
    """Unit counts and phase lines for one amplitude and phase code.

    Line La leads line 0 by 45 degrees times the sector and Lb by one sector more. The first
    counts take the lines at 0 and 45 degrees. Each pass then turns each line by the own phase
    of its count and both by the off-count rotation, and solves again. Counts are rounded to
    nearest, ties upwards, and a negative count is 0. When a + b exceeds 255, b is cut to
    255 - a, which keeps the sixteens within the 15 unary cells.
    """
    amp = _code(amp, "amp", 255)
    phase = _code(phase, "phase", 63)
    sector, offset = phase >> 3, phase & 7
    target = offset * ANGLE_STEPS

    a, b = _solve(amp, target, 0, EIGHTH_TURN)
    for _ in range(passes):
        turn = rotation(table, a, b)
        a, b = _solve(amp, target, table.own_phases[a] + turn, EIGHTH_TURN + table.own_phases[b] + turn)

    return a, b, (8 - sector) % 8, (7 - sector) % 8


def modelled_vector(amp, phase, table=TABLE, passes=PASSES):
    """Sum of both lines' components as the table models them, in units, in the sector's frame."""
    a, b, _, _ = counts(amp, phase, table, passes)
    turn = rotation(table, a, b)
    angles = np.array([table.own_phases[a] + turn, EIGHTH_TURN + table.own_phases[b] + turn])
    return complex(np.sum(np.array([a, b]) * np.exp(1j * np.deg2rad(angles * ANGLE_DEGREES))))


def selections(full, amp, phase, table=TABLE):
    """Line selects (23 x 8) and off flags (23) of the array for one code."""
    full = _code(full, "full", 1)
    a, b, line_a, line_b = counts(amp, phase, table)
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
