#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.decoder_sim import ROOT, figure, simulate, work_folder  # noqa: E402

BENCH = ROOT / "tests" / "decoder" / "decoder_reset.sv"


def main():
    output = simulate(BENCH, work_folder("decoder_reset_"))
    print(f"unknown_outputs = {figure(output, 'unknown_outputs')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
