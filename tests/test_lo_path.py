import cmath
import math
from functools import partial

import numpy as np
import pytest

from octant import measure, post
from octant.measure import MeasureError
import post_checks
from post_checks import assert_fails

FR = post.FR
LO_PERIOD = post.LO_PERIOD
OMEGA_R = 2 * math.pi * FR
VDD = 1.62
START = 30e-9
STOP = 126e-9
RIPPLE = 20e-3
VDDLO_DROP = 20e-3
VDDLO_RIPPLE = 6e-3
VDDLO_LAG = math.radians(70)
HEADER_DROP = 3e-3


uneven_time = partial(post_checks.uneven_time, step=5e-12, seed=3)
write_wave = partial(post_checks.write_wave, fmt="% .10e")


def edges_wave(t, edges, high, rise=40e-12):
    times, values = [], []
    level = 0.0
    for edge in np.sort(edges):
        times += [edge - rise / 2, edge + rise / 2]
        values += [level, high - level]
        level = high - level
    return np.interp(t, times, values)


def vdd_ripple(t, amplitude=RIPPLE):
    return amplitude * np.sin(OMEGA_R * t)


def vddlo_ripple(t):
    return VDDLO_RIPPLE * np.sin(OMEGA_R * t - VDDLO_LAG)


def path_wave(folder, latch_slope=1.0, line_slope=0.2, driver_slope=0.3, slice_slope=0.05, latches=None,
              ripple=RIPPLE, stopped=None, vpa=VDD, slice_delay=400e-12):
    """Path delays in ps/mV of their own supply: the latch on VDDLO, the rest on VDD_D."""
    latches = {"I master": 250e-12, "I slave": 240e-12, "Q master": 260e-12, "Q slave": 245e-12, **(latches or {})}
    t = uneven_time(STOP)
    rising = 0.3e-9 + LO_PERIOD * np.arange(int(STOP / LO_PERIOD))

    latch = latches["I master"] - 1e-9 * latch_slope * vddlo_ripple(rising)
    line = 110e-12 - 1e-9 * line_slope * vdd_ripple(rising, ripple)
    driver = 220e-12 + 10e-12 * (-1.0) ** np.arange(len(rising)) - 1e-9 * driver_slope * vdd_ripple(rising, ripple)
    gate = slice_delay - 1e-9 * slice_slope * vdd_ripple(rising, ripple)
    line2 = rising + latch

    columns = {
        "time": t,
        "lo_i": edges_wave(t, np.concatenate((rising, rising + LO_PERIOD / 2)), VDD),
        "lo_ib": VDD - edges_wave(t, np.concatenate((rising, rising + LO_PERIOD / 2)), VDD),
        "lo_q": edges_wave(t, np.concatenate((rising, rising + LO_PERIOD / 2)) + LO_PERIOD / 4, VDD),
        "lo_qb": VDD - edges_wave(t, np.concatenate((rising, rising + LO_PERIOD / 2)) + LO_PERIOD / 4, VDD),
        "ph0": edges_wave(t, rising + LO_PERIOD / 2 + latches["I slave"], VDD),
        "ph1": edges_wave(t, rising + 3 * LO_PERIOD / 4 + latches["Q slave"], VDD),
        "ph2": VDD - edges_wave(t, line2, VDD),
        "ph6": edges_wave(t, line2, VDD),
        "ph7": edges_wave(t, rising + LO_PERIOD / 4 + latches["Q master"], VDD),
        "mux": edges_wave(t, line2 + line, VDD),
        "gpi": edges_wave(t, line2 + line + driver, VDD),
        "gn": edges_wave(t, line2 + line + driver + gate, vpa),
        "vdd": VDD + vdd_ripple(t, ripple),
        "vfilter": VDD - VDDLO_DROP + HEADER_DROP + vddlo_ripple(t),
        "vddlo": VDD - VDDLO_DROP + vddlo_ripple(t),
    }
    if stopped:
        columns[stopped] = np.where(t > 60e-9, columns[stopped][np.searchsorted(t, 60e-9)], columns[stopped])
    write_wave(folder / "lo_path.txt", columns)


def expected_phasors(latch_slope, line_slope, driver_slope, slice_slope=0.05):
    """Delay phasors in ps and the VDD_D phasor in mV, sin(x) being cos(x - 90 degrees)."""
    supply = 1e3 * RIPPLE * cmath.exp(-0.5j * math.pi)
    own = 1e3 * VDDLO_RIPPLE * cmath.exp(-1j * (VDDLO_LAG + 0.5 * math.pi))
    return supply, {"latch": -latch_slope * own, "line": -line_slope * supply, "driver": -driver_slope * supply,
                    "slice": -slice_slope * supply}


@pytest.fixture
def run(post_run):
    return lambda *extra, vpa=VDD: post_run("lo_path", "--vdd", VDD, "--vpa", vpa, "--start", START, *extra)



# FIGURES

@pytest.mark.parametrize("slopes", [(1.0, 0.2, 0.3), (-1.0, -0.2, -0.3), (0.4, 0.5, 0.1)])
def test_lo_path(tmp_path, run, slopes):
    path_wave(tmp_path, *slopes)
    code, figures, err = run()
    assert code == 0, err

    supply, segments = expected_phasors(*slopes)
    total = sum(segments.values())
    assert figures["sensitivity_ps_per_mv"] == pytest.approx(abs(total) / abs(supply), rel=0.01)
    assert figures["latch_ps_per_mv"] == pytest.approx(abs(segments["latch"]) / abs(supply), rel=0.01)
    assert figures["line_ps_per_mv"] == pytest.approx(abs(segments["line"]) / abs(supply), rel=0.01)
    assert figures["driver_ps_per_mv"] == pytest.approx(abs(segments["driver"]) / abs(supply), rel=0.01)
    assert figures["slice_ps_per_mv"] == pytest.approx(abs(segments["slice"]) / abs(supply), rel=0.01)
    phase = math.degrees(cmath.phase(total / supply))
    assert measure.wrap_degrees(figures["sensitivity_phase_deg"] - phase) == pytest.approx(0, abs=1.5)

    assert figures["lo_path_ps"] == pytest.approx(250 + 110 + 220 + 400, abs=0.2)
    assert figures["line_ps"] == pytest.approx(110, abs=0.2)
    assert figures["driver_ps"] == pytest.approx(220, abs=0.2)
    assert figures["slice_ps"] == pytest.approx(400, abs=0.2)
    assert figures["latch_ps"] == pytest.approx(260, abs=0.2)
    assert figures["vddlo_v"] == pytest.approx(VDD - VDDLO_DROP, abs=0.5e-3)
    assert figures["lo_header_mv"] == pytest.approx(1e3 * HEADER_DROP, abs=0.01)
    assert figures["vddlo_ripple_mv"] == pytest.approx(1e3 * VDDLO_RIPPLE, rel=0.01)
    assert figures["ripple_mv"] == pytest.approx(1e3 * RIPPLE, rel=0.01)


# An NMOS gate that swings to VDD_PA, above VDD_D, gives the same path delays.
def test_gate_on_the_switch_supply_gives_the_same_delays(tmp_path, run):
    path_wave(tmp_path, vpa=2.0)
    code, figures, err = run(vpa=2.0)
    assert code == 0, err
    assert figures["driver_ps"] == pytest.approx(220, abs=0.2)
    assert figures["lo_path_ps"] == pytest.approx(250 + 110 + 220 + 400, abs=0.2)


def test_lo_path_sign_shows(tmp_path, run):
    path_wave(tmp_path, 0.0, 0.5, 0.0)
    falling = run()[1]["sensitivity_phase_deg"]
    path_wave(tmp_path, 0.0, -0.5, 0.0)
    rising = run()[1]["sensitivity_phase_deg"]
    assert abs(falling) == pytest.approx(180, abs=1)
    assert rising == pytest.approx(0, abs=1)


@pytest.mark.parametrize("slow, fast", [("I slave", "Q master"), ("Q master", "I slave")])
def test_lo_path_worst_latch(tmp_path, run, slow, fast):
    path_wave(tmp_path, latches={slow: 390e-12, fast: 300e-12})
    code, figures, err = run()
    assert code == 0, err
    assert figures["latch_ps"] == pytest.approx(390, abs=0.2)


# FAILURES

@pytest.mark.parametrize("latch", ["I master", "I slave", "Q master", "Q slave"])
def test_lo_path_fails_on_a_700_ps_latch(tmp_path, run, latch):
    path_wave(tmp_path, latches={latch: 700e-12})
    assert_fails(run(), "latch")


def test_lo_path_fails_on_a_stopped_latch(tmp_path, run):
    path_wave(tmp_path, stopped="ph7")
    assert_fails(run(), "latch Q master")


def test_lo_path_fails_without_ripple(tmp_path, run):
    path_wave(tmp_path, ripple=10e-3)
    assert_fails(run(), "ripple on vdd is 10.00 mV")


def test_lo_path_fails_on_a_short_record(tmp_path, run):
    path_wave(tmp_path)
    assert_fails(run("--ripple-periods", 3), "outside the record")


def test_lo_path_fails_on_missing_file(run):
    assert_fails(run(), "no such wave file")


def test_lo_path_fails_on_garbled_file(tmp_path, run):
    path_wave(tmp_path)
    lines = (tmp_path / "lo_path.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 3)
    (tmp_path / "lo_path.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run(), "unreadable row")


def test_lo_path_fails_on_missing_column(tmp_path, run):
    t = uneven_time(2e-9)
    write_wave(tmp_path / "lo_path.txt", {"time": t, "lo_i": t, "gn": t})
    assert_fails(run(), r"missing column\(s\) lo_ib")


# MEASUREMENTS

def test_caused_delays():
    causes = 1e-9 * np.arange(5)
    assert np.allclose(measure.caused_delays(causes, causes + 0.3e-9, 0.5e-9), 0.3e-9)
    # an effect before the first cause belongs to an earlier edge
    effects = np.concatenate(([-0.2e-9], causes + 0.3e-9))
    assert np.allclose(measure.caused_delays(causes, effects, 0.5e-9), 0.3e-9)


def test_caused_delays_never_wraps():
    causes = 1e-9 * np.arange(5)
    with pytest.raises(MeasureError, match="4 output crossings"):
        measure.caused_delays(causes, causes + 0.7e-9, 0.5e-9)
    with pytest.raises(MeasureError, match="outside 0 to 500 ps"):
        measure.caused_delays(causes, np.sort(np.concatenate((causes[:2] + 0.1e-9, causes[3:] + 0.1e-9, [2.6e-9]))),
                              0.5e-9)
    with pytest.raises(MeasureError, match="no causing edge"):
        measure.caused_delays([], [1e-9], 0.5e-9)


def test_modulation_beside_drift():
    # a filtered supply still settling from a 30 ns time constant, and unequal edges
    times = START + LO_PERIOD * np.arange(80)
    phasor = 5.0 * cmath.exp(0.7j)
    drift = 8.0 * np.exp(-(times - 10e-9) / 30e-9) + (-1.0) ** np.arange(80)
    values = 1600 + np.real(phasor * np.exp(1j * OMEGA_R * times)) + drift
    found = measure.modulation(times, values, FR, START, 2)
    assert abs(found) == pytest.approx(5.0, rel=0.005)
    assert cmath.phase(found) == pytest.approx(0.7, abs=0.005)


def test_modulation_needs_samples():
    times = 1e-9 * np.arange(10)
    with pytest.raises(MeasureError, match="too few"):
        measure.modulation(times, np.ones(10), FR, 0, 2)


# Past the latches a segment may take longer than half an LO period, but not a whole one.
def test_slice_past_half_an_lo_period(tmp_path, run):
    path_wave(tmp_path, slice_delay=700e-12)
    code, figures, err = run()
    assert code == 0, err
    assert figures["slice_ps"] == pytest.approx(700, abs=0.2)
    assert figures["lo_path_ps"] == pytest.approx(250 + 110 + 220 + 700, abs=0.2)


def test_slice_past_an_lo_period_fails(tmp_path, run):
    path_wave(tmp_path, slice_delay=1200e-12)
    assert_fails(run(), "the multiplexer node to GN reads .* edge by edge but .* from edges of the same sense")
