import math
from functools import partial

import numpy as np
import pytest

from octant import measure, post
from octant.measure import MeasureError
import post_checks
from post_checks import assert_fails

P = 1 / post.FC  # carrier period
VDD = 1.8
EN = [3e-9, 3.288072e-9, 3.576143e-9, 3.864215e-9]
EN_ARG = ",".join(f"{t_en:.6e}" for t_en in EN)
STOP_STUCK = 12e-9
STOP_WAKE = 22e-9
STOP_GLITCH = 24e-9
RELEASE_I = 2.5 * P / 2 + 100e-12  # default fall of PARK_I in run_wave
RERELEASE_I = 8.5 * P / 2 + 100e-12  # last fall of PARK_I in glitch_wave


grid = partial(post_checks.uneven_time, seed=3)


def square(t, first_rise, period):
    return VDD / 2 * (1 + np.tanh(8 * np.sin(2 * math.pi * (t - first_rise) / period)))


def line_waves(t, anchor, shifts=None, order=range(8)):
    """Eight lines at 0 until just before anchor, then line k rising k/8 period after line 0."""
    shifts = shifts or {}
    waves = {}
    for position, line in enumerate(order):
        wave = square(t, anchor + position * P / 8 + shifts.get(line, 0.0), P)
        wave[t < anchor - 20e-12] = 0.0
        waves[f"ph{line}"] = wave
    return waves


def step(t, at, rising):
    wave = VDD / 2 * (1 + np.tanh((t - at) / 10e-12))
    return wave if rising else VDD - wave


def run_wave(folder, name, stop, anchor, park=None, **lines):
    t = grid(stop)
    columns = {"time": t, "lo_i": square(t, 0.0, P / 2), "lo_q": square(t, P / 8, P / 2)}
    park = park or {}
    for pair, default in (("i", 2), ("q", 4)):
        opens = (default + 0.5) * P / 2 + (P / 8 if pair == "q" else 0.0)  # an LO falling edge
        early, late = park.get(pair, (100e-12, 200e-12))
        columns[f"park_{pair}"] = step(t, opens + early, rising=False)
        columns[f"parkb_{pair}"] = step(t, opens + late, rising=True)
    columns.update(line_waves(t, anchor, **lines))
    names = list(columns)
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(folder / name, np.column_stack([columns[name] for name in names]), fmt="% .8e",
               header=header, comments="")


def edges(t, changes, high=True):
    """A park signal starting high (or low) and toggling at each time in changes."""
    wave = np.full_like(t, VDD if high else 0.0)
    sign = -1 if high else 1
    for at in changes:
        wave += sign * step(t, at, rising=True)
        sign = -sign
    return wave


def glitch_wave(folder, name, park=None, anchor=None):
    """A release, a park from an EN glitch and a second release, each LO edge plus 100 and 200 ps."""
    t = grid(STOP_GLITCH)
    columns = {"time": t, "lo_i": square(t, 0.0, P / 2), "lo_q": square(t, P / 8, P / 2)}
    for pair, lag in (("i", 0.0), ("q", P / 8)):
        first, second = 2.5 * P / 2 + lag, 8.5 * P / 2 + lag  # LO falling edges
        falls = (park or {}).get(pair, (first + 100e-12, 3.2 * P / 2 + lag, second + 100e-12))
        columns[f"park_{pair}"] = edges(t, falls)
        columns[f"parkb_{pair}"] = edges(t, [falls[0] + 100e-12, falls[1] + 100e-12, falls[2] + 100e-12], high=False)
    columns.update(line_waves(t, anchor or 12.5 * P / 2))
    names = list(columns)
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(folder / name, np.column_stack([columns[name] for name in names]), fmt="% .8e",
               header=header, comments="")


def parked_wave(folder, name, release=None, moving=None):
    """Both pairs parked and every line at its park level, unless a release or a moving line is asked for."""
    t = grid(STOP_STUCK)
    columns = {"time": t, "lo_i": square(t, 0.0, P / 2), "lo_q": square(t, P / 8, P / 2)}
    for pair in "iq":
        at = (release or {}).get(pair)
        columns[f"park_{pair}"] = edges(t, [at] if at else [])
        columns[f"parkb_{pair}"] = edges(t, [at + 100e-12] if at else [], high=False)
    for line in range(8):
        columns[f"ph{line}"] = np.full_like(t, VDD if line in (2, 3, 4, 5) else 0.0)
    if moving is not None:
        columns[f"ph{moving}"] = square(t, 2 * P, P)
    names = list(columns)
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(folder / name, np.column_stack([columns[name] for name in names]), fmt="% .8e",
               header=header, comments="")


def write_all(folder, stuck_anchor=None, wake_anchor=None, skip=(), glitch=None, parked=None, **faults):
    """Fourteen runs whose line 0 starts at the given anchors. Returns the expected start of each."""
    expected = {}
    for case in range(8):
        anchor = (stuck_anchor or {}).get(case, 2 * P)
        name = f"stuck{case}"
        if name not in skip:
            run_wave(folder, f"{name}.txt", STOP_STUCK, anchor, **faults.get(name, {}))
        expected[name] = anchor + 7 * P / 8
    for case, t_en in enumerate(EN):
        anchor = (wake_anchor or {}).get(case, t_en + 4 * P)
        name = f"wake{case}"
        if name not in skip:
            run_wave(folder, f"{name}.txt", STOP_WAKE, anchor, **faults.get(name, {}))
        expected[name] = anchor + 7 * P / 8 - RELEASE_I
        expected[f"en_{name}"] = anchor + 7 * P / 8 - t_en
    if "glitch_release" not in skip:
        glitch_wave(folder, "glitch_release.txt", **(glitch or {}))
    expected["glitch_release"] = (glitch or {}).get("anchor", 12.5 * P / 2) + 7 * P / 8 - RERELEASE_I
    if "glitch_park" not in skip:
        parked_wave(folder, "glitch_park.txt", **(parked or {}))
    return expected


@pytest.fixture
def run(post_run):
    return lambda *extra: post_run("divider_start", "--vdd", VDD, "--en", EN_ARG, *extra)



# ORDER TIME

def test_order_time_known_start():
    t = grid(12e-9)
    waves = line_waves(t, 1.7e-9)
    start = measure.order_time(t, [waves[f"ph{line}"] for line in range(8)], VDD / 2, P, 20, 0.5e-9)
    assert start == pytest.approx(1.7e-9 + 7 * P / 8 - 0.5e-9, abs=2e-12)


@pytest.mark.parametrize("degrees, good", [(15, True), (25, False), (-25, False)])
def test_order_time_tolerance(degrees, good):
    t = grid(12e-9)
    waves = line_waves(t, 1.7e-9, shifts={3: degrees / 360 * P})
    lines = [waves[f"ph{line}"] for line in range(8)]
    if good:
        assert measure.order_time(t, lines, VDD / 2, P, 20, 0.0) == pytest.approx(1.7e-9 + 7 * P / 8, abs=2e-12)
    else:
        with pytest.raises(MeasureError, match="not in order"):
            measure.order_time(t, lines, VDD / 2, P, 20, 0.0)


def test_order_time_counts_from_the_last_line_to_join():
    t = grid(12e-9)
    waves = line_waves(t, 1.7e-9)
    late = line_waves(t, 1.7e-9 + P)["ph5"]
    waves["ph5"] = np.where(t < 1.7e-9 + P, 0.0, late)  # line 5 misses the first period
    start = measure.order_time(t, [waves[f"ph{line}"] for line in range(8)], VDD / 2, P, 20, 0.0)
    assert start == pytest.approx(1.7e-9 + P + 5 * P / 8, abs=2e-12)


def test_order_time_skips_a_glitch():
    t = grid(12e-9)
    waves = line_waves(t, 1.7e-9)
    glitch = (t > 1.7e-9 + 3 * P + P / 16) & (t < 1.7e-9 + 3 * P + P / 8)
    waves["ph2"] = np.where(glitch, VDD, waves["ph2"])  # an extra rising edge on line 2
    start = measure.order_time(t, [waves[f"ph{line}"] for line in range(8)], VDD / 2, P, 20, 0.0)
    assert start == pytest.approx(1.7e-9 + 3 * P + 2 * P / 8, abs=2e-12)


def test_order_time_fails_when_lines_stop():
    t = grid(12e-9)
    waves = line_waves(t, 1.7e-9)
    for wave in waves.values():
        wave[t > 6e-9] = 0.0
    with pytest.raises(MeasureError, match="line 0 stops rising"):
        measure.order_time(t, [waves[f"ph{line}"] for line in range(8)], VDD / 2, P, 20, 0.0)


def test_order_time_fails_on_short_record():
    t = grid(4.1e-9)
    waves = line_waves(t, 1.7e-9)
    with pytest.raises(MeasureError, match="needs 2"):
        measure.order_time(t, [waves[f"ph{line}"] for line in range(8)], VDD / 2, P, 20, 0.0)


# HALF PERIOD MARGINS

def test_half_period_margins_known():
    t = grid(4e-9)
    clock = square(t, 0.0, P / 2)
    falls = P / 4 + P / 2  # second falling edge
    early, late = measure.half_period_margins(
        t, clock, VDD / 2, "fall", [(step(t, falls + 60e-12, False), "fall"), (step(t, falls + 150e-12, True), "rise")])
    assert early == pytest.approx(60e-12, abs=1e-12)
    assert late == pytest.approx(P / 4 - 150e-12, abs=1e-12)


def test_half_period_margins_go_negative_past_the_half_period():
    t = grid(4e-9)
    clock = square(t, 0.0, P / 2)
    falls = P / 4 + P / 2
    early, late = measure.half_period_margins(
        t, clock, VDD / 2, "fall", [(step(t, falls + 60e-12, False), "fall"), (step(t, falls + 700e-12, True), "rise")])
    assert early == pytest.approx(60e-12, abs=1e-12)
    assert late == pytest.approx(P / 4 - 700e-12, abs=1e-12)
    assert late < 0


def test_half_period_margins_need_one_edge():
    t = grid(4e-9)
    clock = square(t, 0.0, P / 2)
    with pytest.raises(MeasureError, match="0 fall crossing"):
        measure.half_period_margins(t, clock, VDD / 2, "fall", [(np.zeros_like(t), "fall")])


# BENCH

def test_divider_start(tmp_path, run):
    expected = write_all(tmp_path, stuck_anchor={5: 3 * P}, wake_anchor={2: EN[2] + 5 * P})
    code, figures, err = run()
    assert code == 0, err
    for name, start in expected.items():
        if name.startswith("en_"):
            assert figures[f"en_to_order_ns_{name[3:]}"] == pytest.approx(1e9 * start, abs=2e-3)
        else:
            assert figures[f"start_ns_{name}"] == pytest.approx(1e9 * start, abs=2e-3)
    assert figures["start_ns"] == pytest.approx(1e9 * expected["wake2"], abs=2e-3)
    assert figures["park_early_ps"] == pytest.approx(100, abs=1)
    assert figures["park_late_ps"] == pytest.approx(1e12 * P / 4 - 200, abs=1)
    for pair in "iq":
        assert figures[f"park_early_ps_{pair}"] == pytest.approx(100, abs=1)
        assert figures[f"park_late_ps_{pair}"] == pytest.approx(1e12 * P / 4 - 200, abs=1)


def test_divider_start_worst_from_a_stuck_case(tmp_path, run):
    expected = write_all(tmp_path, stuck_anchor={6: 3.2 * P}, wake_anchor={case: EN[case] + 2 * P for case in range(4)})
    code, figures, err = run()
    assert code == 0, err
    assert expected["stuck6"] > max(value for name, value in expected.items() if name not in ("stuck6",) and not name.startswith("en_"))
    assert figures["start_ns"] == pytest.approx(1e9 * expected["stuck6"], abs=2e-3)


@pytest.mark.parametrize("faulty, pair, early, late", [("wake1", "i", 40e-12, 300e-12), ("wake3", "q", 120e-12, 500e-12)])
def test_divider_start_park_margins_take_the_worst(tmp_path, run, faulty, pair, early, late):
    write_all(tmp_path, **{faulty: {"park": {pair: (early, late)}}})
    code, figures, err = run()
    assert code == 0, err
    assert figures["park_early_ps"] == pytest.approx(min(100, 1e12 * early), abs=1)
    assert figures["park_late_ps"] == pytest.approx(1e12 * (P / 4 - max(200e-12, late)), abs=1)


@pytest.mark.parametrize("early_i, early_q", [(40e-12, 70e-12), (70e-12, 40e-12)])
def test_divider_start_park_margins_of_each_pair(tmp_path, run, early_i, early_q):
    write_all(tmp_path, wake1={"park": {"i": (early_i, 200e-12)}}, wake3={"park": {"q": (early_q, 260e-12)}})
    code, figures, err = run()
    assert code == 0, err
    assert figures["park_early_ps_i"] == pytest.approx(1e12 * early_i, abs=1)
    assert figures["park_early_ps_q"] == pytest.approx(1e12 * early_q, abs=1)
    assert figures["park_early_ps"] == pytest.approx(40, abs=1)
    assert figures["park_late_ps_i"] == pytest.approx(1e12 * P / 4 - 200, abs=1)
    assert figures["park_late_ps_q"] == pytest.approx(1e12 * P / 4 - 260, abs=1)


def test_divider_start_glitch_release_is_the_worst(tmp_path, run):
    expected = write_all(tmp_path, glitch={"anchor": 14.5 * P / 2},
                         wake_anchor={case: EN[case] + 2 * P for case in range(4)})
    assert expected["glitch_release"] > max(value for name, value in expected.items()
                                            if name != "glitch_release" and not name.startswith("en_"))
    code, figures, err = run()
    assert code == 0, err
    assert figures["start_ns_glitch_release"] == pytest.approx(1e9 * expected["glitch_release"], abs=2e-3)
    assert figures["start_ns"] == pytest.approx(1e9 * expected["glitch_release"], abs=2e-3)


def test_divider_start_glitch_margins_from_the_last_release(tmp_path, run):
    second_q = 8.5 * P / 2 + P / 8
    write_all(tmp_path, glitch={"park": {"q": (2.5 * P / 2 + P / 8 + 100e-12, 3.2 * P / 2 + P / 8, second_q + 30e-12)}})
    code, figures, err = run()
    assert code == 0, err
    assert figures["park_early_ps_q"] == pytest.approx(30, abs=1)
    assert figures["park_early_ps_i"] == pytest.approx(100, abs=1)


def test_divider_start_fails_when_q_is_released_while_i_is_parked(tmp_path, run):
    first_i, second_i = 2.5 * P / 2, 8.5 * P / 2
    lag = P / 8
    write_all(tmp_path, glitch={"park": {"i": (first_i + 100e-12, 3.0 * P / 2, second_i + 100e-12),
                                         "q": (3.5 * P / 2 + lag + 100e-12, 4.2 * P / 2 + lag, second_i + lag + 100e-12)}})
    assert_fails(run(), "glitch_release.txt: the Q pair is released at .* while the I pair is parked")


def test_divider_start_fails_when_the_glitch_leaves_i_parked(tmp_path, run):
    never = STOP_GLITCH + 1e-9
    write_all(tmp_path, glitch={"park": {"i": (2.5 * P / 2 + 100e-12, 3.0 * P / 2, never),
                                         "q": (2.5 * P / 2 + P / 8 + 100e-12, 3.0 * P / 2, never)}})
    assert_fails(run(), "glitch_release.txt: PARK_I falls 0 times")


@pytest.mark.parametrize("pair", ["i", "q"])
def test_divider_start_fails_when_a_short_pulse_releases(tmp_path, run, pair):
    write_all(tmp_path, parked={"release": {pair: 3 * P}})
    assert_fails(run(), f"glitch_park.txt: the {pair.upper()} pair is released after a short EN pulse")


def test_divider_start_fails_when_a_line_moves_after_a_short_pulse(tmp_path, run):
    write_all(tmp_path, parked={"moving": 5})
    assert_fails(run(), "glitch_park.txt: line 5 moves after a short EN pulse")


@pytest.mark.parametrize("missing", ["glitch_release", "glitch_park"])
def test_divider_start_fails_on_missing_glitch_run(tmp_path, run, missing):
    write_all(tmp_path, skip={missing})
    assert_fails(run(), f"{missing}.txt: no such wave file")


def test_divider_start_fails_when_park_misses_the_half_period(tmp_path, run):
    write_all(tmp_path, wake0={"park": {"q": (100e-12, 650e-12)}})
    assert_fails(run(), "outside one opaque half period")


def test_divider_start_fails_on_q_pair_half_a_period_off(tmp_path, run):
    write_all(tmp_path, stuck4={"shifts": {line: P / 2 for line in (1, 3, 5, 7)}})
    assert_fails(run(), r"stuck4.txt: lines never in the right order")


def test_divider_start_fails_on_swapped_lines(tmp_path, run):
    write_all(tmp_path, wake2={"order": [0, 7, 2, 3, 4, 5, 6, 1]})
    assert_fails(run(), r"wake2.txt: lines never in the right order")


def test_divider_start_fails_on_missing_run(tmp_path, run):
    write_all(tmp_path, skip={"stuck3"})
    assert_fails(run(), "stuck3.txt: no such wave file")


def test_divider_start_fails_on_missing_column(tmp_path, run):
    write_all(tmp_path)
    text = (tmp_path / "wake0.txt").read_text().replace("parkb_q", "parkb_x", 1)
    (tmp_path / "wake0.txt").write_text(text)
    assert_fails(run(), "missing column")


def test_divider_start_fails_when_the_i_pair_is_never_released(tmp_path, run):
    write_all(tmp_path)
    lines = (tmp_path / "wake1.txt").read_text().splitlines()
    names = lines[0].split()
    columns = [names.index("park_i"), names.index("park_q")]
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        for column in columns:
            row[column] = f"{VDD:.8e}"
    (tmp_path / "wake1.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert_fails(run(), "wake1.txt: PARK_I falls 0 times")


def test_divider_start_needs_four_en_times(tmp_path, run):
    write_all(tmp_path)
    code = post.main(["divider_start", "--vdd", str(VDD), "--en", "3e-9,3.3e-9"])
    assert code != 0
