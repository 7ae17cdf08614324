"""Comparator trip points, offset, hysteresis and delay."""

from measure import wave

LEVELS = (350, 400, 500)
OFFSET_LEVEL = 400
SUPPLY_MARGIN = 50e-9
OVERDRIVE = 0.020
OVERDRIVE_TOLERANCE = 0.001


def crossings(times, values, level, start, stop):
    """Every crossing of level within [start, stop], as (time, rising)."""
    found = []
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        before, after = values[index - 1], values[index]
        if before < level <= after or before > level >= after:
            fraction = (level - before) / (after - before)
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), after > before))
    return found


def value_at(times, values, time):
    """Linear interpolation of values at time."""
    if not times[0] <= time <= times[-1]:
        raise wave.WaveError(f"time {time:.4g} s outside the run")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            fraction = (time - times[index - 1]) / span if span else 0.0
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def single_edge(times, out, threshold, start, stop, rising, label):
    """The one output edge expected in a window; anything else is a failure."""
    edges = crossings(times, out, threshold, start, stop)
    if len(edges) != 1 or edges[0][1] != rising:
        kinds = ", ".join("rise" if edge[1] else "fall" for edge in edges) or "none"
        raise wave.WaveError(f"{label}: expected one {'rise' if rising else 'fall'} of OUT, found {kinds}")
    return edges[0][0]


def trip_points(times, inn, out, threshold, falling_window, rising_window, label):
    """INN levels at which OUT rises (INN falling) and falls (INN rising)."""
    rise = single_edge(times, out, threshold, *falling_window, True, f"{label} trip on falling INN")
    fall = single_edge(times, out, threshold, *rising_window, False, f"{label} trip on rising INN")
    return value_at(times, inn, rise), value_at(times, inn, fall)


def delay(times, inn, out, threshold, trip, window, rising, label):
    """Time from INN crossing the trip level to OUT crossing threshold."""
    target = trip - OVERDRIVE if rising else trip + OVERDRIVE
    settled = value_at(times, inn, window[1])
    if abs(settled - target) > OVERDRIVE_TOLERANCE:
        raise wave.WaveError(f"{label}: INN ends at {settled:.4f} V, not 20 mV beyond the trip point {trip:.4f} V")
    inputs = crossings(times, inn, trip, *window)
    if not inputs:
        raise wave.WaveError(f"{label}: INN never crosses the trip point {trip:.4f} V")
    start = inputs[0][0]
    edge = single_edge(times, out, threshold, start, window[1], rising, label)
    return edge - start


def phase_window(times, phase, number):
    """First and last time at which the stimulus phase marker equals number."""
    inside = [time for time, value in zip(times, phase) if abs(value - number) < 0.25]
    if len(inside) < 2:
        raise wave.WaveError(f"stimulus phase {number} missing")
    return inside[0], inside[-1]


def measure():
    waves = wave.read(wave.run_file("comparator.txt"))
    times = wave.column(waves, "time")
    phase = wave.column(waves, "v(phase)")
    falling, rising, down, up = (phase_window(times, phase, number) for number in (1, 2, 3, 4))
    # half the supply, read at the end of the run, after the supply has risen
    threshold = wave.column(waves, "v(vin)")[-1] / 2

    for level in LEVELS:
        label = f"Vref {level} mV"
        inn = wave.column(waves, f"v(inn{level})")
        out = wave.column(waves, f"v(out{level})")
        ref = value_at(times, wave.column(waves, f"v(inp{level})"), falling[0])

        # take the trip points from the slow ramps
        low, high = trip_points(times, inn, out, threshold, falling, rising, label)
        if high <= low:
            raise wave.WaveError(f"{label}: upper trip {high:.4f} V not above lower trip {low:.4f} V")
        if level == OFFSET_LEVEL:
            wave.emit("offset_mv", ((low + high) / 2 - ref) * 1e3)
        wave.emit("hysteresis_mv", (high - low) * 1e3)

        # time both steps, 20 mV beyond each trip point, and keep the worse
        rise = delay(times, inn, out, threshold, low, down, True, f"{label} delay, OUT rising")
        fall = delay(times, inn, out, threshold, high, up, False, f"{label} delay, OUT falling")
        wave.emit("delay_ns", max(rise, fall) * 1e9)

    # take the supply of the 400 mV comparator with OUT low and high, just before each step
    supply = wave.column(waves, "i(vsup400)")
    settled = [value_at(times, supply, window[0] - SUPPLY_MARGIN) for window in (down, up)]
    wave.emit("iin_ua", max(settled) * 1e6)


if __name__ == "__main__":
    wave.main(measure)
