"""Synthetic wrdata files for the measurement tests."""

import os
import tempfile


def write(columns, samples):
    """Write columns (a dict of name to function of time) at the given times."""
    handle, path = tempfile.mkstemp(suffix=".txt")
    with os.fdopen(handle, "w") as out:
        out.write(" time " + " ".join(columns) + "\n")
        for t in samples:
            out.write(f" {t:.12e} " + " ".join(f"{function(t):.12e}" for function in columns.values()) + "\n")
    return path


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]
