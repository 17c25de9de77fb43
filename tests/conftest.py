import re

import pytest

from octant import post


@pytest.fixture
def post_run(tmp_path, monkeypatch, capsys):
    """octant.post on the waves in tmp_path: exit code, printed figures and error text."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def call(*argv):
        code = post.main([str(arg) for arg in argv])
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line)
            assert match, f"stray output line {line!r}"
            figures[match[1]] = float(match[2])
        return code, figures, err

    return call
