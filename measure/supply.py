"""Mean input current from VIN over a window."""

import argparse

from measure import signal, wave

UNITS = {"pd_current": ("iin_na", 1e9), "iq": ("iin_ua", 1e6)}


def measure(path, start, stop):
    waves = wave.read(path)
    time = wave.column(waves, "time")
    current = wave.column(waves, "i(vin)")
    # ngspice gives a source's current into its positive node, so a load reads negative
    drawn = -signal.mean(time, current, start, stop)
    if drawn < 0:
        raise wave.WaveError(f"VIN delivers a negative mean current {drawn:g} A")
    return drawn


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(UNITS))
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    arguments = parser.parse_args()
    name, scale = UNITS[arguments.bench]

    def body():
        wave.check_log(wave.run_file("run.log"))
        wave.emit(name, scale * measure(wave.run_file(f"{arguments.bench}.txt"), arguments.start, arguments.stop))

    wave.main(body)


if __name__ == "__main__":
    main()
