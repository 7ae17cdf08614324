"""Waveform files written by ngspice's wrdata."""

import math
import os
import sys


class WaveError(Exception):
    pass


def read(path):
    """Return a dict of column name to list of floats from a wrdata file.

    The deck must set wr_singlescale and wr_vecnames, so the first line
    holds the names and the first column is the scale.
    """
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise WaveError(f"{path}: repeated column name")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number: {field}") from None
            if not math.isfinite(value):
                raise WaveError(f"{path}:{number}: not finite: {field}")
            columns[name].append(value)
    scale = columns[names[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise WaveError(f"{path}: scale {names[0]} is not monotonic")
    return columns


def column(waves, name):
    if name not in waves:
        raise WaveError(f"no column {name}; have {', '.join(waves)}")
    return waves[name]


def run_file(name):
    """Path of a file in the current signoff run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


# ngspice carries on after these, so a figure alone would not show them
FATAL_LOG_LINES = ("failed to load simulation binary",)


def check_log(path):
    """Fail on a run log that shows the controller never ran."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            for text in FATAL_LOG_LINES:
                if text in line:
                    raise WaveError(f"{path}:{number}: {line.strip()}")


def emit(name, value):
    """Print one figure the way signoff reads it."""
    if value is None or not math.isfinite(value):
        raise WaveError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(measure):
    """Run a post script body, exiting non-zero with a message on any error."""
    try:
        measure()
    except WaveError as error:
        print(f"measure error: {error}")
        sys.exit(1)
