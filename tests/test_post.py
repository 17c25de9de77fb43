import math
import os
import subprocess
import sys
from functools import partial
from pathlib import Path

import numpy as np
import pytest

from octant import post
from octant.mapping import commanded_vector
import post_checks
from post_checks import assert_fails

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FC = post.FC
FR = post.FR
OMEGA = 2 * math.pi * FC
SETTLE_TOLERANCE_NS = 0.5  # see test_measure


uneven_time = partial(post_checks.uneven_time, seed=2)


def write_wave(folder, name, columns):
    post_checks.write_wave(folder / name, columns)


def carrier(t, phasor):
    return np.real(phasor * np.exp(1j * OMEGA * t))


@pytest.fixture
def run(post_run):
    return post_run



# OUTPUT STAGE

def full_wave(tmp_path, amplitude):
    t = uneven_time(60e-9)
    write_wave(tmp_path, "wave.txt", {
        "time": t,
        "vout": carrier(t, amplitude * np.exp(0.5j)) + 0.01 * np.cos(3 * OMEGA * t),
        "ppa": 0.04 + 0.02 * np.cos(2 * OMEGA * t),
        "pdd": 0.003 + 0.001 * np.sin(OMEGA * t),
    })


def test_pa_full(tmp_path, run):
    full_wave(tmp_path, 1.2)
    code, figures, _ = run("pa_full", "--start", 10e-9, "--periods", 20)
    assert code == 0
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(14.4), abs=0.01)
    assert figures["de_pct"] == pytest.approx(36.0, rel=1e-3)
    assert figures["overall_pct"] == pytest.approx(14.4 / 43.0 * 100, rel=1e-3)
    assert figures["vdd_d_mw"] == pytest.approx(3.0, rel=1e-3)
    assert figures["pa_mw"] == pytest.approx(40.0, rel=1e-3)


def test_pa_full_prints_a_low_carrier(tmp_path, run):
    full_wave(tmp_path, 0.5)
    code, figures, _ = run("pa_full", "--start", 10e-9, "--periods", 20)
    assert code == 0
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.01)


def test_pa_full_fails_without_carrier(tmp_path, run):
    full_wave(tmp_path, 1e-3)
    assert_fails(run("pa_full", "--start", 10e-9, "--periods", 20), "no carrier")


def test_pa_full_fails_on_short_record(tmp_path, run):
    full_wave(tmp_path, 1.2)
    assert_fails(run("pa_full", "--start", 10e-9, "--periods", 30), "outside the record")


def test_pa_full_fails_on_missing_column(tmp_path, run):
    t = uneven_time(60e-9)
    write_wave(tmp_path, "wave.txt", {"time": t, "vout": carrier(t, 1.2), "pdd": 0 * t})
    assert_fails(run("pa_full", "--start", 10e-9, "--periods", 20), "missing column.*ppa")


def test_missing_wave_file(run):
    assert_fails(run("pa_full", "--start", 10e-9, "--periods", 20), "no such wave file")


# PHASE ACCURACY

PHASE_START = 5e-9
PHASE_STEP = 30 / FC


def phase_wave(tmp_path, lags, amplitudes=None):
    amplitudes = np.full(8, 1.3) if amplitudes is None else amplitudes
    t = uneven_time(PHASE_START + 8 * PHASE_STEP)
    line = np.clip(np.floor((t - PHASE_START) / PHASE_STEP).astype(int), 0, 7)
    phasor = amplitudes[line] * np.exp(1j * (0.2 - np.radians(np.asarray(lags)[line])))
    write_wave(tmp_path, "wave.txt", {"time": t, "vout": carrier(t, phasor)})


def run_phase(run):
    return run("pa_phase", "--start", PHASE_START, "--step", PHASE_STEP, "--periods", 10)


@pytest.mark.parametrize("line_a, line_b", [(3, 6), (6, 3)])
def test_pa_phase(tmp_path, run, line_a, line_b):
    lags = 45.0 * np.arange(8)
    lags[line_a] += 1.5
    lags[line_b] -= 2.5
    phase_wave(tmp_path, lags)
    code, figures, _ = run_phase(run)
    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(2.5, abs=0.02)
    for line in range(8):
        assert figures[f"phase_{line}_deg"] == pytest.approx(lags[line], abs=0.02)


def test_pa_phase_swapped_lines_show(tmp_path, run):
    lags = 45.0 * np.array([0, 1, 3, 2, 4, 5, 6, 7])
    phase_wave(tmp_path, lags)
    code, figures, _ = run_phase(run)
    assert code == 0
    assert figures["phase_error_deg"] == pytest.approx(45, abs=0.02)


def test_pa_phase_fails_on_dead_output(tmp_path, run):
    amplitudes = np.full(8, 1.3)
    amplitudes[5] = 0.3
    phase_wave(tmp_path, 45.0 * np.arange(8), amplitudes)
    assert_fails(run_phase(run), "dead output on line 5")


# RIPPLE

def ripple_wave(tmp_path, lower, upper, ripple, amplitude=1.4):
    t = uneven_time(105e-9)
    ripple_phase = 2 * math.pi * FR * t
    write_wave(tmp_path, "wave.txt", {
        "time": t,
        "vout": amplitude * (np.cos(OMEGA * t + 0.3) + lower * np.cos(OMEGA * t - ripple_phase + 1.1)
                             + upper * np.cos(OMEGA * t + ripple_phase - 0.4)),
        "vdd": 1.8 + ripple * np.cos(ripple_phase + 0.3),
    })


@pytest.mark.parametrize("lower, upper", [(0.01, 0.02), (0.02, 0.01)])
def test_pa_ripple(tmp_path, run, lower, upper):
    ripple_wave(tmp_path, lower, upper, 20e-3)
    code, figures, _ = run("pa_ripple", "--start", 8e-9, "--ripple-periods", 2)
    assert code == 0
    assert figures["sideband_dbc"] == pytest.approx(20 * math.log10(0.02), abs=0.05)
    assert figures["carrier_dbm"] == pytest.approx(10 * math.log10(19.6), abs=0.01)
    assert figures["ripple_mv"] == pytest.approx(20.0, abs=0.01)


def test_pa_ripple_accepts_ripple_within_tolerance(tmp_path, run):
    ripple_wave(tmp_path, 0.01, 0.01, 20.8e-3)
    code, figures, _ = run("pa_ripple", "--start", 8e-9)
    assert code == 0
    assert figures["ripple_mv"] == pytest.approx(20.8, abs=0.01)


@pytest.mark.parametrize("ripple", [0.0, 10e-3, 22e-3])
def test_pa_ripple_fails_without_the_right_ripple(tmp_path, run, ripple):
    ripple_wave(tmp_path, 0.01, 0.01, ripple)
    assert_fails(run("pa_ripple", "--start", 8e-9), "ripple on vdd")


def test_pa_ripple_fails_on_weak_carrier(tmp_path, run):
    ripple_wave(tmp_path, 0.01, 0.01, 20e-3, amplitude=0.5)
    assert_fails(run("pa_ripple", "--start", 8e-9), "carrier is .* below 9 dBm")


# WAKE

WAKE_STOP = 100e-9
WAKE_EN = [20e-9 + 0.29e-9 * run for run in range(4)]
ONE_DB = math.log(1 / (1 - 10 ** (-1 / 20)))


def wake_wave(tmp_path, run, t_en, delay, tau, shifts=(0, 0, 0, 0), line_swing=1.8, always_on=False,
              tail=0.0, tail_tau=60e-9):
    t = uneven_time(WAKE_STOP, seed=10 + run)
    on = t > t_en + delay
    awake = np.where(on, t - t_en - delay, 0)
    amplitude = 1.3 * (1 - (1 - tail) * np.exp(-awake / tau) - tail * np.exp(-awake / tail_tau))
    if always_on:
        amplitude = np.full(len(t), 1.3)
    columns = {"time": t, "vout": carrier(t, amplitude * np.exp(0.8j))}
    for line in range(4):
        square = np.tanh(6 * np.cos(OMEGA * t - np.radians(45 * line + shifts[line])))
        columns[f"ph{line}"] = np.where(t > t_en, line_swing / 2 * (1 + square), 0.0)
    write_wave(tmp_path, f"wake{run}.txt", columns)


def run_wake(run, en=WAKE_EN):
    return run("pa_wake", "--en", ",".join(f"{time:.6e}" for time in en), "--stop", WAKE_STOP)


@pytest.mark.parametrize("taus", [(4e-9, 7e-9, 5e-9, 4.5e-9), (4e-9, 5e-9, 4.5e-9, 7e-9)])
def test_pa_wake(tmp_path, run, taus):
    delays = (3e-9, 2e-9, 4e-9, 2.5e-9)
    for index, t_en in enumerate(WAKE_EN):
        wake_wave(tmp_path, index, t_en, delays[index], taus[index])
    code, figures, _ = run_wake(run)
    assert code == 0
    expected = [1e9 * (delay + tau * ONE_DB) for delay, tau in zip(delays, taus)]
    for index in range(4):
        assert figures[f"wake_ns_{index}"] == pytest.approx(expected[index], abs=SETTLE_TOLERANCE_NS)
    assert figures["wake_ns"] == max(figures[f"wake_ns_{index}"] for index in range(4))
    assert figures["wake_ns"] == pytest.approx(max(expected), abs=SETTLE_TOLERANCE_NS)


def wake_runs(tmp_path, faulty, **fault):
    for index, t_en in enumerate(WAKE_EN):
        settings = {"delay": 3e-9, "tau": 5e-9}
        if index == faulty:
            settings.update(fault)
        wake_wave(tmp_path, index, t_en, **settings)


def test_pa_wake_fails_without_wake_up(tmp_path, run):
    wake_runs(tmp_path, 2, delay=200e-9)
    assert_fails(run_wake(run), "wake2.txt: no wake-up")


def test_pa_wake_fails_when_on_before_enable(tmp_path, run):
    wake_runs(tmp_path, 1, always_on=True)
    assert_fails(run_wake(run), "wake1.txt: no wake-up, carrier rises only")


def test_pa_wake_fails_on_slow_tail(tmp_path, run):
    # Half the amplitude arrives with a 60 ns time constant. Judged against the end of the record it
    # would read about 47 ns, while the true 1 dB point is 91 ns after the turn-on.
    wake_runs(tmp_path, 1, tail=0.5)
    assert_fails(run_wake(run), "wake1.txt: envelope still moving at the end of the record")


def test_pa_wake_fails_on_wrong_phase_order(tmp_path, run):
    wake_runs(tmp_path, 3, shifts=(0, 180, 0, 180))
    assert_fails(run_wake(run), "wake3.txt: wrong phase order")


def test_pa_wake_fails_on_parked_phase_line(tmp_path, run):
    wake_runs(tmp_path, 0, line_swing=0.0)
    assert_fails(run_wake(run), "wake0.txt: phase line 0 is not switching")


def test_pa_wake_needs_four_runs(tmp_path, run):
    wake_runs(tmp_path, None)
    assert_fails(run_wake(run, WAKE_EN[:3]), "four EN times")
    (tmp_path / "wake3.txt").unlink()
    assert_fails(run_wake(run), "wake3.txt: no such wave file")


# SLEEP

def test_pa_sleep(tmp_path, run):
    t = uneven_time(40e-9)
    rng = np.random.default_rng(5)
    write_wave(tmp_path, "wave.txt", {
        "time": t,
        "idd": 1.2e-6 + 0.05e-6 * np.sin(OMEGA * t) + np.where(t < 5e-9, 1e-3, 0.0),
        "ipa": 0.8e-6 + 1e-9 * rng.standard_normal(len(t)),
    })
    code, figures, _ = run("pa_sleep", "--start", 10e-9)
    assert code == 0
    assert figures["sleep_dd_ua"] == pytest.approx(1.2, abs=0.01)
    assert figures["sleep_pa_ua"] == pytest.approx(0.8, abs=0.01)
    assert figures["sleep_ua"] == pytest.approx(2.0, abs=0.01)
    assert_fails(run("pa_sleep", "--start", 50e-9), "outside the record")


# MAIN FUNCTION

CODES = CASES / "function.codes"
FIRST = 30e-9
GAIN = 1.5 / 270 * np.exp(0.4j)


def code_list(path=CODES):
    rows = [line.split("#")[0].split() for line in path.read_text().splitlines()]
    return [tuple(int(field) for field in row) for row in rows if row]


def function_wave(tmp_path, measured, first_delay=0.0):
    symbol = post.SYMBOL
    t = uneven_time(FIRST + (len(measured) + 1.2) * symbol, step=10e-12)
    phasor = np.zeros(len(t), dtype=complex)
    previous = 0j
    for index, target in enumerate(measured):
        edge = FIRST + index * symbol
        change = edge + (first_delay if index == 0 else 0.0)
        held = (t >= change) & (t < edge + symbol)
        phasor[held] = target + (previous - target) * np.exp(-(t[held] - change) / 1e-9)
        previous = target
    phasor[t >= FIRST + len(measured) * symbol] = previous
    write_wave(tmp_path, "wave.txt", {"time": t, "vout": carrier(t, phasor)})


def run_function(run, *extra, codes=CODES):
    return run("pa_function", "--first", FIRST, "--codes", codes, *extra)


@pytest.mark.parametrize("first, second", [(0.05, -0.02), (-0.01, 0.08)])
def test_pa_function(tmp_path, run, first, second):
    # Errors at right angles to their codes, in pairs that cancel in the fitted gain.
    expected = np.array([commanded_vector(*code) for code in code_list()])
    scale = np.zeros(len(expected))
    scale[1] = first
    scale[3] = -first * abs(expected[1]) ** 2 / abs(expected[3]) ** 2
    scale[4] = second
    scale[6] = -second * abs(expected[4]) ** 2 / abs(expected[6]) ** 2
    function_wave(tmp_path, GAIN * expected * (1 + 1j * scale))

    code, figures, _ = run_function(run)
    assert code == 0
    known = 100 * np.abs(scale * expected) / np.max(np.abs(expected))
    for index, error in enumerate(known):
        assert figures[f"vector_error_pct_{index}"] == pytest.approx(error, abs=0.02)
    assert figures["vector_error_pct"] == pytest.approx(known.max(), abs=0.02)


def test_pa_function_first_symbol_start(tmp_path, run):
    expected = np.array([commanded_vector(*code) for code in code_list()])
    function_wave(tmp_path, GAIN * expected, first_delay=15e-9)
    code, figures, _ = run_function(run)
    assert code == 0 and figures["vector_error_pct_0"] > 2
    code, figures, _ = run_function(run, "--first-start", FIRST + 25e-9)
    assert code == 0 and figures["vector_error_pct"] < 0.02


def test_pa_function_passes_a_small_binary_error(tmp_path, run):
    measured = GAIN * np.array([commanded_vector(*code) for code in code_list()])
    measured[2] *= 0.95
    function_wave(tmp_path, measured)
    code, figures, _ = run_function(run)
    assert code == 0
    assert figures["vector_error_pct_2"] == pytest.approx(5 * abs(measured[2]) / 0.95 / (270 * abs(GAIN)), abs=0.05)


@pytest.mark.parametrize("factor", [0.0, 0.8])
def test_pa_function_fails_on_dead_binary_group(tmp_path, run, factor):
    measured = GAIN * np.array([commanded_vector(*code) for code in code_list()])
    measured[2] *= factor
    function_wave(tmp_path, measured)
    assert_fails(run_function(run), "dead binary group")


def test_pa_function_needs_the_binary_code(tmp_path, run):
    codes = [code for code in code_list() if code != (0, 30, 20)]
    (tmp_path / "short.codes").write_text("".join(f"{full} {amp} {phase}\n" for full, amp, phase in codes))
    function_wave(tmp_path, GAIN * np.array([commanded_vector(*code) for code in codes]))
    assert_fails(run_function(run, codes=tmp_path / "short.codes"), "binary groups go unchecked")


@pytest.mark.parametrize("text, message", [
    ("0 255\n", "expected 'full amp phase'"),
    ("0 255 x\n", "non-numeric"),
    ("# nothing\n", "no codes"),
    ("0 300 0\n", "outside"),
])
def test_pa_function_rejects_bad_codes(tmp_path, run, text, message):
    (tmp_path / "bad.codes").write_text(text)
    function_wave(tmp_path, [GAIN * 100])
    assert_fails(run_function(run, codes=tmp_path / "bad.codes"), message)


# BACKOFF

def test_pa_backoff(tmp_path, run):
    t = uneven_time(80e-9)
    second = t >= 40e-9
    write_wave(tmp_path, "wave.txt", {
        "time": t,
        "vout": carrier(t, np.where(second, 1.0 * np.exp(-0.39j), 1.2)),
        "ppa": np.where(second, 0.032, 0.04) + 0.01 * np.cos(2 * OMEGA * t),
    })
    code, figures, _ = run("pa_backoff", "--start0", 10e-9, "--start1", 50e-9, "--periods", 10)
    assert code == 0
    assert figures["de0_pct"] == pytest.approx(36.0, rel=1e-3)
    assert figures["de1_pct"] == pytest.approx(31.25, rel=1e-3)
    assert figures["de_ratio"] == pytest.approx(31.25 / 36, rel=1e-3)


def test_pa_backoff_fails_without_carrier(tmp_path, run):
    t = uneven_time(80e-9)
    write_wave(tmp_path, "wave.txt", {
        "time": t,
        "vout": carrier(t, np.where(t >= 40e-9, 0.0, 1.2)),
        "ppa": np.full(len(t), 0.04),
    })
    assert_fails(run("pa_backoff", "--start0", 10e-9, "--start1", 50e-9, "--periods", 10),
                 "no carrier in window 1")


# COMMAND LINE

def test_command_line(tmp_path):
    t = uneven_time(20e-9)
    write_wave(tmp_path, "wave.txt", {"time": t, "idd": np.full(len(t), 1e-6), "ipa": np.full(len(t), 2e-6)})
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    command = [sys.executable, "-m", "octant.post", "pa_sleep", "--start", "5e-9"]

    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["sleep_ua = 3", "sleep_dd_ua = 1", "sleep_pa_ua = 2"]

    environment["SIGNOFF_DIR"] = str(tmp_path / "empty")
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such wave file" in done.stderr
