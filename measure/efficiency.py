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


def measure(path, settle, least):
    """Efficiency in percent and ripple in mV from settle after the return to 1/2 to the end."""
    waves = wave.read(path)
    time = wave.column(waves, "time")
    start = half_since(waves) + settle
    stop = time[-1]
    if stop - start < least:
        raise wave.WaveError(f"only {(stop - start) * 1e6:.2f} us at 1/2 after settling, less than {least * 1e6:g} us")
    vin = wave.column(waves, "v(vin)")
    vout = wave.column(waves, "v(vout)")
    # the input source reads negative while it delivers, the load meter positive
    input_power = -signal.mean(time, signal.product(vin, wave.column(waves, "i(vin)")), start, stop)
    output_power = signal.mean(time, signal.product(vout, wave.column(waves, "i(vmeter)")), start, stop)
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
