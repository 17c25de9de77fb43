import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECODER_RTL = ROOT / "rtl" / "octant_decoder.sv"
TIMEOUT = 600


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(2)


def work_folder(prefix):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)
    return Path(tempfile.mkdtemp(prefix=prefix))


def run(command, log, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        fail(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        fail(f"{what} timed out after {TIMEOUT} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{what} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(bench, folder, plusargs=()):
    """Compile a testbench with the decoder in Icarus and return what it printed."""
    name = Path(bench).stem
    vvp = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(vvp), str(bench), str(DECODER_RTL)],
        folder / f"{name}_compile.log", "iverilog")
    return run(["vvp", "-n", str(vvp), *plusargs], folder / f"{name}.log", "vvp")


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(found) != 1:
        fail(f"expected one '{name} = N' line from the bench")
    return int(found[0])
