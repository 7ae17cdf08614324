"""Efficiency and ripple at a steady load, after the return to 1/2."""

import argparse

from measure import signal, wave

# 1/2 closes D in P1 and G in P2; 2/3 leaves G open and 1/3 leaves D open
HALF_ENABLES = ("en1d", "en2g")


def half_since(waves):
    """Time from which the stage stays at 1/2 to the end of the run."""
    time = wave.column(waves, "time")
    supply = wave.column(waves, "v(vin)")
    levels = [wave.column(waves, name) for name in HALF_ENABLES]
    since = None
    for index, t in enumerate(time):
        at_half = all(level[index] > 0.5 * supply[index] for level in levels)
        if not at_half:
            since = None
        elif since is None:
            since = t
    if since is None:
        raise wave.WaveError("the stage is not at 1/2 at the end of the run")
    return since


# top and bottom plates of the two flying capacitors inside power_core
FLYING = (("v(xdut.xcore.t1)", "v(xdut.xcore.b1)"), ("v(xdut.xcore.t2)", "v(xdut.xcore.b2)"))


def rising_crossings(time, vout, start, stop):
    """Times at which Vout rises through the middle of its ripple between start and stop.

    A crossing counts only after Vout has fallen a quarter of the ripple below
    the middle, so that the steps of one burst give one crossing.
    """
    highest = signal.maximum(time, vout, start, stop)
    lowest = signal.minimum(time, vout, start, stop)
    middle = (highest + lowest) / 2
    rearm = middle - (highest - lowest) / 4
    crossings = []
    armed = False
    for index in range(1, len(time)):
        if time[index - 1] < start or time[index] > stop:
            continue
        before, after = vout[index - 1], vout[index]
        if before < rearm:
            armed = True
        if armed and before < middle <= after:
            share = (middle - before) / (after - before)
            crossings.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
    return crossings


def stored(waves, at):
    """Sum of the squared voltages of the flying capacitors at a time, in V^2."""
    time = wave.column(waves, "time")
    total = 0.0
    for top, bottom in FLYING:
        across = signal.interpolate(time, wave.column(waves, top), at) - signal.interpolate(
            time, wave.column(waves, bottom), at)
        total += across * across
    return total


def matched_window(waves, start, stop, least):
    """The window of whole ripple cycles, at least least long, whose ends store the most nearly equal energy.

    At a rising crossing of the ripple's middle the output capacitor holds the
    same charge every time, but the flying capacitors do not: a burst that ends
    after P1 leaves them charged for the next. The two equal flying capacitors
    store C/2 times the sum of their squared voltages, so of every pair of
    crossings at least least apart this takes the one whose change of that sum,
    per second of window, is smallest, the longer on a tie.
    """
    time = wave.column(waves, "time")
    crossings = rising_crossings(time, wave.column(waves, "v(vout)"), start, stop)
    energies = [stored(waves, at) for at in crossings]
    best = None
    for first in range(len(crossings)):
        for last in range(first + 1, len(crossings)):
            span = crossings[last] - crossings[first]
            if span < least:
                continue
            key = (abs(energies[last] - energies[first]) / span, -span)
            if best is None or key < best[0]:
                best = (key, crossings[first], crossings[last])
    if best is None:
        raise wave.WaveError(f"{len(crossings)} rising crossings of the ripple's middle, none {least * 1e6:g} us apart")
    return best[1], best[2]


def window(waves, settle, least):
    """Start and end of the judged run at 1/2, and the window of whole ripple cycles within it."""
    time = wave.column(waves, "time")
    start = half_since(waves) + settle
    stop = time[-1]
    if stop - start < least:
        raise wave.WaveError(f"only {(stop - start) * 1e6:.2f} us at 1/2 after settling, less than {least * 1e6:g} us")
    first, last = matched_window(waves, start, stop, least)
    return start, stop, first, last


def measure(path, settle, least):
    """Efficiency in percent over whole ripple cycles, and ripple in mV, from settle after the return to 1/2."""
    waves = wave.read(path)
    time = wave.column(waves, "time")
    start, stop, first, last = window(waves, settle, least)
    vin = wave.column(waves, "v(vin)")
    vout = wave.column(waves, "v(vout)")
    # the input source reads negative while it delivers, the load meter positive
    input_power = -signal.mean(time, signal.product(vin, wave.column(waves, "i(vin)")), first, last)
    output_power = signal.mean(time, signal.product(vout, wave.column(waves, "i(vmeter)")), first, last)
    if input_power <= 0 or output_power <= 0:
        raise wave.WaveError(f"power in {input_power:g} W, out {output_power:g} W")
    ripple = signal.maximum(time, vout, start, stop) - signal.minimum(time, vout, start, stop)
    return 100 * output_power / input_power, 1000 * ripple


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--settle", type=float, required=True, help="wait after the return to 1/2, s")
    parser.add_argument("--least", type=float, required=True, help="shortest window that is judged, s")
    arguments = parser.parse_args()

    def body():
        wave.check_log(wave.run_file("run.log"))
        efficiency, ripple = measure(wave.run_file("efficiency.txt"), arguments.settle, arguments.least)
        wave.emit("efficiency_pct", efficiency)
        wave.emit("vout_pp_mv", ripple)

    wave.main(body)


if __name__ == "__main__":
    main()
