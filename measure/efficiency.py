"""Efficiency and ripple at a steady load, after the return to 1/2."""

import argparse

from measure import signal, wave

# 1/2 closes D in P1 and G in P2; 2/3 leaves G open and 1/3 leaves D open
HALF_ENABLES = ("en1d", "en2g")


def ratio_is_half(waves, start, stop):
    time = wave.column(waves, "time")
    supply = wave.column(waves, "v(vin)")
    for name in HALF_ENABLES:
        level = wave.column(waves, name)
        for t, value, vin in zip(time, level, supply):
            if start <= t <= stop and value < 0.5 * vin:
                return False
    return True


def measure(path, start, stop):
    waves = wave.read(path)
    if not ratio_is_half(waves, start, stop):
        raise wave.WaveError("the stage is not at 1/2 throughout the window")
    time = wave.column(waves, "time")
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
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    arguments = parser.parse_args()

    def body():
        wave.check_log(wave.run_file("run.log"))
        efficiency, ripple = measure(wave.run_file("efficiency.txt"), arguments.start, arguments.stop)
        wave.emit("efficiency_pct", efficiency)
        wave.emit("vout_pp_mv", ripple)

    wave.main(body)


if __name__ == "__main__":
    main()
