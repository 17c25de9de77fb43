import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def run_tool(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_every_code_matches_model(tmp_path):
    figures = run_tool("decoder_bench.py", tmp_path)
    assert list(figures) == ["failures", "vectors"]
    assert figures["failures"] == "0"
    assert int(figures["vectors"]) == 2 * 256 * 64


def test_reset_leaves_no_unknown_output(tmp_path):
    assert run_tool("decoder_reset.py", tmp_path) == {"unknown_outputs": "0"}
