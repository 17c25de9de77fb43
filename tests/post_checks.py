import re

import numpy as np


def assert_fails(result, message):
    code, figures, err = result
    assert code != 0
    assert figures == {}
    assert re.search(message, err), err


def uneven_time(stop, step=8e-12, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[: np.searchsorted(t, stop) + 1]


def write_wave(path, columns, fmt="% .8e"):
    names = list(columns)
    header = " " + "".join(f"{name:<16}" for name in names)
    rows = np.column_stack([columns[name] for name in names])
    np.savetxt(path, rows, fmt=fmt, header=header, comments="")
