#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from octant.mapping import selections  # noqa: E402
from tools.decoder_sim import ROOT, fail, figure, simulate, work_folder  # noqa: E402

BENCH = ROOT / "tests" / "decoder" / "decoder_bench.sv"


def output_word(full, amp, phase):
    """{off, sel_n, sel} as the decoder drives it."""
    sel, off = selections(full, amp, phase)
    bits = np.concatenate([sel.ravel(), 1 - sel.ravel(), off]).astype(np.uint8)
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


def main():
    folder = work_folder("decoder_bench_")

    # Every amplitude and phase code, then the full-code state, in a fixed shuffled order.
    codes = [(full, amp, phase) for full in (0, 1) for amp in range(256) for phase in range(64)]
    order = np.random.default_rng(1).permutation(len(codes))
    codes = [codes[index] for index in order]

    codes_file = folder / "decoder_codes.hex"
    expected_file = folder / "decoder_expected.hex"
    codes_file.write_text("".join(f"{full << 14 | amp << 6 | phase:04x}\n" for full, amp, phase in codes))
    expected_file.write_text("".join(f"{output_word(*code):098x}\n" for code in codes))

    output = simulate(BENCH, folder, [f"+codes={codes_file}", f"+expected={expected_file}",
                                      f"+count={len(codes)}"])
    failures = figure(output, "failures")
    vectors = figure(output, "vectors")
    if vectors != len(codes):
        fail(f"the bench checked {vectors} of {len(codes)} vectors")

    print(f"failures = {failures}")
    print(f"vectors = {vectors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
