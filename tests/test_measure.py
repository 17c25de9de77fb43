import math
from pathlib import Path

import numpy as np
import pytest

from octant import measure
from octant.measure import MeasureError
from post_checks import uneven_time

CASES = Path(__file__).parent / "cases"
FC = 433.92e6
FR = FC / 20
OMEGA = 2 * math.pi * FC


def write_text(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


# READING

def test_reads_ngspice_wrdata():
    wave = measure.read_wave(CASES / "wrdata_sample.txt", ["vout", "v(clk)"])
    assert set(wave) == {"time", "vout", "v(clk)"}
    assert len(wave["time"]) == 11
    assert wave["time"][1] == 5e-14
    assert wave["vout"][1] == 1.36183804e-07
    assert wave["v(clk)"][3] == 1.8e-02


GOOD = " time vout\n 0 0\n 1e-12 0.5\n 2e-12 1\n"


@pytest.mark.parametrize("text, columns, message", [
    (GOOD, ["vout", "ia"], "missing column"),
    (" vout\n 0\n 1\n", ["vout"], "missing column"),
    (" time vout\n 0 0\n 1e-12 abc\n 2e-12 1\n", ["vout"], "unreadable"),
    (" time vout\n 0 0\n 1e-12\n 2e-12 1\n", ["vout"], "unreadable"),
    (" time vout\n 0 0\n 1e-12 nan\n", ["vout"], "finite"),
    (" time vout\n 0 0\n", ["vout"], "at least 2"),
    (" time vout\n", ["vout"], "at least 2"),
    ("", ["vout"], "empty"),
    (" time vout\n 0 0\n 1e-12 0.5\n 1e-12 1\n", ["vout"], "does not increase"),
    (" time vout\n 0 0\n 2e-12 0.5\n 1e-12 1\n", ["vout"], "does not increase"),
    (" time vout vout\n 0 0 0\n 1e-12 0 0\n", ["vout"], "repeated"),
])
def test_rejects_bad_wave(tmp_path, text, columns, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wave(write_text(tmp_path, text), columns)


def test_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        measure.read_wave(tmp_path / "absent.txt", ["vout"])


def test_reports_line_of_bad_time(tmp_path):
    with pytest.raises(MeasureError, match=r"wave.txt:4:"):
        measure.read_wave(write_text(tmp_path, " time vout\n 0 0\n 2e-12 0.5\n 1e-12 1\n"), ["vout"])


# TONE

@pytest.mark.parametrize("amplitude, phase, start", [
    (1.3, 0.7, 17.3e-9),
    (0.02, -2.9, 3.1e-9),
    (2.5, 3.1, 40.0e-9),
])
def test_tone_on_uneven_grid(amplitude, phase, start):
    t = uneven_time(70e-9, step=15e-12)
    v = amplitude * np.cos(OMEGA * t + phase) + 0.9 + 0.4 * np.cos(2 * OMEGA * t + 1.0) - 0.1 * np.sin(3 * OMEGA * t)
    phasor = measure.tone(t, v, FC, start, 10)
    assert abs(20 * math.log10(abs(phasor) / amplitude)) < 0.01
    assert abs(measure.wrap_degrees(math.degrees(np.angle(phasor) - phase))) < 0.05


def test_tone_window_end_between_samples():
    t = uneven_time(20e-9)
    v = np.cos(OMEGA * t)
    whole = measure.tone(t, v, FC, 1.2345e-9, 5)
    assert abs(whole - 1) < 1e-3


@pytest.mark.parametrize("start, periods, message", [
    (-1e-9, 4, "outside"),
    (15e-9, 4, "outside"),
    (1e-9, 2.5, "whole number"),
    (1e-9, 0, "whole number"),
])
def test_tone_rejects_bad_window(start, periods, message):
    t = uneven_time(20e-9)
    with pytest.raises(MeasureError, match=message):
        measure.tone(t, np.cos(OMEGA * t), FC, start, periods)


def test_tone_rejects_sparse_samples():
    t = np.linspace(0, 20e-9, 40)
    with pytest.raises(MeasureError, match="too few"):
        measure.tone(t, np.cos(OMEGA * t), FC, 1e-9, 4)


# POWER

def test_power_into_fifty_ohms():
    assert measure.dbm(measure.phasor_power(1.0)) == pytest.approx(10.0, abs=1e-9)
    assert measure.dbm(measure.phasor_power(2.0j)) == pytest.approx(16.0206, abs=1e-4)
    assert measure.dbm(measure.phasor_power(0)) == -math.inf


def test_mean_over_window():
    t = uneven_time(30e-9)
    power = 0.04 + 0.03 * np.cos(2 * OMEGA * t + 0.2)
    assert measure.mean(t, power, 2e-9, 2e-9 + 7 / FC) == pytest.approx(0.04, rel=1e-4)
    ramp = 1e9 * t
    assert measure.mean(t, ramp, 4.5e-9, 10.5e-9) == pytest.approx(7.5, rel=1e-9)


def test_drain_efficiency():
    assert measure.drain_efficiency(0.0144, 0.04) == pytest.approx(0.36)
    with pytest.raises(MeasureError, match="not positive"):
        measure.drain_efficiency(0.01, 0.0)


# PHASE ERROR

def line_phasors(lag_errors):
    lags = 45 * np.arange(8) + np.asarray(lag_errors, dtype=float)
    return 0.9 * np.exp(1j * (0.6 - np.radians(lags)))


def test_phase_error_ideal():
    worst, errors = measure.phase_error(line_phasors(np.zeros(8)))
    assert worst == pytest.approx(0, abs=1e-9)
    assert np.allclose(errors, 0, atol=1e-9)


@pytest.mark.parametrize("line_a, line_b", [(3, 6), (6, 3)])
def test_phase_error_worst_in_either_order(line_a, line_b):
    lag_errors = np.zeros(8)
    lag_errors[line_a] = 1.5
    lag_errors[line_b] = -2.5
    worst, errors = measure.phase_error(line_phasors(lag_errors))
    assert worst == pytest.approx(2.5, abs=1e-9)
    assert errors[line_a] == pytest.approx(1.5, abs=1e-9)
    assert errors[line_b] == pytest.approx(-2.5, abs=1e-9)


def test_phase_error_catches_swapped_lines():
    phasors = line_phasors(np.zeros(8))
    inner = phasors[[0, 2, 1, 3, 4, 5, 6, 7]]
    assert measure.phase_error(inner)[0] == pytest.approx(45, abs=1e-6)
    reference = phasors[[1, 0, 2, 3, 4, 5, 6, 7]]
    assert measure.phase_error(reference)[0] == pytest.approx(90, abs=1e-6)


def test_phase_error_wraps_at_half_turn():
    lag_errors = np.zeros(8)
    lag_errors[4] = 1.0
    worst, errors = measure.phase_error(line_phasors(lag_errors))
    assert errors[4] == pytest.approx(1.0, abs=1e-9)
    lag_errors[4] = -1.0
    worst, errors = measure.phase_error(line_phasors(lag_errors))
    assert errors[4] == pytest.approx(-1.0, abs=1e-9)


# SIDEBANDS

@pytest.mark.parametrize("lower, upper", [(0.01, 0.02), (0.02, 0.01)])
def test_sidebands(lower, upper):
    t = uneven_time(110e-9)
    carrier = 1.4
    v = (carrier * np.cos(OMEGA * t + 0.3)
         + lower * carrier * np.cos(OMEGA * t - 2 * math.pi * FR * t + 1.1)
         + upper * carrier * np.cos(OMEGA * t + 2 * math.pi * FR * t - 0.4))
    bands = measure.sidebands(t, v, FC, FR, 8e-9, 2)
    assert abs(bands.carrier) == pytest.approx(carrier, rel=1e-3)
    assert abs(bands.lower) == pytest.approx(lower * carrier, rel=1e-2)
    assert abs(bands.upper) == pytest.approx(upper * carrier, rel=1e-2)
    assert bands.worst_dbc == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_sidebands_need_whole_periods():
    t = uneven_time(110e-9)
    with pytest.raises(MeasureError, match="whole number"):
        measure.sidebands(t, np.cos(OMEGA * t), FC, FC / 20.5, 8e-9, 1)


# ENVELOPE AND SETTLING

# A one-period estimate of a changing envelope carries a residue at twice the carrier that
# depends on the carrier phase. It moves the settling moment by up to 0.4 ns in these cases.
SETTLE_TOLERANCE = 0.5e-9

def switched_on(t, t_on, shape):
    return np.where(t > t_on, shape(np.maximum(t - t_on, 0)), 0.0) * np.cos(OMEGA * t + 0.8)


@pytest.mark.parametrize("tau", [4e-9, 9e-9])
def test_settling_of_rising_envelope(tau):
    t = uneven_time(150e-9)
    t_en, t_on = 20e-9, 23e-9
    v = switched_on(t, t_on, lambda x: 1.1 * (1 - np.exp(-x / tau)))

    final = measure.final_value(t, v, FC, 150e-9)
    assert final == pytest.approx(1.1, rel=1e-3)
    centres, amplitudes = measure.envelope(t, v, FC, 10e-9, 150e-9)
    expected = t_on - t_en + tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert measure.settle_time(centres, amplitudes, final, t_en) == pytest.approx(expected, abs=SETTLE_TOLERANCE)


def test_settling_of_overshoot():
    t = uneven_time(150e-9)
    t_en, tau = 20e-9, 6e-9
    v = switched_on(t, t_en, lambda x: 1 + 0.5 * np.exp(-x / tau))

    centres, amplitudes = measure.envelope(t, v, FC, 10e-9, 150e-9)
    expected = tau * math.log(0.5 / (10 ** (1 / 20) - 1))
    assert measure.settle_time(centres, amplitudes, 1.0, t_en) == pytest.approx(expected, abs=SETTLE_TOLERANCE)


def test_envelope_follows_amplitude():
    t = uneven_time(40e-9)
    v = (0.5 + 0.1 * (t > 20e-9)) * np.cos(OMEGA * t)
    centres, amplitudes = measure.envelope(t, v, FC, 0, 40e-9)
    assert np.allclose(np.diff(centres), 1 / FC)
    assert centres[-1] == pytest.approx(40e-9 - 0.5 / FC)
    assert np.allclose(amplitudes[centres < 18e-9], 0.5, rtol=2e-3)
    assert np.allclose(amplitudes[centres > 22e-9], 0.6, rtol=2e-3)


def test_settling_needs_an_event():
    times = np.arange(10.0)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(times, np.linspace(0, 1, 10), 1.2, 0)
    with pytest.raises(MeasureError, match="no settling event"):
        measure.settle_time(times, np.ones(10), 1.0, 0)


# VECTOR ERROR

EXPECTED = 200 * np.exp(1j * np.radians([0, 50, 100, 150, 200, 250, 300])) * np.array([1, 0.5, 0.8, 1, 0.3, 0.9, 0.6])
GAIN = 0.006 * np.exp(0.4j)


@pytest.mark.parametrize("first, second", [(0.06, -0.03), (-0.015, 0.09)])
def test_vector_error_known_answer(first, second):
    # Both errors are at right angles to their codes and cancel in the fit, so the gain stays put.
    scale = np.zeros(len(EXPECTED))
    scale[1] = first
    scale[3] = -first * abs(EXPECTED[1]) ** 2 / abs(EXPECTED[3]) ** 2
    scale[5] = second
    scale[6] = -second * abs(EXPECTED[5]) ** 2 / abs(EXPECTED[6]) ** 2
    measured = GAIN * EXPECTED * (1 + 1j * scale)

    full_scale = 200
    result = measure.vector_error(measured, EXPECTED, full_scale)
    known = 100 * np.abs(scale) * np.abs(EXPECTED) / full_scale
    assert result.gain == pytest.approx(GAIN, rel=1e-12)
    assert np.allclose(result.errors_pct, known, atol=1e-9)
    assert result.worst_pct == pytest.approx(known.max(), abs=1e-9)


def test_vector_error_catches_mirrored_phase_and_doubled_code():
    assert measure.vector_error(GAIN * EXPECTED, EXPECTED, 200).worst_pct < 1e-9
    assert measure.vector_error(GAIN * np.conj(EXPECTED), EXPECTED, 200).worst_pct > 30
    doubled = GAIN * EXPECTED
    doubled[2] *= 2
    assert measure.vector_error(doubled, EXPECTED, 200).worst_pct > 30


def test_vector_error_rejects_dead_output():
    with pytest.raises(MeasureError, match="zero"):
        measure.vector_error(np.zeros(len(EXPECTED)), EXPECTED, 200)
    with pytest.raises(MeasureError, match="measured vectors"):
        measure.vector_error(EXPECTED[:3], EXPECTED, 200)


# CROSSINGS AND DELAYS

def test_crossings_of_sine():
    t = uneven_time(12e-9)
    delay = 0.37e-9
    v = np.sin(OMEGA * (t - delay))
    rising = measure.crossings(t, v, 0.5, "rise")
    falling = measure.crossings(t, v, 0.5, "fall")
    period = 1 / FC
    first_rise = delay + period / 12
    first_fall = delay + 5 * period / 12
    assert np.allclose(rising, first_rise + period * np.arange(len(rising)), atol=0.1e-12)
    assert np.allclose(falling, first_fall + period * np.arange(len(falling)), atol=0.1e-12)
    both = measure.crossings(t, v, 0.5)
    assert np.allclose(both, np.sort(np.concatenate((rising, falling))))


def test_delay_pairing():
    starts = np.array([1.0, 3.0, 5.0, 9.0])
    ends = np.array([0.5, 1.5, 4.0, 6.5])
    assert np.allclose(measure.delays_to_next(starts, ends), [0.5, 1.0, 1.5])
