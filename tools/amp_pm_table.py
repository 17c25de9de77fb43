#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from make_cosim import wrap

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "tools/amp_pm_table.py"
RECORD = "results/amp_pm.csv"
LIMITS = "signoff/echelon_octant.limits.toml"
SVH = "rtl/octant_amp_pm.svh"
MODULE = "octant/amp_pm_table.py"

# BENCH COUNTS
REFERENCE_UNITS = 236
BENCH_UNITS = (92, 30, 15, 4, 1)
MAX_COUNT = 255

# FIXED-POINT FORMAT
# Angles are counted in 1/64 of the 5.625 degree phase step, 4096 to a turn.
STEPS_PER_PHASE_STEP = 64
ANGLE_DEGREES = 5.625 / STEPS_PER_PHASE_STEP
EIGHTH_TURN = 8 * STEPS_PER_PHASE_STEP
PHASE_LIMIT = 192             # |phase(n)| below 16.875 degrees
OFF_RATE_BITS = 10            # off rate in 1/1024 angle step per unit
OFF_RATE_LIMIT = 512          # |rotation| below 118 angle steps
FACTOR_BITS = 18
RATIO_BITS = 16
FACTOR_ANGLES = 1024          # a quarter turn
RATIO_FIRST = EIGHTH_TURN - 2 * PHASE_LIMIT
RATIO_COUNT = 4 * PHASE_LIMIT

FIGURE = re.compile(r"(own|alone|pair)_deg_(\d+)|(alone|pair)_level_db_(\d+)|off_deg_per_unit|raw_deg")


class RecordError(Exception):
    pass


# RECORD

def corner_names(limits=ROOT / LIMITS):
    with open(limits, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise RecordError(f"{limits}: no corners")
    return corners


def read_record(path, corners):
    """{corner: {figure: value}} of an AM-PM record, every needed figure at every corner."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    rows = [(number, line) for number, line in rows if line and not line.startswith("#")]
    if not rows or rows[0][1].replace(" ", "") != "corner,figure,value":
        raise RecordError(f"{path}: the first row must be 'corner,figure,value'")

    values = {corner: {} for corner in corners}
    for number, line in rows[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: expected corner,figure,value, got {line!r}")
        corner, figure, text = fields
        if corner not in values:
            raise RecordError(f"{path}:{number}: unknown corner {corner!r}")
        if not FIGURE.fullmatch(figure):
            raise RecordError(f"{path}:{number}: unknown figure {figure!r}")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: value {text!r} is not finite")
        if figure in values[corner]:
            raise RecordError(f"{path}:{number}: {figure} at {corner} given twice")
        values[corner][figure] = value

    needed = [f"own_deg_{units}" for units in BENCH_UNITS] + ["off_deg_per_unit"]
    missing = [f"{figure} at {corner}" for corner in corners for figure in needed
               if figure not in values[corner]]
    if missing:
        raise RecordError(f"{path}: missing {', '.join(missing)}")
    return values


# TABLE

def midpoints(values):
    """Own phase in degrees at each bench count and the off rate, midway between the corners."""
    def middle(figure):
        spread = [corner[figure] for corner in values.values()]
        return (max(spread) + min(spread)) / 2

    own = {REFERENCE_UNITS: 0.0}
    own.update({units: middle(f"own_deg_{units}") for units in BENCH_UNITS})
    return own, middle("off_deg_per_unit")


def interpolate(own):
    """Own phase in degrees for every count 0..255, piecewise linear between the bench counts.

    Count 0 takes the phase of count 1, because the next unit on an empty line arrives with it.
    Above the reference the last segment is extended.
    """
    points = sorted(own.items())
    curve = []
    for count in range(MAX_COUNT + 1):
        count_used = max(count, points[0][0])
        index = next((i for i in range(1, len(points)) if count_used <= points[i][0]), len(points) - 1)
        (low, low_phase), (high, high_phase) = points[index - 1], points[index]
        curve.append(low_phase + (high_phase - low_phase) * (count_used - low) / (high - low))
    return curve


def nearest(value):
    return math.floor(value + 0.5)


def quantised(values):
    own, off_rate = midpoints(values)
    phases = tuple(nearest(phase / ANGLE_DEGREES) for phase in interpolate(own))
    off_steps = nearest(off_rate / ANGLE_DEGREES * 2**OFF_RATE_BITS)
    worst = max(phases, key=abs)
    if not -PHASE_LIMIT <= worst < PHASE_LIMIT:
        raise RecordError(f"own phase {worst * ANGLE_DEGREES:.2f} deg is beyond the table's "
                          f"{PHASE_LIMIT * ANGLE_DEGREES:.3f} deg")
    if not -OFF_RATE_LIMIT <= off_steps < OFF_RATE_LIMIT:
        raise RecordError(f"off rate {off_rate:.5f} deg per unit is beyond the table's "
                          f"{OFF_RATE_LIMIT * ANGLE_DEGREES / 2**OFF_RATE_BITS:.5f}")
    return phases, off_steps


def factors():
    """cos(22.5) sin(x) / sin(45) in Q1.18 over a quarter turn."""
    scale = math.cos(math.pi / 8) / math.sin(math.pi / 4) * 2**FACTOR_BITS
    return tuple(nearest(scale * math.sin(angle * math.pi / 2048)) for angle in range(FACTOR_ANGLES))


def ratios():
    """sin(45) / sin(x) in Q2.16 for x from RATIO_FIRST angle steps."""
    scale = math.sin(math.pi / 4) * 2**RATIO_BITS
    return tuple(nearest(scale / math.sin((RATIO_FIRST + index) * math.pi / 2048))
                 for index in range(RATIO_COUNT))


# RESIDUALS

def residual_table(values, phases, off_steps):
    corners = list(values)
    lines = ["Own phase, deg (corner minus table), and the raw spread between corners",
             "| n | " + " | ".join(corners) + " | table | spread |",
             "|---|" + "---|" * (len(corners) + 2)]
    for units in BENCH_UNITS:
        table = phases[units] * ANGLE_DEGREES
        raw = [values[corner][f"own_deg_{units}"] for corner in corners]
        lines.append(f"| {units} | " + " | ".join(f"{value - table:+.2f}" for value in raw)
                     + f" | {table:.3f} | {max(raw) - min(raw):.2f} |")
    table = off_steps * ANGLE_DEGREES / 2**OFF_RATE_BITS
    raw = [values[corner]["off_deg_per_unit"] for corner in corners]
    lines.append("| off, deg/unit | " + " | ".join(f"{value - table:+.5f}" for value in raw)
                 + f" | {table:.5f} | {max(raw) - min(raw):.5f} |")
    span = REFERENCE_UNITS - 15
    lines.append(f"| off from 15 to {REFERENCE_UNITS} units, deg | "
                 + " | ".join(f"{(value - table) * span:+.2f}" for value in raw)
                 + f" | {table * span:.3f} | {(max(raw) - min(raw)) * span:.2f} |")
    return "\n".join(lines)


# GENERATED FILES

def case_function(name, width, index_bits, entries, signed=False):
    kind = f"logic signed [{width - 1}:0]" if signed else f"logic [{width - 1}:0]"
    lines = [f"function automatic {kind} {name}(input logic [{index_bits - 1}:0] index);", "  case (index)"]
    for index, value in enumerate(entries):
        literal = f"-{width}'sd{-value}" if value < 0 else f"{width}'{'s' if signed else ''}d{value}"
        lines.append(f"    {index_bits}'d{index}: {name} = {literal};")
    lines += [f"    default: {name} = '0;", "  endcase", "endfunction", ""]
    return lines


def svh_text(phases, off_steps, source):
    return "\n".join([
        f"// Generated by {SCRIPT} from {source}. Do not edit.",
        f"localparam int STEPS_PER_PHASE_STEP = {STEPS_PER_PHASE_STEP};",
        f"localparam int REFERENCE_UNITS      = {REFERENCE_UNITS};",
        f"localparam int FACTOR_BITS          = {FACTOR_BITS};",
        f"localparam int RATIO_BITS           = {RATIO_BITS};",
        f"localparam int RATIO_FIRST          = {RATIO_FIRST};",
        f"localparam int OFF_RATE_BITS        = {OFF_RATE_BITS};",
        f"localparam logic signed [10:0] OFF_RATE = {'-' if off_steps < 0 else ''}11'sd{abs(off_steps)};",
        "",
        "// own phase of a line against its count, in angle steps",
        *case_function("own_phase", 9, 8, phases, signed=True),
        "// cos(22.5) sin(x) / sin(45), Q1.18",
        *case_function("angle_factor", 19, 10, factors()),
        "// sin(45) / sin(RATIO_FIRST + index), Q2.16",
        *case_function("spread_ratio", 18, 10, ratios()),
    ])


def module_text(phases, off_steps, source):
    return "\n".join([
        f"# Generated by {SCRIPT} from {source}. Do not edit.",
        f"STEPS_PER_PHASE_STEP = {STEPS_PER_PHASE_STEP}",
        f"REFERENCE_UNITS = {REFERENCE_UNITS}",
        f"FACTOR_BITS = {FACTOR_BITS}",
        f"RATIO_BITS = {RATIO_BITS}",
        f"RATIO_FIRST = {RATIO_FIRST}",
        f"OFF_RATE_BITS = {OFF_RATE_BITS}",
        f"OFF_RATE = {off_steps}",
        "",
        "OWN_PHASES = (",
        *wrap([f"{value}," for value in phases], "    "),
        ")",
        "",
        "FACTORS = (",
        *wrap([f"{value}," for value in factors()], "    "),
        ")",
        "",
        "RATIOS = (",
        *wrap([f"{value}," for value in ratios()], "    "),
        ")",
        "",
    ])


def generate(record, corners):
    values = read_record(record, corners)
    phases, off_steps = quantised(values)
    return values, phases, off_steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="AM-PM table of the decoder from the line bench's record.")
    parser.add_argument("--record", default=RECORD)
    parser.add_argument("--svh", default=SVH)
    parser.add_argument("--module", default=MODULE)
    parser.add_argument("--check", action="store_true", help="fail if either file differs from the record")
    parser.add_argument("--zero", action="store_true", help="write a table with no correction, from no record")
    args = parser.parse_args(argv)

    if args.zero:
        source = "no record (zero correction)"
        values, phases, off_steps = None, (0,) * (MAX_COUNT + 1), 0
    else:
        source = args.record
        try:
            values, phases, off_steps = generate(args.record, corner_names())
        except (RecordError, OSError, tomllib.TOMLDecodeError) as error:
            print(f"{SCRIPT}: {error}", file=sys.stderr)
            return 1

    texts = {args.svh: svh_text(phases, off_steps, source),
             args.module: module_text(phases, off_steps, source)}
    if args.check:
        stale = [path for path, text in texts.items()
                 if not Path(path).is_file() or Path(path).read_text() != text]
        if stale:
            print(f"{SCRIPT}: {', '.join(stale)} not generated from {args.record}; "
                  f"run python3 {SCRIPT}", file=sys.stderr)
            return 1
        return 0

    for path, text in texts.items():
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    if values:
        print(residual_table(values, phases, off_steps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
