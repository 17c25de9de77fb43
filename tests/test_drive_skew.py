import numpy as np
import pytest

from octant import post
from post_checks import assert_fails

FC = post.FC
WEIGHTS = post.WEIGHTS
CASES = post.DRIVE_CASES
VDD = 1.8
EDGE = 30e-12               # s, linear ramps, so interpolated crossings are exact
FIRST = 0.5e-9              # first rising edge of the multiplexer node
START, PERIODS = 6.9e-9, 4
STOP = 17.4e-9
CURRENT = 1e-3              # A, steady current through the switch PMOS and from VDD_PA
SHOOT = 0.5e-3              # A, NMOS current while both devices conduct
PS = 1e-12

DELAY_RISE = {1: 300, 2: 302, 4: 301, 8: 299, 16: 303, "held": 301.5}
DELAY_FALL = {1: 250, 2: 251, 4: 252.5, 8: 250, 16: 251, "held": 252}
LEAD_RISE = {1: 10, 2: 12, 4: 9, 8: 11, 16: 15, "held": 9.5}
LEAD_FALL = {1: 8, 2: 7, 4: 6.5, 8: 9, 16: 10, "held": 7}
OVERLAP = {1: 200, 2: 100, 4: 120, 8: 140, 16: 160, "held": 110}   # ps of switch shoot-through a period
GATE_OVERLAP = {case: 0 for case in CASES}                         # ps of GN-stage shoot-through a period
BOTTOM = {16: (320, 280), "held": (380, 370)}                      # ps from the multiplexer node, rise and fall
STAGES = "s,n,b"


@pytest.fixture
def run(post_run):
    return lambda stages=STAGES: post_run("drive_skew", "--start", START, "--periods", PERIODS, "--stages", stages)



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
          overlap=OVERLAP, gate_overlap=GATE_OVERLAP, bottom=BOTTOM, drop=None, change=None, vpa=VDD):
    t = time_axis()
    columns = {"time": t, "vdd": np.full_like(t, VDD), "vpa": np.full_like(t, vpa)}
    for case, (rise, fall) in bottom.items():
        columns[f"bot{case}"] = vpa - square(t, rise * PS, fall * PS, high=vpa)
    for case in CASES:
        rise, fall = delay_rise[case] * PS, delay_fall[case] * PS
        columns[f"mux{case}"] = square(t)
        columns[f"gn{case}"] = square(t, rise, fall, high=vpa)
        columns[f"gp{case}"] = square(t, rise - lead_rise[case] * PS, fall + lead_fall[case] * PS, high=vpa)
        columns[f"ipa{case}"] = np.full_like(t, CURRENT)
        columns[f"ips{case}"] = np.full_like(t, CURRENT)
        columns[f"ins{case}"] = pulses(t, overlap[case] * PS)
        columns[f"ipn{case}"] = np.full_like(t, CURRENT)
        columns[f"inn{case}"] = pulses(t, gate_overlap[case] * PS)
        columns[f"ipb{case}"] = np.zeros_like(t)
        columns[f"inb{case}"] = np.zeros_like(t)
    if change:
        change(t, columns)
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(folder / "wave.txt", rows, fmt="% .10e", header=" ".join(names), comments="")


def expected_crowbar(weight, overlap=OVERLAP):
    shoot = SHOOT * overlap[weight] * PS * PERIODS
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
    assert figures["crowbar_pct_held"] == pytest.approx(expected_crowbar("held"), rel=0.01)
    assert figures["bottom_rise_ps_16"] == pytest.approx(320.0, abs=0.05)
    assert figures["bottom_fall_ps_held"] == pytest.approx(370.0, abs=0.05)
    assert figures["held_lag_ps"] == pytest.approx(90.0, abs=0.05)


# The GN stage sits on VDD_PA too, so its own shoot-through counts as crowbar.
def test_gate_stage_overlap_counts(tmp_path, run):
    gate = {case: 0 for case in CASES}
    gate[8] = 300
    write(tmp_path, gate_overlap=gate)
    code, figures, err = run()
    assert code == 0, err
    both = {case: OVERLAP[case] + gate[case] for case in CASES}
    assert figures["crowbar_pct_8"] == pytest.approx(expected_crowbar(8, both), rel=0.01)
    assert figures["crowbar_pct"] == pytest.approx(expected_crowbar(8, both), rel=0.01)
    assert figures["crowbar_pct_1"] == pytest.approx(expected_crowbar(1), rel=0.01)


def test_stage_left_out_is_not_counted(tmp_path, run):
    gate = {case: 300 for case in CASES}
    write(tmp_path, gate_overlap=gate)
    code, figures, err = run("s,b")
    assert code == 0, err
    assert figures["crowbar_pct"] == pytest.approx(expected_crowbar(1), rel=0.01)


def test_missing_stage_current_fails(tmp_path, run):
    write(tmp_path, drop="innheld")
    assert_fails(run(), "missing column.*innheld")


# The held case only counts when it lags the full cell: a lead reads negative.
def test_held_case_leading_reads_negative(tmp_path, run):
    write(tmp_path, bottom={16: (320, 280), "held": (300, 270)})
    code, figures, err = run()
    assert code == 0, err
    assert figures["held_lag_ps"] == pytest.approx(-10.0, abs=0.05)


def test_held_case_sets_the_least_lead(tmp_path, run):
    lead = dict(LEAD_FALL)
    lead["held"] = 2
    write(tmp_path, lead_fall=lead)
    code, figures, err = run()
    assert code == 0, err
    assert figures["lead_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["spread_ps"] == pytest.approx(4.0, abs=0.05)


# Both gate stages sit on VDD_PA, so both gates are timed at half its level.
def test_gates_timed_at_half_the_switch_supply(tmp_path, run):
    write(tmp_path, vpa=2.2)
    code, figures, err = run()
    assert code == 0, err
    assert figures["delay_rise_ps_4"] == pytest.approx(301.0, abs=0.05)
    assert figures["delay_fall_ps_4"] == pytest.approx(252.5, abs=0.05)
    assert figures["lead_ps"] == pytest.approx(6.5, abs=0.05)


def test_spread_comes_from_the_worse_edge(tmp_path, run):
    write(tmp_path, delay_fall={1: 250, 2: 251, 4: 257, 8: 250, 16: 251, "held": 252})
    code, figures, err = run()
    assert code == 0, err
    assert figures["spread_ps"] == pytest.approx(7.0, abs=0.05)


@pytest.mark.parametrize("slow", [1, 16])
def test_worst_weight_in_either_order(tmp_path, run, slow):
    rise = {weight: 300 for weight in CASES}
    rise[slow] = 306
    lead = {weight: 10 for weight in CASES}
    lead[slow] = 18
    least = {weight: 10 for weight in CASES}
    least[slow] = 3
    overlap = {weight: 50 for weight in CASES}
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
    write(tmp_path, lead_fall={1: 8, 2: 7, 4: -4, 8: 9, 16: 10, "held": 7})
    code, figures, err = run()
    assert code == 0, err
    assert figures["lead_ps"] == pytest.approx(-4.0, abs=0.05)
    assert figures["lead_fall_ps_4"] == pytest.approx(-4.0, abs=0.05)


def test_gn_turning_on_first_at_the_rising_edge(tmp_path, run):
    write(tmp_path, lead_rise={1: 10, 2: 12, 4: 9, 8: 11, 16: -2, "held": 9.5})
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
