import numpy as np
import pytest

from octant import mapping
from octant.mapping import ZERO_TABLE, commanded_vector, counts, selections, units_vector

# Each count is within half a unit of its real value, so the sum is within one unit. This holds
# for the uncorrected counts (the zero table), because the AM-PM table turns them off the ideal
# sum on purpose.
TOLERANCE = 1.0


def every_code():
    for full in (0, 1):
        for amp in range(256):
            for phase in range(64):
                yield full, amp, phase


def decode(table):
    codes = list(every_code())
    pairs = [selections(*code, table=table) for code in codes]
    sel = np.stack([pair[0] for pair in pairs])
    off = np.stack([pair[1] for pair in pairs])
    commanded = np.array([commanded_vector(*code) for code in codes])
    return sel, off, commanded


@pytest.fixture(scope="module")
def decoded():
    return decode(ZERO_TABLE)


@pytest.fixture(scope="module")
def decoded_in_use():
    return decode(mapping.TABLE)


def worst_error(decoded, fault=lambda sel, off: (sel, off), gain=1):
    sel, off, commanded = decoded
    return np.max(np.abs(gain * units_vector(*fault(sel, off)) - commanded))


# KNOWN CODES

def test_sector_start_at_full_amplitude():
    assert counts(255, 8) == (236, 0, 7, 6)
    sel, off = selections(0, 255, 8)
    on = [cell for cell in range(23) if not off[cell]]
    assert on == list(range(14)) + [17, 18]
    assert sel[:, 7].sum() == len(on)
    assert sel.sum() == len(on)


def test_equal_counts_go_to_binary_groups():
    assert counts(30, 4, ZERO_TABLE) == (15, 15, 0, 7)
    sel, off = selections(0, 30, 4, ZERO_TABLE)
    assert off[:15].all()
    assert not off[15:].any()
    assert sel[15:19, 0].all() and sel[19:23, 7].all()
    assert sel.sum() == 8


def test_middle_of_sector_two():
    assert counts(30, 20, ZERO_TABLE) == (15, 15, 6, 5)
    sel, off = selections(0, 30, 20, ZERO_TABLE)
    assert sel[15:19, 6].all() and sel[19:23, 5].all()
    assert units_vector(sel, off) == pytest.approx(commanded_vector(0, 30, 20), abs=TOLERANCE)


def test_unary_cells_take_a_then_b():
    a, b, line_a, line_b = counts(160, 34)
    assert (line_a, line_b) == (4, 3)
    sel, off = selections(0, 160, 34)
    for cell in range(a // 16):
        assert sel[cell, line_a] == 1
    for cell in range(a // 16, a // 16 + b // 16):
        assert sel[cell, line_b] == 1
    assert off[a // 16 + b // 16:15].all()


def test_zero_amplitude_is_all_off():
    sel, off = selections(0, 0, 37)
    assert sel.sum() == 0 and off.all()
    assert units_vector(sel, off) == 0


def test_full_code_ignores_amplitude():
    for amp in (0, 77, 255):
        sel, off = selections(1, amp, 42)
        assert not off.any()
        assert sel[:, 3].all() and sel.sum() == 23
    assert units_vector(*selections(1, 0, 42)) == pytest.approx(270 * np.exp(-3j * np.pi / 4))


# SUM REDUCTION

def test_only_mid_sector_full_amplitude_is_reduced():
    scale = np.cos(np.pi / 8) / np.sin(np.pi / 4)
    reduced = []
    for amp in range(256):
        for phase in range(64):
            a, b, _, _ = counts(amp, phase, ZERO_TABLE)
            assert a + b <= 255
            assert (a >> 4) + (b >> 4) <= 15
            lag = np.floor(amp * scale * np.sin(np.deg2rad((phase & 7) * 5.625)) + 0.5 + 1e-9)
            if b != lag:
                reduced.append((amp, phase, a, b))
    assert reduced == [(255, 8 * sector + 4, 128, 127) for sector in range(8)]


def test_fixed_point_rounds_as_real_product():
    scale = np.cos(np.pi / 8) / np.sin(np.pi / 4)
    for amp in range(256):
        for offset in range(8):
            a, b, _, _ = counts(amp, offset, ZERO_TABLE)
            real_a = amp * scale * np.sin(np.deg2rad(45 - offset * 5.625))
            real_b = amp * scale * np.sin(np.deg2rad(offset * 5.625))
            # The margin settles the exact ties of offset 4 upwards. Every other product is at
            # least 1e-4 away from a tie.
            assert a == np.floor(real_a + 0.5 + 1e-9)
            if (amp, offset) != (255, 4):
                assert b == np.floor(real_b + 0.5 + 1e-9)


# EVERY CODE

def test_every_code_gives_commanded_vector(decoded):
    assert worst_error(decoded) <= TOLERANCE


def test_every_cell_one_hot_or_off(decoded, decoded_in_use):
    for sel, off, _ in (decoded, decoded_in_use):
        assert ((sel.sum(axis=-1) == 1) == (off == 0)).all()
        assert not sel[off == 1].any()


def test_cells_carry_the_counts(decoded_in_use):
    sel, off, _ = decoded_in_use
    codes = list(every_code())
    for index in range(0, len(codes), 7):
        full, amp, phase = codes[index]
        if full:
            continue
        a, b, line_a, line_b = counts(amp, phase)
        expected = a * mapping.LINE_PHASORS[line_a] + b * mapping.LINE_PHASORS[line_b]
        assert units_vector(sel[index], off[index]) == pytest.approx(expected, abs=1e-9)


# FAULTS THE CHECK MUST CATCH

def test_conjugated_lines_are_caught(decoded):
    assert worst_error(decoded, lambda sel, off: (sel[..., (-np.arange(8)) % 8], off)) > 10 * TOLERANCE


def test_reversed_lines_are_caught(decoded):
    assert worst_error(decoded, lambda sel, off: (sel[..., ::-1], off)) > 10 * TOLERANCE


def test_doubled_amplitude_is_caught(decoded):
    assert worst_error(decoded, gain=2) > 10 * TOLERANCE


def test_lost_group_is_caught(decoded):
    def drop_group_b(sel, off):
        off = off.copy()
        off[..., 19:23] = 1
        return sel, off

    assert worst_error(decoded, drop_group_b) > TOLERANCE


# BAD INPUT

@pytest.mark.parametrize("amp, phase", [(-1, 0), (256, 0), (0, -1), (0, 64)])
def test_out_of_range_code_raises(amp, phase):
    with pytest.raises(ValueError):
        counts(amp, phase)
    with pytest.raises(ValueError):
        selections(0, amp, phase)
    with pytest.raises(ValueError):
        commanded_vector(0, amp, phase)


def test_bad_full_flag_raises():
    with pytest.raises(ValueError):
        selections(2, 10, 10)


def test_fractional_code_raises():
    with pytest.raises(TypeError):
        counts(10.5, 3)
