"""Synthetic wrdata files for the measurement tests."""

import contextlib
import io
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


def measured(columns, samples, measure):
    """Write the columns at the given times, return measure(path) and remove the file."""
    path = write(columns, samples)
    try:
        return measure(path)
    finally:
        os.remove(path)


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def printed_figures(measure, folder):
    """Run a post script's body on a run folder and return its figures by name, in print order."""
    output = io.StringIO()
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = folder
    try:
        with contextlib.redirect_stdout(output):
            measure()
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures
