"""Bias start-up figures."""

import sys

from measure import wave

TAIL_TOLERANCE = 0.10
LEVEL_TOLERANCE = 0.010
FLAT_WINDOW = 2e-6
PD_MARGIN = 0.1e-6
# about an eighth of the comparator tail (three limiter units, 0.32 uA); below it the bias has not started
STARTED_TAIL = 40e-9


def crossing(times, values, level, rising, start=0.0):
    """Time of the first crossing of level after start, linearly interpolated."""
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise wave.WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")


class NotSettled(wave.WaveError):
    """A start-up that has not ended by the end of the run."""


def final_value(times, values, tolerance, label):
    """Last sample, after checking that the run ends flat within a quarter of the band."""
    final = values[-1]
    end = times[-1]
    if end - times[0] < 2 * FLAT_WINDOW:
        raise wave.WaveError(f"{label}: run too short to judge the final value")
    for time, value in zip(times, values):
        if time >= end - FLAT_WINDOW and abs(value - final) > tolerance / 4:
            raise NotSettled(f"{label}: still moving at {time * 1e6:.3f} us, not settled by the end")
    return final


def settle_time(times, values, final, tolerance, start):
    """Time after start when values enter final +- tolerance for good."""
    last_out = None
    for index, (time, value) in enumerate(zip(times, values)):
        if time >= start and abs(value - final) > tolerance:
            last_out = index
    if last_out is None:
        return 0.0
    if last_out == len(times) - 1:
        raise wave.WaveError("never settles")
    before, after = values[last_out], values[last_out + 1]
    edge = final + tolerance if before > final else final - tolerance
    fraction = (edge - before) / (after - before) if after != before else 1.0
    fraction = min(max(fraction, 0.0), 1.0)
    time = times[last_out] + fraction * (times[last_out + 1] - times[last_out])
    return max(time - start, 0.0)


def start_up(times, tail, vlp, vlc, start):
    """Latest of the tail (10% of final), VLP and VLC (10 mV each) settling times after start."""
    tail_final = final_value(times, tail, TAIL_TOLERANCE * abs(tail[-1]), "tail current")
    if abs(tail_final) < STARTED_TAIL:
        raise NotSettled(f"tail current {tail_final * 1e9:.3g} nA at the end, bias never started")
    settled = [settle_time(times, tail, tail_final, TAIL_TOLERANCE * abs(tail_final), start)]
    for values, label in ((vlp, "VLP"), (vlc, "VLC")):
        final = final_value(times, values, LEVEL_TOLERANCE, label)
        settled.append(settle_time(times, values, final, LEVEL_TOLERANCE, start))
    return max(settled)


def start_up_or_bound(times, tail, vlp, vlc, start, name):
    """Start-up time, or the run's length after start where the bias has not settled by the end.

    The length is a lower bound of the start-up time, so a bias that never
    starts reads above every limit shorter than the run, instead of giving no figure.
    """
    try:
        return start_up(times, tail, vlp, vlc, start)
    except NotSettled as error:
        bound = times[-1] - start
        print(f"{name}: {error}; printed as the run's length after the start, {bound * 1e6:.3f} us, "
              "a lower bound", file=sys.stderr)
        return bound


def measure():
    waves = wave.read(wave.run_file("bias.txt"))
    times = wave.column(waves, "time")
    vin = wave.column(waves, "v(vin)")
    pd = wave.column(waves, "v(pd)")
    ramp = wave.column(waves, "v(vr)")

    # find the release and the end of the ramp
    release = crossing(times, pd, vin[0] / 2, rising=False)
    ramp_done = crossing(times, ramp, 0.9 * ramp[-1], rising=True)

    # time both start-ups
    release_time = start_up_or_bound(times, wave.column(waves, "i(vtail)"), wave.column(waves, "v(vlp)"),
                                     wave.column(waves, "v(vlc)"), release, "startup_us")
    ramp_time = start_up_or_bound(times, wave.column(waves, "i(vtailr)"), wave.column(waves, "v(vlpr)"),
                                  wave.column(waves, "v(vlcr)"), ramp_done, "ramp_startup_us")
    wave.emit("startup_us", release_time * 1e6)
    wave.emit("ramp_startup_us", ramp_time * 1e6)

    # report the currents in power-down and after start-up
    supply = wave.column(waves, "i(vbiasi)")
    before = [value for time, value in zip(times, supply) if release / 2 <= time <= release - PD_MARGIN]
    if not before:
        raise wave.WaveError("no samples in power-down before the release")
    wave.emit("pd_na", sum(before) / len(before) * 1e9)
    wave.emit("iin_ua", supply[-1] * 1e6)
    wave.emit("itail_na", wave.column(waves, "i(vtail)")[-1] * 1e9)
    wave.emit("ilim_ua", wave.column(waves, "i(vlims)")[-1] / 2 * 1e6)
    wave.emit("vlp_mv", wave.column(waves, "v(vlp)")[-1] * 1e3)
    wave.emit("vlc_mv", wave.column(waves, "v(vlc)")[-1] * 1e3)


if __name__ == "__main__":
    wave.main(measure)
