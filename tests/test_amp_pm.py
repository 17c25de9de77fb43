import math

import numpy as np
import pytest

from octant import post
from octant.mapping import AMPM_STEPS, SCALE
from post_checks import assert_fails, uneven_time, write_wave

FC = post.FC
START, STEP, PERIODS = 26e-9, 14.6e-9, 2
STOP = 177e-9
FULL = 1.0                  # V at the load for 236 units
OWN = {1: -14.0, 4: -11.0, 15: -8.0, 30: -5.5, 92: -2.0, 236: 0.0}   # degrees, a line's own part
OFF = 0.008                 # degrees a unit left off


def expected_angle(count, paired):
    return OWN[count] + OFF * (236 - (2 if paired else 1) * count) + (22.5 if paired else 0.0)


def line_wave(tmp_path, own=OWN, off=OFF, level=None, pair_side=1, drop=False):
    t = uneven_time(STOP, step=10e-12)
    vout = np.zeros_like(t)
    for index, (count, paired) in enumerate(AMPM_STEPS):
        begin = START + index * STEP - 9.8e-9
        end = START + index * STEP + PERIODS / FC + 1e-10
        amplitude = FULL * count / 236 * (2 * SCALE if paired else 1)
        if level and level[0] == (count, paired):
            amplitude *= level[1]
        angle = own[count] + off * (236 - (2 if paired else 1) * count) + (pair_side * 22.5 if paired else 0.0)
        inside = (t >= begin) & (t < end)
        vout[inside] = amplitude * np.cos(2 * np.pi * FC * t[inside] + np.radians(angle))
    columns = {"time": t} if drop else {"time": t, "vout": vout}
    write_wave(tmp_path / "wave.txt", columns)


@pytest.fixture
def run(post_run):
    return lambda: post_run("amp_pm", "--start", START, "--step", STEP, "--periods", PERIODS)


def test_known_curve(tmp_path, run):
    line_wave(tmp_path)
    code, figures, err = run()
    assert code == 0, err
    for count in (1, 4, 15, 30, 92):
        assert figures[f"alone_deg_{count}"] == pytest.approx(expected_angle(count, False), abs=0.01)
        assert figures[f"pair_deg_{count}"] == pytest.approx(expected_angle(count, True) - 22.5, abs=0.01)
        assert figures[f"own_deg_{count}"] == pytest.approx(OWN[count], abs=0.02)
        assert figures[f"alone_level_db_{count}"] == pytest.approx(0.0, abs=0.01)
    assert figures["off_deg_per_unit"] == pytest.approx(OFF, abs=1e-4)
    assert figures["raw_deg"] == pytest.approx(abs(expected_angle(15, False)), abs=0.01)


# The raw figure is the worst count from 15 to 236, whichever it is.
@pytest.mark.parametrize("worst", [15, 92])
def test_raw_takes_the_worst_count(tmp_path, run, worst):
    own = {count: 0.0 for count in OWN}
    own[worst] = -4.0
    own[30] = 2.0
    line_wave(tmp_path, own=own, off=0.0)
    code, figures, err = run()
    assert code == 0, err
    assert figures["raw_deg"] == pytest.approx(4.0, abs=0.01)


def test_off_part_of_either_sign(tmp_path, run):
    line_wave(tmp_path, off=-0.012)
    code, figures, err = run()
    assert code == 0, err
    assert figures["off_deg_per_unit"] == pytest.approx(-0.012, abs=1e-4)
    assert figures["own_deg_30"] == pytest.approx(OWN[30], abs=0.02)


# FAILURES

def test_doubled_count_fails(tmp_path, run):
    line_wave(tmp_path, level=((30, False), 2.2))
    assert_fails(run(), "30 units alone: output 2.2 times")


def test_dead_group_fails(tmp_path, run):
    line_wave(tmp_path, level=((4, True), 0.0))
    assert_fails(run(), r"4 units beside line 7: output 0(\.0\d*)? times")


def test_pair_on_the_wrong_line_fails(tmp_path, run):
    line_wave(tmp_path, pair_side=-1)
    assert_fails(run(), "line 7 is not 45 degrees ahead")


def test_missing_output_fails(tmp_path, run):
    line_wave(tmp_path, drop=True)
    assert_fails(run(), "missing column.*vout")


def test_short_record_fails(tmp_path, run):
    line_wave(tmp_path)
    wave = np.loadtxt(tmp_path / "wave.txt", skiprows=1)
    keep = wave[:, 0] < 150e-9
    write_wave(tmp_path / "wave.txt", {"time": wave[keep, 0], "vout": wave[keep, 1]})
    code, figures, err = run()
    assert code != 0 and figures == {}


# RECORD OF THE CORNERS

def record(tmp_path, corners):
    import subprocess
    import sys
    from pathlib import Path
    for corner, text in corners.items():
        folder = tmp_path / "runs" / "spec" / "amp_pm" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    output = tmp_path / "amp_pm.csv"
    script = Path(__file__).resolve().parent.parent / "tools" / "amp_pm_record.py"
    done = subprocess.run([sys.executable, str(script), str(tmp_path / "runs"), str(output)], capture_output=True)
    return done.returncode, output.read_text().splitlines()


def test_record_of_every_corner(tmp_path):
    corners = {corner: f"raw_deg = {index}.5\nown_deg_15 = -{index}\n"
               for index, corner in enumerate(("tt", "ss_cold", "ss_hot", "ff_hot", "ff_split"))}
    code, lines = record(tmp_path, corners)
    assert code == 0
    assert lines[1] == "corner,figure,value"
    assert "ss_hot,raw_deg,2.5" in lines
    assert "ff_split,own_deg_15,-4" in lines


def test_record_keeps_a_failed_corner_and_fails(tmp_path):
    corners = {corner: "raw_deg = 1\n" for corner in ("tt", "ss_hot", "ff_hot", "ff_split")}
    corners["ss_cold"] = "amp_pm failed: 30 units alone: output 2.2 times what the count gives\n"
    code, lines = record(tmp_path, corners)
    assert code == 1
    assert any(line.startswith("ss_cold,failed,amp_pm failed") for line in lines)
    assert "tt,raw_deg,1" in lines
