import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from octant.mapping import selections

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))

import make_cosim  # noqa: E402

PERIOD_NS = 1e3 / 27.12
RESET_RELEASE_NS = 5.0


def output_levels(full, amp, phase):
    sel, off = selections(full, amp, phase)
    return np.concatenate([sel.ravel(), 1 - sel.ravel(), off])


def deck(build, names, stop_ns, data):
    loads = "".join(f"C{name} {name} 0 10f\n" for name in names)
    vectors = " ".join(f"v({name})" for name in names)
    return f"""decoder cosimulation bit order
.param vdd=1.8
Vclk clk 0 PULSE(0 {{vdd}} {PERIOD_NS / 2:.4f}n 50p 50p {PERIOD_NS / 2 - 0.05:.4f}n {PERIOD_NS:.4f}n)
Vrst rst_n 0 PWL(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.05}n {{vdd}})
.include {build}/cosim_here.inc
{loads}
.control
set num_threads=1
tran 0.1n {stop_ns:.3f}n
linearize
wrdata {data} {vectors}
.endc
.end
"""


def test_cosim_nodes_follow_model(tmp_path):
    build = tmp_path / "build"
    subprocess.run(["make", "--no-print-directory", "-f", "mk/logic.mk", f"BUILD={build}",
                    f"{build}/decoder_cosim.inc"], cwd=ROOT, check=True, timeout=300)

    # ngspice lowers the case of the path in sim_args, so the wrapper is reached through a link here,
    # as signoff does for the benches.
    (tmp_path / "cosim.vvp").symlink_to(build / "octant_function_cosim.vvp")
    include = (build / "decoder_cosim.inc").read_text()
    (build / "cosim_here.inc").write_text(re.sub(r'sim_args=\["[^"]*"\]', 'sim_args=["./cosim.vvp"]', include))

    names = make_cosim.output_bits()
    codes = make_cosim.read_codes(ROOT / "benches" / "pa_function.codes")
    edges = len(codes) + 2
    data = tmp_path / "levels.txt"
    netlist = tmp_path / "cosim.cir"
    netlist.write_text(deck(build, names, (edges + 1) * PERIOD_NS, data))
    subprocess.run(["ngspice", "-b", str(netlist)], cwd=tmp_path, check=True, timeout=600,
                   stdout=subprocess.DEVNULL)

    table = np.loadtxt(data)
    assert table.shape[1] == 2 * len(names)
    time_ns = table[:, 0] * 1e9
    levels = table[:, 1::2] > 0.9

    # reset state, then code n - 1 half a period after rising edge n
    samples = [(PERIOD_NS / 4, np.array([0] * 184 + [1] * 184 + [1] * 23))]
    for edge in range(1, edges + 1):
        code = codes[min(edge - 1, len(codes) - 1)]
        samples.append((edge * PERIOD_NS, output_levels(*code)))

    for when, expected in samples:
        row = np.searchsorted(time_ns, when)
        wrong = [names[bit] for bit in np.flatnonzero(levels[row] != expected.astype(bool))]
        assert not wrong, f"at {when:.1f} ns: {wrong[:8]}"


def test_decoder_card_fits_token_table(tmp_path):
    include = make_cosim.include_text("./cosim.vvp")
    card = include[include.index("Adecoder ["):include.index("decoder_cosim\n", include.index("Adecoder ["))]
    tokens = make_cosim.card_tokens(" ".join(line.lstrip("+ ") for line in card.splitlines()))
    assert len(tokens) + 1 <= make_cosim.MAX_CARD_TOKENS
    assert 2 * make_cosim.MAX_CARD_TOKENS + 3 < 512
