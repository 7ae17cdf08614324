"""Window operations on sampled waveforms."""

from measure.wave import WaveError


def interpolate(time, values, at):
    if not time or at < time[0] or at > time[-1]:
        raise WaveError(f"time {at:g} s is outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    share = (at - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def window(time, values, start, stop):
    """Samples between start and stop, with both ends interpolated."""
    if stop <= start:
        raise WaveError(f"empty window {start:g} to {stop:g} s")
    inner = [(t, v) for t, v in zip(time, values) if start < t < stop]
    points = [(start, interpolate(time, values, start))] + inner
    points.append((stop, interpolate(time, values, stop)))
    return [t for t, _ in points], [v for _, v in points]


def mean(time, values, start, stop):
    """Time average by the trapezoid rule."""
    times, samples = window(time, values, start, stop)
    area = 0.0
    for index in range(1, len(times)):
        area += 0.5 * (samples[index] + samples[index - 1]) * (times[index] - times[index - 1])
    return area / (stop - start)


def maximum(time, values, start, stop):
    return max(window(time, values, start, stop)[1])


def minimum(time, values, start, stop):
    return min(window(time, values, start, stop)[1])


def product(first, second):
    if len(first) != len(second):
        raise WaveError("columns of unequal length")
    return [a * b for a, b in zip(first, second)]


def last_outside(time, values, low, high, start):
    """Last time after start at which the signal is outside low to high.

    Returns start when it never leaves the band after start, and raises
    when it is still outside at the end of the waveform.
    """
    if low >= high:
        raise WaveError(f"empty band {low:g} to {high:g}")
    if values[-1] < low or values[-1] > high:
        raise WaveError(f"signal ends outside the band at {values[-1]:g}")
    last = start
    for index in range(len(time) - 1, 0, -1):
        if time[index] <= start:
            break
        value = values[index]
        if value < low or value > high:
            crossing = high if value > high else low
            before, after = values[index], values[index + 1]
            share = (crossing - before) / (after - before)
            last = time[index] + share * (time[index + 1] - time[index])
            break
    return last
