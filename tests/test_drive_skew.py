import numpy as np
import pytest

from octant import post
from post_checks import assert_fails

FC = post.FC
WEIGHTS = post.WEIGHTS
VDD = 1.8
EDGE = 30e-12               # s, linear ramps, so interpolated crossings are exact
FIRST = 0.5e-9              # first rising edge of the multiplexer node
START, PERIODS = 6.9e-9, 4
STOP = 17.4e-9
CURRENT = 1e-3              # A, steady current through the switch PMOS and from VDD_PA
SHOOT = 0.5e-3              # A, NMOS current while both devices conduct
PS = 1e-12

DELAY_RISE = {1: 300, 2: 302, 4: 301, 8: 299, 16: 303}
DELAY_FALL = {1: 250, 2: 251, 4: 252.5, 8: 250, 16: 251}
LEAD_RISE = {1: 10, 2: 12, 4: 9, 8: 11, 16: 15}
LEAD_FALL = {1: 8, 2: 7, 4: 6.5, 8: 9, 16: 10}
OVERLAP = {1: 200, 2: 100, 4: 120, 8: 140, 16: 160}   # ps of shoot-through a period


@pytest.fixture
def run(post_run):
    return lambda: post_run("drive_skew", "--start", START, "--periods", PERIODS)



# SYNTHETIC GATE WAVES

def time_axis():
    rng = np.random.default_rng(7)
    steps = 2e-12 * rng.uniform(0.5, 1.5, int(STOP / 2e-12) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[: np.searchsorted(t, STOP) + 1]


def square(t, rise_shift=0.0, fall_shift=0.0, high=VDD, skip=None):
    """Rail-to-rail square wave at the carrier whose 50 % crossings sit at the edges plus the shifts."""
    points_t, points_v = [0.0], [0.0]
    for period in range(int(STOP * FC) + 1):
        rise = FIRST + period / FC + rise_shift
        fall = FIRST + (period + 0.5) / FC + fall_shift
        for edge, low_to_high in ((rise, True), (fall, False)):
            if skip is not None and skip - 0.1 / FC < edge < skip + 0.6 / FC:
                continue
            points_t += [edge - EDGE / 2, edge + EDGE / 2]
            points_v += [0.0, high] if low_to_high else [high, 0.0]
    return np.interp(t, points_t, points_v)


def pulses(t, width):
    """SHOOT during width seconds after every rising edge of the multiplexer node."""
    phase = (t - FIRST) * FC % 1.0
    return np.where((t > FIRST) & (phase < width * FC), SHOOT, 0.0)


def write(folder, delay_rise=DELAY_RISE, delay_fall=DELAY_FALL, lead_rise=LEAD_RISE, lead_fall=LEAD_FALL,
          overlap=OVERLAP, drop=None, change=None, vpa=VDD):
    t = time_axis()
    columns = {"time": t, "vdd": np.full_like(t, VDD), "vpa": np.full_like(t, vpa)}
    for weight in WEIGHTS:
        rise, fall = delay_rise[weight] * PS, delay_fall[weight] * PS
        columns[f"mux{weight}"] = square(t)
        columns[f"gn{weight}"] = square(t, rise, fall, high=vpa)
        columns[f"gp{weight}"] = square(t, rise - lead_rise[weight] * PS, fall + lead_fall[weight] * PS, high=vpa)
        columns[f"ipa{weight}"] = np.full_like(t, CURRENT)
        columns[f"ips{weight}"] = np.full_like(t, CURRENT)
        columns[f"ins{weight}"] = pulses(t, overlap[weight] * PS)
        columns[f"ipb{weight}"] = np.zeros_like(t)
        columns[f"inb{weight}"] = np.zeros_like(t)
    if change:
        change(t, columns)
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "wave.txt", rows, fmt="% .10e", header=" ".join(names), comments="")


def expected_crowbar(weight):
    shoot = SHOOT * OVERLAP[weight] * PS * PERIODS
    drawn = CURRENT * PERIODS / FC
    return 100 * shoot / (drawn - shoot)


# FIGURES

def test_known_figures(tmp_path, run):
    write(tmp_path)
    code, figures, err = run()
    assert code == 0, err
    assert figures["spread_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["skew_ps"] == pytest.approx(15.0, abs=0.05)
    assert figures["lead_ps"] == pytest.approx(6.5, abs=0.05)
    assert figures["crowbar_pct"] == pytest.approx(expected_crowbar(1), rel=0.01)
    assert figures["delay_rise_ps_4"] == pytest.approx(301.0, abs=0.05)
    assert figures["delay_fall_ps_4"] == pytest.approx(252.5, abs=0.05)
    assert figures["crowbar_pct_16"] == pytest.approx(expected_crowbar(16), rel=0.01)


# Both gate stages sit on VDD_PA, so both gates are timed at half its level.
def test_gates_timed_at_half_the_switch_supply(tmp_path, run):
    write(tmp_path, vpa=2.2)
    code, figures, err = run()
    assert code == 0, err
    assert figures["delay_rise_ps_4"] == pytest.approx(301.0, abs=0.05)
    assert figures["delay_fall_ps_4"] == pytest.approx(252.5, abs=0.05)
    assert figures["lead_ps"] == pytest.approx(6.5, abs=0.05)


def test_spread_comes_from_the_worse_edge(tmp_path, run):
    write(tmp_path, delay_fall={1: 250, 2: 251, 4: 257, 8: 250, 16: 251})
    code, figures, err = run()
    assert code == 0, err
    assert figures["spread_ps"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("slow", [1, 16])
def test_worst_weight_in_either_order(tmp_path, run, slow):
    rise = {weight: 300 for weight in WEIGHTS}
    rise[slow] = 306
    lead = {weight: 10 for weight in WEIGHTS}
    lead[slow] = 18
    least = {weight: 10 for weight in WEIGHTS}
    least[slow] = 3
    overlap = {weight: 50 for weight in WEIGHTS}
    overlap[slow] = 250
    write(tmp_path, delay_rise=rise, lead_rise=lead, lead_fall=least, overlap=overlap)
    code, figures, err = run()
    assert code == 0, err
    assert figures["spread_ps"] == pytest.approx(6.0, abs=0.05)
    assert figures["skew_ps"] == pytest.approx(18.0, abs=0.05)
    assert figures["lead_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["crowbar_pct"] == pytest.approx(100 * SHOOT * 250 * PS * FC / (CURRENT - SHOOT * 250 * PS * FC),
                                                   rel=0.01)


# An overlap is a negative lead, which the lead row judges.
def test_gp_turning_on_first_at_the_falling_edge(tmp_path, run):
    write(tmp_path, lead_fall={1: 8, 2: 7, 4: -4, 8: 9, 16: 10})
    code, figures, err = run()
    assert code == 0, err
    assert figures["lead_ps"] == pytest.approx(-4.0, abs=0.05)
    assert figures["lead_fall_ps_4"] == pytest.approx(-4.0, abs=0.05)


def test_gn_turning_on_first_at_the_rising_edge(tmp_path, run):
    write(tmp_path, lead_rise={1: 10, 2: 12, 4: 9, 8: 11, 16: -2})
    code, figures, err = run()
    assert code == 0, err
    assert figures["lead_ps"] == pytest.approx(-2.0, abs=0.05)
    assert figures["lead_rise_ps_16"] == pytest.approx(-2.0, abs=0.05)


# BROKEN INPUT

def test_missing_wave_file(run):
    assert_fails(run(), "no such wave file")


def test_missing_column(tmp_path, run):
    write(tmp_path, drop="gp8")
    assert_fails(run(), "missing column.*gp8")


def test_garbled_value(tmp_path, run):
    def spoil(t, columns):
        columns["gn2"][len(t) // 2] = np.nan
    write(tmp_path, change=spoil)
    assert_fails(run(), "not a finite number")


def test_dead_gate_fails(tmp_path, run):
    def stop(t, columns):
        columns["gn1"] = np.zeros_like(t)
    write(tmp_path, change=stop)
    assert_fails(run(), "have no answering edge")


def test_missing_multiplexer_edge_fails(tmp_path, run):
    def lose(t, columns):
        columns["mux2"] = square(t, skip=FIRST + 5 / FC)
    write(tmp_path, change=lose)
    assert_fails(run(), "weight 2: 3 rise edge")


def test_dead_supply_fails(tmp_path, run):
    def drop(t, columns):
        columns["vpa"] = np.zeros_like(t)
    write(tmp_path, change=drop)
    assert_fails(run(), "supplies at")


def test_no_switching_charge_fails(tmp_path, run):
    def idle(t, columns):
        columns["ipa8"] = np.zeros_like(t)
    write(tmp_path, change=idle)
    assert_fails(run(), "weight 8: no switching charge")
