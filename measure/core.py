"""Mean current the power core delivers into Vout, one figure per marked window."""

import argparse

from measure import signal, wave

# window number on the bench's mark source, and the figure measured there
FIGURES = {
    1: "ion_half_ua",
    2: "ion_twothirds_ua",
    3: "ion_third_ua",
    4: "ion_half_1v0_ua",
    5: "ion_half_1v2_ua",
    6: "ion_twothirds_1v2_ua",
}
MIN_CYCLES = 3
MIN_SPAN = 10e-9


def marked_window(time, mark, number):
    """Start and end of the one span marked with number.

    A mark stepping to a higher number passes the lower ones for a sample
    or two, so spans shorter than MIN_SPAN are edges and are skipped.
    """
    spans = []
    for index, value in enumerate(mark):
        if abs(value - number) >= 0.05:
            continue
        if spans and spans[-1][1] == index - 1:
            spans[-1][1] = index
        else:
            spans.append([index, index])
    spans = [(time[first], time[last]) for first, last in spans if time[last] - time[first] >= MIN_SPAN]
    if not spans:
        raise wave.WaveError(f"no window marked {number}")
    if len(spans) > 1:
        raise wave.WaveError(f"window {number} is marked more than once")
    return spans[0]


def rising_edges(time, values, start, stop):
    times, samples = signal.window(time, values, start, stop)
    high = max(samples)
    if high <= 0 or min(samples) > 0.25 * high:
        raise wave.WaveError(f"P1 does not switch between {start:g} and {stop:g} s")
    level = 0.5 * high
    edges = []
    for index in range(1, len(times)):
        before, after = samples[index - 1], samples[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def measure(path, windows=tuple(FIGURES)):
    """ION in amperes for each window asked for, averaged over whole P1-to-P1 cycles."""
    waves = wave.read(path)
    time = wave.column(waves, "time")
    mark = wave.column(waves, "v(mark)")
    phase = wave.column(waves, "v(p1)")
    # ngspice gives a source's current into its positive node, which is the
    # current the core pushes into the held Vout
    current = wave.column(waves, "i(vout)")
    results = {}
    for number in windows:
        if number not in FIGURES:
            raise wave.WaveError(f"no window {number} on the core bench")
        name = FIGURES[number]
        start, stop = marked_window(time, mark, number)
        edges = rising_edges(time, phase, start, stop)
        if len(edges) < MIN_CYCLES + 1:
            raise wave.WaveError(f"window {number} holds {max(len(edges) - 1, 0)} whole cycles, "
                                 f"{MIN_CYCLES} needed")
        results[name] = signal.mean(time, current, edges[0], edges[-1])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--windows", type=int, nargs="+", default=list(FIGURES),
                        help="window numbers to measure (default: all six)")
    args = parser.parse_args(argv)

    def body():
        for name, value in measure(wave.run_file("core.txt"), args.windows).items():
            wave.emit(name, value * 1e6)

    wave.main(body)


if __name__ == "__main__":
    main()
