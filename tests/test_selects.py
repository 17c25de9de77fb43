import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

def levels_at(text, node, time):
    """Level (0 or 1, in units of vdd) of a select source at a time."""
    line = next(line for line in text.splitlines() if line.startswith(f"Vs_{node} "))
    if "pwl(" not in line:
        return 1 if line.endswith("{vdd}") else 0
    points = re.findall(r"(\S+) \{(\d)\*vdd\}", line.split("pwl(", 1)[1])
    level = None
    for at, value in points:
        if float(at) <= time:
            level = int(value)
    return level


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("selects")
    texts = {}
    for schedule in ("full", "phase", "backoff", "ampm", "all"):
        path = folder / f"{schedule}.inc"
        subprocess.run([sys.executable, str(ROOT / "tools" / "make_selects.py"), schedule, str(path)], check=True)
        texts[schedule] = path.read_text()
    return texts


def test_full_code_puts_every_cell_on_line_zero(written):
    text = written["full"]
    for cell in range(23):
        assert levels_at(text, f"sel{cell}_0", 0) == 1
        assert levels_at(text, f"seln{cell}_0", 0) == 0
        assert levels_at(text, f"sel{cell}_1", 0) == 0
        assert levels_at(text, f"off{cell}", 0) == 0


def test_phase_schedule_steps_through_the_lines(written):
    text = written["phase"]
    for line in range(8):
        time = 26e-9 + line * 14.6e-9 + 1e-9
        on = [other for other in range(8) if levels_at(text, f"sel7_{other}", time)]
        assert on == [line]


def test_backoff_splits_the_array_between_two_lines(written):
    text = written["backoff"]
    before = sum(levels_at(text, f"sel{cell}_0", 20e-9) for cell in range(23))
    after = {line: sum(levels_at(text, f"sel{cell}_{line}", 40e-9) for cell in range(23)) for line in range(8)}
    assert before > 0
    assert after[0] > 0 and after[7] > 0
    assert sum(after.values()) == after[0] + after[7]


def test_sleep_selects_every_gate(written):
    text = written["all"]
    assert all(levels_at(text, f"sel{cell}_{line}", 0) == 1 for cell in range(23) for line in range(8))
    assert all(levels_at(text, f"seln{cell}_{line}", 0) == 0 for cell in range(23) for line in range(8))


def test_every_source_is_behind_two_kilohm(written):
    for text in written.values():
        resistors = [line for line in text.splitlines() if line.startswith("Rs_")]
        assert len(resistors) == 23 * 8 * 2 + 23
        assert all(line.endswith(" 2k") for line in resistors)


def test_unknown_schedule_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "make_selects.py"), "spiral", str(tmp_path / "x.inc")],
                            capture_output=True)
    assert result.returncode != 0


def test_line_bench_counts_in_each_window(written):
    from octant.mapping import AMPM_STEPS, UNITS
    text = written["ampm"]
    for index, (count, paired) in enumerate(AMPM_STEPS):
        window = 26e-9 + index * 14.6e-9
        on = {line: sum(int(UNITS[cell]) for cell in range(23)
                        if levels_at(text, f"sel{cell}_{line}", window) == 1
                        and levels_at(text, f"off{cell}", window) == 0)
              for line in range(8)}
        assert on[0] == count
        assert on[7] == (count if paired else 0)
        assert sum(on.values()) == on[0] + on[7]
