import math
from functools import partial

import numpy as np
import pytest

from octant import post
import post_checks
from post_checks import assert_fails, write_wave

OMEGA = 2 * math.pi * post.FC
START = 15e-9
PERIODS = 8
ARGS = ("core_full", "--start", START, "--periods", PERIODS)
LEVELS = {"amplitude": 1.2, "ppa": 0.025, "pdd": 0.004}  # V, W, W


uneven_time = partial(post_checks.uneven_time, seed=5)


def core_wave(folder, ring_up=None, drop=(), **levels):
    """Carrier at the load, with a harmonic and supply ripple that the windows must reject."""
    levels = {**LEVELS, **levels}
    amplitude, ppa, pdd = levels["amplitude"], levels["ppa"], levels["pdd"]
    t = uneven_time(34e-9)
    envelope = amplitude if ring_up is None else amplitude * (1 - np.exp(-t / ring_up))
    columns = {
        "time": t,
        "vout": envelope * np.cos(OMEGA * t + 0.7) + 0.05 * np.cos(3 * OMEGA * t),
        "ppa": ppa * (1 + 0.6 * np.cos(2 * OMEGA * t)),
        "pdd": pdd * (1 + 0.8 * np.sin(OMEGA * t)),
    }
    for name in drop:
        del columns[name]
    write_wave(folder / "wave.txt", columns)


# KNOWN ANSWERS

def test_core_full(tmp_path, post_run):
    core_wave(tmp_path)
    code, figures, _ = post_run(*ARGS)
    assert code == 0
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(14.4), abs=0.01)
    assert figures["de_pct"] == pytest.approx(57.6, rel=1e-3)
    assert figures["overall_pct"] == pytest.approx(100 * 14.4 / 29.0, rel=1e-3)
    assert figures["vdd_d_mw"] == pytest.approx(4.0, rel=1e-3)
    assert figures["pa_mw"] == pytest.approx(25.0, rel=1e-3)
    assert abs(figures["drift_db"]) < 0.01


@pytest.mark.parametrize("scaled, figure, factor", [
    ("amplitude", "pout_dbm", None),
    ("ppa", "de_pct", 0.5),
    ("pdd", "vdd_d_mw", 2.0),
])
def test_core_full_follows_a_factor_of_two(tmp_path, post_run, scaled, figure, factor):
    core_wave(tmp_path)
    _, reference, _ = post_run(*ARGS)
    core_wave(tmp_path, **{scaled: 2 * LEVELS[scaled]})
    code, figures, _ = post_run(*ARGS)
    assert code == 0
    if factor is None:
        assert figures[figure] - reference[figure] == pytest.approx(20 * math.log10(2), abs=0.01)
    else:
        assert figures[figure] / reference[figure] == pytest.approx(factor, rel=1e-3)


def test_core_full_reports_a_low_carrier(tmp_path, post_run):
    core_wave(tmp_path, amplitude=0.5)
    code, figures, _ = post_run(*ARGS)
    assert code == 0
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.01)


def test_core_full_passes_a_settled_ring_up(tmp_path, post_run):
    core_wave(tmp_path, ring_up=1.4e-9)
    code, figures, _ = post_run(*ARGS)
    assert code == 0
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(14.4), abs=0.01)


# FAILURES

def test_core_full_fails_while_settling(tmp_path, post_run):
    core_wave(tmp_path, ring_up=8e-9)
    assert_fails(post_run(*ARGS), "still settling")


def test_core_full_fails_without_carrier(tmp_path, post_run):
    core_wave(tmp_path, amplitude=1e-3)
    assert_fails(post_run(*ARGS), "no carrier")


def test_core_full_fails_without_vdd_d_power(tmp_path, post_run):
    core_wave(tmp_path, pdd=0.0)
    assert_fails(post_run(*ARGS), "VDD_D power")


def test_core_full_fails_without_supply_power(tmp_path, post_run):
    core_wave(tmp_path, ppa=-0.01)
    assert_fails(post_run(*ARGS), "not positive")


@pytest.mark.parametrize("column", ["vout", "ppa", "pdd"])
def test_core_full_fails_on_missing_column(tmp_path, post_run, column):
    core_wave(tmp_path, drop=[column])
    assert_fails(post_run(*ARGS), f"missing column.*{column}")


def test_core_full_fails_without_wave_file(post_run):
    assert_fails(post_run(*ARGS), "no such wave file")


def test_core_full_fails_on_garbled_row(tmp_path, post_run):
    core_wave(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e-", "x-", 1)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    assert_fails(post_run(*ARGS), "unreadable row")


def test_core_full_fails_on_nan(tmp_path, post_run):
    core_wave(tmp_path)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    fields = lines[300].split()
    fields[1] = "nan"
    lines[300] = " ".join(fields)
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    assert_fails(post_run(*ARGS), "not a finite number")


def test_core_full_fails_on_short_record(tmp_path, post_run):
    core_wave(tmp_path)
    assert_fails(post_run("core_full", "--start", START, "--periods", 10), "outside the record")


def test_core_full_needs_an_even_window(tmp_path, post_run):
    core_wave(tmp_path)
    assert_fails(post_run("core_full", "--start", START, "--periods", 7), "must be even")
