import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from octant import measure
from octant.measure import MeasureError

FC = 433.92e6               # carrier, Hz
FR = FC / 20                # supply ripple, Hz
SYMBOL = 16 / FC            # symbol clock period, s
LOAD = 50.0                 # ohm

MIN_CARRIER_DBM = 9.0
NO_CARRIER_DBM = -20.0
RIPPLE_V = 20e-3
RIPPLE_TOLERANCE = 0.05
PHASE_LINE_V = 0.5          # least fundamental of a rail-to-rail phase line
ORDER_TOLERANCE_DEG = 20.0
WAKE_ORDER_WINDOW = 10e-9
WAKE_FINAL_PERIODS = 3
WAKE_FLAT_DB = 0.1          # final value against the periods before it
WAKE_RISE_DB = 20.0
OWN_ERROR_LIMIT = 0.10          # a code's error against its own amplitude
LO_PERIOD = 1 / (2 * FC)
LO_PER_RIPPLE = round(2 * FC / FR)

# clock, output and name of each divider latch
LATCHES = (("lo_i", "ph6", "I master"), ("lo_ib", "ph0", "I slave"),
           ("lo_q", "ph7", "Q master"), ("lo_qb", "ph1", "Q slave"))
# segments of the measured path: LO_I to line 2, line 2 to the multiplexer node, that node to the
# slices' GPI, and GPI to GN through the slice's gate interface on VDD_PA
ALIAS_TOLERANCE = 5e-12     # s, the edge-by-edge mean against the same-sense mean
SEGMENTS = (("latch", "ph2", "I master to line 2"), ("line", "mux", "tap and transmission gate"),
            ("driver", "gpi", "driver"), ("slice", "gn", "slice gate interface"))
WEIGHTS = (1, 2, 4, 8, 16)
DRIVE_CASES = WEIGHTS + ("held",)   # held: 4 units against a top plate held by 266
MIN_SUPPLY = 1.0            # V, below this a supply column is taken as dead
CORE_FLAT_DB = 0.1          # carrier drift allowed between the halves of the core's window
START_CONFIRM_PERIODS = 2
AMPM_RAW_COUNTS = (15, 30, 92)   # the raw curve's row spans 15 to 236 units
AMPM_LEVEL = (0.5, 2.0)          # a window's output against its unit count, else a cell is dead or doubled
AMPM_PAIR_LIMIT_DEG = 10.0       # a pair against its line alone; the off-count part is about 1 degree


class BenchFailure(Exception):
    pass


def load(name, columns):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    return measure.read_wave(folder / name, columns)


def carrier_dbm(phasor):
    return measure.dbm(measure.phasor_power(phasor, LOAD))


def window_end(start, periods):
    return start + measure.whole_periods(periods) / FC


# OUTPUT STAGE

def full_code(args):
    """Output power and supply powers over the window, shared by the whole-circuit and core benches."""
    wave = load("wave.txt", ["vout", "ppa", "pdd"])
    t = wave["time"]
    stop = window_end(args.start, args.periods)

    pout = measure.phasor_power(measure.tone(t, wave["vout"], FC, args.start, args.periods), LOAD)
    if measure.dbm(pout) < NO_CARRIER_DBM:
        raise BenchFailure(f"no carrier, {measure.dbm(pout):.1f} dBm at the load")
    ppa = measure.mean(t, wave["ppa"], args.start, stop)
    pdd = measure.mean(t, wave["pdd"], args.start, stop)

    figures = {
        "pout_dbm": measure.dbm(pout),
        "de_pct": 100 * measure.drain_efficiency(pout, ppa),
        "overall_pct": 100 * measure.drain_efficiency(pout, ppa + pdd),
        "vdd_d_mw": 1e3 * pdd,
        "pa_mw": 1e3 * ppa,
    }
    return figures, t, wave


def pa_full(args):
    return full_code(args)[0]


def pa_phase(args):
    wave = load("wave.txt", ["vout"])
    phasors = []
    for line in range(8):
        start = args.start + line * args.step
        phasor = measure.tone(wave["time"], wave["vout"], FC, start, args.periods)
        if carrier_dbm(phasor) < MIN_CARRIER_DBM:
            raise BenchFailure(f"dead output on line {line}, {carrier_dbm(phasor):.1f} dBm "
                               f"in the window from {start:.6g} s")
        phasors.append(phasor)

    worst, errors = measure.phase_error(phasors)
    figures = {"phase_error_deg": worst}
    for line, error in enumerate(errors):
        figures[f"phase_{line}_deg"] = 45 * line + error
    return figures


def pa_ripple(args):
    wave = load("wave.txt", ["vout", "vdd"])
    t = wave["time"]

    ripple = abs(measure.tone(t, wave["vdd"], FR, args.start, args.ripple_periods))
    if abs(ripple - RIPPLE_V) > RIPPLE_TOLERANCE * RIPPLE_V:
        raise BenchFailure(f"ripple on vdd is {1e3 * ripple:.2f} mV at {FR / 1e6:.3f} MHz, "
                           f"the bench needs {1e3 * RIPPLE_V:.0f} mV within {100 * RIPPLE_TOLERANCE:.0f} %")
    bands = measure.sidebands(t, wave["vout"], FC, FR, args.start, args.ripple_periods)
    if carrier_dbm(bands.carrier) < MIN_CARRIER_DBM:
        raise BenchFailure(f"carrier is {carrier_dbm(bands.carrier):.1f} dBm, below {MIN_CARRIER_DBM:.0f} dBm")

    return {
        "sideband_dbc": bands.worst_dbc,
        "carrier_dbm": carrier_dbm(bands.carrier),
        "ripple_mv": 1e3 * ripple,
    }


# AM-PM

def amp_pm(args):
    """A line's phase against its own count, and the rotation that follows the units left off.

    With phi(n) the line's own part and k the turn per unit off, the 236-unit line alone as
    reference: alone(n) = phi(n) + k (236 - n) and beside line 7 pair(n) = phi(n) + k (236 - 2 n).
    """
    from octant.mapping import AMPM_STEPS, SCALE

    wave = load("wave.txt", ["vout"])
    phasors = {step: measure.tone(wave["time"], wave["vout"], FC, args.start + index * args.step, args.periods)
               for index, step in enumerate(AMPM_STEPS)}
    reference_count = max(count for count, _ in AMPM_STEPS)
    reference = phasors[(reference_count, False)]
    if carrier_dbm(reference) < MIN_CARRIER_DBM:
        raise BenchFailure(f"{reference_count} units alone give {carrier_dbm(reference):.1f} dBm, "
                           f"below {MIN_CARRIER_DBM:.0f} dBm")

    figures = {}
    alone, pair = {}, {}
    for (count, paired), phasor in phasors.items():
        expected = count / reference_count * (2 * SCALE if paired else 1)
        level = abs(phasor) / abs(reference) / expected
        if not AMPM_LEVEL[0] < level < AMPM_LEVEL[1]:
            where = "beside line 7" if paired else "alone"
            raise BenchFailure(f"{count} units {where}: output {level:.3g} times what the count gives")
        angle = float(measure.wrap_degrees(np.degrees(np.angle(phasor / reference)) - (22.5 if paired else 0)))
        (pair if paired else alone)[count] = angle
        if paired and abs(angle - alone[count]) > AMPM_PAIR_LIMIT_DEG:
            raise BenchFailure(f"{count} units beside line 7 sit {angle - alone[count]:+.1f} degrees from "
                               f"22.5 degrees past line 0 alone, so line 7 is not 45 degrees ahead")
        if count != reference_count:
            figures[f"{'pair' if paired else 'alone'}_deg_{count}"] = angle
            figures[f"{'pair' if paired else 'alone'}_level_db_{count}"] = 20 * math.log10(level)

    off = sum(count * (alone[count] - pair[count]) for count in pair) / sum(count**2 for count in pair)
    figures["off_deg_per_unit"] = off
    for count in pair:
        figures[f"own_deg_{count}"] = alone[count] - off * (reference_count - count)
    return {"raw_deg": max(abs(alone[count]) for count in AMPM_RAW_COUNTS), **figures}


# SLEEP AND WAKE

def wake_run(name, t_en, stop):
    wave = load(name, ["vout", "ph0", "ph1", "ph2", "ph3"])
    t, vout = wave["time"], wave["vout"]

    # phase order
    periods = math.floor(WAKE_ORDER_WINDOW * FC)
    lines = [measure.tone(t, wave[f"ph{line}"], FC, stop - periods / FC, periods) for line in range(4)]
    for line, phasor in enumerate(lines):
        if abs(phasor) < PHASE_LINE_V:
            raise BenchFailure(f"{name}: phase line {line} is not switching at the carrier "
                               f"({abs(phasor):.3f} V fundamental)")
    worst, errors = measure.phase_error(lines)
    if worst > ORDER_TOLERANCE_DEG:
        listed = ", ".join(f"{error:+.1f}" for error in errors)
        raise BenchFailure(f"{name}: wrong phase order, line errors {listed} deg")

    # carrier before and after EN
    final = measure.final_value(t, vout, FC, stop, WAKE_FINAL_PERIODS)
    if carrier_dbm(final) < MIN_CARRIER_DBM:
        raise BenchFailure(f"{name}: no wake-up, final carrier {carrier_dbm(final):.1f} dBm")

    # A slow tail would be judged against an unsettled final value, so the record must end flat.
    earlier = measure.final_value(t, vout, FC, stop - WAKE_FINAL_PERIODS / FC, WAKE_FINAL_PERIODS)
    drift_db = 20 * math.log10(final / earlier) if earlier > 0 else math.inf
    if abs(drift_db) > WAKE_FLAT_DB:
        raise BenchFailure(f"{name}: envelope still moving at the end of the record, {drift_db:+.2f} dB "
                           f"over the last {WAKE_FINAL_PERIODS} periods, limit {WAKE_FLAT_DB} dB")
    before = math.floor((t_en - t[0]) * FC + 1e-9)
    if before < 1:
        raise BenchFailure(f"{name}: no whole carrier period before EN at {t_en:.6g} s")
    asleep = abs(measure.tone(t, vout, FC, t_en - before / FC, before))
    rise_db = 20 * math.log10(final / asleep) if asleep > 0 else math.inf
    if rise_db < WAKE_RISE_DB:
        raise BenchFailure(f"{name}: no wake-up, carrier rises only {rise_db:.1f} dB after EN")

    # settling
    centres, amplitudes = measure.envelope(t, vout, FC, t_en - before / FC, stop)
    return measure.settle_time(centres, amplitudes, final, t_en)


def pa_wake(args):
    if len(args.en) != 4:
        raise BenchFailure(f"--en needs four EN times, got {len(args.en)}")
    wake = [wake_run(f"wake{run}.txt", t_en, args.stop) for run, t_en in enumerate(args.en)]

    figures = {"wake_ns": 1e9 * max(wake)}
    for run, time in enumerate(wake):
        figures[f"wake_ns_{run}"] = 1e9 * time
    return figures


def pa_sleep(args):
    wave = load("wave.txt", ["idd", "ipa"])
    t = wave["time"]
    idd = measure.mean(t, wave["idd"], args.start, t[-1])
    ipa = measure.mean(t, wave["ipa"], args.start, t[-1])
    return {"sleep_ua": 1e6 * (idd + ipa), "sleep_dd_ua": 1e6 * idd, "sleep_pa_ua": 1e6 * ipa}


# MAIN FUNCTION

def read_codes(path):
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"{path}: no such code file")
    codes = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        fields = text.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 3:
            raise BenchFailure(f"{path}:{number}: expected 'full amp phase', got {text.strip()!r}")
        try:
            codes.append(tuple(int(field) for field in fields))
        except ValueError:
            raise BenchFailure(f"{path}:{number}: non-numeric code {text.strip()!r}") from None
    if not codes:
        raise BenchFailure(f"{path}: no codes")
    return codes


def pa_function(args):
    try:
        from octant.mapping import commanded_vector
    except ImportError as error:
        raise BenchFailure(f"cannot load the code mapping ({error})") from None

    codes = read_codes(args.codes)
    try:
        expected = np.array([complex(commanded_vector(*code)) for code in codes])
    except (TypeError, ValueError) as error:
        raise BenchFailure(f"{args.codes}: {error}") from None
    wave = load("wave.txt", ["vout"])

    # one window of whole carrier periods per symbol
    measured = []
    for symbol in range(len(codes)):
        edge = args.first + symbol * args.symbol
        start = edge + args.settle
        if symbol == 0 and args.first_start is not None:
            start = args.first_start
        periods = math.floor((edge + args.symbol - start) * FC + 1e-9)
        if periods < 1:
            raise BenchFailure(f"symbol {symbol} has no whole carrier period after settling")
        measured.append(measure.tone(wave["time"], wave["vout"], FC, start, periods))

    result = measure.vector_error(measured, expected, np.max(np.abs(expected)))

    # Every code is also held to its own amplitude, where the full-scale figure would hide a small
    # code's miss. One code must be carried by the binary groups alone, so a dead group shows.
    if not any(binary_only(code) for code in codes):
        raise BenchFailure(f"{args.codes}: no code is carried by the binary groups alone, "
                           f"the binary groups go unchecked")
    own = np.abs(np.asarray(measured) - result.gain * expected) / np.abs(result.gain * expected)
    for index, (code, error) in enumerate(zip(codes, own)):
        if error > OWN_ERROR_LIMIT:
            what = "dead binary group: " if binary_only(code) else ""
            raise BenchFailure(f"{what}symbol {index} (amplitude {code[1]}, phase {code[2]}) is off by "
                               f"{100 * error:.0f} % of its own amplitude, limit {100 * OWN_ERROR_LIMIT:.0f} %")

    figures = {"vector_error_pct": result.worst_pct}
    for index, error in enumerate(result.errors_pct):
        figures[f"vector_error_pct_{index}"] = error
        figures[f"own_error_pct_{index}"] = 100 * own[index]
    return figures


def binary_only(code):
    """Whether a code turns on no unary cell, so the binary groups alone carry it."""
    from octant.mapping import UNARY_CELLS, selections

    full, amp, phase = code
    if full or amp == 0:
        return False
    _, off = selections(full, amp, phase)
    return bool(np.all(off[:UNARY_CELLS]))


# TECHNIQUE

def pa_backoff(args):
    wave = load("wave.txt", ["vout", "ppa"])
    t = wave["time"]

    efficiency = []
    for window, start in enumerate((args.start0, args.start1)):
        pout = measure.phasor_power(measure.tone(t, wave["vout"], FC, start, args.periods), LOAD)
        if measure.dbm(pout) < NO_CARRIER_DBM:
            raise BenchFailure(f"no carrier in window {window}, {measure.dbm(pout):.1f} dBm")
        ppa = measure.mean(t, wave["ppa"], start, window_end(start, args.periods))
        efficiency.append(measure.drain_efficiency(pout, ppa))

    return {
        "de_ratio": efficiency[1] / efficiency[0],
        "de0_pct": 100 * efficiency[0],
        "de1_pct": 100 * efficiency[1],
    }


# LO PATH

def lo_path(args):
    columns = ["lo_i", "lo_ib", "lo_q", "lo_qb", "ph0", "ph1", "ph2", "ph6", "ph7", "mux", "gpi", "gn", "vdd",
               "vfilter", "vddlo"]
    wave = load("lo_path.txt", columns)
    t = wave["time"]
    level = args.vdd / 2
    count = round(args.ripple_periods * LO_PER_RIPPLE)
    stop = args.start + count * LO_PERIOD

    # the NMOS gate stage sits on VDD_PA
    def edges(name, edge="both"):
        return measure.crossings(t, wave[name], args.vpa / 2 if name == "gn" else level, edge)

    def caused(name, causes, what, limit=LO_PERIOD / 2):
        try:
            return measure.caused_delays(causes, edges(name), limit)
        except MeasureError as error:
            raise BenchFailure(f"{what}: {error}") from None

    # Each supply is averaged over LO periods to drop the switching. That scales the ripple by
    # sinc(pi FR T), which is undone here.
    boxcar = math.sin(math.pi * FR * LO_PERIOD) / (math.pi * FR * LO_PERIOD)
    centres, vdd = measure.period_means(t, wave["vdd"], args.start, LO_PERIOD, count)
    ripple = measure.modulation(centres, vdd, FR, args.start, args.ripple_periods) / boxcar
    if abs(abs(ripple) - RIPPLE_V) > RIPPLE_TOLERANCE * RIPPLE_V:
        raise BenchFailure(f"ripple on vdd is {1e3 * abs(ripple):.2f} mV at {FR / 1e6:.3f} MHz, "
                           f"the bench needs {1e3 * RIPPLE_V:.0f} mV within {100 * RIPPLE_TOLERANCE:.0f} %")
    _, vddlo = measure.period_means(t, wave["vddlo"], args.start, LO_PERIOD, count)
    vddlo_ripple = measure.modulation(centres, vddlo, FR, args.start, args.ripple_periods) / boxcar

    # latches, each from the LO edge that opens it
    worst_latch = 0.0
    for clock, output, latch in LATCHES:
        opening = edges(clock, "rise")
        opening = opening[(opening >= args.start) & (opening < stop)]
        worst_latch = max(worst_latch, float(np.max(caused(output, opening, f"latch {latch}"))))

    # Path segments, each from the crossing that the previous one caused. A latch must pass within
    # half an LO period; past the latch a segment only has to answer before the next edge.
    lo = edges("lo_i", "rise")
    lo = lo[(lo >= args.start) & (lo < stop)]
    segments = {}
    cause = lo
    for name, node, what in SEGMENTS:
        segments[name] = caused(node, cause, what, LO_PERIOD / 2 if name == "latch" else LO_PERIOD)
        cause = cause + segments[name]
    path = cause - lo

    # Paired edge by edge, a segment past the latches could alias by an LO period. GN follows the
    # multiplexer node in sense, and edges of one sense are a carrier period apart, so their delay
    # shows it.
    same_sense = np.concatenate([measure.edge_delays(t, wave["mux"], wave["gn"], level, args.vpa / 2, edge,
                                                     args.start, stop) for edge in ("rise", "fall")])
    paired = segments["driver"] + segments["slice"]
    if abs(float(np.mean(same_sense)) - float(np.mean(paired))) > ALIAS_TOLERANCE:
        raise BenchFailure(f"the multiplexer node to GN reads {1e12 * float(np.mean(paired)):.0f} ps edge by edge "
                           f"but {1e12 * float(np.mean(same_sense)):.0f} ps from edges of the same sense")

    def sensitivity(delays):
        return abs(measure.modulation(lo, 1e12 * delays, FR, args.start, args.ripple_periods)) / (1e3 * abs(ripple))

    phase = measure.modulation(lo, path, FR, args.start, args.ripple_periods) / ripple
    return {
        "sensitivity_ps_per_mv": sensitivity(path),
        "latch_ps_per_mv": sensitivity(segments["latch"]),
        "line_ps_per_mv": sensitivity(segments["line"]),
        "driver_ps_per_mv": sensitivity(segments["driver"]),
        "slice_ps_per_mv": sensitivity(segments["slice"]),
        "sensitivity_phase_deg": math.degrees(math.atan2(phase.imag, phase.real)),
        "lo_path_ps": 1e12 * float(np.mean(path)),
        "latch_ps": 1e12 * worst_latch,
        "line_ps": 1e12 * float(np.mean(segments["line"])),
        "driver_ps": 1e12 * float(np.mean(segments["driver"])),
        "slice_ps": 1e12 * float(np.mean(segments["slice"])),
        "vddlo_v": measure.mean(t, wave["vddlo"], args.start, stop),
        "lo_header_mv": 1e3 * measure.mean(t, wave["vfilter"] - wave["vddlo"], args.start, stop),
        "vddlo_ripple_mv": 1e3 * abs(vddlo_ripple),
        "ripple_mv": 1e3 * abs(ripple),
    }


# DRIVERS

def gate_timing(t, wave, weight, vdd, vpa, start, stop, periods):
    """Delays from the multiplexer node to GN, and the lead of the turning-off gate, for each edge."""
    mux, gn, gp = (wave[f"{name}{weight}"] for name in ("mux", "gn", "gp"))
    timing = {}
    for edge in ("rise", "fall"):
        edges = measure.crossings(t, mux, vdd / 2, edge)
        count = np.count_nonzero((edges >= start) & (edges < stop))
        if count != periods:
            raise BenchFailure(f"weight {weight}: {count} {edge} edge(s) of the multiplexer node in "
                               f"{periods} carrier periods")
        to_gn = measure.edge_delays(t, mux, gn, vdd / 2, vpa / 2, edge, start, stop)
        to_gp = measure.edge_delays(t, mux, gp, vdd / 2, vpa / 2, edge, start, stop)
        if max(np.max(to_gn), np.max(to_gp)) >= 0.5 / FC:
            raise BenchFailure(f"weight {weight}: a gate answers a {edge} edge of the multiplexer node "
                               f"only after half a carrier period")
        # NMOS turns on at the rising edge, so gp must lead there and GN at the falling edge.
        lead = to_gn - to_gp if edge == "rise" else to_gp - to_gn
        timing[edge] = (float(np.mean(to_gn)), lead)
    return timing


def bottom_delays(t, wave, case, vdd, vpa, start, stop):
    """Delay from the multiplexer node to the bottom plate's mid-swing, which moves the other way."""
    return {edge: float(np.mean(measure.edge_delays(t, wave[f"mux{case}"], -wave[f"bot{case}"],
                                                    vdd / 2, -vpa / 2, edge, start, stop)))
            for edge in ("rise", "fall")}


def drive_skew(args):
    stages = args.stages.split(",")
    names = ["vdd", "vpa", "bot16", "botheld"] + [
        f"{name}{case}" for case in DRIVE_CASES
        for name in ["mux", "gn", "gp", "ipa"] + [f"i{side}{stage}" for stage in stages for side in "pn"]]
    wave = load("wave.txt", names)
    t = wave["time"]
    stop = window_end(args.start, args.periods)
    vdd = measure.mean(t, wave["vdd"], args.start, stop)
    vpa = measure.mean(t, wave["vpa"], args.start, stop)
    if min(vdd, vpa) < MIN_SUPPLY:
        raise BenchFailure(f"supplies at {vdd:.3f} V and {vpa:.3f} V, the bench needs both above {MIN_SUPPLY} V")

    figures = {}
    delays = {"rise": [], "fall": []}
    leads = []
    crowbar = []
    for case in DRIVE_CASES:
        timing = gate_timing(t, wave, case, vdd, vpa, args.start, stop, args.periods)
        for edge, (delay, lead) in timing.items():
            if case in WEIGHTS:
                delays[edge].append(delay)
            figures[f"delay_{edge}_ps_{case}"] = 1e12 * delay
            figures[f"lead_{edge}_ps_{case}"] = 1e12 * float(np.min(lead))
            leads.append(lead)

        # crowbar through the switch and every gate stage on VDD_PA
        shoot = sum(measure.overlap_charge(t, wave[f"ip{stage}{case}"], wave[f"in{stage}{case}"], args.start, stop)
                    for stage in stages)
        drawn = measure.charge(t, wave[f"ipa{case}"], args.start, stop)
        if drawn - shoot <= 0:
            raise BenchFailure(f"weight {case}: no switching charge from VDD_PA ({1e15 * drawn:.2f} fC drawn, "
                               f"{1e15 * shoot:.2f} fC of it crowbar)")
        crowbar.append(100 * shoot / (drawn - shoot))
        figures[f"crowbar_pct_{case}"] = crowbar[-1]

    # A few units against a held top plate are slower than a full cell into its resistor.
    bottom = {case: bottom_delays(t, wave, case, vdd, vpa, args.start, stop) for case in (16, "held")}
    for case, edges in bottom.items():
        for edge, delay in edges.items():
            figures[f"bottom_{edge}_ps_{case}"] = 1e12 * delay
    held_lag = max(bottom["held"][edge] - bottom[16][edge] for edge in ("rise", "fall"))

    leads = np.concatenate(leads)
    return {
        "spread_ps": 1e12 * max(max(values) - min(values) for values in delays.values()),
        "skew_ps": 1e12 * float(np.max(leads)),
        "lead_ps": 1e12 * float(np.min(leads)),
        "crowbar_pct": max(crowbar),
        "held_lag_ps": 1e12 * held_lag,
        **figures,
    }


# DIVIDER START

START_COLUMNS = ["lo_i", "lo_q", "park_i", "parkb_i", "park_q", "parkb_q"] + [f"ph{line}" for line in range(8)]


def after(t, wave, since):
    keep = t >= since
    return t[keep], {name: values[keep] for name, values in wave.items()}


def check_q_after_i(name, t, wave, vdd):
    for fall in measure.crossings(t, wave["park_q"], vdd / 2, "fall"):
        if np.interp(fall, t, wave["park_i"]) >= vdd / 2:
            raise BenchFailure(f"{name}: the Q pair is released at {1e9 * fall:.3f} ns while the I pair is parked")


def start_run(name, vdd, release, mode):
    wave = load(name, START_COLUMNS)
    t = wave["time"]

    # A start from sleep is timed from the I pair's release, the fall of PARK_I, not from EN. After
    # an EN glitch only the last release counts, the one after PARK_I last rose.
    if mode != "stuck":
        check_q_after_i(name, t, wave, vdd)
        since = {pair: t[0] for pair in "iq"}
        if mode == "glitch":
            for pair in "iq":
                rises = measure.crossings(t, wave[f"park_{pair}"], vdd / 2, "rise")
                since[pair] = rises[-1] if len(rises) else t[0]
        falls = measure.crossings(t, wave["park_i"], vdd / 2, "fall")
        falls = falls[falls >= since["i"]]
        if len(falls) != 1:
            raise BenchFailure(f"{name}: PARK_I falls {len(falls)} times, the I pair needs exactly one release")
        release = float(falls[0])
    lines = [wave[f"ph{line}"] for line in range(8)]
    try:
        start = measure.order_time(t, lines, vdd / 2, 1 / FC, ORDER_TOLERANCE_DEG, release,
                                   START_CONFIRM_PERIODS)
    except MeasureError as error:
        raise BenchFailure(f"{name}: lines never in the right order ({error})") from None
    if mode == "stuck":
        return start, release, {}

    # both park signals of a pair inside one opaque half period of its master
    margins = {}
    for pair, clock in (("i", "lo_i"), ("q", "lo_q")):
        t_pair, pair_wave = after(t, wave, since[pair])
        early, late = measure.half_period_margins(
            t_pair, pair_wave[clock], vdd / 2, "fall",
            [(pair_wave[f"park_{pair}"], "fall"), (pair_wave[f"parkb_{pair}"], "rise")])
        if early <= 0 or late <= 0:
            raise BenchFailure(f"{name}: PARK and PARKB of the {pair.upper()} pair change outside one opaque "
                               f"half period ({1e12 * early:.0f} ps after it opens, {1e12 * late:.0f} ps "
                               f"before it closes)")
        margins[pair] = (early, late)
    return start, release, margins


def check_parked(name, vdd):
    wave = load(name, START_COLUMNS)
    t = wave["time"]
    for pair in "iq":
        if np.min(wave[f"park_{pair}"]) < vdd / 2 or np.max(wave[f"parkb_{pair}"]) > vdd / 2:
            raise BenchFailure(f"{name}: the {pair.upper()} pair is released after a short EN pulse")
    for line in range(8):
        if len(measure.crossings(t, wave[f"ph{line}"], vdd / 2)):
            raise BenchFailure(f"{name}: line {line} moves after a short EN pulse")


def divider_start(args):
    if len(args.en) != 4:
        raise BenchFailure(f"--en needs four EN times, got {len(args.en)}")
    figures = {}
    runs = [(f"stuck{case}", 0.0, "stuck") for case in range(args.stuck)]
    runs += [(f"wake{case}", t_en, "wake") for case, t_en in enumerate(args.en)]
    runs += [("glitch_release", 0.0, "glitch")]
    margins = {"i": [], "q": []}
    from_en = {}
    for name, t_en, mode in runs:
        start, release, run_margins = start_run(f"{name}.txt", args.vdd, t_en, mode)
        figures[f"start_ns_{name}"] = 1e9 * start
        if mode == "wake":
            from_en[f"en_to_order_ns_{name}"] = 1e9 * (release + start - t_en)
        for pair, margin in run_margins.items():
            margins[pair].append(margin)
    check_parked("glitch_park.txt", args.vdd)

    figures = {"start_ns": max(figures.values()), **figures, **from_en}
    figures["park_early_ps"] = 1e12 * min(early for pair in "iq" for early, _ in margins[pair])
    figures["park_late_ps"] = 1e12 * min(late for pair in "iq" for _, late in margins[pair])
    for pair in "iq":
        figures[f"park_early_ps_{pair}"] = 1e12 * min(early for early, _ in margins[pair])
        figures[f"park_late_ps_{pair}"] = 1e12 * min(late for _, late in margins[pair])
    return figures


# CORE

def core_full(args):
    if args.periods < 2 or args.periods % 2:
        raise BenchFailure(f"--periods must be even, so that the window splits into two halves, got {args.periods}")
    figures, t, wave = full_code(args)
    half = args.periods // 2

    # The core switches from the first edge with the network at rest, so the window must lie past
    # the network's ring-up. Its two halves are compared to catch a window that starts too early.
    first = abs(measure.tone(t, wave["vout"], FC, args.start, half))
    second = abs(measure.tone(t, wave["vout"], FC, window_end(args.start, half), half))
    drift_db = 20 * math.log10(second / first) if min(first, second) > 0 else math.inf
    if abs(drift_db) > CORE_FLAT_DB:
        raise BenchFailure(f"output still settling, the carrier moves {drift_db:+.2f} dB between the halves "
                           f"of the window, limit {CORE_FLAT_DB} dB")
    if not figures["vdd_d_mw"] > 0:
        raise BenchFailure(f"VDD_D power is {figures['vdd_d_mw']:.4g} mW, the drivers must draw power")

    figures["drift_db"] = drift_db
    return figures


# COMMAND LINE

def time_list(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of times: {text!r}") from None


def parser():
    top = argparse.ArgumentParser(prog="python3 -m octant.post")
    benches = top.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("pa_full")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--periods", type=int, required=True)
    bench.set_defaults(run=pa_full)

    bench = benches.add_parser("pa_phase")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--step", type=float, required=True)
    bench.add_argument("--periods", type=int, required=True)
    bench.set_defaults(run=pa_phase)

    bench = benches.add_parser("pa_ripple")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--ripple-periods", type=int, default=2)
    bench.set_defaults(run=pa_ripple)

    bench = benches.add_parser("amp_pm")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--step", type=float, required=True)
    bench.add_argument("--periods", type=int, required=True)
    bench.set_defaults(run=amp_pm)

    bench = benches.add_parser("pa_wake")
    bench.add_argument("--en", type=time_list, required=True)
    bench.add_argument("--stop", type=float, required=True)
    bench.set_defaults(run=pa_wake)

    bench = benches.add_parser("pa_sleep")
    bench.add_argument("--start", type=float, required=True)
    bench.set_defaults(run=pa_sleep)

    bench = benches.add_parser("pa_function")
    bench.add_argument("--first", type=float, required=True)
    bench.add_argument("--first-start", type=float)
    bench.add_argument("--symbol", type=float, default=SYMBOL)
    bench.add_argument("--settle", type=float, default=10e-9)
    bench.add_argument("--codes", default="benches/pa_function.codes")
    bench.set_defaults(run=pa_function)

    bench = benches.add_parser("pa_backoff")
    bench.add_argument("--start0", type=float, required=True)
    bench.add_argument("--start1", type=float, required=True)
    bench.add_argument("--periods", type=int, required=True)
    bench.set_defaults(run=pa_backoff)

    bench = benches.add_parser("lo_path")
    bench.add_argument("--vdd", type=float, required=True)
    bench.add_argument("--vpa", type=float, required=True)
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--ripple-periods", type=int, default=2)
    bench.set_defaults(run=lo_path)

    bench = benches.add_parser("drive_skew")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--periods", type=int, required=True)
    bench.add_argument("--stages", required=True,
                       help="device current pairs on VDD_PA, e.g. s,n,b for columns ips/ins, ipn/inn, ipb/inb")
    bench.set_defaults(run=drive_skew)

    bench = benches.add_parser("core_full")
    bench.add_argument("--start", type=float, required=True)
    bench.add_argument("--periods", type=int, required=True)
    bench.set_defaults(run=core_full)

    bench = benches.add_parser("divider_start")
    bench.add_argument("--vdd", type=float, required=True)
    bench.add_argument("--stuck", type=int, default=8)
    bench.add_argument("--en", type=time_list, required=True)
    bench.set_defaults(run=divider_start)

    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        figures = args.run(args)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise BenchFailure(f"figure(s) not finite: {', '.join(bad)}")
    except (MeasureError, BenchFailure) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
