import math
import sys
from pathlib import Path

import numpy as np
import pytest

from octant import amp_pm_table, mapping
from octant.mapping import ZERO_TABLE, AmpPmTable, counts, modelled_vector

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import amp_pm_table as generator  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "amp_pm_synthetic.csv"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_split"]

# Two counts rounded to the nearest unit leave up to one unit, and one pass reads the table at
# the first counts, which leaves up to 0.4 unit more at full amplitude with the known table.
TOLERANCE = 1.75


def every_code():
    for amp in range(256):
        for phase in range(64):
            yield amp, phase


def linear_table(degrees_per_unit, off_degrees_per_unit):
    """Own phase falling linearly below 236 units."""
    phases = tuple(generator.nearest(-degrees_per_unit * (236 - count) / mapping.ANGLE_DEGREES)
                   for count in range(256))
    off_rate = generator.nearest(off_degrees_per_unit / mapping.ANGLE_DEGREES * 2**generator.OFF_RATE_BITS)
    return AmpPmTable(phases, off_rate)


# 4.7 degrees at no units, the size that the architecture expects after the stronger make edges
KNOWN = linear_table(0.02, 0.006)


def target(amp, phase):
    return amp * mapping.SCALE * np.exp(1j * np.deg2rad((phase & 7) * mapping.STEP_DEGREES))


def worst_model_error(used, truth):
    """Worst distance in units of the modelled sum from the target, counts from one table, phases from another."""
    worst = 0.0
    for amp, phase in every_code():
        a, b, _, _ = counts(amp, phase, used)
        turn = mapping.rotation(truth, a, b)
        angles = np.array([truth.own_phases[a], mapping.EIGHTH_TURN + truth.own_phases[b]]) + turn
        modelled = np.sum(np.array([a, b]) * np.exp(1j * np.deg2rad(angles * mapping.ANGLE_DEGREES)))
        worst = max(worst, abs(modelled - target(amp, phase)))
    return worst


# ZERO TABLE

def test_zero_table_gives_uncorrected_counts():
    scale = math.cos(math.pi / 8) / math.sin(math.pi / 4)
    for amp, phase in every_code():
        offset = phase & 7
        # The margin settles the exact ties of offset 4 upwards.
        a = math.floor(amp * scale * math.sin(math.radians(45 - offset * 5.625)) + 0.5 + 1e-9)
        b = math.floor(amp * scale * math.sin(math.radians(offset * 5.625)) + 0.5 + 1e-9)
        b = min(b, 255 - a)
        assert counts(amp, phase, ZERO_TABLE)[:2] == (a, b), (amp, phase)
        assert counts(amp, phase, ZERO_TABLE) == counts(amp, phase, passes=0)


def test_factors_at_phase_steps_are_the_uncorrected_factors():
    scale = math.cos(math.pi / 8) / math.sin(math.pi / 4) * 2**18
    for step in range(9):
        assert amp_pm_table.FACTORS[64 * step] == math.floor(scale * math.sin(step * math.pi / 32) + 0.5)
    assert amp_pm_table.RATIOS[mapping.EIGHTH_TURN - amp_pm_table.RATIO_FIRST] == 2**amp_pm_table.RATIO_BITS


# KNOWN TABLE

def test_known_table_puts_modelled_sum_on_target():
    assert worst_model_error(KNOWN, KNOWN) <= TOLERANCE


def test_uncorrected_counts_miss_under_known_table():
    assert worst_model_error(ZERO_TABLE, KNOWN) > 5 * TOLERANCE


def test_doubled_table_is_caught():
    doubled = AmpPmTable(tuple(2 * phase for phase in KNOWN.own_phases), 2 * KNOWN.off_rate)
    assert worst_model_error(doubled, KNOWN) > 2 * TOLERANCE


def test_swapped_sign_is_caught():
    swapped = AmpPmTable(tuple(-phase for phase in KNOWN.own_phases), -KNOWN.off_rate)
    assert worst_model_error(swapped, KNOWN) > 5 * TOLERANCE


def test_swapped_off_rotation_is_caught():
    swapped = AmpPmTable(KNOWN.own_phases, -KNOWN.off_rate)
    assert worst_model_error(swapped, KNOWN) > TOLERANCE


def test_second_pass_gains_little():
    for amp, phase in [(242, 2), (220, 7), (30, 4), (90, 45)]:
        one = abs(modelled_vector(amp, phase, KNOWN, passes=1) - target(amp, phase))
        two = abs(modelled_vector(amp, phase, KNOWN, passes=2) - target(amp, phase))
        assert one - two < 0.7


@pytest.mark.parametrize("table", ["known", "synthetic", "limits", "in use"])
def test_counts_stay_in_sector_and_cells(table):
    used = {
        "known": KNOWN,
        "synthetic": AmpPmTable(*generator.generate(SYNTHETIC, CORNERS)[1:]),
        "limits": AmpPmTable(tuple(191 if count % 2 else -192 for count in range(256)), -512),
        "in use": mapping.TABLE,
    }[table]
    for amp, phase in every_code():
        a, b, _, _ = counts(amp, phase, used)
        assert 0 <= a and 0 <= b and a + b <= 255
        assert (a >> 4) + (b >> 4) <= 15


def test_reference_line_is_left_alone():
    synthetic = AmpPmTable(*generator.generate(SYNTHETIC, CORNERS)[1:])
    for used in (KNOWN, synthetic, mapping.TABLE):
        assert counts(255, 0, used) == (236, 0, 0, 7)


# GENERATOR

def test_table_takes_midpoints_between_corners():
    values, phases, off_rate = generator.generate(SYNTHETIC, CORNERS)
    for units in generator.BENCH_UNITS:
        spread = [values[corner][f"own_deg_{units}"] for corner in CORNERS]
        middle = (max(spread) + min(spread)) / 2
        assert abs(phases[units] * mapping.ANGLE_DEGREES - middle) <= mapping.ANGLE_DEGREES / 2
    assert phases[236] == 0 and phases[0] == phases[1]
    # halfway between the bench counts 30 and 92
    halfway = (phases[30] + phases[92]) / 2
    assert abs(phases[61] - halfway) <= 1
    rates = [values[corner]["off_deg_per_unit"] for corner in CORNERS]
    rate = off_rate * mapping.ANGLE_DEGREES / 2**generator.OFF_RATE_BITS
    assert rate == pytest.approx((max(rates) + min(rates)) / 2, abs=1e-4)


def synthetic_rows():
    return SYNTHETIC.read_text().splitlines()


def run_generator(tmp_path, lines, *extra):
    record = tmp_path / "amp_pm.csv"
    record.write_text("\n".join(lines) + "\n")
    svh, module = tmp_path / "table.svh", tmp_path / "table.py"
    code = generator.main(["--record", str(record), "--svh", str(svh), "--module", str(module), *extra])
    return code, svh, module


@pytest.mark.parametrize("fault", ["missing row", "garbled value", "extra field", "unknown corner",
                                   "unknown figure", "twice", "no header", "beyond the table"])
def test_bad_record_fails(tmp_path, fault):
    lines = synthetic_rows()
    row = next(index for index, line in enumerate(lines) if line.startswith("ss_hot,own_deg_15,"))
    if fault == "missing row":
        del lines[row]
    elif fault == "garbled value":
        lines[row] = "ss_hot,own_deg_15,-9.6.1"
    elif fault == "extra field":
        lines[row] += ",1"
    elif fault == "unknown corner":
        lines[row] = lines[row].replace("ss_hot", "ss_warm")
    elif fault == "unknown figure":
        lines[row] = lines[row].replace("own_deg_15", "own_deg_l5")
    elif fault == "twice":
        lines.append(lines[row])
    elif fault == "no header":
        lines.remove("corner,figure,value")
    else:
        lines[row] = "ss_hot,own_deg_15,-60"
    code, svh, module = run_generator(tmp_path, lines)
    assert code != 0
    assert not svh.exists() and not module.exists()


def test_missing_record_fails(tmp_path):
    code = generator.main(["--record", str(tmp_path / "none.csv"), "--svh", str(tmp_path / "t.svh"),
                           "--module", str(tmp_path / "t.py")])
    assert code != 0


def test_check_fails_on_stale_table(tmp_path):
    lines = synthetic_rows()
    code, svh, module = run_generator(tmp_path, lines)
    assert code == 0
    assert run_generator(tmp_path, lines, "--check")[0] == 0
    assert svh.read_text().startswith("// Generated by tools/amp_pm_table.py")
    assert module.read_text().startswith("# Generated by tools/amp_pm_table.py")

    row = next(index for index, line in enumerate(lines) if line.startswith("tt,own_deg_30,"))
    lines[row] = "tt,own_deg_30,-1.0"
    assert run_generator(tmp_path, lines, "--check")[0] != 0


def test_residuals_are_printed(tmp_path, capsys):
    code, _, _ = run_generator(tmp_path, synthetic_rows())
    out = capsys.readouterr().out
    assert code == 0
    for units in generator.BENCH_UNITS:
        assert f"| {units} |" in out
    assert "spread" in out and "off, deg/unit" in out


# Listed miss: at offset 7 a small b needs more turn than the 5.6 degrees left in the sector, so a
# reaches 0 and the sum stays up to 2.9 units off (signoff/pending, amp_pm_table_reach).
@pytest.mark.xfail(strict=True, reason="the table in use asks for more turn than offset 7 leaves in the sector")
def test_table_in_use_puts_modelled_sum_on_target():
    assert worst_model_error(mapping.TABLE, mapping.TABLE) <= TOLERANCE
